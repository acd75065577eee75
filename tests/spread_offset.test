package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

set cases [file join $here cases benches]
set bench spread_comparator_offset
set printed {^(vos|zone|hysteresis)_(narrow|wide)$}
set all_figures [lsort {vos_narrow zone_narrow hysteresis_narrow vos_wide zone_wide hysteresis_wide}]
set ramp_center "      let start = trip - step*(count - 1)/2\n"
set down_start "      let start = top\n"

proc offset_run {label edits} {
    bench::run $label [bench::deck $::bench $edits]
}

# Each figure of a run less the nominal one, in the order of names
proc moved {output names} {
    set values [bench::figures $output]
    set result {}
    foreach name $names {
        lappend result [expr {[dict get $values $name] - [dict get $::nominal $name]}]
    }
    return $result
}

proc within {values expected tolerance} {
    foreach value $values {
        if {abs($value - $expected) > $tolerance} {
            return 0
        }
    }
    return 1
}

# NOMINAL OFFSET
lassign [offset_run spread_nominal {}] code output
set nominal [bench::figures $output]
set nominal_output $output

test spread-nominal-1 {the nominal comparator trips within a ramp step of INN in both modes} -body {
    list $code [within [list [dict get $nominal vos_narrow] [dict get $nominal vos_wide]] 0 1.0]
} -result {0 1}

test spread-nominal-2 {both modes print their offset, zone and hysteresis and nothing else} -body {
    lsort [bench::printed $nominal_output .]
} -result $all_figures

test spread-nominal-3 {both modes are measured in one run, narrow first} -body {
    list [regexp -all {offset: narrow ramp [0-3] trip} $nominal_output] \
        [regexp -all {offset: wide ramp [0-3] trip} $nominal_output] \
        [expr {[string first "offset: narrow ramp 3 trip" $nominal_output] < [string first "offset: wide ramp 0 trip" $nominal_output]}]
} -result {4 4 1}

# SHIFTED INPUT
test spread-shift-1 {20 mV in series with INP, V(gate) = V(INP) + 20 mV, moves both vos figures by -20 mV} -body {
    lassign [offset_run spread_shift_inp {{xdut CLK INP INN S} {Vshift GATE INP 0.02\nxdut CLK GATE INN S}}] code output
    set shifts [moved $output {vos_narrow vos_wide}]
    list $code [within $shifts -20 1.0] $shifts
} -match glob -result {0 1 *}

# NO TRIP POINT
# With INN lowered to 0.1 V the comparator can still trip inside the input range, so the case that decides
# high throughout lifts INP instead.
foreach {name input shift mode} {
    high_inn INN {0.8} narrow
    high_inp INP {0.8} narrow
    wide_only INN {0.8*v(S)/v(VDD)} wide
} {
    test spread-stuck-$name "a comparator that never trips in $mode mode ($shift V in series with $input) voids the run with no figure" -body {
        set instance [string map [list $input GATE] {xdut CLK INP INN S}]
        lassign [offset_run spread_stuck_$name [list {xdut CLK INP INN S} "Bshift GATE $input V = $shift\\n$instance"]] code output
        list $code [string match "*offset: the $mode comparator never trips between 0.2 and 1.6 V so the run is void*" $output] \
            [bench::printed $output .]
    } -result {1 1 {}}
}

# MEMORY
# A source in series with INN follows a 20 ns RC of OUTP. After a run of low decisions it lifts INN by
# 3 mV, and after a run of high decisions it lowers INN by 3 mV, so the comparator is built with 6 mV of
# hysteresis and an up trip 3 mV high.
test spread-memory-1 {a comparator built with 6 mV of hysteresis reports it in both modes, within a step} -body {
    lassign [offset_run spread_memory [bench::edits $cases/spread_memory.edit]] code output
    set hysteresis [moved $output {hysteresis_narrow hysteresis_wide}]
    set offsets [moved $output {vos_narrow vos_wide}]
    list $code [within $hysteresis 6 1.0] [within $offsets 3 1.0] $hysteresis $offsets
} -match glob -result {0 1 1 * *}

# WARM-UP DECISIONS
# The forcing edit tells an up window from a down one by the sign of v(RSTEP), and releases the outputs at
# 22 ns, while CLK is low before the first read edge.
test spread-warmup-1 {the forcing edit holds both warm-up decisions high in an up window and low in a down window} -body {
    lassign [bench::run spread_warmup_check [bench::deck $bench [bench::edits $cases/spread_warmup_forced.edit] \
        [bench::read_file $cases/spread_warmup_check.ctl]]] code output
    set values [bench::figures $output]
    list $code [expr {[dict get $values first_up] > 1.5 && [dict get $values second_up] > 1.5}] \
        [expr {[dict get $values first_down] < -1.5 && [dict get $values second_down] < -1.5}]
} -result {0 1 1}

test spread-warmup-2 {without the edit the same warm-up decisions are low in the up window and high in the down window} -body {
    lassign [bench::run spread_warmup_free [bench::deck $bench {} [bench::read_file $cases/spread_warmup_check.ctl]]] code output
    set values [bench::figures $output]
    list $code [expr {[dict get $values first_up] < -1.5 && [dict get $values second_up] < -1.5}] \
        [expr {[dict get $values first_down] > 1.5 && [dict get $values second_down] > 1.5}]
} -result {0 1 1}

test spread-warmup-3 {warm-up decisions forced wrong in every window leave every figure at its nominal value} -body {
    lassign [offset_run spread_warmup_forced [bench::edits $cases/spread_warmup_forced.edit]] code output
    set shifts [moved $output {vos_narrow hysteresis_narrow vos_wide hysteresis_wide}]
    list $code [within $shifts 0 1.0] [string match "*starts*" $output] $shifts
} -match glob -result {0 1 0 *}

# RAMP WINDOWS
# Each case moves one window off the trip point, in both modes
foreach {name anchor ramp message} {
    up_high ramp_center 1 "starts high"
    up_low ramp_center 2 "ends low"
    down_low down_start 3 "starts low"
    down_high down_start 3 "ends high"
} {
    test spread-ramp-$name "a ramp $ramp window that [lindex $message 0] [lindex $message 1] is moved once and still finds the trip" -body {
        set anchor_line [set $anchor]
        lassign [offset_run spread_ramp_$name \
            [list $anchor_line "$anchor_line[bench::read_file $cases/spread_ramp_$name.ctl]"]] code output
        set shifts [moved $output {vos_narrow hysteresis_narrow vos_wide hysteresis_wide}]
        list $code [string match "*offset: narrow ramp $ramp from * V $message*offset: wide ramp $ramp from * V $message*" $output] \
            [within $shifts 0 1.0] $shifts
    } -match glob -result {0 1 1 *}
}

foreach {name anchor ramp} {
    up_void ramp_center 1
    down_void down_start 3
} {
    test spread-ramp-$name "a ramp $ramp window with no trip even after its move voids the run" -body {
        set anchor_line [set $anchor]
        lassign [offset_run spread_ramp_$name \
            [list $anchor_line "$anchor_line[bench::read_file $cases/spread_ramp_$name.ctl]"]] code output
        list $code [string match "*offset: narrow ramp $ramp has no trip point in its window so the run is void*" $output] \
            [bench::printed $output .]
    } -result {1 1 {}}
}

# FAILED TRANSIENTS AND READS
foreach {name what message} {
    abort {a transient that aborts in the second narrow ramp, leaving the first ramp's plot current,}
        "offset: the narrow transient of ramp 1 from * V did not run to 2.2E-07 s so the run is void"
    abort_wide {a transient that aborts in the wide down ramp, after the narrow mode is measured,}
        "offset: the wide transient of ramp 3 from * V did not run to 2.2E-07 s so the run is void"
    pause {a transient that stops part way}
        "offset: the narrow transient of ramp 0 from 0.2 V did not run to 3.1E-07 s so the run is void"
    read_late {a last decision read past the end of the transient}
        "offset: the narrow decisions of ramp 0 are missing or end before the last read so the run is void"
    missing_outp {an OUTP that the transient does not hold}
        "offset: the narrow decisions of ramp 0 are missing or end before the last read so the run is void"
    missing_inn {an INN that the transient does not hold}
        "offset: INN was not read in the narrow transient of ramp 0 so the run is void"
} {
    test spread-void-$name "$what voids the run with no figure" -body {
        lassign [offset_run spread_$name [bench::edits $cases/spread_$name.edit]] code output
        list $code [string match "*$message*" $output] [bench::printed $output .]
    } -result {1 1 {}}
}

# RAMP LISTS
set steps "compose steps values 0.05 0.005 0.001"
set counts "compose counts values 29 20 20"
foreach {name from to message} [list \
    missing $counts "compose counts values 29 20" "the step and count lists do not hold three ramps each" \
    garbled $steps "compose steps values 0.05 five 0.001" "the step and count lists do not hold three ramps each" \
    extra $steps "compose steps values 0.05 0.005 0.001 0.0005" "the step and count lists do not hold three ramps each" \
    short $counts "compose counts values 28 20 20" "the first ramp does not span 0.2 to 1.6 V" \
    single $counts "compose counts values 29 1 20" "ramp 1 has no positive step or not a whole count of two decisions or more" \
    fraction $counts "compose counts values 29 20 20.5" "ramp 2 has no positive step or not a whole count of two decisions or more" \
    flat $steps "compose steps values 0.05 0 0.001" "ramp 1 has no positive step or not a whole count of two decisions or more" \
] {
    test spread-list-$name "a ramp list that is $name fails the run before any transient" -body {
        lassign [offset_run spread_list_$name [list $from $to]] code output
        list $code [string match "*offset: $message*" $output] [string match "*Initial Transient Solution*" $output] \
            [bench::printed $output .]
    } -result {1 1 0 {}}
}

# ONE SAMPLE IN BOTH MODES
# A source in series with the gate of M5 stands for one mismatch sample
set sample {{XM5_1 B Ap C VSS} {Vsample G5 Ap 0.02\nXM5_1 B G5 C VSS}}
lassign [offset_run spread_sample $sample] code output
set sample_values [bench::figures $output]

test spread-sample-1 {one sample gives different narrow and wide offsets, both moved from the nominal} -body {
    set narrow [dict get $sample_values vos_narrow]
    set wide [dict get $sample_values vos_wide]
    list $code [expr {abs($wide - $narrow) > 2.0}] \
        [expr {abs($narrow - [dict get $nominal vos_narrow]) > 0.5}] $narrow $wide
} -match glob -result {0 1 1 * *}

foreach {held mode from to} {
    wide wide {alter vs dc = 0} {alter vs dc = $&supply}
    narrow narrow {alter vs dc = $&supply} {alter vs dc = 0}
} {
    test spread-sample-held-$held "the sample held $held in both passes gives the two-mode run's $mode figures in each" -body {
        lassign [offset_run spread_sample_$held [concat $sample [list $from $to]]] code output
        set values [bench::figures $output]
        set expected [dict get $sample_values vos_$mode]
        list $code [expr {[dict get $values vos_narrow] == $expected}] [expr {[dict get $values vos_wide] == $expected}] \
            [expr {[dict get $values hysteresis_narrow] == [dict get $sample_values hysteresis_$mode]}]
    } -result {0 1 1 1}
}

cleanupTests
