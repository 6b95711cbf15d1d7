# ==============================================================================
# ldo_ota.tcl  error amplifier and replica kick from kit devices
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

set cell ldo_ota

# Risers and spines on metal2 run vertically, buses on metal3 horizontally.
set pitch   1.0
set bus_w   0.5
set riser_w 0.3
set spine_w 0.4
set margin  1.2

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

# name    generator                    w     l   nf  m
set devices {
    mirror  sky130_fd_pr__pfet_01v8      2     8   12  2
    pair    sky130_fd_pr__nfet_01v8_lvt  1.25  8   6   2
    m6      sky130_fd_pr__pfet_01v8      2     16  1   1
    md      sky130_fd_pr__nfet_01v8_lvt  0.42  8   1   1
    mcl     sky130_fd_pr__nfet_01v8_lvt  0.42  2   1   1
    m5      sky130_fd_pr__nfet_01v8      3.6   8   1   1
    kick    sky130_fd_pr__nfet_01v8_lvt  2     8   5   1
}
foreach {name generator w l nf m} $devices {
    set size($name) [dict create generator $generator w $w l $l nf $nf m $m]
}

# Kick capacitor units
mim_row 20 5

load $cell

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Rows from the bottom: the tail row with the kick capacitors, the pair row
# with the kick devices beside the pair, and the mirror. Half heights are the
# generators' tap edges, or the n-well edge for the mirror.
set tail_y   0.0
set tail_h   [tcl::mathfunc::max [ring_h m5] [ring_h kick]]
set pair_h   [tcl::mathfunc::max [ring_h pair] [ring_h m6] [ring_h md] [ring_h mcl]]
set mirror_h [ring_h mirror]

# Risers from the row above a channel end in its upper buses and risers from
# the row below in its lower ones, so two risers at one x never overlap.
set top [channel [expr {$tail_y + $tail_h + $margin}] {
    low_vss vss  low_vbn vbn  low_kick kick  low_tail tail
}]
set top [channel [expr {$top + $pitch}] {
    bot_vss vss  bot_isense isense  bot_vbn vbn  bot_kick kick  bot_vin vin
    bot_tail tail  bot_inn inn  bot_inp inp  bot_out out  bot_nd nd
}]
set pair_y [expr {$top + $margin + $pair_h}]
set top [channel [expr {$pair_y + $pair_h + $margin}] {
    mid_inn inn  mid_inp inp  mid_tail tail  mid_out out  mid_nd nd
}]
set top [channel [expr {$top + $pitch}] {
    mirror_out out  mirror_nd nd  mirror_vin vin
}]
set mirror_y [expr {$top + $margin + $mirror_h}]
channel [expr {$mirror_y + $mirror_h + $margin}] {
    top_vin vin  top_nd nd  top_out out
}

# One spine per net right of the rows, ports first in port order
set ports    {vin vss vbn inp inn out isense}
set spines   [concat $ports {nd tail kick}]
set spine_x0 54.0

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Mirror rows of 12 fingers of 2 um. Pairs of fingers share a drain, so the
# rows read D AA BB AA BB AA D over D BB AA BB AA BB D (A m3, B m4, D dummy).
mos mirror 0 $mirror_y

# Pair rows of 6 fingers of 1.25 um: D ABBA D over D BAAB D (A m1, B m2).
mos pair 0 $pair_y

mos m6  -36.5 $pair_y
mos md   32.3 $pair_y
mos mcl  40.9 $pair_y

# Tail m5, then mkd and the four fingers of mb in one row of 2 um fingers
mos m5   -45.5 $tail_y
mos kick -17.3 $tail_y

# Kick capacitors ck1 and ck2, their top bar level with the tail row. Magic's
# extraction counts every metal4 over a top plate as coupling to the bottom
# plate, so the contacts are drawn at 5% coverage.
set cap_x 28.6
set cap_y [expr {$tail_y + $tail_h - $bar_out}]
device caps sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y \
    [list w $cap_side l $cap_side nx 2 ny 1 ccov $cap_cover]

# ------------------------------------------------------------------------------
# Mirror wiring
# ------------------------------------------------------------------------------

# The dummies' gates and outer strips go to the ring, so they are all vin.
# Each row takes its gates from the poly contacts on its outer side.
#
# row  side  bus     drains 2 6 10, drains 4 8
foreach {row side channel a b} {
    1    1     top     nd  out
    0   -1     mirror  out nd
} {
    set strip_y [row_y mirror $row]
    for {set j 0} {$j <= 12} {incr j} {
        switch $j {
            2 - 6 - 10 { set net $a }
            4 - 8      { set net $b }
            default    { set net vin }
        }
        riser mirror [strip_x mirror $j] $strip_y ${channel}_$net
    }
    set gate_y [expr {$strip_y + $side * [poly_y mirror]}]
    gate_line mirror $gate_y 1 10
    riser mirror [gate_x mirror 5] [expr {$strip_y + $side * [pad_y mirror]}] ${channel}_nd

    set ring  [expr {[ring_x mirror] + $m1_half}]
    set reach [gate_reach mirror]
    set low   [expr {$gate_y - $m1_half}]
    set high  [expr {$gate_y + $m1_half}]
    bridge mirror -$ring $low [expr {[gate_x mirror 0] - $reach}] $high
    bridge mirror [expr {[gate_x mirror 11] + $reach}] $low $ring $high
    tie mirror 0 $strip_y
    tie mirror 12 $strip_y
}

# ------------------------------------------------------------------------------
# Pair wiring
# ------------------------------------------------------------------------------

# Shared diffusion puts drains at the row ends. Each end dummy therefore has
# its gate on the drain net beside it as well, so that all three terminals
# meet and LVS drops it; a gate on vss would leave it a device of its own.
#
# row  side  bus  strips j0 to j6                   gates f0 to f5
foreach {row side channel strips gates} {
    1    1     mid  {nd nd tail out tail nd nd}     {nd inp inn inn inp nd}
    0   -1     bot  {out out tail nd tail out out}  {out inn inp inp inn out}
} {
    set strip_y [row_y pair $row]
    set via_y   [expr {$strip_y + $side * [pad_y pair]}]
    set j 0
    foreach net $strips {
        riser pair [strip_x pair $j] $strip_y ${channel}_$net
        incr j
    }
    set k 0
    foreach net $gates {
        riser pair [gate_x pair $k] $via_y ${channel}_$net
        incr k
    }
}

# The ring's vss riser stands at a free point of its right side.
riser pair [ring_x pair] -2.2 bot_vss

# ------------------------------------------------------------------------------
# Kick devices beside the pair
# ------------------------------------------------------------------------------

riser m6 [strip_x m6 0] 0 bot_kick
riser m6 [strip_x m6 1] 0 bot_vin
riser m6 0 -[pad_y m6] bot_nd
tie m6 1

# The narrow strips of md carry a narrower tie.
riser md [strip_x md 0] 0 bot_isense
riser md 0 -[pad_y md] bot_isense
riser md [strip_x md 1] 0 bot_vss
tie md 1 0 0.2

riser mcl [strip_x mcl 0] 0 bot_vin
riser mcl [strip_x mcl 1] 0 bot_kick
riser mcl 0 -[pad_y mcl] bot_vbn
riser mcl [ring_x mcl] -0.75 bot_vss

# ------------------------------------------------------------------------------
# Tail row
# ------------------------------------------------------------------------------

riser m5 [strip_x m5 0] 0 low_tail
riser m5 [strip_x m5 1] 0 low_vss
riser m5 0 [pad_y m5] low_vbn
tie m5 1

# Strips j0 to j5: the mkd drain, then the sources and drains of mb
set j 0
foreach net {kick vss tail vss tail vss} {
    riser kick [strip_x kick $j] 0 low_$net
    incr j
}
gate_line kick [poly_y kick] 0 4
riser kick 0 [pad_y kick] low_kick
tie kick 5

# ------------------------------------------------------------------------------
# Kick capacitors
# ------------------------------------------------------------------------------

# Each top-plate contact runs on up to a bar above the units, and each
# bottom-plate strip down to a bar below them.
set first [expr {-($cap_pitch + $cap_skew) / 2}]
set hb    [expr {$bar_w / 2}]
set hc    [expr {$contact_w / 2}]
set hs    [expr {$strip_w / 2}]
foreach unit {0 1} {
    set x [expr {$cap_x + $first + $unit * $cap_pitch}]
    rect metal4 [expr {$x - $hc}] [expr {$cap_y + $plate_end}] [expr {$x + $hc}] [expr {$cap_y + $bar_in}]
    set plate($unit) $x
    set x [expr {$x + $contact_x}]
    rect metal4 [expr {$x - $hs}] [expr {$cap_y - $bar_in}] [expr {$x + $hs}] [expr {$cap_y - $strip_end}]
    set strip($unit) $x
}
rect metal4 [expr {$plate(0) - $hb}] [expr {$cap_y + $bar_in}] [expr {$plate(1) + $hb}] [expr {$cap_y + $bar_out}]
rect metal4 [expr {$strip(0) - $hb}] [expr {$cap_y - $bar_out}] [expr {$strip(1) + $hb}] [expr {$cap_y - $bar_in}]

# The top bar rises to the kick bus and the second strip to the isense bus.
set x $plate(1)
rect metal4 [expr {$x - $hb}] [expr {$cap_y + $bar_out}] [expr {$x + $hb}] $bus_y(low_kick)
via3 $x $bus_y(low_kick)
lappend bus_x(low_kick) $x

set x $strip(1)
rect metal4 [expr {$x - $hb}] [expr {$cap_y + $strip_end}] [expr {$x + $hb}] $bus_y(bot_isense)
via3 $x $bus_y(bot_isense)
lappend bus_x(bot_isense) $x

# ------------------------------------------------------------------------------
# Buses, spines and ports
# ------------------------------------------------------------------------------

spines $spine_x0 $spines $ports

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write $cell
quit -noprompt
