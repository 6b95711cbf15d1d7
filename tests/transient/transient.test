# ==============================================================================
# transient.test  step and start-up bench arithmetic on known responses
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

# Step through 1 kOhm and 100 pF (tau = 100 ns), 1 to 100 uA in 100 ns: the
# output falls by 99 mV without overshoot. At the end of the ramp it lies
# 99 mV (1 - exp(-1)) above its final value and then decays with tau, so it
# enters the 1% band (13 mV) tau ln(e1 / 13 mV) after the ramp.
set tau 100e-9
set end_error [expr {99e-3 * (1 - exp(-1))}]
set expected_settle [expr {(100e-9 + $tau * log($end_error / 13e-3)) * 1e6}]
set step [run_bench $root step.sp [file join $cases toy_step.spice]]

test step-undershoot {undershoot of an RC step is the 99 mV drop} -body {
    near [figure $step undershoot_mv] 99.0 0.005
} -result 1

test step-settle {settling of an RC step to 1% within 1%} -body {
    near [figure $step settle_us] $expected_settle 0.01
} -result 1

# The repeated step holds the same RC response 20 us after the step down.
set restep [run_bench $root restep.sp [file join $cases toy_step.spice]]

test restep-undershoot {undershoot of the second RC step is the 99 mV drop} -body {
    near [figure $restep restep_mv] 99.0 0.005
} -result 1

test restep-settle {settling of the second RC step to 1% within 1%} -body {
    near [figure $restep settle_us] $expected_settle 0.01
} -result 1

test restep-dead {an output that never regulates gives no settling after the second step} -body {
    figure [run_bench $root restep.sp [file join $cases toy_dead.spice]] settle_us
} -result {}

test step-dead {an output that never regulates gives no settling time} -body {
    figure [run_bench $root step.sp [file join $cases toy_dead.spice]] settle_us
} -result {}

# Enable 30 us after the ramp (at 40 us): the output rises with tau = 1 us
# and is within 1% of 1.4 V after tau ln(100).
set start [run_bench $root startup.sp [file join $cases toy_enable.spice] {en_delay 30u}]

test startup-settle {start-up of a first-order response settles in tau ln(100)} -body {
    near [figure $start settle_us] [expr {1e-6 * log(100) * 1e6}] 0.01
} -result 1

test startup-final {start-up final value is the toy's 1.4 V} -body {
    near [figure $start vout_final] 1.4 0.001
} -result 1

# Glitch on en at 60 us: the toy's output follows en with tau = 1 us. A 50 ns
# low pulse with 1 ns edges acts as 51 ns at 0 V, so it leaves
# 1.4 (1 - exp(-51 ns / tau)) = 70 mV, and the output is back within 1%
# (14 mV) tau ln(70 mV / 14 mV) after the pulse ends at 52 ns. A 5 ns pulse
# leaves 8 mV and never leaves the band.
set toy [file join $cases toy_enable.spice]
set dip [expr {1.4 * (1 - exp(-51e-9 / 1e-6))}]
set expected_back [expr {(52e-9 + 1e-6 * log($dip / (0.01 * 1.4))) * 1e6}]

test glitch-recover {return of a first-order output after a 50 ns pulse} -body {
    set back [figure [run_bench $root glitch.sp $toy {width 50n}] recover_us]
    near $back $expected_back 0.01
} -result 1

test glitch-inside {a pulse that never leaves the band reads 0} -body {
    expr {[figure [run_bench $root glitch.sp $toy {width 5n}] recover_us] == 0}
} -result 1

test glitch-longer {a longer pulse takes longer to return} -body {
    set short [figure [run_bench $root glitch.sp $toy {width 50n}] recover_us]
    set long  [figure [run_bench $root glitch.sp $toy {width 200n}] recover_us]
    expr {$long > $short + 0.5}
} -result 1

test glitch-stuck {an output that never returns prints no figure} -body {
    set log [run_bench $root glitch.sp [file join $cases toy_stuck.spice]]
    list [figure $log recover_us] [regexp {Error: the output is not back} $log]
} -result {{} 1}

# The peak of a first-order start-up is its final value.
test startup-peak {the peak of a first-order start-up is the toy's 1.4 V} -body {
    near [figure [run_bench $root startup.sp $toy {en_delay 30u}] vout_peak] 1.4 0.001
} -result 1

cleanupTests
