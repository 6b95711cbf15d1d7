#!/usr/bin/env tclsh
# ==============================================================================
# size.tcl  gm/ID sizing of novrail_ldo with a calibrated loop model
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root gmid]
package require gmid

proc usage {} {
    puts stderr "usage: tclsh sizing/size.tcl -tables DIR -netlists DIR -out DIR"
    exit 2
}

set options [dict create -tables [file join $root build gmid] \
                 -netlists [file join $root build netlist sim] \
                 -out [file join $root build sizing]]
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {![dict exists $options $key]} usage
    dict set options $key $value
}
set tables   [file normalize [dict get $options -tables]]
set netlists [file normalize [dict get $options -netlists]]
set out      [file normalize [dict get $options -out]]
file mkdir $out

# ------------------------------------------------------------------------------
# Specification and design choices
# ------------------------------------------------------------------------------

set spec [dict create \
    vout        1.4 \
    vref        0.9 \
    cload       100e-12 \
    iload_max   100e-6 \
    vin_min     1.7 \
    ugf_ss_min  45e3 \
    ugf_ff_max  85e3 \
    pm_min      45 \
]

set beta [expr {9.0 / 14.0}]

# Divider: 14 units of res_xhigh_po at the unit width of the bias resistor.
# Its 4 uA is the lowest pass current, so it sets the no-load output pole.
set choice [dict create \
    divider_units   14 \
    divider_current 4e-6 \
    resistor_w      2.85 \
    bias_units      4 \
    bias_k          4 \
    pair_area       40 \
    pair_l          8 \
    pair_units      4 \
    mirror_area     150 \
    mirror_l        8 \
    finger_w        5 \
    pass_l          0.4 \
    pass_gmid       16 \
    gate_floor      0.5 \
    mim_side        20 \
    boost_ratio     2 \
    startup_w       0.42 \
    startup_unit_l  20 \
    startup_idle    25e-9 \
    startup_fire    50e-9 \
    vbn_spread      0.05 \
    hold_cap_side   8 \
    lead_ratio      1.9 \
    tail_w          4 \
    tail_l          8 \
    mirror_finger   2 \
    replica_allow   0.35e-6 \
    sense_w         0.42 \
    sense_l         8 \
    kick_finger     2 \
    kick_l          8 \
    kick_ratio      4 \
    kick_share      0.1 \
    kick_coupling   0.8 \
    clamp_w         0.42 \
    clamp_l         2 \
    avt_lvt         5.5e-3 \
    avt_pfet        5.9e-3 \
    detect_pair_w   2 \
    detect_pair_l   2 \
    detect_skew     2 \
    detect_mirror_w 2 \
    detect_mirror_l 2 \
    detect_copy_w   0.84 \
    detect_tail_w   0.42 \
    detect_tail_l   8 \
    sink_w          4 \
    sink_l          0.5 \
    sink_units      3 \
    sink_test       2e-6 \
]

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Resistor sheet and head factors and MIM constants follow the kit's corner
# parameter files (parameters_res_*.spice, parameters_cap_*.spice).
set corners {tt ss_cold ff_hot ff_hot_1v7}
set corner(tt)         {process tt temp 27 vin 1.8 sheet 2000 head 1.0   ca 2.00e-15 dw 0.150}
set corner(ss_cold)    {process ss temp 0  vin 1.7 sheet 2300 head 1.125 ca 2.23e-15 dw 0.245}
set corner(ff_hot)     {process ff temp 85 vin 1.9 sheet 1700 head 0.875 ca 1.77e-15 dw 0.055}
set corner(ff_hot_1v7) {process ff temp 85 vin 1.7 sheet 2300 head 1.125 ca 2.23e-15 dw 0.245}

proc cget {name key} {
    return [dict get $::corner($name) $key]
}

# ------------------------------------------------------------------------------
# Kit passives
# ------------------------------------------------------------------------------

# res_xhigh_po body and heads, from the kit's subcircuit equations
proc resistor {w l name} {
    set leff [expr {$l - 0.0592}]
    set weff [expr {$w - 0.056}]
    set body [expr {[cget $name sheet] * $leff / $weff}]
    set head [expr {188.2 / ($weff + 1.41) * [cget $name head]}]
    return [expr {$body + 2 * $head}]
}

proc resistor_length {w r} {
    set weff [expr {$w - 0.056}]
    set head [expr {188.2 / ($weff + 1.41)}]
    return [expr {($r - 2 * $head) * $weff / 2000.0 + 0.0592}]
}

proc mim {w l name} {
    set dw [cget $name dw]
    return [expr {[cget $name ca] * ($w + $dw) * ($l + $dw)}]
}

# ------------------------------------------------------------------------------
# Lookup helpers
# ------------------------------------------------------------------------------

# ff_hot and ff_hot_1v7 share the ff table at 85 C
foreach name $corners {
    set process [cget $name process]
    foreach device {nfet_01v8_lvt pfet_01v8} {
        if {![info exists loaded($device,$process)]} {
            set loaded($device,$process) [gmid::load [file join $tables ${device}_${process}.tbl]]
        }
        set table($device,$name) $loaded($device,$process)
    }
}

# Operating point of a device of width w that carries id: bisection on VGS.
proc bias {device name w l id vds vsb} {
    set handle $::table($device,$name)
    set low 0.0
    set high 1.8
    for {set i 0} {$i < 60} {incr i} {
        set vgs [expr {0.5 * ($low + $high)}]
        set point [gmid::forward $handle $l $vgs $vds $vsb -w $w]
        if {[dict get $point id] > $id} {
            set high $vgs
        } else {
            set low $vgs
        }
    }
    return $point
}

proc round_up {value step} {
    return [expr {$step * ceil($value / $step - 1e-9)}]
}

proc round_to {value step} {
    return [expr {$step * round($value / $step)}]
}

# ------------------------------------------------------------------------------
# Sizes that follow from the choices
# ------------------------------------------------------------------------------

set unit_r [expr {[dict get $spec vout] / [dict get $choice divider_units] / [dict get $choice divider_current]}]
set resistor_l [round_to [resistor_length [dict get $choice resistor_w] $unit_r] 0.01]

set pair_l [dict get $choice pair_l]
set pair_w [round_up [expr {double([dict get $choice pair_area]) / $pair_l}] 0.01]
set mirror_l [dict get $choice mirror_l]
set mirror_w [round_up [expr {double([dict get $choice mirror_area]) / $mirror_l}] [dict get $choice finger_w]]

# ------------------------------------------------------------------------------
# Baseline netlist
# ------------------------------------------------------------------------------

# Instances of the schematic netlists: cell,instance -> dict of model and sizes
proc read_netlist {folder} {
    set found [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
        set cell ""
        set text [string map {"\n+" " "} [read [set channel [open $path]]]]
        close $channel
        foreach line [split $text "\n"] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                set cell [string tolower $name]
            } elseif {[regexp -nocase {^\.ends} $line]} {
                set cell ""
            } elseif {$cell ne "" && [regexp -nocase {^x(\S+)\s} $line -> instance]} {
                set words [regexp -all -inline {\S+} $line]
                set sizes [dict create]
                foreach word $words {
                    if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                        dict set sizes [string tolower $key] $value
                    } elseif {[regexp {^sky130_fd_pr__(\S+)$} $word -> model]} {
                        dict set sizes model $model
                    }
                }
                if {[dict exists $sizes model]} {
                    dict set found $cell,[string tolower $instance] $sizes
                }
            }
        }
    }
    if {[dict size $found] == 0} {
        error "size.tcl: no kit device found in $folder/*.spice"
    }
    return $found
}

proc baseline {cell instance key} {
    set name $cell,$instance
    if {![dict exists $::netlist $name $key]} {
        error "size.tcl: the baseline netlist has no $key on $instance of $cell"
    }
    return [dict get $::netlist $name $key]
}

set netlist [read_netlist $netlists]

# ------------------------------------------------------------------------------
# Calibration against ngspice
# ------------------------------------------------------------------------------

# The project's loop bench runs on the baseline schematic netlists at tt. Its
# figures are held against the two-pole model below at the same sizes.
proc simulate_loop {} {
    global root netlists out env
    set folder [file join $out calibration]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel

    set bench [read [set channel [open [file join $root benches loop.sp]]]]
    close $channel
    set lines [lrange [split $bench "\n"] 1 end]
    set body {}
    foreach line $lines {
        if {[string trim $line] eq ".end"} continue
        regsub {^\.include \.\./spice/ldo\.spice} $line ".include [file join $root spice ldo.spice]" line
        lappend body $line
    }
    set deck [list "novrail_ldo loop calibration at tt" \
                  ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
                  ".temp 27"]
    foreach path [lsort [glob -directory $netlists *.spice]] {
        lappend deck ".include $path"
    }
    set probes [list "print @m.xamp.xota.xm5.msky130_fd_pr__nfet_01v8\[id\]"]
    if {[dict exists $::netlist ldo_ota,mb]} {
        lappend probes "print @m.xamp.xota.xmb.msky130_fd_pr__nfet_01v8_lvt\[id\]"
    }
    set deck [concat $deck $body [list ".control" "setplot op1"] $probes [list ".endc" ".end"]]
    set channel [open [file join $folder loop.sp] w]
    puts $channel [join $deck "\n"]
    close $channel

    set pwd [pwd]
    cd $folder
    set failed [catch {exec ngspice -b loop.sp 2>@1} log]
    cd $pwd
    set channel [open [file join $folder loop.log] w]
    puts $channel $log
    close $channel
    if {$failed && ![regexp {pm_deg\s*=} $log]} {
        error "size.tcl: the calibration run failed, see [file join $folder loop.log]"
    }
    set figures [dict create]
    foreach {key pattern} {
        pm_deg   {pm_deg\s*=\s*(\S+)}
        ugf_khz  {ugf_khz\s*=\s*(\S+)}
        gain_db  {dc_gain_db\s*=\s*(\S+)}
        vout_op  {vout_op\s*=\s*(\S+)}
        vbn_op   {vbn_op\s*=\s*(\S+)}
    } {
        if {![regexp $pattern $log -> value] || ![string is double -strict $value]} {
            error "size.tcl: the calibration run printed no $key, see [file join $folder loop.log]"
        }
        dict set figures $key $value
    }
    set currents [regexp -all -inline {\[id\]\s*=\s*(\S+)} $log]
    if {[llength $currents] != 2 * [llength $probes]} {
        error "size.tcl: the calibration run printed [expr {[llength $currents] / 2}] of [llength $probes] tail currents, see [file join $folder loop.log]"
    }
    set itail 0.0
    foreach {- value} $currents {
        if {![string is double -strict $value]} {
            error "size.tcl: a tail current of the calibration run is not a number: $value"
        }
        set itail [expr {$itail + $value}]
    }
    dict set figures itail $itail
    return $figures
}

# ------------------------------------------------------------------------------
# Loop model
# ------------------------------------------------------------------------------

# Two-pole Miller loop: the pass gate is the dominant node, the output pole is
# gm_pass/C_L with the coupling Cc/(Cc + Cgate), the right-half-plane zero is
# gm_pass/Cc, and the mirror adds a pole-zero doublet.
proc operating_point {name sizes itail iload} {
    global spec choice beta
    set pi [expr {acos(-1)}]
    set vin [cget $name vin]
    set vout [dict get $spec vout]
    set idiv [expr {$vout / ([dict get $choice divider_units] * [resistor [dict get $choice resistor_w] [dict get $sizes resistor_l] $name])}]
    set ipass [expr {$idiv + $iload}]
    set half [expr {$itail / 2.0}]

    set pass [bias pfet_01v8 $name [dict get $sizes pass_w] [dict get $sizes pass_l] $ipass [expr {$vin - $vout}] 0]
    set vgate [expr {$vin - [dict get $pass vgs]}]

    # Mirror diode and pair, with the tail node found by iteration
    set mirror [bias pfet_01v8 $name [dict get $sizes mirror_w] [dict get $sizes mirror_l] $half 0.9 0]
    for {set i 0} {$i < 4} {incr i} {
        set mirror [bias pfet_01v8 $name [dict get $sizes mirror_w] [dict get $sizes mirror_l] $half [dict get $mirror vgs] 0]
    }
    set vtail 0.35
    for {set i 0} {$i < 6} {incr i} {
        set vds [expr {$vin - [dict get $mirror vgs] - $vtail}]
        set pair [bias nfet_01v8_lvt $name [dict get $sizes pair_w] [dict get $sizes pair_l] $half $vds $vtail]
        set vtail [expr {[dict get $spec vref] - [dict get $pair vgs]}]
    }
    set pair_out [bias nfet_01v8_lvt $name [dict get $sizes pair_w] [dict get $sizes pair_l] $half [expr {$vgate - $vtail}] $vtail]
    set mirror_out [bias pfet_01v8 $name [dict get $sizes mirror_w] [dict get $sizes mirror_l] $half [expr {$vin - $vgate}] 0]

    set cc [expr {[dict get $sizes mim_units] * [mim [dict get $choice mim_side] [dict get $choice mim_side] $name]}]
    set cgate [dict get $pass cgg]
    set gm1 [dict get $pair gm]
    set gmpass [dict get $pass gm]
    set gm3 [dict get $mirror gm]
    set cload [dict get $spec cload]
    set rdiv [expr {$vout / $idiv}]

    set ugf [expr {$beta * $gm1 / (2 * $pi * $cc)}]
    set pole [expr {$gmpass / (2 * $pi * $cload) * $cc / ($cc + $cgate)}]
    set zero [expr {$gmpass / (2 * $pi * $cc)}]
    set doublet [expr {$gm3 / (2 * $pi * 2 * [dict get $mirror cgg])}]

    # Lead capacitor across the upper units: its zero is set by R_top alone,
    # its pole by R_top || R_bottom and the pair's gate on vfb as well.
    set unit_r [resistor [dict get $choice resistor_w] [dict get $sizes resistor_l] $name]
    set r_top [expr {round([dict get $choice divider_units] * (1 - $beta)) * $unit_r}]
    set cff [expr {[dict get $sizes lead_units] * [mim [dict get $choice mim_side] [dict get $choice mim_side] $name]}]
    if {$cff > 0} {
        set lead_zero [expr {1 / (2 * $pi * $r_top * $cff)}]
        set lead_pole [expr {1 / (2 * $pi * $r_top * $beta * ($cff + [dict get $pair cgg]))}]
    } else {
        set lead_zero Inf
        set lead_pole Inf
    }
    set ota_gain [expr {$gm1 / ([dict get $pair_out gds] + [dict get $mirror_out gds])}]
    set gain [expr {$beta * $ota_gain * $gmpass / ([dict get $pass gds] + 1.0 / $rdiv)}]

    return [dict create itail $itail idiv $idiv ipass $ipass vgate $vgate vtail $vtail \
                gm1 $gm1 gm1_id [dict get $pair gm_id] gm3 $gm3 gmpass $gmpass cgate $cgate cc $cc \
                ugf $ugf pole $pole zero $zero doublet $doublet gain $gain ota_gain $ota_gain \
                cff $cff lead_zero $lead_zero lead_pole $lead_pole \
                pair_vgs [dict get $pair vgs] mirror_vgs [dict get $mirror vgs]]
}

proc phase_margin {point ugf} {
    set deg [expr {180 / acos(-1)}]
    return [expr {90 - $deg * atan($ugf / [dict get $point pole]) - $deg * atan($ugf / [dict get $point zero]) \
                      - $deg * atan($ugf / [dict get $point doublet]) + $deg * atan($ugf / (2 * [dict get $point doublet])) \
                      + $deg * atan($ugf / [dict get $point lead_zero]) - $deg * atan($ugf / [dict get $point lead_pole])}]
}

# Gain of the feedback path at f over its DC value beta
proc lead_gain {point f} {
    return [expr {sqrt((1 + pow($f / [dict get $point lead_zero], 2)) / (1 + pow($f / [dict get $point lead_pole], 2)))}]
}

# Crossover of the loop whose unity gain without the lead is ugf
proc crossover {point ugf} {
    set f $ugf
    for {set i 0} {$i < 40} {incr i} {
        set f [expr {$ugf * [lead_gain $point $f]}]
    }
    return $f
}

# Loop gain at f of a one-pole loop with the model's DC gain and unity-gain frequency
proc loop_gain_db {point ugf f} {
    set gain [dict get $point gain]
    set dominant [expr {$ugf / $gain}]
    return [expr {20 * log10($gain / sqrt(1 + pow($f / $dominant, 2)))}]
}

# Reference current: a weak-inversion beta multiplier gives n UT ln(K) / R,
# so it scales with T/R from the calibrated typical value.
proc tail_current {name itail_tt} {
    global choice
    set r_tt [resistor [dict get $choice resistor_w] $::resistor_l tt]
    set r [resistor [dict get $choice resistor_w] $::resistor_l $name]
    return [expr {$itail_tt * ([cget $name temp] + 273.15) / (27 + 273.15) * $r_tt / $r}]
}

# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

set base [dict create \
    resistor_l [baseline ldo_divider r1 l] \
    pair_w     [baseline ldo_ota m1 w]  pair_l   [baseline ldo_ota m1 l] \
    mirror_w   [baseline ldo_ota m3 w]  mirror_l [baseline ldo_ota m3 l] \
    pass_w     [baseline ldo_pass m1 w] pass_l   [baseline ldo_pass m1 l] \
    mim_units  [llength [lsearch -all -glob [dict keys $netlist] ldo_cc,*]] \
    lead_units [llength [lsearch -all -glob [dict keys $netlist] ldo_divider,c*]] \
]
set simulated [simulate_loop]
set itail_tt [dict get $simulated itail]
set model_tt [operating_point tt $base $itail_tt 0]

# The lead's gain at each crossover is divided out before the ratio is taken,
# so the ratio scales beta gm1/Cc alone and holds for any lead.
set model_cross [crossover $model_tt [dict get $model_tt ugf]]
set simulated_ugf [expr {[dict get $simulated ugf_khz] * 1e3}]
set simulated_base [expr {$simulated_ugf / [lead_gain $model_tt $simulated_ugf]}]
set calibration [dict create \
    ugf  [expr {$simulated_base / [dict get $model_tt ugf]}] \
    pm   [expr {[dict get $simulated pm_deg] - [phase_margin $model_tt $model_cross]}] \
    gain [expr {[dict get $simulated gain_db] - 20 * log10([dict get $model_tt gain])}] \
]

# ------------------------------------------------------------------------------
# Pass device
# ------------------------------------------------------------------------------

# Dropout at ss, 0 C, 1.7 V and 100 uA with the gate at the OTA's floor, and
# the undershoot bound: gm/ID of 16 or more at 104 uA, so the gate swing from
# 5 to 104 uA stays small.
set pass_l [dict get $choice pass_l]
set dropout_vsd [expr {[cget ss_cold vin] - [dict get $spec vout]}]
set dropout [gmid::forward $table(pfet_01v8,ss_cold) $pass_l [expr {[cget ss_cold vin] - [dict get $choice gate_floor]}] $dropout_vsd 0]
set pass_w_dropout [expr {[dict get $spec iload_max] / [dict get $dropout id_w]}]
set inversion [gmid::inverse $table(pfet_01v8,ss_cold) [dict get $choice pass_gmid] $pass_l -vds $dropout_vsd -vsb 0]
set pass_w_undershoot [expr {([dict get $spec iload_max] + [dict get $choice divider_current]) / [dict get $inversion id_w]}]
set pass_w [round_up [expr {max($pass_w_dropout, $pass_w_undershoot)}] [dict get $choice finger_w]]
set pass_nf [expr {int(round($pass_w / [dict get $choice finger_w]))}]

# ------------------------------------------------------------------------------
# Miller capacitor
# ------------------------------------------------------------------------------

# The largest array that keeps the calibrated unity-gain frequency at 45 kHz
# or more at ss_cold. It must also stay at 85 kHz or less at ff_hot.
set sized [dict create resistor_l $resistor_l pair_w $pair_w pair_l $pair_l \
               mirror_w $mirror_w mirror_l $mirror_l pass_w $pass_w pass_l $pass_l mim_units 1 lead_units 0]
foreach name $corners {
    set unit($name) [operating_point $name $sized [tail_current $name $itail_tt] 0]
}
set units_ss [expr {[dict get $calibration ugf] * [dict get $unit(ss_cold) ugf] / [dict get $spec ugf_ss_min]}]
set units_ff [expr {[dict get $calibration ugf] * [dict get $unit(ff_hot) ugf] / [dict get $spec ugf_ff_max]}]
set mim_units [expr {int(floor($units_ss))}]
if {$mim_units < ceil($units_ff)} {
    error "size.tcl: no MIM array meets both unity-gain bounds ($units_ss units at ss_cold, $units_ff at ff_hot)"
}
dict set sized mim_units $mim_units

# ------------------------------------------------------------------------------
# Lead capacitor
# ------------------------------------------------------------------------------

# The most MIM units whose zero stays lead_ratio times above the crossover,
# lead included, at every corner with no load. A zero under the crossover
# takes the feedback factor toward 1 there and the crossover up to 1/beta
# times, into the output pole. The crossover must also keep the 85 kHz bound
# at ff_hot.
proc lead_margin {units} {
    global corners sized itail_tt calibration
    set worst Inf
    foreach name $corners {
        set point [operating_point $name [dict replace $sized lead_units $units] [tail_current $name $itail_tt] 0]
        set f [crossover $point [expr {[dict get $calibration ugf] * [dict get $point ugf]}]]
        set worst [expr {min($worst, [dict get $point lead_zero] / $f)}]
    }
    return $worst
}
set lead_units 0
while {[lead_margin [expr {$lead_units + 1}]] >= [dict get $choice lead_ratio]} {
    incr lead_units
    if {$lead_units > 24} {
        error "size.tcl: the lead capacitor passes 24 units with its zero still [dict get $choice lead_ratio] times the crossover"
    }
}
if {$lead_units == 0} {
    error "size.tcl: no lead capacitor of one unit keeps its zero [dict get $choice lead_ratio] times the crossover"
}
dict set sized lead_units $lead_units
set ff_point [operating_point ff_hot $sized [tail_current ff_hot $itail_tt] 0]
set ff_cross [crossover $ff_point [expr {[dict get $calibration ugf] * [dict get $ff_point ugf]}]]
if {$ff_cross > [dict get $spec ugf_ff_max]} {
    error "size.tcl: the lead of $lead_units units takes the ff_hot crossover to [expr {$ff_cross / 1e3}] kHz"
}

foreach name $corners {
    foreach iload {0 1e-5 1e-4} {
        set point($name,$iload) [operating_point $name $sized [tail_current $name $itail_tt] $iload]
    }
    set ugf [crossover $point($name,0) [expr {[dict get $calibration ugf] * [dict get $point($name,0) ugf]}]]
    if {$ugf >= [dict get $point($name,0) pole] || $ugf >= [dict get $point($name,0) zero]} {
        error "size.tcl: at $name the unity-gain frequency is not below the no-load pole and zero"
    }
    if {$ugf >= [dict get $point($name,0) lead_zero]} {
        error "size.tcl: at $name the lead zero is below the unity-gain frequency"
    }
    if {[dict get $point($name,0) gm1_id] < 10} {
        error "size.tcl: at $name the pair runs at gm/ID [dict get $point($name,0) gm1_id], below 10"
    }
}

# The tail must keep its saturation voltage (about 4 UT) at the 0.9 V common mode.
if {[dict get $point(ss_cold,0) vtail] < 0.15} {
    error "size.tcl: the tail has [dict get $point(ss_cold,0) vtail] V at ss_cold, under 0.15 V"
}

# ------------------------------------------------------------------------------
# Replica kick of the tail
# ------------------------------------------------------------------------------

# Replica fingers: the most whole pass fingers whose no-load current at tt
# stays within the quiescent allowance.
set replica_nf [expr {int(floor([dict get $choice replica_allow] * $pass_nf / [dict get $point(tt,0) idiv]))}]
if {$replica_nf < 1} {
    error "size.tcl: the replica allowance holds no pass finger"
}
set replica_w [expr {$replica_nf * [dict get $choice finger_w]}]

# The kicked device keeps a DC share of the tail through m6 from the mirror
# diode. With equal finger widths the share is
#   kick_ratio x (m6 W / mirror W) x (half the tail) x (kick_l / m6 L) / tail,
# so m6's length follows from the share, and m5 carries the rest.
set kick_w [expr {[dict get $choice kick_ratio] * [dict get $choice kick_finger]}]
set kick_nf [dict get $choice kick_ratio]
set mirror_nf [expr {int(round($mirror_w / [dict get $choice mirror_finger]))}]
set m6_w [dict get $choice mirror_finger]
set m6_l [round_to [expr {$mirror_l * [dict get $choice kick_ratio] * $m6_w / $mirror_w * 0.5 / [dict get $choice kick_share]}] 0.5]
set tail_w [round_to [expr {[dict get $choice tail_w] * (1 - [dict get $choice kick_share])}] 0.05]

# Coupling of the kick capacitor against the gates on the kick node, from the
# lvt tables at the kick node's DC bias, and the sense node's swing.
proc kick_figures {name units} {
    global choice itail_tt mirror_l mirror_w m6_w m6_l kick_w pass_w pass_l replica_w
    set itail [tail_current $name $itail_tt]
    set i6 [expr {$itail / 2.0 * $m6_w / $mirror_w * $mirror_l / $m6_l}]
    set diode [bias nfet_01v8_lvt $name [dict get $choice kick_finger] [dict get $choice kick_l] $i6 0.4 0]
    set kicked [bias nfet_01v8_lvt $name $kick_w [dict get $choice kick_l] [expr {$i6 * [dict get $choice kick_ratio]}] 0.4 0]
    set ck [expr {$units * [mim [dict get $choice mim_side] [dict get $choice mim_side] $name]}]
    set coupling [expr {$ck / ($ck + [dict get $diode cgg] + [dict get $kicked cgg])}]

    set vin [cget $name vin]
    set vsd [expr {$vin - 1.4}]
    set idle [expr {[dict get $::point($name,0) idiv] * $replica_w / $pass_w}]
    set sense_idle [bias nfet_01v8_lvt $name [dict get $choice sense_w] [dict get $choice sense_l] $idle 0.6 0]
    # At 100 uA the replica may leave saturation: the sense node lies where
    # the replica, at the pass device's gate drive, and the diode agree.
    set pass [bias pfet_01v8 $name $pass_w $pass_l [expr {100e-6 + [dict get $::point($name,0) idiv]}] $vsd 0]
    set low 0.0
    set high $vin
    for {set i 0} {$i < 50} {incr i} {
        set sense [expr {0.5 * ($low + $high)}]
        set replica [gmid::forward $::table(pfet_01v8,$name) $pass_l [dict get $pass vgs] [expr {$vin - $sense}] 0 -w $replica_w]
        set load [gmid::forward $::table(nfet_01v8_lvt,$name) [dict get $choice sense_l] $sense $sense 0 -w [dict get $choice sense_w]]
        if {[dict get $replica id] > [dict get $load id]} {
            set low $sense
        } else {
            set high $sense
        }
    }
    return [dict create i6 $i6 kick_dc [dict get $diode vgs] coupling $coupling ck $ck idle $idle \
                sense_idle [dict get $sense_idle vgs] sense_full $sense full [dict get $load id] \
                replica_vsd [expr {$vin - $sense}] swing [expr {$sense - [dict get $sense_idle vgs]}]]
}
set kick_units 1
while {[dict get [kick_figures tt $kick_units] coupling] < [dict get $choice kick_coupling]} {
    incr kick_units
    if {$kick_units > 8} {
        error "size.tcl: no kick capacitor up to 8 units reaches the coupling [dict get $choice kick_coupling]"
    }
}
foreach name $corners {
    set kick($name) [kick_figures $name $kick_units]
}

# ------------------------------------------------------------------------------
# Start-up and gate hold
# ------------------------------------------------------------------------------

# The start-up pull-up has its gate on vbn. In regulation it sees vin - vbn
# and must stay within its share of the idle budget at every corner; with
# vbn at 0 V it must fire. The tables end at L = 8 um, so a long channel
# takes the 8 um current scaled by 8/L, and the kit's pfet_01v8 models end
# at 20 um, so the channel is a stack of 20 um devices. vbn is the
# calibration run's at tt, less a spread for the other corners. The scaled
# estimate reads about half the simulated current, so the stack gets a
# quarter of the 0.1 uA idle row.
set vbn_tt [dict get $simulated vbn_op]
set table_l 8.0
proc startup_current {name vsg vsd units} {
    global choice table_l
    set vsg [expr {min($vsg, 1.8)}]
    set vsd [expr {min($vsd, 1.8)}]
    set point [gmid::forward $::table(pfet_01v8,$name) $table_l $vsg $vsd 0 -w [dict get $choice startup_w]]
    return [expr {[dict get $point id] * $table_l / ($units * [dict get $choice startup_unit_l])}]
}
set vbn_low [expr {$vbn_tt - [dict get $choice vbn_spread]}]
set startup_units 1
while 1 {
    set worst 0.0
    foreach name $corners {
        set idle [startup_current $name [expr {[cget $name vin] - $vbn_low}] [cget $name vin] $startup_units]
        set worst [expr {max($worst, $idle)}]
    }
    if {$worst <= [dict get $choice startup_idle]} break
    incr startup_units
    if {$startup_units > 8} {
        error "size.tcl: no start-up stack of up to 8 devices stays within [dict get $choice startup_idle] A in regulation"
    }
}
foreach name $corners {
    set vin [cget $name vin]
    set iref [tail_current $name $itail_tt]
    set fire [startup_current $name $vin $vin $startup_units]
    if {$fire < [dict get $choice startup_fire]} {
        error "size.tcl: at $name the start-up stack fires with [expr {$fire * 1e9}] nA, under [expr {[dict get $choice startup_fire] * 1e9}] nA"
    }
    # The hold node carries the MIM and the hold device's gate, and the copy
    # of the reference current raises it to vin.
    set hold_c [expr {[mim [dict get $choice hold_cap_side] [dict get $choice hold_cap_side] $name] \
                      + [dict get [gmid::forward $::table(pfet_01v8,$name) 0.5 [expr {min($vin, 1.8)}] 0.1 0 -w 1] cgg]}]
    set startup($name) [dict create iref $iref \
        idle [startup_current $name [expr {$vin - $vbn_low}] $vin $startup_units] fire $fire \
        hold_c $hold_c release [expr {$hold_c * $vin / $iref}]]
}

# ------------------------------------------------------------------------------
# Device list
# ------------------------------------------------------------------------------

# Every device of the six leaf cells. The bias and enable devices are fixed
# choices; the rest follow from the sizing above.
set resistor_model res_xhigh_po_[string map {. p} [format %.2f [dict get $choice resistor_w]]]
set devices {}
foreach {cell instance model w l nf} [list \
    ldo_ota     m1    nfet_01v8_lvt $pair_w   $pair_l   [dict get $choice pair_units] \
    ldo_ota     m2    nfet_01v8_lvt $pair_w   $pair_l   [dict get $choice pair_units] \
    ldo_ota     m3    pfet_01v8     $mirror_w $mirror_l $mirror_nf \
    ldo_ota     m4    pfet_01v8     $mirror_w $mirror_l $mirror_nf \
    ldo_ota     m5    nfet_01v8     $tail_w   [dict get $choice tail_l] 1 \
    ldo_ota     md    nfet_01v8_lvt [dict get $choice sense_w] [dict get $choice sense_l] 1 \
    ldo_ota     mkd   nfet_01v8_lvt [dict get $choice kick_finger] [dict get $choice kick_l] 1 \
    ldo_ota     mb    nfet_01v8_lvt $kick_w   [dict get $choice kick_l] $kick_nf \
    ldo_ota     m6    pfet_01v8     $m6_w     $m6_l     1 \
    ldo_ota     mcl   nfet_01v8_lvt [dict get $choice clamp_w] [dict get $choice clamp_l] 1 \
    ldo_pass    m1    pfet_01v8     $pass_w   $pass_l   $pass_nf \
    ldo_pass    mr    pfet_01v8     $replica_w $pass_l  $replica_nf \
    ldo_bias    mn1   nfet_01v8     4         8         1 \
    ldo_bias    mn2a  nfet_01v8     4         8         1 \
    ldo_bias    mn2b  nfet_01v8     4         8         1 \
    ldo_bias    mn2c  nfet_01v8     4         8         1 \
    ldo_bias    mn2d  nfet_01v8     4         8         1 \
    ldo_bias    mp1   pfet_01v8     4         8         1 \
    ldo_bias    mp2   pfet_01v8     4         8         1 \
    ldo_bias    pdn   nfet_01v8     1         0.5       1 \
    ldo_bias    pdp   pfet_01v8     1         0.5       1 \
    ldo_bias    mhc   pfet_01v8     4         8         1 \
    ldo_bias    mhd   nfet_01v8     0.42      1         1 \
    ldo_bias    mh    pfet_01v8     1         0.5       1 \
    ldo_bias    su_pd nfet_01v8     4         8         1 \
    ldo_bias    su_st nfet_01v8     0.42      4         1 \
    ldo_bias    su_en nfet_01v8     0.42      0.5       1 \
    ldo_bias    b_sw  pfet_01v8     0.42      2         1 \
    ldo_bias    b_mir pfet_01v8     [expr {4 * [dict get $choice boost_ratio]}] 8 1 \
    ldo_enable  i1p   pfet_01v8     1         0.15      1 \
    ldo_enable  i1n   nfet_01v8     0.5       0.15      1 \
    ldo_enable  i2p   pfet_01v8     1         0.15      1 \
    ldo_enable  i2n   nfet_01v8     0.5       0.15      1 \
    ldo_enable  pd    nfet_01v8     2         0.5       1 \
    ldo_enable  pu    pfet_01v8     2         0.5       1 \
] {
    lappend devices [list $cell $instance $model $w $l $nf]
}
for {set i 1} {$i <= $startup_units} {incr i} {
    lappend devices [list ldo_bias su_pu$i pfet_01v8 [dict get $choice startup_w] [dict get $choice startup_unit_l] 1]
}
lappend devices [list ldo_bias chb cap_mim_m3_1 [dict get $choice hold_cap_side] [dict get $choice hold_cap_side] -]
for {set i 1} {$i <= $mim_units} {incr i} {
    lappend devices [list ldo_cc c$i cap_mim_m3_1 [dict get $choice mim_side] [dict get $choice mim_side] -]
}
for {set i 1} {$i <= $kick_units} {incr i} {
    lappend devices [list ldo_ota ck$i cap_mim_m3_1 [dict get $choice mim_side] [dict get $choice mim_side] -]
}
for {set i 1} {$i <= [dict get $choice divider_units]} {incr i} {
    lappend devices [list ldo_divider r$i $resistor_model [dict get $choice resistor_w] $resistor_l -]
}
for {set i 1} {$i <= $lead_units} {incr i} {
    lappend devices [list ldo_divider c$i cap_mim_m3_1 [dict get $choice mim_side] [dict get $choice mim_side] -]
}
foreach dummy {rd1 rd2} {
    lappend devices [list ldo_divider $dummy $resistor_model [dict get $choice resistor_w] $resistor_l -]
}
for {set i 1} {$i <= [dict get $choice bias_units]} {incr i} {
    lappend devices [list ldo_bias r$i $resistor_model [dict get $choice resistor_w] $resistor_l -]
}

# Overshoot detector and discharge
set detect_devices [list \
    ma  nfet_01v8_lvt [dict get $choice detect_pair_w] [dict get $choice detect_pair_l] \
    mb  nfet_01v8_lvt [expr {[dict get $choice detect_skew] * [dict get $choice detect_pair_w]}] [dict get $choice detect_pair_l] \
    mt  nfet_01v8     [dict get $choice detect_tail_w] [dict get $choice detect_tail_l]]
foreach instance {mc me} {
    lappend detect_devices $instance pfet_01v8 [dict get $choice detect_mirror_w] [dict get $choice detect_mirror_l]
}
foreach instance {mf md1 mi mk} {
    lappend detect_devices $instance pfet_01v8 [dict get $choice detect_copy_w] [dict get $choice detect_mirror_l]
}
foreach instance {mg mh1 mj} {
    lappend detect_devices $instance nfet_01v8 [dict get $choice detect_mirror_w] [dict get $choice detect_mirror_l]
}
lappend detect_devices ml nfet_01v8 [expr {2 * [dict get $choice detect_mirror_w]}] [dict get $choice detect_mirror_l] \
    mz nfet_01v8_lvt 0.42 0.15 mcl nfet_01v8_lvt 4.2 0.15
foreach {instance model w l} $detect_devices {
    lappend devices [list ldo_detect $instance $model $w $l 1]
}
lappend devices [list ldo_discharge mpd nfet_01v8 [dict get $choice sink_w] [dict get $choice sink_l] 1]
lappend devices [list ldo_discharge mod nfet_01v8 0.42 0.15 1]
for {set i 1} {$i <= [dict get $choice sink_units]} {incr i} {
    lappend devices [list ldo_discharge cm$i cap_mim_m3_1 [dict get $choice mim_side] [dict get $choice mim_side] -]
}

set channel [open [file join $out sizes.txt] w]
puts $channel "# Generated by sizing/size.tcl: cell instance model W L nf (um)"
foreach device $devices {
    lassign $device cell instance model w l nf
    puts $channel [format "%-12s %-6s %-14s %8s %8s %3s" $cell $instance $model \
                       [format %.3f $w] [format %.3f $l] $nf]
}
close $channel

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

set lines {}
proc line {args} {
    lappend ::lines [join $args ""]
}
proc row {label args} {
    set text [format "  %-34s" $label]
    foreach value $args {
        append text [format " %10s" $value]
    }
    lappend ::lines $text
}
proc fixed {value digits} {
    return [format "%.${digits}f" $value]
}

line "novrail_ldo sizing report"
line "Generated by sizing/size.tcl from the gm/ID tables. Do not edit."
line ""
line "1 Calibration against ngspice"
line ""
line "The project's loop bench ran at tt, no load, on the schematic netlists as"
line "built. The model below was evaluated at the same sizes."
line ""
row "" model ngspice "sim/model"
row "unity-gain frequency (kHz)" [fixed [expr {$model_cross / 1e3}] 1] [fixed [dict get $simulated ugf_khz] 1] \
    [fixed [expr {$simulated_ugf / $model_cross}] 3]
row "without the lead's gain (kHz)" [fixed [expr {[dict get $model_tt ugf] / 1e3}] 1] [fixed [expr {$simulated_base / 1e3}] 1] \
    [fixed [dict get $calibration ugf] 3]
row "phase margin (deg)" [fixed [phase_margin $model_tt $model_cross] 1] [fixed [dict get $simulated pm_deg] 1] \
    "[fixed [dict get $calibration pm] 1] deg"
row "DC loop gain (dB)" [fixed [expr {20 * log10([dict get $model_tt gain])}] 1] [fixed [dict get $simulated gain_db] 1] \
    "[fixed [dict get $calibration gain] 1] dB"
row "tail current (uA)" - [fixed [expr {$itail_tt * 1e6}] 3] -
line ""
line "The netlists carry [dict get $base lead_units] lead units. The ratio without the lead's gain and"
line "the phase and gain offsets are applied to every figure below, at every"
line "corner."
line ""
line "2 Sizes"
line ""
row "divider unit (W x L um, kOhm)" "[dict get $choice resistor_w] x [fixed $resistor_l 2]" [fixed [expr {$unit_r / 1e3}] 1]
row "pair nfet_01v8_lvt (W/L um)" "[fixed $pair_w 2]/[fixed $pair_l 2]"
row "mirror pfet_01v8 (W/L um)" "[fixed $mirror_w 2]/[fixed $mirror_l 2]"
row "pass W for dropout (um)" [fixed $pass_w_dropout 1]
row "pass current at dropout (uA)" [fixed [expr {[dict get $dropout id_w] * $pass_w * 1e6}] 0]
row "pass W for gm/ID 16 at 104 uA (um)" [fixed $pass_w_undershoot 1]
row "pass pfet_01v8 (W/L um, fingers)" "[fixed $pass_w 0]/[fixed $pass_l 2]" $pass_nf
row "Miller units, 45 kHz at ss_cold" [fixed $units_ss 2]
row "Miller units, 85 kHz at ff_hot" [fixed $units_ff 2]
row "Miller array (20 x 20 um units)" $mim_units
row "replica pfet_01v8 (W/L um, fingers)" "[fixed $replica_w 0]/[fixed $pass_l 2]" $replica_nf
row "tail nfet_01v8 (W/L um)" "[fixed $tail_w 2]/[fixed [dict get $choice tail_l] 2]"
row "kicked nfet_01v8_lvt (W/L um, fingers)" "[fixed $kick_w 2]/[fixed [dict get $choice kick_l] 2]" $kick_nf
row "kick diode nfet_01v8_lvt (W/L um)" "[fixed [dict get $choice kick_finger] 2]/[fixed [dict get $choice kick_l] 2]"
row "kick bias m6 pfet_01v8 (W/L um)" "[fixed $m6_w 2]/[fixed $m6_l 2]"
row "sense diode nfet_01v8_lvt (W/L um)" "[fixed [dict get $choice sense_w] 2]/[fixed [dict get $choice sense_l] 2]"
row "kick clamp nfet_01v8_lvt (W/L um)" "[fixed [dict get $choice clamp_w] 2]/[fixed [dict get $choice clamp_l] 2]"
row "kick capacitor (20 x 20 um units)" $kick_units
row "lead units, zero [dict get $choice lead_ratio] x crossover" $lead_units
line ""
line "3 Loop per corner"
line ""
row "" {*}$corners
set values {}
foreach name $corners { lappend values [fixed [expr {[dict get $point($name,0) itail] * 1e6}] 3] }
row "tail current (uA)" {*}$values
foreach {label key scale digits} {
    "divider current (uA)"         idiv    1e6 2
    "pair gm/ID (S/A)"             gm1_id  1   1
    "gm1 (uS)"                     gm1     1e6 2
    "Miller capacitor (pF)"        cc      1e12 2
    "pass gate capacitance (pF)"   cgate   1e12 3
    "no-load output pole (kHz)"    pole    1e-3 1
    "right-half-plane zero (kHz)"  zero    1e-3 0
    "mirror doublet pole (kHz)"    doublet 1e-3 0
} {
    set values {}
    foreach name $corners { lappend values [fixed [expr {[dict get $point($name,0) $key] * $scale}] $digits] }
    row $label {*}$values
}
foreach {label key} {"lead capacitor (pF)" cff "lead zero (kHz)" lead_zero "lead pole (kHz)" lead_pole} {
    set values {}
    foreach name $corners {
        set scale [expr {$key eq "cff" ? 1e12 : 1e-3}]
        lappend values [fixed [expr {[dict get $point($name,0) $key] * $scale}] [expr {$key eq "cff" ? 2 : 1}]]
    }
    row $label {*}$values
}
set ugf_values {}
set ratio_values {}
set bare_values {}
foreach name $corners {
    set bare [expr {[dict get $calibration ugf] * [dict get $point($name,0) ugf]}]
    set unity($name) [crossover $point($name,0) $bare]
    lappend bare_values [fixed [expr {$bare / 1e3}] 1]
    lappend ugf_values [fixed [expr {$unity($name) / 1e3}] 1]
    lappend ratio_values [fixed [expr {[dict get $point($name,0) lead_zero] / $unity($name)}] 2]
}
row "unity gain without the lead (kHz)" {*}$bare_values
row "unity-gain frequency (kHz)" {*}$ugf_values
row "lead zero over unity gain" {*}$ratio_values
set values {}
foreach name $corners {
    set bare [dict replace $point($name,0) lead_zero Inf lead_pole Inf]
    set f [expr {[dict get $calibration ugf] * [dict get $point($name,0) ugf]}]
    lappend values [fixed [expr {[phase_margin $bare $f] + [dict get $calibration pm]}] 1]
}
row "phase margin, no lead (deg)" {*}$values
foreach iload {0 1e-5 1e-4} label {"phase margin, no load (deg)" "phase margin, 10 uA (deg)" "phase margin, 100 uA (deg)"} {
    set values {}
    foreach name $corners {
        set f [crossover $point($name,$iload) [expr {[dict get $calibration ugf] * [dict get $point($name,$iload) ugf]}]]
        lappend values [fixed [expr {[phase_margin $point($name,$iload) $f] + [dict get $calibration pm]}] 1]
    }
    row $label {*}$values
}
set values {}
foreach name $corners {
    set f [expr {[dict get $calibration ugf] * [dict get $point($name,1e-5) ugf]}]
    lappend values [fixed [expr {[loop_gain_db $point($name,1e-5) $f 1e3] + [dict get $calibration gain]}] 1]
}
row "PSRR estimate at 1 kHz, 10 uA (dB)" {*}$values
set values {}
foreach name $corners {
    lappend values [fixed [expr {20 * log10([dict get $point($name,0) ota_gain]) + [dict get $calibration gain]}] 1]
}
row "OTA DC gain, no load (dB)" {*}$values
line ""
line "The supply-rejection estimate is the loop gain at 1 kHz, since the mirror"
line "makes the pass gate follow vin."
line ""
line "4 Review figures"
line ""
row "" {*}$corners

# gate-drive swing of the pass device from 5 to 104 uA
set values {}
set coupled {}
foreach name $corners {
    set vsd [expr {[cget $name vin] - [dict get $spec vout]}]
    set low [bias pfet_01v8 $name $pass_w $pass_l 5e-6 $vsd 0]
    set high [bias pfet_01v8 $name $pass_w $pass_l 104e-6 $vsd 0]
    set swing [expr {[dict get $high vgs] - [dict get $low vgs]}]
    set cc [dict get $point($name,0) cc]
    lappend values [fixed [expr {$swing * 1e3}] 0]
    lappend coupled [fixed [expr {$swing * ($cc + [dict get $high cgg]) / $cc * 1e3}] 0]
}
row "gate swing 5 to 104 uA (mV)" {*}$values
row "swing over coupling (mV)" {*}$coupled

# mismatch: the mirror enters the input scaled by gm3/gm1
set values {}
set offsets {}
set sqrt2 [expr {sqrt(2)}]
foreach name $corners {
    set ratio [expr {[dict get $point($name,0) gm3] / [dict get $point($name,0) gm1]}]
    set pair_sigma [expr {$sqrt2 * [dict get $choice avt_lvt] / sqrt($pair_w * $pair_l)}]
    set mirror_sigma [expr {$ratio * $sqrt2 * [dict get $choice avt_pfet] / sqrt($mirror_w * $mirror_l)}]
    set sigma [expr {sqrt($pair_sigma ** 2 + $mirror_sigma ** 2) / $beta}]
    lappend values [fixed $ratio 2]
    lappend offsets [fixed [expr {3 * $sigma * 1e3}] 1]
}
row "gm_mirror/gm1" {*}$values
row "3-sigma offset at vout (mV)" {*}$offsets

set values {}
foreach name $corners { lappend values [fixed [dict get $point($name,0) vtail] 3] }
row "tail VDS at 0.9 V common mode (V)" {*}$values
set values {}
foreach name $corners { lappend values [fixed [dict get $point($name,0) vgate] 3] }
row "no-load gate voltage (V)" {*}$values

# slew-limited start-up: gate pull-down, slew of vout through Cc, settling
set values {}
set boosted {}
foreach name $corners {
    set itail [dict get $point($name,0) itail]
    set cc [dict get $point($name,0) cc]
    set threshold [bias pfet_01v8 $name $pass_w $pass_l 1e-6 0.1 0]
    set gate_drop [dict get $threshold vgs]
    set settle [expr {5 / (2 * acos(-1) * $unity($name))}]
    foreach boost [list 1 [expr {1 + [dict get $choice boost_ratio]}]] listname {values boosted} {
        set current [expr {$itail * $boost}]
        set time [expr {($cc + [dict get $point($name,0) cgate]) * $gate_drop / $current \
                            + $cc * [dict get $spec vout] / $current + $settle}]
        lappend $listname [fixed [expr {$time * 1e6}] 1]
    }
}
row "start-up after enable, no boost (us)" {*}$values
row "start-up with the slew boost (us)" {*}$boosted
line ""
line "The start-up estimate adds the gate pull-down, the slew of vout at"
line "I_tail/Cc and five loop time constants. It leaves out the reference start."
line ""
line "5 Replica kick"
line ""
row "" {*}$corners
foreach {label key scale digits} {
    "replica current, no load (uA)"     idle       1e6  3
    "sense node, no load (V)"           sense_idle 1    3
    "sense node, 100 uA (V)"            sense_full 1    3
    "replica current, 100 uA (uA)"      full       1e6  2
    "replica VSD, 100 uA (V)"           replica_vsd 1   3
    "sense swing (V)"                   swing      1    3
    "kick bias current m6 (nA)"         i6         1e9  1
    "kick node DC (V)"                  kick_dc    1    3
    "kick capacitor (pF)"               ck         1e12 2
    "kick coupling"                     coupling   1    3
} {
    set values {}
    foreach name $corners { lappend values [fixed [expr {[dict get $kick($name) $key] * $scale}] $digits] }
    row $label {*}$values
}
line ""
line "The sense diode is the weakest the tables hold, so the sense node swings"
line "nearly to vin and the replica leaves saturation at full load, which only"
line "clips the kick."
line ""
line "6 Start-up and gate hold"
line ""
row "start-up stack pfet_01v8 (W/L um)" "[fixed [dict get $choice startup_w] 2]/[fixed [dict get $choice startup_unit_l] 0]" "x $startup_units"
row "vbn in regulation at tt (V)" [fixed $vbn_tt 3]
row "hold capacitor (MIM side um)" [dict get $choice hold_cap_side]
line ""
row "" {*}$corners
foreach {label key scale digits} {
    "reference current, one branch (uA)" iref    1e6  3
    "start-up current, regulating (nA)"  idle    1e9  1
    "start-up current, firing (nA)"      fire    1e9  1
    "hold node capacitance (fF)"         hold_c  1e15 0
    "hold release at the copy (us)"      release 1e6  2
} {
    set values {}
    foreach name $corners { lappend values [fixed [expr {[dict get $startup($name) $key] * $scale}] $digits] }
    row $label {*}$values
}
line ""
line "The regulating current takes vbn [dict get $choice vbn_spread] V below its value at tt, and"
line "a stack of n devices as one of n times the length. The firing current is"
line "with vbn at 0 V. The release time charges the hold node to vin with one"
line "branch's current."
line ""
line "7 Overshoot detector and discharge"
line ""
set pi [expr {acos(-1)}]
set deg [expr {180 / $pi}]
set detect_ratio [expr {[dict get $choice detect_tail_w] / [dict get $choice detect_tail_l] / ($tail_w / [dict get $choice tail_l])}]
set detect_w [dict get $choice detect_pair_w]
set detect_l [dict get $choice detect_pair_l]
set skew_w [expr {[dict get $choice detect_skew] * $detect_w}]
set sigma_pair [expr {[dict get $choice avt_lvt] * sqrt(1.0 / ($detect_w * $detect_l) + 1.0 / ($skew_w * $detect_l))}]
set sigma_mirror [expr {[dict get $choice avt_pfet] * sqrt(1.0 / ([dict get $choice detect_mirror_w] * [dict get $choice detect_mirror_l]) \
                        + 1.0 / ([dict get $choice detect_copy_w] * [dict get $choice detect_mirror_l]))}]
set sigma_trip [expr {sqrt($sigma_pair ** 2 + $sigma_mirror ** 2)}]
set copy_ratio [expr {[dict get $choice detect_copy_w] / [dict get $choice detect_mirror_w]}]
foreach key {tail trip cm ugf pole margin} { set figure($key) {} }
foreach name $corners {
    set itail_detect [expr {$detect_ratio * [tail_current $name $itail_tt]}]
    set half [expr {$itail_detect / 2}]
    set vfb_side [bias nfet_01v8_lvt $name $detect_w $detect_l $half 0.6 0.3]
    set vref_side [bias nfet_01v8_lvt $name $skew_w $detect_l $half 0.6 0.3]
    set trip [expr {[dict get $vfb_side vgs] - [dict get $vref_side vgs]}]
    set cm [expr {[dict get $choice sink_units] * [mim [dict get $choice mim_side] [dict get $choice mim_side] $name]}]
    set ugf [expr {$beta * $copy_ratio * [dict get $vfb_side gm] / (2 * $pi * $cm)}]
    set ut [expr {8.617333e-5 * ([cget $name temp] + 273.15)}]
    set pole [expr {[dict get $choice sink_test] / (1.3 * $ut) / (2 * $pi * 100e-12)}]
    lappend figure(tail) [fixed [expr {$itail_detect * 1e9}] 0]
    lappend figure(trip) [fixed [expr {$trip * 1e3}] 1]
    lappend figure(cm) [fixed [expr {$cm * 1e12}] 2]
    lappend figure(ugf) [fixed [expr {$ugf / 1e3}] 1]
    lappend figure(pole) [fixed [expr {$pole / 1e3}] 1]
    lappend figure(margin) [fixed [expr {90 - $deg * atan($ugf / $pole)}] 1]
}
row "pair nfet_01v8_lvt (W/L um)" "[fixed $detect_w 2]/[fixed $detect_l 2]" "[fixed $skew_w 2]/[fixed $detect_l 2]"
row "trip spread, 1 sigma at vfb (mV)" [fixed [expr {$sigma_trip * 1e3}] 1]
row "sink nfet_01v8 (W/L um)" "[fixed [dict get $choice sink_w] 2]/[fixed [dict get $choice sink_l] 2]"
line ""
row "" {*}$corners
row "detector tail by W/L (nA)" {*}$figure(tail)
row "trip above vref at vfb (mV)" {*}$figure(trip)
row "Miller capacitor (pF)" {*}$figure(cm)
row "sink loop unity gain (kHz)" {*}$figure(ugf)
row "sink pole at 2 uA, weak inv. (kHz)" {*}$figure(pole)
row "sink loop margin estimate (deg)" {*}$figure(margin)
line ""
line "The vref device is detect_skew times wider, so the trip is the pair's"
line "VGS difference at half the tail. The tail follows the OTA's by W/L,"
line "which the narrow device exceeds in silicon. The spread refers both pfet"
line "mirror devices to the input one to one, as in weak inversion."

set channel [open [file join $out report.txt] w]
puts $channel [join $lines "\n"]
close $channel
puts [join $lines "\n"]
