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

# Width and length of the gate in a device cell
proc gate_size {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {<< [np]mos >>\nrect (\S+) (\S+) (\S+) (\S+)} $text -> x1 y1 x2 y2]} {
        error "$path has no gate"
    }
    list [format %.3f [expr {($y2 - $y1) * 0.005}]] [format %.3f [expr {($x2 - $x1) * 0.005}]]
}

test layout-5 {units whose width or length is an odd number of 5 nm steps are drawn at their size} -setup {
    set devices [dict get [thurl::design latch_10mv] devices]
    foreach device {Mn1 Mn2} {
        dict set devices $device w 0.7
        dict set devices $device l 0.265
    }
    dict set devices Mtail w 0.685
    thurl::layout::write_units $scratch/stretched.units.tcl stretched latch \
        [thurl::circuit::ports latch] [thurl::circuit::units latch $devices]
} -body {
    thurl::layout::run $scratch/stretched.units.tcl $scratch $scratch
    list [gate_size $scratch/stretched_nfet_01v8_w0p7_l0p265_up.mag] \
        [gate_size $scratch/stretched_nfet_01v8_w0p685_l0p15_up.mag]
} -result {{0.700 0.265} {0.685 0.150}}

# BLOCKS DRAWN AT ONCE
# Each block draws into its own layout folder and both share the GDS folder, as make -j runs them
proc draw_at_once {directory blocks} {
    set pipes {}
    foreach block $blocks {
        lappend pipes [open |[list [info nameofexecutable] [file join $thurl::root bin thurl] layout $block \
            [file join $directory layout $block] [file join $directory gds] 2>@1] r]
    }
    set failures {}
    foreach pipe $pipes {
        set output [read $pipe]
        if {[catch {close $pipe} message]} {
            lappend failures "$output $message"
        }
    }
    return $failures
}

proc same_gds {first second} {
    expr {[catch {exec strmcmp $first $second}] == 0}
}

test layout-6 {two layouts drawn at once give the GDS of each drawn alone} -body {
    set failures [draw_at_once $scratch/together {latch_10mv latch_30mv}]
    foreach block {latch_10mv latch_30mv} {
        lappend failures {*}[draw_at_once $scratch/alone_$block $block]
    }
    list $failures \
        [same_gds $scratch/together/gds/latch_10mv.gds $scratch/alone_latch_10mv/gds/latch_10mv.gds] \
        [same_gds $scratch/together/gds/latch_30mv.gds $scratch/alone_latch_30mv/gds/latch_30mv.gds] \
        [same_gds $scratch/together/gds/latch_10mv.gds $scratch/alone_latch_30mv/gds/latch_30mv.gds] \
        [file exists $scratch/together/layout/latch_10mv/magic.log] [file exists $scratch/together/layout/latch_30mv/magic.log]
} -result {{} 1 1 0 1 1}

cleanupTests
