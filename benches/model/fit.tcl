# ==============================================================================
# fit.tcl  arithmetic of the model bench
# ==============================================================================

namespace eval fit {}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# wrdata writes a time column before every vector. Rows come back as lists of
# time and the vectors, and any short or unparsed line is an error.
proc fit::read_wrdata {path count} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set rows {}
    set handle [open $path]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            close $handle
            error "$path line $number: [llength $fields] fields, expected [expr {2 * $count}]"
        }
        set row [list [lindex $fields 0]]
        foreach {time value} $fields {
            lappend row $value
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                close $handle
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 2} {
        error "$path holds no data"
    }
    return $rows
}

proc fit::column {rows index} {
    lmap row $rows {lindex $row $index}
}

# Rows whose time lies in [from, to]
proc fit::window {rows from to} {
    set kept {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $from && $time <= $to} {
            lappend kept $row
        }
    }
    if {[llength $kept] < 2} {
        error "fewer than two points between $from and $to"
    }
    return $kept
}

proc fit::value_at {rows index time} {
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $time} {
            if {$previous eq ""} {
                return [lindex $row $index]
            }
            lassign $previous t0 y0
            set y0 [lindex $previous $index]
            set y1 [lindex $row $index]
            if {$t == $t0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $row
    }
    error "time $time lies after the data"
}

proc fit::mean {values} {
    if {![llength $values]} {
        error "mean of nothing"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

# ------------------------------------------------------------------------------
# Device law
# ------------------------------------------------------------------------------

proc fit::softplus {x} {
    expr {$x > 30.0 ? $x : log(1.0 + exp($x))}
}

proc fit::ekv {v is vt n ut} {
    set f [softplus [expr {($v - $vt) / (2.0 * $n * $ut)}]]
    expr {$is * $f * $f}
}

# Least squares in log(I) over VT and n, with IS solved in closed form at each
# point of a grid that closes in four times on the best point.
proc fit::ekv_fit {voltages currents ut} {
    set points {}
    foreach v $voltages i $currents {
        if {$i <= 0} {
            error "EKV fit needs positive currents, got $i at $v V"
        }
        lappend points $v [expr {log($i)}]
    }
    if {[llength $points] < 8} {
        error "EKV fit needs at least four points"
    }
    set vlow  [::tcl::mathfunc::min {*}$voltages]
    set vhigh [::tcl::mathfunc::max {*}$voltages]
    set vt_low  [expr {$vlow - 0.3}]
    set vt_high [expr {$vhigh + 0.3}]
    set n_low   0.9
    set n_high  3.0
    set best {}
    for {set round 0} {$round < 5} {incr round} {
        set vt_step [expr {($vt_high - $vt_low) / 20.0}]
        set n_step  [expr {($n_high - $n_low) / 20.0}]
        for {set a 0} {$a <= 20} {incr a} {
            set vt [expr {$vt_low + $a * $vt_step}]
            for {set b 0} {$b <= 20} {incr b} {
                set n [expr {$n_low + $b * $n_step}]
                set residuals {}
                foreach {v logi} $points {
                    set f [softplus [expr {($v - $vt) / (2.0 * $n * $ut)}]]
                    lappend residuals [expr {$logi - 2.0 * log($f)}]
                }
                set logis [mean $residuals]
                set error 0.0
                foreach r $residuals {
                    set error [expr {$error + ($r - $logis) ** 2}]
                }
                if {$best eq "" || $error < [lindex $best 0]} {
                    set best [list $error [expr {exp($logis)}] $vt $n]
                }
            }
        }
        lassign $best error is vt n
        set vt_low  [expr {$vt - 2 * $vt_step}]
        set vt_high [expr {$vt + 2 * $vt_step}]
        set n_low   [expr {max(0.5, $n - 2 * $n_step)}]
        set n_high  [expr {$n + 2 * $n_step}]
    }
    lassign $best error is vt n
    if {$n <= 0.5 + 1e-9 || $vt <= $vlow - 0.3 || $vt >= $vhigh + 0.3} {
        error "EKV fit ends at its search limit (VT $vt V, n $n)"
    }
    dict create is $is vt $vt n $n rms_log [expr {sqrt($error / ([llength $points] / 2))}]
}

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

# First x where y crosses zero, by linear interpolation
proc fit::crossing {xs ys} {
    set previous {}
    foreach x $xs y $ys {
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {($y0 <= 0 && $y > 0) || ($y0 >= 0 && $y < 0)} {
                return [expr {$x0 - $y0 * ($x - $x0) / ($y - $y0)}]
            }
        }
        set previous [list $x $y]
    }
    error "no zero crossing"
}

# Slope of the least-squares line through the points with |x - x0| <= width
proc fit::slope {xs ys x0 width} {
    set count 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        if {abs($x - $x0) > $width} {
            continue
        }
        incr count
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$count * $sxx - $sx * $sx}]
    if {$count < 3 || $det == 0} {
        error "too few points for a slope near $x0"
    }
    expr {($count * $sxy - $sx * $sy) / $det}
}

# i = I tanh(g vd) with I g fixed by the small-signal slope: I by golden
# section between the largest current seen and 20 times that.
proc fit::tanh_fit {vds currents transconductance} {
    set largest 0.0
    foreach i $currents {
        set largest [expr {max($largest, abs($i))}]
    }
    if {$largest <= 0 || $transconductance <= 0} {
        error "tanh fit needs a current and a positive slope"
    }
    set cost {{vds currents gm tail} {
        set sum 0.0
        foreach vd $vds i $currents {
            set sum [expr {$sum + ($i - $tail * tanh($gm / $tail * $vd)) ** 2}]
        }
        return $sum
    }}
    set low  $largest
    set high [expr {20.0 * $largest}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set k 0} {$k < 60} {incr k} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[apply $cost $vds $currents $transconductance $a] < [apply $cost $vds $currents $transconductance $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    set tail [expr {($low + $high) / 2.0}]
    dict create tail $tail g [expr {$transconductance / $tail}]
}

# Least squares for y = c1 a + c2 b
proc fit::lsq2 {as bs ys} {
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set say 0.0
    set sby 0.0
    foreach a $as b $bs y $ys {
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set say [expr {$say + $a * $y}]
        set sby [expr {$sby + $b * $y}]
    }
    set det [expr {$saa * $sbb - $sab * $sab}]
    if {$det == 0 || abs($det) < 1e-12 * $saa * $sbb} {
        error "least squares is singular"
    }
    list [expr {($say * $sbb - $sby * $sab) / $det}] [expr {($sby * $saa - $say * $sab) / $det}]
}

# Least squares for y = c a
proc fit::lsq1 {as ys} {
    set saa 0.0
    set say 0.0
    foreach a $as y $ys {
        set saa [expr {$saa + $a * $a}]
        set say [expr {$say + $a * $y}]
    }
    if {$saa == 0} {
        error "least squares is singular"
    }
    expr {$say / $saa}
}

# Capacitance from the current on a rising and a falling ramp of equal slope,
# taken at the same voltage, so the resistive part cancels.
proc fit::ramp_capacitance {rising falling slope} {
    if {$slope <= 0} {
        error "ramp slope must be positive"
    }
    expr {($rising - $falling) / (2.0 * $slope)}
}

# First time after from at which |y - start| reaches fraction of |end - start|
proc fit::rise_time {times values from fraction} {
    set start {}
    foreach t $times y $values {
        if {$t >= $from} {
            if {$start eq ""} {
                set start $y
            }
            set last $y
        }
    }
    if {$start eq ""} {
        error "no data after $from"
    }
    set target [expr {$fraction * abs($last - $start)}]
    if {$target == 0} {
        error "no change after $from"
    }
    foreach t $times y $values {
        if {$t >= $from && abs($y - $start) >= $target} {
            return [expr {$t - $from}]
        }
    }
    error "never reached"
}

# Mean of one column over [from, to]
proc fit::plateau {rows index from to} {
    mean [column [window $rows $from $to] $index]
}

# Time constant of an exponential approach to final, from the slope of
# log|y - final| over the points given
proc fit::time_constant {times values final} {
    set ts {}
    set logs {}
    foreach t $times y $values {
        set distance [expr {abs($y - $final)}]
        if {$distance <= 0} {
            continue
        }
        lappend ts $t
        lappend logs [expr {log($distance)}]
    }
    if {[llength $ts] < 3} {
        error "too few points for a time constant"
    }
    set slope [slope $ts $logs [mean $ts] 1e9]
    if {$slope >= 0} {
        error "no decay toward $final"
    }
    expr {-1.0 / $slope}
}

# Minimum of a function of one variable on [low, high] by golden section.
# A minimum at either end is an error, because the bound then decided it.
proc fit::golden {cost low high} {
    set a $low
    set b $high
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set k 0} {$k < 80} {incr k} {
        set x1 [expr {$b - $ratio * ($b - $a)}]
        set x2 [expr {$a + $ratio * ($b - $a)}]
        if {[{*}$cost $x1] < [{*}$cost $x2]} {
            set b $x2
        } else {
            set a $x1
        }
    }
    set x [expr {($a + $b) / 2.0}]
    set margin [expr {1e-4 * ($high - $low)}]
    if {$x - $low < $margin || $high - $x < $margin} {
        error "minimum at the search limit $x of \[$low, $high\]"
    }
    return $x
}

# A fitted value outside its plausible range stops the bench.
proc fit::bound {name value low high} {
    if {![string is double -strict $value]} {
        error "$name is '$value', not a number"
    }
    if {!($value >= $low && $value <= $high)} {
        error "$name = $value lies outside \[$low, $high\]"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# The step bench's undershoot: the output just before the step less its lowest
# value in the window after it
proc fit::undershoot {rows before from to} {
    set level [value_at $rows 1 $before]
    set lowest {}
    foreach row [window $rows $from $to] {
        set v [lindex $row 1]
        if {$lowest eq "" || $v < $lowest} {
            set lowest $v
        }
    }
    expr {$level - $lowest}
}

# Settling time: the last time after from at which the output lies outside
# fraction of the level at the end of the data, less from. The output must be
# inside the band over the last tenth of the data.
proc fit::settling {rows from fraction} {
    set final [lindex [lindex $rows end] 1]
    set band [expr {abs($fraction * $final)}]
    set last {}
    foreach row $rows {
        lassign $row time value
        if {$time >= $from && abs($value - $final) > $band} {
            set last $time
        }
    }
    if {$last eq ""} {
        error "the output never leaves the band after $from"
    }
    set end [lindex [lindex $rows end] 0]
    if {$last > $from + 0.9 * ($end - $from)} {
        error "the output is still outside the band in the last tenth of the data"
    }
    expr {$last - $from}
}

proc fit::error_pct {model reference} {
    foreach value [list $model $reference] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$reference <= 0} {
        error "reference undershoot $reference is not positive"
    }
    expr {abs($model - $reference) / $reference * 100.0}
}
