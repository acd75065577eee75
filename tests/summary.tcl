if {[catch {open build/tests/counts} channel]} {
    puts "tests: no counts, the test run did not finish"
    exit 1
}
lassign [read $channel] passed failed
close $channel
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
