# ==============================================================================
# ldo_ota.tcl  error amplifier and replica kick from kit devices
# ==============================================================================

set cell ldo_ota

# Risers and spines on metal2 run vertically, buses on metal3 horizontally.
set pitch   1.0
set bus_w   0.5
set riser_w 0.3
set spine_w 0.4
set margin  1.2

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

proc via3 {x y} {
    square metal3 $x $y 0.42
    square metal4 $x $y 0.42
    square via3   $x $y 0.32
}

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

# Rows from the bottom: the tail row with the kick capacitors, the pair row
# with the kick devices beside the pair, and the mirror. Half heights are the
# generators' tap edges, or the n-well edge for the mirror.
set tail_y   0.0
set tail_h   2.67
set pair_h   2.665
set mirror_h 3.685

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
device mirror sky130_fd_pr__pfet_01v8 0 $mirror_y {
    w 2 l 8 nf 12 m 2 viagl 100 viagr 100
}

# Pair rows of 6 fingers of 1.25 um: D ABBA D over D BAAB D (A m1, B m2).
device pair sky130_fd_pr__nfet_01v8_lvt 0 $pair_y {
    w 1.25 l 8 nf 6 m 2 viagl 100 viagr 100
}

device m6  sky130_fd_pr__pfet_01v8     -36.5 $pair_y {w 2 l 16 viagl 100 viagr 100}
device md  sky130_fd_pr__nfet_01v8_lvt  32.3 $pair_y {w 0.42 l 8 viagl 100 viagr 100}
device mcl sky130_fd_pr__nfet_01v8_lvt  40.9 $pair_y {w 0.42 l 2 viagl 100 viagr 100}

# Tail m5, then mkd and the four fingers of mb in one row of 2 um fingers
device m5   sky130_fd_pr__nfet_01v8     -45.5 $tail_y {w 3.6 l 8 viagl 100 viagr 100}
device kick sky130_fd_pr__nfet_01v8_lvt -17.3 $tail_y {w 2 l 8 nf 5 viagl 100 viagr 100}

# Kick capacitors ck1 and ck2, their top bar level with the tail row
set cap_x 28.6
set cap_y [expr {$tail_y + $tail_h - 11.94}]
device caps sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y {w 20 l 20 nx 2 ny 1}

# ------------------------------------------------------------------------------
# Mirror wiring
# ------------------------------------------------------------------------------

set finger 8.29
proc mirror_strip {j} { return [expr {-49.74 + $j * $::finger}] }
proc mirror_gate  {k} { return [expr {-45.595 + $k * $::finger}] }

# The dummies' gates and outer strips go to the ring, so they are all vin.
#
# strip  pad     pad span       bus     drains 2 6 10, drains 4 8
foreach {strip_y pad_y pad_lo pad_hi channel a b} {
     1.59  2.955  2.795  3.025  top     nd  out
    -1.59 -2.955 -3.025 -2.795  mirror  out nd
} {
    for {set j 0} {$j <= 12} {incr j} {
        switch $j {
            2 - 6 - 10 { set net $a }
            4 - 8      { set net $b }
            default    { set net vin }
        }
        riser mirror [mirror_strip $j] $strip_y ${channel}_$net
    }
    bridge mirror [expr {[mirror_gate 1] - 3.98}] $pad_lo [expr {[mirror_gate 10] + 3.98}] $pad_hi
    riser mirror [mirror_gate 5] $pad_y ${channel}_nd

    bridge mirror -50.425 $pad_lo [expr {[mirror_gate 0] - 3.98}] $pad_hi
    bridge mirror [expr {[mirror_gate 11] + 3.98}] $pad_lo 50.425 $pad_hi
    bridge mirror -50.31 [expr {$strip_y - 0.3}] [mirror_strip 0] [expr {$strip_y + 0.3}]
    bridge mirror [mirror_strip 12] [expr {$strip_y - 0.3}] 50.31 [expr {$strip_y + 0.3}]
}

# ------------------------------------------------------------------------------
# Pair wiring
# ------------------------------------------------------------------------------

proc pair_strip {j} { return [expr {-24.87 + $j * $::finger}] }
proc pair_gate  {k} { return [expr {-20.725 + $k * $::finger}] }

# Shared diffusion puts drains at the row ends. Each end dummy therefore has
# its gate on the drain net beside it as well, so that all three terminals
# meet and LVS drops it; a gate on vss would leave it a device of its own.
#
# strip  pad    bus  strips j0 to j6                   gates f0 to f5
foreach {strip_y pad_y channel strips gates} {
     1.17  2.115 mid  {nd nd tail out tail nd nd}     {nd inp inn inn inp nd}
    -1.17 -2.115 bot  {out out tail nd tail out out}  {out inn inp inp inn out}
} {
    set j 0
    foreach net $strips {
        riser pair [pair_strip $j] $strip_y ${channel}_$net
        incr j
    }
    set k 0
    foreach net $gates {
        riser pair [pair_gate $k] $pad_y ${channel}_$net
        incr k
    }
}
riser pair 25.44 -2.2 bot_vss

# ------------------------------------------------------------------------------
# Kick devices beside the pair
# ------------------------------------------------------------------------------

riser m6 -8.145 0 bot_kick
riser m6  8.145 0 bot_vin
riser m6  0 -1.365 bot_nd
bridge m6 8.145 -0.3 8.715 0.3

riser md -4.145 0 bot_isense
riser md  0 -0.53 bot_isense
riser md  4.145 0 bot_vss
bridge md 4.145 -0.2 4.715 0.2

riser mcl -1.145 0 bot_vin
riser mcl  1.145 0 bot_kick
riser mcl  0 -0.53 bot_vbn
riser mcl  1.715 -0.75 bot_vss

# ------------------------------------------------------------------------------
# Tail row
# ------------------------------------------------------------------------------

riser m5 -4.145 0 low_tail
riser m5  4.145 0 low_vss
riser m5  0 2.12 low_vbn
bridge m5 4.145 -0.3 4.715 0.3

# Strips j0 to j5: the mkd drain, then the sources and drains of mb
set j 0
foreach net {kick vss tail vss tail vss} {
    riser kick [expr {-20.725 + $j * $finger}] 0 low_$net
    incr j
}
bridge kick -20.56 1.16 20.56 1.39
riser kick 0 1.32 low_kick
bridge kick 20.725 -0.3 21.295 0.3

# ------------------------------------------------------------------------------
# Kick capacitors
# ------------------------------------------------------------------------------

# From the array centre, the top plates sit at x -12.26 and 10.8 and end
# 9.805 um above and below the middle; the bottom-plate strips sit at -0.86
# and 22.2 and end at 10.14 um.
set bar_in  10.94
set bar_out 11.94
foreach plate {-12.26 10.8} {
    set x [expr {$cap_x + $plate}]
    rect metal4 [expr {$x - 0.5}] [expr {$cap_y + 9.14}] [expr {$x + 0.5}] [expr {$cap_y + $bar_in}]
}
foreach strip {-0.86 22.2} {
    set x [expr {$cap_x + $strip}]
    rect metal4 [expr {$x - 0.5}] [expr {$cap_y - $bar_in}] [expr {$x + 0.5}] [expr {$cap_y - 9.14}]
}
rect metal4 [expr {$cap_x - 12.76}] [expr {$cap_y + $bar_in}] [expr {$cap_x + 11.3}] [expr {$cap_y + $bar_out}]
rect metal4 [expr {$cap_x - 1.36}] [expr {$cap_y - $bar_out}] [expr {$cap_x + 22.7}] [expr {$cap_y - $bar_in}]

# The top bar rises to the kick bus and the second strip to the isense bus.
set x [expr {$cap_x + 10.8}]
rect metal4 [expr {$x - 0.5}] [expr {$cap_y + $bar_out}] [expr {$x + 0.5}] $bus_y(low_kick)
via3 $x $bus_y(low_kick)
lappend bus_x(low_kick) $x

set x [expr {$cap_x + 22.2}]
rect metal4 [expr {$x - 0.5}] [expr {$cap_y + 10.14}] [expr {$x + 0.5}] $bus_y(bot_isense)
via3 $x $bus_y(bot_isense)
lappend bus_x(bot_isense) $x

# ------------------------------------------------------------------------------
# Buses, spines and ports
# ------------------------------------------------------------------------------

set k 0
foreach net $spines {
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
foreach net $spines {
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
