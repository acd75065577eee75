namespace eval thurl::fit {
    variable types {nfet_01v8 pfet_01v8}
    variable widths {0.42 0.6 1 4}
    variable lengths {0.15 0.25 0.5 1}
    variable samples 200
    variable seeds {nfet_01v8 1 pfet_01v8 2}   ;# apart, so that the two tables are independent draws
    variable current_per_square 1e-6   ;# drain current of a mismatch instance per W/L (A)
    variable supply 1.8
    variable miss_limit 0.15
    variable slack 1e-6                ;# um past the grid ends still accepted
    variable corners {tt 27 ss 100 ff -40}
    variable sweep {0.7 1.4 0.05}      ;# |Vgs| from, to, step (V)

    # The geometry factors of each card's threshold term: 1 + kl/L, 1 + kw/W and 1 + ka/(W L)
    variable forms {nfet_01v8 {kl kw ka} pfet_01v8 {kl}}
    variable iterations 200            ;# steps of the least-squares search before it fails

    # |Vgs| of each square-law fit (V): the nfet around the input pair's bias, the pfet above 1 V,
    # where the long pfet first leave weak inversion
    variable windows {nfet_01v8 {0.7 1.1} pfet_01v8 {1.0 1.4}}
    variable marker "thurl fit values"
    variable end_marker "thurl fit end"
}

proc thurl::fit::fail {message} {
    error "thurl fit: $message" {} [list THURL FIT]
}

# Reader and parser errors name the file first
proc thurl::fit::fail_file {path message} {
    error "$path: $message" {} [list THURL FIT]
}

proc thurl::fit::label {w l} {
    return w[string map {. p} $w]_l[string map {. p} $l]
}

# MODELS
proc thurl::fit::library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        fail "no combined sky130 model library at $path (PDK_ROOT is $env(PDK_ROOT))"
    }
    return $path
}

# Junction areas are left out because they do not move the DC point and each expression adds parse time
proc thurl::fit::device {name drain gate source body type w l} {
    return "X$name $drain $gate $source $body sky130_fd_pr__$type L=$l W=$w nf=1"
}

# DECKS
proc thurl::fit::mismatch_deck {library type} {
    variable widths
    variable lengths
    variable samples
    variable seeds
    variable current_per_square
    variable supply
    variable marker
    variable end_marker

    set seed [dict get $seeds $type]
    set lines [list "* thurl fit: $type threshold mismatch, $samples instances a geometry, tt_mm, seed $seed"]
    lappend lines ".lib $library tt_mm" ".option seed=$seed" ".temp 27"
    if {$type eq "pfet_01v8"} {
        lappend lines "Vdd vdd 0 $supply"
    }

    foreach w $widths {
        foreach l $lengths {
            set current [format %.6g [expr {$current_per_square * $w / $l}]]
            for {set k 1} {$k <= $samples} {incr k} {
                set node [label $w $l]_$k
                if {$type eq "nfet_01v8"} {
                    lappend lines [device $node $node $node 0 0 $type $w $l] "I$node 0 $node $current"
                } else {
                    lappend lines [device $node $node $node vdd vdd $type $w $l] "I$node $node 0 $current"
                }
            }
        }
    }

    lappend lines .control op "echo $marker" "print all" "echo $end_marker" .endc .end
    return [join $lines \n]\n
}

# The pfet runs with source and body on the swept node and drain and gate at ground, so both types see the same |Vgs|
proc thurl::fit::square_law_deck {library corner temperature data} {
    variable types
    variable widths
    variable lengths
    variable sweep

    set lines [list "* thurl fit: square-law points at $corner, $temperature C"]
    lappend lines ".lib $library $corner" ".temp $temperature" "Vsweep s 0 [lindex $sweep 0]"
    set vectors {}
    foreach type $types {
        set prefix [string index $type 0]
        foreach w $widths {
            foreach l $lengths {
                set name ${prefix}_[label $w $l]
                if {$type eq "nfet_01v8"} {
                    lappend lines "V$name s $name 0" [device $name $name $name 0 0 $type $w $l]
                } else {
                    lappend lines [device $name $name $name s s $type $w $l] "V$name $name 0 0"
                }
                lappend vectors "i(v$name)"
            }
        }
    }

    lappend lines .control "dc Vsweep [join $sweep]" "set wr_vecnames" "set wr_singlescale"
    lappend lines "wrdata $data [join $vectors]" .endc .end
    return [join $lines \n]\n
}

# RUNS
# ngspice reads .spiceinit from the folder it runs in and leaves model check files there
proc thurl::fit::start {work name text} {
    global env
    set deck [file join $work $name.spice]
    file delete [file join $work $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set saved [array get env OMP_NUM_THREADS]
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $work
    # Tcl refuses a read pipe whose output is redirected, so the pipe is opened for writing and ngspice ignores it
    try {
        set pipe [open |[list ngspice -b $name.spice >& $name.log] w]
    } on error {message} {
        fail "ngspice did not start on $deck: $message"
    } finally {
        cd $here
        unset env(OMP_NUM_THREADS)
        array set env $saved
    }
    return $pipe
}

# Waits for the run and returns its log
proc thurl::fit::finish {work name pipe} {
    set deck [file join $work $name.spice]
    set log [file join $work $name.log]
    set status [catch {close $pipe} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "ngspice failed on $deck with exit code [lindex $code 2], see $log"
        }
        fail "ngspice did not run on $deck: $message"
    }
    if {![file readable $log]} {
        fail "ngspice left no log $log"
    }
    set channel [open $log]
    set output [::read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open} $line]} {
            fail "ngspice reported '[string trim $line]' on $deck, see $log"
        }
    }
    return $output
}

proc thurl::fit::run {work name text} {
    finish $work $name [start $work $name $text]
}

# The kit's start-up settings, as the sign-off runs use them
proc thurl::fit::spiceinit {work} {
    set channel [open [file join $work .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# PARSING
# Returns a dict from geometry label to the list of Vgs values (V), instance 1 first
proc thurl::fit::parse_mismatch {text type source} {
    variable widths
    variable lengths
    variable samples
    variable supply
    variable marker
    variable end_marker

    set lines [split $text \n]
    set first [lsearch -exact $lines $marker]
    set last [lsearch -exact $lines $end_marker]
    if {$first < 0 || $last < $first} {
        fail_file $source "the $type values are not between '$marker' and '$end_marker'"
    }

    set values {}
    foreach line [lrange $lines $first+1 $last-1] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail_file $source "garbled line: '$line'"
        }
        if {![regexp {^(w[0-9p]+_l[0-9p]+)_(\d+)$} $name -> geometry index]} {
            continue
        }
        if {[dict exists $values $geometry $index]} {
            fail_file $source "$type instance $name is printed twice"
        }
        if {$index < 1 || $index > $samples} {
            fail_file $source "$type instance $name is outside 1 to $samples"
        }
        dict set values $geometry $index $value
    }

    set result {}
    set known {}
    foreach w $widths {
        foreach l $lengths {
            set geometry [label $w $l]
            lappend known $geometry
            if {![dict exists $values $geometry]} {
                fail_file $source "no $type instance of $w x $l um"
            }
            set count [dict size [dict get $values $geometry]]
            if {$count != $samples} {
                fail_file $source "$type $w x $l um has $count instances, not $samples"
            }
            set list {}
            for {set k 1} {$k <= $samples} {incr k} {
                set value [dict get $values $geometry $k]
                lappend list [expr {$type eq "pfet_01v8" ? $value - $supply : $value}]
            }
            dict set result $geometry $list
        }
    }
    foreach geometry [dict keys $values] {
        if {$geometry ni $known} {
            fail_file $source "$type instances of $geometry are off the grid"
        }
    }
    return $result
}

# Returns a dict from type to a dict from geometry label to the drain currents (A) along the sweep
proc thurl::fit::parse_square_law {text source} {
    variable types
    variable widths
    variable lengths
    variable sweep

    lassign $sweep from to step
    set points [expr {round(($to - $from) / $step) + 1}]
    set expected [list v-sweep]
    foreach type $types {
        foreach w $widths {
            foreach l $lengths {
                lappend expected "i(v[string index $type 0]_[label $w $l])"
            }
        }
    }

    set rows [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $rows] == 0 || [catch {join [lindex $rows 0]} header] || $header ne [join $expected]} {
        fail_file $source "the header does not name the sweep and the [expr {[llength $expected] - 1}] device currents"
    }
    set rows [lrange $rows 1 end]
    if {[llength $rows] != $points} {
        fail_file $source "[llength $rows] sweep points, not $points"
    }

    set points {}
    set k 0
    foreach row $rows {
        if {[catch {llength $row} size] || $size != [llength $expected]} {
            fail_file $source "garbled line: '$row'"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                fail_file $source "garbled line: '$row'"
            }
        }
        if {abs([lindex $row 0] - ($from + $k * $step)) > 1e-9} {
            fail_file $source "sweep point [expr {$k + 1}] is at [lindex $row 0] V, not [expr {$from + $k * $step}] V"
        }
        foreach name [lrange $expected 1 end] value [lrange $row 1 end] {
            dict lappend points $name [list [lindex $row 0] $value]
        }
        incr k
    }

    set result {}
    foreach type $types {
        foreach w $widths {
            foreach l $lengths {
                set geometry [label $w $l]
                dict set result $type $geometry [dict get $points "i(v[string index $type 0]_$geometry)"]
            }
        }
    }
    return $result
}

# STATISTICS
proc thurl::fit::deviation {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# The size that a term divides: L for kl, W for kw, W L for ka (um or um2)
proc thurl::fit::extent {term w l} {
    switch -- $term {
        kl {return $l}
        kw {return $w}
        ka {return [expr {$w * $l}]}
    }
    fail "unknown geometry term '$term'"
}

# TERMS is a dict from term to coefficient
proc thurl::fit::model {avt terms w l} {
    set sigma [expr {$avt / sqrt($w * $l)}]
    dict for {term k} $terms {
        set sigma [expr {$sigma * (1.0 + $k / [extent $term $w $l])}]
    }
    return $sigma
}

# The smallest size a term divides on the grid; every factor must stay positive down to it
proc thurl::fit::smallest {term} {
    variable widths
    variable lengths
    extent $term [tcl::mathfunc::min {*}$widths] [tcl::mathfunc::min {*}$lengths]
}

# For given terms the best log A_VT is the mean of the log ratios, so only the terms are searched.
# Returns the deviations of the log ratios from their mean, the mean, and the slopes of each deviation.
proc thurl::fit::deviations {points form coefficients} {
    set ratios {}
    set slopes {}
    foreach point $points {
        lassign $point w l sigma
        set ratio [expr {log($sigma * sqrt($w * $l))}]
        set row {}
        foreach term $form k $coefficients {
            set size [extent $term $w $l]
            set ratio [expr {$ratio - log(1.0 + $k / $size)}]
            lappend row [expr {-1.0 / ($size + $k)}]
        }
        lappend ratios $ratio
        lappend slopes $row
    }
    set count [llength $ratios]
    set mean [expr {[tcl::mathop::+ {*}$ratios] / double($count)}]
    set means {}
    for {set j 0} {$j < [llength $form]} {incr j} {
        lappend means [expr {[tcl::mathop::+ {*}[lmap row $slopes {lindex $row $j}]] / double($count)}]
    }
    set residuals [lmap ratio $ratios {expr {$ratio - $mean}}]
    set jacobian [lmap row $slopes {lmap slope $row average $means {expr {$slope - $average}}}]
    list $residuals $mean $jacobian
}

proc thurl::fit::squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Solves the small system A x = b by elimination with partial pivoting
proc thurl::fit::solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            fail "the least-squares system is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# Points are {w l sigma_mv}. Least squares on the logarithm by damped Gauss-Newton steps from all terms
# at zero; a step that would make a factor negative at 10% of the smallest size is refused like one
# that raises the sum.
proc thurl::fit::pelgrom {points form} {
    variable iterations
    set unknowns [expr {[llength $form] + 1}]
    if {[llength $points] < $unknowns + 1} {
        fail "[llength $points] points, too few for a fit of A_VT and [llength $form] terms"
    }
    foreach point $points {
        lassign $point w l sigma
        if {![string is double -strict $sigma] || $sigma <= 0} {
            fail "the sigma of $w x $l um is '$sigma', not a positive number"
        }
    }
    set bounds [lmap term $form {expr {-0.9 * [smallest $term]}}]

    set coefficients [lrepeat [llength $form] 0.0]
    lassign [deviations $points $form $coefficients] residuals mean jacobian
    set sum [squares $residuals]
    set damping 1e-3
    set settled [expr {[llength $form] == 0}]
    for {set step 0} {!$settled && $step < $iterations} {incr step} {
        set normal {}
        set gradient {}
        for {set i 0} {$i < [llength $form]} {incr i} {
            set row {}
            for {set j 0} {$j < [llength $form]} {incr j} {
                set value 0.0
                foreach slopes $jacobian {
                    set value [expr {$value + [lindex $slopes $i] * [lindex $slopes $j]}]
                }
                lappend row [expr {$i == $j ? $value * (1.0 + $damping) : $value}]
            }
            lappend normal $row
            set value 0.0
            foreach slopes $jacobian residual $residuals {
                set value [expr {$value - [lindex $slopes $i] * $residual}]
            }
            lappend gradient $value
        }
        set change [solve $normal $gradient]
        set trial [lmap k $coefficients delta $change {expr {$k + $delta}}]
        set inside 1
        foreach k $trial bound $bounds {
            if {$k <= $bound} {
                set inside 0
            }
        }
        if {$inside} {
            lassign [deviations $points $form $trial] trial_residuals trial_mean trial_jacobian
            set trial_sum [squares $trial_residuals]
        }
        if {$inside && $trial_sum <= $sum} {
            set largest [tcl::mathfunc::max {*}[lmap delta $change {expr {abs($delta)}}]]
            lassign [list $trial $trial_residuals $trial_mean $trial_jacobian $trial_sum] \
                coefficients residuals mean jacobian sum
            set damping [expr {max($damping / 10.0, 1e-12)}]
            if {$largest < 1e-9} {
                set settled 1
            }
        } else {
            set damping [expr {$damping * 10.0}]
            if {$damping > 1e12} {
                set settled 1
            }
        }
    }
    if {!$settled} {
        fail "the fit of [join $form {, }] had not settled after $iterations steps"
    }
    set fit [dict create avt_mv_um [expr {exp($mean)}]]
    foreach term $form k $coefficients {
        dict set fit $term $k
    }
    return $fit
}

proc thurl::fit::residual {measured fitted} {
    expr {($measured - $fitted) / $fitted}
}

proc thurl::fit::miss {residual} {
    variable miss_limit
    expr {abs($residual) > $miss_limit}
}

# The measured table of one type against its fit, the rows that miss by more than the limit, and the residuals
proc thurl::fit::compare {type points fit} {
    set avt [dict get $fit avt_mv_um]
    set terms [dict remove $fit avt_mv_um]
    set table {}
    set misses {}
    set residuals {}
    foreach point $points {
        lassign $point w l sigma
        set fitted [model $avt $terms $w $l]
        set residual [residual $sigma $fitted]
        lappend residuals $residual
        set row [list w $w l $l sigma_mv [digits $sigma] fitted_mv [digits $fitted] residual [decimals $residual]]
        lappend table $row
        if {[miss $residual]} {
            lappend misses [list type $type {*}$row]
        }
    }
    list $table $misses $residuals
}

# The residual of largest magnitude; the first of equal ones
proc thurl::fit::worst {residuals} {
    set worst [lindex $residuals 0]
    foreach residual [lrange $residuals 1 end] {
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    return $worst
}

proc thurl::fit::window {type points} {
    variable windows
    lassign [dict get $windows $type] low high
    lmap point $points {
        if {[lindex $point 0] < $low - 1e-9 || [lindex $point 0] > $high + 1e-9} continue
        set point
    }
}

# Points are {vgs id}; sqrt(Id) against |Vgs| as a line gives vth and beta = 2 slope^2
proc thurl::fit::square_law {points w l} {
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point vgs current
        if {$current <= 0} {
            fail "$w x $l um draws $current A at $vgs V"
        }
        lappend xs $vgs
        lappend ys [expr {sqrt($current)}]
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope <= 0} {
        fail "the current of $w x $l um does not grow with |Vgs|"
    }
    set vth [expr {$mean_x - $mean_y / $slope}]
    set kprime [expr {2.0 * $slope ** 2 * $l / $w * 1e6}]
    return [list $vth $kprime]
}

# NUMBERS
# Four digits keep the file equal across machines; the sign of a rounded zero is dropped
proc thurl::fit::digits {value} {
    set text [format %.4g $value]
    if {$text eq "-0"} {
        return 0
    }
    return $text
}

proc thurl::fit::decimals {value} {
    set text [format %.4f $value]
    if {$text eq "-0.0000"} {
        return 0.0000
    }
    return $text
}

# COMMAND
proc thurl::fit::command {directory} {
    variable types
    variable forms
    variable widths
    variable lengths
    variable corners

    set library [library]
    set work [file join $thurl::root build fit]
    file mkdir $work
    spiceinit $work

    # All five runs at once, one thread each. A mismatch run holds about 2.7 GB, because ngspice copies
    # the kit's binned models into every instance.
    set runs {}
    foreach type $types {
        dict set runs mismatch_$type [start $work mismatch_$type [mismatch_deck $library $type]]
    }
    foreach {corner temperature} $corners {
        set name square_law_$corner
        file delete [file join $work $name.data]
        dict set runs $name [start $work $name [square_law_deck $library $corner $temperature $name.data]]
    }
    set outputs {}
    set failures {}
    dict for {name pipe} $runs {
        if {[catch {finish $work $name $pipe} output]} {
            lappend failures $output
        } else {
            dict set outputs $name $output
        }
    }
    if {[llength $failures]} {
        error [join $failures \n] {} [list THURL FIT]
    }

    # Threshold mismatch
    set mismatch {}
    set measured {}
    set misses {}
    foreach type $types {
        set name mismatch_$type
        set values [parse_mismatch [dict get $outputs $name] $type [file join $work $name.log]]

        set points {}
        foreach w $widths {
            foreach l $lengths {
                lappend points [list $w $l [expr {1000.0 * [deviation [dict get $values [label $w $l]]]}]]
            }
        }
        set fit [pelgrom $points [dict get $forms $type]]
        set avt_mv_um [dict get $fit avt_mv_um]
        set terms [dict remove $fit avt_mv_um]
        lassign [compare $type $points $fit] table type_misses residuals
        foreach row $type_misses {
            dict with row {
                puts [format "fit: miss %s %s x %s um: measured %s mV, fitted %s mV, residual %+.1f%%" \
                    $type $w $l $sigma_mv $fitted_mv [expr {100 * $residual}]]
            }
            lappend misses $row
        }
        set worst [worst $residuals]
        set at [lindex $points [lsearch -exact $residuals $worst]]
        set printed [lmap {term k} $terms {format "%s %.4f" $term $k}]
        puts [format "fit: %s A_VT %.4g mV um, %s, worst residual %+.1f%% at %s x %s um" \
            $type $avt_mv_um [join $printed {, }] [expr {100 * $worst}] [lindex $at 0] [lindex $at 1]]
        set entry [list avt_mv_um [digits $avt_mv_um]]
        dict for {term k} $terms {
            lappend entry $term [decimals $k]
        }
        dict set mismatch $type [concat $entry [list worst_residual [decimals $worst]]]
        dict set measured $type $table
    }

    # Square law per corner
    set square_law {}
    foreach {corner temperature} $corners {
        set data [file join $work square_law_$corner.data]
        if {![file readable $data]} {
            fail "ngspice wrote no $data"
        }
        set channel [open $data]
        set currents [parse_square_law [::read $channel] $data]
        close $channel

        dict set square_law $corner temp $temperature
        foreach type $types {
            set table {}
            foreach w $widths {
                foreach l $lengths {
                    set points [window $type [dict get $currents $type [label $w $l]]]
                    lassign [square_law $points $w $l] vth kprime
                    lappend table [list w $w l $l vth [decimals $vth] kprime_ua [digits $kprime]]
                }
            }
            dict set square_law $corner $type $table
        }
    }

    set path [file join $directory mismatch.tcl]
    write $path $mismatch $measured $misses $square_law
    puts "fit: wrote $path"
}

proc thurl::fit::write {path mismatch measured misses square_law} {
    variable types
    variable widths
    variable lengths
    variable samples
    variable seeds

    set lines [list "# Written by thurl fit (tclsh bin/thurl fit) from the combined sky130 library, section tt_mm; do not edit"]
    lappend lines "set samples $samples" "set seeds {$seeds}" "set widths {$widths}" "set lengths {$lengths}" ""

    lappend lines "# Threshold sigma (mV) = avt_mv_um (1 + kl/L) (1 + kw/W) (1 + ka/(W L)) / sqrt(W L), with W and L in um," \
        "# and a term that a type's entry lacks is not in its form"
    lappend lines "set mismatch \{"
    foreach type $types {
        lappend lines "    $type {[dict get $mismatch $type]}"
    }
    lappend lines "\}" "" "set measured \{"
    foreach type $types {
        lappend lines "    $type \{"
        foreach row [dict get $measured $type] {
            lappend lines "        {$row}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}" ""

    if {[llength $misses] == 0} {
        lappend lines "set misses {}"
    } else {
        lappend lines "set misses \{"
        foreach row $misses {
            lappend lines "    {$row}"
        }
        lappend lines "\}"
    }
    lappend lines ""

    lappend lines "# vth is a magnitude (V) for pfet_01v8 too, and kprime_ua is beta L / W (uA/V^2)"
    lappend lines "set square_law \{"
    dict for {corner entry} $square_law {
        lappend lines "    $corner \{" "        temp [dict get $entry temp]"
        foreach type $types {
            lappend lines "        $type \{"
            foreach row [dict get $entry $type] {
                lappend lines "            {$row}"
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"

    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# READING
proc thurl::fit::number {path what value} {
    if {![string is double -strict $value]} {
        fail_file $path "$what is '$value', not a number"
    }
    return $value
}

# Every entry of TABLE must have KEYS with numbers, and the table must hold each grid point once
proc thurl::fit::check_table {path what table keys} {
    variable widths
    variable lengths
    if {[catch {llength $table}]} {
        fail_file $path "$what is not a list"
    }
    set seen {}
    foreach row $table {
        if {[catch {dict size $row}] || [llength $row] != 2 * [llength $keys]} {
            fail_file $path "$what has the garbled entry {$row}"
        }
        foreach key $keys {
            if {![dict exists $row $key]} {
                fail_file $path "$what has an entry without $key"
            }
            number $path "$key in $what" [dict get $row $key]
        }
        set w [dict get $row w]
        set l [dict get $row l]
        set i [lsearch -exact -real $widths $w]
        set j [lsearch -exact -real $lengths $l]
        if {$i < 0 || $j < 0} {
            fail_file $path "$what has $w x $l um, which is off the grid"
        }
        set geometry [label [lindex $widths $i] [lindex $lengths $j]]
        if {[dict exists $seen $geometry]} {
            fail_file $path "$what has $w x $l um twice"
        }
        dict set seen $geometry 1
    }
    foreach w $widths {
        foreach l $lengths {
            if {![dict exists $seen [label $w $l]]} {
                fail_file $path "$what lacks $w x $l um"
            }
        }
    }
}

proc thurl::fit::read {path} {
    variable types
    variable forms
    variable widths
    variable lengths
    variable corners

    set result [thurl::read_settings $path fit \
        {samples seeds widths lengths mismatch measured misses square_law} {} {THURL FIT}]

    # Grid and seeds
    set samples [dict get $result samples]
    if {![string is integer -strict $samples] || $samples < 1} {
        fail_file $path "samples is '$samples', not a positive integer"
    }
    set seeds [dict get $result seeds]
    if {[catch {dict size $seeds}] || [lsort [dict keys $seeds]] ne [lsort $types]} {
        fail_file $path "seeds is '$seeds', not a seed for each of $types"
    }
    dict for {type seed} $seeds {
        if {![string is integer -strict $seed] || $seed < 1} {
            fail_file $path "the seed of $type is '$seed', not a positive integer"
        }
    }
    foreach key {widths lengths} {
        set values [dict get $result $key]
        set grid [set $key]
        if {[catch {llength $values}] || [llength $values] != [llength $grid]} {
            fail_file $path "the $key are {$values}, not {$grid}"
        }
        foreach value $values expected $grid {
            if {![string is double -strict $value] || $value != $expected} {
                fail_file $path "the $key are {$values}, not {$grid}"
            }
        }
    }

    # Mismatch and measured points
    set mismatch [dict get $result mismatch]
    set measured [dict get $result measured]
    foreach {name value} [list mismatch $mismatch measured $measured] {
        if {[catch {dict size $value}]} {
            fail_file $path "$name is not a dict"
        }
    }
    foreach type $types {
        if {![dict exists $mismatch $type]} {
            fail_file $path "mismatch has no $type"
        }
        set entry [dict get $mismatch $type]
        if {[catch {dict size $entry}]} {
            fail_file $path "mismatch of $type is garbled"
        }
        set form [dict get $forms $type]
        set keys [concat avt_mv_um $form worst_residual]
        foreach key $keys {
            if {![dict exists $entry $key]} {
                fail_file $path "mismatch of $type has no $key"
            }
            number $path "$key of $type" [dict get $entry $key]
        }
        foreach key [dict keys $entry] {
            if {$key ni $keys} {
                fail_file $path "mismatch of $type has $key, which its form {$form} lacks"
            }
        }
        if {[dict get $entry avt_mv_um] <= 0} {
            fail_file $path "avt_mv_um of $type is not positive"
        }
        foreach term $form {
            if {1.0 + [dict get $entry $term] / [smallest $term] <= 0} {
                fail_file $path "$term of $type makes the sigma of the smallest unit negative"
            }
        }
        if {![dict exists $measured $type]} {
            fail_file $path "measured has no $type"
        }
        check_table $path "measured $type" [dict get $measured $type] {w l sigma_mv fitted_mv residual}
    }

    set misses [dict get $result misses]
    if {[catch {llength $misses}]} {
        fail_file $path "misses is not a list"
    }
    foreach row $misses {
        if {[catch {dict size $row}] || ![dict exists $row type] || [dict get $row type] ni $types} {
            fail_file $path "misses has the garbled entry {$row}"
        }
    }

    # Square law
    set square_law [dict get $result square_law]
    if {[catch {dict size $square_law}]} {
        fail_file $path "square_law is not a dict"
    }
    foreach {corner temperature} $corners {
        if {![dict exists $square_law $corner]} {
            fail_file $path "square_law has no corner $corner"
        }
        set entry [dict get $square_law $corner]
        if {[catch {dict size $entry}] || ![dict exists $entry temp]} {
            fail_file $path "square_law $corner has no temp"
        }
        number $path "temp of $corner" [dict get $entry temp]
        foreach type $types {
            if {![dict exists $entry $type]} {
                fail_file $path "square_law $corner has no $type"
            }
            check_table $path "square_law $corner $type" [dict get $entry $type] {w l vth kprime_ua}
        }
    }
    return $result
}

# SIGMA
proc thurl::fit::sigma {fit type w l} {
    variable forms
    variable widths
    variable lengths
    variable slack
    if {![dict exists $fit mismatch $type]} {
        fail "no mismatch fit of $type"
    }
    foreach {name value grid} [list W $w $widths L $l $lengths] {
        set low [tcl::mathfunc::min {*}$grid]
        set high [tcl::mathfunc::max {*}$grid]
        if {![string is double -strict $value]} {
            fail "$name of $type is '$value', not a number"
        }
        if {$value < $low - $slack || $value > $high + $slack} {
            fail "$name = $value um of $type is outside the fitted $low to $high um; the fit is never extrapolated"
        }
    }
    set entry [dict get $fit mismatch $type]
    set terms {}
    foreach term [dict get $forms $type] {
        if {![dict exists $entry $term]} {
            fail "the mismatch fit of $type has no $term"
        }
        dict set terms $term [dict get $entry $term]
    }
    model [dict get $entry avt_mv_um] $terms $w $l
}
