# ==============================================================================
# ldo_enable.tcl  enable buffer and switches from kit devices
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

set cell ldo_enable

# Risers and spines on metal2 run vertically, buses on metal3 horizontally.
set pitch   1.0
set bus_w   0.5
set riser_w 0.3
set spine_w 0.4
set margin  1.2
set gap     1.4

# ------------------------------------------------------------------------------
# Generator geometry
# ------------------------------------------------------------------------------

# Offsets from the middle of a single-finger device as the kit's generators
# draw it: the diffusion strips, the gate pads (riser vias sit 0.045 um
# further out, off the strips), the ring's metal1 sides and its outer edge,
# which is the n-well for a pfet and the tap for an nfet.
proc strip_dx {l} { return [expr {$l / 2.0 + 0.145}] }
proc ring_dx  {l} { return [expr {$l / 2.0 + 0.715}] }
proc gate_dy  {type w} {
    return [expr {$w / 2.0 + ($type eq "pfet" ? 0.365 : 0.32)}]
}
proc half_width  {l} { return [expr {$l / 2.0 + 0.98}] }
proc half_height {type w} {
    return [expr {$w / 2.0 + ($type eq "pfet" ? 1.095 : 0.995)}]
}

# Single-finger fets with both gate contacts
proc fet {name type x y w l} {
    device $name sky130_fd_pr__${type}_01v8 $x $y [list w $w l $l viagl 100 viagr 100]
}

load $cell

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Columns from the left: the first inverter, the second, then the gate pull-up
# over the output pull-down, one n-well spacing apart. Every pfet sits in the
# upper row and every nfet in the lower one.
#
# column  pfet  w    l     nfet  w    l     drain nets
set columns {
    first   i1p   1    0.15  i1n   0.5  0.15  {onb onb}
    second  i2p   1    0.15  i2n   0.5  0.15  {on on}
    output  pu    2    0.5   pd    2    0.5   {gate vout}
}

set x 0.0
set p_half 0.0
set n_half 0.0
set previous 0.0
foreach {column pfet pw pl nfet nw nl drains} $columns {
    set x [expr {$x + $previous + [half_width $pl]}]
    set column_x($column) $x
    set previous [expr {[half_width $pl] + $gap}]
    set p_half [expr {max($p_half, [half_height pfet $pw])}]
    set n_half [expr {max($n_half, [half_height nfet $nw])}]
}
set right [expr {$x + [half_width $pl]}]

# Risers from the row above the middle channel end in its upper buses and
# risers from the row below in its lower ones. The output column brings gate
# from above and vout from below at one x, so gate lies over vout.
set top [channel 0.0 {
    low_vss vss  low_en en  low_onb onb
}]
set n_y [expr {$top + $margin + $n_half}]
set top [channel [expr {$n_y + $n_half + $margin}] {
    mid_vout vout  mid_onb onb  mid_on on  mid_gate gate
}]
set p_y [expr {$top + $margin + $p_half}]
channel [expr {$p_y + $p_half + $margin}] {
    top_vin vin  top_en en  top_onb onb  top_on on
}

# One spine per net right of the columns, in port order
set ports   {vin vss en on onb gate vout}
set spine_x0 [expr {$right + 1.5}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Each device has its own ring: an n-well tap on vin for a pfet, a p-tap on
# vss for an nfet. Source and body are one net throughout, so the right strip
# is bridged to the ring, and the left strip is the drain.
#
# device  gate
set gates {
    i1p  en
    i2p  onb
    pu   on
    i1n  en
    i2n  onb
    pd   onb
}

foreach {column pfet pw pl nfet nw nl drains} $columns {
    set x $column_x($column)
    fet $pfet pfet $x $p_y $pw $pl
    fet $nfet nfet $x $n_y $nw $nl
    set size($pfet) [list pfet $pw $pl top_vin]
    set size($nfet) [list nfet $nw $nl low_vss]
    set drain($pfet) [lindex $drains 0]
    set drain($nfet) [lindex $drains 1]
}

# ------------------------------------------------------------------------------
# Device wiring
# ------------------------------------------------------------------------------

# A pfet's gate rises from its top pad and its ring to the top channel and its
# drain falls to the middle one; an nfet mirrors this about the middle channel.
foreach {name net} $gates {
    lassign $size($name) type w l supply
    set side [expr {$type eq "pfet" ? 1 : -1}]
    set outer [expr {$type eq "pfet" ? "top" : "low"}]

    riser  $name 0 [expr {$side * [gate_dy $type $w]}] ${outer}_$net
    pad    $name 0 [expr {-$side * [gate_dy $type $w]}]
    riser  $name -[strip_dx $l] 0 mid_$drain($name)
    riser  $name -[ring_dx $l] 0 $supply
    bridge $name [strip_dx $l] -0.2 [ring_dx $l] 0.2
}

# ------------------------------------------------------------------------------
# Buses, spines and ports
# ------------------------------------------------------------------------------

spines $spine_x0 $ports $ports

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $cell
quit -noprompt
