# ==============================================================================
# ldo_enable.tcl  enable buffer and switches from kit devices
# ==============================================================================

set cell ldo_enable

# Risers and spines on metal2 run vertically, buses on metal3 horizontally.
set pitch   1.0
set bus_w   0.5
set riser_w 0.3
set spine_w 0.4
set margin  1.2
set gap     1.4

proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]]um [fmt [expr {min($y1, $y2)}]]um \
        [fmt [expr {max($x1, $x2)}]]um [fmt [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1   $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2   $x $y 0.28
}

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

# The generators draw at the origin, so each device gets a cell of its own.
proc device {name type x y w l} {
    load ${::cell}_$name
    set values [sky130::sky130_fd_pr__${type}_01v8_defaults]
    foreach {key value} [list w $w l $l viagl 100 viagr 100] {
        dict set values $key $value
    }
    sky130::sky130_fd_pr__${type}_01v8_draw $values
    load $::cell
    box values 0 0 0 0
    getcell ${::cell}_$name child 0 0 parent [fmt $x]um [fmt $y]um
    set ::origin($name) [list $x $y]
}

# Riser from a contact at (dx, dy) of a device to a bus
proc riser {name dx dy bus} {
    lassign $::origin($name) x0 y0
    set x [expr {$x0 + $dx}]
    set y [expr {$y0 + $dy}]
    set end $::bus_y($bus)
    via1 $x $y
    rect metal2 [expr {$x - $::riser_w / 2}] $y [expr {$x + $::riser_w / 2}] $end
    via2 $x $end
    lappend ::bus_x($bus) $x
}

# The generators put a gate pad at both ends, and at L = 0.15 the unused one
# is under metal1's minimum area, so it gets a via's worth of metal1.
proc pad {name dx dy} {
    lassign $::origin($name) x0 y0
    square metal1 [expr {$x0 + $dx}] [expr {$y0 + $dy}] 0.32
}

proc bridge {name x1 y1 x2 y2} {
    lassign $::origin($name) x0 y0
    rect metal1 [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
}

# Buses one pitch apart from y0 upwards; returns the last one's height
proc channel {y0 buses} {
    set k 0
    foreach {bus net} $buses {
        set ::bus_y($bus) [expr {$y0 + $k * $::pitch}]
        set ::bus_net($bus) $net
        incr k
    }
    return [expr {$y0 + ($k - 1) * $::pitch}]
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
    device $pfet pfet $x $p_y $pw $pl
    device $nfet nfet $x $n_y $nw $nl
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

set k 0
foreach net $ports {
    set spine_x($net) [expr {$spine_x0 + $k * $pitch}]
    incr k
}

set half [expr {$bus_w / 2}]
foreach bus [lsort [array names bus_x]] {
    set net $bus_net($bus)
    set y   $bus_y($bus)
    set left [expr {[tcl::mathfunc::min {*}$bus_x($bus)] - $half}]
    rect metal3 $left [expr {$y - $half}] [expr {$spine_x($net) + $half}] [expr {$y + $half}]
    via2 $spine_x($net) $y
    lappend spine_y($net) $y
}

set half [expr {$spine_w / 2}]
foreach net $ports {
    set x $spine_x($net)
    set low  [expr {[tcl::mathfunc::min {*}$spine_y($net)] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.25}]
    rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
    set spine_low($net) $low
}

set port 1
foreach net $ports {
    set x $spine_x($net)
    box values [fmt [expr {$x - $half}]]um [fmt $spine_low($net)]um \
        [fmt [expr {$x + $half}]]um [fmt [expr {$spine_low($net) + 0.4}]]um
    label $net c metal2
    port make $port
    incr port
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $cell
quit -noprompt
