# ==============================================================================
# sweep.test  gmid/sweep.tcl: option errors and one small sweep end to end
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*

set sweep [file join $::gmidtest::root gmid sweep.tcl]

# Runs sweep.tcl with args; returns {exit-code output}.
proc run_sweep {args} {
    set rc [catch {exec [info nameofexecutable] $::sweep {*}$args 2>@1} out]
    return [list $rc $out]
}

test sweep-1.1 {an unknown device fails} -body {
    run_sweep -device nfet_bogus -process tt -out [file join $::gmidtest::scratch x.tbl]
} -match glob -result {1 {sweep: unknown device "nfet_bogus"; known: nfet_01v8_lvt, pfet_01v8*}}

test sweep-1.2 {an unknown process fails} -body {
    run_sweep -device nfet_01v8_lvt -process xx -out [file join $::gmidtest::scratch x.tbl]
} -match glob -result {1 {sweep: unknown process "xx"; known: tt, ss, ff*}}

test sweep-1.3 {a kit that is not there fails} -body {
    run_sweep -device nfet_01v8_lvt -process tt -kit nokit \
        -out [file join $::gmidtest::scratch x.tbl]
} -match glob -result {1 {sweep: kit "nokit": cannot read */nokit/libs.tech/combined/sky130.lib.spice*}}

test sweep-1.4 {a missing -out fails} -body {
    run_sweep -device nfet_01v8_lvt -process tt
} -match glob -result {1 {sweep: option -out is required*}}

test sweep-1.5 {a VGS step that does not divide the range fails} -body {
    run_sweep -device nfet_01v8_lvt -process tt -vgsstep 0.07 \
        -out [file join $::gmidtest::scratch x.tbl]
} -match glob -result {1 {sweep: -vgsstep: 1.8 V is not a whole number of 0.07 V steps*}}

test sweep-2.1 {a small sweep writes a table whose header counts its lines} -body {
    set out [file join $::gmidtest::scratch small_sweep.tbl]
    file delete -force $out
    lassign [run_sweep -device nfet_01v8_lvt -process tt -out $out \
                 -l {0.5 0.85} -vsb 0 -vgsstep 0.3 -vdsstep 0.3 \
                 -vdsfinemax 0 -noisestep 0.3] rc msg
    if {$rc} {
        error "sweep failed: $msg"
    }
    set h [gmid::load $out]
    list [gmid::info $h l] [gmid::info $h vgs] [gmid::info $h vds] \
        [gmid::info $h vsb] [gmid::info $h counts] [gmid::info $h noisevgs]
} -result {{0.5 0.85} {0 0.3 0.6 0.9 1.2 1.5 1.8} {0 0.3 0.6 0.9 1.2 1.5 1.8} 0 {dc 98 noise 14} {0 0.3 0.6 0.9 1.2 1.5 1.8}}

test sweep-2.2 {the small table holds the ngspice operating point at a grid node} -body {
    set h [gmid::load [file join $::gmidtest::scratch small_sweep.tbl]]
    set f [gmid::forward $h 0.85 0.6 0.9 0]
    set ref [lindex [::gmidtest::op nfet_01v8_lvt tt 27 {{0.85 0.6 0.9 0}}] 0]
    lmap q {id gm gds} {
        expr {abs([::gmidtest::rel [dict get $f $q] [dict get $ref $q]]) < 1e-5}
    }
} -result {1 1 1}

cleanupTests
