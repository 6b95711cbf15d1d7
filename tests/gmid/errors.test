# ==============================================================================
# errors.test  loading of hand-written small tables, good and broken
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*

proc case {name} {
    return [file join $::gmidtest::cases $name]
}

# Error message of loading a case table, with the folder cut off.
proc load_error {name} {
    if {![catch {gmid::load [case $name]} msg]} {
        return "loaded as $msg"
    }
    return [string map [list [file normalize $::gmidtest::cases]/ {}] $msg]
}

test errors-1.1 {a missing table fails with the file named} -body {
    load_error no_such_table.tbl
} -result {gmid: table no_such_table.tbl: file does not exist}

test errors-1.2 {a truncated dc section fails} -body {
    load_error truncated.tbl
} -result {gmid: table truncated.tbl: truncated: section dc holds 7 of 12 data lines}

test errors-1.3 {a truncated noise section fails} -body {
    load_error truncated_noise.tbl
} -result {gmid: table truncated_noise.tbl: truncated: section noise holds 2 of 4 data lines}

test errors-1.4 {a short line fails} -body {
    load_error short_line.tbl
} -result {gmid: table short_line.tbl: line 26: 9 fields expected, 8 found (short or long line): "0.5 0.5 0.5 0 1e-6 2e-5 2e-7 7e-15"}

test errors-1.5 {a garbled field fails} -body {
    load_error garbled.tbl
} -result {gmid: table garbled.tbl: line 24: "3.5e-1x5" is not a number}

test errors-1.6 {a count that does not match the axes fails} -body {
    load_error bad_count.tbl
} -result {gmid: table bad_count.tbl: count dc 13 does not match the axes (2 x 1 x 2 x 3 = 12 points)}

test errors-1.7 {a data line off its grid place fails} -body {
    load_error out_of_order.tbl
} -match glob -result {gmid: table out_of_order.tbl: line 28: point (1* 0.5 0* 0*) is not the grid point (l 1 vgs 0 vds 0 vsb 0) expected there}

test errors-1.8 {a file that is no table fails} -body {
    # This test file itself is not a table.
    gmid::load [info script]
} -returnCodes error -match glob -result {gmid: table *errors.test: line *: "gmid-table 1" expected, got * (not a gm/ID table)}

test errors-1.9 {an unknown handle fails} -body {
    gmid::forward nosuchhandle 1 0.5 0.5 0
} -returnCodes error -result {gmid: no table is loaded as "nosuchhandle"}

test errors-2.1 {the good small table loads and gives its grid points back} -body {
    set h [gmid::load [case small_ok.tbl]]
    set f [gmid::forward $h 0.5 0.5 0.5 0]
    lmap q {id gm gds cgg cdd gm_id gamma} {format %.9g [dict get $f $q]}
} -result {1e-06 2e-05 2e-07 7e-15 2.6e-15 20 1.2}

test errors-2.2 {a second grid point, L = 1 um} -body {
    set h [gmid::load [case small_ok.tbl]]
    set f [gmid::forward $h 1 1 0.5 0]
    lmap q {id gm gds} {format %.9g [dict get $f $q]}
} -result {0.0001 0.0005 2.5e-06}

test errors-2.3 {values between nodes lie between the node values} -body {
    set h [gmid::load [case small_ok.tbl]]
    set id [dict get [gmid::forward $h 0.7 0.75 0.5 0] id]
    expr {$id > 5e-7 && $id < 2e-4}
} -result 1

test errors-2.4 {a query off the grid fails with the axis named} -body {
    set h [gmid::load [case small_ok.tbl]]
    gmid::forward $h 0.7 0.5 0.6 0
} -returnCodes error -result {gmid: VDS = 0.6 V is outside the table range 0 V .. 0.5 V}

test errors-2.5 {a negative voltage is refused (pfet tables take magnitudes)} -body {
    set h [gmid::load [case small_ok.tbl]]
    gmid::forward $h 0.7 -0.5 0.5 0
} -returnCodes error -result {gmid: VGS = -0.5 must be >= 0 (pfet tables take magnitudes)}

cleanupTests
