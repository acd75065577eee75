package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] thurl thurl.tcl]
file mkdir [file join $thurl::root build tests tmp]
configure -tmpdir [file join $thurl::root build tests tmp]

set cases [file join $thurl::root tests cases spread]
set fit [thurl::fit::read [file join $thurl::root data mismatch.tcl]]
set work [file join $thurl::root build tests spread_sizer]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return $message
}

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# TARGETS
test spread-targets-1 {a spread targets file gives the three sigmas} -body {
    thurl::sizer::targets $cases/good.targets
} -result "topology spread\nnarrow_mv 20\nwide_mv 62\nfourfold_mv 42\n"

test spread-targets-2 {a spread targets file without the wide sigma fails} -body {
    outcome {thurl::sizer::targets $cases/nowide.targets}
} -match glob -result "error: thurl size: */nowide.targets: no wide_mv"

test spread-targets-3 {a narrow target above the wide one fails before any deck runs} -body {
    file delete -force $work
    list [outcome {thurl::spread::size $fit [thurl::sizer::targets $cases/narrow_above.targets] $work}] \
        [file exists [file join $work deck1]]
} -result {{error: thurl size: the narrow target of 70.0 mV is not below the wide target of 62.0 mV} 0}

test spread-targets-4 {a fourfold target equal to the wide one fails} -body {
    outcome {thurl::spread::size $fit [thurl::sizer::targets $cases/fourfold_equal.targets] $work}
} -result {error: thurl size: the fourfold target of 62.0 mV is not below the wide target of 62.0 mV}

test spread-targets-5 {a wide target beyond what the shortest M5 and M6 give fails after one deck} -body {
    file delete -force $work
    set message [outcome {thurl::spread::size $fit [thurl::sizer::targets $cases/wide_beyond.targets] $work}]
    list [regexp {^error: thurl size: a wide target of 500.0 mV is beyond the ([0-9.]+) mV that the shortest M5 and M6 give$} \
        $message -> widest] [expr {$widest > 62 && $widest < 500}] [llength [glob -directory $work deck*]]
} -result {1 1 1}

# OPERATING POINT
test spread-values-1 {the echoed figures of a nominal run are read} -body {
    set values [thurl::spread::read_values [read_case output_good.txt] good]
    list [dict size $values] [expr {[dict get $values op_M5_gm] > 0}]
} -result [list [llength [thurl::spread::values_expected]] 1]

test spread-values-2 {a figure missing from the nominal run fails} -body {
    outcome {thurl::spread::read_values [read_case output_missing.txt] missing.spice}
} -result {error: thurl size: missing.spice: the nominal run gave no op_Mn2_gm}

test spread-values-3 {a garbled figure of the nominal run fails} -body {
    outcome {thurl::spread::read_values [read_case output_garbled.txt] garbled.spice}
} -result {error: thurl size: garbled.spice: op_M5_gm reads 'nan', not a number}

test spread-values-4 {an empty run fails} -body {
    outcome {thurl::spread::read_values "" empty.spice}
} -result {error: thurl size: empty.spice: the nominal run gave no t_edge}

# STICKING
test spread-stuck-1 {the sticking limit is the last shift that still decides low} -body {
    thurl::spread::stuck_read [read_case stuck_good.txt] good
} -result 0.240

test spread-stuck-2 {a comparator stuck at the first shift holds none} -body {
    thurl::spread::stuck_read [read_case stuck_first.txt] first
} -result 0.0

test spread-stuck-3 {a comparator that never sticks holds the largest shift} -body {
    thurl::spread::stuck_read [read_case stuck_never.txt] never
} -result 0.300

test spread-stuck-4 {a decision missing from the sticking run fails} -body {
    outcome {thurl::spread::stuck_read [read_case stuck_missing.txt] missing.spice}
} -result {error: thurl size: missing.spice: the sticking run gave no low_s150}

test spread-stuck-5 {a garbled decision of the sticking run fails} -body {
    outcome {thurl::spread::stuck_read [read_case stuck_garbled.txt] garbled.spice}
} -result {error: thurl size: garbled.spice: high_s90 reads '1.8x', not a number}

# EQUATION 14
# A hand calculation of one side. Pair gm 40 uS (two units of 20), M5 gm 50 and gds 100 uS, M7 gds 80,
# switch gm 10 and gds 1000 uS, Mn3 gm 200, gmbs 40 and gds 2 uS, every other figure zero. Node C:
# 50 + 100 + 80 + 1000 = 1230 uS; the branch seen from B is 100 (1080)/1230 = 87.80 uS, so B sees
# 87.80 uS down and 242 uS up. The input moves the current out of A by 242 40/329.80 = 29.35 uS a volt;
# an M5 threshold rise by 242 (-50 1080/1230)/329.80 = -32.21, an Mn3 rise by -87.80 200/329.80 = -53.25.
proc hand_values {} {
    set values {}
    foreach device {Mn1 Mn2 Mn3 Mn4 M5 M6 M7 M8 Msw1 Msw2 Mp1 Mp2} {
        foreach quantity {gm gds gmbs} {
            dict set values op_${device}_$quantity 0.0
        }
        dict set values units $device 1
    }
    foreach {name value} {
        op_Mn1_gm 20e-6 op_M5_gm 50e-6 op_M5_gds 100e-6 op_M7_gds 80e-6 op_Msw1_gm 10e-6 op_Msw1_gds 1e-3
        op_Mn3_gm 200e-6 op_Mn3_gmbs 40e-6 op_Mn3_gds 2e-6
    } {
        dict set values $name $value
    }
    dict set values units Mn1 2
    return $values
}

test spread-equation14-1 {one side of equation 14 matches the hand calculation} -body {
    set side [thurl::spread::side [hand_values] Mn1 Mn3 M5 M7 Msw1 Mp1]
    list [format %.2f [expr {[dict get $side input] * 1e6}]] [format %.2f [expr {[dict get $side M5] * 1e6}]] \
        [format %.2f [expr {[dict get $side Mn3] * 1e6}]] [format %.3f [expr {[dict get $side M5] / [dict get $side input]}]]
} -result {29.35 -32.21 -53.25 -1.098}

proc good_values {} {
    set values [thurl::spread::read_values [read_case output_good.txt] good]
    dict for {device size} [thurl::spread::devices 0.15 0.5] {
        dict set values units $device [dict get $size units]
    }
    return $values
}

test spread-equation14-2 {an Mn1 threshold rise cuts the current out of A as the input does, a weight of -1, and Mn2 the other way} -body {
    set weights [thurl::spread::equation14 [good_values]]
    list [format %.6f [dict get $weights Mn1]] [format %.6f [dict get $weights Mn2]]
} -result {-1.000000 1.000000}

# BASIS
# The search takes equation 14 unless its sigma lies more than 15% from the simulated one, either way
proc basis {equation simulated} {
    expr {abs($equation / $simulated - 1) > $thurl::spread::agreement ? "simulated" : "equation14"}
}

test spread-basis-1 {equation 14 at 14.9% under the simulated sigma is kept} -body {
    list [basis 85.1 100] [basis 114.9 100]
} -result {equation14 equation14}

test spread-basis-2 {equation 14 just past 15% either way gives way to the simulated weights} -body {
    list [basis 84.9 100] [basis 115.1 100]
} -result {simulated simulated}

test spread-basis-3 {the prediction of a mode takes the same rule, and its sigma from the basis it names} -body {
    set prediction [thurl::spread::mode_prediction $fit [thurl::spread::devices 0.15 0.5] [good_values]]
    set basis [dict get $prediction basis]
    list [expr {$basis eq [basis [dict get $prediction equation14_mv] [dict get $prediction simulated_mv]]}] \
        [expr {[dict get $prediction sigma_mv] == [dict get $prediction ${basis}_mv]}]
} -result {1 1}

# MARGINS
test spread-margins-1 {a margin just past its limit is unmet, one at it is met, in both senses} -body {
    thurl::spread::unmet {narrow_mv {20.001 max 20} wide_mv {61.999 min 62} fourfold_mv {42.0 max 42} stuck_sigmas {4.0 min 4}}
} -result {narrow_mv wide_mv}

test spread-quadrature-1 {terms add in quadrature, over the named devices only} -body {
    list [thurl::spread::quadrature {M5 3.0 M6 4.0 Mn1 12.0}] [thurl::spread::quadrature {M5 3.0 M6 4.0 Mn1 12.0} {M5 M6}]
} -result {13.0 5.0}

# DESIGN FILE
test spread-design-1 {the committed design holds every device of the topology and both modes' predictions} -body {
    set design [thurl::design spread_comparator]
    list [lsort [dict keys [dict get $design devices]]] [lsort [dict keys [dict get $design prediction]]] \
        [lsort [dict keys [dict get $design weights]]]
} -result [list [lsort [dict keys [thurl::circuit::devices spread]]] {fourfold narrow wide} {equation14 simulated}]

cleanupTests
