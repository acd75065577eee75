package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] thurl thurl.tcl]
file mkdir [file join $thurl::root build tests tmp]
configure -tmpdir [file join $thurl::root build tests tmp]

set cases [file join $thurl::root tests cases fit]
set fitted [file join $thurl::root data mismatch.tcl]
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return ok
}

# Threshold sigma (mV) by the combined card. The mismatch parameters are sw_mm_vth0_sky130_fd_pr__nfet_01v8
# and sw_mm_vth0_sky130_fd_pr__pfet_01v8 in continuous/models_global.spice, and the nfet geometry factor is
# the delvto line of the sky130_fd_pr__nfet_01v8 subcircuit in continuous/models_fet.spice.
proc card {type w l} {
    if {$type eq "nfet_01v8"} {
        expr {3.356 / sqrt($w * $l) * (0.064 / $l + 0.992) * (0.245 / $w + 0.965) * (0.056 / ($w * $l) + 0.999)}
    } else {
        expr {5.856 / sqrt($w * $l)}
    }
}

# An ngspice log as the mismatch deck prints it; SKIP is a geometry left out, SHORT one with an instance less
proc synthetic {type {skip {}} {short {}}} {
    set lines [list "No. of Data Rows : 1" "thurl fit values" "vdd = 1.8000000000e+00"]
    set offset [expr {$type eq "pfet_01v8" ? 1.8 - 0.7 : 0.7}]
    foreach w $thurl::fit::widths {
        foreach l $thurl::fit::lengths {
            set label [thurl::fit::label $w $l]
            if {$label eq $skip} {
                continue
            }
            set count [expr {$label eq $short ? 199 : 200}]
            for {set k 1} {$k <= $count} {incr k} {
                lappend lines "m.x${label}_$k.msky130_fd_pr__$type#body = 8.5004767753e-12"
                lappend lines [format "%s_%d = %.10e" $label $k [expr {$offset + 0.01 * sin($k)}]]
            }
        }
    }
    lappend lines "thurl fit end" "Note: Simulation executed from .control section "
    join $lines \n
}

# A data file of the square-law deck with every device exactly on the square law
proc square_law_data {vth beta} {
    set names {}
    foreach prefix {n p} {
        foreach w $thurl::fit::widths {
            foreach l $thurl::fit::lengths {
                lappend names "i(v${prefix}_[thurl::fit::label $w $l])"
            }
        }
    }
    set lines [list " v-sweep [join $names]"]
    for {set k 0} {$k <= 14} {incr k} {
        set vgs [expr {0.7 + 0.05 * $k}]
        set row [format " %.10e" $vgs]
        foreach name $names {
            append row [format "  %.10e" [expr {$beta / 2 * ($vgs - $vth) ** 2}]]
        }
        lappend lines $row
    }
    join $lines \n
}

# Tables of a fit file, with A_VT 3 and each term of a type's form at 0.1
proc tables {} {
    set mismatch {}
    set measured {}
    set square_law {}
    foreach type $thurl::fit::types {
        set terms {}
        foreach term [dict get $thurl::fit::forms $type] {
            dict set terms $term 0.1000
        }
        dict set mismatch $type [list avt_mv_um 3 {*}$terms worst_residual 0.0500]
        set rows {}
        foreach w $thurl::fit::widths {
            foreach l $thurl::fit::lengths {
                set sigma [thurl::fit::model 3 $terms $w $l]
                lappend rows [list w $w l $l sigma_mv [thurl::fit::digits $sigma] fitted_mv [thurl::fit::digits $sigma] residual 0.0000]
            }
        }
        dict set measured $type $rows
    }
    foreach {corner temperature} $thurl::fit::corners {
        dict set square_law $corner temp $temperature
        foreach type $thurl::fit::types {
            set rows {}
            foreach w $thurl::fit::widths {
                foreach l $thurl::fit::lengths {
                    lappend rows [list w $w l $l vth 0.5000 kprime_ua 250]
                }
            }
            dict set square_law $corner $type $rows
        }
    }
    list $mismatch $measured {} $square_law
}

# A fit file from the tables, with the lines that match PATTERN replaced
proc fit_file {name {pattern {}} {replacement {}}} {
    set path [makeFile {} $name]
    thurl::fit::write $path {*}[tables]
    if {$pattern ne ""} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![regsub -all -line $pattern $text $replacement text]} {
            error "'$pattern' matches no line of the fit file"
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $path
}

# HAND CHECK
test fit-card-1 {the constants of the hand check are those of the combined card} -body {
    set channel [open [file join $combined models_global.spice]]
    set global [read $channel]
    close $channel
    set channel [open [file join $combined models_fet.spice]]
    set models [read $channel]
    close $channel
    regexp {sw_mm_vth0_sky130_fd_pr__nfet_01v8 = (\S+)} $global -> nfet
    regexp {sw_mm_vth0_sky130_fd_pr__pfet_01v8 = (\S+)} $global -> pfet
    set start [string first ".subckt  sky130_fd_pr__nfet_01v8 " $models]
    set subcircuit [string range $models $start [string first ".ends" $models $start]]
    regexp {delvto = \{swx_vth\*([^\n]*)\}} $subcircuit -> factor
    list $nfet $pfet $factor
} -result {3.356e-03 5.856e-03 (0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}

test fit-card-2 {the card gives 7.15 mV for nfet 1 x 0.5 um and 2.93 mV for pfet 4 x 1 um} -body {
    list [format %.2f [card nfet_01v8 1 0.5]] [format %.2f [card pfet_01v8 4 1]]
} -result {7.15 2.93}

test fit-card-5 {the card gives 55.45 mV for nfet 0.42 x 0.15 um and 1.84 mV for nfet 4 x 1 um} -body {
    list [format %.2f [card nfet_01v8 0.42 0.15]] [format %.2f [card nfet_01v8 4 1]]
} -result {55.45 1.84}

# The fitted sigma of the project's fit file against the card
proc against_card {type w l} {
    set fit [thurl::fit::read $::fitted]
    set ratio [expr {[thurl::fit::sigma $fit $type $w $l] / [card $type $w $l]}]
    expr {abs($ratio - 1) < 0.1 ? "within" : "off by [format %+.1f%% [expr {100 * ($ratio - 1)}]]"}
}

foreach {name type w l} {
    3 nfet_01v8 1 0.5
    4 pfet_01v8 4 1
    6 nfet_01v8 0.42 0.15
    7 nfet_01v8 4 1
    8 pfet_01v8 0.42 0.15
} {
    test fit-card-$name "the fitted $type sigma at $w x $l um is within 10% of the card" -body {
        against_card $type $w $l
    } -result within
}

# FIT
# Every grid point on the model of the given coefficient and terms
proc on_model {avt terms} {
    set points {}
    foreach w $thurl::fit::widths {
        foreach l $thurl::fit::lengths {
            lappend points [list $w $l [thurl::fit::model $avt $terms $w $l]]
        }
    }
    return $points
}

test fit-forms-1 {nfet_01v8 is fitted with the three factors of its card and pfet_01v8 with the length term alone} -body {
    set thurl::fit::forms
} -result {nfet_01v8 {kl kw ka} pfet_01v8 {kl}}

test fit-pelgrom-1 {points on the nfet form give back its coefficient and three terms} -body {
    set fit [thurl::fit::pelgrom [on_model 3.2 {kl 0.08 kw 0.25 ka 0.05}] {kl kw ka}]
    lmap key {avt_mv_um kl kw ka} {format %.4f [dict get $fit $key]}
} -result {3.2000 0.0800 0.2500 0.0500}

test fit-pelgrom-4 {points on the pfet form give back its coefficient and length term} -body {
    set fit [thurl::fit::pelgrom [on_model 6.0 {kl -0.03}] {kl}]
    list [dict keys $fit] [lmap key {avt_mv_um kl} {format %.4f [dict get $fit $key]}]
} -result {{avt_mv_um kl} {6.0000 -0.0300}}

test fit-pelgrom-2 {a plain Pelgrom law gives no geometry term} -body {
    set fit [thurl::fit::pelgrom [on_model 5.0 {}] {kl kw ka}]
    lmap key {avt_mv_um kl kw ka} {thurl::fit::decimals [dict get $fit $key]}
} -result {5.0000 0.0000 0.0000 0.0000}

test fit-pelgrom-3 {four points are too few for A_VT and three terms} -body {
    thurl::fit::pelgrom [lrange [on_model 3.2 {kl 0.08 kw 0.25 ka 0.05}] 0 3] {kl kw ka}
} -returnCodes error -result {thurl fit: 4 points, too few for a fit of A_VT and 3 terms}

test fit-pelgrom-5 {the card's own nfet factor is followed within 1% at every grid point} -body {
    set points [lmap point [on_model 1 {}] {
        lassign $point w l
        list $w $l [card nfet_01v8 $w $l]
    }]
    set fit [thurl::fit::pelgrom $points {kl kw ka}]
    lassign [thurl::fit::compare nfet_01v8 $points $fit] table misses residuals
    expr {[tcl::mathfunc::max {*}[lmap residual $residuals {expr {abs($residual)}}]] < 0.01}
} -result 1

# MISS RULE
# A fit with one measured point 16% or 14% off its fitted value, above or below it
proc one_off {factor} {
    set fit {avt_mv_um 3.2 kl 0.08 kw 0.25 ka 0.05}
    set points [on_model 3.2 {kl 0.08 kw 0.25 ka 0.05}]
    lset points 5 2 [expr {[lindex $points 5 2] * $factor}]
    lassign [thurl::fit::compare nfet_01v8 $points $fit] table misses residuals
    list [llength $misses] [lmap row $misses {list [dict get $row w] [dict get $row l] [dict get $row residual]}]
}

test fit-rule-1 {a point 16% above its fit is a miss and one 14% above is not} -body {
    list [one_off 1.16] [one_off 1.14]
} -result {{1 {{0.6 0.25 0.1600}}} {0 {}}}

test fit-rule-2 {a point 16% below its fit is a miss and one 14% below is not} -body {
    list [one_off 0.84] [one_off 0.86]
} -result {{1 {{0.6 0.25 -0.1600}}} {0 {}}}

# RESIDUALS
test fit-worst-1 {the worst residual is found in either order} -body {
    list [thurl::fit::worst {0.05 0.12 0.03}] [thurl::fit::worst {0.12 0.03 0.05}]
} -result {0.12 0.12}

test fit-worst-2 {a negative residual of larger magnitude is the worst, in either order} -body {
    list [thurl::fit::worst {0.1 -0.2}] [thurl::fit::worst {-0.2 0.1}]
} -result {-0.2 -0.2}

test fit-worst-3 {a positive residual of larger magnitude is the worst, in either order} -body {
    list [thurl::fit::worst {-0.1 0.2}] [thurl::fit::worst {0.2 -0.1}]
} -result {0.2 0.2}

test fit-miss-1 {a residual of 15.1% is a miss and one of 14.9% is not} -body {
    lmap measured {115.1 114.9 84.9 85.1} {
        thurl::fit::miss [thurl::fit::residual $measured 100.0]
    }
} -result {1 0 1 0}

# SIGMA
test fit-sigma-1 {the grid corners are accepted} -body {
    set fit [dict create mismatch {nfet_01v8 {avt_mv_um 3 kl 0.1 kw 0.2 ka 0.05 worst_residual 0.05}}]
    lmap {w l} {0.42 0.15 0.42 1 4 0.15 4 1} {
        format %.3f [thurl::fit::sigma $fit nfet_01v8 $w $l]
    }
} -result {52.745 8.412 7.343 1.754}

test fit-sigma-5 {an nfet fit without the area term fails} -body {
    set fit [dict create mismatch {nfet_01v8 {avt_mv_um 3 kl 0.1 kw 0.2 worst_residual 0.05}}]
    thurl::fit::sigma $fit nfet_01v8 1 1
} -returnCodes error -result {thurl fit: the mismatch fit of nfet_01v8 has no ka}

test fit-sigma-2 {a unit 0.415 um wide is refused} -body {
    set fit [dict create mismatch {nfet_01v8 {avt_mv_um 3 kl 0.1 kw 0.2 ka 0.05 worst_residual 0.05}}]
    thurl::fit::sigma $fit nfet_01v8 0.415 0.5
} -returnCodes error -result {thurl fit: W = 0.415 um of nfet_01v8 is outside the fitted 0.42 to 4 um; the fit is never extrapolated}

test fit-sigma-3 {a unit 1.005 um long is refused} -body {
    set fit [dict create mismatch {nfet_01v8 {avt_mv_um 3 kl 0.1 kw 0.2 ka 0.05 worst_residual 0.05}}]
    thurl::fit::sigma $fit nfet_01v8 1 1.005
} -returnCodes error -result {thurl fit: L = 1.005 um of nfet_01v8 is outside the fitted 0.15 to 1 um; the fit is never extrapolated}

test fit-sigma-4 {a type with no fit fails} -body {
    set fit [dict create mismatch {nfet_01v8 {avt_mv_um 3 kl 0.1 kw 0.2 ka 0.05 worst_residual 0.05}}]
    thurl::fit::sigma $fit pfet_01v8 1 1
} -returnCodes error -result {thurl fit: no mismatch fit of pfet_01v8}

# MISMATCH OUTPUT
test fit-parse-1 {a full output gives 200 values for every geometry, the pfet ones as Vgs} -body {
    set values [thurl::fit::parse_mismatch [synthetic pfet_01v8] pfet_01v8 synthetic.log]
    list [dict size $values] [llength [dict get $values w4_l1]] [format %.4f [lindex [dict get $values w0p42_l0p15] 0]]
} -result {16 200 -0.6916}

test fit-parse-2 {an output lacking a geometry fails and names it} -body {
    thurl::fit::parse_mismatch [synthetic nfet_01v8 w1_l0p5] nfet_01v8 synthetic.log
} -returnCodes error -result {synthetic.log: no nfet_01v8 instance of 1 x 0.5 um}

test fit-parse-3 {a geometry with 199 instances fails} -body {
    thurl::fit::parse_mismatch [synthetic nfet_01v8 {} w0p6_l0p25] nfet_01v8 synthetic.log
} -returnCodes error -result {synthetic.log: nfet_01v8 0.6 x 0.25 um has 199 instances, not 200}

test fit-parse-4 {a garbled output line fails and is quoted} -body {
    set channel [open $cases/garbled.log]
    set text [read $channel]
    close $channel
    thurl::fit::parse_mismatch $text nfet_01v8 $cases/garbled.log
} -returnCodes error -match glob -result {*/garbled.log: garbled line: 'w0p42_l0p15_3 = 7.0125-01'}

test fit-parse-5 {an output that stops before its end marker fails} -body {
    set channel [open $cases/unfinished.log]
    set text [read $channel]
    close $channel
    thurl::fit::parse_mismatch $text nfet_01v8 $cases/unfinished.log
} -returnCodes error -match glob -result {*/unfinished.log: the nfet_01v8 values are not between 'thurl fit values' and 'thurl fit end'}

test fit-parse-6 {an instance printed twice fails} -body {
    set text [string map {"w4_l1_7 =" "w4_l1_8 ="} [synthetic nfet_01v8]]
    thurl::fit::parse_mismatch $text nfet_01v8 synthetic.log
} -returnCodes error -result {synthetic.log: nfet_01v8 instance w4_l1_8 is printed twice}

test fit-parse-7 {an instance off the grid fails} -body {
    set text [string map {"thurl fit end" "w2_l1_1 = 7.0e-01\nthurl fit end"} [synthetic nfet_01v8]]
    thurl::fit::parse_mismatch $text nfet_01v8 synthetic.log
} -returnCodes error -result {synthetic.log: nfet_01v8 instances of w2_l1 are off the grid}

# SQUARE LAW
test fit-square-1 {a device exactly on the square law gives its threshold and current factor} -body {
    set currents [thurl::fit::parse_square_law [square_law_data 0.45 300e-6] synthetic.data]
    lassign [thurl::fit::square_law [dict get $currents nfet_01v8 w0p6_l0p25] 0.6 0.25] vth kprime
    list [format %.4f $vth] [format %.2f $kprime]
} -result {0.4500 125.00}

test fit-square-5 {the pfet fit leaves out the points under 1 V, where a long device is still in weak inversion} -body {
    set points {}
    for {set k 0} {$k <= 14} {incr k} {
        set vgs [expr {0.7 + 0.05 * $k}]
        set current [expr {$vgs < 0.999 ? 1e-9 * exp($vgs / 0.04) : 50e-6 / 2 * ($vgs - 0.8) ** 2}]
        lappend points [list $vgs $current]
    }
    set windowed [thurl::fit::window pfet_01v8 $points]
    lassign [thurl::fit::square_law $windowed 1 1] vth kprime
    list [llength $windowed] [format %.4f $vth] [format %.2f $kprime]
} -result {9 0.8000 50.00}

test fit-square-6 {the nfet fit keeps the points from 0.7 to 1.1 V} -body {
    set points [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {list [expr {0.7 + 0.05 * $k}] 1e-6}]
    set windowed [thurl::fit::window nfet_01v8 $points]
    list [llength $windowed] [lindex $windowed 0 0] [lindex $windowed end 0]
} -result {9 0.7 1.1}

test fit-square-2 {a header that lacks devices fails} -body {
    set channel [open $cases/square_law_header.data]
    set text [read $channel]
    close $channel
    thurl::fit::parse_square_law $text $cases/square_law_header.data
} -returnCodes error -match glob -result {*/square_law_header.data: the header does not name the sweep and the 32 device currents}

test fit-square-3 {a garbled current fails} -body {
    set text [string map {"4.5000000000e-06" "4.5000000000e-0x"} [square_law_data 0.4 100e-6]]
    thurl::fit::parse_square_law $text synthetic.data
} -returnCodes error -match glob -result {synthetic.data: garbled line: '*4.5000000000e-0x*'}

test fit-square-4 {a sweep point fewer fails} -body {
    set text [join [lrange [split [square_law_data 0.4 100e-6] \n] 0 end-1] \n]
    thurl::fit::parse_square_law $text synthetic.data
} -returnCodes error -result {synthetic.data: 14 sweep points, not 15}

# SQUARE LAW BY A SECOND SIMULATION
# One device of the grid, diode-connected at a |Vgs| between two points of the sweep, in a deck of its own.
# Its current must match the fitted square law, Id = k' W/L / 2 (|Vgs| - vth)^2, within 10%.
proc drain_current {type w l vgs} {
    global env
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set work [makeDirectory square_check]
    set path [file join $work $type.spice]
    set channel [open $path w]
    if {$type eq "nfet_01v8"} {
        set device "Xd g g 0 0 sky130_fd_pr__$type L=$l W=$w nf=1"
    } else {
        set device "Xd 0 0 g g sky130_fd_pr__$type L=$l W=$w nf=1"
    }
    puts $channel [join [list "* square-law check" ".lib $library tt" ".temp 27" "Vg g 0 $vgs" $device \
        .control op "echo current = \$&i(Vg)" .endc .end] \n]
    close $channel
    set env(OMP_NUM_THREADS) 1
    set output [exec ngspice -b $path 2>@1]
    if {![regexp -line {^current = (\S+)$} $output -> current]} {
        error "no current from $path"
    }
    expr {abs($current)}
}

proc square_law_current {fit type w l vgs} {
    foreach point [dict get $fit square_law tt $type] {
        if {[dict get $point w] == $w && [dict get $point l] == $l} {
            set vth [dict get $point vth]
            set kprime [expr {[dict get $point kprime_ua] * 1e-6}]
            return [expr {$kprime * $w / $l / 2 * ($vgs - $vth) ** 2}]
        }
    }
    error "no square law for $type $w x $l um"
}

foreach {type vgs} {nfet_01v8 0.875 pfet_01v8 1.225} {
    test fit-square-check-$type "$type 1 x 0.5 um at $vgs V and tt draws the current of its fitted square law within 10%" -body {
        set fit [thurl::fit::read $fitted]
        set simulated [drain_current $type 1 0.5 $vgs]
        set predicted [square_law_current $fit $type 1 0.5 $vgs]
        list [expr {abs($predicted - $simulated) <= 0.1 * $simulated}] [format "%.3g A against %.3g A" $predicted $simulated]
    } -match glob -result {1 *}
}

# MODELS AND RUNS
test fit-library-1 {a kit without the combined library fails before any run} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [makeDirectory nokit]
} -body {
    thurl::fit::command [file join [temporaryDirectory] nokit_data]
} -cleanup {
    set env(PDK_ROOT) $saved
    removeDirectory nokit
} -returnCodes error -match glob -result {thurl fit: no combined sky130 model library at */nokit/sky130A/libs.tech/combined/sky130.lib.spice (PDK_ROOT is */nokit)}

test fit-library-2 {bin/thurl exits nonzero on a missing library and writes nothing} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [makeDirectory nokit]
    set out [file join [temporaryDirectory] nokit_data]
} -body {
    set status [catch {exec [info nameofexecutable] [file join $thurl::root bin thurl] fit $out 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] 0] [string match "thurl fit: no combined sky130 model library at *" $output] \
        [file exists $out]
} -cleanup {
    set env(PDK_ROOT) $saved
    removeDirectory nokit
} -result {1 CHILDSTATUS 1 0}

test fit-ngspice-1 {a deck that ngspice rejects fails and names the deck and the log} -setup {
    set work [makeDirectory fit_work]
    set channel [open $cases/broken.spice]
    set text [read $channel]
    close $channel
} -body {
    thurl::fit::run $work broken $text
} -cleanup {
    removeDirectory fit_work
} -returnCodes error -match glob -result {thurl fit: ngspice failed on */fit_work/broken.spice with exit code 1, see */fit_work/broken.log}

# FIT FILES
test fit-read-1 {the fit file of the project reads} -body {
    set fit [thurl::fit::read $fitted]
    list [dict get $fit samples] [dict get $fit seeds] [dict keys [dict get $fit mismatch]] [dict keys [dict get $fit square_law]]
} -result {200 {nfet_01v8 1 pfet_01v8 2} {nfet_01v8 pfet_01v8} {tt ss ff}}

test fit-seeds-1 {the two mismatch decks run with different seeds} -body {
    lmap type $thurl::fit::types {
        lindex [regexp -inline -line {^\.option seed=\d+$} [thurl::fit::mismatch_deck nokit.lib $type]] 0
    }
} -result {{.option seed=1} {.option seed=2}}

test fit-read-2 {a written fit file reads back and is the same when written twice} -setup {
    set first [fit_file first.tcl]
    set second [fit_file second.tcl]
} -body {
    set fit [thurl::fit::read $first]
    set channel [open $first]
    set one [read $channel]
    close $channel
    set channel [open $second]
    set two [read $channel]
    close $channel
    list [expr {$one eq $two}] [string match "# Written by thurl fit (tclsh bin/thurl fit) *" $one] \
        [regexp {\d{4}-\d\d-\d\d|[0-9:]{8}} $one] [string first $thurl::root $one] [dict get $fit mismatch pfet_01v8 kl] \
        [dict get $fit misses]
} -cleanup {
    removeFile first.tcl
    removeFile second.tcl
} -result {1 1 0 -1 0.1000 {}}

test fit-read-3 {a missing fit file fails and names it} -body {
    thurl::fit::read $cases/absent.tcl
} -returnCodes error -match glob -result {*/absent.tcl: no such fit file}

test fit-read-4 {a garbled fit file fails} -body {
    thurl::fit::read $cases/garbled_fit.tcl
} -returnCodes error -match glob -result {*/garbled_fit.tcl: garbled: missing close-brace}

test fit-read-5 {a fit file cannot run commands} -body {
    thurl::fit::read $cases/escape_fit.tcl
} -returnCodes error -match glob -result {*/escape_fit.tcl: garbled: invalid command name "exec"}

test fit-read-6 {a fit file without the measured table fails} -body {
    thurl::fit::read $cases/incomplete_fit.tcl
} -returnCodes error -match glob -result {*/incomplete_fit.tcl: sets no 'measured'}

test fit-read-7 {a measured table that lacks a grid point fails} -setup {
    set path [fit_file lacking.tcl {^ *\{w 1 l 0.5 sigma_mv .*\n} {}]
} -body {
    thurl::fit::read $path
} -cleanup {
    removeFile lacking.tcl
} -returnCodes error -match glob -result {*/lacking.tcl: measured nfet_01v8 lacks 1 x 0.5 um}

test fit-read-8 {a measured point off the grid fails} -setup {
    set path [fit_file offgrid.tcl {\{w 1 l 0.5 sigma_mv} "\{w 1 l 0.55 sigma_mv"]
} -body {
    thurl::fit::read $path
} -cleanup {
    removeFile offgrid.tcl
} -returnCodes error -match glob -result {*/offgrid.tcl: measured nfet_01v8 has 1 x 0.55 um, which is off the grid}

test fit-read-9 {a square law without the ss corner fails} -setup {
    set path [fit_file corner.tcl {^    ss \{} "    sf \{"]
} -body {
    thurl::fit::read $path
} -cleanup {
    removeFile corner.tcl
} -returnCodes error -match glob -result {*/corner.tcl: square_law has no corner ss}

test fit-read-10 {a grid other than the fitted one fails} -setup {
    set path [fit_file grid.tcl {^set widths .*} "set widths {0.42 0.6 1 2}"]
} -body {
    thurl::fit::read $path
} -cleanup {
    removeFile grid.tcl
} -returnCodes error -match glob -result {*/grid.tcl: the widths are {0.42 0.6 1 2}, not {0.42 0.6 1 4}}

test fit-read-12 {a pfet entry with a width term, which its form lacks, fails} -setup {
    set path [fit_file pfet_width.tcl {(pfet_01v8 \{avt_mv_um 3 kl 0.1000)} {\1 kw 0.1000}]
} -body {
    thurl::fit::read $path
} -cleanup {
    removeFile pfet_width.tcl
} -returnCodes error -match glob -result {*/pfet_width.tcl: mismatch of pfet_01v8 has kw, which its form {kl} lacks}

test fit-read-13 {an nfet entry without the area term fails} -setup {
    set path [fit_file nfet_area.tcl {(nfet_01v8 \{avt_mv_um 3 kl 0.1000 kw 0.1000) ka 0.1000} {\1}]
} -body {
    thurl::fit::read $path
} -cleanup {
    removeFile nfet_area.tcl
} -returnCodes error -match glob -result {*/nfet_area.tcl: mismatch of nfet_01v8 has no ka}

test fit-read-14 {an area term that makes the smallest unit's sigma negative fails} -setup {
    set path [fit_file negative.tcl {ka 0.1000} {ka -0.0700}]
} -body {
    thurl::fit::read $path
} -cleanup {
    removeFile negative.tcl
} -returnCodes error -match glob -result {*/negative.tcl: ka of nfet_01v8 makes the sigma of the smallest unit negative}

test fit-read-15 {a seed list without the pfet seed fails} -setup {
    set path [fit_file seeds.tcl {^set seeds .*} "set seeds {nfet_01v8 1}"]
} -body {
    thurl::fit::read $path
} -cleanup {
    removeFile seeds.tcl
} -returnCodes error -match glob -result {*/seeds.tcl: seeds is 'nfet_01v8 1', not a seed for each of nfet_01v8 pfet_01v8}

test fit-read-11 {a coefficient that is not a number fails} -setup {
    set path [fit_file number.tcl {avt_mv_um 3 kl} "avt_mv_um 3mV kl"]
} -body {
    thurl::fit::read $path
} -cleanup {
    removeFile number.tcl
} -returnCodes error -match glob -result {*/number.tcl: avt_mv_um of nfet_01v8 is '3mV', not a number}

cleanupTests
