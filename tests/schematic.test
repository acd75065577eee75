package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] thurl thurl.tcl]
file mkdir [file join $thurl::root build tests tmp]
configure -tmpdir [file join $thurl::root build tests tmp]

set scratch [makeDirectory schematic]
thurl::schematic_command latch_10mv $scratch

proc netlist {name {options {}}} {
    global scratch env
    set home [makeDirectory home]
    file mkdir $home/.xschem
    set saved $env(HOME)
    set env(HOME) $home
    try {
        exec xschem -n -s -q -x --rcfile $scratch/xschemrc {*}$options \
            -o $scratch -N $name.spice $scratch/$name.sch 2>@1
    } finally {
        set env(HOME) $saved
    }
    set channel [open $scratch/$name.spice]
    set text [read $channel]
    close $channel
    return $text
}

# PROPERTY QUOTING
test schematic-quote-1 {braces, quotes and backslashes are escaped for xschem} -body {
    thurl::schematic::quote {a {b} "c" \d}
} -result {a \{b\} \\"c\\" \\d}

# BLOCK
test schematic-block-1 {the block netlists as a subcircuit with the ports in order} -body {
    regexp -line {^\.subckt latch_10mv (.*)$} [netlist latch_10mv {--tcl {set top_is_subckt 1}}] -> ports
    set ports
} -result {CLK INP INN OUTP OUTN VDD VSS}

test schematic-block-2 {one kit transistor for every unit, none with a multiplier} -body {
    set text [netlist latch_10mv {--tcl {set top_is_subckt 1}}]
    set count [regexp -all -line {^XM\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_01v8 } $text]
    set multiplied [regexp -all -line {^\+.* m=[02-9]} $text]
    set design [thurl::design latch_10mv]
    list [expr {$count == [llength [thurl::circuit::units latch [dict get $design devices]]]}] $multiplied
} -result {1 0}

test schematic-block-3 {the input pair units connect as the plan says} -body {
    set text [netlist latch_10mv {--tcl {set top_is_subckt 1}}]
    lsort [regexp -all -inline -line {^XMn[12]_\d \S+ \S+ \S+ \S+} $text]
} -result {{XMn1_1 B INP tail VSS} {XMn1_2 B INP tail VSS} {XMn2_1 Bp INN tail VSS} {XMn2_2 Bp INN tail VSS}}

test schematic-block-4 {the output inverter on A drives OUTP} -body {
    set text [netlist latch_10mv {--tcl {set top_is_subckt 1}}]
    lsort [regexp -all -inline -line {^XMo[np]1_1 \S+ \S+} $text]
} -result {{XMon1_1 OUTP A} {XMop1_1 OUTP A}}

# TESTBENCHES
test schematic-bench-1 {every bench has a title line, the block by name and its control script} -body {
    set result {}
    foreach kind $thurl::benches::kinds {
        set text [netlist tb_latch_10mv_$kind]
        lappend result [list $kind \
            [string match "\*\*\ sch_path:*" $text] \
            [regexp -line {^xdut CLK INP INN OUTP OUTN VDD 0 latch_10mv$} $text] \
            [regexp {\.control.*\.endc} $text]]
    }
    set result
} -result {{offset 1 1 1} {delay 1 1 1} {energy 1 1 1}}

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
    lmap kind $thurl::benches::kinds {
        set path [file join $thurl::root benches $kind.ctl]
        set channel [open $path]
        set text [read $channel]
        close $channel
        list $kind [thurl::benches::check_lists $path $text]
    }
} -result {{offset 2} {delay 0} {energy 1}}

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
    thurl::benches::write $directory latch_10mv [thurl::circuit::ports latch] energy \
        [file join $thurl::root tests cases benches garbled_list.ctl]
} -returnCodes error -match glob -result "*garbled_list.ctl: compose magnitudes has '1.0.3'*"

cleanupTests
