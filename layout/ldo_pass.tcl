# ==============================================================================
# ldo_pass.tcl  pass device array with its replica inside
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

set cell ldo_pass

# Finger pitch and ring offset as the kit's generator draws 5 um by 0.4 um
# fingers; the strips stop 2.5 um and the top pads start 2.705 um from the
# middle of the row.
set pitch    0.69
set ring_gap 0.57
set riser_w  0.3

# The n-tap rings' centre lines lie 3.33 um above and below the middle, and
# the n-well reaches 0.265 um past them.
set ring_y    3.33
set well_over 0.265

# p-tap ring outside the n-well
set tap_space 0.13   ;# p-tap to n-well (diff/tap.11)
set tap_w     0.17   ;# tap and licon width
set tap_inset 0.3    ;# contacts stop short of the corners
set m1_w      0.23   ;# metal1 over an mcon row

# Straps on metal3, 2 um wide for the 100 uA load; each finger's riser
# carries under 10 uA of it.
set vin_y    5.0
set vout_y  -5.0
set sense_y -7.5
set strap_w  2.0
set sense_w  1.0

# Riser from a strip at height y to a strap
proc strap_riser {x y strap} {
    set top $::strap_y($strap)
    via1 $x $y
    rect metal2 [expr {$x - $::riser_w / 2}] $y [expr {$x + $::riser_w / 2}] $top
    via2 $x $top
    lappend ::strap_x($strap) $x
}

# Ring half width, centre to centre, for nf fingers
proc half_width {nf} {
    return [expr {$nf * $::pitch / 2 + $::ring_gap}]
}

load $cell

array set strap_y [list vin $vin_y vout $vout_y isense $sense_y]

# ------------------------------------------------------------------------------
# Finger array
# ------------------------------------------------------------------------------

# Three blocks in one row, 18 pass fingers, the 3 replica fingers, then 17
# pass fingers. Their rings abut, so the inner ring sides are n-well ties
# between the blocks; only the outer sides carry metal1, so that the gate
# line can cross the inner ones.
#
# block    nf  left  right  strips from the left
set blocks {
    left   18  100   0      {vin vout}
    replica 3    0   0      {vin isense}
    right  17    0   100    {vin vout}
}

set centre(left)    [expr {-[half_width 18] - [half_width 3]}]
set centre(replica) 0
set centre(right)   [expr {[half_width 3] + [half_width 17]}]

foreach {name nf left right nets} $blocks {
    set x $centre($name)
    load ${cell}_$name
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set params w     5
    dict set params l     0.4
    dict set params nf    $nf
    dict set params viagl $left
    dict set params viagr $right
    sky130::sky130_fd_pr__pfet_01v8_draw $params
    load $cell
    box values 0 0 0 0
    getcell ${cell}_$name child 0 0 parent [fmt $x]um 0um

    # Sources rise to vin, drains fall to vout or isense, in turn along the row
    for {set j 0} {$j <= $nf} {incr j} {
        set strip [expr {$x + ($j - $nf / 2.0) * $pitch}]
        set net [lindex $nets [expr {$j % 2}]]
        if {$net eq "vin"} {
            strap_riser $strip 1.5 vin
        } else {
            strap_riser $strip -1.5 $net
        }
    }
    set ring($name) [list [expr {$x - [half_width $nf]}] [expr {$x + [half_width $nf]}]]
}

# ------------------------------------------------------------------------------
# Gate lines and well ties
# ------------------------------------------------------------------------------

set gate_left  [expr {[lindex $ring(left) 0] + $ring_gap + 0.165}]
set gate_right [expr {[lindex $ring(right) 1] - $ring_gap - 0.165}]
foreach {low high} {2.705 2.935 -2.935 -2.705} {
    rect metal1 $gate_left $low $gate_right $high
}

strap_riser [lindex $ring(left) 0]  2.8 vin
strap_riser [lindex $ring(right) 1] 2.8 vin

# ------------------------------------------------------------------------------
# Substrate tie
# ------------------------------------------------------------------------------

# The kit's substrate guard ring draws the tap, its contacts and local
# interconnect on the centre lines given; metal1 over mcon rows carries vss.
set edge  [expr {$well_over + $tap_space + $tap_w / 2}]
set sub_x [list [expr {[lindex $ring(left) 0] - $edge}] [expr {[lindex $ring(right) 1] + $edge}]]
set sub_y [expr {$ring_y + $edge}]
lassign $sub_x sub_left sub_right

box values [fmt $sub_left]um [fmt -$sub_y]um [fmt $sub_right]um [fmt $sub_y]um
sky130::subconn_guard_draw

set hw [expr {$tap_w / 2}]
set hm [expr {$m1_w / 2}]
foreach y [list -$sub_y $sub_y] {
    rect mcon [expr {$sub_left + $tap_inset}] [expr {$y - $hw}] [expr {$sub_right - $tap_inset}] [expr {$y + $hw}]
    rect metal1 [expr {$sub_left - $hm}] [expr {$y - $hm}] [expr {$sub_right + $hm}] [expr {$y + $hm}]
}
foreach x $sub_x {
    rect mcon [expr {$x - $hw}] [expr {$tap_inset - $sub_y}] [expr {$x + $hw}] [expr {$sub_y - $tap_inset}]
    rect metal1 [expr {$x - $hm}] [expr {-$sub_y - $hm}] [expr {$x + $hm}] [expr {$sub_y + $hm}]
}

# ------------------------------------------------------------------------------
# Straps and ports
# ------------------------------------------------------------------------------

set port 1
foreach {net width} [list vin $strap_w vout $strap_w isense $sense_w] {
    set y    $strap_y($net)
    set low  [expr {[tcl::mathfunc::min {*}$strap_x($net)] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$strap_x($net)] + 0.5}]
    rect metal3 $low [expr {$y - $width / 2}] $high [expr {$y + $width / 2}]
    set strap_end($net) [list $low $y]
}

foreach {net layer} {vin metal3 vss metal1 gate metal1 vout metal3 isense metal3} {
    if {$net eq "vss"} {
        box values [fmt [expr {$sub_left - $hm}]]um -0.25um [fmt [expr {$sub_left + $hm}]]um 0.25um
    } elseif {$net eq "gate"} {
        box values [fmt $gate_left]um 2.705um [fmt [expr {$gate_left + 0.5}]]um 2.935um
    } else {
        lassign $strap_end($net) low y
        box values [fmt $low]um [fmt [expr {$y - 0.25}]]um [fmt [expr {$low + 0.5}]]um [fmt [expr {$y + 0.25}]]um
    }
    label $net c $layer
    port make $port
    incr port
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $cell
quit -noprompt
