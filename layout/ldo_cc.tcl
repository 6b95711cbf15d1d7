# ==============================================================================
# ldo_cc.tcl  Miller capacitor, 5 x 2 MIM units
# ==============================================================================

set cell    ldo_cc
set columns 5
set rows    2

# Unit placement as the kit's generator draws a 20 um array: columns 23.06 um
# apart, the bottom-plate contact strip 11.4 um right of each plate centre, and
# both strips of every column ending 21.6 um above and below the middle.
set pitch     23.06
set centre_x  -0.73
set contact_x 11.4
set strip_end 21.6
set bar_gap   0.8
set bar_w     1.0
set neck_w    1.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

load $cell

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------

# The generator joins the top plates and the bottom-plate strips of each column.
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w  20
dict set params l  20
dict set params nx $columns
dict set params ny $rows
sky130::sky130_fd_pr__cap_mim_m3_1_draw $params

# ------------------------------------------------------------------------------
# Combs
# ------------------------------------------------------------------------------

# Top plates reach a metal4 bar above the array, bottom plates one below, so
# the two combs never cross.
set bar_in  [expr {$strip_end + $bar_gap}]
set bar_out [expr {$bar_in + $bar_w}]
set hn      [expr {$neck_w / 2}]
set first   [expr {$centre_x - ($columns - 1) / 2.0 * $pitch}]
set last    [expr {$first + ($columns - 1) * $pitch + $contact_x}]

for {set column 0} {$column < $columns} {incr column} {
    set plate [expr {$first + $column * $pitch}]
    set strip [expr {$plate + $contact_x}]
    rect metal4 [expr {$plate - $hn}] [expr {$strip_end - 1}] [expr {$plate + $hn}] $bar_in
    rect metal4 [expr {$strip - $hn}] -$bar_in [expr {$strip + $hn}] [expr {1 - $strip_end}]
}
rect metal4 [expr {$first - $hn}] $bar_in [expr {$last + $hn}] $bar_out
rect metal4 [expr {$first - $hn}] -$bar_out [expr {$last + $hn}] -$bar_in

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

box values [expr {$first - $hn}]um ${bar_in}um [expr {$first + 2}]um ${bar_out}um
label top c metal4
port make 1

box values [expr {$first - $hn}]um -${bar_out}um [expr {$first + 2}]um -${bar_in}um
label bot c metal4
port make 2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $cell
quit -noprompt
