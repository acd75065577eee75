package require json

namespace eval thurl::report {
    variable proof_limit 0.30          ;# largest error against the 1000-sample sigma
    variable proof_samples 1000
}

proc thurl::report::fail {message} {
    error "thurl report: $message" {} [list THURL REPORT]
}

proc thurl::report::read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SIGN-OFF SIGMA
# The offset sigma of a sign-off run and its sample count, from report.json
proc thurl::report::signoff_sigma {path} {
    if {[catch {json::json2dict [read_text $path]} report]} {
        if {[string match "thurl report:*" $report]} {
            error $report
        }
        fail "$path is not JSON: $report"
    }
    if {![dict exists $report checks spec items]} {
        fail "$path has no spec check"
    }
    foreach item [dict get $report checks spec items] {
        if {[dict exists $item name] && [dict get $item name] eq "offset_sigma"} {
            set text [dict get $item text]
            if {![regexp {^(-?[0-9.eE+-]+) mV .* sigma of ([0-9]+) samples$} $text -> sigma samples]} {
                fail "$path: the offset_sigma row reads '$text', with no sigma and sample count"
            }
            if {![string is double -strict $sigma]} {
                fail "$path: the offset_sigma row gives '$sigma', not a number"
            }
            return [list $sigma $samples]
        }
    }
    fail "$path has no offset_sigma row"
}

# MONTE CARLO SAMPLES
# The offset of every sample of a signoff sim run, as {sample seed vos zone} rows
proc thurl::report::samples {directory count} {
    set rows {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set folder [file join $directory tt_sample_$sample]
        set deck [read_text [file join $folder run.sp]]
        if {![regexp -line {^\.option seed=([0-9]+)} $deck -> seed]} {
            fail "[file join $folder run.sp] names no seed"
        }
        set values {}
        foreach line [split [read_text [file join $folder run.log]] \n] {
            if {[regexp {^(vos|zone) = (.*)$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    fail "[file join $folder run.log]: $name reads '$value', not a number"
                }
                dict set values $name $value
            }
        }
        foreach name {vos zone} {
            if {![dict exists $values $name]} {
                fail "[file join $folder run.log] gives no $name"
            }
        }
        lappend rows [list $sample $seed [dict get $values vos] [dict get $values zone]]
    }
    if {[llength [glob -nocomplain -directory $directory tt_sample_*]] != $count} {
        fail "$directory holds [llength [glob -nocomplain -directory $directory tt_sample_*]] samples, not $count"
    }
    return $rows
}

proc thurl::report::collect {block directory count path header} {
    set rows [samples $directory $count]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $header"
    puts $channel "sample,seed,vos_mv,zone_mv"
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

# The offsets of a committed sample file, which must hold every sample once
proc thurl::report::read_samples {path} {
    set offsets {}
    set header 0
    set seen {}
    foreach line [split [string trimright [read_text $path] \n] \n] {
        if {[string match #* $line]} {
            continue
        }
        if {!$header} {
            if {$line ne "sample,seed,vos_mv,zone_mv"} {
                fail "$path: the header reads '$line'"
            }
            set header 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 4} {
            fail "$path: the line '$line' does not hold four fields"
        }
        lassign $fields sample seed vos zone
        foreach value [list $sample $seed] {
            if {![string is integer -strict $value]} {
                fail "$path: the line '$line' has a sample or seed that is not a whole number"
            }
        }
        foreach value [list $vos $zone] {
            if {![string is double -strict $value]} {
                fail "$path: the line '$line' has an offset that is not a number"
            }
        }
        if {[dict exists $seen $sample]} {
            fail "$path: sample $sample appears twice"
        }
        dict set seen $sample 1
        lappend offsets $vos
    }
    if {!$header} {
        fail "$path holds no samples"
    }
    return $offsets
}

proc thurl::report::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a sigma needs at least two samples, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}] $count
}

proc thurl::report::error_of {prediction measured} {
    expr {($prediction - $measured) / $measured}
}

proc thurl::report::percent {fraction} {
    format %+.1f%% [expr {100 * $fraction}]
}

# TABLE
proc thurl::report::block_section {block root} {
    variable proof_limit
    variable proof_samples
    set design [thurl::sizing::read [file join $root designs $block.tcl]]
    foreach key {target_mv prediction} {
        if {![dict exists $design $key]} {
            fail "designs/$block.tcl has no $key"
        }
    }
    set prediction [dict get $design prediction]
    foreach key {equation5_mv total_mv latch_nmos_mv latch_pmos_mv latch_share} {
        if {![dict exists $prediction $key]} {
            fail "designs/$block.tcl predicts no $key"
        }
    }
    set total [dict get $prediction total_mv]
    lassign [signoff_sigma [file join $root build signoff $block report.json]] signoff signoff_count
    lassign [statistics [read_samples [file join $root doc mc1000 $block.csv]]] mean sigma count
    if {$count != $proof_samples} {
        fail "doc/mc1000/$block.csv holds $count samples, not $proof_samples"
    }

    set lines [list "## $block" "" \
        "| sigma | value (mV) | samples | error of Thurl's prediction |" \
        "|---|---|---|---|" \
        [format "| target | %.2f | | |" [dict get $design target_mv]] \
        [format "| equation 5 alone | %.2f | | |" [dict get $prediction equation5_mv]] \
        [format "| Thurl: equation 5 and the latch devices | %.2f | | |" $total] \
        [format "| sign-off, extracted layout at tt | %.2f | %d | %s |" $signoff $signoff_count \
            [percent [error_of $total $signoff]]] \
        [format "| make mc1000, extracted layout at tt | %.2f | %d | %s |" $sigma $count \
            [percent [error_of $total $sigma]]] \
        ""]
    lappend lines [format "Each latch nMOS adds %.2f mV and each latch pMOS %.2f mV, so the latch devices carry %.1f%%\
        of the predicted variance. The mean offset of the %d samples is %+.2f mV." \
        [dict get $prediction latch_nmos_mv] [dict get $prediction latch_pmos_mv] \
        [expr {100 * [dict get $prediction latch_share]}] $count $mean]
    set miss [error_of $total $sigma]
    if {abs($miss) > $proof_limit} {
        lappend lines "" [format "The prediction misses the %d-sample sigma by %s, more than %.0f%%, so thurl:proof:%s stays open." \
            $count [percent $miss] [expr {100 * $proof_limit}] $block]
    } else {
        lappend lines "" [format "The prediction is within %.0f%% of the %d-sample sigma." \
            [expr {100 * $proof_limit}] $count]
    }
    lappend lines ""
    return $lines
}

proc thurl::report::fit_section {root} {
    set fit [thurl::fit::read [file join $root data mismatch.tcl]]
    set lines [list "## Mismatch fit" "" \
        "| device | A_VT (mV um) | kL (um) | kW (um) | kA (um2) | seed | worst residual |" \
        "|---|---|---|---|---|---|---|"]
    foreach type $thurl::fit::types {
        set row [dict get $fit mismatch $type]
        set cells [list $type [format %.3f [dict get $row avt_mv_um]]]
        foreach term {kl kw ka} {
            lappend cells [expr {[dict exists $row $term] ? [format %.4f [dict get $row $term]] : "not in the form"}]
        }
        lappend cells [dict get $fit seeds $type] [percent [dict get $row worst_residual]]
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines "" [format "sigma = A_VT (1 + kL/L)(1 + kW/W)(1 + kA/(W L)) / sqrt(W L) for nfet_01v8, whose card has\
        these three factors, and A_VT (1 + kL/L) / sqrt(W L) for pfet_01v8, fitted by least squares on the logarithm\
        to %d instances of each geometry." [dict get $fit samples]]
    if {[llength [dict get $fit misses]]} {
        lappend lines "" "Grid points whose residual exceeds 15%, printed by thurl fit as misses:" "" \
            "| device | W x L (um) | measured (mV) | fitted (mV) | residual |" "|---|---|---|---|---|"
        foreach miss [dict get $fit misses] {
            lappend lines [format "| %s | %s x %s | %s | %s | %s |" [dict get $miss type] [dict get $miss w] \
                [dict get $miss l] [dict get $miss sigma_mv] [dict get $miss fitted_mv] \
                [format %+.2f%% [expr {100 * [dict get $miss residual]}]]]
        }
    }
    lappend lines ""
    return $lines
}

proc thurl::report::timing_section {root} {
    set text [string trim [read_text [file join $root doc fit_size_time.txt]]]
    if {![regexp -line {^# (.*)$} $text -> command]} {
        fail "doc/fit_size_time.txt names no command"
    }
    if {![regexp {wall ([0-9.]+) s, user ([0-9.]+) s, system ([0-9.]+) s on ([0-9]+) cores} $text -> wall user system cores]} {
        fail "doc/fit_size_time.txt gives no wall, user and system time and no core count"
    }
    list "## Run time" "" \
        [format "The fit and the sizing of both latches took %.1f s of wall time and %.1f s of CPU time on %d cores (%s)." \
            $wall [expr {$user + $system}] $cores $command] ""
}

proc thurl::report::command {path} {
    set root $thurl::root
    set blocks [lmap target [lsort [glob -nocomplain -directory [file join $root designs] *.targets]] {
        file rootname [file tail $target]
    }]
    if {![llength $blocks]} {
        fail "designs/ holds no targets"
    }
    set lines [list "<!-- Written by thurl report (tclsh bin/thurl report) from designs/*.tcl, build/signoff/*/report.json,\
        doc/mc1000/*.csv, data/mismatch.tcl and doc/fit_size_time.txt -->" \
        "# Offset prediction against Monte Carlo" "" \
        "Thurl predicts the offset sigma of each latch from its mismatch fit and equation 5 of the reference paper,\
        and refers the latch devices to the input by the weights that its nominal deck gives. The 40 samples of the\
        sign-off carry an 11% standard error and guard CI. The 1000 samples of make mc1000 carry 2.2% and are the\
        proof of record. An error is the prediction minus the measured sigma, over the measured sigma." ""]
    lappend lines {*}[fit_section $root]
    foreach block $blocks {
        lappend lines {*}[block_section $block $root]
    }
    lappend lines {*}[timing_section $root]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# The samples of a signoff sim run, named by the commit that made them
proc thurl::report::collect_command {block directory count} {
    set root $thurl::root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {
        fail "no commit to name: $commit"
    }
    if {[catch {exec git -C $root status --porcelain -- designs layout thurl benches signoff Makefile} changes]} {
        fail "git status failed: $changes"
    }
    if {$changes ne ""} {
        fail "the design has changes that are not committed, so the samples could name no commit"
    }
    set header "Written by thurl collect from signoff sim signoff/$block.toml offset --samples $count --corner tt"
    append header " on the extracted netlist at commit $commit"
    collect $block $directory $count [file join $root doc mc1000 $block.csv] $header
}
