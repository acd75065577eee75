package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join [file dirname $here] thurl thurl.tcl]

set cases [file join $here cases benches]
set ramp_center "    let start = trip - step*(count - 1)/2\n"

# NOMINAL OFFSET
lassign [bench::run offset_nominal [bench::deck latch_10mv_offset {}]] code output
set nominal [bench::figure $output vos]

test offset-nominal-1 {the nominal latch trips within a ramp step of INN} -body {
    list $code [expr {abs($nominal) <= 1.0}]
} -result {0 1}

# SENSE
test sense-1 {INP 50 mV above INN gives OUTP high on the first decision} -body {
    lassign [bench::run sense [bench::deck latch_10mv_delay {{0 0.91} {0 0.95}} \
        [bench::read_file $cases/sense.ctl]]] code output
    list $code [expr {[bench::figure $output first_outp] > 1.6}] [expr {[bench::figure $output first_outn] < 0.2}]
} -result {0 1 1}

test sense-2 {a ramp whose first decision is high voids the run, as with swapped outputs} -body {
    lassign [bench::run void_high [bench::deck latch_10mv_offset {{xdut CLK INP INN OUTP OUTN} {xdut CLK INP INN OUTN OUTP}}]] code output
    list $code [string match "*ramp 0 from 0.2 V starts high*so the run is void*" $output] [dict exists [bench::figures $output] vos]
} -result {1 1 0}

test sense-3 {a ramp whose last decision is low voids the run} -body {
    lassign [bench::run void_low [bench::deck latch_10mv_offset {{Vinn INN 0 0.9} {Vinn INN 0 1.7}}]] code output
    list $code [string match "*ramp 0 from 0.2 V ends low*so the run is void*" $output] [dict exists [bench::figures $output] vos]
} -result {1 1 0}

test sense-measure-fail-1 {a first decision read past the end of the transient fails the run with no figure} -body {
    lassign [bench::run sense_late [bench::deck latch_10mv_delay {} \
        [bench::edit sense [bench::read_file $cases/sense.ctl] [bench::edits $cases/sense_late.edit]]]] code output
    list $code [string match "*sense: first_outp was not measured*" $output] [bench::printed $output .]
} -result {1 1 {}}

# SHIFTED INPUTS
test offset-shift-1 {20 mV in series with INP, V(gate) = V(INP) + 20 mV, moves vos by -20 mV} -body {
    lassign [bench::run shift_inp [bench::deck latch_10mv_offset \
        {{xdut CLK INP INN} {Vshift GATE INP 0.02\nxdut CLK GATE INN}}]] code output
    set moved [expr {[bench::figure $output vos] - $nominal}]
    list $code [expr {abs($moved + 20) <= 1.0}] $moved
} -match glob -result {0 1 *}

test offset-shift-2 {20 mV in series with INN, V(gate) = V(INN) + 20 mV, moves vos by +20 mV} -body {
    lassign [bench::run shift_inn [bench::deck latch_10mv_offset \
        {{xdut CLK INP INN} {Vshift GATE INN 0.02\nxdut CLK INP GATE}}]] code output
    set moved [expr {[bench::figure $output vos] - $nominal}]
    list $code [expr {abs($moved - 20) <= 1.0}] $moved
} -match glob -result {0 1 *}

# LATCH WEIGHT
# Thurl reads the weight of Mn3 from its own nominal deck. Here the offset bench measures it on the schematic:
# a final ramp of 0.2 mV a cycle resolves the 1.7 mV that a 20 mV gate source moves the trip.
set fine_ramp {{compose steps values 0.05 0.005 0.001} {compose steps values 0.05 0.005 0.0002}
    {compose counts values 29 20 20} {compose counts values 29 20 50}}

test latch-weight-1 {20 mV either way in series with the gate of Mn3 moves the offset by Thurl's weight within 20%} -body {
    set expected [dict get [thurl::design latch_10mv] weights Mn3]
    set moved {}
    foreach delta {0.02 -0.02} {
        lassign [bench::run mn3_$delta [bench::deck latch_10mv_offset [concat $fine_ramp \
            [list {XMn3_1 A Ap B} "Vg3 G3 Ap $delta\nXMn3_1 A G3 B"]]]] code output
        lappend moved $code [bench::figure $output vos]
    }
    lassign $moved code_up up code_down down
    set weight [expr {($up - $down) / 40.0}]
    list $code_up $code_down [expr {abs($weight - $expected) <= 0.2 * abs($expected)}] $weight $expected
} -match glob -result {0 0 1 *}

# RAMP WINDOWS
test ramp-window-1 {a second window that starts above the trip is moved once and still finds it} -body {
    lassign [bench::run ramp_edge [bench::deck latch_10mv_offset \
        [list $ramp_center "$ramp_center[bench::read_file $cases/ramp_shift_edge.ctl]"]]] code output
    list $code [string match "*ramp 1 from * V starts high*" $output] \
        [expr {abs([bench::figure $output vos] - $nominal) <= 1.0}]
} -result {0 1 1}

test ramp-window-2 {a window with no trip even after its move voids the run} -body {
    lassign [bench::run ramp_void [bench::deck latch_10mv_offset \
        [list $ramp_center "$ramp_center[bench::read_file $cases/ramp_shift_void.ctl]"]]] code output
    list $code [string match "*ramp 1 has no trip point in its window so the run is void*" $output] \
        [dict exists [bench::figures $output] vos]
} -result {1 1 0}

# FAILED TRANSIENTS
test offset-tran-fail-1 {a transient that aborts in the second ramp, leaving the first ramp's plot current, voids the run} -body {
    lassign [bench::run offset_abort [bench::deck latch_10mv_offset [bench::edits $cases/offset_abort.edit]]] code output
    list $code [string match "*offset: the transient of ramp 1 from * V did not run to 2.05E-07 s so the run is void*" $output] \
        [bench::printed $output {^(vos|zone)$}]
} -result {1 1 {}}

test offset-tran-fail-2 {a transient that stops part way voids the run} -body {
    lassign [bench::run offset_pause [bench::deck latch_10mv_offset [bench::edits $cases/offset_pause.edit]]] code output
    list $code [string match "*offset: the transient of ramp 0 from 0.2 V did not run to 2.95E-07 s so the run is void*" $output] \
        [bench::printed $output {^(vos|zone)$}]
} -result {1 1 {}}

# TOGGLE ZONE
# A square wave of plus or minus 2 mV on INP that flips every cycle makes the decisions toggle over about
# 4 mV of the 1 mV ramp, whichever cycle it starts on. The midpoint between the last low and the first
# lasting high then lies up to one amplitude above the trip point, never below it.
test offset-zone-1 {decisions that toggle near the trip give a zone, and the trip comes from the last low decision} -body {
    lassign [bench::run offset_dither [bench::deck latch_10mv_offset \
        {{xdut CLK INP INN} {Vdither GATE INP pulse(-2m 2m 0 100p 100p 9.9n 20n)\nxdut CLK GATE INN}}]] code output
    set values [bench::figures $output]
    set moved [expr {[dict get $values vos] - $nominal}]
    list $code [expr {[dict get $values zone] >= 1.0}] [expr {$moved >= 0.5 && $moved <= 2.5}]
} -result {0 1 1}

# DELAY
# A 5 mV shift makes one overdrive 15 mV and the other 5 mV, so the slower side is known.
proc delay_sides {label edits} {
    lassign [bench::run $label [bench::deck latch_10mv_delay $edits]] code output
    set clock [regexp -all -inline -line {^t_clock_high\s*=\s*(\S+)} $output]
    set upper [expr {[bench::figure $output t_outp_high] - [lindex $clock 1]}]
    set lower [expr {[bench::figure $output t_outn_high] - [lindex $clock 3]}]
    list $code $upper $lower [bench::figure $output tdec]
}

test delay-worst-1 {tdec is the slower side when OUTN is slower} -body {
    lassign [delay_sides delay_inp {{xdut CLK INP INN} {Vshift GATE INP 0.005\nxdut CLK GATE INN}}] code upper lower tdec
    list $code [expr {$lower > $upper}] [expr {abs($tdec - $lower*1e9) < 1e-3}]
} -result {0 1 1}

test delay-worst-2 {tdec is the slower side when OUTP is slower} -body {
    lassign [delay_sides delay_inn {{xdut CLK INP INN} {Vshift GATE INN 0.005\nxdut CLK INP GATE}}] code upper lower tdec
    list $code [expr {$upper > $lower}] [expr {abs($tdec - $upper*1e9) < 1e-3}]
} -result {0 1 1}

test delay-one-sided-1 {a run in which OUTN never rises ends in an error and prints no tdec} -body {
    lassign [bench::run delay_one_sided [bench::deck latch_10mv_delay \
        {{xdut CLK INP INN} {Vshift GATE INP 0.05\nxdut CLK GATE INN}}]] code output
    list $code [string match "*delay: OUTN never rose after the second clock edge so the run is void*" $output] \
        [dict exists [bench::figures $output] tdec]
} -result {1 1 0}

test delay-one-sided-2 {a run in which OUTP never rises ends in an error and prints no tdec} -body {
    lassign [bench::run delay_one_sided_low [bench::deck latch_10mv_delay \
        {{xdut CLK INP INN} {Vshift GATE INP -0.05\nxdut CLK GATE INN}}]] code output
    list $code [string match "*delay: OUTP never rose after the second clock edge so the run is void*" $output] \
        [dict exists [bench::figures $output] tdec]
} -result {1 1 0}

test delay-measure-fail-1 {a clock edge past the end of the transient fails the run with no figure} -body {
    lassign [bench::run delay_late_edge [bench::deck latch_10mv_delay [bench::edits $cases/delay_late_edge.edit]]] code output
    list $code [string match "*delay: no second clock edge with INP above INN so the run is void*" $output] \
        [bench::printed $output .]
} -result {1 1 {}}

test delay-tran-fail-1 {a second transient that stops part way fails the run with no tdec} -body {
    lassign [bench::run delay_pause [bench::deck latch_10mv_delay [bench::edits $cases/delay_pause.edit]]] code output
    list $code [string match "*delay: the transient with INP below INN did not run to 27 ns so the run is void*" $output] \
        [bench::printed $output {^(t_outn_high|tdec)$}]
} -result {1 1 {}}

# ENERGY
set magnitudes "compose magnitudes values 10 3 1 0.3 0.1"
lassign [bench::run energy_nominal [bench::deck latch_10mv_energy {}]] code output
set energy_values [bench::figures $output]
set energy [dict get $energy_values e_decision]

# The largest e_K, its input_K and K, picked here independently of the deck
proc largest_energy {values} {
    set best {}
    dict for {name value} $values {
        if {[regexp {^e_(\d+)$} $name -> index] && ($best eq "" || $value > [lindex $best 0])} {
            set best [list $value [dict get $values input_$index] $index]
        }
    }
    return $best
}

test energy-1 {the energy a decision and the driver's own losses are printed as positive figures} -body {
    list $code [expr {$energy > 0}] [expr {[dict get $energy_values e_driver] > 0}]
} -result {0 1 1}

test energy-worst-1 {e_decision is the largest energy of the ten inputs, and worst_input its input} -body {
    lassign [largest_energy $energy_values] largest input
    list [llength [lsearch -all -regexp [dict keys $energy_values] {^e_\d+$}]] \
        [expr {$energy == $largest}] [expr {[dict get $energy_values worst_input] == $input}]
} -result {10 1 1}

test energy-order-1 {the magnitudes in the opposite order give the same worst energy and e_driver at the same input} -body {
    lassign [bench::run energy_reversed [bench::deck latch_10mv_energy \
        [list $magnitudes "compose magnitudes values 0.1 0.3 1 3 10"]]] code output
    set reversed [bench::figures $output]
    list $code [expr {abs([dict get $reversed e_decision] - $energy) < 0.01}] \
        [expr {[dict get $reversed worst_input] == [dict get $energy_values worst_input]}] \
        [expr {[dict get $reversed input_1] == [dict get $energy_values input_9]}] \
        [expr {abs([dict get $reversed e_driver] - [dict get $energy_values e_driver]) < 0.01}]
} -result {0 1 1 1 1}

# ACCOUNTING OF THE CLOCK
# e_K is the VDD energy plus VDD times the charge into the CLK pin, so e_K - e_vdd_K is the clock term
test energy-driver-1 {e_driver is the driver total at the worst input less the clock term there} -body {
    set index [lindex [largest_energy $energy_values] 2]
    set clock [expr {[dict get $energy_values e_$index] - [dict get $energy_values e_vdd_$index]}]
    set expected [expr {[dict get $energy_values e_vdrv_$index] - $clock}]
    list [expr {$clock > 0}] [expr {abs([dict get $energy_values e_driver] - $expected) < 0.01}]
} -result {1 1}

# The second run clocks the block from a controlled source that copies the driver output, which is left
# open. Its driver total is the no-load draw. The hand sum counts the driver's extra draw with the latch,
# which also holds the extra crowbar current of its second stage, so the clock term of the bench lies
# about 10% under it and e_decision about 1.3% under the hand sum on latch_10mv at tt.
test energy-hand-1 {e_decision matches E_VDD plus the driver total with the latch less the driver total with its output open, within 5%} -body {
    lassign [bench::run energy_open [bench::deck latch_10mv_energy [bench::edits $cases/energy_open.edit]]] code output
    set open [bench::figures $output]
    set index [lindex [largest_energy $energy_values] 2]
    set drawn [expr {[dict get $energy_values e_vdrv_$index] - [dict get $open e_vdrv_$index]}]
    set hand [expr {[dict get $energy_values e_vdd_$index] + $drawn}]
    set clock [expr {$energy - [dict get $energy_values e_vdd_$index]}]
    puts [format "hand sum %.2f fJ (E_VDD %.2f fJ, driver %.2f fJ with the latch, %.2f fJ open), e_decision %.2f fJ, %+.1f%%; clock term %.2f fJ against %.2f fJ, %+.1f%%" \
        $hand [dict get $energy_values e_vdd_$index] [dict get $energy_values e_vdrv_$index] \
        [dict get $open e_vdrv_$index] $energy [expr {($energy - $hand) / $hand * 100}] \
        $clock $drawn [expr {($clock - $drawn) / $drawn * 100}]]
    list $code [expr {abs($energy - $hand) <= 0.05 * $hand}] [expr {abs($clock - $drawn) <= 0.15 * $drawn}]
} -result {0 1 1}

test energy-trip-1 {the trip point that the energy bench finds lies within one ramp step of the nominal vos} -body {
    set found [dict get $energy_values vtrip]
    list [expr {abs($found - $nominal) <= 1.0}] $found $nominal
} -match glob -result {1 * *}

foreach {name list message} {
    missing {} "*energy: no input list*"
    garbled {compose magnitudes values 10 three 1 0.3 0.1} "*energy: no input list*"
    over {compose magnitudes values 10.01 3 1 0.3 0.1} "*energy: input magnitude 0 is over 10 mV*"
    coarse {compose magnitudes values 10 3 1 0.3 0.11} "*energy: no input as close as 0.1 mV to the trip point*"
    short {compose magnitudes values 9.99 3 1 0.3 0.1} "*energy: no input as far as 10 mV from the trip point*"
} {
    test energy-list-$name "an input list that is $name fails the run with no e_decision" -body {
        lassign [bench::run energy_$name [bench::deck latch_10mv_energy [list $magnitudes $list]]] code output
        list $code [string match $message $output] [dict exists [bench::figures $output] e_decision]
    } -result {1 1 0}
}

# FAILED MEASURES AND TRANSIENTS
test energy-measure-fail-1 {a bisection measure past the end of the transient fails the run with no figure} -body {
    lassign [bench::run energy_trip_late [bench::deck latch_10mv_energy [bench::edits $cases/energy_trip_late.edit]]] code output
    list $code [string match "*energy: decided_outp was not measured in bisection step 0 so the run is void*" $output] \
        [bench::printed $output .]
} -result {1 1 {}}

# ngspice clips an integ window that ends after the data, and reads 0 for one that starts after it.
# The failed runs print vtrip and nothing of the inputs.
set energy_printed {^(input_\d+|e_\w+|worst_input)$}
foreach {name case what message} {
    2 energy_window_late {an energy window past the end of the transient}
        "the energy window from 2.4E-08 to 4.5E-08 s is not inside the transient of input 1"
    3 energy_power_missing {an energy of a missing driver supply current}
        "e_vdrv_two was not measured for input 1"
    4 energy_supply_missing {an energy of a missing VDD supply current}
        "e_vdd_two was not measured for input 1"
    5 energy_rise_late {a rise window past the end of the transient}
        "the rise window from 4E-08 to 4.55E-08 s is not inside the energy window and the transient of input 1"
    6 energy_rise_early {a rise window that starts 10 ps before the energy window}
        "the rise window from 2.399E-08 to 2.949E-08 s is not inside the energy window and the transient of input 1"
    7 energy_pin_missing {a charge of a missing pin current, with a resistor in place of Vclk}
        "q_rise was not measured from 2.4E-08 s for input 1"
    8 energy_clock_start_missing {a CLK level read from a missing node at the start of a rise window}
        "clock_start was not measured for input 1"
    9 energy_clock_end_missing {a CLK level read from a missing node at the end of a rise window}
        "clock_end was not measured for input 1"
    10 energy_rise_high {a rise window that starts after CLK has risen}
        "CLK is not settled low where the rise window of input 1 starts at 2.55E-08 s"
    11 energy_rise_low {a rise window that ends after CLK has fallen}
        "CLK is not settled high where the rise window of input 1 ends at 3.05E-08 s"
} {
    test energy-measure-fail-$name "$what fails the run before its input is printed" -body {
        lassign [bench::run $case [bench::deck latch_10mv_energy [bench::edits $cases/$case.edit]]] code output
        list $code [string match "*energy: $message so the run is void*" $output] [bench::printed $output $energy_printed]
    } -result {1 1 {}}
}

test energy-tran-fail-1 {an energy transient that aborts, leaving the last bisection plot current, fails the run} -body {
    lassign [bench::run energy_abort [bench::deck latch_10mv_energy [bench::edits $cases/energy_abort.edit]]] code output
    list $code [string match "*energy: the transient of input 1 did not run to 44.5 ns so the run is void*" $output] \
        [bench::printed $output $energy_printed]
} -result {1 1 {}}

# Ccal sits on CLK, the pin side of Vclk, so its charge is read as charge into the pin
test energy-calibration-1 {100 fF at the CLK pin adds C VDD^2 = 324 fJ within 10%} -body {
    set deck [bench::deck latch_10mv_energy {{xdut CLK INP INN} {Ccal CLK 0 100f\nxdut CLK INP INN}}]
    lassign [bench::run energy_calibration $deck] code output
    set added [expr {[bench::figure $output e_decision] - $energy}]
    puts [format "100 fF at the CLK pin adds %.1f fJ" $added]
    list $code [regexp -line {^Vclk CK2 CLK 0$} $deck] [expr {abs($added - 324.0) <= 32.4}] $added
} -match glob -result {0 1 1 *}

# BOTH OUTPUTS NEAR THE TRIP POINT
# On the extracted netlist, at the trip point of a constant input and 5 uV either side
set extracted [bench::extract latch_10mv]
set both_control [bench::read_file $cases/both_high.ctl]

proc lower_output {label block corner netlist} {
    lassign [bench::run $label [bench::deck ${block}_delay {} $::both_control $corner $netlist]] code output
    set vdd [lindex [dict get $bench::corners $corner] 1]
    set lower [bench::figure $output both_high]
    puts [format "%s at %s: the lower output peaks at %.3f V" $block $corner $lower]
    list $code [expr {$lower < $vdd / 2}] $lower
}

foreach corner {tt ss ff slow_cold} {
    test both-high-$corner "OUTP and OUTN are never both above VDD/2 near the trip point at $corner" -body {
        lower_output both_$corner latch_10mv $corner $extracted
    } -match glob -result {0 1 *}
}

set extracted_30mv [bench::extract latch_30mv]
foreach corner {tt ss ff slow_cold} {
    test both-high-latch_30mv-$corner "latch_30mv: OUTP and OUTN are never both above VDD/2 near the trip point at $corner" -body {
        lower_output both_latch_30mv_$corner latch_30mv $corner $extracted_30mv
    } -match glob -result {0 1 *}
}

test both-high-strong {an output pMOS of 1.26 x 0.15 um, which switches above the hover level, leaves both outputs high at ss} -body {
    lassign [bench::run both_strong_stage [bench::deck latch_10mv_delay {{w=0.42 l=0.25} {w=1.26 l=0.15}} \
        $both_control ss $extracted]] code output
    set lower [bench::figure $output both_high]
    puts [format "latch_10mv with a 1.26 x 0.15 um output pMOS at ss: the lower output peaks at %.3f V" $lower]
    list $code [expr {$lower > 0.8}]
} -result {0 1}

# The failed runs are on the schematic netlist at tt
test both-high-measure-fail-1 {a window of the lower output past the end of the transient fails the run with no both_high} -body {
    lassign [bench::run both_window_late [bench::deck latch_10mv_delay {} \
        [bench::edit both_high $both_control [bench::edits $cases/both_window_late.edit]]]] code output
    list $code [string match "*both: the lower_peak window from 1E-08 to 4.1E-08 s is not inside the transient of input 0*" $output] \
        [bench::printed $output {^(lower_peak|both_high)$}]
} -result {1 1 {}}

test both-high-measure-fail-2 {a peak of a missing lower output fails the run with no both_high} -body {
    lassign [bench::run both_lower_missing [bench::deck latch_10mv_delay {} \
        [bench::edit both_high $both_control [bench::edits $cases/both_lower_missing.edit]]]] code output
    list $code [string match "*both: lower_peak was not measured for input 0*" $output] \
        [bench::printed $output {^(lower_peak|both_high)$}]
} -result {1 1 {}}

# ENERGY CLOSER THAN THE ROW'S INPUTS
# The energy row stops at 0.1 mV from the trip point. Closer inputs hover longer and draw more.
test energy-close-1 {on the extracted netlist an input 10 uV from the trip point draws no more than 150 fJ} -body {
    lassign [bench::run energy_close [bench::deck latch_10mv_energy \
        [list $magnitudes "compose magnitudes values 10 0.1 0.01"] {} tt $extracted]] code output
    set values [bench::figures $output]
    list $code [expr {[dict get $values e_5] <= 150 && [dict get $values e_6] <= 150}] \
        [dict get $values e_5] [dict get $values e_6]
} -match glob -result {0 1 * *}

# OUTPUTS DURING RESET
test reset-outputs-1 {the decision holds until CLK falls, then both outputs are low through reset} -body {
    lassign [bench::run reset [bench::deck latch_10mv_delay {} [bench::read_file $cases/reset.ctl]]] code output
    set values [bench::figures $output]
    list $code \
        [expr {[dict get $values decided_outp] > 1.6 && [dict get $values decided_outn] < 0.2}] \
        [expr {[dict get $values reset_outp] < 0.18 && [dict get $values reset_outn] < 0.18}] \
        [expr {[dict get $values late_outp] < 0.18 && [dict get $values late_outn] < 0.18}]
} -result {0 1 1 1}

test reset-measure-fail-1 {a decision read past the end of the transient fails the run with no figure} -body {
    lassign [bench::run reset_late [bench::deck latch_10mv_delay {} \
        [bench::edit reset [bench::read_file $cases/reset.ctl] [bench::edits $cases/reset_late.edit]]]] code output
    list $code [string match "*reset: decided_outp was not measured*" $output] [bench::printed $output .]
} -result {1 1 {}}

# FIGURE PARSER
test figures-1 {a garbled figure value fails} -body {
    bench::figures "vos = 1.2.3\n"
} -returnCodes error -result {figure vos has the garbled value '1.2.3'}

test figures-2 {a missing figure fails} -body {
    bench::figure "zone = 0\n" vos
} -returnCodes error -result {the run printed no vos}

test edits-1 {a case file that does not hold pairs of edits fails} -setup {
    set odd [makeFile "{at=9n} {at=11n} {at=12n}" odd.edit]
} -body {
    bench::edits $odd
} -cleanup {
    removeFile odd.edit
} -returnCodes error -result {odd.edit does not hold pairs of from and to}

cleanupTests
