# ==============================================================================
# sizing.test  drain current, inverse lookup and width of the gm/ID package
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*

test sizing-1.1 {10 mS at 6 S/A takes 1.667 mA} -body {
    format %.4g [gmid::drain_current 10e-3 6]
} -result 0.001667

test sizing-1.2 {drain current is gm / (gm/ID)} -body {
    format %.6e [gmid::drain_current 1e-3 20]
} -result 5.000000e-05

test sizing-1.3 {a gm/ID of zero is refused} -body {
    gmid::drain_current 1e-3 0
} -returnCodes error -match glob -result {gmid: gm/ID = 0 must be >= *}

# Inverse lookup: the VGS it returns gives back the asked gm/ID through the
# forward lookup, within 0.5 %.
proc inverse_misses {device process cases} {
    set h [gmid::load [::gmidtest::table $device $process]]
    set bad {}
    foreach c $cases {
        lassign $c gmid l vds vsb
        set r [gmid::inverse $h $gmid $l -vds $vds -vsb $vsb]
        set f [gmid::forward $h $l [dict get $r vgs] $vds $vsb]
        set e [expr {100 * [::gmidtest::rel [dict get $f gm_id] $gmid]}]
        puts [format "inverse: %s %s gm/ID %s L %s VDS %s VSB %s -> VGS\
                      %.4f V, ID/W %.4e A/um, forward gm/ID %.5f (%+.2e %%)" \
                  $device $process $gmid $l $vds $vsb [dict get $r vgs] \
                  [dict get $r id_w] [dict get $f gm_id] $e]
        if {abs($e) > 0.5} {
            lappend bad "$c: $e %"
        }
    }
    return $bad
}

set cases {
    {5 0.8 0.9 0}
    {10 0.8 0.9 0}
    {15 4 0.9 0}
    {20 4 0.9 0}
    {25 1 0.6 0.3}
    {12 0.5 0.45 0}
}

test sizing-2.1 {nfet_01v8_lvt tt: inverse VGS gives the asked gm/ID within 0.5 %} -body {
    inverse_misses nfet_01v8_lvt tt $cases
} -result {}

test sizing-2.2 {pfet_01v8 tt: inverse VGS gives the asked gm/ID within 0.5 %} -body {
    inverse_misses pfet_01v8 tt $cases
} -result {}

test sizing-2.3 {a gm/ID above weak inversion's limit fails with a clear error} -body {
    set h [gmid::load [::gmidtest::table nfet_01v8_lvt tt]]
    gmid::inverse $h 60 1
} -returnCodes error -match glob -result {gmid: gm/ID = 60 S/A is above the largest value in the table at L = 1 um*}

test sizing-2.4 {the inverse returns every sizing figure} -body {
    set h [gmid::load [::gmidtest::table nfet_01v8_lvt tt]]
    lsort [dict keys [gmid::inverse $h 15 4]]
} -result {cdd_w cgg_w ft gamma gm_cgg gm_gds gm_id id_w l vds vgs vsb}

test sizing-2.5 {inverse in ID/W: the VGS it returns gives back the asked ID/W} -body {
    set out {}
    foreach {device l idw} {nfet_01v8_lvt 4 1e-7 pfet_01v8 0.5 1e-6} {
        set h [gmid::load [::gmidtest::table $device tt]]
        set r [gmid::inverse_idw $h $idw $l]
        set f [gmid::forward $h $l [dict get $r vgs] 0.9 0]
        lappend out [expr {abs([::gmidtest::rel [dict get $f id_w] $idw]) < 1e-6}]
    }
    set out
} -result {1 1}

test sizing-2.6 {inverse VGS checked by ngspice: its gm/ID is the asked one within 0.5 %} -body {
    set bad {}
    foreach {device gmid l} {nfet_01v8_lvt 15 4 pfet_01v8 10 0.8} {
        set h [gmid::load [::gmidtest::table $device tt]]
        set r [gmid::inverse $h $gmid $l]
        set ref [lindex [::gmidtest::op $device tt 27 \
                             [list [list $l [dict get $r vgs] 0.9 0]]] 0]
        set e [expr {100 * [::gmidtest::rel \
                                [expr {[dict get $ref gm] / [dict get $ref id]}] $gmid]}]
        puts [format "sizing-2.6: %s gm/ID %s L %s: VGS %.4f V, ngspice gm/ID\
                      %+.4f %% off" $device $gmid $l [dict get $r vgs] $e]
        if {abs($e) > 0.5} {
            lappend bad "$device: $e %"
        }
    }
    set bad
} -result {}

test sizing-3.1 {width carries the asked current at the gm/ID} -body {
    set h [gmid::load [::gmidtest::table nfet_01v8_lvt tt]]
    set w [gmid::width $h 100e-6 15 4]
    set r [gmid::inverse $h 15 4]
    set f [gmid::forward $h 4 [dict get $r vgs] 0.9 0 -w $w]
    format %.6e [dict get $f id]
} -result 1.000000e-04

test sizing-3.2 {size: 10 mS at 6 S/A and L 0.5 um gives 1.667 mA and the width} -body {
    set h [gmid::load [::gmidtest::table nfet_01v8_lvt tt]]
    set s [gmid::size $h 10e-3 6 0.5]
    set f [gmid::forward $h 0.5 [dict get $s vgs] 0.9 0 -w [dict get $s w]]
    list [format %.4g [dict get $s id]] [format %.4g [dict get $f gm]]
} -result {0.001667 0.01}

cleanupTests
