# ==============================================================================
# noise.test  the noise bench's restored bodies on an ideal loop
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases noise]

source [file join $root tests bench_support.tcl]

proc near {value expected fraction} {
    if {![string is double -strict $value]} {
        return "no value"
    }
    expr {abs($value / $expected - 1) < $fraction}
}

# With the loop ideal, vfb holds vref. A body noise e in one of the 5 upper
# units reaches vout whole, and one in the 9 lower units as e 5/9, so the
# bodies add 4kT Rb (5 + 9 (5/9)^2) at every frequency. The 10 kOhm on vref
# and the heads reach vout through 14/9 as the kit models them.
set four_kt   [expr {4 * 1.380649e-23 * 300.15}]
set body      25e3
set head      100.0
set gain      [expr {14.0 / 9}]
set bodies    [expr {$four_kt * $body * (5 + 9 * (5.0 / 9) ** 2)}]
set kit       [expr {$four_kt * (10e3 * $gain ** 2 + $head * (5 + 9 * (5.0 / 9) ** 2))}]
set band      [expr {100e3 - 10}]

set run [run_bench $root noise.sp [file join $cases toy_noise.spice]]

test noise-divider {the divider's bodies over 10 Hz to 100 kHz} -body {
    near [figure $run divider_uv] [expr {sqrt($bodies * $band) * 1e6}] 0.005
} -result 1

test noise-bias {a bias string behind a current source adds nothing} -body {
    expr {abs([figure $run bias_uv]) < 1e-3}
} -result 1

test noise-kit-spot {the kit's density at 1 kHz is the reference resistor and the heads} -body {
    near [figure $run kit_1k_nv] [expr {sqrt($kit) * 1e9}] 0.005
} -result 1

test noise-restored-spot {the restored density at 1 kHz adds the bodies} -body {
    near [figure $run restored_1k_nv] [expr {sqrt($kit + $bodies) * 1e9}] 0.005
} -result 1

test noise-restored-total {the restored total adds the bodies' power to the kit's} -body {
    set kit_uv [figure $run kit_uv]
    set divider_uv [figure $run divider_uv]
    near [figure $run restored_uv] [expr {sqrt($kit_uv ** 2 + $divider_uv ** 2)}] 1e-4
} -result 1

# A 15th unit that the bench does not list leaves the string unspanned.
test noise-unlisted {an unlisted divider unit gives no figure} -body {
    set log [run_bench $root noise.sp [file join $cases toy_extra.spice]]
    list [figure $log restored_uv] [regexp {Error: the operating point does not regulate} $log]
} -result {{} 1}

cleanupTests
