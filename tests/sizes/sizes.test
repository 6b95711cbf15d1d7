# ==============================================================================
# sizes.test  schematic sizes against the sizing output
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing check_sizes.tcl]
set cases [file join $root tests cases sizes]

test sizes-match {a matching netlist gives no difference} -body {
    sizes::compare [sizes::read_sizes $cases/sizes.txt] [sizes::read_netlists $cases/match]
} -result {}

test sizes-wide {a wider pass device and an unlisted resistor are both found} -body {
    join [sizes::compare [sizes::read_sizes $cases/sizes.txt] [sizes::read_netlists $cases/wide]] "\n"
} -result "ldo_pass m1: W 180, sizing 175.000
ldo_pass m1: nf 36, sizing 35
ldo_divider r2: in the schematic, not in the sizing"

test sizes-missing-device {a device of the sizing that the netlist lacks is found} -body {
    set wanted [sizes::read_sizes $cases/sizes.txt]
    dict set wanted ldo_ota,m5 [dict create model nfet_01v8 w 4 l 8 nf 1]
    sizes::compare $wanted [sizes::read_netlists $cases/match]
} -result {{ldo_ota m5: in the sizing, not in the schematic}}

test sizes-garbled {a size that is not a number fails} -body {
    sizes::read_sizes $cases/garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test sizes-no-file {a missing sizing output fails} -body {
    sizes::read_sizes $cases/absent.txt
} -returnCodes error -match glob -result {check_sizes: no file*}

test sizes-no-netlist {an empty netlist folder fails} -setup {
    set empty [makeDirectory empty_netlists]
} -body {
    sizes::read_netlists $empty
} -cleanup {
    removeDirectory empty_netlists
} -returnCodes error -match glob -result {check_sizes: no netlist*}

# The product itself: every device of the LVS netlists against the sizing
test sizes-schematic {the schematics hold the sizes that sizing/size.tcl gives} -body {
    sizes::compare [sizes::read_sizes [file join $root build sizing sizes.txt]] \
        [sizes::read_netlists [file join $root build netlist lvs]]
} -result {}

cleanupTests
