package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join [file dirname $here] thurl thurl.tcl]

set cases [file join $here cases benches]
set design [thurl::design spread_comparator]

# SECOND SIMULATION
# A source in series with every gate of one device, V(gate) = V(driving net) + delta, acts as a threshold
# fall of delta, so the trip point moves by delta times the weight. Each delta is sized for 2 mV of
# offset change at the weight that Thurl gives, and the trip is read by a ramp of 0.05 mV a cycle.
proc gate_edits {device delta} {
    set edits {}
    set driving [dict get [thurl::circuit::devices spread] $device g]
    set units [dict get $::design devices $device units]
    set first 1
    for {set k 1} {$k <= $units} {incr k} {
        set unit [dict merge [dict get [thurl::circuit::devices spread] $device] [dict create name ${device}_$k]]
        set from "X${device}_$k [dict get $unit d] $driving [dict get $unit s]"
        set to "X${device}_$k [dict get $unit d] G_$device [dict get $unit s]"
        if {$first} {
            set to "V_$device G_$device $driving $delta\\n$to"
            set first 0
        }
        lappend edits $from $to
    }
    return $edits
}

proc control {mode centre} {
    set text [bench::read_file [file join $::cases spread_sensitivity.ctl]]
    string map [list MODE_LEVEL [expr {$mode eq "wide" ? 1 : 0}] WINDOW_CENTRE $centre] $text
}

# Offset change per volt of gate source, from the central difference
proc measured_weight {device mode} {
    set weight [dict get $::design weights simulated $mode $device]
    set delta [expr {min(0.05, max(0.002, 0.002 / abs($weight)))}]
    set trips {}
    foreach sign {1 -1} {
        set value [expr {$sign * $delta}]
        lassign [bench::run sensitivity_${device}_${mode}_$sign \
            [bench::deck spread_comparator_offset [gate_edits $device $value] [control $mode [expr {$value * $weight}]]]] code output
        if {$code != 0} {
            error "the run with $value V on the gate of $device voids: [lindex [split [string trim $output] \n] end]"
        }
        lappend trips [bench::figure $output vos]
    }
    lassign $trips up down
    expr {($up - $down) / 1e3 / (2 * $delta)}
}

proc within {measured expected} {
    expr {abs($measured - $expected) <= 0.2 * abs($expected)}
}

set measured {}
foreach {device mode} {Mn1 wide M5 wide M7 narrow} {
    dict set measured $device [measured_weight $device $mode]
}

foreach {device mode} {Mn1 wide M5 wide M7 narrow} {
    test sensitivity-$device-simulated "the second simulation of $device in $mode mode lies within 20% of Thurl's simulated weight" -body {
        set expected [dict get $design weights simulated $mode $device]
        list [within [dict get $measured $device] $expected] [dict get $measured $device] $expected
    } -match glob -result {1 *}

    test sensitivity-$device-equation14 "the second simulation of $device in $mode mode lies within 20% of equation 14" -body {
        set expected [dict get $design weights equation14 $mode $device]
        list [within [dict get $measured $device] $expected] [dict get $measured $device] $expected
    } -match glob -result {1 *}
}

# SWAPPED TERMS
# A copy of Thurl whose weights carry M6's figure under M5's name and M5's under M6's, run on the sized
# comparator's own nominal deck, must miss the second simulation of M5.
test sensitivity-swap-1 {a copy of Thurl patched to swap the M5 and M6 terms fails the check of M5} -body {
    set copy [file join $bench::work swapped]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $bench::root thurl] $copy
    exec patch -s -d $copy -p1 < [file join $here cases sensitivity swap_m5_m6.patch]
    set result [exec [info nameofexecutable] [file join $here cases sensitivity weights.tcl] \
        [file join $copy thurl thurl.tcl] [file join $bench::root designs spread_comparator.tcl] \
        [file join $bench::root data mismatch.tcl] [file join $copy work]]
    set wide [dict get $result wide]
    list [within [dict get $measured M5] [dict get $wide simulated M5]] \
        [within [dict get $measured M5] [dict get $wide equation14 M5]] \
        [dict get $measured M5] [dict get $wide simulated M5]
} -match glob -result {0 0 *}

test sensitivity-swap-2 {the unpatched copy run the same way gives the design file's weight of M5} -body {
    set result [exec [info nameofexecutable] [file join $here cases sensitivity weights.tcl] \
        [file join $bench::root thurl thurl.tcl] [file join $bench::root designs spread_comparator.tcl] \
        [file join $bench::root data mismatch.tcl] [file join $bench::work unpatched]]
    set expected [dict get $design weights simulated wide M5]
    expr {abs([dict get $result wide simulated M5] - $expected) <= 1e-3 * abs($expected)}
} -result 1

cleanupTests
