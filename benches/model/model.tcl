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
fit::bound "pass fit error" [dict get $law rms_log] 0.0 0.1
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
fit::bound "sense fit error" [dict get $sense_law rms_log] 0.0 0.1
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
if {[lindex $best 2] == 0.01 || [lindex $best 2] == 0.2} {
    error "replica knee ends at its search limit [lindex $best 2] V"
}
report K_REPLICA [fit::bound K_REPLICA [lindex $best 1] 0.01 1.0]
report V_REPLICA [lindex $best 2]

# Triode, from the dropout bench at 1.2 V with the gate swept about the OTA's
# floor, where it sits in dropout. The drain factor scales vsd in the reverse
# term of the EKV law.
set triode_lines [join {
    "dc vload 0.8 1.19 0.01 vgate 0.15 0.3 0.05"
    "wrdata pass_triode.txt i(vload)"
    "alter vgate dc = 1.2"
    "dc vload 1.5 1.9 0.01"
    "wrdata pass_body.txt i(vload)"
} \n]
set body [read_text [file join $root benches pass_dropout.sp]]
compose pass_triode $body [list vdd 1.2] $triode_lines
cd $dir
simulate pass_triode
cd $root
set triode {}
set index 0
foreach row [fit::read_wrdata [file join $dir pass_triode.txt] 1] {
    set gate [expr {0.15 + 0.05 * ($index / 40)}]
    set vsd [expr {1.2 - [lindex $row 0]}]
    if {[lindex $row 1] > 0.1e-6 && $vsd >= 0.015} {
        lappend triode [list [expr {1.2 - $gate}] $vsd [lindex $row 1]]
    }
    incr index
}
if {$index != 160 || [llength $triode] < 40} {
    error "the dropout sweep gave $index points, [llength $triode] of them usable"
}

# Body diode, with the gate at vin and vout driven 0.3 to 0.7 V above it
set forwards {}
set logs {}
foreach row [fit::read_wrdata [file join $dir pass_body.txt] 1] {
    set forward [expr {[lindex $row 0] - 1.2}]
    if {$forward >= 0.3 && $forward <= 0.7 && [lindex $row 1] < 0} {
        lappend forwards $forward
        lappend logs [expr {log(-[lindex $row 1])}]
    }
}
set slope [fit::slope $forwards $logs 0.5 0.2]
report N_BODY [fit::bound N_BODY [expr {1.0 / ($slope * $ut)}] 0.8 3.0]
report I_BODY [expr {exp([fit::mean $logs] - [fit::mean $forwards] * $slope)}]

proc pass_model {vsg vsd n_drain} {
    global ut fitted
    set n2 [expr {2.0 * [dict get $fitted N_PASS] * $ut}]
    set vt [dict get $fitted VT_PASS]
    set fit_vsd [dict get $fitted VDS_FIT]
    set forward [fit::softplus [expr {($vsg - $vt) / $n2}]]
    set reverse [fit::softplus [expr {($vsg - $vt - $n_drain * $vsd) / $n2}]]
    set reverse_fit [fit::softplus [expr {($vsg - $vt - $n_drain * $fit_vsd) / $n2}]]
    expr {[dict get $fitted IS_PASS] * ($forward ** 2 - $reverse ** 2)
          * (1.0 + [dict get $fitted LAMBDA_PASS] * ($vsd - $fit_vsd))
          / (1.0 - $reverse_fit ** 2 / $forward ** 2)}
}

proc triode_cost {n_drain} {
    global triode
    set sum 0.0
    foreach point $triode {
        lassign $point vsg vsd current
        set sum [expr {$sum + log([pass_model $vsg $vsd $n_drain] / $current) ** 2}]
    }
    return $sum
}

# ------------------------------------------------------------------------------
# OTA, kick, capacitors and enable
# ------------------------------------------------------------------------------

run_deck ota_kick [list vdd $vdd vg_low $vg_low vg_high $vg_high]
set rows [fit::read_wrdata [file join $dir ota_kick.txt] 14]
set vref 0.9
set columns {gate 1 vout 2 vfb 3 iota 4 ipass 5 ireplica 6 sense 7 kick 8 igate 9 icc 10 idivider 11 ihold 12 mirror 13 divided 14}
proc at {name time} {
    global rows columns
    fit::value_at $rows [dict get $columns $name] $time
}
proc level {name from to} {
    global rows columns
    fit::plateau $rows [dict get $columns $name] $from $to
}

# Plateaus of 3 us from 36 us, read over their last 0.7 us
proc plateaus {first count} {
    global vref
    set table {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$first + 3e-6 * $k + 2.2e-6}]
        set to   [expr {$from + 0.7e-6}]
        lappend table [dict create vd [expr {[level vfb $from $to] - $vref}] iota [level iota $from $to] \
            kick [level kick $from $to] mirror [level mirror $from $to]]
    }
    return $table
}
proc field {table name} {
    lmap entry $table {dict get $entry $name}
}

set low [plateaus 36e-6 13]
set vds [field $low vd]
set currents [field $low iota]
set offset [fit::crossing $vds $currents]
set gm [fit::slope $vds $currents $offset 0.012]
fit::bound "OTA transconductance" $gm 1e-7 1e-3
set ota {}
foreach vd $vds i $currents {
    lappend ota [expr {$vd - $offset}] $i
}
set tanh [fit::tanh_fit [dict keys $ota] [dict values $ota] $gm]
set tail [dict get $tanh tail]
report I_TAIL   [fit::bound I_TAIL $tail 0.1e-6 5e-6]
report G_PAIR   [fit::bound G_PAIR [dict get $tanh g] 2.0 40.0]
report V_OFFSET [fit::bound V_OFFSET $offset -0.02 0.02]

# Gain: the balance point moves with the gate from vg_low to vg_high, and
# the OTA's output conductance is referred to vin - gate at vg_low.
set high [plateaus 94e-6 5]
set offset_high [fit::crossing [field $high vd] [field $high iota]]
report GAIN     [fit::bound GAIN [expr {($vg_high - $vg_low) / ($offset_high - $offset)}] 10.0 5000.0]
report V_DRIVE0 [expr {$vdd - $vg_low}]

# Kick: after the gate step at 84 us the tail grows by the kicked device's
# current above its value just before the step. The OTA passes its whole
# tail, scaled by tanh at the held vfb.
set kick_rest [at kick 83.95e-6]
set tail_rest [expr {-[at iota 83.95e-6]}]
set kicks {}
set extras {}
foreach row [fit::window $rows 84.6e-6 91e-6] {
    set vd [expr {[lindex $row 3] - $vref - $offset}]
    set scale [expr {-tanh([dict get $tanh g] * $vd)}]
    set extra [expr {(-[lindex $row 4] - $tail_rest) / $scale}]
    if {$extra > 0.05e-6} {
        lappend kicks [lindex $row 8]
        lappend extras $extra
    }
}
if {[llength $kicks] < 3} {
    error "no kick of the tail seen after the gate step"
}

# The kicked device is four kick diodes wide (8 um against 2 um, with the
# same length and finger width).
set ratio 4.0
set best {}
foreach n {0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 2.0 2.2} {
    for {set index 0} {$index <= 40} {incr index} {
        set vt [expr {$kick_rest - 0.2 + $index * 0.02}]
        set as {}
        foreach k $kicks {
            lappend as [expr {$ratio * ([fit::ekv $k 1.0 $vt $n $ut] - [fit::ekv $kick_rest 1.0 $vt $n $ut])}]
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
fit::bound "kick fit error" [expr {sqrt($error / [llength $kicks])}] 0.0 0.3
if {$kick_n == 0.8 || $kick_n == 2.2 || $kick_vt <= $kick_rest - 0.2 || $kick_vt >= $kick_rest + 0.6} {
    error "kick fit ends at its search limit (VT $kick_vt V, n $kick_n)"
}
report IS_KICK    $kick_is
report VT_KICK    $kick_vt
report N_KICK     $kick_n
report KICK_RATIO $ratio

# Mirror diode: it carries the pair's share of the tail, (tail + iota) / 2,
# at vin - mirror, with the tail corrected for the kicked device. Near
# balance it is in weak inversion.
proc tail_at {kick} {
    global tail kick_is kick_vt kick_n ut ratio kick_balanced
    expr {$tail + $ratio * ([fit::ekv $kick $kick_is $kick_vt $kick_n $ut] - [fit::ekv $kick_balanced $kick_is $kick_vt $kick_n $ut])}
}
set kick_balanced [fit::value_at [lsort -real -index 0 [lmap entry $low {list [dict get $entry vd] [dict get $entry kick]}]] 1 $offset]
set drives {}
set logs_mirror {}
set logs_kick {}
foreach entry $low {
    set share [expr {([tail_at [dict get $entry kick]] + [dict get $entry iota]) / 2.0}]
    if {abs([dict get $entry vd] - $offset) <= 0.041} {
        lappend drives [expr {$vdd - [dict get $entry mirror]}]
        lappend logs_mirror [expr {log($share)}]
        lappend logs_kick [expr {log([fit::ekv [dict get $entry kick] $kick_is $kick_vt $kick_n $ut])}]
    }
}
set slope [fit::slope $drives $logs_mirror [fit::mean $drives] 10.0]
set n_mirror [fit::bound N_MIRROR [expr {1.0 / ($slope * $ut)}] 1.0 4.0]
set v_mirror [expr {[fit::mean $drives] + (log($tail / 2.0) - [fit::mean $logs_mirror]) / $slope}]
set error 0.0
foreach v $drives y $logs_mirror {
    set error [expr {$error + ($y - log($tail / 2.0) - ($v - $v_mirror) * $slope) ** 2}]
}
fit::bound "mirror fit error" [expr {sqrt($error / [llength $drives])}] 0.0 0.05
report V_MIRROR $v_mirror
report N_MIRROR $n_mirror

# Mirror node capacitance: vfb steps by 3 mV at 60 us and the node settles
# with C_MIRROR over the diode's gm at balance.
set final [level mirror 62.2e-6 62.9e-6]
set times {}
set values {}
foreach row [fit::window $rows 60.1e-6 60.8e-6] {
    lappend times [lindex $row 0]
    lappend values [lindex $row 13]
}
set tau [fit::time_constant $times $values $final]
report C_MIRROR [fit::bound C_MIRROR [expr {$tau * $tail / 2.0 / ($n_mirror * $ut)}] 0.1e-12 50e-12]

# Kick pull-up: at rest the kick diode carries what the mirror's copy and
# the clamp deliver. Near balance it follows a power of the mirror current.
report I_KICK   [fit::ekv $kick_balanced $kick_is $kick_vt $kick_n $ut]
report KICK_EXP [fit::bound KICK_EXP [fit::slope $logs_mirror $logs_kick [fit::mean $logs_mirror] 10.0] 0.05 5.0]
report V_CLAMP  [::tcl::mathfunc::min {*}[fit::column [fit::window $rows 119e-6 123e-6] 8]]

# Sense and kick capacitances from the charge balance of the two nodes over
# the first 1.5 us of the kick, with the pull-up at its value before it:
#   C_COUPLE (s' - k') - C_KICK k' = I_kd(k) - I_kd(rest)
#   C_SENSE s'                     = i_replica - I_md(s) - C_COUPLE (s' - k')
set pull [fit::ekv $kick_rest $kick_is $kick_vt $kick_n $ut]
set a1 {}
set b1 {}
set y1 {}
set samples {}
set previous {}
foreach row [fit::window $rows 84.0e-6 85.5e-6] {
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
        lappend y1 [expr {[fit::ekv $k $kick_is $kick_vt $kick_n $ut] - $pull}]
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
report C_COUPLE [fit::bound C_COUPLE $c_couple 0.05e-12 20e-12]
report C_KICK   [fit::bound C_KICK $c_kick 0.01e-12 20e-12]
report C_SENSE  [fit::bound C_SENSE [fit::lsq1 $as $ys] 0.01e-12 20e-12]

# Output conductance of the pass device at vg_high, from the vout ramp
set vdss {}
set ipass {}
foreach row [fit::window $rows 110e-6 116.5e-6] {
    lappend vdss [expr {$vdd - [lindex $row 2]}]
    lappend ipass [lindex $row 5]
}
set vds_mid [expr {$vdd - 1.4}]
set slope [fit::slope $vdss $ipass $vds_mid 0.05]
set level [fit::value_at [lsort -real -index 0 [lmap a $vdss b $ipass {list $a $b}]] 1 $vds_mid]
report LAMBDA_PASS [fit::bound LAMBDA_PASS [expr {$slope / $level}] 0.0 5.0]
report N_DRAIN     [fit::golden triode_cost 0.3 4.0]
fit::bound "triode fit error" [expr {sqrt([triode_cost [dict get $fitted N_DRAIN]] / [llength $triode])}] 0.0 0.08

# Slew boost, from the OTA's sink current while vout is low, over its level
# at 1.15 V
set plateau [expr {-[level iota 35e-6 36e-6]}]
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
    error "no slew boost seen below 1.15 V"
}
set fall [expr {-1.0 / [fit::slope $outs $boosts [fit::mean $outs] 10.0]}]
set boost_voltage [::tcl::mathfunc::min {*}$outs]
set boost_at [expr {exp([fit::mean $boosts] + ([fit::mean $outs] - $boost_voltage) / $fall)}]
report I_BOOST      [fit::bound I_BOOST $boost_at 1e-9 20e-6]
report V_BOOST      $boost_voltage
report V_BOOST_FALL [fit::bound V_BOOST_FALL $fall 0.01 1.0]

# Gate, Miller and gate-drain capacitances on the 0.4 V/us triangles, read at
# mid-swing on the rising and the falling edge
set ramp 0.4e6
set gate_total [fit::ramp_capacitance [at igate 127.05e-6] [at igate 127.15e-6] $ramp]
set gate_drain [fit::ramp_capacitance [at ipass 127.05e-6] [at ipass 127.15e-6] $ramp]
set miller [expr {-[fit::ramp_capacitance [at icc 127.05e-6] [at icc 127.15e-6] $ramp]}]
report C_GATE   [fit::bound C_GATE [expr {$gate_total - $gate_drain}] 1e-15 10e-12]
report C_MILLER [fit::bound C_MILLER [expr {$miller + $gate_drain}] 1e-13 50e-12]

# Divider at 1.4 V
set divider [at idivider 127.9e-6]
report R_DIVIDER [fit::bound R_DIVIDER [expr {1.4 / $divider}] 1e4 1e8]
report BETA      [fit::bound BETA [expr {[at divided 127.9e-6] / 1.4}] 0.3 0.9]

# Lead capacitor: the divider's vfb takes a share of the 147 mV step at
# 91 us at once and relaxes through the upper and lower units in parallel
set step [expr {[at vout 91.03e-6] - [at vout 90.9e-6]}]
set share [expr {([at divided 91.03e-6] - [at divided 90.9e-6]) / $step}]
set settled [at divided 96.9e-6]
set early [expr {[at divided 91.5e-6] - $settled}]
set late [expr {[at divided 92.5e-6] - $settled}]
if {$early <= 0 || $late <= 0 || $early <= $late} {
    error "the divider's vfb does not relax after the step at 91 us"
}
set tau [expr {1e-6 / log($early / $late)}]
set beta_fit [dict get $fitted BETA]
set parallel [expr {[dict get $fitted R_DIVIDER] * $beta_fit * (1 - $beta_fit)}]
set feedback_total [expr {$tau / $parallel}]
report C_LEAD     [fit::bound C_LEAD [expr {$share * $feedback_total}] 1e-13 50e-12]
report C_FEEDBACK [fit::bound C_FEEDBACK [expr {(1 - $share) * $feedback_total}] 1e-16 5e-12]

# Pull-down with en low, vout still held at 1.4 V
set pulled [expr {[at ipass 128.4e-6] - [at ihold 128.4e-6] - [at idivider 128.4e-6] - [at icc 128.4e-6]}]
report R_PULLDOWN [fit::bound R_PULLDOWN [expr {1.4 / $pulled}] 10.0 1e6]

# Start-up: en rises at 130 us, the OTA then sinks its tail and boost
set start_rows [fit::window $rows 130e-6 147e-6]
set start [fit::rise_time [fit::column $start_rows 0] [fit::column $start_rows 4] 130e-6 0.9]
report T_START_NS [fit::bound T_START_NS [expr {$start * 1e9}] 1.0 5000.0]

# Output floor, from dc sweeps of the gate with vout held below regulation
# at 1.2 V supply, as in dropout. Near the tail node the output device
# leaves saturation and the sink fades:
#   iota - g_out = -S (1 - exp((floor - gate) / V_FLOOR_KNEE))
# The knee comes from that shape at 1.14 V, from 20 mV below the gate where
# the current crosses zero up to 0.8 V, so that the floor ends where the
# sink does and leaves the loop in regulation alone. S is the tail at that
# supply, which the model does not follow, so the floor is set to make the
# model's own OTA current cross zero at the gate where the transistors' does.
# The floor follows vfb down, because the tail node does, and the second
# sweep at 1.04 V gives its slope.
set floor_supply 1.2
run_deck ota_floor [list vdd $floor_supply vhold 1.14]
set floor_rows [fit::read_wrdata [file join $dir ota_floor.txt] 3]
set floor_start [expr {[fit::crossing [fit::column $floor_rows 0] [fit::column $floor_rows 1]] - 0.02}]
set floor {}
foreach row $floor_rows {
    lassign $row gate iota vfb
    if {$gate < $floor_start} {
        continue
    }
    set conductance [expr {$tail * [dict get $tanh g] / [dict get $fitted GAIN] * ($floor_supply - $gate - [dict get $fitted V_DRIVE0])}]
    lappend floor [list $gate [expr {$iota - $conductance}]]
}
proc floor_fit {knee} {
    global floor
    set as {}
    set bs {}
    set ys {}
    foreach point $floor {
        lassign $point gate y
        lappend as 1.0
        lappend bs [expr {exp(-$gate / $knee)}]
        lappend ys $y
    }
    lassign [fit::lsq2 $as $bs $ys] a b
    set sum 0.0
    foreach point $floor {
        lassign $point gate y
        set sum [expr {$sum + ($y - $a - $b * exp(-$gate / $knee)) ** 2}]
    }
    list $sum $a $b
}
set knee [fit::golden {apply {{knee} {lindex [floor_fit $knee] 0}}} 0.005 0.5]
lassign [floor_fit $knee] error a b
if {$a >= 0 || $b <= 0} {
    error "the OTA shows no sink that fades near its floor"
}
fit::bound "floor fit error" [expr {sqrt($error / [llength $floor]) / -$a}] 0.0 0.05

proc floor_crossing {rows} {
    set gate [fit::crossing [fit::column $rows 0] [fit::column $rows 1]]
    list $gate [fit::value_at $rows 2 $gate]
}
lassign [floor_crossing $floor_rows] floor_gate floor_vfb
lassign [floor_crossing [fit::read_wrdata [file join $dir ota_floor_low.txt] 3]] low_gate low_vfb
set floor_slope [fit::bound FLOOR_SLOPE [expr {($floor_gate - $low_gate) / ($floor_vfb - $low_vfb)}] 0.0 1.5]
set share [expr {tanh([dict get $tanh g] * ($floor_vfb - $vref - $offset))}]
set sourced [expr {0.5 * $tail * (1.0 + $share) + $tail * [dict get $tanh g] / [dict get $fitted GAIN] * ($floor_supply - $floor_gate - [dict get $fitted V_DRIVE0])}]
set sunk [expr {0.5 * $tail * (1.0 - $share)}]
set floor_at [expr {$floor_gate + $knee * log(1.0 - $sourced / $sunk)}]
report V_FLOOR      [fit::bound V_FLOOR [expr {$floor_at + $floor_slope * ($vref - $floor_vfb)}] 0.0 0.8]
report FLOOR_SLOPE  $floor_slope
report V_FLOOR_KNEE $knee
report TEMP $temp

# ------------------------------------------------------------------------------
# Transistor references: the step bench and the line and load plateaus
# ------------------------------------------------------------------------------

proc reference {name path {extra ""}} {
    global root dir vdd
    set body [read_text $path]
    regsub -line {^\.include\s+\S*spice/ldo\.spice} $body ".include [file join $root spice ldo.spice]" body
    compose $name $body [list vdd $vdd] $extra
    cd $dir
    set log [simulate $name]
    cd $root
    return $log
}

set log [reference reference [file join $root benches step.sp] "wrdata reference.txt v(vout)"]
foreach name {undershoot_mv settle_us} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "the step bench printed no $name"
    }
    set step_reference($name) $value
}
reference line_load [file join $root benches model line_load.sp]
set log [reference dropout [file join $root benches model dropout.sp]]
if {![regexp -line {^dropout_v\s*=\s*(\S+)} $log -> dropout_reference] || ![string is double -strict $dropout_reference]} {
    error "the dropout bench printed no level"
}
if {$dropout_reference < 0.8 || $dropout_reference > 1.2} {
    error "the dropout operating point at $dropout_reference V is not the regulator in dropout"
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

foreach {bench options} [list step_tb [list -P step_tb.VDD=$vdd] line_load_tb {}] {
    set vvp [file join $dir $bench.vvp]
    if {[catch {exec iverilog -g2012 -I $dir {*}$options -o $vvp \
            [file join $root model ldo.sv] [file join $root benches model $bench.sv] 2>@1} message]} {
        error "iverilog failed on $bench: $message"
    }
    cd $dir
    if {[catch {exec vvp -n $vvp 2>@1} message] || ![string match "*$bench: done*" $message]} {
        error "the model run $bench failed: $message"
    }
    cd $root
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

set model_rows [fit::read_wrdata [file join $dir model.txt] 1]
set model_mv [expr {1e3 * [fit::undershoot $model_rows 59.9e-6 60e-6 70e-6]}]
set model_settle [expr {1e6 * [fit::settling $model_rows 60e-6 0.01]}]

# Output levels at the ends of the plateaus: 1.7 V at no load and at 100 uA,
# 1.9 V at 100 uA and at no load, then 1.2 V at 50 uA in dropout
set transistor [fit::read_wrdata [file join $dir line_load.txt] 1]
set model_line [fit::read_wrdata [file join $dir line_load_model.txt] 1]
set dc_error 0.0
foreach time {59.9e-6 79.9e-6 109.9e-6 149.9e-6} label {1v7_0ua 1v7_100ua 1v9_100ua 1v9_0ua} {
    set reference_level [fit::value_at $transistor 1 $time]
    set model_level [fit::value_at $model_line 1 $time]
    set error [expr {1e3 * abs($model_level - $reference_level)}]
    puts [format "# level %-10s transistors %.5f V  model %.5f V" $label $reference_level $model_level]
    set dc_error [expr {max($dc_error, $error)}]
}
set dropout_model [fit::value_at $model_line 1 399.9e-6]
puts [format "# level %-10s transistors %.5f V  model %.5f V" dropout $dropout_reference $dropout_model]
puts [format "# level %-10s transistors %.5f V  model %.5f V" dropout_30us [fit::value_at $transistor 1 184.9e-6] [fit::value_at $model_line 1 184.9e-6]]

foreach {name value} $fitted {
    puts [format "# %-12s %.6g" $name $value]
}
puts "undershoot_model_mv = [format %.2f $model_mv]"
puts "undershoot_reference_mv = [format %.2f $step_reference(undershoot_mv)]"
puts "undershoot_err_pct = [format %.2f [fit::error_pct $model_mv $step_reference(undershoot_mv)]]"
puts "settle_model_us = [format %.3f $model_settle]"
puts "settle_reference_us = [format %.3f $step_reference(settle_us)]"
puts "settle_err_pct = [format %.2f [fit::error_pct $model_settle $step_reference(settle_us)]]"
puts "dc_err_mv = [format %.3f $dc_error]"
puts "dropout_err_mv = [format %.3f [expr {1e3 * abs($dropout_model - $dropout_reference)}]]"
