# ==============================================================================
# fit.test  model bench arithmetic on known answers
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases model]

source [file join $root benches model fit.tcl]

proc near {value expected fraction} {
    expr {abs($value / $expected - 1) < $fraction}
}

set ut 0.025865

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test read-rows {two vectors come back as time and two values} -body {
    set rows [fit::read_wrdata [file join $cases two_vectors.txt] 2]
    list [llength $rows] [lindex $rows 2]
} -result {3 {2.00000000e-09 1.20000000e+00 2.20000000e+00}}

test read-missing {a missing data file fails} -body {
    fit::read_wrdata [file join $cases no_such_file.txt] 2
} -returnCodes error -match glob -result {no data file *}

test read-empty {an empty data file fails} -body {
    fit::read_wrdata [file join $cases empty.txt] 2
} -returnCodes error -match glob -result {*holds no data}

test read-short {a short line fails} -body {
    fit::read_wrdata [file join $cases short_line.txt] 2
} -returnCodes error -match glob -result {*line 2: 3 fields, expected 4}

test read-garbled {a value that is no number fails} -body {
    fit::read_wrdata [file join $cases garbled.txt] 2
} -returnCodes error -match glob -result {*line 2: '1.1x0000000e+00' is not a number}

test read-count {a file read for the wrong vector count fails} -body {
    fit::read_wrdata [file join $cases two_vectors.txt] 1
} -returnCodes error -match glob -result {*4 fields, expected 2}

# ------------------------------------------------------------------------------
# Device law
# ------------------------------------------------------------------------------

# A law with IS 2 uA, VT 0.45 V and n 1.35, from weak to strong inversion
set voltages {}
set currents {}
for {set k 0} {$k <= 40} {incr k} {
    set v [expr {0.2 + 0.02 * $k}]
    lappend voltages $v
    lappend currents [fit::ekv $v 2e-6 0.45 1.35 $ut]
}
set law [fit::ekv_fit $voltages $currents $ut]

test ekv-is {the fit returns IS of the known law} -body {
    near [dict get $law is] 2e-6 0.02
} -result 1

test ekv-vt {the fit returns VT of the known law} -body {
    expr {abs([dict get $law vt] - 0.45) < 2e-3}
} -result 1

test ekv-n {the fit returns n of the known law} -body {
    near [dict get $law n] 1.35 0.01
} -result 1

test ekv-negative {a current of zero or less fails} -body {
    fit::ekv_fit {0.1 0.2 0.3 0.4} {1e-9 0 1e-8 1e-7} $ut
} -returnCodes error -match glob -result {EKV fit needs positive currents*}

test ekv-limit {a law steeper than n = 0.5 allows ends at the search limit and fails} -body {
    set voltages {}
    set currents {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend voltages [expr {0.3 + 0.01 * $k}]
        lappend currents [expr {1e-9 * exp(0.01 * $k / (0.3 * $ut))}]
    }
    fit::ekv_fit $voltages $currents $ut
} -returnCodes error -match glob -result {EKV fit ends at its search limit*}

test ekv-weak {deep in weak inversion the law is exponential in v / (n UT)} -body {
    set ratio [expr {[fit::ekv 0.1 1e-6 0.5 1.5 $ut] / [fit::ekv 0.0 1e-6 0.5 1.5 $ut]}]
    near $ratio [expr {exp(0.1 / (1.5 * $ut))}] 0.01
} -result 1

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

test crossing-rising {y = 3 (x - 0.2) crosses zero at 0.2} -body {
    set xs {0.0 0.1 0.3 0.5}
    set ys [lmap x $xs {expr {3 * ($x - 0.2)}}]
    expr {abs([fit::crossing $xs $ys] - 0.2) < 1e-12}
} -result 1

test crossing-falling {a falling line gives the same crossing} -body {
    set xs {0.0 0.1 0.3 0.5}
    set ys [lmap x $xs {expr {-3 * ($x - 0.2)}}]
    expr {abs([fit::crossing $xs $ys] - 0.2) < 1e-12}
} -result 1

test crossing-none {a curve that never crosses fails} -body {
    fit::crossing {0 1 2} {1 2 3}
} -returnCodes error -result {no zero crossing}

test slope-line {the slope of y = -2.5 x + 1 is -2.5} -body {
    set xs {0 0.01 0.02 0.03 0.04}
    set ys [lmap x $xs {expr {-2.5 * $x + 1}}]
    expr {abs([fit::slope $xs $ys 0.02 0.05] + 2.5) < 1e-9}
} -result 1

test slope-few {two points are too few for a slope} -body {
    fit::slope {0 1} {0 1} 0.5 1
} -returnCodes error -match glob -result {too few points*}

# A pair with a 0.6 uA tail and g of 12 /V
set vds {}
set pair {}
for {set k -20} {$k <= 20} {incr k} {
    set vd [expr {0.005 * $k}]
    lappend vds $vd
    lappend pair [expr {0.6e-6 * tanh(12.0 * $vd)}]
}

test tanh-tail {the tanh fit returns the tail current} -body {
    near [dict get [fit::tanh_fit $vds $pair [expr {0.6e-6 * 12.0}]] tail] 0.6e-6 0.01
} -result 1

test tanh-g {the tanh fit returns g} -body {
    near [dict get [fit::tanh_fit $vds $pair [expr {0.6e-6 * 12.0}]] g] 12.0 0.01
} -result 1

test lsq2-known {y = 2 a - 3 b gives 2 and -3} -body {
    set as {1 2 3 4 5}
    set bs {1 0 2 1 3}
    set ys [lmap a $as b $bs {expr {2.0 * $a - 3.0 * $b}}]
    lmap c [fit::lsq2 $as $bs $ys] {format %.6f $c}
} -result {2.000000 -3.000000}

test lsq2-singular {proportional columns fail} -body {
    fit::lsq2 {1 2 3} {2 4 6} {1 2 3}
} -returnCodes error -result {least squares is singular}

test ramp-capacitance {120 nA up and -120 nA down at 0.4 V/us is 0.3 pF} -body {
    near [fit::ramp_capacitance 120e-9 -120e-9 0.4e6] 0.3e-12 1e-9
} -result 1

test ramp-sign {the falling edge's current taken first gives the opposite sign} -body {
    expr {[fit::ramp_capacitance -120e-9 120e-9 0.4e6] < 0}
} -result 1

test rise-time {a 1 us time constant reaches 90% in 2.303 us} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend times [expr {$k * 10e-9}]
        lappend values [expr {1 - exp(-$k * 10e-9 / 1e-6)}]
    }
    near [fit::rise_time $times $values 0 0.9] 2.303e-6 0.01
} -result 1

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

set dip {}
foreach {t v} {59.8e-6 1.402 59.9e-6 1.402 60.0e-6 1.402 60.2e-6 1.300
               60.3e-6 1.250 60.4e-6 1.320 70.0e-6 1.400 71.0e-6 1.000} {
    lappend dip [list $t $v]
}

test undershoot-known {the level before the step less the lowest point after it} -body {
    format %.4f [fit::undershoot $dip 59.9e-6 60e-6 70e-6]
} -result 0.1520

test undershoot-window {a lower point after the window is not counted} -body {
    expr {[fit::undershoot $dip 59.9e-6 60e-6 70e-6] < 0.2}
} -result 1

test undershoot-order {the lowest point is found whichever of two dips comes first} -body {
    set first [list {59.9e-6 1.4} {60.1e-6 1.2} {60.2e-6 1.3} {60.3e-6 1.25} {61e-6 1.4}]
    set second [list {59.9e-6 1.4} {60.1e-6 1.25} {60.2e-6 1.3} {60.3e-6 1.2} {61e-6 1.4}]
    list [format %.3f [fit::undershoot $first 59.9e-6 60e-6 70e-6]] [format %.3f [fit::undershoot $second 59.9e-6 60e-6 70e-6]]
} -result {0.200 0.200}

test error-known {150 mV against 125 mV is 20%} -body {
    format %.6f [fit::error_pct 150.0 125.0]
} -result 20.000000

test error-both-signs {a model low or high by the same amount gives the same error} -body {
    list [format %.3f [fit::error_pct 100.0 125.0]] [format %.3f [fit::error_pct 150.0 125.0]]
} -result {20.000 20.000}

test error-garbled {a garbled undershoot fails} -body {
    fit::error_pct 150.0 abc
} -returnCodes error -result {'abc' is not a number}

test error-zero {a reference of zero fails} -body {
    fit::error_pct 150.0 0
} -returnCodes error -match glob -result {reference undershoot * is not positive}

# ------------------------------------------------------------------------------
# Plateaus, time constants, searches and bounds
# ------------------------------------------------------------------------------

# y = 1 + 0.2 exp(-t / 0.3 us) sampled every 10 ns
set decay {}
for {set k 0} {$k <= 300} {incr k} {
    set t [expr {1e-8 * $k}]
    lappend decay [list $t [expr {1.0 + 0.2 * exp(-$t / 0.3e-6)}]]
}

test plateau-mean {the mean of a column over a window} -body {
    set rows [list {0 1.0} {1 2.0} {2 3.0} {3 10.0}]
    fit::plateau $rows 1 0 2
} -result 2.0

test time-constant {an exponential approach gives its time constant} -body {
    set rows [fit::window $decay 0.1e-6 0.8e-6]
    near [fit::time_constant [fit::column $rows 0] [fit::column $rows 1] 1.0] 0.3e-6 0.001
} -result 1

test time-constant-growth {a curve that moves away from its final value fails} -body {
    fit::time_constant {0 1 2 3} {1.1 1.2 1.4 1.8} 1.0
} -returnCodes error -match glob -result {no decay toward*}

test golden-minimum {the minimum of (x - 0.3)^2 on [0, 1]} -body {
    expr {abs([fit::golden {apply {{x} {expr {($x - 0.3) ** 2}}}} 0.0 1.0] - 0.3) < 1e-6}
} -result 1

test golden-limit {a minimum outside the range fails at the search limit} -body {
    fit::golden {apply {{x} {expr {($x - 2.0) ** 2}}}} 0.0 1.0
} -returnCodes error -match glob -result {minimum at the search limit*}

test bound-inside {a value inside its range comes back} -body {
    fit::bound C_MIRROR 2e-12 0.1e-12 50e-12
} -result 2e-12

test bound-sign {a value of the wrong sign fails} -body {
    fit::bound C_MIRROR -2e-12 0.1e-12 50e-12
} -returnCodes error -match glob -result {C_MIRROR = -2e-12 lies outside*}

test bound-garbled {a value that is no number fails} -body {
    fit::bound GAIN abc 10 5000
} -returnCodes error -result {GAIN is 'abc', not a number}

test bound-nan {a NaN fails} -body {
    fit::bound GAIN NaN 10 5000
} -returnCodes error -match glob -result {GAIN = NaN lies outside*}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# 1.4 V final, 20% below it at 60 us and recovering with 1 us: the 1% band
# is entered ln(20) us after the step.
set recovery {}
for {set k 0} {$k <= 4000} {incr k} {
    set t [expr {55e-6 + 1e-8 * $k}]
    set v [expr {$t < 60e-6 ? 1.4 : 1.4 - 0.28 * exp(-($t - 60e-6) / 1e-6)}]
    lappend recovery [list $t $v]
}

test settling-known {an exponential recovery settles to 1% in ln(20) time constants} -body {
    near [fit::settling $recovery 60e-6 0.01] [expr {log(20.0) * 1e-6}] 0.005
} -result 1

test settling-late {an output still outside the band at the end of the data fails} -body {
    set rows [list {59e-6 1.4} {60e-6 1.2} {61e-6 1.3} {69.5e-6 1.3} {70e-6 1.4}]
    fit::settling $rows 60e-6 0.01
} -returnCodes error -match glob -result {*still outside the band*}

test settling-never {an output that never leaves the band fails} -body {
    fit::settling [list {59e-6 1.4} {60e-6 1.401} {61e-6 1.4}] 60e-6 0.01
} -returnCodes error -match glob -result {*never leaves the band*}

cleanupTests
