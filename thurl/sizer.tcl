namespace eval thurl::sizer {
    variable grid 0.005
    variable min_width 0.42
    variable pair_units {2 4}          ;# a side, for the common-centroid layouts
    variable pair_aspect 2.8           ;# W/L of an input pair unit
    variable nfet_min_length 0.25      ;# pair and latch nMOS; the nfet threshold is highest at 0.15 um
    variable latch_share 0.10          ;# of the offset variance, for Mn3, Mn4, Mp1 and Mp2 together
    variable decks 5                   ;# nominal decks before a sizing that has not settled fails

    # The sizes at which both latches met their delay, energy and output rows at the crossings
    variable fixed {
        Mtail {w 0.8 l 0.15 units 1}
        Mp1  {w 0.7  l 0.15 units 1}
        Mp2  {w 0.7  l 0.15 units 1}
        Mr1  {w 0.42 l 0.15 units 1}
        Mr2  {w 0.42 l 0.15 units 1}
        Mr3  {w 0.42 l 0.15 units 1}
        Mr4  {w 0.42 l 0.15 units 1}
        Mon1 {w 0.42 l 0.15 units 1}
        Mop1 {w 0.42 l 0.25 units 1}
        Mon2 {w 0.42 l 0.15 units 1}
        Mop2 {w 0.42 l 0.25 units 1}
    }

    # Perturbations of the nominal deck (V): the input, and a source in series with a gate
    variable input_step 1e-5
    variable gate_step 1e-4
    variable read_level 0.1            ;# differential of A and A' at which the weights are read
}

proc thurl::sizer::fail {message} {
    error "thurl size: $message" {} [list THURL SIZE]
}

proc thurl::sizer::snap {value} {
    variable grid
    expr {double([format %.3f [expr {round($value / $grid) * $grid}]])}
}

proc thurl::sizer::number {value} {
    format %.3f $value
}

# TARGETS
proc thurl::sizer::targets {path} {
    if {![file readable $path]} {
        fail "$path: no such targets file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
            append lines $line\n
        }
    }
    if {[catch {dict size $lines}]} {
        fail "$path: garbled, it must hold key and value pairs"
    }
    if {![dict exists $lines topology]} {
        fail "$path: no topology"
    }
    switch -- [dict get $lines topology] {
        latch {set keys {sigma_mv}}
        spread {set keys {narrow_mv wide_mv fourfold_mv}}
        default {
            fail "$path: the sizer knows the latch and spread topologies, not '[dict get $lines topology]'"
        }
    }
    foreach key [dict keys $lines] {
        if {$key ni [concat topology $keys]} {
            fail "$path: unknown key '$key'"
        }
    }
    foreach key $keys {
        if {![dict exists $lines $key]} {
            fail "$path: no $key"
        }
        set sigma [dict get $lines $key]
        if {![string is double -strict $sigma] || $sigma <= 0} {
            fail "$path: the target $key '$sigma' is not a positive number of mV"
        }
    }
    return $lines
}

# INPUT PAIR
# Equation 5 gives sigma_Vos = sqrt(2) sigma_Vth of one side, and a side of n units has sigma(unit)/sqrt(n).
proc thurl::sizer::equation5 {fit w l units} {
    expr {sqrt(2.0) * [thurl::fit::sigma $fit nfet_01v8 $w $l] / sqrt($units)}
}

# The unit of one side, as {units w l}, for an equation 5 sigma. A unit keeps the pair's aspect, which
# holds the current of the pair. A unit too small for that aspect is made narrower at the shortest
# length, and one too small for it at 0.42 um is made shorter.
proc thurl::sizer::pair_unit {fit equation5_mv} {
    variable pair_units
    variable pair_aspect
    variable min_width
    variable nfet_min_length
    set widths [dict get $fit widths]
    set lengths [dict get $fit lengths]
    set shortest [expr {max([lindex $lengths 0], $nfet_min_length)}]
    set longest [lindex $lengths end]
    set low [expr {max($shortest, $min_width / $pair_aspect)}]
    set high [expr {min($longest, [lindex $widths end] / $pair_aspect)}]

    foreach units $pair_units {
        if {[equation5 $fit $min_width $shortest $units] < $equation5_mv} {
            fail [format "a target of %.2f mV from equation 5 needs a unit narrower than %s um, which the kit does not allow" \
                $equation5_mv $min_width]
        }
        if {[equation5 $fit [expr {$pair_aspect * $low}] $low $units] < $equation5_mv} {
            if {$low > $shortest} {
                set length [solve_length $fit $equation5_mv $units $shortest $low 0]
                return [list $units $min_width [snap $length]]
            }
            set width [solve_width $fit $equation5_mv $units $shortest $min_width [expr {$pair_aspect * $low}]]
            return [list $units [snap $width] $shortest]
        }
        if {[equation5 $fit [expr {$pair_aspect * $high}] $high $units] <= $equation5_mv} {
            set length [snap [solve_length $fit $equation5_mv $units $low $high 1]]
            return [list $units [snap [expr {$pair_aspect * $length}]] $length]
        }
    }
    fail [format "a target of %.2f mV from equation 5 needs a pair larger than %s units a side of the largest unit in the fitted grid" \
        $equation5_mv [lindex $pair_units end]]
}

# Bisection on W at the shortest length, for a unit that is too small for the aspect there
proc thurl::sizer::solve_width {fit equation5_mv units length low high} {
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[equation5 $fit $middle $length $units] > $equation5_mv} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Bisection on L, which lowers sigma as it grows; the width is 0.42 um or follows the aspect
proc thurl::sizer::solve_length {fit equation5_mv units low high aspect} {
    variable pair_aspect
    variable min_width
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set width [expr {$aspect ? $pair_aspect * $middle : $min_width}]
        if {[equation5 $fit $width $middle $units] > $equation5_mv} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# LATCH DEVICES
proc thurl::sizer::latch_variance {fit weights nmos_length} {
    variable min_width
    variable fixed
    set nmos [expr {[dict get $weights Mn3] * [thurl::fit::sigma $fit nfet_01v8 $min_width $nmos_length]}]
    set pmos [expr {[dict get $weights Mp1] * [thurl::fit::sigma $fit pfet_01v8 \
        [dict get $fixed Mp1 w] [dict get $fixed Mp1 l]]}]
    expr {2 * $nmos * $nmos + 2 * $pmos * $pmos}
}

# The shortest latch nMOS of 0.42 um that keeps the latch devices within their share of the target.
# It is never shorter than nfet_min_length, because at slow and cold the latch nMOS and pMOS share
# little more than their two thresholds of supply, and a short nfet has the higher threshold.
proc thurl::sizer::latch_length {fit weights target_mv} {
    variable latch_share
    variable nfet_min_length
    variable grid
    set lengths [dict get $fit lengths]
    set limit [expr {$latch_share * $target_mv * $target_mv}]
    for {set length [expr {max([lindex $lengths 0], $nfet_min_length)}]} {$length <= [lindex $lengths end] + 1e-9} \
            {set length [snap [expr {$length + $grid}]]} {
        if {[latch_variance $fit $weights $length] <= $limit} {
            return $length
        }
    }
    fail [format "no latch nMOS in the fitted grid keeps the latch devices under %.0f%% of a %.2f mV target" \
        [expr {100 * $latch_share}] $target_mv]
}

proc thurl::sizer::devices {pair nmos_length} {
    variable fixed
    variable min_width
    lassign $pair units w l
    dict create \
        Mtail [dict get $fixed Mtail] \
        Mn1 [list w $w l $l units $units] \
        Mn2 [list w $w l $l units $units] \
        Mn3 [list w $min_width l $nmos_length units 1] \
        Mn4 [list w $min_width l $nmos_length units 1] \
        {*}[dict remove $fixed Mtail]
}

# PREDICTION (mV)
proc thurl::sizer::prediction {fit devices weights} {
    lassign [list [dict get $devices Mn1 w] [dict get $devices Mn1 l] [dict get $devices Mn1 units]] w l units
    set unit [thurl::fit::sigma $fit nfet_01v8 $w $l]
    set equation5 [equation5 $fit $w $l $units]
    set nmos [expr {abs([dict get $weights Mn3]) * [thurl::fit::sigma $fit nfet_01v8 \
        [dict get $devices Mn3 w] [dict get $devices Mn3 l]]}]
    set pmos [expr {abs([dict get $weights Mp1]) * [thurl::fit::sigma $fit pfet_01v8 \
        [dict get $devices Mp1 w] [dict get $devices Mp1 l]]}]
    set latch [expr {2 * $nmos * $nmos + 2 * $pmos * $pmos}]
    set total [expr {sqrt($equation5 * $equation5 + $latch)}]
    dict create \
        unit_sigma_mv $unit \
        side_sigma_mv [expr {$unit / sqrt($units)}] \
        equation5_mv $equation5 \
        latch_nmos_mv $nmos \
        latch_pmos_mv $pmos \
        latch_share [expr {$latch / ($total * $total)}] \
        total_mv $total
}

# SIZING
proc thurl::sizer::size_latch {fit target_mv work} {
    variable decks
    variable latch_share
    set weights {Mn3 -0.09 Mp1 -0.01}
    set devices {}
    for {set deck 1} {$deck <= $decks} {incr deck} {
        set length [latch_length $fit $weights $target_mv]
        set remaining [expr {$target_mv * $target_mv - [latch_variance $fit $weights $length]}]
        set next [devices [pair_unit $fit [expr {sqrt($remaining)}]] $length]
        if {$next eq $devices} {
            return [list $devices $weights $point]
        }
        set devices $next
        lassign [nominal $fit $devices [file join $work deck$deck]] weights point
    }
    fail "the sizing for $target_mv mV had not settled after $decks nominal decks"
}

proc thurl::sizer::command {name data directory} {
    set root $thurl::root
    set targets [targets [file join $root designs $name.targets]]
    set fit [thurl::fit::read $data]
    set work [file join $root build size $name]
    file delete -force $work
    file mkdir $work $directory
    if {[dict get $targets topology] eq "spread"} {
        set sizing [thurl::spread::size $fit $targets $work]
        thurl::spread::write [file join $directory $name.tcl] $name $targets $sizing $data
        return
    }
    set target [dict get $targets sigma_mv]
    lassign [size_latch $fit $target $work] devices weights point
    write [file join $directory $name.tcl] $name $target $devices $weights $point \
        [prediction $fit $devices $weights] $data
}

# DESIGN FILE
proc thurl::sizer::write {path name target devices weights point prediction data} {
    set lines [list \
        "# Written by thurl size (tclsh bin/thurl size $name) from designs/$name.targets and [file tail [file dirname $data]]/[file tail $data]; do not edit" \
        "set block $name" \
        "set topology latch" \
        "set target_mv [format %.1f $target]" \
        "" \
        "# SIZES (um, units a device)" \
        "set devices \{"]
    dict for {device size} $devices {
        lappend lines [format "    %-5s \{w %-5s l %-5s units %d\}" $device \
            [format %g [dict get $size w]] [format %g [dict get $size l]] [dict get $size units]]
    }
    lappend lines "\}" "" \
        "# OPERATING POINT" \
        "# Nominal schematic at tt with INP = INN = 0.9 V, when A first reaches VDD - |Vthp| after the clock edge." \
        "# The currents are the channel currents of both units of Mn1 and of Mn3." \
        "set operating_point \{"
    foreach key {vthp_v time_ns a_v b_v tail_v i_mn1_ua i_mn3_ua} {
        lappend lines [format "    %-9s %s" $key [number [dict get $point $key]]]
    }
    lappend lines "\}" "" \
        "# WEIGHTS" \
        "# Offset change per volt of a source in series with the gate, V(gate) = V(driving net) + delta," \
        "# read once the latch regenerates. A threshold rise of delta moves the offset by minus this." \
        "set weights \{"
    foreach key {Mn3 Mp1} {
        lappend lines [format "    %-3s %s" $key [format %.4f [dict get $weights $key]]]
    }
    lappend lines "\}" "" \
        "# PREDICTION (mV)" \
        "# Equation 5 alone, then each latch nMOS and pMOS referred to the input, and the root sum of squares" \
        "set prediction \{"
    foreach key {unit_sigma_mv side_sigma_mv equation5_mv latch_nmos_mv latch_pmos_mv latch_share total_mv} {
        lappend lines [format "    %-13s %s" $key [number [dict get $prediction $key]]]
    }
    lappend lines "\}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# NOMINAL DECK
# The threshold of a geometry inside the grid, interpolated in W and L between the fitted points
proc thurl::sizer::vth {fit corner type w l} {
    set widths [dict get $fit widths]
    set lengths [dict get $fit lengths]
    set table {}
    foreach point [dict get $fit square_law $corner $type] {
        dict set table [format %g [dict get $point w]] [format %g [dict get $point l]] [dict get $point vth]
    }
    lassign [bracket $widths $w] w0 w1 u
    lassign [bracket $lengths $l] l0 l1 v
    set corners {}
    foreach width [list $w0 $w1] {
        foreach length [list $l0 $l1] {
            if {![dict exists $table [format %g $width] [format %g $length]]} {
                fail "the fit has no threshold of $type $width x $length um at $corner"
            }
            lappend corners [dict get $table [format %g $width] [format %g $length]]
        }
    }
    lassign $corners t00 t01 t10 t11
    expr {(1 - $u) * ((1 - $v) * $t00 + $v * $t01) + $u * ((1 - $v) * $t10 + $v * $t11)}
}

proc thurl::sizer::bracket {points value} {
    if {$value < [lindex $points 0] - 1e-9 || $value > [lindex $points end] + 1e-9} {
        fail "$value um lies outside the fitted grid ([lindex $points 0] to [lindex $points end] um)"
    }
    for {set k 0} {$k < [llength $points] - 2 && $value > [lindex $points $k+1]} {incr k} {}
    set low [lindex $points $k]
    set high [lindex $points $k+1]
    list $low $high [expr {max(0.0, min(1.0, ($value - $low) / double($high - $low)))}]
}

proc thurl::sizer::fet_line {name type d g s b w l} {
    return "X$name $d $g $s $b sky130_fd_pr__$type L=$l W=$w nf=1 ad='int((nf+1)/2) * W/nf * 0.29'\
        as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'\
        nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"
}

# The benches' clock driver for one copy. A copy has no series source at its CLK pin, so the driver's
# output is the latch's CLK.
proc thurl::sizer::driver {suffix} {
    set lines {}
    foreach element [thurl::benches::common] {
        lassign $element name - properties connections
        if {![string match MD* $name]} {
            continue
        }
        regexp {W=(\S+)} $properties -> w
        regexp {model=(\S+)} $properties -> type
        regexp {body=(\S+)} $properties -> body
        set nets {}
        foreach pin {D G S} {
            set net [dict get $connections $pin]
            switch -- $net {
                CK1 {set net CK1_$suffix}
                CK2 {set net CLK_$suffix}
            }
            lappend nets $net
        }
        lappend lines [fet_line ${name}_$suffix $type {*}$nets $body $w 0.15]
    }
    return $lines
}

# One copy of a comparator with its nets renamed. A copy that names a device takes a source in series
# with every gate of that device, V(gate) = V(driving net) + gate_step.
proc thurl::sizer::copy {devices suffix input {gate {}} {topology latch}} {
    variable gate_step
    set lines [driver $suffix]
    set local {CLK A Ap B Bp C Cp tail OUTP OUTN}
    foreach unit [thurl::circuit::units $topology $devices] {
        set nets {}
        foreach pin {d g s b} {
            set net [dict get $unit $pin]
            if {$net eq "INP"} {
                set net $input
            } elseif {$net eq "VSS"} {
                set net 0
            } elseif {$net in $local} {
                set net ${net}_$suffix
            }
            lappend nets $net
        }
        if {[dict get $unit device] eq $gate} {
            lset nets 1 G_$suffix
        }
        lappend lines [fet_line [dict get $unit name]_$suffix [dict get $unit type] {*}$nets \
            [dict get $unit w] [dict get $unit l]]
    }
    if {$gate ne ""} {
        set driving [dict get [thurl::circuit::devices $topology] $gate g]
        if {$driving eq "INP"} {
            set driving $input
        } elseif {$driving in $local} {
            set driving ${driving}_$suffix
        }
        lappend lines "Vg_$suffix G_$suffix $driving $gate_step"
    }
    lappend lines "Cp_$suffix OUTP_$suffix 0 5f" "Cn_$suffix OUTN_$suffix 0 5f"
    return $lines
}

proc thurl::sizer::deck {library devices vthp} {
    variable input_step
    variable read_level
    set lines [list "* thurl size: nominal copies of the latch for its weights" \
        ".lib $library tt" ".temp 27" ".param vdd=1.8" \
        "Vdd VDD 0 {vdd}" "Vdrv VDRV 0 {vdd}" \
        "Vck CK0 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)" \
        "Vinn INN 0 0.9" "Vinp INP 0 0.9" "Vinq INQ 0 [expr {0.9 + $input_step}]"]
    lappend lines {*}[copy $devices nominal INP] {*}[copy $devices input INQ] \
        {*}[copy $devices mn3 INP Mn3] {*}[copy $devices mp1 INP Mp1]
    # Channel currents, without the charge that the gate and junction capacitances carry
    set currents {}
    foreach unit [thurl::circuit::units latch $devices] {
        if {[dict get $unit device] in {Mn1 Mn3}} {
            dict lappend currents [dict get $unit device] \
                "@m.x[string tolower [dict get $unit name]]_nominal.msky130_fd_pr__nfet_01v8\[id\]"
        }
    }
    set saved {}
    foreach suffix {nominal input mn3 mp1} {
        lappend saved v(A_$suffix) v(Ap_$suffix)
    }
    lappend lines .control \
        "save v(CLK_nominal) v(B_nominal) v(tail_nominal) [join $saved] [join [concat {*}[dict values $currents]]]" \
        "tran 2p 4n" \
        "meas tran t_edge when v(CLK_nominal)=0.9 rise=1" \
        "meas tran t_star when v(A_nominal)=[expr {1.8 - $vthp}] fall=1" \
        "meas tran a_v find v(A_nominal) at=t_star" \
        "meas tran b_v find v(B_nominal) at=t_star" \
        "meas tran tail_v find v(tail_nominal) at=t_star" \
        "let i_pair = [join [dict get $currents Mn1] { + }]" \
        "meas tran i_mn1 find i_pair at=t_star" \
        "meas tran i_mn3 find [join [dict get $currents Mn3] { + }] at=t_star" \
        "let d_input = v(Ap_input) - v(A_input)" \
        "let d_mn3 = v(Ap_mn3) - v(A_mn3)" \
        "let d_mp1 = v(Ap_mp1) - v(A_mp1)" \
        "meas tran t_read when d_input=$read_level rise=1" \
        "meas tran r_input find d_input at=t_read" \
        "meas tran r_mn3 find d_mn3 at=t_read" \
        "meas tran r_mp1 find d_mp1 at=t_read"
    foreach name {t_edge t_star a_v b_v tail_v i_mn1 i_mn3 t_read r_input r_mn3 r_mp1} {
        lappend lines "echo $name = \$&$name"
    }
    lappend lines .endc .end
    join $lines \n
}

# Weights and the operating point of a candidate, from one nominal run
proc thurl::sizer::nominal {fit devices work} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        fail "no model library $library"
    }
    set vthp [vth $fit tt pfet_01v8 [dict get $devices Mp1 w] [dict get $devices Mp1 l]]
    file mkdir $work
    set path [file join $work nominal.spice]
    set channel [open $path w]
    puts $channel [deck $library $devices $vthp]
    close $channel
    set env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        fail "ngspice failed on $path: [lindex [split $output \n] end]"
    }
    set channel [open [file join $work nominal.log] w]
    puts $channel $output
    close $channel
    set values [read_values $output $path]
    list [weights $values] [operating_point $values $vthp]
}

# A gate source of delta moves A and A' as an input step of ratio times delta would, which moves the
# trip point by minus that
proc thurl::sizer::weights {values} {
    variable input_step
    variable gate_step
    set ratio_input [expr {[dict get $values r_input] / $input_step}]
    set weights {}
    foreach device {Mn3 Mp1} {
        set ratio [expr {[dict get $values r_[string tolower $device]] / $gate_step / $ratio_input}]
        dict set weights $device [expr {-$ratio}]
    }
    return $weights
}

proc thurl::sizer::operating_point {values vthp} {
    dict create \
        vthp_v $vthp \
        time_ns [expr {([dict get $values t_star] - [dict get $values t_edge]) * 1e9}] \
        a_v [dict get $values a_v] \
        b_v [dict get $values b_v] \
        tail_v [dict get $values tail_v] \
        i_mn1_ua [expr {[dict get $values i_mn1] * 1e6}] \
        i_mn3_ua [expr {[dict get $values i_mn3] * 1e6}]
}

proc thurl::sizer::read_values {output path} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(t_edge|t_star|a_v|b_v|tail_v|i_mn1|i_mn3|t_read|r_input|r_mn3|r_mp1) = (.*)$} $line -> name value]} {
            if {![thurl::number [string trim $value]]} {
                fail "$path: $name reads '$value', not a number"
            }
            dict set values $name [string trim $value]
        }
    }
    foreach name {t_edge t_star a_v b_v tail_v i_mn1 i_mn3 t_read r_input r_mn3 r_mp1} {
        if {![dict exists $values $name]} {
            fail "$path: the nominal run gave no $name"
        }
    }
    if {[dict get $values r_input] <= 0} {
        fail "$path: the raised input did not pull A below A'"
    }
    return $values
}
