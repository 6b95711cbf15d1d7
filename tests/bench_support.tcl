# ==============================================================================
# bench_support.tcl  runs a product bench on a toy circuit
# ==============================================================================

package require tcltest

# The bench's ldo.spice include is replaced by the toy, and parameters are
# appended before .end, where the last .param wins. The toys hold no kit
# device, so no model library is loaded.
proc run_bench {root bench toy {parameters {}}} {
    set channel [open [file join $root benches $bench]]
    set deck [read $channel]
    close $channel
    if {[regsub {(?n)^\.include \.\./spice/ldo\.spice$} $deck ".include $toy" deck] != 1} {
        error "bench_support: benches/$bench has no .include ../spice/ldo.spice line"
    }
    foreach {name value} $parameters {
        regsub {(?n)^\.end$} $deck ".param $name=$value\n.end" deck
    }
    set folder [::tcltest::makeDirectory bench_run]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set pwd [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp 2>@1} log
    cd $pwd
    ::tcltest::removeDirectory bench_run
    return $log
}

# A figure that the bench printed as "name = number", or "" where none
proc figure {log name} {
    if {![regexp "(?n)^$name\\s*=\\s*(\\S+)" $log -> value]} {
        return ""
    }
    return $value
}
