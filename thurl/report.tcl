package require json

namespace eval thurl::report {
    variable proof_limit 0.30          ;# largest error against either measured sigma
    variable proof_samples 1000
    variable signoff_samples 40
    variable spread_figures {vos_narrow vos_wide hysteresis_narrow hysteresis_wide}
}

proc thurl::report::fail {message} {
    error "thurl report: $message" {} [list THURL REPORT]
}

proc thurl::report::read_text {path} {
    thurl::read_text $path "thurl report"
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

proc thurl::report::collect {block directory count path header devices} {
    set rows [samples $directory $count]
    set sizes [device_line $devices]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $header"
    puts $channel "# devices $sizes"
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

# HEADER OF A SAMPLE FILE
# The devices dict on one line, with each size as a plain list, so that it reads back as written
proc thurl::report::device_line {devices} {
    set line [dict map {name size} $devices {list {*}$size}]
    if {[string first \n $line] >= 0} {
        fail "the devices do not fit on one line"
    }
    return $line
}

proc thurl::report::commit_of {path line} {
    if {![regexp {at commit ([0-9a-f]{7,40})$} $line -> commit]} {
        fail "$path: the line '$line' names no commit"
    }
    return $commit
}

# The commit and the devices that the '#' lines of a sample file name
proc thurl::report::run_header {path} {
    set header {}
    foreach line [split [read_text $path] \n] {
        if {![string match #* $line]} {
            continue
        }
        if {[string match "# Written by thurl collect *" $line]} {
            set key commit
            set value [commit_of $path $line]
        } elseif {[regexp {^# devices (.*)$} $line -> text]} {
            set key devices
            set value [read_devices $path $text]
        } else {
            fail "$path: the line '$line' is neither the command nor the devices line"
        }
        if {[dict exists $header $key]} {
            fail "$path gives its $key twice"
        }
        dict set header $key $value
    }
    if {![dict exists $header commit]} {
        fail "$path names no command and commit"
    }
    return $header
}

proc thurl::report::read_devices {path text} {
    if {[catch {dict size $text} size] || [llength $text] != 2 * $size} {
        fail "$path: the devices line is not a dict"
    }
    dict for {name sizes} $text {
        if {[catch {dict size $sizes} size] || $size != 3 || [llength $sizes] != 6} {
            fail "$path: device '$name' of the devices line needs exactly w, l and units"
        }
        foreach key {w l units} {
            if {![dict exists $sizes $key]} {
                fail "$path: device '$name' of the devices line has no $key"
            }
        }
        if {![string is double -strict [dict get $sizes w]] || ![string is double -strict [dict get $sizes l]]
                || ![string is integer -strict [dict get $sizes units]]} {
            fail "$path: device '$name' of the devices line has a size that is not a number"
        }
    }
    device_line $text
}

# The names of the devices whose sizes differ between two devices dicts
proc thurl::report::size_changes {committed design} {
    set changed {}
    foreach name [lsort -unique [concat [dict keys $committed] [dict keys $design]]] {
        if {![dict exists $committed $name] || ![dict exists $design $name]} {
            lappend changed $name
            continue
        }
        foreach key {w l units} {
            if {[dict get $committed $name $key] != [dict get $design $name $key]} {
                lappend changed $name
                break
            }
        }
    }
    return $changed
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
    if {[dict get $design topology] eq "spread"} {
        return [spread_section $block $root]
    }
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

proc thurl::report::blocks {root} {
    set blocks [lmap target [lsort [glob -nocomplain -directory [file join $root designs] *.targets]] {
        file rootname [file tail $target]
    }]
    if {![llength $blocks]} {
        fail "designs/ holds no targets"
    }
    return $blocks
}

# The table is built from committed files only, so that CI can rebuild it before the sign-off runs
proc thurl::report::command {root path} {
    set blocks [blocks $root]
    set runs [lmap block $blocks {
        format "%s at commit %s" $block [dict get [run_header [file join $root doc mc1000 $block.csv]] commit]
    }]
    set timing [file join $root doc fit_size_time.txt]
    if {![regexp -line {^# .*$} [read_text $timing] line]} {
        fail "doc/fit_size_time.txt names no command"
    }
    set timing_commit [commit_of $timing $line]
    set lines [list "<!-- Written by thurl report (tclsh bin/thurl report) from designs/*.tcl, data/mismatch.tcl,\
        doc/mc1000/*.csv and doc/fit_size_time.txt. 1000-sample runs: [join $runs {, }]. Run time at commit $timing_commit. -->" \
        "# Offset prediction against Monte Carlo" "" \
        "Thurl predicts the offset sigma of each latch from its mismatch fit and equation 5 of the reference paper,\
        and refers the latch devices to the input by the weights that its nominal deck gives. The 1000 samples of\
        make mc1000 carry a 2.2% standard error and are the proof of record. An error is the prediction minus the\
        measured sigma, over the measured sigma." "" \
        "The table is built from committed files only, so that CI can rebuild it before the sign-off runs, and it\
        leaves out the 40 samples of each sign-off run. thurl proof sets the prediction against the 40-sample and the\
        1000-sample sigma once the sign-off runs are done." ""]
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
proc thurl::report::collect_command {block directory count {patch {}} {path {}}} {
    set root $thurl::root
    set commit [thurl::design_commit $root "thurl report" samples]
    set design [thurl::sizing::read [file join $root designs $block.tcl]]
    set devices [dict get $design devices]
    set header "Written by thurl collect from signoff sim signoff/$block.toml offset --samples $count --corner tt"
    if {$path eq ""} {
        set path [file join $root doc mc1000 $block.csv]
    }
    if {[dict get $design topology] eq "spread"} {
        if {$patch ne ""} {
            append header " with $patch applied"
        }
        append header " on the schematic at commit $commit"
        spread_collect $directory $count $path $header $devices
        return
    }
    append header " on the extracted netlist at commit $commit"
    collect $block $directory $count [file join $root doc mc1000 $block.csv] $header $devices
}

# PROOF
# The keys of the rows of a pending list
proc thurl::report::pending_rows {path} {
    set keys {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+\S} $line -> key]} {
            fail "$path: the row '$line' gives no reason"
        }
        if {$key in $keys} {
            fail "$path lists $key twice"
        }
        lappend keys $key
    }
    return $keys
}

# The message of an input that could not be read, with paths relative to the root
proc thurl::report::input_failure {message root} {
    regsub {^thurl report: } $message {} message
    string map [list $root/ ""] $message
}

# Whether a prediction passes (1) or fails (0) against its two errors, and the words of the verdict. A miss
# passes only while its key is pending, and a sample file made from other sizes never passes.
proc thurl::report::verdict {errors key pending header design sample_file block} {
    variable proof_limit
    set met 1
    foreach miss $errors {
        if {abs($miss) > $proof_limit} {
            set met 0
        }
    }
    set listed [expr {$key in $pending}]
    set passed [expr {$met != $listed}]
    set window [format %.0f%% [expr {100 * $proof_limit}]]
    if {$met && $listed} {
        set verdict "within $window but $key is still in signoff/pending"
    } elseif {$met} {
        set verdict "within $window"
    } elseif {$listed} {
        set verdict "more than $window and $key is pending"
    } else {
        set verdict "more than $window and $key is not in signoff/pending"
    }
    if {![dict exists $header devices]} {
        append verdict ", $sample_file names no devices"
        set passed 0
    } else {
        set changed [size_changes [dict get $header devices] [dict get $design devices]]
        if {[llength $changed]} {
            append verdict ", $sample_file was made from other sizes than designs/$block.tcl ([join $changed {, }])"
            set passed 0
        }
    }
    list $passed $verdict
}

# Whether one block passes (1) or fails (0), and its line
proc thurl::report::proof_block {block root} {
    variable proof_limit
    variable proof_samples
    variable signoff_samples
    set sample_file doc/mc1000/$block.csv
    set key thurl:proof:$block

    # INPUTS
    try {
        set design [thurl::sizing::read [file join $root designs $block.tcl]]
        if {[catch {dict get $design prediction total_mv} total] || ![string is double -strict $total]} {
            fail "designs/$block.tcl predicts no total_mv"
        }
        set report build/signoff/$block/report.json
        lassign [signoff_sigma [file join $root $report]] signoff signoff_count
        if {$signoff_count != $signoff_samples} {
            fail "$report gives the sigma of $signoff_count samples, not $signoff_samples"
        }
        if {$signoff <= 0} {
            fail "$report gives a sigma of $signoff mV"
        }
        lassign [statistics [read_samples [file join $root $sample_file]]] - sigma count
        if {$count != $proof_samples} {
            fail "$sample_file holds $count samples, not $proof_samples"
        }
        if {$sigma <= 0} {
            fail "$sample_file gives a sigma of $sigma mV"
        }
        set header [run_header [file join $root $sample_file]]
        set pending [pending_rows [file join $root signoff pending]]
    } on error {message} {
        return [list 0 "$block: [input_failure $message $root]: FAIL"]
    }

    # VERDICT
    set errors [list [error_of $total $signoff] [error_of $total $sigma]]
    lassign [verdict $errors $key $pending $header $design $sample_file $block] passed verdict
    set line [format "%s: prediction %.2f mV, %s against %d samples (%.2f mV), %s against %d samples (%.2f mV), %s: %s" \
        $block $total [percent [lindex $errors 0]] $signoff_count $signoff [percent [lindex $errors 1]] $count $sigma \
        $verdict [expr {$passed ? "PASS" : "FAIL"}]]
    list $passed $line
}

# A type whose fit misses a grid point must be pending as thurl:fit:TYPE, and one that misses none must not
proc thurl::report::fit_block {type root} {
    set key thurl:fit:$type
    try {
        set fit [thurl::fit::read [file join $root data mismatch.tcl]]
        set pending [pending_rows [file join $root signoff pending]]
    } on error {message} {
        return [list 0 "fit $type: [input_failure $message $root]: FAIL"]
    }
    set misses [llength [lsearch -all -index 1 -exact [dict get $fit misses] $type]]
    set listed [expr {$key in $pending}]
    set worst [percent [dict get $fit mismatch $type worst_residual]]
    set window [format %.0f%% [expr {100 * $thurl::fit::miss_limit}]]
    if {$misses && $listed} {
        set verdict "$misses points over $window and $key is pending"
    } elseif {$misses} {
        set verdict "$misses points over $window and $key is not in signoff/pending"
    } elseif {$listed} {
        set verdict "no point over $window but $key is still in signoff/pending"
    } else {
        set verdict "no point over $window"
    }
    set passed [expr {($misses > 0) == $listed}]
    list $passed "fit $type: worst residual $worst, $verdict: [expr {$passed ? "PASS" : "FAIL"}]"
}

proc thurl::report::proof_command {root} {
    set failed {}
    foreach type $thurl::fit::types {
        lassign [fit_block $type $root] passed line
        puts $line
        if {!$passed} {
            lappend failed "the fit of $type"
        }
    }
    foreach block [blocks $root] {
        if {[catch {dict get [thurl::sizing::read [file join $root designs $block.tcl]] topology} topology]} {
            set topology latch
        }
        if {$topology eq "spread"} {
            set results [proof_spread $block $root]
        } else {
            set results [proof_block $block $root]
        }
        foreach {passed line} $results {
            puts $line
            if {!$passed} {
                lappend failed $block
            }
        }
    }
    if {[llength $failed]} {
        error "thurl proof: [join $failed {, }] failed" {} [list THURL PROOF]
    }
}

# SPREAD COMPARATOR
# Every sample of a signoff sim run of the spread comparator's offset bench, as {sample seed status
# narrow wide narrow_hysteresis wide_hysteresis}. A run that the bench voided because a mode never trips is
# kept as stuck in that mode; any other run without its figures fails.
proc thurl::report::spread_samples {directory count} {
    variable spread_figures
    set rows {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set folder [file join $directory tt_sample_$sample]
        set deck [read_text [file join $folder run.sp]]
        if {![regexp -line {^\.option seed=([0-9]+)} $deck -> seed]} {
            fail "[file join $folder run.sp] names no seed"
        }
        set log [read_text [file join $folder run.log]]
        set values {}
        foreach line [split $log \n] {
            if {[regexp {^(\w+) = (.*)$} $line -> name value] && $name in $spread_figures} {
                if {![thurl::number $value]} {
                    fail "[file join $folder run.log]: $name reads '$value', not a number"
                }
                dict set values $name $value
            }
        }
        if {[dict size $values] == [llength $spread_figures]} {
            lappend rows [list $sample $seed ok {*}[lmap name $spread_figures {dict get $values $name}]]
        } elseif {[regexp {offset: the (narrow|wide) comparator never trips} $log -> mode]} {
            set measured [lmap name $spread_figures {
                expr {[dict exists $values $name] ? [dict get $values $name] : ""}
            }]
            lappend rows [list $sample $seed stuck_$mode {*}$measured]
        } else {
            set missing [lmap name $spread_figures {
                if {[dict exists $values $name]} continue
                set name
            }]
            fail "[file join $folder run.log] gives no [join $missing {, }] and no mode that never trips"
        }
    }
    if {[llength [glob -nocomplain -directory $directory tt_sample_*]] != $count} {
        fail "$directory holds [llength [glob -nocomplain -directory $directory tt_sample_*]] samples, not $count"
    }
    return $rows
}

proc thurl::report::spread_collect {directory count path header devices} {
    set rows [spread_samples $directory $count]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $header"
    puts $channel "# devices [device_line $devices]"
    puts $channel "sample,seed,status,vos_narrow_mv,vos_wide_mv,hysteresis_narrow_mv,hysteresis_wide_mv"
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

# The commit that made a sample file, as its header names it
proc thurl::report::commit_line {path} {
    format "at commit %s" [dict get [run_header $path] commit]
}

# The committed samples of the spread comparator: the offsets and hysteresis of each mode over the
# samples that trip in it, and the count of samples stuck in each mode
proc thurl::report::read_spread_samples {path} {
    set result [dict create narrow {} wide {} hysteresis_narrow {} hysteresis_wide {} stuck_narrow 0 stuck_wide 0 count 0]
    set header 0
    set seen {}
    foreach line [split [string trimright [read_text $path] \n] \n] {
        if {[string match #* $line]} {
            continue
        }
        if {!$header} {
            if {$line ne "sample,seed,status,vos_narrow_mv,vos_wide_mv,hysteresis_narrow_mv,hysteresis_wide_mv"} {
                fail "$path: the header reads '$line'"
            }
            set header 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            fail "$path: the line '$line' does not hold seven fields"
        }
        lassign $fields sample seed status narrow wide narrow_hysteresis wide_hysteresis
        if {![string is integer -strict $sample] || ![string is integer -strict $seed]} {
            fail "$path: the line '$line' has a sample or seed that is not a whole number"
        }
        if {[dict exists $seen $sample]} {
            fail "$path: sample $sample appears twice"
        }
        dict set seen $sample 1
        dict incr result count
        switch -- $status {
            ok {set modes {narrow wide}}
            stuck_wide {set modes {narrow}; dict incr result stuck_wide}
            stuck_narrow {set modes {}; dict incr result stuck_narrow}
            default {fail "$path: the line '$line' has the status '$status'"}
        }
        foreach mode $modes {
            foreach value [list [set $mode] [set ${mode}_hysteresis]] {
                if {![thurl::number $value]} {
                    fail "$path: the line '$line' has a $mode figure that is not a number"
                }
            }
            dict lappend result $mode [set $mode]
            dict lappend result hysteresis_$mode [set ${mode}_hysteresis]
        }
    }
    if {!$header} {
        fail "$path holds no samples"
    }
    return $result
}

proc thurl::report::spread_section {block root} {
    variable proof_limit
    variable proof_samples
    set design [thurl::sizing::read [file join $root designs $block.tcl]]
    if {![dict exists $design prediction] || ![dict exists $design targets]} {
        fail "designs/$block.tcl has no prediction or no targets"
    }
    set samples [read_spread_samples [file join $root doc mc1000 $block.csv]]
    if {[dict get $samples count] != $proof_samples} {
        fail "doc/mc1000/$block.csv holds [dict get $samples count] samples, not $proof_samples"
    }
    set lines [list "## $block" "" \
        "Thurl predicts each mode by equation 14, linearised at the decision instant with every device's own gm,\
        and by the weights of a gate-source deck; the search uses the simulated weights in a mode where the two\
        differ by more than 15%. The error of each is taken against the 1000 samples of make mc1000 on the\
        schematic at tt, over the samples that trip in that mode." "" \
        "| mode | target (mV) | equation 14 (mV) | simulated weights (mV) | make mc1000 (mV) | samples that trip | error of equation 14 | error of the simulated weights |" \
        "|---|---|---|---|---|---|---|---|"]
    set misses {}
    foreach mode {narrow wide} {
        set prediction [dict get $design prediction $mode]
        lassign [statistics [dict get $samples $mode]] mean sigma count
        dict set means $mode $mean
        set equation [dict get $prediction equation14_mv]
        set simulated [dict get $prediction simulated_mv]
        lappend lines [format "| %s | %s %g | %.2f | %.2f | %.2f | %d | %s | %s |" $mode \
            [expr {$mode eq "narrow" ? "at most" : "at least"}] [dict get $design targets ${mode}_mv] \
            $equation $simulated $sigma $count [percent [error_of $equation $sigma]] [percent [error_of $simulated $sigma]]]
        if {abs([error_of $equation $sigma]) > $proof_limit} {
            lappend misses $mode
        }
    }
    set hysteresis {}
    foreach mode {narrow wide} {
        set largest 0.0
        foreach value [dict get $samples hysteresis_$mode] {
            set largest [expr {max($largest, abs($value))}]
        }
        lappend hysteresis [format %.2f $largest]
    }
    lappend lines "" [format "Of the %d samples, %d never trip in narrow mode and %d never trip in wide mode between 0.2 and 1.6 V;\
        those are left out of the sigma of their mode and of every mode after it in the run. The mean offset is %+.2f mV narrow and\
        %+.2f mV wide. The largest hysteresis is %s mV narrow and %s mV wide. The fourfold variant (M5 and M6 of twice\
        W and L) is predicted at %.2f mV wide." \
        [dict get $samples count] [dict get $samples stuck_narrow] [dict get $samples stuck_wide] \
        [dict get $means narrow] [dict get $means wide] {*}$hysteresis [dict get $design prediction fourfold sigma_mv]]
    set margin [file join $root doc fault_margin $block.csv]
    if {[file exists $margin]} {
        set fourfold [read_spread_samples $margin]
        lassign [statistics [dict get $fourfold wide]] - sigma count
        lappend lines "" [format "make fault-margin ran the fourfold variant with %d samples at tt: its wide sigma is %.2f mV over the %d\
            samples that trip, against the 42 mV that the planted fault needs and the 50 mV limit, and %d samples never trip in\
            wide mode (%s)." [dict get $fourfold count] $sigma $count [dict get $fourfold stuck_wide] \
            [commit_line $margin]]
    } else {
        lappend lines "" "make fault-margin has not run the fourfold variant yet."
    }
    foreach mode {narrow wide} {
        if {$mode in $misses} {
            lappend lines "" [format "Equation 14 misses the %s sigma by more than %.0f%%, so thurl:proof:spread_%s stays open." \
                $mode [expr {100 * $proof_limit}] $mode]
        } else {
            lappend lines "" [format "Equation 14 is within %.0f%% of the %s sigma." [expr {100 * $proof_limit}] $mode]
        }
    }
    lappend lines ""
    return $lines
}

# The 40-sample sigma of one spread row at tt, from the values that the sign-off run leaves
proc thurl::report::signoff_row_sigma {path row} {
    set found {}
    foreach line [lrange [split [string trim [read_text $path]] \n] 1 end] {
        if {![regexp {^([a-z_]+),"([^"]*)",([^,]*),mV,(schematic|layout)$} $line -> name where value netlist]} {
            continue
        }
        if {$name eq $row && [regexp {^tt, sigma of ([0-9]+) samples$} $where -> samples]} {
            if {![thurl::number $value]} {
                fail "$path: the $row row at tt gives '$value', not a number"
            }
            lappend found [list $value $samples]
        }
    }
    if {[llength $found] != 1} {
        fail "$path gives [llength $found] values of $row at tt, not one"
    }
    lindex $found 0
}

# Each mode of the spread comparator passes (1) or fails (0), with its line
proc thurl::report::proof_spread {block root} {
    variable proof_limit
    variable proof_samples
    variable signoff_samples
    set sample_file doc/mc1000/$block.csv
    set results {}
    foreach mode {narrow wide} {
        set key thurl:proof:spread_$mode
        try {
            set design [thurl::sizing::read [file join $root designs $block.tcl]]
            if {[catch {dict get $design prediction $mode equation14_mv} total] || ![thurl::number $total]} {
                fail "designs/$block.tcl predicts no $mode equation14_mv"
            }
            set values build/signoff/$block/spec/values.csv
            set pending [pending_rows [file join $root signoff pending]]
            if {[catch {signoff_row_sigma [file join $root $values] offset_sigma_$mode} signoff_sigma]} {
                # A void run leaves a row without a figure; the proof is then open, never met
                if {[string match "*gives 0 values of offset_sigma_$mode at tt*" $signoff_sigma] && $key in $pending} {
                    lappend results 1 "$block $mode: $values gives no 40-sample sigma, so the proof is open and $key is pending: OPEN"
                    continue
                }
                error $signoff_sigma
            }
            lassign $signoff_sigma signoff signoff_count
            if {$signoff_count != $signoff_samples} {
                fail "$values gives the $mode sigma of $signoff_count samples, not $signoff_samples"
            }
            set samples [read_spread_samples [file join $root $sample_file]]
            if {[dict get $samples count] != $proof_samples} {
                fail "$sample_file holds [dict get $samples count] samples, not $proof_samples"
            }
            lassign [statistics [dict get $samples $mode]] - sigma count
            set header [run_header [file join $root $sample_file]]
        } on error {message} {
            lappend results 0 "$block $mode: [input_failure $message $root]: FAIL"
            continue
        }
        set errors [list [error_of $total $signoff] [error_of $total $sigma]]
        lassign [verdict $errors $key $pending $header $design $sample_file $block] passed verdict
        lappend results $passed [format "%s %s: equation 14 %.2f mV, %s against %d samples (%.2f mV), %s against %d samples that trip (%.2f mV), %s: %s" \
            $block $mode $total [percent [lindex $errors 0]] $signoff_count $signoff [percent [lindex $errors 1]] $count $sigma \
            $verdict [expr {$passed ? "PASS" : "FAIL"}]]
    }
    return $results
}
