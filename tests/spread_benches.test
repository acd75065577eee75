package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

set cases [file join $here cases benches]

proc spread {label kind edits {control {}}} {
    bench::run $label [bench::deck spread_comparator_$kind $edits $control]
}

# A DC source in series with the gate of M5, V(gate) = V(A') + delta, trips the two modes apart
proc m5_shift {delta} {
    list {XM5_1 B Ap C VSS} "Vg5 G5 Ap $delta\nXM5_1 B G5 C VSS"
}

# The M5 gate source (V) that sets the two modes' trip points a given gap (mV) apart, by the weights of
# the sizing, so that the gap cases follow the sizes
source [file join [file dirname $here] thurl thurl.tcl]
proc m5_for_gap {gap} {
    set weights [dict get [thurl::design spread_comparator] weights simulated]
    set difference [expr {abs([dict get $weights wide M5] - [dict get $weights narrow M5])}]
    format %.3gu [expr {$gap / $difference * 1e3}]
}

# DELAY
lassign [spread spread_delay_nominal delay {}] code output
set delay_values [bench::figures $output]

test spread-delay-1 {both modes decide in under 2.5 ns and each figure is its slower side} -body {
    set result [list $code]
    foreach name {narrow wide} {
        set tdec [dict get $delay_values tdec_$name]
        set slower [expr {max([dict get $delay_values tdec_outp_$name], [dict get $delay_values tdec_outn_$name])}]
        lappend result [expr {$tdec > 0.1 && $tdec < 2.5}] [expr {$tdec == $slower}]
    }
    set result
} -result {0 1 1 1 1}

# A 5 mV shift makes one overdrive 15 mV and the other 5 mV, so the slower side is known
proc delay_sides {label edits} {
    lassign [spread $label delay $edits] code output
    set values [bench::figures $output]
    set result [list $code]
    foreach name {narrow wide} {
        lappend result [dict get $values tdec_outp_$name] [dict get $values tdec_outn_$name] \
            [dict get $values tdec_$name]
    }
    return $result
}

test spread-delay-worst-1 {each mode prints its OUTN side when OUTN is slower} -body {
    lassign [delay_sides spread_delay_inp {{xdut CLK INP INN} {Vshift GATE INP 0.005\nxdut CLK GATE INN}}] \
        code upper_narrow lower_narrow narrow upper_wide lower_wide wide
    list $code [expr {$lower_narrow > $upper_narrow}] [expr {$narrow == $lower_narrow}] \
        [expr {$lower_wide > $upper_wide}] [expr {$wide == $lower_wide}]
} -result {0 1 1 1 1}

test spread-delay-worst-2 {each mode prints its OUTP side when OUTP is slower} -body {
    lassign [delay_sides spread_delay_inn {{xdut CLK INP INN} {Vshift GATE INN 0.005\nxdut CLK INP GATE}}] \
        code upper_narrow lower_narrow narrow upper_wide lower_wide wide
    list $code [expr {$upper_narrow > $lower_narrow}] [expr {$narrow == $upper_narrow}] \
        [expr {$upper_wide > $lower_wide}] [expr {$wide == $upper_wide}]
} -result {0 1 1 1 1}

test spread-delay-flip-1 {a shift that keeps the decisions from alternating voids the run} -body {
    lassign [spread spread_delay_one_sided delay {{xdut CLK INP INN} {Vshift GATE INP 0.05\nxdut CLK GATE INN}}] code output
    list $code [string match "*delay: decision 0 of the narrow transient did not follow its input so the run is void*" $output] \
        [bench::printed $output {^tdec}]
} -result {1 1 {}}

test spread-delay-measure-fail-1 {a clock pulse past the end of the transient fails the run with no figure} -body {
    lassign [spread spread_delay_late_edge delay [bench::edits $cases/spread_delay_late_edge.edit]] code output
    list $code [string match "*delay: no fourth clock pulse in the narrow transient so the run is void*" $output] \
        [bench::printed $output {^tdec}]
} -result {1 1 {}}

test spread-delay-tran-fail-1 {a wide transient that aborts, leaving the narrow plot current, fails the run} -body {
    lassign [spread spread_delay_abort delay [bench::edits $cases/spread_delay_abort.edit]] code output
    list $code [string match "*delay: the wide transient did not run to 4.1E-08 s so the run is void*" $output] \
        [bench::printed $output {^tdec_(narrow|wide)$|_wide$}]
} -result {1 1 {}}

# ENERGY
set magnitudes "compose magnitudes values 10 3 1 0.3 0.1"
lassign [spread spread_energy_nominal energy {}] energy_code output
set energy_values [bench::figures $output]

# The largest e_MODE_K of a mode, its input and K, picked here independently of the deck
proc largest_energy {values name} {
    set best {}
    dict for {key value} $values {
        if {[regexp "^e_${name}_(\\d+)\$" $key -> index] && ($best eq "" || $value > [lindex $best 0])} {
            set best [list $value [dict get $values input_${name}_$index] $index]
        }
    }
    return $best
}

test spread-energy-1 {both modes give a plausible energy a decision and driver loss, and trip near INN} -body {
    set result [list $energy_code]
    foreach name {narrow wide} {
        set energy [dict get $energy_values e_$name]
        lappend result [expr {$energy > 20 && $energy < 500}] [expr {[dict get $energy_values e_driver_$name] > 0}] \
            [expr {abs([dict get $energy_values vtrip_$name]) < 0.1}]
    }
    set result
} -result {0 1 1 1 1 1 1}

test spread-energy-worst-1 {each mode's figure is the largest of its ten inputs, and its worst input is printed} -body {
    set result {}
    foreach name {narrow wide} {
        lassign [largest_energy $energy_values $name] largest input
        lappend result [llength [lsearch -all -regexp [dict keys $energy_values] "^e_${name}_\\d+\$"]] \
            [expr {[dict get $energy_values e_$name] == $largest}] \
            [expr {[dict get $energy_values worst_input_$name] == $input}]
    }
    set result
} -result {10 1 1 10 1 1}

# The closest inputs draw the most, so the worst input stands in the last pair of the nominal list and in
# the first pair of the reversed one.
test spread-energy-order-1 {the magnitudes in the opposite order pick the same worst input from the other end of the list} -body {
    lassign [spread spread_energy_reversed energy [list $magnitudes "compose magnitudes values 0.1 0.3 1 3 10"]] code output
    set reversed [bench::figures $output]
    set result [list $code]
    foreach name {narrow wide} {
        lappend result [expr {[lindex [largest_energy $energy_values $name] 2] >= 9}] \
            [expr {[lindex [largest_energy $reversed $name] 2] <= 2}] \
            [expr {abs([dict get $reversed e_$name] - [dict get $energy_values e_$name]) < 0.01}] \
            [expr {[dict get $reversed worst_input_$name] == [dict get $energy_values worst_input_$name]}] \
            [expr {[dict get $reversed input_${name}_1] == [dict get $energy_values input_${name}_9]}]
    }
    set result
} -result {0 1 1 1 1 1 1 1 1 1 1}

# The second run clocks the comparator from a controlled source that copies the driver output, which is
# left open, so its driver total is the no-load draw. The hand sum is E_VDD plus the driver's extra draw
# with the comparator at the worst input, which holds the charge into the CLK pin and a little crowbar current.
test spread-energy-hand-1 {each mode's energy matches E_VDD plus the driver's draw with the comparator less its draw open, within 5%} -body {
    lassign [spread spread_energy_open energy [bench::edits $cases/spread_energy_open.edit]] code output
    set open [bench::figures $output]
    set result [list $code]
    foreach name {narrow wide} {
        set index [lindex [largest_energy $energy_values $name] 2]
        set drawn [expr {[dict get $energy_values e_vdrv_${name}_$index] - [dict get $open e_vdrv_${name}_$index]}]
        set hand [expr {[dict get $energy_values e_vdd_${name}_$index] + $drawn}]
        set energy [dict get $energy_values e_$name]
        puts [format "%s: hand sum %.2f fJ, e_%s %.2f fJ, %+.1f%%" $name $hand $name $energy \
            [expr {($energy - $hand) / $hand * 100}]]
        lappend result [expr {abs($energy - $hand) <= 0.05 * $hand}]
    }
    set result
} -result {0 1 1}

foreach {name list message} {
    missing {} "*energy: no input list*"
    garbled {compose magnitudes values 10 three 1 0.3 0.1} "*energy: no input list*"
    over {compose magnitudes values 10.01 3 1 0.3 0.1} "*energy: input magnitude 0 is over 10 mV*"
    coarse {compose magnitudes values 10 3 1 0.3 0.11} "*energy: no input as close as 0.1 mV to the trip point*"
    short {compose magnitudes values 9.99 3 1 0.3 0.1} "*energy: no input as far as 10 mV from the trip point*"
} {
    test spread-energy-list-$name "an input list that is $name fails the run with no figure" -body {
        lassign [spread spread_energy_$name energy [list $magnitudes $list]] code output
        list $code [string match $message $output] [bench::printed $output .]
    } -result {1 1 {}}
}

set energy_printed {^(input_\w+|e_\w+|worst_input_\w+)$}
test spread-energy-measure-fail-1 {a bisection measure past the end of the transient fails the run with no figure} -body {
    lassign [spread spread_energy_trip_late energy [bench::edits $cases/spread_energy_trip_late.edit]] code output
    list $code [string match "*energy: decided_outp was not measured in narrow bisection step 0 so the run is void*" $output] \
        [bench::printed $output .]
} -result {1 1 {}}

test spread-energy-measure-fail-2 {a charge of a missing pin current fails the run before its input is printed} -body {
    lassign [spread spread_energy_pin_missing energy [bench::edits $cases/spread_energy_pin_missing.edit]] code output
    list $code [string match "*energy: q_rise was not measured from 2.4E-08 s for narrow input 1 so the run is void*" $output] \
        [bench::printed $output $energy_printed]
} -result {1 1 {}}

test spread-energy-tran-fail-1 {an energy transient that aborts, leaving the last bisection plot current, fails the run} -body {
    lassign [spread spread_energy_abort energy [bench::edits $cases/spread_energy_abort.edit]] code output
    list $code [string match "*energy: the narrow transient of input 1 did not run to 44.5 ns so the run is void*" $output] \
        [bench::printed $output $energy_printed]
} -result {1 1 {}}

# KICKBACK
lassign [spread spread_kickback_nominal kickback {}] kickback_code output
set kickback_values [bench::figures $output]

proc largest_kick {values} {
    set largest {}
    foreach name {kick_below_narrow kick_above_narrow kick_below_wide kick_above_wide} {
        if {$largest eq "" || [dict get $values $name] > [dict get $values $largest]} {
            set largest $name
        }
    }
    return $largest
}

test spread-kickback-1 {INN moves by a plausible amount and vref_peak is the largest of the four decisions} -body {
    set peak [dict get $kickback_values vref_peak]
    list $kickback_code [expr {$peak > 0.1 && $peak < 20}] \
        [expr {$peak == [dict get $kickback_values [largest_kick $kickback_values]]}]
} -result {0 1 1}

# A controlled source copies OUTN in narrow mode only, or OUTP in wide mode only, onto 10 fF at INN, so
# that one decision of a known mode and sign kicks far more than the others.
foreach {name case largest} {
    narrow_below spread_kickback_narrow_below.edit kick_below_narrow
    wide_above spread_kickback_wide_above.edit kick_above_wide
} {
    test spread-kickback-worst-$name "vref_peak is $largest when that decision kicks most" -body {
        lassign [spread spread_kickback_$name kickback [bench::edits $cases/$case]] code output
        set values [bench::figures $output]
        list $code [largest_kick $values] [expr {[dict get $values vref_peak] == [dict get $values $largest]}]
    } -result [list 0 $largest 1]
}

# The kick is a charge, so twice the capacitance at INN roughly halves the step. Rref recovers the node
# within the evaluation, so the ratio stays a little over one half.
test spread-kickback-hand-1 {twice the capacitance at INN takes the peak to between 0.4 and 0.7 of its value} -body {
    lassign [spread spread_kickback_double kickback {{Cref INN 0 1p} {Cref INN 0 2p}}] code output
    set ratio [expr {[bench::figure $output vref_peak] / [dict get $kickback_values vref_peak]}]
    puts [format "vref_peak %.3f mV with 2 pF against %.3f mV with 1 pF, ratio %.3f" \
        [bench::figure $output vref_peak] [dict get $kickback_values vref_peak] $ratio]
    list $code [expr {$ratio >= 0.4 && $ratio <= 0.7}]
} -result {0 1}

test spread-kickback-measure-fail-1 {a peak of a missing node fails the run with no figure} -body {
    lassign [spread spread_kickback_node_missing kickback [bench::edits $cases/spread_kickback_node_missing.edit]] code output
    list $code [string match "*kickback: INN was not measured on clock pulse 3 of the narrow transient so the run is void*" $output] \
        [bench::printed $output {^(kick_\w+|vref_peak)$}]
} -result {1 1 {}}

test spread-kickback-tran-fail-1 {a wide transient that aborts, leaving the narrow plot current, fails the run} -body {
    lassign [spread spread_kickback_abort kickback [bench::edits $cases/spread_kickback_abort.edit]] code output
    list $code [string match "*kickback: the wide transient did not run to 4.1E-08 s so the run is void*" $output] \
        [bench::printed $output {^(kick_\w+_wide|vref_peak)$}]
} -result {1 1 {}}

# MODE CHANGE
# Without mismatch both modes trip at INN, so no input separates them
test spread-mode-nominal-1 {trip points a few microvolts apart void the run with the gap printed and no mode_errors} -body {
    lassign [spread spread_mode_nominal mode {}] code output
    list $code [string match "*mode: the trip points of the two modes are only * mV apart so the held input cannot tell the modes apart and the run is void*" $output] \
        [expr {[bench::figure $output mode_gap_mv] < 0.05}] [bench::printed $output {^mode_errors$}]
} -result {1 1 1 {}}

proc mode_run {label edits {control {}}} {
    lassign [spread $label mode $edits $control] code output
    set values [bench::figures $output]
    if {[dict exists $values mode_gap_mv]} {
        puts [format "%s: trip points %s and %s mV, gap %s mV" $label [dict get $values vtrip_narrow] \
            [dict get $values vtrip_wide] [dict get $values mode_gap_mv]]
    }
    list $code $output $values
}

# 20 mV at the gate of M5 moves the wide trip point far more than the narrow one
foreach {name delta} {up 0.02 down -0.02} {
    test spread-mode-apart-$name "with $delta V at the gate of M5 the first decision after each change belongs to the new mode" -body {
        lassign [mode_run spread_mode_$name [m5_shift $delta]] code output values
        list $code [dict get $values mode_errors] [expr {[dict get $values mode_gap_mv] > 10}] \
            [expr {[dict get $values decision_3] != [dict get $values decision_7]}] \
            [expr {[dict get $values decision_7] != [dict get $values decision_15]}]
    } -result {0 0 1 1 1}
}

test spread-mode-gap-1 {a gap just over 50 uV is tested} -body {
    lassign [mode_run spread_mode_gap_over [m5_shift [m5_for_gap 0.075]]] code output values
    set gap [dict get $values mode_gap_mv]
    list $code [dict get $values mode_errors] [expr {$gap >= 0.05 && $gap < 0.15}]
} -result {0 0 1}

test spread-mode-gap-2 {a gap just under 50 uV voids the run with no mode_errors} -body {
    lassign [mode_run spread_mode_gap_under [m5_shift [m5_for_gap 0.03]]] code output values
    set gap [dict get $values mode_gap_mv]
    list $code [expr {$gap > 0.01 && $gap < 0.05}] [bench::printed $output {^mode_errors$}]
} -result {1 1 {}}

test spread-mode-late-1 {switches that follow S a cycle late give a mode error in both directions} -body {
    lassign [mode_run spread_mode_late [bench::edits $cases/spread_mode_late.edit]] code output values
    list $code [dict get $values mode_errors] \
        [string match "*the first decision after S rose follows the narrow mode*" $output] \
        [string match "*the first decision after S fell follows the wide mode*" $output]
} -result {0 2 1 1}

# Control script edits that plant a failure of each check
test spread-mode-mirror-1 {a mirrored input that decides as its own mode voids the run} -body {
    lassign [mode_run spread_mode_mirror_held [concat [m5_shift 0.02] [bench::edits $cases/spread_mode_mirror_held.edit]]] \
        code output values
    list $code [string match "*mode: a mirrored input did not decide as the other mode so the hysteresis at the held input was not tried and the run is void*" $output] \
        [bench::printed $output {^mode_errors$}]
} -result {1 1 {}}

test spread-mode-hysteresis-1 {a held decision that follows the mirrored ones voids the run} -body {
    lassign [mode_run spread_mode_history [concat [m5_shift 0.02] [bench::edits $cases/spread_mode_history.edit]]] \
        code output values
    list $code [string match "*mode: a decision at the held input follows the previous decisions of its own mode so the gap of * mV lies within the hysteresis and the run is void*" $output] \
        [bench::printed $output {^mode_errors$}]
} -result {1 1 {}}

test spread-mode-settled-1 {narrow decisions on the other side of their trip point void the run} -body {
    lassign [mode_run spread_mode_settled [concat [m5_shift 0.02] [bench::edits $cases/spread_mode_settled.edit]]] \
        code output values
    list $code [string match "*mode: the settled narrow decisions at the held input are not on the side of the narrow trip point so the modes cannot be told apart and the run is void*" $output] \
        [bench::printed $output {^mode_errors$}]
} -result {1 1 {}}

test spread-mode-measure-fail-1 {a decision read past the end of the transient fails the run with no mode_errors} -body {
    lassign [mode_run spread_mode_short [concat [m5_shift 0.02] [bench::edits $cases/spread_mode_short.edit]]] \
        code output values
    list $code [string match "*mode: decision 18 of the mode changes was not measured so the run is void*" $output] \
        [bench::printed $output {^(mode_errors|decision_18)$}]
} -result {1 1 {}}

test spread-mode-tran-fail-1 {a transient of the mode changes that aborts, leaving a bisection plot current, fails the run} -body {
    lassign [mode_run spread_mode_abort [concat [m5_shift 0.02] [bench::edits $cases/spread_mode_abort.edit]]] \
        code output values
    list $code [string match "*mode: the transient of the mode changes did not run to 1.9E-07 s so the run is void*" $output] \
        [bench::printed $output {^(mode_errors|decision_\d+)$}]
} -result {1 1 {}}

test spread-mode-tran-fail-2 {a bisection transient that stops part way fails the run with no figure} -body {
    lassign [mode_run spread_mode_pause [bench::edits $cases/spread_mode_pause.edit]] code output values
    list $code [string match "*mode: the narrow transient of bisection step 0 did not run to 30 ns so the run is void*" $output] \
        [bench::printed $output .]
} -result {1 1 {}}

# CASE FILES
test spread-edits-1 {the comment line that begins a planted case is not an edit} -body {
    llength [bench::edits $cases/spread_mode_late.edit]
} -result 6

test spread-edits-2 {a case file that holds only a comment fails} -setup {
    set comment [makeFile "# Deliberate test bug: no edit follows" comment.edit]
} -body {
    bench::edits $comment
} -cleanup {
    removeFile comment.edit
} -returnCodes error -result {comment.edit does not hold pairs of from and to}

cleanupTests
