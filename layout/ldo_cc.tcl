# ==============================================================================
# ldo_cc.tcl  Miller capacitor, 5 x 2 MIM units
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

set cell     ldo_cc
set columns  5
set rows     2
set side     20
set coverage 5

set bar_gap 0.8
set bar_w   1.0

proc frame {x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
}

# ------------------------------------------------------------------------------
# Unit geometry
# ------------------------------------------------------------------------------

# Plate centre to its bottom-plate strip, and plate to plate
set contact_x [expr {$side / 2.0 + $bot_surround + $end_spacing}]
set pitch     [expr {$side + 2 * $bot_surround + 2 * $end_spacing + $via_size / 2 + $end_surround}]
set row_pitch [expr {$side + 2 * $bot_surround + $cap_spacing}]

# The generator centres the array on its bounding box, which the strips widen
# on the right.
set skew     [expr {$end_spacing + $via_size / 2 + $end_surround}]
set centre_x [expr {-$skew / 2}]

# The generator's links join each column to half a row pitch past the outer
# plates; the contacts of reduced coverage are narrow strips down each plate.
set strip_end [expr {$rows * $row_pitch / 2}]
set plate_end [expr {$strip_end - $row_pitch / 2 + $side / 2.0 - $cap_surround + $top_surround}]
set contact_w [expr {($side - 2 * $cap_surround) * $coverage / 100.0 + 2 * $top_surround}]
set strip_w   [expr {$via_size + 2 * $via_surround}]

load $cell

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------

# Magic's extraction counts every metal4 over a top plate as coupling to the
# bottom plate, which the plate shields in silicon. The contacts are therefore
# drawn at 5% coverage, and no other metal4 crosses a plate.
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w    $side
dict set params l    $side
dict set params nx   $columns
dict set params ny   $rows
dict set params ccov $coverage
sky130::sky130_fd_pr__cap_mim_m3_1_draw $params

# ------------------------------------------------------------------------------
# Combs
# ------------------------------------------------------------------------------

# Top-plate contacts run on to a metal4 bar above the array and the strips to
# one below, so the two combs never cross.
set bar_in  [expr {$strip_end + $bar_gap}]
set bar_out [expr {$bar_in + $bar_w}]
set hb      [expr {$bar_w / 2}]
set hc      [expr {$contact_w / 2}]
set hs      [expr {$strip_w / 2}]
set first   [expr {$centre_x - ($columns - 1) / 2.0 * $pitch}]
set last    [expr {$first + ($columns - 1) * $pitch + $contact_x}]

for {set column 0} {$column < $columns} {incr column} {
    set plate [expr {$first + $column * $pitch}]
    set strip [expr {$plate + $contact_x}]
    rect metal4 [expr {$plate - $hc}] $plate_end [expr {$plate + $hc}] $bar_in
    rect metal4 [expr {$strip - $hs}] -$bar_in [expr {$strip + $hs}] -$strip_end
}
rect metal4 [expr {$first - $hb}] $bar_in [expr {$last + $hb}] $bar_out
rect metal4 [expr {$first - $hb}] -$bar_out [expr {$last + $hb}] -$bar_in

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

frame [expr {$first - $hb}] $bar_in [expr {$first + 2}] $bar_out
label top c metal4
port make 1

frame [expr {$first - $hb}] -$bar_out [expr {$first + 2}] -$bar_in
label bot c metal4
port make 2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $cell
quit -noprompt
