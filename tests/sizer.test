package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] thurl thurl.tcl]
file mkdir [file join $thurl::root build tests tmp]
configure -tmpdir [file join $thurl::root build tests tmp]

set cases [file join $thurl::root tests cases sizer]
set fit [thurl::fit::read [file join $thurl::root data mismatch.tcl]]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return $message
}

proc read_output {name} {
    set channel [open $::cases/$name]
    set text [read $channel]
    close $channel
    return $text
}

# TARGETS
test sizer-targets-1 {a targets file gives the topology and the sigma} -body {
    thurl::sizer::targets $cases/good.targets
} -result "topology latch\nsigma_mv 10\n"

foreach {name file message} {
    2 absent.targets "no such targets file"
    3 garbled.targets "garbled, it must hold key and value pairs"
    4 unknown.targets "unknown key 'units'"
    5 negative.targets "the target sigma_mv '-5' is not a positive number of mV"
    6 ring.targets "the sizer knows the latch and spread topologies, not 'ring'"
    7 nosigma.targets "no sigma_mv"
} {
    test sizer-targets-$name "a wrong targets file fails: $file" -body {
        outcome {thurl::sizer::targets $cases/$file}
    } -match glob -result "error: thurl size: */$file: $message"
}

# EQUATION 5
# data/mismatch.tcl gives nfet_01v8 A_VT = 3.381 mV um, kL = 0.0267 um, kW = 0.1448 um, kA = 0.1091 um2. A 0.7 x 0.5 um
# unit has 3.381 x (1 + 0.0267/0.5) x (1 + 0.1448/0.7) x (1 + 0.1091/0.35) / sqrt(0.35)
# = 3.381 x 1.0534 x 1.2069 x 1.3117 / 0.59161 = 9.530 mV, and two units a side give sqrt(2) x 9.530 / sqrt(2) = 9.530 mV
# of offset sigma.
test sizer-equation5-1 {equation 5 on the fitted coefficient matches the hand calculation within 1%} -body {
    set sigma [thurl::sizer::equation5 $fit 0.7 0.5 2]
    list [expr {abs($sigma - 9.530) <= 0.01 * 9.530}] [format %.3f $sigma]
} -result {1 9.530}

test sizer-equation5-2 {four units a side halve the variance of two} -body {
    format %.4f [expr {[thurl::sizer::equation5 $fit 0.7 0.5 2] / [thurl::sizer::equation5 $fit 0.7 0.5 4]}]
} -result 1.4142

# UNITS
test sizer-unit-1 {no target from 2.0 to 31.5 mV gives a unit under 0.42 x 0.25 um or off the 5 nm grid} -body {
    set bad {}
    for {set target 2.0} {$target <= 31.5} {set target [expr {$target + 0.5}]} {
        lassign [thurl::sizer::pair_unit $fit $target] units w l
        if {$w < 0.42 || $l < 0.25 || $l > 1 || $w > 4 || $units < 2
                || abs($w / 0.005 - round($w / 0.005)) > 1e-6 || abs($l / 0.005 - round($l / 0.005)) > 1e-6} {
            lappend bad "$target: $units $w $l"
        }
    }
    return $bad
} -result {}

# The largest sigma the sizer allows is two units of 0.42 x 0.25 um a side (31.67 mV), the shortest nfet it
# takes. A unit too small for the aspect at that length is made narrower, not shorter.
test sizer-unit-2 {the largest sigma is met by two 0.42 x 0.25 um units, and 1% under it by a unit 5 nm wider} -body {
    set largest [thurl::sizer::equation5 $fit 0.42 0.25 2]
    list [thurl::sizer::pair_unit $fit $largest] [thurl::sizer::pair_unit $fit [expr {0.99 * $largest}]]
} -result {{2 0.42 0.25} {2 0.425 0.25}}

test sizer-unit-3 {a target 1% over the largest sigma fails: it would need a unit under 0.42 um} -body {
    set largest [thurl::sizer::equation5 $fit 0.42 0.25 2]
    outcome {thurl::sizer::pair_unit $fit [expr {1.01 * $largest}]}
} -match glob -result "error: thurl size: a target of * mV from equation 5 needs a unit narrower than 0.42 um, which the kit does not allow"

# The smallest sigma in the grid is four units of the largest unit that keeps the aspect, 2.8 x 1 um
test sizer-unit-4 {a target 1% over the smallest sigma of the grid is met by four units} -body {
    set smallest [thurl::sizer::equation5 $fit 2.8 1 4]
    lindex [thurl::sizer::pair_unit $fit [expr {1.01 * $smallest}]] 0
} -result 4

test sizer-unit-5 {a target 1% under the smallest sigma of the grid fails rather than extrapolating} -body {
    set smallest [thurl::sizer::equation5 $fit 2.8 1 4]
    outcome {thurl::sizer::pair_unit $fit [expr {0.99 * $smallest}]}
} -match glob -result "error: thurl size: a target of * mV from equation 5 needs a pair larger than 4 units a side*"

test sizer-unit-6 {the least unit count is taken: two units just above the smallest two-unit sigma, four just below} -body {
    set two [thurl::sizer::equation5 $fit 2.8 1 2]
    list [lindex [thurl::sizer::pair_unit $fit [expr {1.01 * $two}]] 0] \
        [lindex [thurl::sizer::pair_unit $fit [expr {0.99 * $two}]] 0]
} -result {2 4}

test sizer-unit-7 {the fit refuses a size outside its grid} -body {
    list [outcome {thurl::fit::sigma $fit nfet_01v8 0.415 0.5}] [outcome {thurl::fit::sigma $fit nfet_01v8 1 1.005}]
} -match glob -result {{error: *0.415*} {error: *1.005*}}

# LATCH DEVICES
test sizer-latch-1 {the latch nMOS is the shortest that keeps the latch within 10% of the target} -body {
    set weights {Mn3 -0.09 Mp1 -0.01}
    set length [thurl::sizer::latch_length $fit $weights 10.0]
    set shorter [expr {$length - 0.005}]
    list [expr {[thurl::sizer::latch_variance $fit $weights $length] <= 10.0}] \
        [expr {[thurl::sizer::latch_variance $fit $weights $shorter] > 10.0}]
} -result {1 1}

test sizer-latch-4 {a latch nMOS that meets its share at any length is 0.25 um long, not 0.15 um} -body {
    list [thurl::sizer::latch_length $fit {Mn3 -0.09 Mp1 -0.01} 40.0] \
        [expr {[thurl::sizer::latch_variance $fit {Mn3 -0.09 Mp1 -0.01} 0.15] <= 0.1 * 40.0 * 40.0}]
} -result {0.25 1}

test sizer-latch-2 {a larger weight asks for a longer latch nMOS, and the sign of a weight does not matter} -body {
    set small [thurl::sizer::latch_length $fit {Mn3 -0.09 Mp1 -0.01} 10.0]
    set large [thurl::sizer::latch_length $fit {Mn3 -0.18 Mp1 -0.01} 10.0]
    set positive [thurl::sizer::latch_length $fit {Mn3 0.09 Mp1 0.01} 10.0]
    list [expr {$large > $small}] [expr {$positive == $small}]
} -result {1 1}

test sizer-latch-3 {a target that no latch nMOS in the grid can meet fails} -body {
    outcome {thurl::sizer::latch_length $fit {Mn3 -0.09 Mp1 -0.01} 0.5}
} -result "error: thurl size: no latch nMOS in the fitted grid keeps the latch devices under 10% of a 0.50 mV target"

# PREDICTION
test sizer-prediction-1 {the total is the root sum of squares of equation 5 and two of each latch term} -body {
    set devices [thurl::sizer::devices {2 0.7 0.5} 0.3]
    set prediction [thurl::sizer::prediction $fit $devices {Mn3 -0.1 Mp1 -0.01}]
    set nmos [expr {0.1 * [thurl::fit::sigma $fit nfet_01v8 0.42 0.3]}]
    set pmos [expr {0.01 * [thurl::fit::sigma $fit pfet_01v8 0.7 0.15]}]
    set total [expr {sqrt(9.530 ** 2 + 2 * $nmos ** 2 + 2 * $pmos ** 2)}]
    list [expr {abs([dict get $prediction total_mv] - $total) < 0.01}] \
        [expr {abs([dict get $prediction latch_nmos_mv] - $nmos) < 1e-9}]
} -result {1 1}

test sizer-devices-1 {the tail is 0.8 x 0.15 um whatever the pair} -body {
    list [dict get [thurl::sizer::devices {2 0.7 0.5} 0.3] Mtail] \
        [dict get [thurl::sizer::devices {4 2.8 1.0} 0.3] Mtail]
} -result {{w 0.8 l 0.15 units 1} {w 0.8 l 0.15 units 1}}

# NOMINAL DECK
test sizer-nominal-1 {weights from a nominal run: a gate source that moves A as 0.0855 of the input weighs -0.0855} -body {
    set values [thurl::sizer::read_values [read_output output_good.txt] output_good.txt]
    lmap {device weight} [thurl::sizer::weights $values] {format "%s %.4f" $device $weight}
} -result {{Mn3 -0.0855} {Mp1 -0.0101}}

test sizer-nominal-2 {a garbled value fails} -body {
    outcome {thurl::sizer::read_values [read_output output_garbled.txt] output_garbled.txt}
} -result "error: thurl size: output_garbled.txt: r_mn3 reads '0.08.55', not a number"

test sizer-output-nan {a figure that ngspice printed as nan fails} -body {
    outcome {thurl::sizer::read_values [read_output output_nan.txt] output_nan.txt}
} -result "error: thurl size: output_nan.txt: r_mp1 reads 'nan', not a number"

test sizer-nominal-3 {a missing value fails} -body {
    outcome {thurl::sizer::read_values [read_output output_missing.txt] output_missing.txt}
} -result "error: thurl size: output_missing.txt: the nominal run gave no t_read"

test sizer-nominal-4 {an input step that pulls the wrong node down fails} -body {
    outcome {thurl::sizer::read_values [read_output output_reversed.txt] output_reversed.txt}
} -result "error: thurl size: output_reversed.txt: the raised input did not pull A below A'"

test sizer-nominal-5 {a missing model library fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $thurl::root build tests tmp nokit]
} -body {
    outcome {thurl::sizer::nominal $fit [thurl::sizer::devices {2 0.7 0.5} 0.3] [file join $thurl::root build tests tmp nominal]}
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result "error: thurl size: no model library */nokit/sky130A/libs.tech/combined/sky130.lib.spice"

# SIZINGS
foreach block {latch_10mv latch_30mv} target {10.0 30.0} {
    test sizer-design-$block "$block: the prediction lands within 2% of the target, the latch devices under 20%" -body {
        set design [thurl::design $block]
        set prediction [dict get $design prediction]
        list [expr {abs([dict get $prediction total_mv] - $target) <= 0.02 * $target}] \
            [expr {[dict get $prediction latch_share] < 0.2}] \
            [expr {[dict get $design devices Mn1 units] >= 2 && [dict get $design devices Mn1 w] >= 0.42}]
    } -result {1 1 1}
}

test sizer-write-1 {a written sizing reads back with its sizes and prediction} -setup {
    set directory [makeDirectory written]
} -body {
    set devices [thurl::sizer::devices {2 0.7 0.5} 0.3]
    set point {vthp_v 0.66 time_ns 0.3 a_v 1.14 b_v 0.43 tail_v 0.05 i_mn1_ua 9.8 i_mn3_ua 9.1}
    set weights {Mn3 -0.0855 Mp1 -0.0101}
    thurl::sizer::write $directory/latch_10mv.tcl latch_10mv 10 $devices $weights $point \
        [thurl::sizer::prediction $fit $devices $weights] data/mismatch.tcl
    set design [thurl::sizing::read $directory/latch_10mv.tcl]
    set unit [dict get $design devices Mn1]
    list [dict get $unit w] [dict get $unit l] [dict get $unit units] [dict get $design weights Mn3] \
        [dict exists $design prediction total_mv]
} -cleanup {
    removeDirectory written
} -result {0.7 0.5 2 -0.0855 1}

# SECOND SIMULATION
# The sizer writes its own deck of the candidate. The xschem netlist of the built block, run from its energy
# bench with INP = INN, must reach the same instant with the same node voltages.
source [file join $thurl::root tests bench.tcl]

test sizer-deck-1 {latch_10mv: the schematic's bench reaches A = VDD - |Vthp| at the sizer's time, with its B, tail and currents} -body {
    set point [dict get [thurl::design latch_10mv] operating_point]
    set level [expr {1.8 - [dict get $point vthp_v]}]
    set device {@m.xdut.x%s.msky130_fd_pr__nfet_01v8[id]}
    set control [join [list .control \
        "save v(CLK) v(xdut.A) v(xdut.B) v(xdut.tail) [format $device mn1_1] [format $device mn1_2] [format $device mn3_1]" \
        "tran 2p 8n" \
        "meas tran t_edge when v(CLK)=0.9 rise=1" \
        "meas tran t_star when v(xdut.A)=$level fall=1" \
        "meas tran b_v find v(xdut.B) at=t_star" \
        "meas tran tail_v find v(xdut.tail) at=t_star" \
        "let i_pair = [format $device mn1_1] + [format $device mn1_2]" \
        "meas tran i_mn1 find i_pair at=t_star" \
        "meas tran i_mn3 find [format $device mn3_1] at=t_star" \
        "let time_ns = (t_star - t_edge) * 1e9" \
        "let i_mn1_ua = i_mn1 * 1e6" \
        "let i_mn3_ua = i_mn3 * 1e6" \
        "echo time_ns = \$&time_ns" "echo b_v = \$&b_v" "echo tail_v = \$&tail_v" \
        "echo i_mn1_ua = \$&i_mn1_ua" "echo i_mn3_ua = \$&i_mn3_ua" .endc] \n]
    lassign [bench::run sizer_deck [bench::deck latch_10mv_energy {} $control]] code output
    set misses {}
    foreach {name tolerance} {time_ns 0.05 b_v 0.05 tail_v 0.1 i_mn1_ua 0.05 i_mn3_ua 0.05} {
        set measured [bench::figure $output $name]
        set expected [dict get $point $name]
        if {abs($measured - $expected) > $tolerance * abs($expected)} {
            lappend misses "$name $measured against $expected"
        }
    }
    list $code $misses
} -result {0 {}}

cleanupTests
