namespace eval thurl::spread {
    # Devices whose threshold moves the offset, each with the latch side it discharges
    variable terms {
        Mn1 A Mn2 Ap M5 A M6 Ap M7 A M8 Ap Msw1 A Msw2 Ap Mn3 A Mn4 Ap Mp1 A Mp2 Ap
    }
    variable modes {narrow 0 wide 1}

    # The core that the M5 to M8 branch is sized against. The branch charges the tail up towards VDD - Vth in
    # every reset, so the pair is narrow and the tail small, to keep the charge that the tail and the
    # pair's gates take from VDD low. The latch nMOS and pMOS are larger than the latch's because they
    # weigh about 1 at the input in wide mode. The switches are long, so that their on-resistance holds
    # down the M5 current when INP is low and B stays high, which is what makes a sample stick.
    variable fixed {
        Mtail {w 1 l 0.15 units 1}
        Mn1   {w 0.42 l 1 units 2}
        Mn2   {w 0.42 l 1 units 2}
        Mn3   {w 1.26 l 0.5 units 1}
        Mn4   {w 1.26 l 0.5 units 1}
        Mp1   {w 1 l 0.15 units 1}
        Mp2   {w 1 l 0.15 units 1}
        Msw1  {w 0.42 l 0.3 units 1}
        Msw2  {w 0.42 l 0.3 units 1}
    }
    variable branch_width 0.42          ;# M5 to M8 units
    variable m5_lengths {1 0.75 0.5 0.4 0.3 0.25 0.2 0.15}    ;# long to short
    variable m5_start 0.4
    variable m7_lengths {0.5 0.75 1}    ;# tried in order for the narrow target
    variable shifts {}                  ;# of the M5 threshold in the sticking run, 15 mV to 300 mV
    for {set step 1} {$step <= 20} {incr step} {
        lappend shifts [format %.3f [expr {$step * 0.015}]]
    }

    # Margins that the search holds beside the targets
    variable switch_share 0.10          ;# of the wide variance, both switches together
    variable stuck_sigmas 4             ;# V_lim over the sigma of the M5, M6 and latch terms, wide mode
    variable range_mv 700               ;# mean plus four sigma, wide mode
    variable agreement 0.15             ;# equation 14 against the simulated weights, a mode's sigma

    # Perturbations of the nominal deck (V), the warm-up input below INN, and the level of the input
    # step's A' - A at which every copy is read; the gate sources take the latch sizer's step
    variable input_step 1e-5
    variable warm_up 0.02
    variable read_level 0.03
}

proc thurl::spread::fail {message} {
    error "thurl size: $message" {} [list THURL SIZE]
}

# NOMINAL DECK
proc thurl::spread::copy {devices suffix input {gate {}}} {
    thurl::sizer::copy $devices $suffix $input $gate spread
}

# The small-signal figures of a unit at the decision instant, by the model that the unit uses
proc thurl::spread::probe {unit suffix} {
    set model sky130_fd_pr__[dict get $unit type]
    return "@m.x[string tolower [dict get $unit name]]_$suffix.m$model"
}

# Every copy decides once with INP below INN, so that C, C' and the tail start the read decision from
# the state that a rising ramp leaves, and the second decision is read.
proc thurl::spread::deck {library devices mode vthp} {
    variable terms
    variable modes
    variable input_step
    variable warm_up
    variable read_level
    set level [expr {[dict get $modes $mode] ? 1.8 : 0}]
    set low [expr {0.9 - $warm_up}]
    set lines [list "* thurl size: nominal copies of the spread comparator for its weights, $mode mode" \
        ".lib $library tt" ".temp 27" ".param vdd=1.8" \
        "Vdd VDD 0 {vdd}" "Vdrv VDRV 0 {vdd}" \
        "Vck CK0 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)" \
        "Vs S 0 $level" "Vinn INN 0 0.9" \
        "Vinp INP 0 pwl(0 $low 8n $low 8.1n 0.9)" "Vq INQ INP $input_step"]
    lappend lines {*}[copy $devices nominal INP] {*}[copy $devices input INQ]
    foreach {device side} $terms {
        lappend lines {*}[copy $devices [string tolower $device] INP $device]
    }

    # operating point of the first unit of every device
    set saved {}
    set measures {}
    foreach unit [thurl::circuit::units spread $devices] {
        if {[dict get $unit index] != 1 || ([dict get $unit device] ni [dict keys $terms] && [dict get $unit device] ne "Mtail")} {
            continue
        }
        foreach quantity {id gm gds gmbs} {
            set vector "[probe $unit nominal]\[$quantity\]"
            lappend saved $vector
            lappend measures "meas tran op_[dict get $unit device]_$quantity find $vector at=t_star"
        }
    }
    set nodes {A Ap B Bp C Cp tail}
    foreach node $nodes {
        lappend saved v(${node}_nominal)
    }
    foreach suffix [concat nominal input [string tolower [dict keys $terms]]] {
        lappend saved v(A_$suffix) v(Ap_$suffix)
    }
    lappend lines .control "save v(CLK_nominal) [lsort -unique $saved]" \
        "tran 2p 14n" \
        "meas tran t_edge when v(CLK_nominal)=0.9 rise=2" \
        "meas tran t_star when v(A_nominal)=[expr {1.8 - $vthp}] fall=1 td=10n"
    foreach node $nodes {
        lappend lines "meas tran v_$node find v(${node}_nominal) at=t_star"
    }
    lappend lines {*}$measures \
        "let d_nominal = v(Ap_nominal) - v(A_nominal)" \
        "let d_input = v(Ap_input) - v(A_input) - d_nominal" \
        "meas tran t_read when d_input=$read_level rise=1 td=10n" \
        "meas tran r_nominal find d_nominal at=t_read"
    foreach device [dict keys $terms] {
        set suffix [string tolower $device]
        lappend lines "let d_$suffix = v(Ap_$suffix) - v(A_$suffix) - d_nominal" \
            "meas tran r_$suffix find d_$suffix at=t_read"
    }
    foreach name [values_expected] {
        lappend lines "echo $name = \$&$name"
    }
    lappend lines .endc .end
    join $lines \n
}

proc thurl::spread::values_expected {} {
    variable terms
    set names {t_edge t_star t_read r_nominal}
    foreach node {A Ap B Bp C Cp tail} {
        lappend names v_$node
    }
    foreach device [concat [dict keys $terms] Mtail] {
        foreach quantity {id gm gds gmbs} {
            lappend names op_${device}_$quantity
        }
    }
    foreach device [dict keys $terms] {
        lappend names r_[string tolower $device]
    }
    return $names
}

proc thurl::spread::read_values {output path} {
    set expected [values_expected]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value] && $name in $expected} {
            if {![thurl::number [string trim $value]]} {
                fail "$path: $name reads '[string trim $value]', not a number"
            }
            dict set values $name [string trim $value]
        }
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            fail "$path: the nominal run gave no $name"
        }
    }
    if {[dict get $values t_read] <= [dict get $values t_edge]} {
        fail "$path: the raised input did not pull A below A' after the read edge"
    }
    return $values
}

proc thurl::spread::run {fit devices mode work} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        fail "no model library $library"
    }
    set vthp [thurl::sizer::vth $fit tt pfet_01v8 [dict get $devices Mp1 w] [dict get $devices Mp1 l]]
    file mkdir $work
    set path [file join $work $mode.spice]
    set channel [open $path w]
    puts $channel [deck $library $devices $mode $vthp]
    close $channel
    set pipe [thurl::ngspice_pipe $work $path]
    set output [read $pipe]
    if {[catch {close $pipe}]} {
        fail "ngspice failed on $path: [lindex [split [string trim $output] \n] end]"
    }
    set channel [open [file join $work $mode.log] w]
    puts $channel $output
    close $channel
    set values [read_values $output $path]
    dict set values vthp $vthp
    dict for {device size} $devices {
        dict set values units $device [dict get $size units]
    }
    return $values
}

# WEIGHTS
# Offset change per volt of a source in series with the gate, V(gate) = V(driving net) + delta. For an
# nfet that is a threshold fall of delta, for a pfet a rise of |Vth| by delta.
proc thurl::spread::simulated {values} {
    variable terms
    variable input_step
    variable read_level
    set ratio_input [expr {$read_level / $input_step}]
    set weights {}
    foreach device [dict keys $terms] {
        set ratio [expr {[dict get $values r_[string tolower $device]] / $thurl::sizer::gate_step / $ratio_input}]
        dict set weights $device [expr {-$ratio}]
    }
    return $weights
}

# The nominal trip point after a low decision (mV), from the nominal copy's own imbalance
proc thurl::spread::mean_mv {values} {
    variable input_step
    variable read_level
    expr {-[dict get $values r_nominal] / ($read_level / $input_step) * 1e3}
}

# EQUATION 14
# Equations 8 and 9 linearised at the decision instant: the current out of A is the Mn3 current less
# the Mp1 current, B is quasi-static (Mn3 into B equals Mn1 plus the M5 branch), and the trip point is
# where the currents out of A and A' are equal. Every device enters with its own gm, gds and gmbs read
# from the nominal transient, and every voltage from its own source node (tail, B or C), so that no
# current factors are assumed equal. A holds the A side; the A' side uses its own devices.
proc thurl::spread::side {values pair latch branch series switch pmos} {
    foreach {name device} [list pair $pair latch $latch branch $branch series $series switch $switch pmos $pmos] {
        foreach quantity {gm gds gmbs} {
            set ${name}_$quantity [dict get $values op_${device}_$quantity]
        }
    }
    foreach {name device} [list pair $pair latch $latch branch $branch series $series switch $switch pmos $pmos] {
        set count [dict get $values units $device]
        foreach quantity {gm gds gmbs} {
            set ${name}_$quantity [expr {[set ${name}_$quantity] * $count}]
        }
    }

    # node C: the M5 current into C leaves through M7 and the switch
    set lower [expr {$series_gds + $switch_gds}]
    set node_c [expr {$branch_gm + $branch_gmbs + $branch_gds + $lower}]
    set through [expr {$branch_gm + $branch_gmbs + $branch_gds}]
    set branch_b [expr {$branch_gds * $lower / $node_c}]
    set branch_vth [expr {-$branch_gm * $lower / $node_c}]
    set series_vth [expr {-$through * $series_gm / $node_c}]
    set switch_vth [expr {-$through * $switch_gm / $node_c}]

    # node B
    set down [expr {$pair_gds + $branch_b}]
    set up [expr {$latch_gm + $latch_gmbs + $latch_gds}]
    set input [expr {$up * $pair_gm / ($up + $down)}]

    # current out of A per volt of threshold rise
    dict create \
        input $input \
        $pair [expr {-$up * $pair_gm / ($up + $down)}] \
        $branch [expr {$up * $branch_vth / ($up + $down)}] \
        $series [expr {$up * $series_vth / ($up + $down)}] \
        $switch [expr {$up * $switch_vth / ($up + $down)}] \
        $latch [expr {-$down * $latch_gm / ($up + $down)}] \
        $pmos $pmos_gm
}

proc thurl::spread::equation14 {values} {
    set a [side $values Mn1 Mn3 M5 M7 Msw1 Mp1]
    set b [side $values Mn2 Mn4 M6 M8 Msw2 Mp2]
    set input [dict get $a input]

    # a threshold rise that cuts the current out of A raises the trip point, one out of A' lowers it;
    # the weight is per volt of gate source, a threshold fall for an nfet
    set weights {}
    foreach device {Mn1 M5 M7 Msw1 Mn3} {
        dict set weights $device [expr {[dict get $a $device] / $input}]
    }
    foreach device {Mn2 M6 M8 Msw2 Mn4} {
        dict set weights $device [expr {-[dict get $b $device] / $input}]
    }
    dict set weights Mp1 [expr {-[dict get $a Mp1] / $input}]
    dict set weights Mp2 [expr {[dict get $b Mp2] / $input}]
    return $weights
}

# PREDICTION (mV)
# The threshold sigma of every device over its unit count, times its weight, in quadrature
proc thurl::spread::terms_mv {fit devices weights} {
    set result {}
    dict for {device weight} $weights {
        set size [dict get $devices $device]
        set type [dict get [thurl::circuit::devices spread] $device type]
        set sigma [expr {[thurl::fit::sigma $fit $type [dict get $size w] [dict get $size l]] / sqrt([dict get $size units])}]
        dict set result $device [expr {abs($weight) * $sigma}]
    }
    return $result
}

proc thurl::spread::quadrature {terms {devices {}}} {
    set sum 0.0
    dict for {device term} $terms {
        if {$devices eq "" || $device in $devices} {
            set sum [expr {$sum + $term * $term}]
        }
    }
    expr {sqrt($sum)}
}

# Both predictions of a mode, and the one that the search uses: equation 14, or the simulated weights
# where the two sigmas differ by more than the agreement
proc thurl::spread::mode_prediction {fit devices values} {
    variable agreement
    set equation [equation14 $values]
    set simulated [simulated $values]
    set equation_terms [terms_mv $fit $devices $equation]
    set simulated_terms [terms_mv $fit $devices $simulated]
    set equation_mv [quadrature $equation_terms]
    set simulated_mv [quadrature $simulated_terms]
    set difference [expr {$equation_mv / $simulated_mv - 1}]
    set basis [expr {abs($difference) > $agreement ? "simulated" : "equation14"}]
    dict create \
        equation14 $equation simulated $simulated \
        equation14_terms $equation_terms simulated_terms $simulated_terms \
        equation14_mv $equation_mv simulated_mv $simulated_mv difference $difference \
        basis $basis sigma_mv [expr {$basis eq "simulated" ? $simulated_mv : $equation_mv}] \
        terms [expr {$basis eq "simulated" ? $simulated_terms : $equation_terms}] \
        mean_mv [mean_mv $values]
}

# The current that the INN side can give up before a sample sticks, as an input voltage
proc thurl::spread::limit_mv {values} {
    expr {[dict get $values op_Mn2_id] / [dict get $values op_Mn2_gm] * 1e3}
}

proc thurl::spread::operating_point {values} {
    set point [dict create \
        vthp_v [dict get $values vthp] \
        time_ns [expr {([dict get $values t_star] - [dict get $values t_edge]) * 1e9}]]
    foreach node {A Ap B Bp C Cp tail} {
        dict set point [string tolower $node]_v [dict get $values v_$node]
    }
    foreach device {Mn1 Mn3 M5 M7 Msw1} {
        dict set point i_[string tolower $device]_ua \
            [expr {[dict get $values op_${device}_id] * [dict get $values units $device] * 1e6}]
    }
    return $point
}

# STICKING
# A wide-mode copy for each shift of the M5 threshold (a gate source of that size) with INP at the
# bottom of the input range, read on its third decision. A copy whose OUTP is high never trips.
proc thurl::spread::stuck_deck {library devices} {
    variable shifts
    set lines [list "* thurl size: wide-mode copies with INP at 0.2 V and M5 made stronger" \
        ".lib $library tt" ".temp 27" ".param vdd=1.8" \
        "Vdd VDD 0 {vdd}" "Vdrv VDRV 0 {vdd}" \
        "Vck CK0 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)" \
        "Vs S 0 {vdd}" "Vinn INN 0 0.9" "Vinp INP 0 0.2"]
    foreach shift $shifts {
        set suffix s[expr {round($shift * 1000)}]
        foreach line [copy $devices $suffix INP M5] {
            if {[string match Vg_* $line]} {
                set line [lreplace $line 3 3 $shift]
            }
            lappend lines $line
        }
    }
    lappend lines .control "tran 10p 26n"
    foreach shift $shifts {
        set suffix s[expr {round($shift * 1000)}]
        lappend lines "meas tran high_$suffix find v(OUTP_$suffix) at=25n" \
            "meas tran low_$suffix find v(OUTN_$suffix) at=25n" \
            "echo high_$suffix = \$&high_$suffix" "echo low_$suffix = \$&low_$suffix"
    }
    lappend lines .endc .end
    join $lines \n
}

# The sticking run starts in the background and is read once the wide deck of the same sizing is done
proc thurl::spread::stuck_start {devices work} {
    global env
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    file mkdir $work
    set path [file join $work stuck.spice]
    set channel [open $path w]
    puts $channel [stuck_deck $library $devices]
    close $channel
    list [thurl::ngspice_pipe $work $path] $path
}

# The largest M5 shift (V) at which the comparator still decides low at the bottom of the range
proc thurl::spread::stuck_finish {started} {
    lassign $started pipe path
    set output [read $pipe]
    if {[catch {close $pipe} message]} {
        fail "ngspice failed on $path: [lindex [split [string trim $output] \n] end]"
    }
    set channel [open [file rootname $path].log w]
    puts $channel $output
    close $channel
    stuck_read $output $path
}

proc thurl::spread::stuck_read {output path} {
    variable shifts
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^((high|low)_s\d+) = (.*)$} $line -> name - value]} {
            if {![thurl::number [string trim $value]]} {
                fail "$path: $name reads '[string trim $value]', not a number"
            }
            dict set values $name [string trim $value]
        }
    }
    set held 0.0
    foreach shift $shifts {
        set suffix s[expr {round($shift * 1000)}]
        foreach name [list high_$suffix low_$suffix] {
            if {![dict exists $values $name]} {
                fail "$path: the sticking run gave no $name"
            }
        }
        if {[dict get $values high_$suffix] > [dict get $values low_$suffix]} {
            return $held
        }
        set held $shift
    }
    return $held
}

# SEARCH
proc thurl::spread::devices {m5_length m7_length} {
    variable fixed
    variable branch_width
    set sizes [dict merge $thurl::sizer::fixed $fixed]
    foreach device {M5 M6} {
        dict set sizes $device [list w $branch_width l $m5_length units 1]
    }
    foreach device {M7 M8} {
        dict set sizes $device [list w $branch_width l $m7_length units 1]
    }
    set result {}
    foreach device [dict keys [thurl::circuit::devices spread]] {
        dict set result $device [dict get $sizes $device]
    }
    return $result
}

# W and L of the M5 and M6 units doubled: four times the area at the same current
proc thurl::spread::fourfold {devices} {
    foreach device {M5 M6} {
        set size [dict get $devices $device]
        dict set devices $device [list w [thurl::sizer::snap [expr {2 * [dict get $size w]}]] \
            l [thurl::sizer::snap [expr {2 * [dict get $size l]}]] units [dict get $size units]]
    }
    return $devices
}

# One mode of one sizing, run once and recorded in the search log
proc thurl::spread::result {fit devices mode work} {
    variable log
    variable count
    variable results
    set key [list $devices $mode]
    if {[dict exists $results $key]} {
        return [dict get $results $key]
    }
    incr count
    set values [run $fit $devices $mode [file join $work deck$count]]
    set prediction [mode_prediction $fit $devices $values]
    lappend log [list deck $count mode $mode m5 [size_text $devices M5] m7 [size_text $devices M7] \
        equation14_mv [format %.2f [dict get $prediction equation14_mv]] \
        simulated_mv [format %.2f [dict get $prediction simulated_mv]]]
    puts [format "thurl size: deck %d, %s mode, M5 %s, M7 %s: equation 14 %.2f mV, simulated weights %.2f mV" \
        $count $mode [size_text $devices M5] [size_text $devices M7] \
        [dict get $prediction equation14_mv] [dict get $prediction simulated_mv]]
    dict set results $key [list $values $prediction]
    return [list $values $prediction]
}

proc thurl::spread::size_text {devices device} {
    format "%gx%g" [dict get $devices $device w] [dict get $devices $device l]
}

# The sticking limit of a wide result, referred to the input (mV), and its margin in sigmas of the M5,
# M6 and latch terms
proc thurl::spread::sticking {fit devices work} {
    variable log
    variable count
    variable results
    set key [list $devices stuck]
    if {[dict exists $results $key]} {
        return [dict get $results $key]
    }
    incr count
    set deck $count
    set started [stuck_start $devices [file join $work deck$deck]]
    set prediction [lindex [result $fit $devices wide $work] 1]
    set shift [stuck_finish $started]
    set limit [expr {abs([dict get $prediction [dict get $prediction basis] M5]) * $shift * 1e3}]
    set sigmas [expr {$limit / [quadrature [dict get $prediction terms] {M5 M6 Mn3 Mn4 Mp1 Mp2}]}]
    lappend log [list deck $deck mode stuck m5 [size_text $devices M5] m7 [size_text $devices M7] \
        shift_mv [format %.0f [expr {$shift * 1e3}]] limit_mv [format %.1f $limit] sigmas [format %.2f $sigmas]]
    puts [format "thurl size: deck %d, sticking, M5 %s: holds to %.0f mV of M5, %.1f mV at the input, %.2f sigma" \
        $deck [size_text $devices M5] [expr {$shift * 1e3}] $limit $sigmas]
    dict set results $key [list $limit $sigmas]
    list $limit $sigmas
}

# M5 and M6 from the middle of the ladder: shorter while the sticking margin holds, longer until it does.
# The choice is the longest length whose wide sigma reaches the target, or else the shortest that keeps
# the margin, found between two lengths of the ladder on the 5 nm grid.
proc thurl::spread::search_m5 {fit targets m7_length work} {
    variable m5_lengths
    variable m5_start
    set target [dict get $targets wide_mv]
    set held {}
    set missed {}
    set start [lsearch -exact $m5_lengths $m5_start]
    lassign [judge $fit [devices $m5_start $m7_length] $work] sigma holds
    if {$holds} {
        set held $m5_start
        if {$sigma >= $target} {
            return $held
        }
        set steps [lrange $m5_lengths $start+1 end]
    } else {
        set missed $m5_start
        set steps [lreverse [lrange $m5_lengths 0 $start-1]]
    }
    foreach length $steps {
        lassign [judge $fit [devices $length $m7_length] $work] sigma holds
        if {$holds} {
            set held $length
            if {$sigma >= $target} {
                return $held
            }
            if {$missed ne ""} {
                break
            }
        } else {
            set missed $length
            if {$held ne ""} {
                break
            }
        }
    }
    if {$held eq ""} {
        return [lindex $m5_lengths 0]
    }
    if {$missed eq ""} {
        return $held
    }
    while {round(abs($held - $missed) / $thurl::sizer::grid) > 1} {
        set middle [thurl::sizer::snap [expr {($held + $missed) / 2.0}]]
        lassign [judge $fit [devices $middle $m7_length] $work] sigma holds
        if {!$holds} {
            set missed $middle
        } else {
            set held $middle
            if {$sigma >= $target} {
                return $held
            }
        }
    }
    return $held
}

# The wide sigma of a sizing, and whether it keeps the sticking margin
proc thurl::spread::judge {fit devices work} {
    variable stuck_sigmas
    lassign [sticking $fit $devices $work] limit sigmas
    set prediction [lindex [result $fit $devices wide $work] 1]
    list [dict get $prediction sigma_mv] [expr {$sigmas >= $stuck_sigmas}]
}

# Both modes of the sizing, the fourfold variant and every margin
proc thurl::spread::size {fit targets work} {
    variable log {}
    variable count 0
    variable results {}
    variable m5_lengths
    variable m7_lengths
    variable switch_share
    variable stuck_sigmas
    variable range_mv
    lassign [list [dict get $targets narrow_mv] [dict get $targets wide_mv] [dict get $targets fourfold_mv]] narrow wide fourfold
    if {$narrow >= $wide} {
        fail [format "the narrow target of %.1f mV is not below the wide target of %.1f mV" $narrow $wide]
    }
    if {$fourfold >= $wide} {
        fail [format "the fourfold target of %.1f mV is not below the wide target of %.1f mV" $fourfold $wide]
    }

    # the widest spread there is, with the shortest M5 and M6
    set m7 [lindex $m7_lengths 0]
    set widest [dict get [lindex [result $fit [devices [lindex $m5_lengths end] $m7] wide $work] 1] sigma_mv]
    if {$widest < $wide} {
        fail [format "a wide target of %.1f mV is beyond the %.1f mV that the shortest M5 and M6 give" $wide $widest]
    }

    # wide first, then M7 and M8 for the narrow target, and wide again once M7 has moved
    set m5 [search_m5 $fit $targets $m7 $work]
    set first $m7
    foreach m7 $m7_lengths {
        set narrow_result [result $fit [devices $m5 $m7] narrow $work]
        if {[dict get [lindex $narrow_result 1] sigma_mv] <= $narrow} {
            break
        }
    }
    if {$m7 != $first} {
        set m5 [search_m5 $fit $targets $m7 $work]
        set narrow_result [result $fit [devices $m5 $m7] narrow $work]
    }
    set devices [devices $m5 $m7]
    lassign [sticking $fit $devices $work] limit sigmas
    lassign [result $fit $devices wide $work] wide_values wide_prediction
    set fourfold_prediction [lindex [result $fit [fourfold $devices] wide $work] 1]

    # margins
    set narrow_prediction [lindex $narrow_result 1]
    set wide_mv [dict get $wide_prediction sigma_mv]
    set wide_terms [dict get $wide_prediction terms]
    set margins [dict create \
        narrow_mv [list [dict get $narrow_prediction sigma_mv] max $narrow] \
        wide_mv [list $wide_mv min $wide] \
        fourfold_mv [list [dict get $fourfold_prediction sigma_mv] max $fourfold] \
        switch_share [list [expr {pow([quadrature $wide_terms {Msw1 Msw2}] / $wide_mv, 2)}] max $switch_share] \
        stuck_sigmas [list $sigmas min $stuck_sigmas] \
        range_mv [list [expr {abs([dict get $wide_prediction mean_mv]) + 4 * $wide_mv}] max $range_mv]]
    dict create devices $devices \
        narrow $narrow_result wide [list $wide_values $wide_prediction] \
        fourfold $fourfold_prediction limit_mv [limit_mv $wide_values] stuck_mv $limit \
        margins $margins log $log
}

proc thurl::spread::unmet {margins} {
    set result {}
    dict for {name entry} $margins {
        lassign $entry value sense limit
        if {($sense eq "max" && $value > $limit) || ($sense eq "min" && $value < $limit)} {
            lappend result $name
        }
    }
    return $result
}

# DESIGN FILE
proc thurl::spread::write {path name targets sizing data} {
    set lines [list \
        "# Written by thurl size (tclsh bin/thurl size $name) from designs/$name.targets and [file tail [file dirname $data]]/[file tail $data]; do not edit" \
        "set block $name" \
        "set topology spread" \
        "set targets \{[format "narrow_mv %g wide_mv %g fourfold_mv %g" \
            [dict get $targets narrow_mv] [dict get $targets wide_mv] [dict get $targets fourfold_mv]]\}" \
        "" \
        "# SIZES (um, units a device)" \
        "set devices \{"]
    dict for {device size} [dict get $sizing devices] {
        lappend lines [format "    %-5s \{w %-5s l %-5s units %d\}" $device \
            [format %g [dict get $size w]] [format %g [dict get $size l]] [dict get $size units]]
    }
    lappend lines "\}" "" \
        "# OPERATING POINT" \
        "# Nominal schematic at tt with INP = INN = 0.9 V after one decision with INP below INN, when A first" \
        "# reaches VDD - |Vthp| after the clock edge. The currents are those of every unit of a device." \
        "set operating_point \{"
    foreach mode {narrow wide} {
        set point [operating_point [lindex [dict get $sizing $mode] 0]]
        lappend lines "    $mode \{"
        dict for {key value} $point {
            lappend lines [format "        %-10s %s" $key [format %.4f $value]]
        }
        lappend lines "    \}"
    }
    lappend lines "\}" "" \
        "# WEIGHTS" \
        "# Offset change per volt of a source in series with the gate, V(gate) = V(driving net) + delta: a threshold" \
        "# fall of delta for an nfet, a rise of |Vth| by delta for a pfet. Equation 14 linearised with every device's" \
        "# own gm, gds and gmbs at the decision instant, and the gate-source copies of the nominal deck." \
        "set weights \{"
    foreach basis {equation14 simulated} {
        lappend lines "    $basis \{"
        foreach mode {narrow wide} {
            set weights [dict get [lindex [dict get $sizing $mode] 1] $basis]
            set row {}
            dict for {device weight} $weights {
                lappend row $device [format %.4f $weight]
            }
            lappend lines "        $mode \{$row\}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}" "" \
        "# PREDICTION (mV)" \
        "# Each mode's sigma by equation 14 and by the simulated weights, and the one the search used; the mean" \
        "# is the nominal trip point after a low decision. The fourfold variant has M5 and M6 of twice W and L." \
        "set prediction \{"
    foreach mode {narrow wide} {
        set prediction [lindex [dict get $sizing $mode] 1]
        lappend lines [format "    %-8s \{equation14_mv %.3f simulated_mv %.3f difference %.3f basis %s sigma_mv %.3f mean_mv %.3f\}" \
            $mode [dict get $prediction equation14_mv] [dict get $prediction simulated_mv] \
            [dict get $prediction difference] [dict get $prediction basis] [dict get $prediction sigma_mv] \
            [dict get $prediction mean_mv]]
    }
    set prediction [dict get $sizing fourfold]
    lappend lines [format "    %-8s \{equation14_mv %.3f simulated_mv %.3f difference %.3f basis %s sigma_mv %.3f mean_mv %.3f\}" \
        fourfold [dict get $prediction equation14_mv] [dict get $prediction simulated_mv] \
        [dict get $prediction difference] [dict get $prediction basis] [dict get $prediction sigma_mv] \
        [dict get $prediction mean_mv]]
    lappend lines "\}" "" \
        "# TERMS (mV)" \
        "# Threshold sigma of each device times its weight, by the basis of its mode" \
        "set terms \{"
    foreach mode {narrow wide} {
        set row {}
        dict for {device term} [dict get [lindex [dict get $sizing $mode] 1] terms] {
            lappend row $device [format %.2f $term]
        }
        lappend lines "    $mode \{$row\}"
    }
    lappend lines "\}" "" \
        "# MARGINS" \
        "# Figure, sense and limit. stuck_sigmas is the sticking limit at the input over the sigma of the M5, M6" \
        "# and latch terms in wide mode: the largest M5 threshold fall at which the comparator still decides low" \
        "# with INP at 0.2 V, times the M5 weight ([format %.1f [dict get $sizing stuck_mv]] mV). V_lim, the INN side's current" \
        "# over its gm at the decision instant, is [format %.1f [dict get $sizing limit_mv]] mV." \
        "set margins \{"
    dict for {margin entry} [dict get $sizing margins] {
        lassign $entry value sense limit
        lappend lines [format "    %-12s \{%.3f %s %g\}" $margin $value $sense $limit]
    }
    lappend lines "\}" "" "# SEARCH" "# Every nominal deck of the search, in order" "set search \{"
    foreach entry [dict get $sizing log] {
        lappend lines "    \{$entry\}"
    }
    lappend lines "\}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    foreach margin [unmet [dict get $sizing margins]] {
        lassign [dict get $sizing margins $margin] value sense limit
        puts stderr [format "thurl size: %s misses its margin %s: %.3f against %s %g" $name $margin $value $sense $limit]
    }
}
