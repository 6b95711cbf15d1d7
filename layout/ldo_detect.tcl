# ==============================================================================
# ldo_detect.tcl  overshoot detector from kit devices
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

set cell ldo_detect

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# pair is the row of ma and mb with a dummy at each end, in fingers of 1 um.
#
# name    generator                       w     l     nf  m
set devices {
    pair    sky130_fd_pr__nfet_01v8_lvt     1     2     8   1
    mt      sky130_fd_pr__nfet_01v8         0.42  8     1   1
    mh1     sky130_fd_pr__nfet_01v8         2     2     1   1
    mg      sky130_fd_pr__nfet_01v8         2     2     1   1
    mj      sky130_fd_pr__nfet_01v8         2     2     1   1
    ml      sky130_fd_pr__nfet_01v8         4     2     1   1
    mz      sky130_fd_pr__nfet_01v8_lvt     0.42  0.15  1   1
    mcl     sky130_fd_pr__nfet_01v8_lvt     4.2   0.15  1   1
    mk      sky130_fd_pr__pfet_01v8         0.84  2     1   1
    mf      sky130_fd_pr__pfet_01v8         0.84  2     1   1
    me      sky130_fd_pr__pfet_01v8         2     2     1   1
    mc      sky130_fd_pr__pfet_01v8         2     2     1   1
    md1     sky130_fd_pr__pfet_01v8         0.84  2     1   1
    mi      sky130_fd_pr__pfet_01v8         0.84  2     1   1
}
device_sizes $devices

# Risers and spines on metal2 run vertically, buses on metal3 horizontally.
set pitch   1.0
set bus_w   0.5
set riser_w 0.3
set spine_w 0.4
set margin  1.2
set gap     1.5

load $cell

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Rows from the bottom: the pair with its tail, the nfet mirrors with the
# clamp, and the pfet diodes with their copies. The pair row sends every
# riser down; a single-finger device sends its drain one way and its gate
# the other, because at L = 0.15 the two vias are too close side by side.
set pair_row   {pair mt}
set nfet_row   {mh1 mg mj ml mz mcl}
set pfet_row   {mk mf me mc md1 mi}

foreach row {pair_row nfet_row pfet_row} {
    set half($row) 0
    foreach name [set $row] {
        set half($row) [expr {max($half($row), [ring_h $name])}]
    }
}

set top [channel 0.0 {
    low_vss vss  low_vbn vbn  low_tail tail  low_vfb vfb  low_vref vref
    low_na na  low_nb nb
}]
set pair_y [expr {$top + $margin + $half(pair_row)}]
set top [channel [expr {$pair_y + $half(pair_row) + $margin}] {
    mid_vss vss  mid_ngb ngb  mid_nga nga  mid_z z
}]
set nfet_y [expr {$top + $margin + $half(nfet_row)}]
set top [channel [expr {$nfet_y + $half(nfet_row) + $margin}] {
    up_dsense dsense  up_z z
}]
set top [channel [expr {$top + $pitch}] {
    high_vin vin  high_ngb ngb  high_dsense dsense  high_nga nga  high_z z
}]
set pfet_y [expr {$top + $margin + $half(pfet_row)}]
channel [expr {$pfet_y + $half(pfet_row) + $margin}] {
    top_na na  top_nb nb
}

set ports  {vin vss vbn vfb vref dsense}
set spines [concat $ports {na nb ngb nga z}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set ends {}
foreach row {pair_row nfet_row pfet_row} y [list $pair_y $nfet_y $pfet_y] {
    lappend ends [place 0.0 $y [set $row]]
}

# ------------------------------------------------------------------------------
# Pair and tail
# ------------------------------------------------------------------------------

# D B B A A B B D (A ma, B mb), a common centroid along the row, each pair
# of fingers round its shared drain. The end dummies sit wholly on tail, so
# LVS drops them.
set j 0
foreach net {tail tail nb tail na tail nb tail tail} {
    riser pair [strip_x pair $j] 0 low_$net
    incr j
}
set k 0
foreach net {tail vref vref vfb vfb vref vref tail} {
    riser pair [gate_x pair $k] -[pad_y pair] low_$net
    incr k
}
ring_riser pair 8 low_vss

riser mt [strip_x mt 0] 0 low_tail
riser mt 0 -[pad_y mt] low_vbn
tie mt 1 0 0.2
ring_riser mt 1 low_vss

# ------------------------------------------------------------------------------
# Mirrors and clamp
# ------------------------------------------------------------------------------

# Sources are tied to the ring on the right. Drains rise and gates fall; a
# diode joins its drain to its top gate contact instead.
#
# device  drain   gate
foreach {name drain gate} {
    mh1   dsense  ngb
    mg    -       ngb
    mj    -       nga
    ml    z       nga
    mz    -       z
    mcl   dsense  z
} {
    if {$drain eq "-"} {
        diode $name 0 1
    } else {
        riser $name [strip_x $name 0] 0 up_$drain
    }
    riser $name 0 -[pad_y $name] mid_$gate
    tie $name 1 0 [expr {min(0.3, [dim $name w] / 2.0 - 0.01)}]
    ring_riser $name 1 mid_vss
}
pad mcl 0 [pad_y mcl]

# ------------------------------------------------------------------------------
# Diodes and copies
# ------------------------------------------------------------------------------

# Mirror of the rows below: drains fall, gates rise.
#
# device  drain   gate
foreach {name drain gate} {
    mk    z       nb
    mf    ngb     nb
    me    -       nb
    mc    -       na
    md1   dsense  na
    mi    nga     na
} {
    if {$drain eq "-"} {
        diode $name 0 -1
    } else {
        riser $name [strip_x $name 0] 0 high_$drain
    }
    riser $name 0 [pad_y $name] top_$gate
    tie $name 1 0 [expr {min(0.3, [dim $name w] / 2.0 - 0.01)}]
    ring_riser $name 1 high_vin
}

# ------------------------------------------------------------------------------
# Buses, spines and ports
# ------------------------------------------------------------------------------

set spine_x0 [expr {[tcl::mathfunc::max {*}$ends] + $margin + $pitch}]
spines $spine_x0 $spines $ports

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $cell
quit -noprompt
