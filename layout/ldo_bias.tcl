# ==============================================================================
# ldo_bias.tcl  beta-multiplier bias and start-up from kit devices
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

set cell ldo_bias

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# mp is the row of mp1 and mp2 with a dummy at each end. The resistor's nf
# is its number of units, and the capacitor's w and l are its plate in um.
#
# name    generator                          w     l      nf  m
set devices {
    mp      sky130_fd_pr__pfet_01v8            4     8      4   1
    mn      sky130_fd_pr__nfet_01v8            4     8      1   1
    r       sky130_fd_pr__res_xhigh_po_2p85    2.85  34.86  6   1
    pdp     sky130_fd_pr__pfet_01v8            1     0.5    1   1
    pdn     sky130_fd_pr__nfet_01v8            1     0.5    1   1
    su_pu   sky130_fd_pr__pfet_01v8            0.42  20     1   4
    su_pd   sky130_fd_pr__nfet_01v8            4     8      1   1
    su_st   sky130_fd_pr__nfet_01v8            0.42  4      1   1
    su_en   sky130_fd_pr__nfet_01v8            0.42  0.5    1   1
    b_sw    sky130_fd_pr__pfet_01v8            0.42  2      1   1
    b_mir   sky130_fd_pr__pfet_01v8            8     8      1   1
    mhc     sky130_fd_pr__pfet_01v8            4     8      1   1
    mhd     sky130_fd_pr__nfet_01v8            0.42  1      1   1
    mh      sky130_fd_pr__pfet_01v8            1     0.5    1   1
    chb     sky130_fd_pr__cap_mim_m3_1         8     8      1   1
}
foreach {name generator w l nf m} $devices {
    set size($name) [dict create generator $generator w $w l $l nf $nf m $m]
}

# mn1 and the four units of mn2 share one row of unit devices, D B B A B B D
set slots {dummy_left mn2a mn2b mn1 mn2c mn2d dummy_right}
foreach slot $slots {
    set size($slot) $size(mn)
}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# Risers and spines on metal2 run vertically, buses on metal3 horizontally.
set pitch   1.0
set bus_w   0.5
set riser_w 0.3
set spine_w 0.4
set margin  1.2
set gap     1.5    ;# between the outer edges of neighbouring devices

# Poly resistor generator rules
set res_spacing      0.48   ;# unit to unit
set res_tap_space    0.48   ;# unit to guard ring tap, sides and ends
set res_to_endcont   1.985  ;# body end to its contact row
set res_contact      0.19   ;# end contact
set res_delta        -0.08  ;# drawn length less the model's, each end

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

# Resistor units: pitch, contact row, end pads and guard ring
set res_w     [dim r w]
set res_units [dim r nf]
set res_pitch [expr {$res_w + $res_spacing}]
set res_end   [expr {([dim r l] + 2 * $res_delta) / 2 + $res_to_endcont}]
set pad_hi    [expr {$res_end + $contact_size / 2 + $mcon_side}]
set pad_lo    [expr {$res_end - $res_to_endcont + $contact_size / 2 - $mcon_side}]
set pad_half  [expr {$res_w / 2 - $poly_surround + $mcon_end}]
set res_ring_x [expr {(($res_units - 1) * $res_pitch + $res_w + 2 * $res_tap_space + $contact_size) / 2}]
set res_ring_y [expr {$res_end + $res_contact / 2 + $poly_surround + $res_tap_space + $contact_size / 2}]

proc res_slot_x {slot} {
    return [expr {($slot - ($::res_units - 1) / 2.0) * $::res_pitch}]
}

# Hold capacitor: plate centre, top-plate contact, bottom-plate strip and
# the plate's extent, from the generator's centre
set cap_side  [dim chb w]
set cap_cover 5
set cap_skew  [expr {$end_spacing + $via_size / 2 + $end_surround}]
set plate_dx  [expr {-$cap_skew / 2}]
set strip_dx  [expr {$plate_dx + $cap_side / 2.0 + $bot_surround + $end_spacing}]
set plate_end [expr {$cap_side / 2.0 - $cap_surround + $top_surround}]
set strip_end [expr {$cap_side / 2.0 + $bot_surround - $end_surround + $via_surround / 2}]
set contact_w [expr {($cap_side - 2 * $cap_surround) * $cap_cover / 100.0 + 2 * $top_surround}]
set strip_w   [expr {$via_size + 2 * $via_surround}]
set cap_half  [expr {$cap_side / 2.0 + $bot_surround + $cap_skew / 2}]
set cap_h     [expr {$cap_side / 2.0 + $bot_surround}]

# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------

# Metal2 between two contacts of a device at one x
proc jumper {name dx dy1 dy2} {
    lassign $::origin($name) x0 y0
    set x [expr {$x0 + $dx}]
    via1 $x [expr {$y0 + $dy1}]
    via1 $x [expr {$y0 + $dy2}]
    rect metal2 [expr {$x - $::riser_w / 2}] [expr {$y0 + $dy1}] [expr {$x + $::riser_w / 2}] [expr {$y0 + $dy2}]
}

# Metal1 across the end pads of resistor units slot1 to slot2, at the top
# (side 1) or the bottom (side -1)
proc pads {side slot1 slot2} {
    set x1 [expr {[res_slot_x $slot1] - $::pad_half}]
    set x2 [expr {[res_slot_x $slot2] + $::pad_half}]
    bridge r $x1 [expr {$side * $::pad_lo}] $x2 [expr {$side * $::pad_hi}]
}

# Metal1 from an end pad to the left (ring -1) or right (ring 1) ring side
proc pads_to_ring {side slot ring} {
    set x [expr {[res_slot_x $slot] - $ring * $::pad_half}]
    bridge r $x [expr {$side * $::pad_lo}] [expr {$ring * $::res_ring_x}] [expr {$side * $::pad_hi}]
}

load $cell

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# The resistor row stands on the left. Right of it, from the bottom: the
# nfet row with the matched row, the pfet row with the capacitor, and a
# channel of buses below, between and above them. Risers from the row above a
# channel end in its upper buses and risers from the row below in its lower
# ones, so two risers at one x never overlap. The hold node hb runs between
# quiet buses, away from x and vout, which swing at start-up.
set nfet_row [concat pdn $slots su_pd su_st su_en mhd]
set pfet_row {mp pdp b_mir b_sw mhc mh su_pu}

set nfet_h 0
foreach name $nfet_row {
    set nfet_h [expr {max($nfet_h, [ring_h $name])}]
}
set pfet_h $cap_h
foreach name $pfet_row {
    set pfet_h [expr {max($pfet_h, [ring_h $name])}]
}

set top [channel 0.0 {
    low_vss vss  low_ns ns  low_sx sx  low_onb onb
}]
set nfet_y [expr {$top + $margin + $nfet_h}]
set top [channel [expr {$nfet_y + $nfet_h + $margin}] {
    mid_hb hb  mid_vbp vbp  mid_vbn vbn  mid_x x  mid_on on
}]
set top [channel [expr {$top + $pitch}] {
    up_x x  up_vout vout  up_nb nb  up_vbn vbn  up_vbp vbp
    up_vin vin  up_vaux vaux  up_hb hb  up_vss vss
}]
set pfet_y [expr {$top + $margin + $pfet_h}]
channel [expr {$pfet_y + $pfet_h + $margin}] {
    top_on on  top_gate gate
}

# The resistor's lower pads sit one pitch under the lowest bus.
set res_x     0.0
set res_pad_y [expr {($pad_lo + $pad_hi) / 2}]
set res_y     [expr {$bus_y(low_vss) - $pitch + $res_pad_y}]
set rows_x    [expr {$res_x + $res_ring_x + $contact_size / 2 + $implant_surround + $gap}]

# One spine per net right of the rows, ports first in port order. The local
# nets ns, sx and nb stay in their own channel.
set ports  {vin vss vaux on onb vout gate vbn}
set spines [concat $ports {vbp x hb}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# The matched row's rings abut, so that each unit sees the same tap on both
# sides.
set x [place $rows_x $nfet_y pdn]
set x [expr {$x + $gap + [half_w mn] - 2 * [ring_x mn]}]
foreach slot $slots {
    set x [expr {$x + 2 * [ring_x mn]}]
    mos $slot $x $nfet_y
}
place [expr {$x + [half_w mn] + $gap}] $nfet_y {su_pd su_st su_en mhd}

set pfet_end [place $rows_x $pfet_y $pfet_row]
set cap_x [expr {$pfet_end + $gap + $cap_half}]
device chb [dim chb generator] $cap_x $pfet_y \
    [list w $cap_side l $cap_side nx 1 ny 1 ccov $cap_cover]

set params [dict create l [dim r l] nx $res_units viagl 100 viagr 100]
device r [dim r generator] $res_x $res_y $params

# ------------------------------------------------------------------------------
# Beta multiplier
# ------------------------------------------------------------------------------

# Units of mn2 have their drains on vbp and their sources on the resistor,
# mirrored about mn1. The dummies' strips and gates go to the ring.
#
# slot         strips j0 j1  gate
foreach {slot strips gate} {
    dummy_left   {vss vss}   vss
    mn2a         {vbp ns}    vbn
    mn2b         {vbp ns}    vbn
    mn1          {vss vbn}   vbn
    mn2c         {ns vbp}    vbn
    mn2d         {ns vbp}    vbn
    dummy_right  {vss vss}   vss
} {
    set j 0
    foreach net $strips {
        switch $net {
            vss     { tie $slot $j }
            ns      { riser $slot [strip_x $slot $j] 0 low_ns }
            default { riser $slot [strip_x $slot $j] 0 mid_$net }
        }
        incr j
    }
    if {$gate eq "vss"} {
        set ring [expr {[ring_x $slot] + $m1_half}]
        bridge $slot -$ring [expr {[poly_y $slot] - $m1_half}] $ring [expr {[poly_y $slot] + $m1_half}]
    } else {
        riser $slot 0 [pad_y $slot] mid_$gate
    }
}
ring_riser dummy_left 0 low_vss

# Mirror row: strips vbn vbn vin vbp vbp, so that each end dummy has all
# three terminals on the drain beside it and LVS drops it
set j 0
foreach net {vbn vbn vin vbp vbp} {
    riser mp [strip_x mp $j] 0 up_$net
    incr j
}
gate_line mp -[poly_y mp] 1 3
riser mp [gate_x mp 0] -[pad_y mp] up_vbn
riser mp [gate_x mp 2] -[pad_y mp] up_vbp
ring_riser mp 0 up_vin

# Bias resistor: r1 to r4 in slots 1 to 4 as a serpentine from ns at the
# bottom of slot 1 to vss at the bottom of slot 4. The dummies in slots 0 and
# 5 have both ends on the ring.
pads          1 1 2
pads         -1 2 3
pads          1 3 4
pads         -1 4 5
pads_to_ring  1 0 -1
pads_to_ring -1 0 -1
pads_to_ring  1 5 1
pads_to_ring -1 5 1

riser r [res_slot_x 1] -$res_pad_y low_ns
riser r $res_ring_x [expr {$bus_y(low_vss) - $res_y}] low_vss

# ------------------------------------------------------------------------------
# Power-down switches
# ------------------------------------------------------------------------------

# At L = 0.5 a gate riser beside a strip riser is too close, so the gate
# leaves from the other side of the row.
riser pdn [strip_x pdn 0] 0 mid_vbn
riser pdn 0 -[pad_y pdn] low_onb
tie pdn 1
ring_riser pdn 1 low_vss

riser pdp [strip_x pdp 1] 0 up_vbp
riser pdp 0 [pad_y pdp] top_on
tie pdp 0
ring_riser pdp 0 up_vin

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# Stack rows from the top: r3 from vaux, r2, r1, then r0 down to x. Each row
# is joined to the next at alternate ends.
set top_row [expr {[dim su_pu m] - 1}]
tie su_pu 0 [row_y su_pu $top_row] 0.2
for {set row $top_row} {$row > 0} {incr row -1} {
    set j [expr {($top_row - $row + 1) % 2}]
    jumper su_pu [strip_x su_pu $j] [row_y su_pu $row] [row_y su_pu [expr {$row - 1}]]
}
riser su_pu [strip_x su_pu 0] [row_y su_pu 0] up_x
for {set row 0} {$row <= $top_row} {incr row} {
    riser su_pu 0 [expr {[row_y su_pu $row] - [pad_y su_pu]}] up_vbn
}
ring_riser su_pu 1 up_vaux

riser su_pd [strip_x su_pd 0] 0 mid_x
riser su_pd 0 [pad_y su_pd] mid_vbn
tie su_pd 1
ring_riser su_pd 1 low_vss

riser su_st [strip_x su_st 0] 0 mid_vbp
riser su_st [strip_x su_st 1] 0 low_sx
riser su_st 0 [pad_y su_st] mid_x
ring_riser su_st 1 low_vss

riser su_en [strip_x su_en 0] 0 low_sx
riser su_en 0 [pad_y su_en] mid_on
tie su_en 1 0 0.2
ring_riser su_en 1 low_vss

# ------------------------------------------------------------------------------
# Slew boost
# ------------------------------------------------------------------------------

riser b_mir [strip_x b_mir 0] 0 up_vbn
riser b_mir [strip_x b_mir 1] 0 up_nb
riser b_mir 0 -[pad_y b_mir] up_vbp
ring_riser b_mir 0 up_vaux

riser b_sw [strip_x b_sw 0] 0 up_nb
riser b_sw 0 -[pad_y b_sw] up_vout
tie b_sw 1 0 0.2
ring_riser b_sw 1 up_vaux

# ------------------------------------------------------------------------------
# Gate hold
# ------------------------------------------------------------------------------

riser mhc [strip_x mhc 0] 0 up_hb
riser mhc 0 -[pad_y mhc] up_vbp
tie mhc 1
ring_riser mhc 1 up_vaux

riser mh [strip_x mh 1] 0 top_gate
riser mh 0 -[pad_y mh] up_hb
tie mh 0
ring_riser mh 0 up_vaux

riser mhd [strip_x mhd 0] 0 mid_hb
riser mhd 0 [pad_y mhd] mid_x
tie mhd 1 0 0.2
ring_riser mhd 1 low_vss

# The top-plate contact and the bottom-plate strip of chb run down on metal4
# to their buses. Magic's extraction counts every metal4 over a top plate as
# coupling to the bottom plate, so the contact is drawn at 5% coverage.
set hc [expr {$contact_w / 2}]
set hs [expr {$strip_w / 2}]
foreach {dx end bus} [list $plate_dx $plate_end up_hb $strip_dx $strip_end up_vss] {
    set x [expr {$cap_x + $dx}]
    set half [expr {$bus eq "up_hb" ? $hc : $hs}]
    rect metal4 [expr {$x - $half}] [expr {$pfet_y - $end}] [expr {$x + $half}] $bus_y($bus)
    via3 $x $bus_y($bus)
    lappend bus_x($bus) $x
}

# ------------------------------------------------------------------------------
# Buses, spines and ports
# ------------------------------------------------------------------------------

set spine_x0 [expr {$cap_x + $cap_half + $margin + $pitch}]
spines $spine_x0 $spines $ports

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $cell
quit -noprompt
