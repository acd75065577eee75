package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] thurl thurl.tcl]
file mkdir [file join $thurl::root build tests tmp]
configure -tmpdir [file join $thurl::root build tests tmp]

source [file join $thurl::root tests netlist.tcl]
source [file join $thurl::root tests drawing.tcl]

set scratch [makeDirectory schematic]
thurl::schematic_command latch_10mv $scratch
set views {latch_10mv tb_latch_10mv_offset tb_latch_10mv_delay tb_latch_10mv_energy tb_latch_10mv_resolution}

# Netlists NAME.sch of the folder into NAME.spice there; the block as a subcircuit
proc write_netlist {directory name} {
    global env
    set home [makeDirectory home]
    file mkdir $home/.xschem
    set saved $env(HOME)
    set env(HOME) $home
    set options [expr {[string match tb_* $name] ? {} : {--tcl {set top_is_subckt 1}}}]
    try {
        exec xschem -n -s -q -x --rcfile $directory/xschemrc {*}$options \
            -o $directory -N $name.spice $directory/$name.sch 2>@1
    } finally {
        set env(HOME) $saved
    }
    return $directory/$name.spice
}

proc netlist {name} {
    global scratch
    set channel [open [write_netlist $scratch $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc fixture {name} {
    file join $thurl::root tests fixtures netlists $name.spice
}

proc drawing_case {name} {
    file join $thurl::root tests cases drawing $name
}

proc netlist_case {name} {
    file join $thurl::root tests cases netlist $name.spice
}

# PROPERTY QUOTING
test schematic-quote-1 {braces, quotes and backslashes are escaped for xschem} -body {
    thurl::schematic::quote {a {b} "c" \d}
} -result {a \{b\} \\"c\\" \\d}

# BLOCK
test schematic-block-1 {the block netlists as a subcircuit with the ports in order} -body {
    regexp -line {^\.subckt latch_10mv (.*)$} [netlist latch_10mv] -> ports
    set ports
} -result {CLK INP INN OUTP OUTN VDD VSS}

test schematic-block-2 {one kit transistor for every unit, none with a multiplier} -body {
    set text [netlist latch_10mv]
    set count [regexp -all -line {^XM\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_01v8 } $text]
    set multiplied [regexp -all -line {^\+.* m=[02-9]} $text]
    set design [thurl::design latch_10mv]
    list [expr {$count == [llength [thurl::circuit::units latch [dict get $design devices]]]}] $multiplied
} -result {1 0}

test schematic-block-3 {the input pair units connect as the plan says} -body {
    set text [netlist latch_10mv]
    lsort [regexp -all -inline -line {^XMn[12]_\d \S+ \S+ \S+ \S+} $text]
} -result {{XMn1_1 B INP tail VSS} {XMn1_2 B INP tail VSS} {XMn2_1 Bp INN tail VSS} {XMn2_2 Bp INN tail VSS}}

test schematic-block-4 {the output inverter on A drives OUTP} -body {
    set text [netlist latch_10mv]
    lsort [regexp -all -inline -line {^XMo[np]1_1 \S+ \S+} $text]
} -result {{XMon1_1 OUTP A} {XMop1_1 OUTP A}}

# TESTBENCHES
test schematic-bench-1 {every bench has a title line, the block by name and its control script} -body {
    set result {}
    foreach kind [thurl::benches::kinds latch] {
        set text [netlist tb_latch_10mv_$kind]
        lappend result [list $kind \
            [string match "\*\*\ sch_path:*" $text] \
            [regexp -line {^xdut CLK INP INN OUTP OUTN VDD 0 latch_10mv$} $text] \
            [regexp {\.control.*\.endc} $text]]
    }
    set result
} -result {{offset 1 1 1} {delay 1 1 1} {energy 1 1 1} {resolution 1 1 1}}

test schematic-bench-2 {the supplies take the corner's vdd} -body {
    set text [netlist tb_latch_10mv_energy]
    regexp -all -inline -line {^V(?:dd|drv) \S+ 0 \{vdd\}$} $text
} -result {{Vdd VDD 0 {vdd}} {Vdrv VDRV 0 {vdd}}}

test schematic-generated-1 {every generated file names its generator on its first line} -body {
    set result {}
    foreach path [lsort [glob $scratch/*.sch $scratch/*.sym $scratch/xschemrc]] {
        set channel [open $path]
        gets $channel line
        close $channel
        if {![string match "*Written by thurl schematic*" $line]} {
            lappend result [file tail $path]
        }
    }
    set result
} -result {}

# COMPOSE LISTS
proc list_outcome {name} {
    set path [file join $thurl::root tests cases benches $name.ctl]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {thurl::benches::check_lists $path $text} message]} {
        return "error: $message"
    }
    return "ok: $message"
}

test schematic-lists-1 {the control scripts of the benches pass, with their lists counted} -body {
    lmap kind [thurl::benches::kinds latch] {
        set path [file join $thurl::root [thurl::benches::control latch $kind]]
        set channel [open $path]
        set text [read $channel]
        close $channel
        list $kind [thurl::benches::check_lists $path $text]
    }
} -result {{offset 2} {delay 0} {energy 1} {resolution 1}}

test schematic-lists-2 {a value with two decimal points fails} -body {
    list_outcome garbled_list
} -match glob -result "error: */garbled_list.ctl: compose magnitudes has '1.0.3', which is not a plain unsigned number"

test schematic-lists-3 {a signed value fails, since ngspice reads "10 -10" as 0} -body {
    list_outcome signed_list
} -match glob -result "error: */signed_list.ctl: compose magnitudes has '-10', which is not a plain unsigned number"

test schematic-lists-4 {a list with no values fails} -body {
    list_outcome empty_list
} -match glob -result "error: */empty_list.ctl: compose magnitudes has no values"

test schematic-lists-5 {thurl schematic stops on a garbled list in a bench} -setup {
    set directory [makeDirectory garbled]
} -body {
    thurl::benches::write $directory latch_10mv latch energy \
        [file join $thurl::root tests cases benches garbled_list.ctl]
} -returnCodes error -match glob -result "*garbled_list.ctl: compose magnitudes has '1.0.3'*"

# DRAWN VIEWS
# The fixtures are xschem's netlists of the views as they were before the views were drawn with wires.
test schematic-drawn-1 {xschem's netlist of every drawn view matches the fixture element by element} -body {
    lmap name $views {
        list $name [netlist::compare [fixture $name] [write_netlist $scratch $name]]
    }
} -result {{latch_10mv {}} {tb_latch_10mv_offset {}} {tb_latch_10mv_delay {}} {tb_latch_10mv_energy {}} {tb_latch_10mv_resolution {}}}

test schematic-drawn-2 {a writer patched to give the output inverters each other's input fails the comparison} -setup {
    set copy [makeDirectory patched]
    foreach part {bin thurl designs benches} {
        file copy -force [file join $thurl::root $part] $copy
    }
    exec patch -s -p1 -d $copy -i [file join $thurl::root tests cases schematic swap_inverter_inputs.patch]
    exec [info nameofexecutable] $copy/bin/thurl schematic latch_10mv $copy/views
} -body {
    netlist::compare [fixture latch_10mv] [write_netlist $copy/views latch_10mv]
} -result {{XMon1_1: nodes OUTP A VSS VSS, now OUTP Ap VSS VSS} {XMon2_1: nodes OUTN Ap VSS VSS, now OUTN A VSS VSS} {XMop1_1: nodes OUTP A VDD VDD, now OUTP Ap VDD VDD} {XMop2_1: nodes OUTN Ap VDD VDD, now OUTN A VDD VDD}}

test schematic-drawn-3 {no text or symbol overlaps another, and no wire runs through one} -body {
    lmap name $views {
        set dump [drawing::dump $scratch/$name.sch $scratch/xschemrc $scratch/$name.boxes]
        list $name [drawing::faults [drawing::read_dump $dump] [drawing::read_wires $scratch/$name.sch]]
    }
} -result {{latch_10mv {}} {tb_latch_10mv_offset {}} {tb_latch_10mv_delay {}} {tb_latch_10mv_energy {}} {tb_latch_10mv_resolution {}}}

test schematic-drawn-4 {the block is drawn with wires and labels only at ports, trunk ends and gates} -body {
    set channel [open $scratch/latch_10mv.sch]
    set text [read $channel]
    close $channel
    list [expr {[regexp -all -line {^N } $text] > 50}] \
        [lsort -unique [regexp -all -inline {C \{[a-z_]+\.sym\}} $text]]
} -result {1 {{C {iopin.sym}} {C {ipin.sym}} {C {lab_pin.sym}} {C {lab_wire.sym}} {C {opin.sym}}}}

# NETLIST COMPARISON
test netlist-compare-1 {terminals in another order are a difference} -body {
    netlist::compare [netlist_case reference] [netlist_case swapped]
} -result {{XM1: nodes A IN VSS VSS, now IN A VSS VSS}}

test netlist-compare-2 {a changed width is a difference, and the control script is not read} -body {
    netlist::compare [netlist_case reference] [netlist_case wider]
} -result {{XM2: w 0.42, now 0.84}}

test netlist-compare-3 {an element renamed is missing on one side and added on the other} -body {
    list [netlist::compare [netlist_case reference] [netlist_case renamed]] \
        [netlist::compare [netlist_case renamed] [netlist_case reference]]
} -result {{{C1: missing} {C2: added}} {{C2: missing} {C1: added}}}

test netlist-compare-4 {a kit device with no width fails} -body {
    netlist::compare [netlist_case reference] [netlist_case no_width]
} -returnCodes error -match glob -result "netlist: */no_width.spice gives no W for XM2"

test netlist-compare-5 {a device line cut short fails} -body {
    netlist::elements [netlist_case garbled]
} -returnCodes error -match glob -result "netlist: */garbled.spice has a line for XM1 with no terminal and model: 'XM1 A'"

test netlist-compare-6 {a source with no value fails} -body {
    netlist::elements [netlist_case no_value]
} -returnCodes error -match glob -result "netlist: */no_value.spice has a line for V1 with no value: 'V1 A 0'"

test netlist-compare-7 {a missing netlist fails} -body {
    netlist::compare [netlist_case reference] [netlist_case absent]
} -returnCodes error -match glob -result "netlist: */absent.spice is missing"

test netlist-compare-8 {path comments that differ leave two netlists equal} -body {
    netlist::compare [netlist_case reference] [netlist_case paths]
} -result {}

test schematic-fixtures-1 {no fixture keeps the path comments that name the checkout} -body {
    set found {}
    foreach path [lsort [glob [file join $thurl::root tests fixtures netlists *.spice]]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[regexp -line {^\*\* s[cy][hm]_path:} $text]} {
            lappend found [file tail $path]
        }
    }
    set found
} -result {}

# DRAWING CHECK
proc drawing_faults {name} {
    global scratch
    set dump [drawing::dump [drawing_case $name.sch] $scratch/xschemrc $scratch/$name.boxes]
    drawing::faults [drawing::read_dump $dump] [drawing::read_wires [drawing_case $name.sch]]
}

test drawing-1 {boxes that only touch pass, and a wire may run into an instance at its own pin} -body {
    drawing_faults apart
} -result {}

test drawing-2 {boxes that share one unit of width fail} -body {
    drawing_faults overlap
} -result {{C1 overlaps C2}}

test drawing-3 {a wire that starts at the edge of a box passes} -body {
    drawing_faults wire_edge
} -result {}

test drawing-4 {a wire that starts one unit inside a box fails} -body {
    drawing_faults wire_through
} -result {{wire 40 0 120 0 crosses C1}}

test drawing-5 {a missing schematic fails} -body {
    drawing::dump [drawing_case absent.sch] $scratch/xschemrc $scratch/absent.boxes
} -returnCodes error -match glob -result "drawing: */absent.sch is missing"

test drawing-6 {an instance list cut short fails} -body {
    drawing::read_dump [drawing_case truncated.dump]
} -returnCodes error -match glob -result "drawing: */truncated.dump ends before its last line"

test drawing-7 {a pin with a garbled position fails} -body {
    drawing::read_dump [drawing_case garbled.dump]
} -returnCodes error -match glob -result "drawing: */garbled.dump has a line that is not an instance or a pin: 'pin C1 0 thirty'"

test drawing-8 {a pin before its instance fails} -body {
    drawing::read_dump [drawing_case orphan.dump]
} -returnCodes error -match glob -result "drawing: */orphan.dump has a line that is not an instance or a pin: 'pin C1 0 -30'"

test drawing-9 {an instance list that xschem did not write fails} -body {
    drawing::read_dump $scratch/never.boxes
} -returnCodes error -match glob -result "drawing: no instance list at */never.boxes"

# DRAWING TABLE
# Draws latch_10mv with one change to its drawing table and returns the outcome
proc draw_with {key value} {
    global scratch
    set saved $thurl::schematic::latch_drawing
    dict set thurl::schematic::latch_drawing {*}$key $value
    set design [thurl::design latch_10mv]
    try {
        thurl::schematic::block $scratch/changed.sch latch [thurl::circuit::ports latch] \
            [thurl::circuit::units latch [dict get $design devices]] test
        return drawn
    } on error message {
        return "error: $message"
    } finally {
        set thurl::schematic::latch_drawing $saved
    }
}

test drawing-table-1 {a trunk between the drain and source of a device fails} -body {
    draw_with {nets B} {trunks {{-160 * right}}}
} -result {error: thurl schematic: the trunk of B at y = -160 runs through Mn3_1}

test drawing-table-2 {a net the table does not draw fails} -body {
    draw_with nets [dict remove [dict get $thurl::schematic::latch_drawing nets] tail]
} -result {error: thurl schematic: no drawing for net tail}

test drawing-table-3 {a device the table does not place fails} -body {
    set devices [dict get $thurl::schematic::latch_drawing devices]
    set index [lsearch $devices Mtail]
    draw_with devices [lreplace $devices $index $index+5]
} -result {error: thurl schematic: the drawing does not place Mtail}

test drawing-table-4 {a net on two trunks with one unlabelled fails} -body {
    draw_with {nets A} {trunks {{-215 {Mr1 Mp1 Mn3 Mp2 Mn4} left} {-230 {Mop1 Mon1} -}}}
} -result {error: thurl schematic: net A has 2 trunks and not a label on each}

test drawing-table-5 {a pin that no trunk collects fails} -body {
    draw_with {nets A} {trunks {{-215 {Mr1 Mp1 Mn3 Mp2 Mn4} left}}}
} -result {error: thurl schematic: net A has pins on no trunk}

test drawing-table-6 {the table as it stands draws} -body {
    draw_with first 140
} -result drawn

cleanupTests
