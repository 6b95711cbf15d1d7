# ==============================================================================
# draw.tcl  shared drawing procedures and kit generator geometry
# ==============================================================================

# Each layout script sources this file first. The procedures read the
# script's own cell, pitch, bus_w, riser_w, spine_w and size values.

# ------------------------------------------------------------------------------
# MOS generator rules
# ------------------------------------------------------------------------------

set gate_to_diffcont 0.145  ;# gate edge to diffusion contact centre
set contact_size     0.17   ;# licon
set diff_surround    0.06   ;# diffusion around licon
set poly_surround    0.08   ;# poly around licon
set diff_tap_space   0.28   ;# diffusion to guard ring tap
set diff_gate_space  0.20   ;# gate poly to guard ring tap
set poly_spacing     0.21   ;# between the rows of a device with m above 1
set well_surround    0.18   ;# n-well around the n-tap ring
set implant_surround 0.125  ;# p-implant around the p-tap ring
set mcon_side        0.03   ;# metal1 beside an mcon row
set mcon_end         0.06   ;# metal1 past the end of an mcon row
set via1_pad         0.32   ;# metal1 and metal2 around via1
set m1_half          [expr {$contact_size / 2 + $mcon_side}]
array set gate_to_polycont {
    nfet 0.275
    pfet 0.32
}

# ------------------------------------------------------------------------------
# MIM generator rules
# ------------------------------------------------------------------------------

set bot_surround 0.2    ;# metal3 bottom plate around the top plate
set cap_spacing  1.2    ;# between rows of plates
set cap_surround 0.2    ;# top plate around its contact
set top_surround 0.005  ;# metal4 around the top-plate contact
set end_spacing  1.2    ;# bottom plate to its contact strip
set end_surround 0.1    ;# metal3 around the strip's via3
set via_size     0.32   ;# via3
set via_surround 0.08   ;# metal4 around the strip's via3

# ------------------------------------------------------------------------------
# Shapes and vias
# ------------------------------------------------------------------------------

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
    square metal1 $x $y $::via1_pad
    square metal2 $x $y $::via1_pad
    square via1   $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2   $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.42
    square metal4 $x $y 0.42
    square via3   $x $y 0.32
}

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

proc dim {name key} {
    return [dict get $::size($name) $key]
}

proc kind {name} {
    return [expr {[string match *pfet* [dim $name generator]] ? "pfet" : "nfet"}]
}

# Offsets from the device's centre, as the generator draws them
proc finger_pitch {name} {
    return [expr {[dim $name l] + 2 * $::gate_to_diffcont}]
}

proc strip_x {name j} {
    return [expr {($j - [dim $name nf] / 2.0) * [finger_pitch $name]}]
}

proc gate_x {name k} {
    return [expr {($k - ([dim $name nf] - 1) / 2.0) * [finger_pitch $name]}]
}

# Poly contact centre, from the centre of its row
proc poly_y {name} {
    return [expr {[dim $name w] / 2.0 + $::gate_to_polycont([kind $name])}]
}

# Via1 on a poly contact, its inner edge flush with the contact's metal1
proc pad_y {name} {
    return [expr {[poly_y $name] + $::via1_pad / 2 - $::m1_half}]
}

proc row_h {name} {
    return [expr {2 * ([poly_y $name] + $::contact_size / 2 + $::poly_surround)}]
}

proc row_y {name row} {
    return [expr {($row - ([dim $name m] - 1) / 2.0) * ([row_h $name] + $::poly_spacing)}]
}

# Centre line of the guard ring's side
proc ring_x {name} {
    set gap [expr {$::contact_size + 2 * $::diff_surround + $::diff_tap_space}]
    return [expr {[dim $name nf] * [finger_pitch $name] / 2 + $gap}]
}

# Outer edge of the guard ring's tap, or of its n-well
proc ring_h {name} {
    set m    [dim $name m]
    set core [expr {$m * [row_h $name] + ($m - 1) * $::poly_spacing}]
    set edge [expr {$core / 2 + $::diff_gate_space + $::diff_surround + $::contact_size}]
    if {[kind $name] eq "pfet"} {
        set edge [expr {$edge + $::well_surround}]
    }
    return $edge
}

# Half length of the metal1 on a poly contact
proc gate_reach {name} {
    return [expr {[dim $name l] / 2.0 - $::poly_surround + $::mcon_end}]
}

# Half width to the n-well or implant edge
proc half_w {name} {
    set over [expr {[kind $name] eq "pfet" ? $::well_surround : $::implant_surround}]
    return [expr {[ring_x $name] + $::contact_size / 2 + $over}]
}

# ------------------------------------------------------------------------------
# Placement and wiring
# ------------------------------------------------------------------------------

# The generators draw at the origin, so each device gets a cell of its own.
proc device {name generator x y params} {
    load ${::cell}_$name
    set values [sky130::${generator}_defaults]
    foreach {key value} $params {
        dict set values $key $value
    }
    sky130::${generator}_draw $values
    load $::cell
    box values 0 0 0 0
    getcell ${::cell}_$name child 0 0 parent [fmt $x]um [fmt $y]um
    set ::origin($name) [list $x $y]
}

proc mos {name x y} {
    set params [dict remove $::size($name) generator]
    device $name [dim $name generator] $x $y [concat $params {viagl 100 viagr 100}]
}

# Devices left to right from x0, a gap apart; returns the right edge
proc place {x0 y names} {
    set x $x0
    foreach name $names {
        set x [expr {$x + [half_w $name]}]
        mos $name $x $y
        set x [expr {$x + [half_w $name] + $::gap}]
    }
    return [expr {$x - $::gap}]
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

# Riser from the guard ring's side nearest strip j
proc ring_riser {name j bus} {
    set ring [expr {[strip_x $name $j] < 0 ? -[ring_x $name] : [ring_x $name]}]
    riser $name $ring 0 $bus
}

# Riser that first runs out on metal2 to dx2, where two strips at L = 0.15
# are too close for a riser each
proc jog {name dx dy dx2 bus} {
    lassign $::origin($name) x0 y0
    set x    [expr {$x0 + $dx2}]
    set y    [expr {$y0 + $dy}]
    set end  $::bus_y($bus)
    set half [expr {$::riser_w / 2}]
    via1 [expr {$x0 + $dx}] $y
    rect metal2 [expr {$x0 + $dx}] [expr {$y - $half}] $x [expr {$y + $half}]
    rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $end
    via2 $x $end
    lappend ::bus_x($bus) $x
}

# The generators put a gate pad at both ends, and at L = 0.15 the unused one
# is under metal1's minimum area, so it gets a via's worth of metal1.
proc pad {name dx dy} {
    lassign $::origin($name) x0 y0
    square metal1 [expr {$x0 + $dx}] [expr {$y0 + $dy}] 0.32
}

# Drain strip j of a single-finger device joined on metal1 to its gate
# contact on side 1 (top) or -1 (bottom)
proc diode {name j side} {
    set x [strip_x $name $j]
    set y [expr {$side * [poly_y $name]}]
    bridge $name [expr {$x - $::m1_half}] 0 [expr {$x + $::m1_half}] $y
    bridge $name [expr {$x - $::m1_half}] [expr {$y - $::m1_half}] 0 [expr {$y + $::m1_half}]
}

proc bridge {name x1 y1 x2 y2} {
    lassign $::origin($name) x0 y0
    rect metal1 [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
}

# Metal1 along the poly contacts of gates k1 to k2, centred at height y
proc gate_line {name y k1 k2} {
    set reach [gate_reach $name]
    bridge $name [expr {[gate_x $name $k1] - $reach}] [expr {$y - $::m1_half}] \
        [expr {[gate_x $name $k2] + $reach}] [expr {$y + $::m1_half}]
}

# Metal1 from strip j of a row out to the guard ring's side
proc tie {name j {y 0} {half 0.3}} {
    set x    [strip_x $name $j]
    set ring [expr {$x < 0 ? -[ring_x $name] : [ring_x $name]}]
    bridge $name $x [expr {$y - $half}] $ring [expr {$y + $half}]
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

# ------------------------------------------------------------------------------
# Buses, spines and ports
# ------------------------------------------------------------------------------

# One metal2 spine a net from x0 rightwards, each bus run on to its spine,
# and the ports labelled at their spines' lower ends in port order. A bus of
# a net with no spine spans only its own risers.
proc spines {x0 nets ports} {
    set k 0
    foreach net $nets {
        set spine_x($net) [expr {$x0 + $k * $::pitch}]
        incr k
    }

    set half [expr {$::bus_w / 2}]
    foreach bus [lsort [array names ::bus_x]] {
        set net  $::bus_net($bus)
        set y    $::bus_y($bus)
        set left [expr {[tcl::mathfunc::min {*}$::bus_x($bus)] - $half}]
        if {[info exists spine_x($net)]} {
            rect metal3 $left [expr {$y - $half}] [expr {$spine_x($net) + $half}] [expr {$y + $half}]
            via2 $spine_x($net) $y
            lappend spine_y($net) $y
        } else {
            set right [expr {[tcl::mathfunc::max {*}$::bus_x($bus)] + $half}]
            rect metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]
        }
    }

    set half [expr {$::spine_w / 2}]
    foreach net $nets {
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
}

# ------------------------------------------------------------------------------
# One row of MIM units
# ------------------------------------------------------------------------------

# Plate pitch, plate centre to its bottom-plate strip, the ends of the
# top-plate contact and of the strip, and the bars beyond them, for units of
# side um with the contact at cover percent
proc mim_row {side cover} {
    foreach name {cap_side cap_cover cap_skew contact_x cap_pitch plate_end strip_end
                  contact_w strip_w bar_gap bar_w bar_in bar_out} {
        upvar #0 $name $name
    }
    global bot_surround end_spacing via_size end_surround cap_surround top_surround via_surround
    set cap_side  $side
    set cap_cover $cover
    set cap_skew  [expr {$end_spacing + $via_size / 2 + $end_surround}]
    set contact_x [expr {$cap_side / 2.0 + $bot_surround + $end_spacing}]
    set cap_pitch [expr {$contact_x + $cap_side / 2.0 + $bot_surround + $cap_skew}]
    set plate_end [expr {$cap_side / 2.0 - $cap_surround + $top_surround}]
    set strip_end [expr {$cap_side / 2.0 + $bot_surround - $end_surround + $via_surround / 2}]
    set contact_w [expr {($cap_side - 2 * $cap_surround) * $cap_cover / 100.0 + 2 * $top_surround}]
    set strip_w   [expr {$via_size + 2 * $via_surround}]
    set bar_gap   0.8
    set bar_w     1.0
    set bar_in    [expr {$strip_end + $bar_gap}]
    set bar_out   [expr {$bar_in + $bar_w}]
}

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

# Rows of name, generator, w, l, nf and m into the size array
proc device_sizes {table} {
    foreach {name generator w l nf m} $table {
        set ::size($name) [dict create generator $generator w $w l $l nf $nf m $m]
    }
}
