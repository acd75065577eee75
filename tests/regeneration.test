package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] regeneration.tcl]

# Decision times of an exact exponential, 300 ps an e-fold, decided at 5000 ps for 1 uV
proc synthetic {offsets} {
    lmap offset $offsets {list $offset [expr {5000.0 - 300.0 * log($offset)}]}
}

test regeneration-fit-1 {an exact exponential gives its time constant with no residual} -body {
    lassign [regeneration::fit [synthetic {1000 100 10}]] slope intercept rms
    list [format %.3f $slope] [format %.3f $intercept] [expr {$rms < 1e-9}]
} -result {-300.000 5000.000 1}

test regeneration-fit-2 {the points in the opposite order give the same fit} -body {
    expr {[regeneration::fit [synthetic {1000 100 10}]] eq [regeneration::fit [synthetic {10 100 1000}]]}
} -result 1

test regeneration-fit-3 {two resolved points are too few} -body {
    regeneration::fit [synthetic {1000 10}]
} -returnCodes error -result {regeneration: 2 resolved points, fewer than the 3 a fit needs}

test regeneration-fit-4 {a garbled point fails} -body {
    regeneration::fit [list {1000 2900} {100 3600} {ten 4300}]
} -returnCodes error -result {regeneration: the point {ten 4300} is not a positive offset and a time}

test regeneration-fit-5 {times that grow with the offset fail} -body {
    regeneration::fit {{1000 4300} {100 3600} {10 2900}}
} -returnCodes error -result {regeneration: the decision time does not fall as the offset grows}

test regeneration-window-1 {the window is the offset decided just as CLK falls} -body {
    set values {offset_1 1000 offset_2 100 offset_3 10 clock_high 5000}
    foreach {k offset} {1 1000 2 100 3 10} {
        dict set values decision_$k [expr {5000.0 - 300.0 * log($offset)}]
    }
    set result [regeneration::analyse $values]
    list [format %.3f [dict get $result tau]] [format %.4f [dict get $result window]]
} -result {300.000 1.0000}

test regeneration-window-2 {an unresolved offset is listed and left out of the fit} -body {
    set values {offset_1 1000 offset_2 100 offset_3 10 offset_4 1 unresolved_4 1 clock_high 4000}
    foreach {k offset} {1 1000 2 100 3 10} {
        dict set values decision_$k [expr {3000.0 - 300.0 * log($offset)}]
    }
    set result [regeneration::analyse $values]
    list [llength [dict get $result points]] [dict get $result unresolved] \
        [expr {abs([dict get $result window] - exp(-1000.0 / 300.0)) < 1e-9}]
} -result {3 1 1}

test regeneration-missing-1 {an offset with neither a time nor a mark fails} -body {
    regeneration::analyse {offset_1 1000 decision_1 2900 offset_2 100 clock_high 5000}
} -returnCodes error -result {regeneration: offset 100 has neither a decision time nor an unresolved mark}

test regeneration-missing-2 {a run with no clock_high fails} -body {
    regeneration::analyse {offset_1 1000 decision_1 2900 offset_2 100 decision_2 3600 offset_3 10 decision_3 4300}
} -returnCodes error -result {regeneration: the run printed no clock_high}

# FAILED MEASURES
# The deck runs on the schematic netlist at tt. Only t_apart may fail, and it marks its offset unresolved.
set cases [file join [file dirname [file normalize [info script]]] cases benches]
set control [bench::read_file [file join $bench::root benches regeneration.ctl]]

proc run_case {name} {
    bench::run regeneration_$name [bench::deck latch_10mv_delay {} \
        [bench::edit regeneration $::control [bench::edits [file join $::cases regeneration_$name.edit]]]]
}

test regeneration-measure-fail-1 {a bisection measure past the end of the transient fails the run with no figure} -body {
    lassign [run_case trip_late] code output
    list $code [string match "*regeneration: decided_a was not measured in bisection step 0*" $output] \
        [bench::printed $output .]
} -result {1 1 {}}

test regeneration-measure-fail-2 {a third rising clock edge past the end of the transient fails the run with no decision time} -body {
    lassign [run_case rise_late] code output
    list $code [string match "*regeneration: t_rise was not measured for offset 1*" $output] \
        [bench::printed $output {^(t_rise|offset_\d+|decision_\d+|unresolved_\d+|clock_high)$}]
} -result {1 1 {}}

test regeneration-measure-fail-3 {a third falling clock edge past the end of the transient fails the run with no clock_high} -body {
    lassign [run_case fall_late] code output
    list $code [string match "*regeneration: t_fall was not measured for offset 1*" $output] \
        [bench::printed $output {^(t_fall|offset_\d+|decision_\d+|unresolved_\d+|clock_high)$}]
} -result {1 1 {}}

test regeneration-unresolved-1 {offsets whose A and Ap never part are printed as unresolved, and the run passes} -body {
    lassign [run_case apart_never] code output
    list $code [llength [bench::printed $output {^unresolved_\d+$}]] [llength [bench::printed $output {^decision_\d+$}]] \
        [bench::printed $output {^clock_high$}]
} -result {0 5 0 clock_high}

cleanupTests
