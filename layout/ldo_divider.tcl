# ==============================================================================
# ldo_divider.tcl  feedback divider row, interleaved 5 + 9 units
# ==============================================================================

set cell     ldo_divider

# Row geometry as the kit's generator draws sixteen 34.86 um units
set pitch    3.33
set pad_y    18.43
set ring_x   26.965
set ring_y   20.075
set track_w  0.5
set track_dy 0.8

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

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
