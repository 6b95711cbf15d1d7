#!/usr/bin/env tclsh
# ==============================================================================
# check_sizes.tcl  schematic device sizes against the sizing output
# ==============================================================================

namespace eval ::sizes {
    # Half the kit's 5 nm grid: sizes that round to the same grid point agree.
    variable tolerance 0.0025
}

proc ::sizes::read_file {path} {
    if {![file isfile $path]} {
        error "check_sizes: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Sizing output: cell instance model W L nf, one device a line
proc ::sizes::read_sizes {path} {
    set found [dict create]
    set number 0
    foreach line [split [read_file $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6} {
            error "check_sizes: $path line $number has [llength $words] fields, not 6: $line"
        }
        lassign $words cell instance model w l nf
        foreach value [list $w $l] {
            if {![string is double -strict $value]} {
                error "check_sizes: $path line $number has a size that is not a number: $line"
            }
        }
        if {$nf ne "-" && ![string is integer -strict $nf]} {
            error "check_sizes: $path line $number has a finger count that is not a whole number: $line"
        }
        set key [string tolower $cell,$instance]
        if {[dict exists $found $key]} {
            error "check_sizes: $path lists $instance of $cell twice"
        }
        dict set found $key [dict create model $model w $w l $l nf $nf]
    }
    if {[dict size $found] == 0} {
        error "check_sizes: $path lists no device"
    }
    return $found
}

# Kit devices of the netlists in a folder, keyed cell,instance
proc ::sizes::read_netlists {folder} {
    set paths [lsort [glob -nocomplain -directory $folder *.spice]]
    if {[llength $paths] == 0} {
        error "check_sizes: no netlist in $folder"
    }
    set found [dict create]
    foreach path $paths {
        set cell ""
        set text [string map {"\n+" " "} [read_file $path]]
        foreach line [split $text "\n"] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                set cell [string tolower $name]
                continue
            }
            if {[regexp -nocase {^\.ends} $line]} {
                set cell ""
                continue
            }
            if {$cell eq "" || ![regexp -nocase {^x(\S+)\s} $line -> instance]} continue
            if {![regexp {\ssky130_fd_pr__(\S+)} $line -> model]} continue
            set device [dict create model $model nf -]
            foreach {- key value} [regexp -all -inline {\s([A-Za-z]+)=(\S+)} $line] {
                set key [string tolower $key]
                if {$key in {w l nf}} {
                    if {![string is double -strict $value]} {
                        error "check_sizes: $path: $key of $instance is not a number: $value"
                    }
                    dict set device $key $value
                }
            }
            # A sized kit device carries its width in its name (res_xhigh_po_2p85)
            if {![dict exists $device w] && [regexp {_(\d+)p(\d+)$} $model -> whole fraction]} {
                dict set device w $whole.$fraction
            }
            foreach key {w l} {
                if {![dict exists $device $key]} {
                    error "check_sizes: $path: $instance of $cell has no $key"
                }
            }
            dict set found [string tolower $cell,$instance] $device
        }
    }
    return $found
}

# Differences, one text a line; empty where every device agrees
proc ::sizes::compare {wanted drawn} {
    variable tolerance
    set differences {}
    foreach key [lsort [dict keys $wanted]] {
        lassign [split $key ,] cell instance
        if {![dict exists $drawn $key]} {
            lappend differences "$cell $instance: in the sizing, not in the schematic"
            continue
        }
        set want [dict get $wanted $key]
        set have [dict get $drawn $key]
        if {[dict get $want model] ne [dict get $have model]} {
            lappend differences "$cell $instance: model [dict get $have model], sizing [dict get $want model]"
        }
        foreach size {w l} {
            if {abs([dict get $want $size] - [dict get $have $size]) > $tolerance} {
                lappend differences "$cell $instance: [string toupper $size] [dict get $have $size], sizing [dict get $want $size]"
            }
        }
        set nf [dict get $want nf]
        if {$nf ne "-" && (![dict exists $have nf] || [dict get $have nf] != $nf)} {
            lappend differences "$cell $instance: nf [dict get $have nf], sizing $nf"
        }
    }
    foreach key [lsort [dict keys $drawn]] {
        if {![dict exists $wanted $key]} {
            lassign [split $key ,] cell instance
            lappend differences "$cell $instance: in the schematic, not in the sizing"
        }
    }
    return $differences
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh sizing/check_sizes.tcl SIZES NETLIST_FOLDER"
        exit 2
    }
    lassign $argv sizes folder
    if {[catch {::sizes::compare [::sizes::read_sizes $sizes] [::sizes::read_netlists $folder]} differences]} {
        puts stderr $differences
        exit 1
    }
    foreach line $differences {
        puts "size differs: $line"
    }
    if {[llength $differences]} {
        exit 1
    }
    puts "sizes: every schematic device matches $sizes"
}
