package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] thurl thurl.tcl]
file mkdir [file join $thurl::root build tests tmp]
configure -tmpdir [file join $thurl::root build tests tmp]

set cases [file join $thurl::root tests cases report]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return $message
}

# A root with the files of one block, whose 1000-sample file holds four offsets of the given sigma
proc proof_root {name design sigma} {
    set root [makeDirectory $name]
    file mkdir $root/designs $root/build/signoff/proof $root/doc/mc1000
    file copy -force $design $root/designs/proof.tcl
    file copy -force $::cases/report.json $root/build/signoff/proof/report.json
    set offset [expr {$sigma * sqrt(3.0 / 4.0)}]
    set channel [open $root/doc/mc1000/proof.csv w]
    puts $channel "sample,seed,vos_mv,zone_mv"
    foreach sample {1 2 3 4} sign {-1 1 -1 1} {
        puts $channel "$sample,$sample,[expr {$sign * $offset}],0"
    }
    close $channel
    return $root
}

# SIGN-OFF SIGMA
test report-signoff-1 {the sigma and sample count of the offset row} -body {
    thurl::report::signoff_sigma $cases/report.json
} -result {10.42897 40}

test report-signoff-2 {a missing report fails} -body {
    outcome {thurl::report::signoff_sigma $cases/absent.json}
} -match glob -result "error: thurl report: */absent.json is missing"

test report-signoff-3 {a report with no offset row fails} -body {
    outcome {thurl::report::signoff_sigma $cases/no_row.json}
} -match glob -result "error: thurl report: */no_row.json has no offset_sigma row"

test report-signoff-4 {an offset row with no sample count fails} -body {
    outcome {thurl::report::signoff_sigma $cases/no_count.json}
} -match glob -result "error: thurl report: */no_count.json: the offset_sigma row reads *, with no sigma and sample count"

test report-signoff-5 {a cut report fails} -body {
    outcome {thurl::report::signoff_sigma $cases/garbled.json}
} -match glob -result "error: thurl report: */garbled.json is not JSON: *"

# SAMPLES OF A RUN
test report-collect-1 {the offsets and seeds of every sample, in sample order} -body {
    thurl::report::samples $cases/run 3
} -result {{1 1 -3.5 1} {2 2 12 0} {3 3 0.5 2}}

test report-collect-2 {a run with fewer samples than asked fails} -body {
    outcome {thurl::report::samples $cases/run 4}
} -match glob -result "error: thurl report: */run/tt_sample_4/run.sp is missing"

test report-collect-3 {a run with more samples than asked fails} -body {
    outcome {thurl::report::samples $cases/run 2}
} -match glob -result "error: thurl report: */run holds 3 samples, not 2"

test report-collect-4 {a garbled offset fails} -body {
    outcome {thurl::report::samples $cases/garbled_run 1}
} -match glob -result "error: thurl report: */garbled_run/tt_sample_1/run.log: vos reads '-3.5e', not a number"

test report-collect-5 {a sample without an offset fails} -body {
    outcome {thurl::report::samples $cases/missing_run 1}
} -match glob -result "error: thurl report: */missing_run/tt_sample_1/run.log gives no vos"

test report-collect-6 {the written file reads back with the same offsets} -body {
    set path [makeFile {} collected.csv]
    thurl::report::collect test $cases/run 3 $path "test header"
    thurl::report::read_samples $path
} -cleanup {
    removeFile collected.csv
} -result {-3.5 12 0.5}

# SAMPLE FILES
test report-samples-1 {mean and sigma of four offsets against a hand calculation} -body {
    lassign [thurl::report::statistics [thurl::report::read_samples $cases/samples.csv]] mean sigma count
    # mean (-2 + 4 - 6 + 8) / 4 = 1, squares 9 + 9 + 49 + 49 = 116, sigma sqrt(116 / 3) = 6.2183
    list $mean [format %.4f $sigma] $count
} -result {1.0 6.2183 4}

foreach {name file message} {
    2 garbled.csv "the line '2,2,4x,1' has an offset that is not a number"
    3 twice.csv "sample 1 appears twice"
    4 header.csv "the header reads 'sample,seed,vos'"
    5 short.csv "the line '1,1,-2' does not hold four fields"
} {
    test report-samples-$name "a sample file that is wrong fails: $file" -body {
        outcome {thurl::report::read_samples $cases/$file}
    } -match glob -result "error: thurl report: */$file: $message"
}

test report-samples-6 {a missing sample file fails} -body {
    outcome {thurl::report::read_samples $cases/absent.csv}
} -match glob -result "error: thurl report: */absent.csv is missing"

test report-samples-7 {one sample gives no sigma} -body {
    outcome {thurl::report::statistics {3.0}}
} -result "error: thurl report: a sigma needs at least two samples, not 1"

# PROOF WINDOW
# The prediction is 10 mV, so 30% is crossed at a measured sigma of 14.286 mV
test report-proof-1 {a measured sigma of 14.2 mV is within 30% of the prediction} -setup {
    set thurl::report::proof_samples 4
    set root [proof_root within $cases/proof.tcl 14.2]
} -body {
    set lines [thurl::report::block_section proof $root]
    list [string match "*-29.6%*" [join $lines]] [string match "*is within 30% of the 4-sample sigma*" [join $lines]]
} -cleanup {
    set thurl::report::proof_samples 1000
} -result {1 1}

test report-proof-2 {a measured sigma of 14.3 mV misses and keeps the proof row open} -setup {
    set thurl::report::proof_samples 4
    set root [proof_root miss $cases/proof.tcl 14.3]
} -body {
    string match "*misses the 4-sample sigma by -30.1%, more than 30%, so thurl:proof:proof stays open*" \
        [join [thurl::report::block_section proof $root]]
} -cleanup {
    set thurl::report::proof_samples 1000
} -result 1

test report-proof-3 {a prediction above the measured sigma misses by the same rule} -setup {
    set thurl::report::proof_samples 4
    set root [proof_root over $cases/proof.tcl 7.6]
} -body {
    string match "*misses the 4-sample sigma by +31.6%*" [join [thurl::report::block_section proof $root]]
} -cleanup {
    set thurl::report::proof_samples 1000
} -result 1

test report-proof-4 {a sample file of the wrong size fails} -setup {
    set root [proof_root count $cases/proof.tcl 10.0]
} -body {
    outcome {thurl::report::block_section proof $root}
} -match glob -result "error: thurl report: doc/mc1000/proof.csv holds 4 samples, not 1000"

test report-proof-5 {a sizing with no prediction fails} -setup {
    set thurl::report::proof_samples 4
    set root [proof_root bare $cases/proof.tcl 10.0]
    set channel [open $cases/proof.tcl]
    regexp {^(.*?)set prediction} [read $channel] -> text
    close $channel
    set channel [open $root/designs/proof.tcl w]
    puts $channel $text
    close $channel
} -body {
    outcome {thurl::report::block_section proof $root}
} -cleanup {
    set thurl::report::proof_samples 1000
} -result "error: thurl report: designs/proof.tcl has no prediction"

test report-proof-6 {a block whose sign-off has not run fails} -setup {
    set thurl::report::proof_samples 4
    set root [proof_root unsigned $cases/proof.tcl 10.0]
    file delete $root/build/signoff/proof/report.json
} -body {
    outcome {thurl::report::block_section proof $root}
} -cleanup {
    set thurl::report::proof_samples 1000
} -match glob -result "error: thurl report: */build/signoff/proof/report.json is missing"

# FIT TABLE
test report-fit-1 {every miss of the committed fit is a row of the table, with its signed residual} -body {
    set lines [thurl::report::fit_section $thurl::root]
    set fit [thurl::fit::read [file join $thurl::root data mismatch.tcl]]
    set missing {}
    foreach miss [dict get $fit misses] {
        set row [format "| %s | %s x %s | %s | %s | %s |" [dict get $miss type] [dict get $miss w] [dict get $miss l] \
            [dict get $miss sigma_mv] [dict get $miss fitted_mv] [format %+.2f%% [expr {100 * [dict get $miss residual]}]]]
        if {$row ni $lines} {
            lappend missing $row
        }
    }
    list [llength [dict get $fit misses]] $missing
} -match glob -result {[1-9]* {}}

# RUN TIME
proc timing_root {name text} {
    set root [makeDirectory $name]
    file mkdir $root/doc
    if {$text ne ""} {
        set channel [open $root/doc/fit_size_time.txt w]
        puts $channel $text
        close $channel
    }
    return $root
}

test report-time-1 {the time record gives wall time, CPU time as user plus system, and the core count} -body {
    set root [timing_root timed "# make fit-size-time at commit 0123456789ab\nwall 52.3 s, user 60.1 s, system 5.2 s on 2 cores"]
    lindex [thurl::report::timing_section $root] 2
} -result "The fit and the sizing of both latches took 52.3 s of wall time and 65.3 s of CPU time on 2 cores (make fit-size-time at commit 0123456789ab)."

test report-time-2 {a missing time record fails} -body {
    outcome {thurl::report::timing_section [timing_root untimed ""]}
} -match glob -result "error: thurl report: */doc/fit_size_time.txt is missing"

test report-time-3 {a record without the system time fails} -body {
    outcome {thurl::report::timing_section [timing_root cut "# make fit-size-time\nwall 52.3 s, user 60.1 s on 2 cores"]}
} -result "error: thurl report: doc/fit_size_time.txt gives no wall, user and system time and no core count"

cleanupTests
