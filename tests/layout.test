package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] thurl thurl.tcl]
file mkdir [file join $thurl::root build tests tmp]
configure -tmpdir [file join $thurl::root build tests tmp]

set scratch [makeDirectory layout]

test layout-1 {the generator draws latch_10mv into a GDS whose top cell is the block} -body {
    thurl::layout_command latch_10mv $scratch $scratch
    set channel [open $scratch/latch_10mv.gds rb]
    set data [read $channel]
    close $channel
    expr {[string first latch_10mv $data] >= 0}
} -result 1

test layout-2 {a garbled units file fails and names the file} -setup {
    set units [makeFile "set block latch_10mv\nset units \{\{name Mn1_1" garbled.units.tcl]
} -body {
    thurl::layout::run $units $scratch $scratch
} -cleanup {
    removeFile garbled.units.tcl
} -returnCodes error -match glob -result "*garbled.units.tcl*"

test layout-3 {a missing units file fails} -body {
    thurl::layout::run $scratch/absent.units.tcl $scratch $scratch
} -returnCodes error -match glob -result "thurl layout: */absent.units.tcl is missing"

test layout-4 {a unit of an unknown type stops Magic with no GDS} -setup {
    set design [thurl::design latch_10mv]
    set units [thurl::circuit::units latch [dict get $design devices]]
    lset units 0 [dict replace [lindex $units 0] type nfet_99v9]
    thurl::layout::write_units $scratch/unknown.units.tcl latch_10mv latch \
        [thurl::circuit::ports latch] $units
} -body {
    thurl::layout::run $scratch/unknown.units.tcl $scratch $scratch
} -returnCodes error -match glob -result "thurl layout: Magic*"

cleanupTests
