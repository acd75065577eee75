set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set passed 0
set failed 0
# Each file runs in its own tclsh, and one that ends without its totals line counts as failed
foreach path [lsort [glob -directory $here $pattern]] {
    set name [file tail $path]
    puts "== $name"
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
    } else {
        puts "$name: ended without its totals line"
        incr failed
    }
}
file mkdir build/tests
set channel [open build/tests/counts w]
puts $channel "$passed $failed"
close $channel
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
