# ==============================================================================
# sweep.tcl  novrail_ldo gm/ID table generator
# ==============================================================================

# How the sweep runs: the deck holds one instance per (L, VSB) pair, all
# sharing the gate node g and the drain node d; each VSB value has its own
# bulk source. One nested ".dc vg ... vd ..." then gives every (L, VSB) pair
# at once, and the kit's model library is parsed once. For the noise section
# the control block steps the gate source, runs "op" and a one-point "noise"
# analysis at each step, and reads each instance's channel thermal noise
# generator (".id") as it appears at the output; the output is the drain
# source's current, turned into a voltage by a unit-gain CCVS, so the output
# density in V/sqrt(Hz) is the drain noise current in A/sqrt(Hz).
#
# Capacitances: ngspice's BSIM4 operating-point values cgg and cdd hold the
# intrinsic part only. The table stores
#     cgg = cgg + cgso + cgdo             (gate total, overlap included)
#     cdd = cdd + capbd + cgdo            (drain total, junction and overlap)
# which match -Im(I)/(2 pi f) of an AC run at the gate or the drain (an AC
# check at L = 0.8 um, VGS = 0.8125 V, VDS = 0.6375 V was run: 0.5 % on the
# gate, 0.1 % on the drain).
#
# pfet: the deck applies negative VGS and VDS and a positive bulk; the table
# stores magnitudes (|VGS|, |VDS|, |VSB|, |ID|), as its header says.

package require Tcl 8.6

namespace eval ::gmid::sweep {
    variable kB 1.380649e-23

    # Devices that the table generator knows. subckt: the kit's subcircuit;
    # its device line names the binned model family, whose bins give the
    # bin edges. lgrid: default channel lengths in um. At every bin edge e
    # inside the range the sweep adds the nodes e - 1e-5 um and e, so that
    # each bin is sampled on its own (the ss and ff corners jump by up to
    # 10 % at some edges) and no interpolation interval spans two bins.
    # The nodes inside the bins were placed from a fine L scan (24 points a
    # bin, 21 biases, tt/ss/ff) so that the interpolated id, gm and gds stay
    # within 0.3 % of the scan in most of the bias space; the largest
    # misses left there (up to 0.8 %) are gds of devices that are off
    # (VGS = 0.25 V, VDS = 1.75 V) at the ss and ff corners.
    variable devices {
        nfet_01v8_lvt {
            subckt   sky130_fd_pr__nfet_01v8_lvt
            polarity n
            lgrid    {0.15 0.1508 0.1515 0.153 0.156 0.16 0.165 0.17
                      0.185 0.19 0.2 0.21 0.22 0.23 0.235 0.24 0.245 0.2475
                      0.255 0.26 0.27 0.28 0.29 0.31 0.33 0.36 0.4 0.45
                      0.56 0.63 0.71 0.87 0.94
                      1.15 1.4 1.7
                      2.05 2.1 2.15 2.2 2.25 2.35 2.45 2.6 2.75 3 3.5
                      5 6.3 8}
        }
        pfet_01v8 {
            subckt   sky130_fd_pr__pfet_01v8
            polarity p
            lgrid    {0.15 0.152 0.155 0.158 0.162 0.166 0.17 0.175
                      0.185 0.19 0.2 0.21 0.22 0.23 0.24
                      0.265 0.28 0.31 0.34 0.37 0.4 0.43 0.47
                      0.53 0.58 0.64 0.71 0.87
                      1.09 1.2 1.3 1.45 1.6 1.8
                      2.35 2.9 3.5
                      4.5 5.5 6.8 8}
        }
    }

    # Project corners: process -> temperature in C.
    variable corners {tt 27 ss 0 ff 85}

    # Folder of this script (lookup.tcl sits beside it).
    variable here [file dirname [file normalize [info script]]]

    # Fixed finger geometry.
    variable width 5.0
    variable nf 1
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

proc ::gmid::sweep::usage {} {
    return "usage: tclsh gmid/sweep.tcl -device NAME -process tt|ss|ff\
            ?-temp C? -out FILE ?-kit NAME? ?-l LIST? ?-vsb LIST?\
            ?-vgsstep V? ?-vdsstep V? ?-vdsfinemax V? ?-vdsfinestep V?\
            ?-vmax V? ?-noisevds V? ?-noisestep V?\
            ?-noisefreq HZ? ?-work DIR? ?-keep 0|1?"
}

proc ::gmid::sweep::parse_args {argv} {
    variable devices
    variable corners

    set opt [dict create device {} process {} temp {} out {} kit sky130A \
                 l {} vsb {0 0.2 0.4 0.6} vgsstep 0.025 vdsstep 0.05 vmax 1.8 \
                 vdsfinemax 0.25 vdsfinestep 0.0125 \
                 noisevds 0.9 noisestep 0.05 noisefreq 1e6 work {} keep 0]
    if {[llength $argv] % 2 != 0} {
        error "sweep: options come in pairs\n[usage]"
    }
    foreach {key value} $argv {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $opt $name]} {
            error "sweep: unknown option \"$key\"\n[usage]"
        }
        dict set opt $name $value
    }
    foreach name {device process out} {
        if {[dict get $opt $name] eq ""} {
            error "sweep: option -$name is required\n[usage]"
        }
    }
    set device [dict get $opt device]
    if {![dict exists $devices $device]} {
        error "sweep: unknown device \"$device\"; known:\
               [join [dict keys $devices] {, }]"
    }
    set process [dict get $opt process]
    if {![dict exists $corners $process]} {
        error "sweep: unknown process \"$process\"; known:\
               [join [dict keys $corners] {, }]"
    }
    if {[dict get $opt temp] eq ""} {
        dict set opt temp [dict get $corners $process]
    }
    if {[dict get $opt l] eq ""} {
        dict set opt l [dict get $devices $device lgrid]
    }
    foreach name {temp vgsstep vdsstep vdsfinemax vdsfinestep vmax noisevds
                  noisestep noisefreq} {
        if {![string is double -strict [dict get $opt $name]]} {
            error "sweep: -$name must be a number, got\
                   \"[dict get $opt $name]\""
        }
    }
    foreach name {l vsb} {
        set values [dict get $opt $name]
        if {[llength $values] == 0} {
            error "sweep: -$name is empty"
        }
        set last -Inf
        foreach v $values {
            if {![string is double -strict $v] || $v < 0} {
                error "sweep: -$name holds \"$v\", not a number >= 0"
            }
            if {$v <= $last} {
                error "sweep: -$name must rise strictly: $values"
            }
            set last $v
        }
    }
    foreach name {vgsstep vdsstep vdsfinestep noisestep} {
        if {[dict get $opt $name] <= 0} {
            error "sweep: -$name must be > 0"
        }
    }
    if {[dict get $opt keep] ni {0 1}} {
        error "sweep: -keep must be 0 or 1"
    }
    if {[dict get $opt work] eq ""} {
        dict set opt work "[dict get $opt out].run"
    }
    return $opt
}

# ------------------------------------------------------------------------------
# Grid helpers
# ------------------------------------------------------------------------------

# Values 0, step, 2*step, ... up to vmax, formatted without rounding noise.
# Errors if vmax is not a whole number of steps (the ends must be on the grid).
proc ::gmid::sweep::axis {vmax step what} {
    set n [expr {round($vmax / $step)}]
    if {abs($n * $step - $vmax) > 1e-9} {
        error "sweep: $what: $vmax V is not a whole number of $step V steps"
    }
    set values {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend values [format %.6g [expr {$i * $step}]]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

proc ::gmid::sweep::kit_paths {kit} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "sweep: PDK_ROOT is not set"
    }
    set combined [file join $env(PDK_ROOT) $kit libs.tech combined]
    set lib [file join $combined sky130.lib.spice]
    set models [file join $combined continuous models_fet.spice]
    foreach f [list $lib $models] {
        if {![file readable $f]} {
            error "sweep: kit \"$kit\": cannot read $f"
        }
    }
    return [list $lib $models]
}

# Bins of the subcircuit's model family that cover width w (um):
# a sorted list of {lmin lmax} pairs in um.
proc ::gmid::sweep::model_bins {models subckt w} {
    set fh [open $models r]
    set text [read $fh]
    close $fh
    # The subcircuit's device line names the binned model family.
    if {![regexp -line -nocase "^M$subckt\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)" \
              $text -> family]} {
        error "sweep: no device line for $subckt in $models"
    }
    set bins {}
    set re "\\.model\\s+[string map {. \\.} $family]\\.\\d+\\s+\\w+\\s*\\n\\+\\s*level\\s*=\\s*\\S+\\s+lmin\\s*=\\s*(\\S+)\\s+lmax\\s*=\\s*(\\S+)\\s+wmin\\s*=\\s*(\\S+)\\s*\\n\\+\\s*wmax\\s*=\\s*(\\S+)"
    foreach {-> lmin lmax wmin wmax} [regexp -all -inline -nocase $re $text] {
        set wm [expr {$w * 1e-6}]
        if {$wm >= $wmin * (1 - 1e-9) && $wm <= $wmax * (1 + 1e-9)} {
            lappend bins [list [expr {$lmin * 1e6}] [expr {$lmax * 1e6}]]
        }
    }
    if {[llength $bins] == 0} {
        error "sweep: no model bin of $family covers W = $w um in $models"
    }
    return [lsort -real -index 0 -unique $bins]
}

# Checks that every L of the grid falls in a bin, and returns {edges grid}:
# the bin edges e with lo < e <= hi (um), and the grid with the nodes
# e - 1e-5 and e added at each of them.
proc ::gmid::sweep::bin_grid {bins lgrid} {
    set lo [lindex $lgrid 0]
    set hi [lindex $lgrid end]
    set edges {}
    foreach bin $bins {
        foreach e $bin {
            if {$e > $lo * (1 + 1e-9) && $e <= $hi * (1 + 1e-9)} {
                lappend edges [fmt $e]
            }
        }
    }
    set edges [lsort -real -unique $edges]
    set grid $lgrid
    foreach e $edges {
        lappend grid $e [fmt [expr {$e - 1e-5}]]
    }
    set grid [lsort -real -unique [lmap v $grid {fmt $v}]]
    foreach l $grid {
        set found 0
        foreach bin $bins {
            lassign $bin lmin lmax
            if {$l >= $lmin * (1 - 1e-9) && $l <= $lmax * (1 + 1e-9)} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "sweep: L = $l um lies in no model bin at this width"
        }
    }
    return [list $edges $grid]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc ::gmid::sweep::fmt {v} {
    return [format %.6g $v]
}

# Control lines that write the dc results of every instance to
# PREFIX_I_J.txt: the columns v(d), |id|, gm, gds, cgg + cgso + cgdo and
# cdd + capbd + cgdo (the scale column before them is the VGS sweep).
proc ::gmid::sweep::dc_write {lgrid vsbgrid subckt prefix} {
    set d {}
    for {set i 0} {$i < [llength $lgrid]} {incr i} {
        for {set j 0} {$j < [llength $vsbgrid]} {incr j} {
            set m "@m.xl${i}b$j.m$subckt"
            lappend d "let id_${i}_$j = abs($m\[id\])"
            lappend d "let cg_${i}_$j = $m\[cgg\] + $m\[cgso\] + $m\[cgdo\]"
            lappend d "let cd_${i}_$j = $m\[cdd\] + $m\[capbd\] + $m\[cgdo\]"
            lappend d "wrdata ${prefix}_${i}_$j.txt v(d) id_${i}_$j\
                       $m\[gm\] $m\[gds\] cg_${i}_$j cd_${i}_$j"
            lappend d "unlet id_${i}_$j cg_${i}_$j cd_${i}_$j"
        }
    }
    return $d
}

proc ::gmid::sweep::deck {opt lib grid} {
    variable devices
    variable width
    variable nf

    set device [dict get $opt device]
    set subckt [dict get $devices $device subckt]
    set sign [expr {[dict get $devices $device polarity] eq "n" ? 1 : -1}]
    set lgrid [dict get $grid l]
    set vsbgrid [dict get $grid vsb]
    set vgsgrid [dict get $grid vgs]
    set vdsgrid [dict get $grid vds]
    set ngrid [dict get $grid noisevgs]
    set vmax [dict get $opt vmax]

    set w $width
    set ad [fmt [expr {$w * 0.29}]]
    set pd [fmt [expr {2 * ($w + 0.29)}]]

    set d {}
    lappend d "* gm/ID sweep: $device [dict get $opt process]\
               [dict get $opt temp] C (written by gmid/sweep.tcl)"
    lappend d ".lib $lib [dict get $opt process]"
    lappend d ".temp [dict get $opt temp]"
    lappend d "vg g 0 dc 0 ac 1"
    lappend d "vd d 0 dc 0"
    lappend d "hn n 0 vd 1"
    for {set j 0} {$j < [llength $vsbgrid]} {incr j} {
        # Bulk at -VSB for an nfet, +VSB for a pfet; the source is ground.
        lappend d "vb$j b$j 0 dc [fmt [expr {-$sign * [lindex $vsbgrid $j]}]]"
    }
    for {set i 0} {$i < [llength $lgrid]} {incr i} {
        set l [lindex $lgrid $i]
        for {set j 0} {$j < [llength $vsbgrid]} {incr j} {
            lappend d "xl${i}b$j d g 0 b$j $subckt L=$l W=[fmt $w] nf=$nf\
                       ad=$ad as=$ad pd=$pd ps=$pd"
        }
    }
    lappend d ".control"
    lappend d "set wr_singlescale"
    lappend d "set wr_vecnames"
    lappend d "option numdgt=7"
    set quantities {id gm gds cgg cgso cgdo cdd capbd}
    for {set i 0} {$i < [llength $lgrid]} {incr i} {
        for {set j 0} {$j < [llength $vsbgrid]} {incr j} {
            set line "save v(g) v(d)"
            foreach q $quantities {
                append line " @m.xl${i}b$j.m$subckt\[$q\]"
            }
            lappend d $line
        }
    }
    # Stop a quarter step past the end so that rounding keeps the last point.
    set vgsstep [dict get $opt vgsstep]
    set vdsstep [dict get $opt vdsstep]
    lappend d [format "dc vg 0 %s %s vd 0 %s %s" \
                   [fmt [expr {$sign * ($vmax + $vgsstep / 4.0)}]] \
                   [fmt [expr {$sign * $vgsstep}]] \
                   [fmt [expr {$sign * ($vmax + $vdsstep / 4.0)}]] \
                   [fmt [expr {$sign * $vdsstep}]]]
    set d [concat $d [dc_write $lgrid $vsbgrid $subckt dc]]
    # Finer VDS steps near 0, where id turns from linear to saturated.
    if {[llength [dict get $grid vdsfine]] > 0} {
        set finemax [dict get $opt vdsfinemax]
        set finestep [dict get $opt vdsfinestep]
        lappend d [format "dc vg 0 %s %s vd 0 %s %s" \
                       [fmt [expr {$sign * ($vmax + $vgsstep / 4.0)}]] \
                       [fmt [expr {$sign * $vgsstep}]] \
                       [fmt [expr {$sign * ($finemax + $finestep / 4.0)}]] \
                       [fmt [expr {$sign * $finestep}]]]
        set d [concat $d [dc_write $lgrid $vsbgrid $subckt dcf]]
    }
    lappend d "echo GMID_DC_DONE"

    # Noise section: VSB index 0 (the first -vsb value) at |VDS| = noisevds.
    set freq [dict get $opt noisefreq]
    lappend d "alter vd dc = [fmt [expr {$sign * [dict get $opt noisevds]}]]"
    # The save list of the dc run would also filter the noise vectors: clear
    # it, keep everything, and add the gm of the instances read below.
    lappend d "delete all"
    set line "save all"
    for {set i 0} {$i < [llength $lgrid]} {incr i} {
        append line " @m.xl${i}b0.m$subckt\[gm\]"
    }
    lappend d $line
    for {set k 0} {$k < [llength $ngrid]} {incr k} {
        lappend d "setplot const"
        lappend d "destroy all"
        lappend d "alter vg dc = [fmt [expr {$sign * [lindex $ngrid $k]}]]"
        lappend d "op"
        set line "wrdata nzop_$k.txt v(g) v(d)"
        for {set i 0} {$i < [llength $lgrid]} {incr i} {
            append line " @m.xl${i}b0.m$subckt\[gm\]"
        }
        lappend d $line
        lappend d "noise v(n) vg lin 1 [fmt $freq] [fmt $freq] 1"
        lappend d "setplot noise1"
        set line "wrdata nz_$k.txt"
        for {set i 0} {$i < [llength $lgrid]} {incr i} {
            lappend d "let nz$i = v(onoise.m.xl${i}b0.m$subckt.id)"
            append line " nz$i"
        }
        lappend d $line
    }
    lappend d "echo GMID_NOISE_DONE"
    lappend d ".endc"
    lappend d ".end"
    return "[join $d \n]\n"
}

# ------------------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------------------

proc ::gmid::sweep::run_ngspice {work deckfile logfile} {
    global env
    set ng [auto_execok ngspice]
    if {[info exists env(NGSPICE)] && $env(NGSPICE) ne ""} {
        set ng [list $env(NGSPICE)]
    }
    if {$ng eq ""} {
        error "sweep: ngspice is not on PATH"
    }
    # Start-up file: one thread, HSPICE compatibility, no model check.
    set fh [open [file join $work .spiceinit] w]
    puts $fh "* start-up file written by gmid/sweep.tcl"
    puts $fh "set num_threads=1"
    puts $fh "set ngbehavior=hsa"
    puts $fh "set ng_nomodcheck"
    puts $fh "set rndseed=1"
    close $fh
    set env(SPICE_USERINIT_DIR) [file normalize $work]
    set here [pwd]
    cd $work
    set rc [catch {exec {*}$ng -b $deckfile > $logfile 2>@1} msg]
    cd $here
    set log {}
    if {[file readable [file join $work $logfile]]} {
        set fh [open [file join $work $logfile] r]
        set log [read $fh]
        close $fh
    }
    foreach marker {GMID_DC_DONE GMID_NOISE_DONE} {
        if {[string first $marker $log] < 0} {
            error "sweep: ngspice did not finish ($marker missing; exit:\
                   [expr {$rc ? $msg : 0}]); see [file join $work $logfile]"
        }
    }
    return $log
}

# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

# Reads one wrdata file: returns {names rows}, rows a list of lists of
# numbers. Errors on a short row or a non-number.
proc ::gmid::sweep::read_wrdata {file} {
    if {![file readable $file]} {
        error "sweep: ngspice output $file is missing"
    }
    set fh [open $file r]
    set text [string trim [read $fh]]
    close $fh
    set nl [string first \n $text]
    if {$nl < 0} {
        error "sweep: $file holds no data rows"
    }
    set names [string range $text 0 [expr {$nl - 1}]]
    set body [string range $text [expr {$nl + 1}] end]
    set n [llength $names]
    set nrows [llength [split $body \n]]
    # The body read as one list of numbers: rows x columns of them.
    if {[catch {llength $body} count] || $count != $nrows * $n} {
        error "sweep: $file: $nrows rows of $n numbers expected,\
               [expr {[string is integer -strict $count] ? $count : {unreadable}}]\
               fields found"
    }
    foreach v $body {
        if {![string is double -strict $v]} {
            error "sweep: $file: \"$v\" is not a number"
        }
    }
    set rows {}
    for {set i 0} {$i < $count} {incr i $n} {
        lappend rows [lrange $body $i [expr {$i + $n - 1}]]
    }
    return [list $names $rows]
}

# Column index of the vector whose name contains pattern (first match after
# the scale column).
proc ::gmid::sweep::column {names pattern file} {
    for {set c 1} {$c < [llength $names]} {incr c} {
        if {[string first $pattern [lindex $names $c]] >= 0} {
            return $c
        }
    }
    error "sweep: $file has no column for $pattern (columns: $names)"
}

proc ::gmid::sweep::check_close {got want what} {
    if {abs(abs($got) - $want) > 1e-6} {
        error "sweep: $what: swept value $got, grid value $want expected"
    }
}

# Reads one dc output file written by dc_write: returns its rows as a flat
# list of fields, 7 a row (VGS sweep, v(d), id, gm, gds, cgg, cdd), as the
# text ngspice wrote. Numbers are checked when the finished table is read
# back by the lookup package.
proc ::gmid::sweep::read_dc {file npoints} {
    if {![file readable $file]} {
        error "sweep: ngspice output $file is missing"
    }
    set fh [open $file r]
    set text [string trim [read $fh]]
    close $fh
    set nl [string first \n $text]
    set names [string range $text 0 [expr {$nl - 1}]]
    set body [string range $text [expr {$nl + 1}] end]
    if {$nl < 0 || [llength $names] != 7
        || ![string match {*\[gm\]} [lindex $names 3]]
        || ![string match {*\[gds\]} [lindex $names 4]]} {
        error "sweep: $file: unexpected columns \"$names\""
    }
    set nrows [llength [split $body \n]]
    if {$nrows != $npoints} {
        error "sweep: $file holds $nrows points, $npoints expected"
    }
    if {[catch {llength $body} count] || $count != 7 * $npoints} {
        error "sweep: $file: $npoints rows of 7 fields expected, not found"
    }
    return $body
}

# Data lines of the dc section, in the order L, VSB, VDS, VGS (VGS fastest).
# VDS values of the main sweep come from dc_I_J.txt, the others from the
# finer sweep in dcf_I_J.txt.
proc ::gmid::sweep::dc_lines {work grid} {
    set lgrid [dict get $grid l]
    set vsbgrid [dict get $grid vsb]
    set vgsgrid [dict get $grid vgs]
    set vdsgrid [dict get $grid vds]
    set vdsmain [dict get $grid vdsmain]
    set vdsfine [dict get $grid vdsfine]
    set nvgs [llength $vgsgrid]
    # Source of each VDS value: {main|fine position}.
    set src {}
    foreach vds $vdsgrid {
        set k [lsearch -exact $vdsmain $vds]
        if {$k >= 0} {
            lappend src [list main $k]
        } else {
            lappend src [list fine [lsearch -exact $vdsfine $vds]]
        }
    }
    set out {}
    for {set i 0} {$i < [llength $lgrid]} {incr i} {
        set l [lindex $lgrid $i]
        for {set j 0} {$j < [llength $vsbgrid]} {incr j} {
            set vsb [lindex $vsbgrid $j]
            set files [dict create main [file join $work dc_${i}_$j.txt]]
            set data [dict create main [read_dc [dict get $files main] \
                [expr {$nvgs * [llength $vdsmain]}]]]
            if {[llength $vdsfine] > 0} {
                dict set files fine [file join $work dcf_${i}_$j.txt]
                dict set data fine [read_dc [dict get $files fine] \
                    [expr {$nvgs * [llength $vdsfine]}]]
            }
            foreach vds $vdsgrid s $src {
                lassign $s which kd
                set file [dict get $files $which]
                set body [dict get $data $which]
                set r [expr {$kd * $nvgs * 7}]
                foreach vgs $vgsgrid {
                    lassign [lrange $body $r [expr {$r + 6}]] \
                        vg vd id gm gds cg cd
                    incr r 7
                    if {abs(abs($vg) - $vgs) > 1e-6
                        || abs(abs($vd) - $vds) > 1e-6} {
                        error "sweep: $file: swept point ($vg $vd) where\
                               the grid point (VGS $vgs, VDS $vds) belongs"
                    }
                    lappend out "$l $vgs $vds $vsb $id $gm $gds $cg $cd"
                }
            }
        }
    }
    return $out
}

# Data lines of the noise section, in the order L, VGS (VGS fastest).
proc ::gmid::sweep::noise_lines {work grid temp} {
    variable kB
    set lgrid [dict get $grid l]
    set ngrid [dict get $grid noisevgs]
    set vds [dict get $grid noisevds]
    set fourkt [expr {4 * $kB * ($temp + 273.15)}]
    set table {}
    for {set k 0} {$k < [llength $ngrid]} {incr k} {
        set vgs [lindex $ngrid $k]
        set opfile [file join $work nzop_$k.txt]
        set nzfile [file join $work nz_$k.txt]
        lassign [read_wrdata $opfile] opnames oprows
        lassign [read_wrdata $nzfile] nznames nzrows
        if {[llength $oprows] != 1 || [llength $nzrows] != 1} {
            error "sweep: $opfile or $nzfile does not hold one point"
        }
        set oprow [lindex $oprows 0]
        set nzrow [lindex $nzrows 0]
        check_close [lindex $oprow [column $opnames v(g) $opfile]] $vgs \
            "$opfile VGS"
        check_close [lindex $oprow [column $opnames v(d) $opfile]] $vds \
            "$opfile VDS"
        for {set i 0} {$i < [llength $lgrid]} {incr i} {
            set gm [lindex $oprow [column $opnames ".xl${i}b0." $opfile]]
            # Name ends in nz$i exactly: match on the full column name.
            set c [lsearch -exact $nznames nz$i]
            if {$c < 1} {
                error "sweep: $nzfile has no column nz$i"
            }
            set dens [lindex $nzrow $c]
            set sid [expr {$dens * $dens}]
            if {$gm > 0} {
                set gamma [expr {$sid / ($fourkt * $gm)}]
            } else {
                set gamma 0
            }
            dict set table $i $k [format "%s %s %.7e %.7e %.7e" \
                [lindex $lgrid $i] $vgs $gm $sid $gamma]
        }
    }
    set out {}
    for {set i 0} {$i < [llength $lgrid]} {incr i} {
        for {set k 0} {$k < [llength $ngrid]} {incr k} {
            lappend out [dict get $table $i $k]
        }
    }
    return $out
}

# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

proc ::gmid::sweep::write_table {opt grid edges dclines nzlines} {
    variable devices
    variable width
    variable nf
    set device [dict get $opt device]
    set out [dict get $opt out]
    set tmp "$out.tmp"
    set fh [open $tmp w]
    puts $fh "gmid-table 1"
    puts $fh "# gm/ID lookup table written by gmid/sweep.tcl with ngspice."
    puts $fh "# Per-line order of the dc section: L outermost, then VSB, VDS,"
    puts $fh "# VGS fastest. Units: um, V, A, S, F, A^2/Hz."
    puts $fh "# cgg = cgg + cgso + cgdo and cdd = cdd + capbd + cgdo of the"
    puts $fh "# BSIM4 operating point (intrinsic plus overlap and junction)."
    puts $fh "# gamma = sid / (4 k T gm), sid = channel thermal noise (kit model)."
    if {[dict get $devices $device polarity] eq "p"} {
        puts $fh "# pfet: swept with VGS, VDS < 0 and VB > 0; stored as magnitudes"
        puts $fh "# |VGS| |VDS| |VSB| |ID|."
    }
    puts $fh "device $device"
    puts $fh "subckt [dict get $devices $device subckt]"
    puts $fh "polarity [dict get $devices $device polarity]"
    puts $fh "magnitudes [expr {[dict get $devices $device polarity] eq "p"}]"
    puts $fh "kit [dict get $opt kit]"
    puts $fh "process [dict get $opt process]"
    puts $fh "temp [dict get $opt temp]"
    puts $fh "w [fmt $width]"
    puts $fh "nf $nf"
    puts $fh "lbreaks $edges"
    puts $fh "axis l [dict get $grid l]"
    puts $fh "axis vsb [dict get $grid vsb]"
    puts $fh "axis vds [dict get $grid vds]"
    puts $fh "axis vgs [dict get $grid vgs]"
    puts $fh "noise vds [dict get $grid noisevds] vsb [lindex [dict get $grid vsb] 0]\
              freq [dict get $opt noisefreq]"
    puts $fh "noiseaxis vgs [dict get $grid noisevgs]"
    puts $fh "count dc [llength $dclines]"
    puts $fh "count noise [llength $nzlines]"
    puts $fh "section dc l vgs vds vsb id gm gds cgg cdd"
    puts $fh [join $dclines \n]
    puts $fh "section noise l vgs gm sid gamma"
    puts $fh [join $nzlines \n]
    puts $fh "end"
    close $fh
    file rename -force $tmp $out
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc ::gmid::sweep::main {argv} {
    variable devices
    variable width
    set opt [parse_args $argv]
    lassign [kit_paths [dict get $opt kit]] lib models
    set device [dict get $opt device]
    set bins [model_bins $models [dict get $devices $device subckt] $width]
    lassign [bin_grid $bins [dict get $opt l]] edges lgrid

    set vmax [dict get $opt vmax]
    set grid [dict create \
        l $lgrid \
        vsb [lmap v [dict get $opt vsb] {fmt $v}] \
        vgs [axis $vmax [dict get $opt vgsstep] "-vgsstep"] \
        vdsmain [axis $vmax [dict get $opt vdsstep] "-vdsstep"] \
        noisevgs [axis $vmax [dict get $opt noisestep] "-noisestep"] \
        noisevds [fmt [dict get $opt noisevds]]]

    set vdsfine {}
    if {[dict get $opt vdsfinemax] > 0} {
        set vdsfine [axis [dict get $opt vdsfinemax] \
                         [dict get $opt vdsfinestep] "-vdsfinestep"]
    }
    dict set grid vdsfine $vdsfine
    dict set grid vds [lsort -real -unique [concat [dict get $grid vdsmain] $vdsfine]]

    set work [dict get $opt work]
    file mkdir $work
    foreach f [glob -nocomplain -directory $work dc_*.txt dcf_*.txt nz*.txt] {
        file delete $f
    }
    set out [dict get $opt out]
    if {[file dirname $out] ne ""} {
        file mkdir [file dirname $out]
    }
    set fh [open [file join $work sweep.cir] w]
    puts -nonewline $fh [deck $opt $lib $grid]
    close $fh
    run_ngspice $work sweep.cir sweep.log

    set dclines [dc_lines $work $grid]
    set nzlines [noise_lines $work $grid [dict get $opt temp]]
    write_table $opt $grid $edges $dclines $nzlines
    # Read the finished table back with the lookup package: every number,
    # count and grid point of it is checked there.
    variable here
    source [file join $here lookup.tcl]
    if {[catch {::gmid::load $out} msg]} {
        file rename -force $out "$out.bad"
        error "sweep: the table does not read back (moved to $out.bad): $msg"
    }
    if {![dict get $opt keep]} {
        foreach f [glob -nocomplain -directory $work dc_*.txt dcf_*.txt nz*.txt] {
            file delete $f
        }
    }
    puts "sweep: wrote $out ([llength $dclines] dc points,\
          [llength $nzlines] noise points)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::gmid::sweep::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
