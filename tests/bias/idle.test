# ==============================================================================
# idle.test  the bias idle bench on a known excess current
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set toy [file join $root tests cases bias toy_idle.spice]

source [file join $root tests bench_support.tcl]

proc near {value expected fraction} {
    if {![string is double -strict $value]} {
        return "no value"
    }
    expr {abs($value / $expected - 1) < $fraction}
}

test idle-excess {the 50 nA drawn beside the branches is the excess} -body {
    near [figure [run_bench $root bias_idle.sp $toy] excess_ua] 0.05 0.01
} -result 1

test idle-excess-double {twice the excess current reads twice} -body {
    near [figure [run_bench $root bias_idle.sp $toy {excess_r 18meg}] excess_ua] 0.1 0.01
} -result 1

test idle-sum {the supply current is the branches and the excess together} -body {
    set log [run_bench $root bias_idle.sp $toy]
    near [figure $log ibias_ua] [expr {[figure $log iref_ua] + [figure $log excess_ua]}] 1e-4
} -result 1

test idle-no-regulation {an output out of regulation prints no figure} -body {
    set log [run_bench $root bias_idle.sp $toy {vout_toy 1.0}]
    list [figure $log excess_ua] [regexp {Error: the output does not regulate} $log]
} -result {{} 1}

cleanupTests
