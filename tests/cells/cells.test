# ==============================================================================
# cells.test  committed schematics against their generator
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cells {ldo_enable ldo_bias ldo_ota ldo_pass ldo_cc ldo_divider}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test cells-typed-out {cells/draw_cells.py types out exactly the committed files} -setup {
    set folder [makeDirectory drawn_cells]
} -body {
    exec python3 [file join $root cells draw_cells.py] $folder
    set differ {}
    foreach cell $cells {
        foreach suffix {sch sym} {
            set name $cell.$suffix
            if {[contents [file join $folder $name]] ne [contents [file join $root cells $name]]} {
                lappend differ $name
            }
        }
    }
    set differ
} -cleanup {
    removeDirectory drawn_cells
} -result {}

cleanupTests
