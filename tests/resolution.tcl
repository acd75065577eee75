source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join $bench::root thurl thurl.tcl]

namespace eval resolution {}

proc resolution::cell {result key} {
    expr {[dict exists $result $key] ? [dict get $result $key] : "-"}
}

# The check on the extracted netlist of each block at each corner, one row a run. A run that fails is
# named at the end and makes the exit status 1.
proc resolution::main {blocks corners} {
    puts "| block | corner | vtrip (mV) | band below (uV) | band above (uV) | band (uV) | open | tau (ps) | fit rms (ps) | run (s) |"
    puts "|---|---|---|---|---|---|---|---|---|---|"
    set results {}
    set failed {}
    foreach block $blocks {
        set extracted [bench::extract $block]
        foreach corner $corners {
            set label resolution_${block}_$corner
            set start [clock milliseconds]
            lassign [bench::run $label [bench::deck ${block}_resolution {} {} $corner $extracted]] code output
            set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
            if {$code != 0} {
                lappend failed "$block at $corner (build/tests/benches/$label.out)"
                continue
            }
            if {[catch {thurl::resolution::read $output} result]} {
                lappend failed "$block at $corner: $result"
                continue
            }
            lappend results "$block at $corner" $result
            puts [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %.1f |" $block $corner \
                [dict get $result vtrip] [dict get $result below] [dict get $result above] \
                [dict get $result band] [dict get $result open] [cell $result tau] [cell $result rms] $seconds]
        }
    }
    if {[llength $results]} {
        puts "widest band: [thurl::resolution::widest $results]"
    }
    if {[llength $failed]} {
        error "resolution: failed runs: [join $failed {; }]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "resolution.tcl"} {
    set corners [expr {[llength $argv] ? $argv : {tt ss ff slow_cold}}]
    if {[catch {resolution::main {latch_10mv latch_30mv} $corners} message]} {
        puts stderr $message
        exit 1
    }
}
