set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set passed 0
set failed 0

# LISTED MISSES
# A test named in tests/misses may fail without failing the run, and must fail while it is listed.
set listed {}
set channel [open [file join $here misses]]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        dict set listed [lindex $line 0] 0
    }
}
close $channel

# Each file runs in its own tclsh, and one that ends without its totals line counts as failed
foreach path [lsort [glob -directory $here $pattern]] {
    set name [file tail $path]
    puts "== $name"
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        set failures {}
        foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
            lappend failures $test
        }
        set missed 0
        foreach test [lsort -unique $failures] {
            if {[dict exists $listed $test]} {
                dict set listed $test 1
                incr missed
            }
        }
        incr passed $pass
        incr failed [expr {$fail - $missed + $skip}]
    } else {
        puts "$name: ended without its totals line"
        incr failed
    }
}
set misses 0
dict for {test seen} $listed {
    if {$seen} {
        incr misses
    } elseif {$pattern eq "*.test"} {
        puts "tests/misses lists $test, which did not fail"
        incr failed
    }
}
file mkdir build/tests
set channel [open build/tests/counts w]
puts $channel "$passed $failed"
close $channel
puts "tests: $passed passed, $failed failed, $misses listed misses"
exit [expr {$failed > 0}]
