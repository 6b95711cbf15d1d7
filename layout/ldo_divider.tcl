# ==============================================================================
# ldo_divider.tcl  feedback divider row and its lead capacitor
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

set cell     ldo_divider

# Row geometry as the kit's generator draws sixteen 34.86 um units
set pitch    3.33
set pad_y    18.43
set ring_x   26.965
set ring_y   20.075
set track_w  0.5
set track_dy 0.8

proc slot_x {slot} {
    return [expr {($slot - 7.5) * $::pitch}]
}

# Track k above (top) or below (bottom) the guard ring
proc track_y {side k} {
    set y [expr {$::ring_y + 0.5 + $k * $::track_dy}]
    return [expr {$side eq "top" ? $y : -$y}]
}

load $cell

# ------------------------------------------------------------------------------
# Sixteen units and their guard ring
# ------------------------------------------------------------------------------

# One row of the kit's device, slots 0 to 15 from the left. The ring is the
# substrate tie and carries vss on metal1 down both sides.
set params [sky130::sky130_fd_pr__res_xhigh_po_2p85_defaults]
dict set params l     34.86
dict set params nx    16
dict set params viagl 100
dict set params viagr 100
sky130::sky130_fd_pr__res_xhigh_po_2p85_draw $params

# ------------------------------------------------------------------------------
# String wiring
# ------------------------------------------------------------------------------

# Upper units r1 to r5 sit in slots 2 5 8 10 13 and the lower units r6 to r14
# in 14 12 11 9 7 6 4 3 1, so both strings are centred on the row to within a
# tenth of a pitch. An odd five cannot be exactly symmetric, so r3 takes slot 8.
# Each string runs as a serpentine, alternating top and bottom ends.
#
# net   side    track  slots
set wires {
    vout  top     3    {2}
    n1    bottom  2    {2 5}
    n2    top     1    {5 8}
    n3    bottom  2    {8 10}
    n4    top     2    {10 13}
    vfb   bottom  1    {13 14}
    m1    top     1    {12 14}
    m2    bottom  1    {11 12}
    m3    top     1    {9 11}
    m4    bottom  1    {7 9}
    m5    top     2    {6 7}
    m6    bottom  1    {4 6}
    m7    top     1    {3 4}
    m8    bottom  1    {1 3}
}

set hw [expr {$track_w / 2}]
foreach {net side track slots} $wires {
    set y    [track_y $side $track]
    set pad  [expr {$side eq "top" ? $pad_y : -$pad_y}]
    foreach slot $slots {
        set x [slot_x $slot]
        rect metal1 [expr {$x - $hw}] [expr {min($pad, $y)}] [expr {$x + $hw}] [expr {max($pad, $y)}]
        rect via1   [expr {$x - $hw}] [expr {$y - $hw}] [expr {$x + $hw}] [expr {$y + $hw}]
    }
    set left  [expr {[slot_x [lindex $slots 0]] - $hw}]
    set right [expr {[slot_x [lindex $slots end]] + $hw}]
    rect metal2 $left [expr {$y - $hw}] $right [expr {$y + $hw}]
    set ends($net) [list $left $right $y]
}

# ------------------------------------------------------------------------------
# Dummies and the foot of the lower string on the ring
# ------------------------------------------------------------------------------

# Pads span 2.81 um across their slot and 2.04 um in height.
set pad_lo [expr {$pad_y - 1.02}]
set pad_hi [expr {$pad_y + 1.02}]
rect metal1 -$ring_x  $pad_lo [expr {[slot_x 1] + 1.4}] $pad_hi
rect metal1 -$ring_x -$pad_hi [expr {[slot_x 0] + 1.4}] -$pad_lo
rect metal1 [expr {[slot_x 15] - 1.4}]  $pad_lo $ring_x  $pad_hi
rect metal1 [expr {[slot_x 15] - 1.4}] -$pad_hi $ring_x -$pad_lo

# ------------------------------------------------------------------------------
# Lead capacitor
# ------------------------------------------------------------------------------

set columns  4
set rows     3
set side     20
set coverage 5
set bar_gap  0.8
set bar_w    1.0

# Unit geometry as in ldo_cc, from the array's centre
set contact_x [expr {$side / 2.0 + $bot_surround + $end_spacing}]
set cap_pitch [expr {$side + 2 * $bot_surround + 2 * $end_spacing + $via_size / 2 + $end_surround}]
set row_pitch [expr {$side + 2 * $bot_surround + $cap_spacing}]
set skew      [expr {$end_spacing + $via_size / 2 + $end_surround}]
set first     [expr {-$skew / 2 - ($columns - 1) / 2.0 * $cap_pitch}]
set last      [expr {$first + ($columns - 1) * $cap_pitch + $contact_x}]
set reach     [expr {$last + $via_size / 2 + $end_surround}]
set strip_end [expr {$rows * $row_pitch / 2}]
set plate_end [expr {$strip_end - $row_pitch / 2 + $side / 2.0 - $cap_surround + $top_surround}]
set contact_w [expr {($side - 2 * $cap_surround) * $coverage / 100.0 + 2 * $top_surround}]
set strip_w   [expr {$via_size + 2 * $via_surround}]
set bar_in    [expr {$strip_end + $bar_gap}]
set bar_out   [expr {$bar_in + $bar_w}]

# The array lies over the string, its vfb edge on the ring's centre line so
# that the macro's via onto the vfb port clears the plates, and its lower
# bar on the vfb track. It reaches past the vout end of the row.
set vfb_y [track_y bottom 1]
set vout_y [track_y top 3]
set cap_x [expr {$ring_x - $reach}]
set cap_y [expr {$vfb_y + $bar_in + $bar_w / 2}]

# Metal4 over a top plate extracts as coupling to its bottom plate, so the
# contacts are drawn at 5% coverage and no other metal4 crosses a plate.
device lead sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y \
    [list w $side l $side nx $columns ny $rows ccov $coverage]

# Top plates comb down to the vfb bar, bottom-plate strips up to the vout bar
set hc [expr {$contact_w / 2}]
set hs [expr {$strip_w / 2}]
set hb [expr {$bar_w / 2}]
for {set column 0} {$column < $columns} {incr column} {
    set plate [expr {$cap_x + $first + $column * $cap_pitch}]
    set strip [expr {$plate + $contact_x}]
    rect metal4 [expr {$plate - $hc}] [expr {$cap_y - $bar_in}] [expr {$plate + $hc}] [expr {$cap_y - $plate_end}]
    rect metal4 [expr {$strip - $hs}] [expr {$cap_y + $strip_end}] [expr {$strip + $hs}] [expr {$cap_y + $bar_in}]
    set strips($column) $strip
}
set bar_x1 [expr {$cap_x + $first - $hb}]
set bar_x2 [expr {$cap_x + $last + $hb}]
rect metal4 $bar_x1 [expr {$cap_y - $bar_out}] $bar_x2 [expr {$cap_y - $bar_in}]
rect metal4 $bar_x1 [expr {$cap_y + $bar_in}] $bar_x2 [expr {$cap_y + $bar_out}]

# vfb bar down onto the vfb track. The vout track falls in the gap between
# two rows of plates, so it steps up onto the strip of the row above.
set x [expr {$bar_x2 - 1.5}]
via2 $x $vfb_y
via3 $x $vfb_y
square metal3 $x $vfb_y 0.5
set step_y [expr {$cap_y + $row_pitch / 2 + $bar_gap + 0.6}]
rect metal2 [expr {$strips(1) - $hw}] $vout_y [expr {$strips(1) + $hw}] $step_y
via2 $strips(1) $step_y

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# vout leaves on the left and vfb on the right, past the ring.
set outer [expr {$ring_x + 1.5}]
lassign $ends(vout) left right y
rect metal2 -$outer [expr {$y - $hw}] $right [expr {$y + $hw}]
box values -${outer}um [expr {$y - $hw}]um [expr {-$outer + 1.0}]um [expr {$y + $hw}]um
label vout c metal2
port make 1

lassign $ends(vfb) left right y
rect metal2 $left [expr {$y - $hw}] $outer [expr {$y + $hw}]
box values [expr {$outer - 1.0}]um [expr {$y - $hw}]um ${outer}um [expr {$y + $hw}]um
label vfb c metal2
port make 2

box values -[expr {$ring_x + 0.05}]um -1um -[expr {$ring_x - 0.05}]um 1um
label vss c metal1
port make 3

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $cell
quit -noprompt
