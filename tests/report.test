package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] thurl thurl.tcl]
file mkdir [file join $thurl::root build tests tmp]
configure -tmpdir [file join $thurl::root build tests tmp]

set cases [file join $thurl::root tests cases report]

# The devices line that thurl collect writes for proof.tcl
set channel [open [file join $cases devices.txt]]
regexp {^# devices (.*)\n$} [read $channel] -> proof_devices
close $channel

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return $message
}

# A root with the files of one block, whose 1000-sample file holds four offsets of the given sigma
proc proof_root {name design sigma} {
    set root [makeDirectory $name]
    file mkdir $root/designs $root/doc/mc1000
    file copy -force $design $root/designs/proof.tcl
    set offset [expr {$sigma * sqrt(3.0 / 4.0)}]
    set channel [open $root/doc/mc1000/proof.csv w]
    puts $channel "sample,seed,vos_mv,zone_mv"
    foreach sample {1 2 3 4} sign {-1 1 -1 1} {
        puts $channel "$sample,$sample,[expr {$sign * $offset}],0"
    }
    close $channel
    return $root
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A root for thurl proof with the sizing of proof.tcl (10 mV predicted), a sign-off report whose sigma is signoff,
# 1000 samples whose sigma is sigma, a devices line and the rows of a pending list
proc check_root {name signoff sigma {rows {}} {devices default}} {
    set root [makeDirectory $name]
    file mkdir $root/designs $root/build/signoff/proof $root/doc/mc1000 $root/signoff
    file copy -force $::cases/proof.tcl $root/designs/proof.tcl
    set channel [open $::cases/report.json]
    set report [string map [list 10.42897 $signoff] [read $channel]]
    close $channel
    write_file $root/build/signoff/proof/report.json $report

    # 1000 samples of plus and minus one offset
    set lines [list "# Written by thurl collect from signoff sim signoff/proof.toml offset --samples 1000 --corner tt\
        on the extracted netlist at commit 0123456789ab"]
    if {$devices eq "default"} {
        set devices "# devices $::proof_devices"
    }
    if {$devices ne ""} {
        lappend lines $devices
    }
    lappend lines "sample,seed,vos_mv,zone_mv"
    set offset [expr {$sigma * sqrt(999.0 / 1000.0)}]
    for {set sample 1} {$sample <= 1000} {incr sample} {
        lappend lines "$sample,$sample,[expr {$sample % 2 ? -$offset : $offset}],0"
    }
    write_file $root/doc/mc1000/proof.csv [join $lines \n]\n

    set pending "# open items\n\nspread_comparator:*                  not built yet\n"
    foreach row $rows {
        append pending "$row\n"
    }
    write_file $root/signoff/pending $pending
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
    thurl::report::collect test $cases/run 3 $path "test header" [dict get [thurl::sizing::read $cases/proof.tcl] devices]
    thurl::report::read_samples $path
} -cleanup {
    removeFile collected.csv
} -result {-3.5 12 0.5}

test report-collect-7 {the written file names the devices of the sizing on one line, which reads back equal} -body {
    set path [makeFile {} collected.csv]
    set devices [dict get [thurl::sizing::read $cases/proof.tcl] devices]
    thurl::report::collect proof $cases/run 3 $path "Written by thurl collect at commit 0123456789ab" $devices
    set channel [open $path]
    set line [lindex [split [read $channel] \n] 1]
    close $channel
    set header [thurl::report::run_header $path]
    list [expr {$line eq "# devices $proof_devices"}] [expr {[dict get $header devices] eq $proof_devices}] \
        [thurl::report::size_changes [dict get $header devices] $devices] [dict get $header commit]
} -cleanup {
    removeFile collected.csv
} -result {1 1 {} 0123456789ab}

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

test report-proof-6 {a block whose sign-off has not run fails the proof check} -setup {
    set root [check_root unsigned 10.0 10.0]
    file delete $root/build/signoff/proof/report.json
} -body {
    thurl::report::proof_block proof $root
} -result {0 {proof: build/signoff/proof/report.json is missing: FAIL}}


# PROOF CHECK
# The prediction of proof.tcl is 10 mV. A measured 7.752 mV is an error of +29.0%, 7.634 mV of +31.0%,
# 14.085 mV of -29.0% and 14.493 mV of -31.0%.
foreach {name signoff sigma passed errors verdict} {
    1 7.752  10.0   1 {+29.0% against 40 samples (7.75 mV), * against 1000 samples (10.00 mV)} {within 30%: PASS}
    2 7.634  10.0   0 {+31.0% against 40 samples (7.63 mV), * against 1000 samples (10.00 mV)} {more than 30% *: FAIL}
    3 14.085 10.0   1 {-29.0% against 40 samples (14.09 mV), * against 1000 samples (10.00 mV)} {within 30%: PASS}
    4 14.493 10.0   0 {-31.0% against 40 samples (14.49 mV), * against 1000 samples (10.00 mV)} {more than 30% *: FAIL}
    5 10.0   7.752  1 {* against 40 samples (10.00 mV), +29.0% against 1000 samples (7.75 mV)} {within 30%: PASS}
    6 10.0   7.634  0 {* against 40 samples (10.00 mV), +31.0% against 1000 samples (7.63 mV)} {more than 30% *: FAIL}
    7 10.0   14.085 1 {* against 40 samples (10.00 mV), -29.0% against 1000 samples (14.09 mV)} {within 30%: PASS}
    8 10.0   14.493 0 {* against 40 samples (10.00 mV), -31.0% against 1000 samples (14.49 mV)} {more than 30% *: FAIL}
    9 7.634  14.085 0 {+31.0% against 40 samples (7.63 mV), -29.0% against 1000 samples (14.09 mV)} {more than 30% *: FAIL}
    10 14.085 7.634 0 {-29.0% against 40 samples (14.09 mV), +31.0% against 1000 samples (7.63 mV)} {more than 30% *: FAIL}
} {
    test report-check-$name "a 40-sample sigma of $signoff mV and a 1000-sample sigma of $sigma mV against 10 mV" -setup {
        set root [check_root window_$name $signoff $sigma]
    } -body {
        thurl::report::proof_block proof $root
    } -match glob -result [list $passed "proof: prediction 10.00 mV, $errors, $verdict"]
}

# PENDING ROW
set proof_row "thurl:proof:proof                    equation 5 prediction against Monte Carlo"

test report-check-11 {a proof that misses while its row is not pending fails} -setup {
    set root [check_root unlisted 14.493 10.0]
} -body {
    thurl::report::proof_block proof $root
} -match glob -result {0 {*, more than 30% and thurl:proof:proof is not in signoff/pending: FAIL}}

test report-check-12 {a proof that is met while its row is pending fails} -setup {
    set root [check_root met 10.0 10.0 [list $proof_row]]
} -body {
    thurl::report::proof_block proof $root
} -match glob -result {0 {*, within 30% but thurl:proof:proof is still in signoff/pending: FAIL}}

test report-check-13 {a pending proof whose 40-sample sigma misses while the 1000-sample sigma is met passes} -setup {
    set root [check_root open_signoff 7.634 10.0 [list $proof_row]]
} -body {
    thurl::report::proof_block proof $root
} -match glob -result {1 {proof: prediction 10.00 mV, +31.0% against 40 samples *, more than 30% and thurl:proof:proof is pending: PASS}}

test report-check-14 {a pending proof whose 1000-sample sigma misses while the 40-sample sigma is met passes} -setup {
    set root [check_root open_samples 10.0 14.493 [list $proof_row]]
} -body {
    thurl::report::proof_block proof $root
} -match glob -result {1 {*, -31.0% against 1000 samples (14.49 mV), more than 30% and thurl:proof:proof is pending: PASS}}

test report-check-15 {a row whose first word only begins with the key does not count} -setup {
    set root [check_root prefix 14.493 10.0 [list "thurl:proof:proof_wide  not built yet" "# thurl:proof:proof  a comment"]]
} -body {
    thurl::report::proof_block proof $root
} -match glob -result {0 {*, more than 30% and thurl:proof:proof is not in signoff/pending: FAIL}}

# SIZES OF THE 1000 SAMPLES
test report-check-16 {a sample file made from other sizes fails, naming the device} -setup {
    set devices $proof_devices
    dict set devices Mn1 w 0.75
    set root [check_root resized 10.0 10.0 {} "# devices $devices"]
} -body {
    thurl::report::proof_block proof $root
} -match glob -result {0 {*, within 30%, doc/mc1000/proof.csv was made from other sizes than designs/proof.tcl (Mn1): FAIL}}

test report-check-17 {a sample file with a device less fails, naming the device} -setup {
    set root [check_root shorter 10.0 10.0 {} "# devices [dict remove $proof_devices Mop2]"]
} -body {
    thurl::report::proof_block proof $root
} -match glob -result {0 {*, doc/mc1000/proof.csv was made from other sizes than designs/proof.tcl (Mop2): FAIL}}

test report-check-18 {a sample file without a devices line fails} -setup {
    set root [check_root unsized 10.0 10.0 {} ""]
} -body {
    thurl::report::proof_block proof $root
} -match glob -result {0 {*, within 30%, doc/mc1000/proof.csv names no devices: FAIL}}

test report-check-19 {a sample file whose devices line is garbled fails} -setup {
    set root [check_root garbled_sizes 10.0 10.0 {} "# devices Mtail {w 0.6 l 0.15 units 1} Mn1"]
} -body {
    thurl::report::proof_block proof $root
} -result {0 {proof: doc/mc1000/proof.csv: the devices line is not a dict: FAIL}}

# MISSING AND GARBLED INPUTS
test report-check-20 {a garbled sign-off report fails} -setup {
    set root [check_root garbled_report 10.0 10.0]
    file copy -force $cases/garbled.json $root/build/signoff/proof/report.json
} -body {
    thurl::report::proof_block proof $root
} -match glob -result {0 {proof: build/signoff/proof/report.json is not JSON: *: FAIL}}

test report-check-21 {a sign-off report of another sample count fails} -setup {
    set root [check_root twenty 10.0 10.0]
    set channel [open $cases/report.json]
    write_file $root/build/signoff/proof/report.json [string map {{of 40 samples} {of 20 samples}} [read $channel]]
    close $channel
} -body {
    thurl::report::proof_block proof $root
} -result {0 {proof: build/signoff/proof/report.json gives the sigma of 20 samples, not 40: FAIL}}

test report-check-22 {a missing sample file fails} -setup {
    set root [check_root unsampled 10.0 10.0]
    file delete $root/doc/mc1000/proof.csv
} -body {
    thurl::report::proof_block proof $root
} -result {0 {proof: doc/mc1000/proof.csv is missing: FAIL}}

test report-check-23 {a garbled sample file fails} -setup {
    set root [check_root garbled_samples 10.0 10.0]
    file copy -force $cases/garbled.csv $root/doc/mc1000/proof.csv
} -body {
    thurl::report::proof_block proof $root
} -result {0 {proof: doc/mc1000/proof.csv: the line '2,2,4x,1' has an offset that is not a number: FAIL}}

test report-check-24 {a sample file of 999 samples fails} -setup {
    set root [check_root cut_samples 10.0 10.0]
    set channel [open $root/doc/mc1000/proof.csv]
    set text [read $channel]
    close $channel
    write_file $root/doc/mc1000/proof.csv [regsub {\n1000,[^\n]*\n$} $text \n]
} -body {
    thurl::report::proof_block proof $root
} -result {0 {proof: doc/mc1000/proof.csv holds 999 samples, not 1000: FAIL}}

test report-check-25 {a missing sizing fails} -setup {
    set root [check_root unsized_block 10.0 10.0]
    file delete $root/designs/proof.tcl
} -body {
    thurl::report::proof_block proof $root
} -result {0 {proof: designs/proof.tcl: no such sizing file: FAIL}}

test report-check-26 {a garbled sizing fails} -setup {
    set root [check_root garbled_block 10.0 10.0]
    write_file $root/designs/proof.tcl "set block proof\nset devices \{\n"
} -body {
    thurl::report::proof_block proof $root
} -match glob -result {0 {proof: designs/proof.tcl: garbled: *: FAIL}}

test report-check-27 {a missing pending list fails} -setup {
    set root [check_root unlisted_file 14.493 10.0]
    file delete $root/signoff/pending
} -body {
    thurl::report::proof_block proof $root
} -result {0 {proof: signoff/pending is missing: FAIL}}

test report-check-28 {a pending row without a reason fails} -setup {
    set root [check_root garbled_pending 14.493 10.0 thurl:proof:proof]
} -body {
    thurl::report::proof_block proof $root
} -result {0 {proof: signoff/pending: the row 'thurl:proof:proof' gives no reason: FAIL}}

test report-check-29 {a pending row listed twice fails} -setup {
    set root [check_root twice_pending 14.493 10.0 [list $proof_row $proof_row]]
} -body {
    thurl::report::proof_block proof $root
} -result {0 {proof: signoff/pending lists thurl:proof:proof twice: FAIL}}

# COMMAND
test report-check-30 {the command prints a line a fit and a block and fails when one of two blocks fails} -setup {
    set root [check_root two_blocks 10.0 10.0]
    foreach block {proof other} {
        write_file $root/designs/$block.targets "topology latch\nsigma_mv 10\n"
    }
    file copy -force $cases/proof.tcl $root/designs/other.tcl
    file mkdir $root/data
    file copy -force [file join $thurl::root data mismatch.tcl] $root/data/mismatch.tcl
} -body {
    outcome {thurl::report::proof_command $root}
} -output "fit nfet_01v8: *: PASS\nfit pfet_01v8: *: PASS\nother: designs/other.tcl: names block 'proof', not 'other': FAIL\n*proof: prediction 10.00 mV, *: PASS\n" \
    -match glob -result "error: thurl proof: other failed"

# FIT ROWS
# A root with the committed fit, with an nfet miss added when asked, and the rows of a pending list
proc fit_root {name miss rows} {
    set root [makeDirectory $name]
    file mkdir $root/data $root/signoff
    set channel [open [file join $thurl::root data mismatch.tcl]]
    set text [read $channel]
    close $channel
    if {$miss} {
        set row {{type nfet_01v8 w 4 l 1 sigma_mv 2.2 fitted_mv 1.848 residual 0.1905}}
        if {![regsub -line {^set misses \{\}$} $text "set misses {$row}" text]} {
            error "the committed fit has misses already"
        }
    }
    write_file $root/data/mismatch.tcl $text
    write_file $root/signoff/pending [join [concat {{spread_comparator:*  not built yet}} $rows] \n]\n
    return $root
}

test report-fit-rows-1 {a fit with no miss and no pending row passes for both types} -setup {
    set root [fit_root fit_clean 0 {}]
} -body {
    lmap type {nfet_01v8 pfet_01v8} {thurl::report::fit_block $type $root}
} -match glob -result {{1 {fit nfet_01v8: worst residual *, no point over 15%: PASS}} {1 {fit pfet_01v8: *: PASS}}}

test report-fit-rows-2 {a miss without its pending row fails, and the other type still passes} -setup {
    set root [fit_root fit_missed 1 {}]
} -body {
    lmap type {nfet_01v8 pfet_01v8} {lindex [thurl::report::fit_block $type $root] 0}
} -result {0 1}

test report-fit-rows-3 {a miss with its pending row passes} -setup {
    set root [fit_root fit_listed 1 {{thurl:fit:nfet_01v8  one point over 15%}}]
} -body {
    thurl::report::fit_block nfet_01v8 $root
} -match glob -result {1 {fit nfet_01v8: *, 1 points over 15% and thurl:fit:nfet_01v8 is pending: PASS}}

test report-fit-rows-4 {a pending row while no point misses fails} -setup {
    set root [fit_root fit_stale 0 {{thurl:fit:pfet_01v8  one point over 15%}}]
} -body {
    thurl::report::fit_block pfet_01v8 $root
} -match glob -result {0 {fit pfet_01v8: *, no point over 15% but thurl:fit:pfet_01v8 is still in signoff/pending: FAIL}}

test report-fit-rows-5 {a missing fit file fails} -setup {
    set root [fit_root fit_absent 0 {}]
    file delete $root/data/mismatch.tcl
} -body {
    thurl::report::fit_block nfet_01v8 $root
} -result {0 {fit nfet_01v8: data/mismatch.tcl: no such fit file: FAIL}}

test report-fit-rows-6 {a garbled fit file fails} -setup {
    set root [fit_root fit_garbled 0 {}]
    write_file $root/data/mismatch.tcl "set samples \{200\n"
} -body {
    thurl::report::fit_block nfet_01v8 $root
} -match glob -result {0 {fit nfet_01v8: data/mismatch.tcl: garbled: *: FAIL}}

# PREDICTION TABLE
proc table_root {name} {
    set root [check_root $name 10.0 10.0]
    file delete -force $root/build
    write_file $root/designs/proof.targets "topology latch\nsigma_mv 10\n"
    file mkdir $root/data
    file copy $thurl::root/data/mismatch.tcl $root/data/mismatch.tcl
    write_file $root/doc/fit_size_time.txt "# make fit-size-time at commit 89abcdef0123\nwall 52.3 s, user 60.1 s, system 5.2 s on 2 cores\n"
    return $root
}

proc replace_line {path pattern line} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    write_file $path [join [lreplace $lines [lsearch -glob $lines $pattern] [lsearch -glob $lines $pattern] $line] \n]
}

test report-table-1 {the table is built with no sign-off run and names the commits of the samples and of the run time} -setup {
    set root [table_root table]
} -body {
    thurl::report::command $root $root/prediction.md
    set channel [open $root/prediction.md]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [llength [lsearch -all -glob $lines "| sign-off*"]] [llength [lsearch -all -glob $lines "| make mc1000*"]]
} -result [list "<!-- Written by thurl report (tclsh bin/thurl report) from designs/*.tcl, data/mismatch.tcl,\
    doc/mc1000/*.csv and doc/fit_size_time.txt. 1000-sample runs: proof at commit 0123456789ab.\
    Run time at commit 89abcdef0123. -->" 0 1]

test report-table-2 {a sample file whose command names no commit fails} -setup {
    set root [table_root uncommitted]
    replace_line $root/doc/mc1000/proof.csv "# Written*" "# Written by thurl collect from signoff sim"
} -body {
    outcome {thurl::report::command $root $root/prediction.md}
} -match glob -result "error: thurl report: */doc/mc1000/proof.csv: the line '# Written by thurl collect from signoff sim' names no commit"

test report-table-3 {a sample file with a comment line of its own fails} -setup {
    set root [table_root commented]
    replace_line $root/doc/mc1000/proof.csv "# devices*" "# rerun by hand"
} -body {
    outcome {thurl::report::command $root $root/prediction.md}
} -match glob -result "error: thurl report: */doc/mc1000/proof.csv: the line '# rerun by hand' is neither the command nor the devices line"

test report-table-4 {a run-time record whose command names no commit fails} -setup {
    set root [table_root untimed_commit]
    write_file $root/doc/fit_size_time.txt "# make fit-size-time\nwall 52.3 s, user 60.1 s, system 5.2 s on 2 cores\n"
} -body {
    outcome {thurl::report::command $root $root/prediction.md}
} -match glob -result "error: thurl report: */doc/fit_size_time.txt: the line '# make fit-size-time' names no commit"

# FIT TABLE
test report-fit-1 {every miss of a fit is a row of the table, with its signed residual} -setup {
    set root [makeDirectory fit_misses]
    file mkdir $root/data
    set channel [open [file join $thurl::root data mismatch.tcl]]
    set text [read $channel]
    close $channel
    set miss {{type nfet_01v8 w 4 l 1 sigma_mv 2.2 fitted_mv 1.848 residual 0.1905}}
    if {![regsub -line {^set misses \{\}$} $text "set misses {$miss}" text]} {
        error "the committed fit has misses already"
    }
    set channel [open $root/data/mismatch.tcl w]
    puts -nonewline $channel $text
    close $channel
} -body {
    lsearch -inline -all [thurl::report::fit_section $root] {| nfet_01v8 | 4 x 1 |*}
} -result {{| nfet_01v8 | 4 x 1 | 2.2 | 1.848 | +19.05% |}}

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

# COMMIT OF A RUN
# A scratch checkout with one committed design file
proc commit_root {name} {
    set root [makeDirectory $name]
    file mkdir $root/designs $root/doc
    foreach path {designs/block.tcl doc/note.md} {
        set channel [open $root/$path w]
        puts $channel "set block block"
        close $channel
    }
    set git [list git -C $root -c user.name=thurl -c user.email=thurl@localhost]
    exec {*}$git init -q
    exec {*}$git add designs doc
    exec {*}$git commit -q -m first
    return $root
}

proc touch_file {path} {
    set channel [open $path a]
    puts $channel "# changed"
    close $channel
}

test report-commit-1 {a clean checkout gives its commit, and a change outside the design does not stop it} -body {
    set root [commit_root clean_checkout]
    set first [thurl::design_commit $root "thurl report" samples]
    touch_file $root/doc/note.md
    list [expr {$first eq [exec git -C $root rev-parse --short=12 HEAD]}] \
        [expr {[thurl::design_commit $root "thurl report" samples] eq $first}]
} -result {1 1}

test report-commit-2 {an uncommitted change to a design fails} -body {
    set root [commit_root changed_design]
    touch_file $root/designs/block.tcl
    outcome {thurl::design_commit $root "thurl crossings" results}
} -result "error: thurl crossings: the design has changes that are not committed, so the results could name no commit"

# The scratch folder lies inside the project's own checkout, so git is kept from looking above it
test report-commit-3 {a folder that is not a checkout fails} -setup {
    set root [makeDirectory no_checkout]
    set env(GIT_CEILING_DIRECTORIES) [file dirname $root]
} -body {
    outcome {thurl::design_commit $root "thurl report" samples}
} -cleanup {
    unset env(GIT_CEILING_DIRECTORIES)
} -match glob -result "error: thurl report: no commit to name: *"

test report-read-1 {a folder in place of a file is missing} -body {
    outcome {thurl::report::read_text [makeDirectory not_a_file]}
} -match glob -result "error: thurl report: */not_a_file is missing"

cleanupTests
