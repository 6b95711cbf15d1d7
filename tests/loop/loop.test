# ==============================================================================
# loop.test  the loop bench's Tian probe on a loop of known gain
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases loop]

source [file join $root tests bench_support.tcl]

# Exact loop gain of the toy: 1000 beta / ((1 + jf/p1)(1 + jf/p2)(1 + jf/p3))
set beta [expr {(9e3 * 1e6 / (9e3 + 1e6)) / (5e3 + 9e3 * 1e6 / (9e3 + 1e6))}]
set poles {100 1e5 1e6}
proc magnitude {f} {
    set value [expr {1000 * $::beta}]
    foreach pole $::poles {
        set value [expr {$value / sqrt(1 + ($f / $pole) ** 2)}]
    }
    return $value
}
proc phase {f} {
    set value 0.0
    foreach pole $::poles {
        set value [expr {$value - atan($f / $pole) * 180 / acos(-1)}]
    }
    return $value
}
proc solve {function target low high} {
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[$function $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $middle
}
set unity [solve magnitude 1.0 10 1e8]
set expected_pm [expr {180 + [phase $unity]}]
set crossing [solve phase -180.0 10 1e8]
set expected_gm [expr {-20 * log10([magnitude $crossing])}]

set log [run_bench $root loop.sp [file join $cases toy_loop.spice]]

test loop-ugf {unity-gain frequency of the toy loop within 1%} -body {
    expr {abs([figure $log ugf_khz] * 1e3 / $unity - 1) < 0.01}
} -result 1

test loop-pm {phase margin of the toy loop within 0.5 degree} -body {
    expr {abs([figure $log pm_deg] - $expected_pm) < 0.5}
} -result 1

test loop-gm {gain margin of the toy loop within 0.2 dB} -body {
    expr {abs([figure $log gm_db] - $expected_gm) < 0.2}
} -result 1

test loop-inverted {a loop with positive feedback prints no phase margin} -body {
    set log [run_bench $root loop.sp [file join $cases toy_inverted.spice]]
    list [figure $log pm_deg] [regexp {Error: the operating point does not regulate, or the feedback is positive} $log]
} -result {{} 1}

# A false operating point of res_xhigh_po can leave vout near 1.4 V with the
# reference collapsed (vbn 0.16 V was seen on ldo at 92 uA).
test loop-collapsed {a loop whose reference has collapsed prints no phase margin} -body {
    set log [run_bench $root loop.sp [file join $cases toy_loop.spice] {vbn_toy 0.16}]
    list [figure $log pm_deg] [regexp {Error: the operating point does not regulate} $log]
} -result {{} 1}

cleanupTests
