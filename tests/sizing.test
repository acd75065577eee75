package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] thurl thurl.tcl]
file mkdir [file join $thurl::root build tests tmp]
configure -tmpdir [file join $thurl::root build tests tmp]

set cases [file join $thurl::root tests cases sizing]

proc outcome {path} {
    if {[catch {thurl::sizing::read $path} message]} {
        return "error: $message"
    }
    return ok
}

# DESIGNS
test sizing-design-1 {the latch_10mv sizing reads, every unit at least 0.42 um wide} -body {
    set design [thurl::design latch_10mv]
    set narrowest 1e9
    foreach unit [thurl::circuit::units latch [dict get $design devices]] {
        set narrowest [expr {min($narrowest, [dict get $unit w])}]
    }
    expr {$narrowest >= 0.42}
} -result 1

test sizing-design-2 {the input pair has two units a side} -body {
    set design [thurl::design latch_10mv]
    list [dict get $design devices Mn1 units] [dict get $design devices Mn2 units]
} -result {2 2}

# LIMITS
test sizing-limit-1 {a unit at exactly 0.42 x 0.15 um is accepted} -body {
    outcome $cases/edge.tcl
} -result ok

test sizing-limit-2 {a unit 5 nm under 0.42 um fails and names the file} -body {
    outcome $cases/narrow.tcl
} -match glob -result "error: */narrow.tcl: device 'Mn1' has a unit 0.415 um wide, under the 0.42 um minimum"

test sizing-limit-3 {a unit 5 nm under 0.15 um long fails} -body {
    outcome $cases/short.tcl
} -match glob -result "error: */short.tcl: device 'Mn1' has a unit 0.145 um long*"

test sizing-limit-4 {an input pair of one unit a side fails} -body {
    outcome $cases/lone.tcl
} -match glob -result "error: */lone.tcl: input device 'Mn1' has 1 unit*"

test sizing-limit-5 {a size off the 5 nm grid fails} -body {
    outcome $cases/offgrid.tcl
} -match glob -result "error: */offgrid.tcl: device 'Mn1' is off the 5 nm grid*"

# BROKEN FILES
test sizing-input-1 {a missing sizing file fails and names it} -body {
    outcome $cases/absent.tcl
} -match glob -result "error: */absent.tcl: no such sizing file"

test sizing-input-2 {a garbled sizing file fails and names it} -body {
    outcome $cases/garbled.tcl
} -match glob -result "error: */garbled.tcl: garbled: *"

test sizing-input-3 {a device the circuit does not have fails} -body {
    outcome $cases/extra.tcl
} -match glob -result "error: */extra.tcl: device 'Mx' is not in the latch circuit"

test sizing-input-4 {a device of the circuit with no size fails} -body {
    outcome $cases/missing_device.tcl
} -match glob -result "error: */missing_device.tcl: device 'Mon2' of the latch circuit has no size"

test sizing-input-5 {a size with a unit suffix fails} -body {
    outcome $cases/notanumber.tcl
} -match glob -result "error: */notanumber.tcl: device 'Mtail' has a size that is not a number"

test sizing-input-6 {a sizing file cannot run commands} -body {
    outcome $cases/escape.tcl
} -match glob -result "error: */escape.tcl: garbled: invalid command name \"exec\""

test sizing-input-7 {a file whose block is not its own name fails} -setup {
    set copy [makeFile {} other.tcl]
    file copy -force $cases/edge.tcl $copy
} -body {
    outcome $copy
} -cleanup {
    removeFile other.tcl
} -match glob -result "error: */other.tcl: names block 'edge', not 'other'"

cleanupTests
