package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join [file dirname $here] thurl thurl.tcl]

set cases [file join $here cases benches]
set closed [bench::read_file [file join $here cases resolution closed.out]]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return $message
}

# Decision times of an exact exponential, 300 ps an e-fold, decided at 5000 ps for 1 uV
proc synthetic {distances} {
    lmap distance $distances {list $distance [expr {5000.0 - 300.0 * log($distance)}]}
}

# FIT
test resolution-fit-1 {an exact exponential gives its time constant with no residual} -body {
    lassign [thurl::resolution::fit [synthetic {1.5 3 6 12 24}]] slope intercept rms
    list [format %.3f $slope] [format %.3f $intercept] [expr {$rms < 1e-9}]
} -result {-300.000 5000.000 1}

test resolution-fit-2 {the points in the opposite order give the same fit} -body {
    lmap order {{1.5 3 6 12 24} {24 12 6 3 1.5}} {
        lassign [thurl::resolution::fit [synthetic $order]] slope intercept
        format "%.6f %.6f" $slope $intercept
    }
} -result {{-300.000000 5000.000000} {-300.000000 5000.000000}}

test resolution-fit-3 {three points are too few} -body {
    thurl::resolution::fit [synthetic {1.5 3 6}]
} -returnCodes error -result {resolution: 3 decision times, fewer than the 4 a fit needs}

test resolution-fit-4 {a garbled point fails} -body {
    thurl::resolution::fit [list {1.5 4878} {3 4670} {6 4462} {twelve 4254}]
} -returnCodes error -result {resolution: the point {twelve 4254} is not a positive distance and a time}

test resolution-fit-5 {times that grow with the distance fail} -body {
    thurl::resolution::fit {{1.5 4254} {3 4462} {6 4670} {12 4878}}
} -returnCodes error -result {resolution: the decision time does not fall as the input moves away from the trip point}

test resolution-fit-6 {equal distances fail} -body {
    thurl::resolution::fit {{3 4878} {3 4670} {3 4462} {3 4254}}
} -returnCodes error -result {resolution: the distances are all equal}

# READER
test resolution-read-1 {the figures of a run are read, with the printed points} -body {
    set result [thurl::resolution::read $closed]
    list [dict get $result band] [dict get $result open] [dict get $result tau] [llength [dict get $result points]]
} -result {692.805 0 735.49 5}

test resolution-read-2 {a garbled figure fails} -body {
    thurl::resolution::read [bench::edit reader $closed {{band_uv = 692.805} {band_uv = 692.8.05}}]
} -returnCodes error -result {resolution: figure band_uv has the garbled value '692.8.05'}

test resolution-read-3 {a missing band edge fails} -body {
    thurl::resolution::read [bench::edit reader $closed {{band_above_uv = 275.632} {}}]
} -returnCodes error -result {resolution: the run printed no band_above_uv}

test resolution-read-4 {a figure printed twice fails} -body {
    thurl::resolution::read "$closed\nvtrip = 0.5\n"
} -returnCodes error -result {resolution: figure vtrip is printed twice}

test resolution-read-5 {a width that is not the sum of its edges fails} -body {
    thurl::resolution::read [bench::edit reader $closed {{band_uv = 692.805} {band_uv = 693.805}}]
} -returnCodes error -result {resolution: band_uv 693.805 is not band_below_uv plus band_above_uv}

test resolution-read-6 {an open flag other than 0 or 1 fails} -body {
    thurl::resolution::read [bench::edit reader $closed {{band_open = 0} {band_open = 2}}]
} -returnCodes error -result {resolution: band_open is 2, not 0 or 1}

test resolution-read-7 {a band that is not open and has no time constant fails} -body {
    thurl::resolution::read [bench::edit reader $closed {{tau_ps = 735.49} {}}]
} -returnCodes error -result {resolution: the run printed no tau_ps for a band that is not open}

test resolution-read-8 {an open band without a time constant is read} -body {
    set text [bench::edit reader $closed {{band_open = 0} {band_open = 1} {tau_ps = 735.49} {}}]
    set result [thurl::resolution::read $text]
    list [dict get $result open] [dict exists $result tau]
} -result {1 0}

test resolution-read-9 {a decision time without its distance fails} -body {
    thurl::resolution::read [bench::edit reader $closed {{distance_uv_3 = 2503.04} {}}]
} -returnCodes error -result {resolution: the run printed no distance_uv_3}

test resolution-read-10 {a time constant that the printed points do not give fails} -body {
    thurl::resolution::read [bench::edit reader $closed {{tau_ps = 735.49} {tau_ps = 736.49}}]
} -returnCodes error -result {resolution: tau_ps 736.49 differs from 735.5 ps, the fit of the printed decision times}

test resolution-read-11 {an output with no figures fails} -body {
    thurl::resolution::read "resolution: the transient of trip step 0 did not run to 3.1E-08 s\n"
} -returnCodes error -result {resolution: the run printed no vtrip}

# WIDEST BAND
proc band {width open} {
    dict create band $width open $open
}

test resolution-widest-1 {the wider of two found bands, in both orders} -body {
    list [thurl::resolution::widest [list tt [band 0.002 0] slow_cold [band 692.8 0]]] \
        [thurl::resolution::widest [list slow_cold [band 692.8 0] tt [band 0.002 0]]]
} -result {slow_cold slow_cold}

test resolution-widest-2 {an open band ranks above a found band that is wider, in both orders} -body {
    list [thurl::resolution::widest [list found [band 3800 0] open [band 2100 1]]] \
        [thurl::resolution::widest [list open [band 2100 1] found [band 3800 0]]]
} -result {open open}

test resolution-widest-3 {the wider of two open bands, in both orders} -body {
    list [thurl::resolution::widest [list a [band 2100 1] b [band 4000 1]]] \
        [thurl::resolution::widest [list b [band 4000 1] a [band 2100 1]]]
} -result {b b}

test resolution-widest-4 {no results fail} -body {
    thurl::resolution::widest {}
} -returnCodes error -result {resolution: no pairs of label and result to compare}

# SETTINGS
# Each of these fails before its first transient. The trip resolution is 2 x 50 mV / 2^27 = 0.745 nV.
foreach {name from to message} {
    three_multiples {compose multiples values 1.5 3 6 12 24} {compose multiples values 1.5 3 6}
        "at least 4 multiples"
    multiple_one {compose multiples values 1.5 3 6 12 24} {compose multiples values 1 3 6 12 24}
        "a multiple of the band edge of 1 or less lies inside the band"
    equal_multiples {compose multiples values 1.5 3 6 12 24} {compose multiples values 3 3 3 3 3}
        "are all equal and give no slope"
    far_multiple {compose multiples values 1.5 3 6 12 24} {compose multiples values 1.5 3 6 12 25.01}
        "the largest multiple of the outer end lies beyond the 0.05 V of the trip search"
    far_outer {let outer = 2e-3} {let outer = 2.1e-3}
        "the largest multiple of the outer end lies beyond the 0.05 V of the trip search"
    wide_span {let span = 0.05} {let span = 0.0501}
        "the trip search reaches beyond INN plus or minus 50 mV"
    fine_inner {let inner = 1e-9} {let inner = 7.4e-10}
        "the inner end of the edge search lies inside the trip resolution or beyond the outer end"
    zero_base {let least_base = 1e-6} {let least_base = 0}
        "least_base is not above 0 V"
} {
    test resolution-settings-$name "a setting just past its limit ($to) fails the run with no figure" -body {
        lassign [bench::run resolution_$name [bench::deck latch_10mv_resolution [list $from $to]]] code output
        list $code [string match "*resolution: *$message*" $output] [bench::printed $output .]
    } -result {1 1 {}}
}

# The far end of the decision times at exactly 50 mV, and an inner end just above the trip resolution
test resolution-settings-inside {settings just inside their limits give every figure} -body {
    lassign [bench::run resolution_inside [bench::deck latch_10mv_resolution \
        {{compose multiples values 1.5 3 6 12 24} {compose multiples values 1.01 2 4 8 25}
         {let inner = 1e-9} {let inner = 7.5e-10}}]] code output
    set result [thurl::resolution::read $output]
    lassign [lindex [dict get $result points] 0] first
    lassign [lindex [dict get $result points] end] last
    list $code [dict get $result open] [expr {$first > 0 && abs($last / $first - 25 / 1.01) < 1e-3}]
} -result {0 0 1}

# DECK FIT
# Exact decision times in place of the measured ones, in both orders of the multiples
test resolution-deck-fit-1 {the deck fits an exact exponential to its time constant, in both orders} -body {
    set edits [bench::edits $cases/resolution_exact_times.edit]
    set taus {}
    foreach list {{1.5 3 6 12 24} {24 12 6 3 1.5}} {
        lassign [bench::run resolution_exact_[lindex $list 0] [bench::deck latch_10mv_resolution [concat $edits \
            [list {compose multiples values 1.5 3 6 12 24} "compose multiples values $list"]]]] code output
        set result [thurl::resolution::read $output]
        lappend taus $code [format %.3f [dict get $result tau]] [expr {[dict get $result rms] < 1e-3}]
    }
    set taus
} -result {0 300.000 1 0 300.000 1}

test resolution-deck-fit-2 {decision times that grow with the distance fail the run with no figure} -body {
    lassign [bench::run resolution_rising [bench::deck latch_10mv_resolution [bench::edits $cases/resolution_rising_times.edit]]] code output
    list $code [string match "*resolution: the decision time does not fall*" $output] [bench::printed $output .]
} -result {1 1 {}}

# FAILED MEASURES AND TRANSIENTS
# On the schematic netlist at tt
foreach {name edits message} {
    fall_late resolution_fall_late.edit
        "the third falling clock edge was not found in trip step 0"
    output_missing resolution_output_missing.edit
        "the outputs were not read in trip step 0"
    edge_abort resolution_edge_abort.edit
        "the transient of edge step 0 below the trip did not run to 3.1E-08 s"
    decision_pause resolution_decision_pause.edit
        "the transient of decision time 1 did not run to 3.1E-08 s"
    apart_late resolution_apart_late.edit
        "A and Ap did not part by VDD/2 before CLK fell for decision time 1"
} {
    test resolution-fail-$name "$name: the run ends with an error that names its step and prints no figure" -body {
        lassign [bench::run resolution_$name [bench::deck latch_10mv_resolution [bench::edits $cases/$edits]]] code output
        list $code [string match "*resolution: $message*" $output] [bench::printed $output .]
    } -result {1 1 {}}
}

test resolution-fail-high {outputs that are swapped decide high at INN minus 50 mV and fail the run} -body {
    lassign [bench::run resolution_swapped [bench::deck latch_10mv_resolution \
        {{xdut CLK INP INN OUTP OUTN} {xdut CLK INP INN OUTN OUTP}}]] code output
    list $code [string match "*resolution: INN minus 0.05 V already decides high*" $output] [bench::printed $output .]
} -result {1 1 {}}

test resolution-fail-low {a reference at 1.7 V still decides low at INN plus 50 mV and fails the run} -body {
    lassign [bench::run resolution_high_reference [bench::deck latch_10mv_resolution {{Vinn INN 0 0.9} {Vinn INN 0 1.7}}]] code output
    list $code [string match "*resolution: INN plus 0.05 V still decides low*" $output] [bench::printed $output .]
} -result {1 1 {}}

# EXTRACTED LATCHES
# Every signed-off corner resolves all but a few nV, so at tt a band of 1 uV or more is a miss. Slow and
# cold is held to the 10 uV that the mended latches aim for.
set checked {}
set widest {tt 1.0 slow_cold 10.0}

# A run of the check and its figures, kept by label so that a second test reads the same run
proc check {label block corner netlist {edits {}}} {
    global checked
    if {[dict exists $checked $label]} {
        return [dict get $checked $label]
    }
    lassign [bench::run $label [bench::deck ${block}_resolution $edits {} $corner $netlist]] code output
    if {$code != 0} {
        return [list $code {}]
    }
    set result [thurl::resolution::read $output]
    puts [format "%s at %s: trip %.6f mV, band %s uV (%s below, %s above, open %s), tau %s ps (rms %s ps)" \
        $block $corner [dict get $result vtrip] [dict get $result band] [dict get $result below] \
        [dict get $result above] [dict get $result open] \
        [expr {[dict exists $result tau] ? [dict get $result tau] : "none"}] \
        [expr {[dict exists $result rms] ? [dict get $result rms] : "none"}]]
    dict set checked $label [list $code $result]
    list $code $result
}

set extracted {}
foreach block {latch_10mv latch_30mv} {
    dict set extracted $block [bench::extract $block]
    dict for {corner limit} $widest {
        test resolution-$block-$corner "$block extracted at $corner: every input $limit uV or more from the trip point is resolved when CLK falls" -body {
            lassign [check resolution_${block}_$corner $block $corner [dict get $extracted $block]] code result
            list $code [dict get $result open] [expr {[dict get $result band] < $limit}] [dict exists $result tau]
        } -result {0 0 1 1}
    }
}

# HAND CASES
# latch_10mv extracted at tt with its clock-high phase cut from 4.95 ns to 1.7, 1.45 and 1.15 ns
test resolution-wide-1 {a clock-high phase of 1.7 ns leaves a band over 10 uV, found inside the search, with the time constant of tt} -body {
    lassign [check resolution_short_clock latch_10mv tt [dict get $extracted latch_10mv] \
        [bench::edits $cases/resolution_short_clock.edit]] code result
    lassign [check resolution_latch_10mv_tt latch_10mv tt [dict get $extracted latch_10mv]] - nominal
    list $code [dict get $result open] [expr {[dict get $result band] > 10}] \
        [expr {abs([dict get $result tau] / [dict get $nominal tau] - 1) < 0.1}]
} -result {0 0 1 1}

# An input that is unresolved when CLK falls has A and A' apart by less than VDD/2 there, and they part as
# exp(t / tau). A phase 0.25 ns longer therefore narrows the band by exp(0.25 ns / tau), about 10.5 times at
# the 107 ps of tt (35 uV at 1.7 ns against 350 uV at 1.45 ns at commit 80b098f).
test resolution-wide-2 {the band at a 1.45 ns clock-high phase is exp(0.25 ns / tau) times the band at 1.7 ns, within 10%} -body {
    lassign [check resolution_short_clock latch_10mv tt [dict get $extracted latch_10mv] \
        [bench::edits $cases/resolution_short_clock.edit]] - short
    lassign [check resolution_mid_clock latch_10mv tt [dict get $extracted latch_10mv] \
        [bench::edits $cases/resolution_mid_clock.edit]] code middle
    set hand [expr {[dict get $short band] * exp(250.0 / [dict get $short tau])}]
    puts [format "band %.1f uV at 1.45 ns against %.1f uV by hand from %.2f uV at 1.7 ns" \
        [dict get $middle band] $hand [dict get $short band]]
    list $code [dict get $middle open] [expr {abs([dict get $middle band] / $hand - 1) < 0.1}]
} -result {0 0 1}

test resolution-wide-3 {a clock-high phase of 1.15 ns leaves a band open past 2 mV, printed with no time constant} -body {
    lassign [check resolution_cut_clock latch_10mv tt [dict get $extracted latch_10mv] \
        [bench::edits $cases/resolution_cut_clock.edit]] code result
    list $code [dict get $result open] [expr {[dict get $result band] >= 2000}] [dict exists $result tau]
} -result {0 1 1 0}

# With its latch pMOS off, OUTP and OUTN of no input within the 2 mV of the search are VDD/2 apart when
# CLK falls
test resolution-pmos-off {a latch whose pMOS cannot turn on is reported with a band open past 2 mV either side and no time constant} -body {
    lassign [check resolution_pmos_off latch_10mv tt [dict get $extracted latch_10mv] \
        [bench::edits $cases/resolution_pmos_off.edit]] code result
    list $code [dict get $result open] [dict get $result below] [dict get $result above] [dict exists $result tau]
} -result {0 1 2000 2000 0}

cleanupTests
