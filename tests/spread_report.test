package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] thurl thurl.tcl]
file mkdir [file join $thurl::root build tests tmp]
configure -tmpdir [file join $thurl::root build tests tmp]

set cases [file join $thurl::root tests cases spread_report]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return $message
}

# SAMPLES OF A RUN
test spread-runs-1 {a run with every figure is ok, and one that the bench voided as stuck in wide mode keeps its narrow figures} -body {
    thurl::report::spread_samples [file join $cases runs] 2
} -result {{1 11 ok -9 31 -1 0} {2 12 stuck_wide 14 {} 1 {}}}

test spread-runs-2 {a run without its figures that names no stuck mode fails} -body {
    outcome {thurl::report::spread_samples [file join $cases broken] 1}
} -match glob -result {error: thurl report: */tt_sample_1/run.log gives no vos_wide, hysteresis_narrow, hysteresis_wide and no mode that never trips}

test spread-runs-3 {more samples than the run holds fails} -body {
    outcome {thurl::report::spread_samples [file join $cases runs] 3}
} -match glob -result {error: thurl report: */tt_sample_3/run.sp is missing}

# SAMPLE FILE
test spread-samples-1 {the samples of each mode leave out those stuck in it, and the stuck ones are counted} -body {
    set samples [thurl::report::read_spread_samples [file join $cases samples.csv]]
    lmap key {narrow wide hysteresis_narrow hysteresis_wide stuck_narrow stuck_wide count} {dict get $samples $key}
} -result {{-10 10 12} {-30 30} {0 -1 1} {1 0} 1 1 4}

foreach {name file message} {
    2 status.csv "the line '2,12,tripped,10,30,-1,0' has the status 'tripped'"
    3 short.csv "the line '2,12,ok,10,30,-1' does not hold seven fields"
    4 nan.csv "the line '2,12,ok,10,nan,-1,0' has a wide figure that is not a number"
    5 twice.csv "sample 1 appears twice"
} {
    test spread-samples-$name "a wrong sample file fails: $file" -body {
        outcome {thurl::report::read_spread_samples [file join $cases $file]}
    } -match glob -result "error: thurl report: */$file: $message"
}

# SIGN-OFF VALUES
test spread-values-1 {the 40-sample sigma of a mode is read at tt, not at another corner} -body {
    thurl::report::signoff_row_sigma [file join $cases values.csv] offset_sigma_narrow
} -result {12.5 40}

test spread-values-2 {a sigma printed as nan fails} -body {
    outcome {thurl::report::signoff_row_sigma [file join $cases values.csv] offset_sigma_wide}
} -match glob -result {error: thurl report: */values.csv: the offset_sigma_wide row at tt gives 'nan', not a number}

test spread-values-3 {a row with no value at tt fails} -body {
    outcome {thurl::report::signoff_row_sigma [file join $cases values.csv] hysteresis_wide}
} -match glob -result {error: thurl report: */values.csv gives 0 values of hysteresis_wide at tt, not one}

# PROOF
# A root with the committed design, a 1000-sample file whose narrow and wide offsets have the given sigmas,
# the sign-off values of both modes and a pending list
proc spread_root {name narrow wide signoff_narrow signoff_wide pending} {
    set root [makeDirectory $name]
    file mkdir $root/designs $root/doc/mc1000 $root/signoff $root/build/signoff/spread_comparator/spec
    file copy -force [file join $thurl::root designs spread_comparator.tcl] $root/designs/spread_comparator.tcl
    set devices [thurl::report::device_line [dict get [thurl::design spread_comparator] devices]]
    set lines [list "# Written by thurl collect from signoff sim signoff/spread_comparator.toml offset --samples 1000 --corner tt on the schematic at commit 0123456789ab" \
        "# devices $devices" "sample,seed,status,vos_narrow_mv,vos_wide_mv,hysteresis_narrow_mv,hysteresis_wide_mv"]
    for {set sample 1} {$sample <= 1000} {incr sample} {
        set sign [expr {$sample % 2 ? -1 : 1}]
        set scale [expr {sqrt(999.0 / 1000.0)}]
        lappend lines [format "%d,%d,ok,%.6f,%.6f,0,0" $sample $sample [expr {$sign * $narrow * $scale}] [expr {$sign * $wide * $scale}]]
    }
    set channel [open $root/doc/mc1000/spread_comparator.csv w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open $root/build/signoff/spread_comparator/spec/values.csv w]
    puts $channel "row,where,value,unit,netlist"
    puts $channel "offset_sigma_narrow,\"tt, sigma of 40 samples\",$signoff_narrow,mV,schematic"
    puts $channel "offset_sigma_wide,\"tt, sigma of 40 samples\",$signoff_wide,mV,schematic"
    close $channel
    set channel [open $root/signoff/pending w]
    puts $channel $pending
    close $channel
    return $root
}

set design [thurl::design spread_comparator]
set narrow [dict get $design prediction narrow equation14_mv]
set wide [dict get $design prediction wide equation14_mv]

test spread-proof-1 {both modes within 30% and not pending pass} -body {
    set root [spread_root proof1 $narrow $wide $narrow $wide ""]
    lmap {passed line} [thurl::report::proof_spread spread_comparator $root] {set passed}
} -result {1 1}

test spread-proof-2 {a mode 31% off on the 1000 samples fails unless it is pending, and the other mode is judged on its own} -body {
    set root [spread_root proof2 [expr {$narrow / 0.69}] $wide $narrow $wide ""]
    set first [lmap {passed line} [thurl::report::proof_spread spread_comparator $root] {set passed}]
    set root [spread_root proof3 [expr {$narrow / 0.69}] $wide $narrow $wide "thurl:proof:spread_narrow  misses"]
    list $first [lmap {passed line} [thurl::report::proof_spread spread_comparator $root] {set passed}]
} -result {{0 1} {1 1}}

test spread-proof-3 {a mode 31% off on the 40 samples only, in the wide mode this time, fails unless pending} -body {
    set root [spread_root proof4 $narrow $wide $narrow [expr {$wide / 0.69}] ""]
    set first [lmap {passed line} [thurl::report::proof_spread spread_comparator $root] {set passed}]
    set root [spread_root proof5 $narrow $wide $narrow [expr {$wide / 0.69}] "thurl:proof:spread_wide  misses"]
    list $first [lmap {passed line} [thurl::report::proof_spread spread_comparator $root] {set passed}]
} -result {{1 0} {1 1}}

test spread-proof-4 {a mode within 30% that is still pending fails} -body {
    set root [spread_root proof6 $narrow $wide $narrow $wide "thurl:proof:spread_wide  misses"]
    lmap {passed line} [thurl::report::proof_spread spread_comparator $root] {set passed}
} -result {1 0}

test spread-proof-5 {a missing sign-off run fails both modes} -body {
    set root [spread_root proof7 $narrow $wide $narrow $wide ""]
    file delete $root/build/signoff/spread_comparator/spec/values.csv
    lmap {passed line} [thurl::report::proof_spread spread_comparator $root] {set passed}
} -result {0 0}

test spread-proof-6 {a sign-off run with no sigma of a mode leaves that mode open while it is pending, and fails it otherwise} -body {
    set root [spread_root proof8 $narrow $wide $narrow $wide "thurl:proof:spread_wide  a void run"]
    set channel [open $root/build/signoff/spread_comparator/spec/values.csv w]
    puts $channel "row,where,value,unit,netlist\noffset_sigma_narrow,\"tt, sigma of 40 samples\",$narrow,mV,schematic"
    close $channel
    set open [lmap {passed line} [thurl::report::proof_spread spread_comparator $root] {set passed}]
    set root [spread_root proof9 $narrow $wide $narrow $wide ""]
    set channel [open $root/build/signoff/spread_comparator/spec/values.csv w]
    puts $channel "row,where,value,unit,netlist\noffset_sigma_narrow,\"tt, sigma of 40 samples\",$narrow,mV,schematic"
    close $channel
    list $open [lmap {passed line} [thurl::report::proof_spread spread_comparator $root] {set passed}]
} -result {{1 1} {1 0}}

cleanupTests
