# ==============================================================================
# forward.test  forward lookup against direct ngspice operating points
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*

set points {
    {0.8 0.4625 0.6375 0}
    {0.8 0.8125 0.6375 0}
}

# Lookup errors, per point and quantity, in percent; printed by each test.
proc forward_errors {device process temp points} {
    set h [gmid::load [::gmidtest::table $device $process]]
    set refs [::gmidtest::op $device $process $temp $points]
    set out {}
    foreach p $points ref $refs {
        set f [gmid::forward $h {*}$p]
        set e {}
        foreach q {id gm gds cgg cdd} {
            dict set e $q [expr {100 * [::gmidtest::rel [dict get $f $q] \
                                            [dict get $ref $q]]}]
        }
        lappend out $e
    }
    return $out
}

test forward-1.1 {nfet_01v8_lvt tt 27 C: off-grid points within 1 % in id, gm, gds} -body {
    set errs [forward_errors nfet_01v8_lvt tt 27 $points]
    set bad {}
    foreach p $points e $errs {
        puts [format "forward-1.1: L %s VGS %s VDS %s VSB %s: id %+.4f %% gm\
                      %+.4f %% gds %+.4f %% (cgg %+.4f %% cdd %+.4f %%)" \
                  {*}$p {*}[lmap q {id gm gds cgg cdd} {dict get $e $q}]]
        foreach q {id gm gds} {
            if {abs([dict get $e $q]) > 1.0} {
                lappend bad "$q at VGS [lindex $p 1]:\
                             [format %.3f [dict get $e $q]] %"
            }
        }
    }
    set bad
} -result {}

test forward-1.2 {the table's header names its device, process and temperature} -body {
    set h [gmid::load [::gmidtest::table nfet_01v8_lvt tt]]
    list [gmid::info $h device] [gmid::info $h process] [gmid::info $h temp] \
        [gmid::info $h w]
} -result {nfet_01v8_lvt tt 27 5}

test forward-1.3 {width scaling: -w 10 doubles id, gm and cgg, keeps id_w and gm/ID} -body {
    set h [gmid::load [::gmidtest::table nfet_01v8_lvt tt]]
    set a [gmid::forward $h 0.8 0.8125 0.6375 0]
    set b [gmid::forward $h 0.8 0.8125 0.6375 0 -w 10]
    list [format %.9f [expr {[dict get $b id] / [dict get $a id]}]] \
        [format %.9f [expr {[dict get $b gm] / [dict get $a gm]}]] \
        [format %.9f [expr {[dict get $b cgg] / [dict get $a cgg]}]] \
        [expr {[dict get $b id_w] == [dict get $a id_w]}] \
        [expr {[dict get $b gm_id] == [dict get $a gm_id]}]
} -result {2.000000000 2.000000000 2.000000000 1 1}

test forward-1.4 {noise factor at the noise bias lies in the kit model's range} -body {
    # The kit's BSIM4 thermal noise model (tnoimod = 1) gives gamma of about
    # 1.2 to 1.4 in weak inversion and up to about 2 at this bias: the test
    # bounds it, it does not claim the textbook 2/3.
    set h [gmid::load [::gmidtest::table nfet_01v8_lvt tt]]
    set g1 [dict get [gmid::forward $h 0.8 0.4625 0.9 0] gamma]
    set g2 [dict get [gmid::forward $h 0.8 0.8125 0.9 0] gamma]
    puts [format "forward-1.4: gamma at L 0.8 VDS 0.9: %.3f (VGS 0.4625),\
                  %.3f (VGS 0.8125)" $g1 $g2]
    expr {$g1 > 0.5 && $g1 < 3 && $g2 > 0.5 && $g2 < 3}
} -result 1

test forward-1.5 {a query off the table range fails with a clear error} -body {
    set h [gmid::load [::gmidtest::table nfet_01v8_lvt tt]]
    gmid::forward $h 12 0.5 0.9 0
} -returnCodes error -match glob -result {gmid: L = 12 um is outside the table range 0.15 um .. 8 um}

cleanupTests
