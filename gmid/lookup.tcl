# ==============================================================================
# lookup.tcl  novrail_ldo gm/ID lookup package
# ==============================================================================

# Units: L and W in um, voltages in V, currents in A, gm and gds in S,
# capacitances in F, gm/ID in S/A, ID/W in A/um, Cgg/W in F/um, gm/Cgg in
# rad/s, ft in Hz, sid in A^2/Hz. pfet tables take and return magnitudes
# (|VGS|, |VDS|, |VSB|, |ID|).
#
# Interpolation: a cubic Hermite interpolant per axis, with node slopes from
# the three-point (parabola) formula, applied as a tensor product over the
# four axes L, VSB, VDS and VGS. L is interpolated in log(L) and never across
# a model bin edge of the table (header "lbreaks"): each bin edge starts a
# new interpolation segment, and the table holds a node 1e-5 um below each
# edge so that both sides of an edge are sampled. id, gm, gds, cgg and cdd
# are interpolated in log wherever every node of the stencil is > 0, and as
# values otherwise. VDS = 0 (where id = gm = 0) is a segment of its own:
# between it and the next VDS node the values are interpolated on a line.
# The noise factor comes from the table's noise section (one VDS and VSB,
# see "noise" in the header) and is interpolated over L and VGS only.
#
# Table format (written by gmid/sweep.tcl):
#   # ...                             comment lines (before the data only)
#   gmid-table 1                      first line that is not a comment
#   device NAME / subckt NAME / polarity n|p / magnitudes 0|1 / kit NAME
#   process NAME / temp C / w UM / nf N
#   lbreaks L...                      model bin edges inside the L range
#   axis l|vsb|vds|vgs VALUES...      grid of every axis, rising
#   noise vds V vsb V freq HZ         bias of the noise section
#   noiseaxis vgs VALUES...           VGS grid of the noise section
#   count dc N / count noise N        data lines of each section
#   section dc l vgs vds vsb id gm gds cgg cdd
#   N lines, L outermost, then VSB, VDS, VGS fastest
#   section noise l vgs gm sid gamma
#   N lines, L outermost, VGS fastest
#   end
# A table that is missing, truncated (fewer lines than its count, no "end"),
# has a short line or a field that is not a number, or whose axis columns do
# not follow the header grid, fails to load with an error naming the file.

package require Tcl 8.6
package provide gmid 1.0

namespace eval ::gmid {
    variable kB 1.380649e-23
    # Handle counter, metadata per handle, data lists per "handle,quantity",
    # loaded files (normalized path -> {mtime size handle}). Sourcing this
    # file again keeps the tables already loaded.
    if {![::info exists ::gmid::counter]} {
        variable counter 0
        variable meta
        array set meta {}
        variable data
        array set data {}
        variable cache
        array set cache {}
    }
    # Folder of this package, to find the repository's build/gmid.
    variable here [file dirname [file normalize [::info script]]]

    # load, close and info share their names with core commands: they are
    # called as gmid::load, gmid::close and gmid::info and not exported.
    namespace export forward inverse inverse_idw drain_current width size \
        table_file
}

# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

# Folder that holds the tables: $GMID_TABLES, else build/gmid of this
# repository.
proc ::gmid::table_dir {} {
    global env
    variable here
    if {[::info exists env(GMID_TABLES)] && $env(GMID_TABLES) ne ""} {
        return $env(GMID_TABLES)
    }
    return [file join [file dirname $here] build gmid]
}

# Path of the table of one device at one process: DIR/DEVICE_PROCESS.tbl.
proc ::gmid::table_file {device process {dir {}}} {
    if {$dir eq ""} {
        set dir [table_dir]
    }
    return [file join $dir ${device}_$process.tbl]
}

proc ::gmid::Fail {file msg} {
    return -code error -errorcode [list GMID TABLE] "gmid: table $file: $msg"
}

# Loads a table file and returns its handle. Loading the same unchanged file
# again returns the same handle.
proc ::gmid::load {file} {
    variable counter
    variable meta
    variable data
    variable cache

    if {![file exists $file]} {
        Fail $file "file does not exist"
    }
    if {![file readable $file]} {
        Fail $file "file is not readable"
    }
    set norm [file normalize $file]
    set stamp [list [file mtime $file] [file size $file]]
    if {[::info exists cache($norm)]} {
        lassign $cache($norm) mtime size handle
        if {[list $mtime $size] eq $stamp && [::info exists meta($handle)]} {
            return $handle
        }
    }

    set fh [open $file r]
    set lines [split [read $fh] \n]
    ::close $fh
    # A final newline leaves one empty element.
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set nlines [llength $lines]
    if {$nlines == 0} {
        Fail $file "file is empty"
    }
    # Comment lines may stand before the first line "gmid-table 1".
    set ln 0
    while {$ln < $nlines && ([string trim [lindex $lines $ln]] eq ""
                             || [string index [string trim [lindex $lines $ln]] 0] eq "#")} {
        incr ln
    }
    if {[string trim [lindex $lines $ln]] ne "gmid-table 1"} {
        Fail $file "line [expr {$ln + 1}]: \"gmid-table 1\" expected, got\
                    \"[string range [lindex $lines $ln] 0 60]\" (not a gm/ID\
                    table)"
    }

    # Header.
    set m [dict create file $norm lbreaks {}]
    set axes [dict create]
    set counts [dict create]
    incr ln
    while {1} {
        if {$ln >= $nlines} {
            Fail $file "truncated: the header has no \"section dc\" line"
        }
        set line [string trim [lindex $lines $ln]]
        incr ln
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            Fail $file "line $ln: header line is not a word list: \"$line\""
        }
        set key [lindex $line 0]
        set args [lrange $line 1 end]
        switch -- $key {
            device - subckt - polarity - kit - process {
                if {[llength $args] != 1} {
                    Fail $file "line $ln: \"$key\" takes one value"
                }
                dict set m $key [lindex $args 0]
            }
            magnitudes - temp - w - nf {
                if {[llength $args] != 1
                    || ![string is double -strict [lindex $args 0]]} {
                    Fail $file "line $ln: \"$key\" takes one number"
                }
                dict set m $key [lindex $args 0]
            }
            lbreaks {
                foreach v $args {
                    if {![string is double -strict $v]} {
                        Fail $file "line $ln: lbreaks value \"$v\" is not a number"
                    }
                }
                dict set m lbreaks $args
            }
            axis - noiseaxis {
                set name [lindex $args 0]
                set values [lrange $args 1 end]
                if {[llength $values] == 0} {
                    Fail $file "line $ln: $key $name has no values"
                }
                set last -Inf
                foreach v $values {
                    if {![string is double -strict $v]} {
                        Fail $file "line $ln: $key $name value \"$v\" is not\
                                    a number"
                    }
                    if {$v <= $last} {
                        Fail $file "line $ln: $key $name does not rise strictly"
                    }
                    set last $v
                }
                dict set axes "$key.$name" $values
            }
            noise {
                if {[llength $args] % 2 != 0} {
                    Fail $file "line $ln: \"noise\" takes key value pairs"
                }
                foreach {k v} $args {
                    if {![string is double -strict $v]} {
                        Fail $file "line $ln: noise $k \"$v\" is not a number"
                    }
                    dict set m noise$k $v
                }
            }
            count {
                lassign $args name n
                if {[llength $args] != 2 || ![string is integer -strict $n]
                    || $n < 0} {
                    Fail $file "line $ln: \"count\" takes a section name and\
                                a count"
                }
                dict set counts $name $n
            }
            section {
                incr ln -1
                break
            }
            default {
                Fail $file "line $ln: unknown header key \"$key\""
            }
        }
    }
    foreach key {device polarity process temp w} {
        if {![dict exists $m $key]} {
            Fail $file "header has no \"$key\" line"
        }
    }
    foreach name {l vsb vds vgs} {
        if {![dict exists $axes axis.$name]} {
            Fail $file "header has no \"axis $name\" line"
        }
        dict set m $name [dict get $axes axis.$name]
    }
    foreach name {dc noise} {
        if {![dict exists $counts $name]} {
            Fail $file "header has no \"count $name\" line"
        }
    }
    if {[dict get $counts noise] > 0} {
        if {![dict exists $axes noiseaxis.vgs]} {
            Fail $file "header has no \"noiseaxis vgs\" line"
        }
        dict set m noisevgs [dict get $axes noiseaxis.vgs]
    } else {
        dict set m noisevgs {}
    }
    set nl [llength [dict get $m l]]
    set nb [llength [dict get $m vsb]]
    set nd [llength [dict get $m vds]]
    set ng [llength [dict get $m vgs]]
    set ndc [expr {$nl * $nb * $nd * $ng}]
    if {[dict get $counts dc] != $ndc} {
        Fail $file "count dc [dict get $counts dc] does not match the axes\
                    ($nl x $nb x $nd x $ng = $ndc points)"
    }
    set nnz [expr {$nl * [llength [dict get $m noisevgs]]}]
    if {[dict get $counts noise] != 0 && [dict get $counts noise] != $nnz} {
        Fail $file "count noise [dict get $counts noise] does not match the\
                    axes ($nl x [llength [dict get $m noisevgs]] = $nnz points)"
    }
    dict set m counts $counts

    # dc section.
    set want {l vgs vds vsb id gm gds cgg cdd}
    set ln [Section $file $lines $ln dc $want]
    set first $ln
    set last [expr {$first + $ndc}]
    if {$last > $nlines} {
        Fail $file "truncated: section dc holds [expr {$nlines - $first}] of\
                    $ndc data lines"
    }
    set lgrid [dict get $m l]
    set bgrid [dict get $m vsb]
    set dgrid [dict get $m vds]
    set ggrid [dict get $m vgs]
    set lid {}
    set lgm {}
    set lgds {}
    set lcgg {}
    set lcdd {}
    set i $first
    foreach l $lgrid {
        foreach b $bgrid {
            foreach d $dgrid {
                foreach g $ggrid {
                    set line [lindex $lines $i]
                    incr i
                    # One scan reads and checks the 9 numbers; the 10th
                    # conversion catches trailing text.
                    if {[scan $line "%g %g %g %g %g %g %g %g %g %s" \
                             vl vg vd vb id gm gds cgg cdd extra] != 9} {
                        BadLine $file $i $line 9 dc \
                            [expr {$i - 1 - $first}] $ndc
                    }
                    if {abs($vl - $l) > 1e-9 || abs($vg - $g) > 1e-9
                        || abs($vd - $d) > 1e-9 || abs($vb - $b) > 1e-9} {
                        Fail $file "line $i: point ($vl $vg $vd $vb) is not\
                                    the grid point (l $l vgs $g vds $d vsb $b)\
                                    expected there"
                    }
                    lappend lid $id
                    lappend lgm $gm
                    lappend lgds $gds
                    lappend lcgg $cgg
                    lappend lcdd $cdd
                }
            }
        }
    }

    # noise section.
    set nzcount [dict get $counts noise]
    set lgamma {}
    set ln [Section $file $lines $i noise {l vgs gm sid gamma}]
    set first $ln
    if {$first + $nzcount > $nlines} {
        Fail $file "truncated: section noise holds [expr {$nlines - $first}]\
                    of $nzcount data lines"
    }
    set i $first
    if {$nzcount > 0} {
        foreach l $lgrid {
            foreach g [dict get $m noisevgs] {
                set line [lindex $lines $i]
                incr i
                if {[scan $line "%g %g %g %g %g %s" vl vg gm sid gamma extra]
                    != 5} {
                    BadLine $file $i $line 5 noise \
                        [expr {$i - 1 - $first}] $nzcount
                }
                if {abs($vl - $l) > 1e-9 || abs($vg - $g) > 1e-9} {
                    Fail $file "line $i: point ($vl $vg) is not the noise grid\
                                point (l $l vgs $g) expected there"
                }
                lappend lgamma $gamma
            }
        }
    }
    if {$i >= $nlines || [string trim [lindex $lines $i]] ne "end"} {
        if {$i >= $nlines} {
            Fail $file "truncated: no \"end\" line after section noise"
        }
        Fail $file "line [expr {$i + 1}]: \"end\" expected after\
                    $nzcount noise lines, got\
                    \"[string range [lindex $lines $i] 0 80]\""
    }
    foreach extra [lrange $lines [expr {$i + 1}] end] {
        if {[string trim $extra] ne ""} {
            Fail $file "text after the \"end\" line"
        }
    }

    # Axis transforms and segments: log(L), segments split at bin edges.
    set xl [lmap v $lgrid {
        if {$v <= 0} {
            Fail $file "axis l holds $v, not > 0"
        }
        expr {log($v)}
    }]
    set lseg [Segments $lgrid [dict get $m lbreaks]]
    # VDS = 0 is a segment of its own: id and gm vanish there, which would
    # keep the log form off for the whole stencil of the first intervals.
    # Between VDS = 0 and the next node the values are interpolated on a
    # line.
    set dseg [list [list 0 [expr {$nd - 1}]]]
    if {$nd > 2 && [lindex $dgrid 0] == 0} {
        set dseg [Segments $dgrid [list [lindex $dgrid 1]]]
    }

    set handle gmid[incr counter]
    dict set m xl $xl
    dict set m lseg $lseg
    dict set m dseg $dseg
    dict set m dims [list $nl $nb $nd $ng]
    set meta($handle) $m
    set data($handle,id) $lid
    set data($handle,gm) $lgm
    set data($handle,gds) $lgds
    set data($handle,cgg) $lcgg
    set data($handle,cdd) $lcdd
    set data($handle,gamma) $lgamma
    set cache($norm) [list {*}$stamp $handle]
    return $handle
}

# Fails with the reason why data line number ln (1-based) of a section does
# not hold nfields numbers: the section ended early (truncated), the line has
# too few or too many fields, or a field is not a number.
proc ::gmid::BadLine {file ln line nfields section held count} {
    set text [string trim $line]
    if {$text eq "end" || [string match "section *" $text]} {
        Fail $file "truncated: section $section holds $held of $count data\
                    lines (line $ln is \"$text\")"
    }
    if {[catch {llength $line} n]} {
        Fail $file "line $ln: not a list of numbers:\
                    \"[string range $line 0 80]\""
    }
    if {$n != $nfields} {
        Fail $file "line $ln: $nfields fields expected, $n found (short or\
                    long line): \"[string range $line 0 80]\""
    }
    foreach v $line {
        if {![string is double -strict $v] || [string match -nocase *nan* $v]} {
            Fail $file "line $ln: \"$v\" is not a number"
        }
    }
    Fail $file "line $ln: not $nfields numbers: \"[string range $line 0 80]\""
}

# Checks the "section NAME columns..." line at index ln and returns the index
# of the first data line.
proc ::gmid::Section {file lines ln name columns} {
    if {$ln >= [llength $lines]} {
        Fail $file "truncated: no \"section $name\" line"
    }
    set line [string trim [lindex $lines $ln]]
    if {$line ne "section $name $columns"} {
        Fail $file "line [expr {$ln + 1}]: \"section $name $columns\"\
                    expected, got \"[string range $line 0 80]\""
    }
    return [expr {$ln + 1}]
}

# Segment index ranges of a grid split at break values: a new segment starts
# at the first node >= each break. A list of {first last} node index pairs.
proc ::gmid::Segments {grid breaks} {
    set cuts {}
    foreach b $breaks {
        for {set i 1} {$i < [llength $grid]} {incr i} {
            if {[lindex $grid $i] >= $b * (1 - 1e-9)} {
                lappend cuts $i
                break
            }
        }
    }
    set cuts [lsort -integer -unique $cuts]
    set segs {}
    set start 0
    foreach c $cuts {
        lappend segs [list $start [expr {$c - 1}]]
        set start $c
    }
    lappend segs [list $start [expr {[llength $grid] - 1}]]
    return $segs
}

# Forgets a table.
proc ::gmid::close {handle} {
    variable meta
    variable data
    variable cache
    Meta $handle
    unset meta($handle)
    array unset data "$handle,*"
    foreach key [array names cache] {
        if {[lindex $cache($key) 2] eq $handle} {
            unset cache($key)
        }
    }
    return
}

proc ::gmid::Meta {handle} {
    variable meta
    if {![::info exists meta($handle)]} {
        return -code error -errorcode [list GMID HANDLE] \
            "gmid: no table is loaded as \"$handle\""
    }
    return $meta($handle)
}

# Header of a table as a dict (device, process, temp, w, l, vgs, vds, vsb,
# noisevgs, noisevds, noisevsb, counts, file), or one of its values.
proc ::gmid::info {handle {key {}}} {
    set m [Meta $handle]
    set m [dict remove $m xl lseg dseg dims]
    if {$key eq ""} {
        return $m
    }
    if {![dict exists $m $key]} {
        return -code error "gmid: table $handle has no \"$key\"; known:\
                            [join [dict keys $m] {, }]"
    }
    return [dict get $m $key]
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

# Slope at node k of the interpolant over nodes x[s0..s1], as coefficients on
# the node values: a list of {index coefficient}.
proc ::gmid::Slope {x k s0 s1} {
    if {$s1 - $s0 < 2} {
        # Two nodes: the chord.
        set h [expr {[lindex $x $s1] - [lindex $x $s0]}]
        return [list $s0 [expr {-1.0 / $h}] $s1 [expr {1.0 / $h}]]
    }
    if {$k > $s0 && $k < $s1} {
        set h0 [expr {[lindex $x $k] - [lindex $x [expr {$k - 1}]]}]
        set h1 [expr {[lindex $x [expr {$k + 1}]] - [lindex $x $k]}]
        return [list \
            [expr {$k - 1}] [expr {-$h1 / ($h0 * ($h0 + $h1))}] \
            $k [expr {($h1 - $h0) / ($h0 * $h1)}] \
            [expr {$k + 1}] [expr {$h0 / ($h1 * ($h0 + $h1))}]]
    }
    if {$k == $s0} {
        set h0 [expr {[lindex $x [expr {$k + 1}]] - [lindex $x $k]}]
        set h1 [expr {[lindex $x [expr {$k + 2}]] - [lindex $x [expr {$k + 1}]]}]
        return [list \
            $k [expr {-(2 * $h0 + $h1) / ($h0 * ($h0 + $h1))}] \
            [expr {$k + 1}] [expr {($h0 + $h1) / ($h0 * $h1)}] \
            [expr {$k + 2}] [expr {-$h0 / ($h1 * ($h0 + $h1))}]]
    }
    set h0 [expr {[lindex $x [expr {$k - 1}]] - [lindex $x [expr {$k - 2}]]}]
    set h1 [expr {[lindex $x $k] - [lindex $x [expr {$k - 1}]]}]
    return [list \
        [expr {$k - 2}] [expr {$h1 / ($h0 * ($h0 + $h1))}] \
        [expr {$k - 1}] [expr {-($h0 + $h1) / ($h0 * $h1)}] \
        $k [expr {($h0 + 2 * $h1) / ($h1 * ($h0 + $h1))}]]
}

# Weights of the cubic Hermite interpolant at xq over the rising nodes x,
# split into segments segs ({first last} index pairs, see Segments): a list
# of {index weight} with non-zero weights. The interpolant of a segment uses
# that segment's nodes only. A query between the last node of a segment and
# the first of the next (the e - 1e-5 um .. e gap at a bin edge) takes the
# last node of its segment when the gap is below 0.1 % (in x), and the line
# between the two nodes otherwise. what and shown name the axis in errors.
proc ::gmid::Weights {x xq segs what shown} {
    set n [llength $x]
    set x0 [lindex $x 0]
    set xn [lindex $x end]
    set tol [expr {1e-9 * max(1.0, abs($xn - $x0))}]
    if {$xq < $x0 - $tol || $xq > $xn + $tol} {
        return -code error -errorcode [list GMID RANGE] \
            "gmid: $what = $shown is outside the table range\
             [Show $what $x0] .. [Show $what $xn]"
    }
    # Segment: the last one whose first node is at or below xq.
    set s0 0
    set s1 [expr {$n - 1}]
    foreach seg $segs {
        if {[lindex $x [lindex $seg 0]] <= $xq + $tol} {
            lassign $seg s0 s1
        }
    }
    set xs1 [lindex $x $s1]
    if {$xq >= $xs1 - $tol} {
        if {$xq <= $xs1 + $tol || $s1 == $n - 1} {
            return [list $s1 1.0]
        }
        set xnext [lindex $x [expr {$s1 + 1}]]
        if {$xnext - $xs1 <= 1e-3} {
            return [list $s1 1.0]
        }
        set t [expr {($xq - $xs1) / ($xnext - $xs1)}]
        return [list $s1 [expr {1.0 - $t}] [expr {$s1 + 1}] $t]
    }
    # Interval i with x[i] <= xq < x[i+1] inside the segment (binary search).
    set lo $s0
    set hi $s1
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $x $mid] <= $xq} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set i $lo
    set xi [lindex $x $i]
    set xj [lindex $x [expr {$i + 1}]]
    set h [expr {$xj - $xi}]
    set t [expr {($xq - $xi) / $h}]
    if {$t <= 1e-12} {
        return [list $i 1.0]
    }
    if {$t >= 1 - 1e-12} {
        return [list [expr {$i + 1}] 1.0]
    }
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    set h00 [expr {2 * $t3 - 3 * $t2 + 1}]
    set h10 [expr {($t3 - 2 * $t2 + $t) * $h}]
    set h01 [expr {-2 * $t3 + 3 * $t2}]
    set h11 [expr {($t3 - $t2) * $h}]
    set w [dict create $i $h00 [expr {$i + 1}] $h01]
    foreach {k c} [Slope $x $i $s0 $s1] {
        if {![dict exists $w $k]} {
            dict set w $k 0.0
        }
        dict set w $k [expr {[dict get $w $k] + $h10 * $c}]
    }
    foreach {k c} [Slope $x [expr {$i + 1}] $s0 $s1] {
        if {![dict exists $w $k]} {
            dict set w $k 0.0
        }
        dict set w $k [expr {[dict get $w $k] + $h11 * $c}]
    }
    return $w
}

proc ::gmid::Show {what v} {
    if {$what eq "L"} {
        return "[format %.6g [expr {exp($v)}]] um"
    }
    return "[format %.6g $v] V"
}

# Interpolates the named quantities of a handle at the axis weights
# wl wb wd wg: returns a list of values in the order of names.
proc ::gmid::Interp {handle names wl wb wd wg} {
    variable data
    lassign [dict get [Meta $handle] dims] nl nb nd ng
    # Flat indices and combined weights.
    set idx {}
    set wts {}
    foreach {il a} $wl {
        foreach {ib b} $wb {
            set ab [expr {$a * $b}]
            set base [expr {($il * $nb + $ib) * $nd}]
            foreach {id c} $wd {
                set abc [expr {$ab * $c}]
                set base2 [expr {($base + $id) * $ng}]
                foreach {ig d} $wg {
                    lappend idx [expr {$base2 + $ig}]
                    lappend wts [expr {$abc * $d}]
                }
            }
        }
    }
    set out {}
    foreach q $names {
        set list $data($handle,$q)
        set vals [lmap k $idx {lindex $list $k}]
        set positive 1
        foreach v $vals {
            if {$v <= 0} {
                set positive 0
                break
            }
        }
        set s 0.0
        if {$positive} {
            foreach v $vals w $wts {
                set s [expr {$s + $w * log($v)}]
            }
            lappend out [expr {exp($s)}]
        } else {
            foreach v $vals w $wts {
                set s [expr {$s + $w * $v}]
            }
            lappend out $s
        }
    }
    return $out
}

# Checks that v is a number >= 0 (pfet tables take magnitudes).
proc ::gmid::Number {what v {min 0}} {
    if {![string is double -strict $v]} {
        return -code error -errorcode [list GMID ARG] \
            "gmid: $what must be a number, got \"$v\""
    }
    if {$v < $min} {
        return -code error -errorcode [list GMID ARG] \
            "gmid: $what = $v must be >= $min (pfet tables take magnitudes)"
    }
    return $v
}

# Axis weights at a bias point: {wl wb wd wg}.
proc ::gmid::AxisWeights {handle l vgs vds vsb} {
    set m [Meta $handle]
    Number L $l 1e-9
    Number VGS $vgs
    Number VDS $vds
    Number VSB $vsb
    set wl [Weights [dict get $m xl] [expr {log($l)}] [dict get $m lseg] L "$l um"]
    set wb [Weights [dict get $m vsb] $vsb [list [list 0 [expr {[llength [dict get $m vsb]] - 1}]]] VSB "$vsb V"]
    set wd [Weights [dict get $m vds] $vds [dict get $m dseg] VDS "$vds V"]
    set wg [Weights [dict get $m vgs] $vgs [list [list 0 [expr {[llength [dict get $m vgs]] - 1}]]] VGS "$vgs V"]
    return [list $wl $wb $wd $wg]
}

# Noise factor at L and VGS from the noise section (its own VDS and VSB).
proc ::gmid::Gamma {handle l vgs} {
    variable data
    set m [Meta $handle]
    set ngrid [dict get $m noisevgs]
    if {[llength $ngrid] == 0} {
        return {}
    }
    set wl [Weights [dict get $m xl] [expr {log($l)}] [dict get $m lseg] L "$l um"]
    set wg [Weights $ngrid $vgs [list [list 0 [expr {[llength $ngrid] - 1}]]] \
                "VGS (noise section)" "$vgs V"]
    set ng [llength $ngrid]
    set s 0.0
    set list $data($handle,gamma)
    foreach {il a} $wl {
        foreach {ig b} $wg {
            set s [expr {$s + $a * $b * [lindex $list [expr {$il * $ng + $ig}]]}]
        }
    }
    return $s
}

# Options -w, -vds, -vsb into a dict with defaults.
proc ::gmid::Options {cmd args defaults} {
    set opt $defaults
    if {[llength $args] % 2 != 0} {
        return -code error "gmid: $cmd: options come in pairs\
                            ([join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
    }
    foreach {key value} $args {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            return -code error "gmid: $cmd: unknown option \"$key\"; known:\
                                [join [lmap k [dict keys $defaults] {string cat - $k}] {, }]"
        }
        dict set opt $name $value
    }
    return $opt
}

# ------------------------------------------------------------------------------
# Forward lookup
# ------------------------------------------------------------------------------

# Values at (L, VGS, VDS, VSB), scaled to width -w (um, default the table's
# finger width). Returns a dict: l vgs vds vsb w id gm gds cgg cdd id_w gm_id
# gm_gds gm_cgg ft cgg_w cdd_w gamma sid (gamma and sid from the noise
# section, which holds one VDS and VSB: see gmid::info noisevds noisevsb).
proc ::gmid::forward {handle l vgs vds vsb args} {
    variable kB
    set m [Meta $handle]
    set opt [Options forward $args [dict create w [dict get $m w]]]
    set w [Number W [dict get $opt w] 1e-12]
    lassign [AxisWeights $handle $l $vgs $vds $vsb] wl wb wd wg
    lassign [Interp $handle {id gm gds cgg cdd} $wl $wb $wd $wg] id gm gds cgg cdd
    set scale [expr {double($w) / [dict get $m w]}]
    set r [dict create l $l vgs $vgs vds $vds vsb $vsb w $w]
    dict set r id [expr {$id * $scale}]
    dict set r gm [expr {$gm * $scale}]
    dict set r gds [expr {$gds * $scale}]
    dict set r cgg [expr {$cgg * $scale}]
    dict set r cdd [expr {$cdd * $scale}]
    dict set r id_w [expr {$id / [dict get $m w]}]
    dict set r gm_id [expr {$id > 0 ? $gm / $id : 0.0}]
    dict set r gm_gds [expr {$gds > 0 ? $gm / $gds : 0.0}]
    dict set r gm_cgg [expr {$cgg > 0 ? $gm / $cgg : 0.0}]
    dict set r ft [expr {$cgg > 0 ? $gm / $cgg / (2 * acos(-1)) : 0.0}]
    dict set r cgg_w [expr {$cgg / [dict get $m w]}]
    dict set r cdd_w [expr {$cdd / [dict get $m w]}]
    set gamma [Gamma $handle $l $vgs]
    dict set r gamma $gamma
    if {$gamma ne ""} {
        set fourkt [expr {4 * $kB * ([dict get $m temp] + 273.15)}]
        dict set r sid [expr {$gamma * $fourkt * $gm * $scale}]
    } else {
        dict set r sid {}
    }
    return $r
}

# ------------------------------------------------------------------------------
# Inverse lookup
# ------------------------------------------------------------------------------

# gm/ID at VGS with fixed L, VDS, VSB weights.
proc ::gmid::GmId {handle vgs wl wb wd} {
    set m [Meta $handle]
    set ggrid [dict get $m vgs]
    set wg [Weights $ggrid $vgs [list [list 0 [expr {[llength $ggrid] - 1}]]] VGS "$vgs V"]
    lassign [Interp $handle {id gm} $wl $wb $wd $wg] id gm
    if {$id <= 0} {
        return 0.0
    }
    return [expr {$gm / $id}]
}

# VGS and the sizing figures at gm/ID (S/A) and L, at -vds (default 0.9 V,
# or the table's noise VDS) and -vsb (default 0). Returns a dict: gm_id l vds
# vsb vgs id_w gm_gds gm_cgg ft cgg_w cdd_w gamma. The solution is the
# crossing nearest strong inversion: gm/ID falls with VGS there.
proc ::gmid::inverse {handle gmid l args} {
    set m [Meta $handle]
    set vds0 [expr {[dict exists $m noisevds] ? [dict get $m noisevds] : 0.9}]
    set opt [Options inverse $args [dict create vds $vds0 vsb 0]]
    Number gm/ID $gmid 1e-12
    set vds [dict get $opt vds]
    set vsb [dict get $opt vsb]
    set ggrid [dict get $m vgs]
    lassign [AxisWeights $handle $l [lindex $ggrid 0] $vds $vsb] wl wb wd
    # gm/ID at the VGS nodes, from the top down to the first node at or above
    # the target.
    set k [expr {[llength $ggrid] - 1}]
    set ghi [GmId $handle [lindex $ggrid $k] $wl $wb $wd]
    if {$ghi > $gmid} {
        return -code error -errorcode [list GMID RANGE] \
            "gmid: gm/ID = $gmid S/A is below the smallest value in the table\
             at L = $l um, VDS = $vds V, VSB = $vsb V\
             ([format %.4g $ghi] S/A at VGS = [lindex $ggrid end] V)"
    }
    set found 0
    set gmax $ghi
    while {$k > 0} {
        set glo [GmId $handle [lindex $ggrid [expr {$k - 1}]] $wl $wb $wd]
        if {$glo > $gmax} {
            set gmax $glo
        }
        if {$glo >= $gmid} {
            set found 1
            break
        }
        set ghi $glo
        incr k -1
    }
    if {!$found} {
        return -code error -errorcode [list GMID RANGE] \
            "gmid: gm/ID = $gmid S/A is above the largest value in the table\
             at L = $l um, VDS = $vds V, VSB = $vsb V\
             ([format %.4g $gmax] S/A)"
    }
    # Bracket [a, b] with g(a) >= gmid > g(b): Illinois false position.
    set a [lindex $ggrid [expr {$k - 1}]]
    set b [lindex $ggrid $k]
    set fa [expr {$glo - $gmid}]
    set fb [expr {$ghi - $gmid}]
    set side 0
    set x $a
    for {set it 0} {$it < 100} {incr it} {
        if {$fa == $fb} {
            set x [expr {0.5 * ($a + $b)}]
        } else {
            set x [expr {$b - $fb * ($b - $a) / ($fb - $fa)}]
        }
        set fx [expr {[GmId $handle $x $wl $wb $wd] - $gmid}]
        if {abs($fx) <= 1e-9 * $gmid || abs($b - $a) < 1e-12} {
            break
        }
        if {($fx > 0) == ($fa > 0)} {
            set a $x
            set fa $fx
            if {$side == -1} {
                set fb [expr {$fb / 2}]
            }
            set side -1
        } else {
            set b $x
            set fb $fx
            if {$side == 1} {
                set fa [expr {$fa / 2}]
            }
            set side 1
        }
    }
    set f [forward $handle $l $x $vds $vsb]
    set r [dict create gm_id $gmid l $l vds $vds vsb $vsb vgs $x]
    foreach key {id_w gm_gds gm_cgg ft cgg_w cdd_w gamma} {
        dict set r $key [dict get $f $key]
    }
    return $r
}

# VGS and the sizing figures at a drain current density ID/W (A/um) and L,
# at -vds and -vsb as for gmid::inverse. ID/W rises with VGS; the solution
# is found by bisection on log(ID/W). Returns the dict of gmid::inverse.
proc ::gmid::inverse_idw {handle idw l args} {
    set m [Meta $handle]
    set vds0 [expr {[dict exists $m noisevds] ? [dict get $m noisevds] : 0.9}]
    set opt [Options inverse_idw $args [dict create vds $vds0 vsb 0]]
    Number ID/W $idw 1e-30
    set vds [dict get $opt vds]
    set vsb [dict get $opt vsb]
    set ggrid [dict get $m vgs]
    lassign [AxisWeights $handle $l [lindex $ggrid 0] $vds $vsb] wl wb wd
    set a [lindex $ggrid 0]
    set b [lindex $ggrid end]
    set w [dict get $m w]
    set fa [IdW $handle $a $wl $wb $wd $w]
    set fb [IdW $handle $b $wl $wb $wd $w]
    if {$idw < $fa || $idw > $fb} {
        return -code error -errorcode [list GMID RANGE] \
            "gmid: ID/W = $idw A/um is outside the table's range at L = $l um,\
             VDS = $vds V, VSB = $vsb V ([format %.4g $fa] ..\
             [format %.4g $fb] A/um)"
    }
    for {set it 0} {$it < 60} {incr it} {
        set x [expr {0.5 * ($a + $b)}]
        if {[IdW $handle $x $wl $wb $wd $w] < $idw} {
            set a $x
        } else {
            set b $x
        }
    }
    set x [expr {0.5 * ($a + $b)}]
    set f [forward $handle $l $x $vds $vsb]
    set r [dict create gm_id [dict get $f gm_id] l $l vds $vds vsb $vsb vgs $x]
    foreach key {id_w gm_gds gm_cgg ft cgg_w cdd_w gamma} {
        dict set r $key [dict get $f $key]
    }
    return $r
}

# ID/W at VGS with fixed L, VDS, VSB weights.
proc ::gmid::IdW {handle vgs wl wb wd w} {
    set ggrid [dict get [Meta $handle] vgs]
    set wg [Weights $ggrid $vgs [list [list 0 [expr {[llength $ggrid] - 1}]]] VGS "$vgs V"]
    return [expr {[lindex [Interp $handle {id} $wl $wb $wd $wg] 0] / $w}]
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Drain current (A) that gives transconductance gm (S) at gm/ID (S/A).
proc ::gmid::drain_current {gm gmid} {
    Number gm $gm
    Number gm/ID $gmid 1e-12
    return [expr {double($gm) / $gmid}]
}

# Width (um) that carries drain current id (A) at gm/ID (S/A) and L (um),
# at -vds and -vsb as for gmid::inverse.
proc ::gmid::width {handle id gmid l args} {
    Number ID $id
    set r [inverse $handle $gmid $l {*}$args]
    return [expr {double($id) / [dict get $r id_w]}]
}

# Sizing for transconductance gm (S) at gm/ID (S/A) and L (um): a dict with
# id, w and the fields of gmid::inverse, scaled to that width (cgg, cdd, gds).
proc ::gmid::size {handle gm gmid l args} {
    set id [drain_current $gm $gmid]
    set r [inverse $handle $gmid $l {*}$args]
    set w [expr {$id / [dict get $r id_w]}]
    dict set r gm $gm
    dict set r id $id
    dict set r w $w
    dict set r gds [expr {$gm / [dict get $r gm_gds]}]
    dict set r cgg [expr {[dict get $r cgg_w] * $w}]
    dict set r cdd [expr {[dict get $r cdd_w] * $w}]
    return $r
}
