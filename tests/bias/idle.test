# ==============================================================================
# idle.test  the bias idle bench on a known vaux current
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

test idle-aux {the 50 nA drawn from vaux is the figure} -body {
    near [figure [run_bench $root bias_idle.sp $toy] aux_ua] 0.05 0.01
} -result 1

test idle-aux-double {twice the vaux current reads twice} -body {
    near [figure [run_bench $root bias_idle.sp $toy {aux_r 18meg}] aux_ua] 0.1 0.01
} -result 1

test idle-vin-apart {the current drawn from vin is not counted} -body {
    near [figure [run_bench $root bias_idle.sp $toy {branch_r 300k}] aux_ua] 0.05 0.01
} -result 1

test idle-no-regulation {an output out of regulation prints no figure} -body {
    set log [run_bench $root bias_idle.sp $toy {vout_toy 1.0}]
    list [figure $log aux_ua] [regexp {Error: the output does not regulate} $log]
} -result {{} 1}

cleanupTests
