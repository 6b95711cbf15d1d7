# ==============================================================================
# support.tcl  helpers of the gm/ID tests (sourced by the *.test files)
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5

namespace eval ::gmidtest {
    variable root [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]]
    variable cases [file join $root tests cases gmid]
    variable scratch [file join $root build gmid tests]
}
lappend ::auto_path $::gmidtest::root
package require gmid

# Path of a production table: $GMID_TABLES (default build/gmid) /
# DEVICE_PROCESS.tbl. A missing table is an error, so that a test that needs
# it fails.
proc ::gmidtest::table {device process} {
    set file [::gmid::table_file $device $process]
    if {![file exists $file]} {
        error "table $file is missing: build it with\
               make tables (or gmid/sweep.tcl\
               -device $device -process $process -out $file)"
    }
    return $file
}

# Relative difference of got from want.
proc ::gmidtest::rel {got want} {
    return [expr {($got - $want) / double($want)}]
}

# Direct ngspice operating points of one device: points is a list of
# {L VGS VDS VSB} (magnitudes). Returns one dict per point with id gm gds
# and the totals cgg (cgg + cgso + cgdo) and cdd (cdd + capbd + cgdo).
proc ::gmidtest::op {device process temp points} {
    global env
    variable scratch
    set subckt sky130_fd_pr__$device
    set sign [expr {[string match nfet* $device] ? 1 : -1}]
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set dir [file join $scratch op_${device}_${process}_[pid]]
    file delete -force $dir
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $fh
    set fh [open [file join $dir op.cir] w]
    puts $fh "* direct operating points for the gm/ID lookup test"
    puts $fh ".lib $lib $process"
    puts $fh ".temp $temp"
    set i 0
    foreach p $points {
        lassign $p l vgs vds vsb
        puts $fh "vg$i g$i 0 [expr {$sign * $vgs}]"
        puts $fh "vd$i d$i 0 [expr {$sign * $vds}]"
        puts $fh "vb$i b$i 0 [expr {-$sign * $vsb}]"
        puts $fh "x$i d$i g$i 0 b$i $subckt L=$l W=5 nf=1 ad=1.45 as=1.45\
                  pd=10.58 ps=10.58"
        incr i
    }
    puts $fh ".control"
    puts $fh "op"
    for {set i 0} {$i < [llength $points]} {incr i} {
        set line "echo OP $i"
        foreach q {id gm gds cgg cgso cgdo cdd capbd} {
            append line " \$&@m.x$i.m$subckt\[$q\]"
        }
        puts $fh $line
    }
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set ng [auto_execok ngspice]
    if {$ng eq ""} {
        error "ngspice is not on PATH"
    }
    set env(SPICE_USERINIT_DIR) $dir
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$ng -b op.cir 2>@1} log]
    cd $here
    set out {}
    foreach line [split $log \n] {
        if {[lindex $line 0] ne "OP"} {
            continue
        }
        lassign $line - i id gm gds cgg cgso cgdo cdd capbd
        lappend out [dict create id [expr {abs($id)}] gm $gm gds $gds \
                         cgg [expr {$cgg + $cgso + $cgdo}] \
                         cdd [expr {$cdd + $capbd + $cgdo}]]
    }
    if {[llength $out] != [llength $points]} {
        error "ngspice gave [llength $out] of [llength $points] operating\
               points (exit $rc); log:\n$log"
    }
    file delete -force $dir
    return $out
}
