# ==============================================================================
# ldo.tcl  regulator macro from the eight drawn leaves
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

set cell   ldo
set leaves {ldo_enable ldo_bias ldo_ota ldo_pass ldo_cc ldo_divider ldo_detect ldo_discharge}

set margin     1.0   ;# leaves to the macro's edge
set space      3.0   ;# between leaves, clear of their edge rules
set gap        1.5   ;# leaf to strip, track or trunk
set pitch      1.0
set spine_w    0.4   ;# as the leaves draw their spines
set track_w    0.5
set trunk_w    1.0
set strap_w    2.0   ;# vin and vout to their pins, 100 uA with room
set pin_length 1.0
set drop       2.5   ;# vfb under the OTA's lowest bus

# p-tap strip, as ldo_pass draws its ring
set tap_w      0.17
set tap_inset  0.3

# The pass's gate line takes its vias over the drain strips next to its ends,
# where the risers fall and metal2 above the line is free.
set gate_west -13.905
set gate_east  12.525

# Metal2 to metal4 where no track passes. The metal3 of the two pads alone
# would be under its minimum area of 0.24 um2.
proc stack {x y} {
    via2 $x $y
    via3 $x $y
    square metal3 $x $y 0.5
}

# Metal2 on a spine's line, metal3 along a track, metal4 down a trunk
proc column {x y1 y2} {
    set half [expr {$::spine_w / 2}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc track {y x1 x2 {width 0}} {
    set half [expr {($width > 0 ? $width : $::track_w) / 2.0}]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc trunk {x y1 y2} {
    set half [expr {$::trunk_w / 2}]
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------

proc um {value} {
    return [magic::i2u $value]
}

foreach leaf $leaves {
    gds read $leaf.gds
}

# Box and pin labels of each leaf, in its own frame
foreach {leaf pins} {
    ldo_enable  {vin vss en on onb gate vout}
    ldo_bias    {vin vss vaux on onb vout gate vbn}
    ldo_ota     {vin vss vbn inp inn out isense}
    ldo_pass    {vin vss gate vout isense}
    ldo_cc      {top bot}
    ldo_divider {vout vfb vss}
    ldo_detect  {vin vss vbn vfb vref dsense}
    ldo_discharge {vss onb vout dsense}
} {
    load $leaf
    select top cell
    set frame($leaf) [lmap value [box values] {um $value}]
    foreach name $pins {
        findlabel $name
        set label($leaf,$name) [lmap value [box values] {um $value}]
    }
}

proc low  {leaf axis} { return [lindex $::frame($leaf) [expr {$axis eq "x" ? 0 : 1}]] }
proc high {leaf axis} { return [lindex $::frame($leaf) [expr {$axis eq "x" ? 2 : 3}]] }

# A point of a leaf in the macro, turned as placed
proc turn {leaf x y} {
    lassign $::origin($leaf) x0 y0 transform
    switch $transform {
        h       { return [list [expr {$x0 - $x}] [expr {$y0 + $y}]] }
        v       { return [list [expr {$x0 + $x}] [expr {$y0 - $y}]] }
        default { return [list [expr {$x0 + $x}] [expr {$y0 + $y}]] }
    }
}

proc edge {leaf side} {
    lassign $::frame($leaf) x1 y1 x2 y2
    lassign [turn $leaf $x1 $y1] xa ya
    lassign [turn $leaf $x2 $y2] xb yb
    switch $side {
        west  { return [expr {min($xa, $xb)}] }
        south { return [expr {min($ya, $yb)}] }
        east  { return [expr {max($xa, $xb)}] }
        north { return [expr {max($ya, $yb)}] }
    }
}

proc pin {leaf name} {
    lassign $::label($leaf,$name) x1 y1 x2 y2
    return [turn $leaf [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc pin_x {leaf name} { return [lindex [pin $leaf $name] 0] }
proc pin_y {leaf name} { return [lindex [pin $leaf $name] 1] }

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Rows from the bottom: bias, enable, detect and discharge, the p-tap strip
# and the channel, ldo_ota with ldo_divider in its south-east notch, then cc
# and pass. vin and vout leave the pass for pins on the east edge, and metal4
# trunks down the east side bring vin, vss, gate and vout to the channel.
# The area east of the divider and the pass is left free for the divider to
# grow into.

# Reference row on the far side from the output, with the detector and the
# discharge east of the enable, where the channel and the trunks reach them
set origin(ldo_bias) [list [expr {$margin - [low ldo_bias x]}] [expr {$margin - [low ldo_bias y]}] {}]
foreach {leaf previous} {ldo_enable ldo_bias  ldo_detect ldo_enable  ldo_discharge ldo_detect} {
    set origin($leaf) [list [expr {[edge $previous east] + $space - [low $leaf x]}] \
        [expr {$margin - [low $leaf y]}] {}]
}

# dsense on a track over the row, under the p-tap strip
set row_north [tcl::mathfunc::max {*}[lmap leaf {ldo_bias ldo_enable ldo_detect ldo_discharge} {edge $leaf north}]]
set dsense_y [expr {$row_north + $gap}]
set strip_y  [expr {$dsense_y + $gap}]
set vref_y   [expr {$strip_y + $gap}]

# OTA flush with the capacitor's east edge, so that the capacitor's gate bar
# spans the out spine
set cc_x  [expr {$margin - [low ldo_cc x]}]
set ota_x [expr {$cc_x + [high ldo_cc x] - [high ldo_ota x]}]
set origin(ldo_ota) [list $ota_x [expr {$vref_y + $gap - [low ldo_ota y]}] {}]

# The channel fills the notch under the OTA's spines. vin is the top track,
# so that the trunks from above cross no track but their own.
set channels {vin vss vbn on onb gate vout}
set top_y [expr {[edge ldo_ota south] + $gap + ([llength $channels] - 1) * $pitch}]
set k 0
foreach net $channels {
    set track_y($net) [expr {$top_y - $k * $pitch}]
    incr k
}

# Divider mirrored, vfb at its north-west corner beside the OTA's inp spine
# and vout at its north-east corner beside the trunks
set vfb_y [expr {[pin_y ldo_ota vss] - $drop}]
lassign $label(ldo_divider,vfb) x1 y1 x2 y2
set origin(ldo_divider) [list [expr {[edge ldo_ota east] + $space + [high ldo_divider x]}] \
    [expr {$vfb_y - ($y1 + $y2) / 2}] h]

# Capacitor upside down: its gate bar faces the OTA's out spine, its vout bar
# is on top. The isense track passes under it.
set isense_y [expr {max([edge ldo_ota north], [edge ldo_divider north]) + $pitch}]
set origin(ldo_cc) [list $cc_x [expr {$isense_y + $pitch + [high ldo_cc y]}] v]

# Pass beside the capacitor, level with its gate bar, two lanes between
set lane(vout) [expr {[edge ldo_cc east] + $gap + $trunk_w / 2}]
set lane(gate) [expr {$lane(vout) + 2 * $trunk_w}]
set origin(ldo_pass) [list [expr {$lane(gate) + $trunk_w / 2 + $gap - [low ldo_pass x]}] \
    [expr {[edge ldo_cc south] - [low ldo_pass y]}] {}]

# Trunks east of the leaves, vout nearest and vin at the edge
set leaves_east [tcl::mathfunc::max {*}[lmap leaf {ldo_divider ldo_pass ldo_discharge} {edge $leaf east}]]
set k 0
foreach net {vout vss gate vin} {
    set trunk_x($net) [expr {$leaves_east + $gap + $trunk_w / 2 + $k * 2 * $trunk_w}]
    incr k
}
set east [expr {$trunk_x(vin) + $trunk_w / 2 + $margin}]

load $cell
foreach leaf $leaves {
    lassign $origin($leaf) x y transform
    box values 0 0 0 0
    getcell $leaf child 0 0 parent [fmt $x]um [fmt $y]um {*}$transform
}

# ------------------------------------------------------------------------------
# Substrate strip
# ------------------------------------------------------------------------------

# p-tap on vss between the output stage and the reference row; the kit's
# procedure draws the tap, its contacts and local interconnect in the box
set half_tap   [expr {$tap_w / 2}]
set half_track [expr {$track_w / 2}]
set west       $margin
set right      [expr {$east - $margin}]
box values [fmt $west]um [fmt [expr {$strip_y - $half_tap}]]um [fmt $right]um [fmt [expr {$strip_y + $half_tap}]]um
sky130::subconn_draw
rect mcon   [expr {$west + $tap_inset}] [expr {$strip_y - $half_tap}] [expr {$right - $tap_inset}] [expr {$strip_y + $half_tap}]
rect metal1 $west [expr {$strip_y - $half_track}] $right [expr {$strip_y + $half_track}]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# leaf        pin   net
set drops {
    ldo_ota     vin   vin
    ldo_ota     vss   vss
    ldo_ota     vbn   vbn
    ldo_bias    vin   vin
    ldo_bias    vss   vss
    ldo_bias    vaux  vin
    ldo_bias    on    on
    ldo_bias    onb   onb
    ldo_bias    vout  vout
    ldo_bias    gate  gate
    ldo_bias    vbn   vbn
    ldo_enable  vin   vin
    ldo_enable  vss   vss
    ldo_enable  on    on
    ldo_enable  onb   onb
    ldo_enable  gate  gate
    ldo_enable  vout  vout
    ldo_detect  vin   vin
    ldo_detect  vss   vss
    ldo_detect  vbn   vbn
    ldo_discharge vss  vss
    ldo_discharge onb  onb
    ldo_discharge vout vout
}

# Spines of the reference row cross the p-tap strip, which the vss spines tap.
foreach {leaf name net} $drops {
    lassign [pin $leaf $name] x y
    column $x $y $track_y($net)
    via2 $x $track_y($net)
    lappend track_x($net) $x
    if {$net eq "vss" && $leaf ne "ldo_ota"} {
        via1 $x $strip_y
    }
}

# Track ends: vin, gate and vout on their trunks, vss at its pin
lappend track_x(vin)  $trunk_x(vin)
lappend track_x(gate) $trunk_x(gate)
lappend track_x(vout) $trunk_x(vout)
lappend track_x(vss)  $east
foreach net $channels {
    set low  [expr {[tcl::mathfunc::min {*}$track_x($net)] - $half_track}]
    set high [expr {[tcl::mathfunc::max {*}$track_x($net)] + $half_track}]
    track $track_y($net) $low [expr {min($high, $east)}]
}

# ------------------------------------------------------------------------------
# Amplifier inputs
# ------------------------------------------------------------------------------

# vref west under the OTA to its pin, and east to the detector
lassign [pin ldo_ota inn] x y
column $x $y $vref_y
via2 $x $vref_y
lassign [pin ldo_detect vref] detect_x y
column $detect_x $y $vref_y
via2 $detect_x $vref_y
track $vref_y 0 [expr {$detect_x + $half_track}]

# vfb under the OTA's buses onto the divider's bar. It crosses only the vref
# drop, and gate and vout stay some tens of um away.
lassign [pin ldo_ota inp] x y
column $x $y $vfb_y
via2 $x $vfb_y
set divider_x [pin_x ldo_divider vfb]
track $vfb_y [expr {$x - $half_track}] [expr {$divider_x + $half_track}]
via2 $divider_x $vfb_y

# On along the divider's south edge to the detector. The divider's plates
# stay 1.6 um clear of this track, and its only metal3 on the line is the
# vfb via.
lassign [pin ldo_detect vfb] detect_x y
column $detect_x $y $vfb_y
via2 $detect_x $vfb_y
track $vfb_y $divider_x [expr {$detect_x + $half_track}]

# ------------------------------------------------------------------------------
# Detector to discharge
# ------------------------------------------------------------------------------

set ends {}
foreach leaf {ldo_detect ldo_discharge} {
    lassign [pin $leaf dsense] x y
    column $x $y $dsense_y
    via2 $x $dsense_y
    lappend ends $x
}
track $dsense_y [expr {[tcl::mathfunc::min {*}$ends] - $half_track}] \
    [expr {[tcl::mathfunc::max {*}$ends] + $half_track}]

# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------

# Capacitor bars: gate (top) at the bottom, vout (bot) on top
foreach {net name} {gate top vout bot} {
    lassign $label(ldo_cc,$name) x1 y1 x2 y2
    set bar($net) [list [pin_y ldo_cc $name] [expr {abs($y2 - $y1)}]]
}
set cc_east [edge ldo_cc east]
lassign $origin(ldo_pass) pass_x

# gate: out spine to the bar, bar to its lane, lane to the gate line
lassign [pin ldo_ota out] x y
lassign $bar(gate) bar_y bar_h
column $x $y $bar_y
stack $x $bar_y
rect metal4 $cc_east [expr {$bar_y - $bar_h / 2}] [expr {$lane(gate) + $trunk_w / 2}] [expr {$bar_y + $bar_h / 2}]

set gate_y [pin_y ldo_pass gate]
trunk $lane(gate) [expr {$bar_y - $bar_h / 2}] [expr {$gate_y + $trunk_w / 2}]
via3 $lane(gate) $gate_y
foreach tap [list $gate_west $gate_east] {
    via1 [expr {$pass_x + $tap}] $gate_y
    via2 [expr {$pass_x + $tap}] $gate_y
}
track $gate_y [expr {$lane(gate) - $half_track}] [expr {$pass_x + $gate_west}]

# Gate trunk from the east end of the line
track $gate_y [expr {$pass_x + $gate_east}] [expr {$trunk_x(gate) + $half_track}]
via3 $trunk_x(gate) $gate_y
trunk $trunk_x(gate) $track_y(gate) [expr {$gate_y + $trunk_w / 2}]
via3 $trunk_x(gate) $track_y(gate)

# vout: bar to its lane, lane to the pass's strap, strap on to the pin. The
# strap passes under the gate lane, the one crossing of the two nets.
lassign $bar(vout) bar_y bar_h
rect metal4 $cc_east [expr {$bar_y - $bar_h / 2}] [expr {$lane(vout) + $trunk_w / 2}] [expr {$bar_y + $bar_h / 2}]
set vout_y [pin_y ldo_pass vout]
trunk $lane(vout) [expr {$vout_y - $trunk_w / 2}] [expr {$bar_y + $bar_h / 2}]
via3 $lane(vout) $vout_y
track $vout_y [expr {$lane(vout) - $trunk_w / 2}] $east $strap_w
via3 $trunk_x(vout) $vout_y
trunk $trunk_x(vout) $track_y(vout) [expr {$vout_y + $trunk_w / 2}]
via3 $trunk_x(vout) $track_y(vout)

lassign [pin ldo_divider vout] x y
rect metal2 $x [expr {$y - $half_track}] $trunk_x(vout) [expr {$y + $half_track}]
stack $trunk_x(vout) $y

# vin: pass strap on to the pin, trunk down to the channel
set vin_y [pin_y ldo_pass vin]
track $vin_y [pin_x ldo_pass vin] $east $strap_w
via3 $trunk_x(vin) $vin_y
trunk $trunk_x(vin) $track_y(vin) [expr {$vin_y + $trunk_w / 2}]
via3 $trunk_x(vin) $track_y(vin)

# vss: the rings of the pass and the divider on metal1 to their trunk. The
# pass's label is on the west side of its ring, which is symmetric in its box.
lassign $label(ldo_pass,vss) x1 y1 x2 y2
set ring_x [expr {$pass_x + [low ldo_pass x] + [high ldo_pass x] - ($x1 + $x2) / 2}]
set ring_y [pin_y ldo_pass vss]
foreach end [list [list $ring_x $ring_y] [pin ldo_divider vss]] {
    lassign $end x y
    rect metal1 $x [expr {$y - $half_track}] $trunk_x(vss) [expr {$y + $half_track}]
    via1 $trunk_x(vss) $y
    stack $trunk_x(vss) $y
}
trunk $trunk_x(vss) $track_y(vss) [expr {$ring_y + $trunk_w / 2}]
via3 $trunk_x(vss) $track_y(vss)

# isense: OTA spine, track under the capacitor, riser into the replica strap
lassign [pin ldo_ota isense] x y
column $x $y $isense_y
via2 $x $isense_y
lassign [pin ldo_pass isense] sense_x sense_y
track $isense_y [expr {$x - $half_track}] [expr {$sense_x + $half_track}]
rect metal3 [expr {$sense_x - $half_track}] [expr {$isense_y - $half_track}] \
    [expr {$sense_x + $half_track}] $sense_y

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

# en down its spine to the south edge
lassign [pin ldo_enable en] en_x y
column $en_x 0 $y

set inner [expr {$east - $pin_length}]
set half  [expr {$spine_w / 2}]
set pins [list \
    vin  metal3 [list $inner [expr {$vin_y - $strap_w / 2}] $east [expr {$vin_y + $strap_w / 2}]] \
    vss  metal3 [list $inner [expr {$track_y(vss) - $half_track}] $east [expr {$track_y(vss) + $half_track}]] \
    en   metal2 [list [expr {$en_x - $half}] 0 [expr {$en_x + $half}] $pin_length] \
    vref metal3 [list 0 [expr {$vref_y - $half_track}] $pin_length [expr {$vref_y + $half_track}]] \
    vout metal3 [list $inner [expr {$vout_y - $strap_w / 2}] $east [expr {$vout_y + $strap_w / 2}]] \
]

# net     use     class
set kinds {
    vin   power   inout
    vss   ground  inout
    en    signal  input
    vref  signal  input
    vout  signal  output
}
foreach {net use class} $kinds {
    set kind($net) [list $use $class]
}

set port 1
foreach {net layer area} $pins {
    box values {*}[lmap value $area {string cat [fmt $value] um}]
    label $net c $layer
    port make $port
    lassign $kind($net) use class
    port use $use
    port class $class
    incr port
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# The abstract hides the leaves under obstructions; only the pins' ends at
# the edge are open to a router.
gds write $cell
lef write $cell -hide
quit -noprompt
