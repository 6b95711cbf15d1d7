# ==============================================================================
# excursion.test  release and supply-step bench arithmetic on known responses
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases transient]

source [file join $root tests bench_support.tcl]

proc near {value expected fraction} {
    if {![string is double -strict $value]} {
        return "no value"
    }
    expr {abs($value / $expected - 1) < $fraction}
}

# ------------------------------------------------------------------------------
# Load release
# ------------------------------------------------------------------------------

# 1.5 V behind 1 kOhm and 100 pF (tau = 100 ns), released from 100 to 1 uA in
# 100 ns: the output rises by 99 mV to 1.499 V without overshoot. At the end
# of the ramp it lies 99 mV (1 - exp(-1)) below its final value and then
# decays with tau, so it enters the 1% band tau ln(e1 / 14.99 mV) after the
# ramp.
set tau 100e-9
set end_error [expr {99e-3 * (1 - exp(-1))}]
set expected_settle [expr {(100e-9 + $tau * log($end_error / 14.99e-3)) * 1e6}]
set release [run_bench $root release.sp [file join $cases toy_release.spice]]

test release-overshoot {overshoot of an RC release is the 99 mV rise} -body {
    near [figure $release overshoot_mv] 99.0 0.005
} -result 1

test release-settle {settling of an RC release to 1% within 1%} -body {
    near [figure $release settle_us] $expected_settle 0.01
} -result 1

test release-dead {an output that never regulates prints neither figure} -body {
    set log [run_bench $root release.sp [file join $cases toy_dead.spice]]
    list [figure $log overshoot_mv] [figure $log settle_us] [regexp {Error: the output does not regulate} $log]
} -result {{} {} 1}

test release-drift {an output still rising before the release prints no overshoot} -body {
    set log [run_bench $root release.sp [file join $cases toy_drift.spice]]
    list [figure $log overshoot_mv] [regexp {Error: the output does not regulate} $log]
} -result {{} 1}

test release-missing {a circuit file that does not exist prints no figure} -body {
    set log [run_bench $root release.sp [file join $cases toy_missing.spice]]
    list [figure $log overshoot_mv] [figure $log settle_us]
} -result {{} {}}

# ------------------------------------------------------------------------------
# Supply step
# ------------------------------------------------------------------------------

# The toy moves by 0.4 times the supply step, and its 1 us ramp is ten time
# constants long, so both excursions are 80 mV at any load. The vdd appended
# after the deck, as signoff writes it, must not move the supply levels.
set toy [file join $cases toy_line.spice]

test line-rise {excursion of a following output for a 0.2 V step up} -body {
    near [figure [run_bench $root line_step.sp $toy] rise_mv] 80.0 0.005
} -result 1

test line-fall {excursion of a following output for a 0.2 V step down} -body {
    near [figure [run_bench $root line_step.sp $toy] fall_mv] 80.0 0.005
} -result 1

test line-load {the excursions do not depend on the load of a following output} -body {
    set log [run_bench $root line_step.sp $toy {iload 1e-4}]
    list [near [figure $log rise_mv] 80.0 0.005] [near [figure $log fall_mv] 80.0 0.005]
} -result {1 1}

test line-vdd {the corner's vdd leaves the supply levels alone} -body {
    set log [run_bench $root line_step.sp $toy {vdd 1.8}]
    list [near [figure $log rise_mv] 80.0 0.005] [near [figure $log fall_mv] 80.0 0.005]
} -result {1 1}

test line-levels {a 0.3 V step moves a following output by 120 mV} -body {
    near [figure [run_bench $root line_step.sp $toy {vhigh 2.0}] rise_mv] 120.0 0.005
} -result 1

test line-dead {an output that never regulates prints neither figure} -body {
    set log [run_bench $root line_step.sp [file join $cases toy_dead.spice]]
    list [figure $log rise_mv] [figure $log fall_mv]
} -result {{} {}}

test line-drift {an output still rising before the step up prints no rise} -body {
    set log [run_bench $root line_step.sp [file join $cases toy_drift.spice]]
    list [figure $log rise_mv] [regexp {Error: the output does not regulate} $log]
} -result {{} 1}

test line-latch {an output that stays high after the step down prints no fall} -body {
    set log [run_bench $root line_step.sp [file join $cases toy_latch.spice]]
    list [figure $log fall_mv] [regexp {Error: the output is not steady} $log]
} -result {{} 1}

test line-garbled {a supply level that is not a number stops the run} -body {
    set log [run_bench $root line_step.sp $toy {vhigh high}]
    list [figure $log rise_mv] [figure $log fall_mv]
} -result {{} {}}

cleanupTests
