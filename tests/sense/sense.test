# ==============================================================================
# sense.test  the replica-loop bench on a loop of known gain
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set toy [file join $root tests cases sense toy_bandpass.spice]

source [file join $root tests bench_support.tcl]

# Exact loop gain of the toy: K (jf/p1) / ((1 + jf/p1)(1 + jf/p2)), with the
# 10 kOhm driver into the 1 MOhm input folded into K. Complex numbers are
# {re im} pairs.
set p1 1e3
set p2 1e6
proc gain {gm f} {
    set k [expr {$gm * 200e3 * 1e6 / (1e6 + 10e3)}]
    set x [expr {$f / $::p1}]
    set y [expr {$f / $::p2}]
    # (1 + jx)(1 + jy) = (1 - xy) + j(x + y)
    set re [expr {1 - $x * $y}]
    set im [expr {$x + $y}]
    set denominator [expr {$re ** 2 + $im ** 2}]
    # k jx / (re + j im)
    return [list [expr {$k * $x * $im / $denominator}] [expr {$k * $x * $re / $denominator}]]
}
proc magnitude_db {gm f} {
    lassign [gain $gm $f] re im
    return [expr {10 * log10($re ** 2 + $im ** 2)}]
}
proc phase_deg {gm f} {
    lassign [gain $gm $f] re im
    return [expr {atan2($im, $re) * 180 / acos(-1)}]
}

# The bench's sweep has 40 points a decade from 1 Hz, so its peak is a grid point.
set peak -1e9
for {set i 0} {$i <= 320} {incr i} {
    set f [expr {10 ** ($i / 40.0)}]
    set value [magnitude_db 1e-6 $f]
    if {$value > $peak} {
        set peak $value
        set peak_f $f
    }
}

# Falling unity crossing of the loud toy, by bisection above the peak
set low $peak_f
set high 1e8
for {set i 0} {$i < 200} {incr i} {
    set middle [expr {sqrt($low * $high)}]
    if {[magnitude_db 100e-6 $middle] > 0} {
        set low $middle
    } else {
        set high $middle
    }
}
set expected_pm [expr {180 - abs([phase_deg 100e-6 $middle])}]

test sense-peak {peak loop gain of the band-pass toy within 0.2 dB} -body {
    set log [run_bench $root sense.sp $toy]
    expr {abs([figure $log peak_db] - $peak) < 0.2}
} -result 1

test sense-margin {the margin is the peak's distance below unity gain} -body {
    set log [run_bench $root sense.sp $toy]
    expr {abs([figure $log margin_db] + [figure $log peak_db]) < 1e-3}
} -result 1

test sense-peak-place {the peak is found in mid-band, not at an end of the sweep} -body {
    set log [run_bench $root sense.sp $toy]
    regexp {sense_peak_db\s*=\s*\S+\s+at=\s*(\S+)} $log -> where
    expr {abs(log10($where / $peak_f)) < 0.05}
} -result 1

test sense-quiet {a loop under unity gain prints no phase margin} -body {
    set log [run_bench $root sense.sp $toy]
    figure $log pm_deg
} -result {}

test sense-pm {a loop over unity gain prints its phase margin within 1 degree} -body {
    set log [run_bench $root sense.sp $toy {gm_toy 100u}]
    expr {abs([figure $log pm_deg] - $expected_pm) < 1.0}
} -result 1

test sense-no-regulation {an output out of regulation prints no figure} -body {
    set log [run_bench $root sense.sp $toy {vout_toy 1.0}]
    list [figure $log peak_db] [regexp {Error: the operating point does not regulate} $log]
} -result {{} 1}

cleanupTests
