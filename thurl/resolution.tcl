namespace eval thurl::resolution {
    variable required {vtrip band_below_uv band_above_uv band_uv band_open}
    variable least_points 4
    variable tau_tolerance 0.001    ;# of the deck's tau against the fit of its printed points
}

proc thurl::resolution::fail {message} {
    error "resolution: $message" {} [list THURL RESOLUTION]
}

# Least squares of decision time on ln(distance); returns slope, intercept and rms residual
proc thurl::resolution::fit {points} {
    variable least_points
    set count [llength $points]
    if {$count < $least_points} {
        fail "$count decision times, fewer than the $least_points a fit needs"
    }
    set sx 0.0
    set sy 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            fail "the point {$point} is not a distance and a time"
        }
        lassign $point distance time
        if {![string is double -strict $distance] || $distance <= 0 || ![string is double -strict $time]} {
            fail "the point {$point} is not a positive distance and a time"
        }
        set sx [expr {$sx + log($distance)}]
        set sy [expr {$sy + $time}]
    }
    set mean_x [expr {$sx / $count}]
    set mean_y [expr {$sy / $count}]

    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point distance time
        set x [expr {log($distance) - $mean_x}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * ($time - $mean_y)}]
    }
    if {$sxx <= 0} {
        fail "the distances are all equal"
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope >= 0} {
        fail "the decision time does not fall as the input moves away from the trip point"
    }
    set squares 0.0
    foreach point $points {
        lassign $point distance time
        set squares [expr {$squares + ($time - $mean_y - $slope * (log($distance) - $mean_x)) ** 2}]
    }
    list $slope [expr {$mean_y - $slope * $mean_x}] [expr {sqrt($squares / $count)}]
}

# The figures of one run of benches/resolution.ctl, checked against each other. A band that is open
# (still unresolved at the far end of its search) is at least band_uv wide and may come without a
# time constant.
proc thurl::resolution::read {output} {
    variable required
    variable tau_tolerance
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $required && $name ni {tau_ps tau_rms_ps}
                && ![regexp {^(distance_uv|decision_ps)_\d+$} $name]} {
            continue
        }
        if {![string is double -strict $value]} {
            fail "figure $name has the garbled value '$value'"
        }
        if {[dict exists $values $name]} {
            fail "figure $name is printed twice"
        }
        dict set values $name $value
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            fail "the run printed no $name"
        }
    }

    # BAND
    set below [dict get $values band_below_uv]
    set above [dict get $values band_above_uv]
    set band [dict get $values band_uv]
    set open [dict get $values band_open]
    if {$open ni {0 1}} {
        fail "band_open is $open, not 0 or 1"
    }
    if {$below <= 0 || $above <= 0} {
        fail "a band edge is not above 0 uV"
    }
    if {abs($band - $below - $above) > 1e-5 * $band} {
        fail "band_uv $band is not band_below_uv plus band_above_uv"
    }
    set result [dict create vtrip [dict get $values vtrip] below $below above $above band $band open $open]

    # TIME CONSTANT
    if {![dict exists $values tau_ps]} {
        if {!$open} {
            fail "the run printed no tau_ps for a band that is not open"
        }
        return $result
    }
    if {![dict exists $values tau_rms_ps]} {
        fail "the run printed no tau_rms_ps"
    }
    set points {}
    for {set k 1} {[dict exists $values distance_uv_$k] || [dict exists $values decision_ps_$k]} {incr k} {
        foreach name [list distance_uv_$k decision_ps_$k] {
            if {![dict exists $values $name]} {
                fail "the run printed no $name"
            }
        }
        lappend points [list [dict get $values distance_uv_$k] [dict get $values decision_ps_$k]]
    }
    set tau [dict get $values tau_ps]
    lassign [fit $points] slope
    if {abs($tau + $slope) > $tau_tolerance * $tau} {
        fail [format "tau_ps %s differs from %.4g ps, the fit of the printed decision times" $tau [expr {-$slope}]]
    }
    dict set result tau $tau
    dict set result rms [dict get $values tau_rms_ps]
    dict set result points $points
    return $result
}

# The label of the widest band among pairs of label and read result, the first of equal bands. An open
# band is only known to be at least its width, so it ranks above every band that was found.
proc thurl::resolution::widest {results} {
    if {[llength $results] == 0 || [llength $results] % 2} {
        fail "no pairs of label and result to compare"
    }
    set best {}
    foreach {label result} $results {
        set key [list [dict get $result open] [dict get $result band]]
        if {$best eq "" || [lindex $key 0] > [lindex $width 0]
                || ([lindex $key 0] == [lindex $width 0] && [lindex $key 1] > [lindex $width 1])} {
            set best $label
            set width $key
        }
    }
    return $best
}
