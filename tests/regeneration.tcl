source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval regeneration {}

# Least squares of decision time on ln(offset): returns slope, intercept and rms residual
proc regeneration::fit {points} {
    set count [llength $points]
    if {$count < 3} {
        error "regeneration: $count resolved points, fewer than the 3 a fit needs"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point offset time
        if {![string is double -strict $offset] || $offset <= 0 || ![string is double -strict $time]} {
            error "regeneration: the point {$point} is not a positive offset and a time"
        }
        set x [expr {log($offset)}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $time}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $time}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator <= 0} {
        error "regeneration: the offsets are all equal"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set squares 0.0
    foreach point $points {
        lassign $point offset time
        set squares [expr {$squares + ($time - $intercept - $slope * log($offset)) ** 2}]
    }
    if {$slope >= 0} {
        error "regeneration: the decision time does not fall as the offset grows"
    }
    list $slope $intercept [expr {sqrt($squares / $count)}]
}

# Time constant and the offset that is decided just as CLK falls, from the printed figures
proc regeneration::analyse {values} {
    set points {}
    set unresolved {}
    for {set k 1} {[dict exists $values offset_$k]} {incr k} {
        set offset [dict get $values offset_$k]
        if {[dict exists $values decision_$k]} {
            lappend points [list $offset [dict get $values decision_$k]]
        } elseif {[dict exists $values unresolved_$k]} {
            lappend unresolved $offset
        } else {
            error "regeneration: offset $offset has neither a decision time nor an unresolved mark"
        }
    }
    if {![dict exists $values clock_high]} {
        error "regeneration: the run printed no clock_high"
    }
    lassign [fit $points] slope intercept rms
    set window [expr {exp(([dict get $values clock_high] - $intercept) / $slope)}]
    dict create tau [expr {-$slope}] window $window rms $rms points $points unresolved $unresolved
}

proc regeneration::main {corners} {
    set extracted [bench::extract latch_10mv]
    set control [bench::read_file [file join $bench::root benches regeneration.ctl]]
    foreach corner $corners {
        lassign [bench::run regeneration_$corner \
            [bench::deck latch_10mv_delay {} $control $corner $extracted]] code output
        if {$code != 0} {
            error "regeneration: the $corner run failed, see build/tests/benches/regeneration_$corner.out"
        }
        set values [bench::figures $output]
        set result [analyse $values]
        puts [format "%s: trip %.5f mV, tau %.0f ps (rms %.1f ps), unresolved below %.3g uV" $corner \
            [dict get $values vtrip] [dict get $result tau] [dict get $result rms] [dict get $result window]]
        foreach point [dict get $result points] {
            puts [format "    %8.4g uV below the trip  %7.1f ps" {*}$point]
        }
        foreach offset [dict get $result unresolved] {
            puts [format "    %8.4g uV below the trip  not resolved when CLK falls" $offset]
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "regeneration.tcl"} {
    if {[catch {regeneration::main [expr {[llength $argv] ? $argv : {tt ss}}]} message]} {
        puts stderr $message
        exit 1
    }
}
