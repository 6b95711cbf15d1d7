# ==============================================================================
# all.tcl  runs every tcltest file of the project
# ==============================================================================

# Each file runs in its own tclsh, so one file's state cannot leak into the
# next. A file that prints no tcltest summary counts as failed.
set root [file dirname [file dirname [file normalize [info script]]]]
set files [lsort [glob -directory [file join $root tests] */*.test]]

set passed 0
set failed 0
set skipped 0
set broken {}
foreach path $files {
    set name [file join [file tail [file dirname $path]] [file tail $path]]
    catch {exec [info nameofexecutable] $path 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    if {$fail} {
        lappend broken $name
    }
}

if {[llength $broken]} {
    puts "failing files: [join $broken {, }]"
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
