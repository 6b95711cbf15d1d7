# ==============================================================================
# ldo_discharge.tcl  output sink and its Miller capacitor
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

set cell ldo_discharge

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# name    generator                   w     l     nf  m
set devices {
    mpd     sky130_fd_pr__nfet_01v8     4     0.5   1   1
    mod     sky130_fd_pr__nfet_01v8     0.42  0.15  1   1
}
device_sizes $devices

# Risers and spines on metal2 run vertically, buses on metal3 horizontally.
set pitch   1.0
set bus_w   0.5
set riser_w 0.3
set spine_w 0.4
set margin  1.2
set gap     1.5

# Capacitor units cm1 to cm3
set cap_units 3
mim_row 20 5

load $cell

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Rows from the bottom: the capacitor units and the two nfets, with a
# channel on either side of the nfets. Gates fall and drains rise.
set nfet_row {mpd mod}

set half 0
foreach name $nfet_row {
    set half [expr {max($half, [ring_h $name])}]
}

set top [channel 0.0 {
    low_vout vout  low_dsense dsense  low_vss vss  low_onb onb
}]
set nfet_y [expr {$top + $margin + $half}]
channel [expr {$nfet_y + $half + $margin}] {
    mid_vout vout  mid_dsense dsense
}

# The array's left edge at x = 0, its top bar a margin under the lowest bus
set first [expr {$cap_side / 2.0 + $bot_surround}]
set cap_x [expr {$first + $cap_skew / 2 + ($cap_units - 1) / 2.0 * $cap_pitch}]
set cap_y [expr {-$margin - $bar_out}]

set ports  {vss onb vout dsense}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set nfet_end [place 0.0 $nfet_y $nfet_row]

device caps sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y \
    [list w $cap_side l $cap_side nx $cap_units ny 1 ccov $cap_cover]

# ------------------------------------------------------------------------------
# Sink and its off switch
# ------------------------------------------------------------------------------

# Sources are tied to the ring on the right. At L = 0.15 the top gate
# contact is left unused, so it gets a pad.
#
# device  drain   gate
foreach {name drain gate} {
    mpd   vout    dsense
    mod   dsense  onb
} {
    riser $name [strip_x $name 0] 0 mid_$drain
    if {[dim $name l] < 0.2} {
        pad $name 0 [pad_y $name]
    }
    riser $name 0 -[pad_y $name] low_$gate
    tie $name 1 0 [expr {min(0.3, [dim $name w] / 2.0 - 0.01)}]
    ring_riser $name 1 low_vss
}

# ------------------------------------------------------------------------------
# Capacitor units
# ------------------------------------------------------------------------------

# Top-plate contacts run up to a bar above the units and bottom-plate strips
# down to one below them. Magic's extraction counts every metal4 over a top
# plate as coupling to the bottom plate, so the contacts are drawn at 5%
# coverage. The first plate's contact goes on up to dsense, and the bottom
# bar runs round the west end of the units up to vout.
set first [expr {$cap_x - $cap_skew / 2 - ($cap_units - 1) / 2.0 * $cap_pitch}]
set hb    [expr {$bar_w / 2}]
set hc    [expr {$contact_w / 2}]
set hs    [expr {$strip_w / 2}]
for {set unit 0} {$unit < $cap_units} {incr unit} {
    set x [expr {$first + $unit * $cap_pitch}]
    rect metal4 [expr {$x - $hc}] [expr {$cap_y + $plate_end}] [expr {$x + $hc}] [expr {$cap_y + $bar_in}]
    set plate($unit) $x
    set x [expr {$x + $contact_x}]
    rect metal4 [expr {$x - $hs}] [expr {$cap_y - $bar_in}] [expr {$x + $hs}] [expr {$cap_y - $strip_end}]
    set strip($unit) $x
}
set last [expr {$cap_units - 1}]
rect metal4 [expr {$plate(0) - $hb}] [expr {$cap_y + $bar_in}] [expr {$plate($last) + $hb}] [expr {$cap_y + $bar_out}]
rect metal4 [expr {$strip(0) - $hb}] [expr {$cap_y - $bar_out}] [expr {$strip($last) + $hb}] [expr {$cap_y - $bar_in}]

set x $plate(0)
rect metal4 [expr {$x - $hb}] [expr {$cap_y + $bar_out}] [expr {$x + $hb}] $bus_y(low_dsense)
via3 $x $bus_y(low_dsense)
lappend bus_x(low_dsense) $x

set x [expr {-$margin - $hb}]
rect metal4 [expr {$x - $hb}] [expr {$cap_y - $bar_out}] $strip(0) [expr {$cap_y - $bar_in}]
rect metal4 [expr {$x - $hb}] [expr {$cap_y - $bar_out}] [expr {$x + $hb}] $bus_y(low_vout)
via3 $x $bus_y(low_vout)
lappend bus_x(low_vout) $x

# ------------------------------------------------------------------------------
# Buses, spines and ports
# ------------------------------------------------------------------------------

set spine_x0 [expr {$nfet_end + $margin + $pitch}]
spines $spine_x0 $ports $ports

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $cell
quit -noprompt
