# ==============================================================================
# model.tcl  fits the SystemVerilog model and compares its undershoot
# ==============================================================================

set root [pwd]
source [file join $root benches model fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set dir  $env(SIGNOFF_DIR)
set vdd  $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set ut   [expr {8.617333e-5 * ($temp + 273.15)}]

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The deck's own .param lines are defaults. The corner's values and the
# fitted ones follow them, because ngspice keeps the last .param.
proc compose {name body params extra} {
    global dir env
    set lines [split $body \n]
    set text "[lindex $lines 0]\n"
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    foreach line [lrange $lines 1 end] {
        if {[string match -nocase ".end" [string trim $line]]} {
            continue
        }
        if {[string match -nocase ".control*" [string trim $line]]} {
            append text "$line\nset num_threads=1\n"
            continue
        }
        if {[string match -nocase ".endc*" [string trim $line]] && $extra ne ""} {
            append text "$extra\n"
        }
        append text "$line\n"
    }
    foreach {key value} $params {
        append text ".param $key=$value\n"
    }
    append text ".end\n"
    write_text [file join $dir $name.sp] $text
}

proc simulate {name} {
    global dir
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]} {
        puts stderr "model: ngspice failed on $name: $message"
        exit 1
    }
    set text [read_text $log]
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        puts stderr "model: $name: $line"
        exit 1
    }
    return $text
}

proc run_deck {name params {extra ""}} {
    global root dir
    compose $name [read_text [file join $root benches model $name.sp]] $params $extra
    cd $dir
    simulate $name
    cd $root
}

proc report {name value} {
    global fitted
    dict set fitted $name $value
}

set fitted {}

# ------------------------------------------------------------------------------
# Pass device, replica and sense diode
# ------------------------------------------------------------------------------

set vhold 1.4
run_deck pass_sweep [list vdd $vdd vhold $vhold]
set rows [fit::window [fit::read_wrdata [file join $dir pass_sweep.txt] 4] 20e-6 220e-6]

set drive {}
set pass {}
set replica {}
set sense {}
foreach row $rows {
    lassign $row time gate ipass isense vsense
    lappend drive [expr {$vdd - $gate}]
    lappend pass $ipass
    lappend replica $isense
    lappend sense $vsense
}

set points {}
foreach v $drive i $pass {
    if {$i >= 0.3e-6 && $i <= 300e-6} {
        lappend points $v $i
    }
}
set law [fit::ekv_fit [dict keys $points] [dict values $points] $ut]
report IS_PASS [dict get $law is]
report VT_PASS [dict get $law vt]
report N_PASS  [dict get $law n]
report VDS_FIT [expr {$vdd - $vhold}]

# vsg at a pass current, from the fitted law by bisection
proc drive_for {law current ut} {
    set low 0.0
    set high 2.0
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {($low + $high) / 2.0}]
        if {[fit::ekv $mid [dict get $law is] [dict get $law vt] [dict get $law n] $ut] < $current} {
            set low $mid
        } else {
            set high $mid
        }
    }
    expr {($low + $high) / 2.0}
}
set vg_low  [expr {$vdd - [drive_for $law 5e-6 $ut]}]
set vg_high [expr {$vdd - [drive_for $law 104e-6 $ut]}]

# Sense diode over the replica's range, and the replica's ratio with its knee
set points {}
foreach v $sense i $replica {
    if {$i >= 0.03e-6 && $i <= 8e-6} {
        lappend points $v $i
    }
}
set sense_law [fit::ekv_fit [dict keys $points] [dict values $points] $ut]
report IS_SENSE [dict get $sense_law is]
report VT_SENSE [dict get $sense_law vt]
report N_SENSE  [dict get $sense_law n]

set best {}
foreach knee {0.01 0.015 0.02 0.03 0.04 0.05 0.06 0.08 0.1 0.12 0.15 0.2} {
    set as {}
    set ys {}
    foreach v $drive i $pass r $replica s $sense {
        if {$i >= 1e-6 && $i <= 150e-6} {
            set saturated [fit::ekv $v [dict get $law is] [dict get $law vt] [dict get $law n] $ut]
            lappend as [expr {$saturated * (1.0 - exp(-($vdd - $s) / $knee)) / $r}]
            lappend ys 1.0
        }
    }
    set ratio [fit::lsq1 $as $ys]
    set error 0.0
    foreach a $as {
        set error [expr {$error + ($ratio * $a - 1.0) ** 2}]
    }
    if {$best eq "" || $error < [lindex $best 0]} {
        set best [list $error $ratio $knee]
    }
}
report K_REPLICA [lindex $best 1]
report V_REPLICA [lindex $best 2]

# ------------------------------------------------------------------------------
# OTA, kick, capacitors and enable
# ------------------------------------------------------------------------------

run_deck ota_kick [list vdd $vdd vg_low $vg_low vg_high $vg_high]
set rows [fit::read_wrdata [file join $dir ota_kick.txt] 12]
set vref 0.9

# Transfer at vg_low and at vg_high
proc transfer {rows from to} {
    global vref
    set vds {}
    set currents {}
    foreach row [fit::window $rows $from $to] {
        lappend vds [expr {[lindex $row 3] - $vref}]
        lappend currents [lindex $row 4]
    }
    list $vds $currents
}
lassign [transfer $rows 37e-6 60e-6] vds currents
set offset [fit::crossing $vds $currents]
set gm [fit::slope $vds $currents $offset 0.01]
set shifted [lmap vd $vds {expr {$vd - $offset}}]
set ota {}
foreach vd $shifted i $currents {
    if {$vd >= -0.2 && $vd <= 0.06} {
        lappend ota $vd $i
    }
}
set tanh [fit::tanh_fit [dict keys $ota] [dict values $ota] $gm]
report I_TAIL   [dict get $tanh tail]
report G_PAIR   [dict get $tanh g]
report V_OFFSET $offset
report V_GATE0  $vg_low

lassign [transfer $rows 78e-6 97e-6] vds currents
set offset_high [fit::crossing $vds $currents]
report GAIN [expr {($vg_high - $vg_low) / ($offset_high - $offset)}]

# Output conductance of the pass device at vg_high, from its vds sweep
set vdss {}
set ipass {}
foreach row [fit::window $rows 78e-6 97e-6] {
    lappend vdss [expr {$vdd - [lindex $row 2]}]
    lappend ipass [lindex $row 5]
}
set vds_mid [expr {$vdd - 1.4}]
set slope [fit::slope $vdss $ipass $vds_mid 0.05]
set level [fit::value_at [lsort -real -index 0 [lmap a $vdss b $ipass {list $a $b}]] 1 $vds_mid]
report LAMBDA_PASS [expr {$slope / $level}]

# Slew boost, from the OTA's sink current while vout is low, over its level
# at 1.15 V
set plateau [expr {-[fit::mean [fit::column [fit::window $rows 35e-6 36e-6] 4]]}]
set outs {}
set boosts {}
foreach row [fit::window $rows 26.5e-6 34e-6] {
    set boost [expr {-[lindex $row 4] - $plateau}]
    if {$boost > 0.02e-6} {
        lappend outs [lindex $row 2]
        lappend boosts [expr {log($boost)}]
    }
}
if {[llength $outs] < 3} {
    puts stderr "model: no slew boost seen below 1.15 V"
    exit 1
}
set fall [expr {-1.0 / [fit::slope $outs $boosts [fit::mean $outs] 10.0]}]
set boost_voltage [::tcl::mathfunc::min {*}$outs]
set boost_at [expr {exp([fit::mean $boosts] + ([fit::mean $outs] - $boost_voltage) / $fall)}]
report I_BOOST      $boost_at
report V_BOOST      $boost_voltage
report V_BOOST_FALL $fall

# Kick: tail current above its rest against the kick node. The OTA sinks its
# whole tail scaled by tanh at the held vfb.
set kick_rows [fit::window $rows 69e-6 76e-6]
set rest_kick [fit::value_at $kick_rows 8 69.9e-6]
set rest_tail [expr {-[fit::value_at $kick_rows 4 69.9e-6]}]
set kicks {}
set extras {}
foreach row $kick_rows {
    lassign $row time gate out vfb iota
    set vd [expr {$vfb - $vref - $offset}]
    set scale [expr {-tanh([dict get $tanh g] * $vd)}]
    set extra [expr {(-$iota - $rest_tail) / $scale}]
    if {$time > 70e-6 && $extra > 0.05e-6} {
        lappend kicks [lindex $row 8]
        lappend extras $extra
    }
}
if {[llength $kicks] < 3} {
    puts stderr "model: no kick of the tail seen after the gate step"
    exit 1
}

# The kicked device is four kick diodes wide (8 um against 2 um, with the
# same length and finger width).
set ratio 4.0
set best {}
foreach n {1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 2.0 2.2} {
    for {set index 0} {$index <= 40} {incr index} {
        set vt [expr {$rest_kick - 0.2 + $index * 0.02}]
        set as {}
        foreach k $kicks {
            lappend as [expr {$ratio * ([fit::ekv $k 1.0 $vt $n $ut] - [fit::ekv $rest_kick 1.0 $vt $n $ut])}]
        }
        set is [fit::lsq1 $as $extras]
        set error 0.0
        foreach term $as e $extras {
            set error [expr {$error + (log(max($is * $term, 1e-12)) - log($e)) ** 2}]
        }
        if {$is > 0 && ($best eq "" || $error < [lindex $best 0])} {
            set best [list $error $is $vt $n]
        }
    }
}
lassign $best error kick_is kick_vt kick_n
report IS_KICK    $kick_is
report VT_KICK    $kick_vt
report N_KICK     $kick_n
report KICK_RATIO $ratio
report I_KICK     [fit::ekv $rest_kick $kick_is $kick_vt $kick_n $ut]
report V_CLAMP    [::tcl::mathfunc::min {*}[fit::column [fit::window $rows 100e-6 104e-6] 8]]

# Sense and kick capacitances from the charge balance of the two nodes:
#   C_COUPLE (s' - k') - C_KICK k' = I_kd(k) - I_KICK
#   C_SENSE s'                     = i_replica - I_md(s) - C_COUPLE (s' - k')
set i_kick [dict get $fitted I_KICK]
set a1 {}
set b1 {}
set y1 {}
set samples {}
set previous {}
foreach row [fit::window $rows 70e-6 71.5e-6] {
    if {$previous ne ""} {
        set dt [expr {[lindex $row 0] - [lindex $previous 0]}]
        if {$dt <= 0} {
            continue
        }
        set s  [expr {([lindex $row 7] + [lindex $previous 7]) / 2.0}]
        set k  [expr {([lindex $row 8] + [lindex $previous 8]) / 2.0}]
        set ir [expr {([lindex $row 6] + [lindex $previous 6]) / 2.0}]
        set ds [expr {([lindex $row 7] - [lindex $previous 7]) / $dt}]
        set dk [expr {([lindex $row 8] - [lindex $previous 8]) / $dt}]
        lappend a1 [expr {$ds - $dk}]
        lappend b1 [expr {-$dk}]
        lappend y1 [expr {[fit::ekv $k $kick_is $kick_vt $kick_n $ut] - $i_kick}]
        lappend samples [list $s $ir $ds $dk]
    }
    set previous $row
}
lassign [fit::lsq2 $a1 $b1 $y1] c_couple c_kick
set as {}
set ys {}
foreach sample $samples {
    lassign $sample s ir ds dk
    lappend as $ds
    lappend ys [expr {$ir - [fit::ekv $s [dict get $sense_law is] [dict get $sense_law vt] [dict get $sense_law n] $ut] - $c_couple * ($ds - $dk)}]
}
report C_COUPLE $c_couple
report C_KICK   $c_kick
report C_SENSE  [fit::lsq1 $as $ys]

# Gate, Miller and gate-drain capacitances on the 0.4 V/us triangles, read at
# mid-swing on the rising and the falling edge
set ramp 0.4e6
proc mid {rows index time} {
    fit::value_at $rows $index $time
}
set gate_total [fit::ramp_capacitance [mid $rows 9 105.05e-6] [mid $rows 9 105.15e-6] $ramp]
set gate_drain [fit::ramp_capacitance [mid $rows 5 105.05e-6] [mid $rows 5 105.15e-6] $ramp]
set miller [expr {-[fit::ramp_capacitance [mid $rows 10 105.05e-6] [mid $rows 10 105.15e-6] $ramp]}]
report C_GATE   [expr {$gate_total - $gate_drain}]
report C_MILLER [expr {$miller + $gate_drain}]

# Divider at 1.4 V
set divider [mid $rows 11 105.9e-6]
report R_DIVIDER [expr {1.4 / $divider}]
report BETA      [expr {[mid $rows 3 105.9e-6] / 1.4}]

# Pull-down with en low, vout still held at 1.4 V
set pulled [expr {[mid $rows 5 106.4e-6] - [mid $rows 12 106.4e-6] - [mid $rows 11 106.4e-6] - [mid $rows 10 106.4e-6]}]
report R_PULLDOWN [expr {1.4 / $pulled}]

# Start-up: en rises at 108 us, the OTA then sinks its tail and boost
set start_rows [fit::window $rows 108e-6 125e-6]
set start [fit::rise_time [fit::column $start_rows 0] [fit::column $start_rows 4] 108e-6 0.9]
report T_START_NS [expr {$start * 1e9}]
report TEMP $temp

# ------------------------------------------------------------------------------
# Transistor reference: the step bench on the whole ldo
# ------------------------------------------------------------------------------

set body [read_text [file join $root benches step.sp]]
regsub -line {^\.include\s+\.\./spice/ldo\.spice} $body ".include [file join $root spice ldo.spice]" body
compose reference $body [list vdd $vdd] "wrdata reference.txt v(vout)"
cd $dir
set log [simulate reference]
cd $root
if {![regexp -line {^undershoot_mv\s*=\s*(\S+)} $log -> reference_mv] || ![string is double -strict $reference_mv]} {
    puts stderr "model: the reference run printed no undershoot"
    exit 1
}

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

set text ""
set separator " "
foreach {name value} $fitted {
    append text [format "    %s.%-12s (%.6e)\n" $separator $name $value]
    set separator ","
}
write_text [file join $dir fit.svh] $text

set vvp [file join $dir step_tb.vvp]
if {[catch {exec iverilog -g2012 -I $dir -P step_tb.VDD=$vdd -o $vvp \
        [file join $root model ldo.sv] [file join $root benches model step_tb.sv] 2>@1} message]} {
    puts stderr "model: iverilog failed: $message"
    exit 1
}
cd $dir
if {[catch {exec vvp -n $vvp 2>@1} message] || ![string match "*step_tb: done*" $message]} {
    puts stderr "model: the model run failed: $message"
    exit 1
}
cd $root

set model_mv [expr {1e3 * [fit::undershoot [fit::read_wrdata [file join $dir model.txt] 1] 59.9e-6 60e-6 70e-6]}]

foreach {name value} $fitted {
    puts [format "# %-12s %.6g" $name $value]
}
puts "undershoot_model_mv = [format %.2f $model_mv]"
puts "undershoot_reference_mv = [format %.2f $reference_mv]"
puts "undershoot_err_pct = [format %.2f [fit::error_pct $model_mv $reference_mv]]"
