package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] thurl thurl.tcl]
file mkdir [file join $thurl::root build tests tmp]
configure -tmpdir [file join $thurl::root build tests tmp]

source [file join $thurl::root tests netlist.tcl]
source [file join $thurl::root tests drawing.tcl]

set scratch [makeDirectory spread_schematic]
thurl::schematic_command spread_comparator $scratch
set design [thurl::design spread_comparator]
set kinds [thurl::benches::kinds spread]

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

proc first_line {path} {
    set channel [open $path]
    gets $channel line
    close $channel
    return $line
}

# Every difference between the kit devices of a netlist and the units of a topology at the given sizes
proc unit_differences {path topology devices} {
    set actual [netlist::elements $path]
    set result {}
    foreach unit [thurl::circuit::units $topology $devices] {
        dict with unit {
            set element X$name
            if {![dict exists $actual $element]} {
                lappend result "$element: missing"
                continue
            }
            set found [dict get $actual $element]
            dict unset actual $element
            set nodes [list $d $g $s $b]
            if {[dict get $found nodes] ne $nodes} {
                lappend result "$element: nodes $nodes, netlist [dict get $found nodes]"
            }
            if {[dict get $found model] ne "sky130_fd_pr__$type"} {
                lappend result "$element: model sky130_fd_pr__$type, netlist [dict get $found model]"
            }
            foreach key {w l} {
                if {![dict exists $found $key] || [dict get $found $key] != [set $key]} {
                    lappend result "$element: $key [set $key], netlist [expr {[dict exists $found $key] ? [dict get $found $key] : {none}}]"
                }
            }
        }
    }
    foreach element [dict keys $actual] {
        lappend result "$element: not in the topology"
    }
    return $result
}

# Draws the spread comparator with one change to its drawing table, or to its units, and returns the outcome
proc draw_with {key value {units {}}} {
    global scratch design
    set saved $thurl::schematic::spread_drawing
    if {$key ne ""} {
        dict set thurl::schematic::spread_drawing {*}$key $value
    }
    if {$units eq ""} {
        set units [thurl::circuit::units spread [dict get $design devices]]
    }
    try {
        thurl::schematic::block $scratch/changed.sch spread [thurl::circuit::ports spread] $units test
        return drawn
    } on error message {
        return "error: $message"
    } finally {
        set thurl::schematic::spread_drawing $saved
    }
}

proc with_units {changes} {
    global design
    set devices [dict get $design devices]
    foreach {name count} $changes {
        dict set devices $name units $count
    }
    return $devices
}

# BLOCK
test spread-block-1 {the block netlists as a subcircuit with the ports of the topology in order} -body {
    regexp -line {^\.subckt spread_comparator (.*)$} [netlist spread_comparator] -> ports
    list $ports [expr {$ports eq [thurl::circuit::ports spread]}]
} -result {{CLK INP INN S OUTP OUTN VDD VSS} 1}

test spread-block-2 {every unit of the topology is in the netlist with its nets and the sizes of the design, and nothing else} -body {
    netlist spread_comparator
    unit_differences $scratch/spread_comparator.spice spread [dict get $design devices]
} -result {}

test spread-block-3 {every element is a kit transistor, and none has a multiplier} -body {
    set text [netlist spread_comparator]
    set models [lsort -unique [lmap {name element} [netlist::elements $scratch/spread_comparator.spice] {
        dict get $element model
    }]]
    list $models [regexp -all -line {m=[02-9]} $text]
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} 0}

test spread-block-4 {the netlist is the latch of the same sizes followed by the branch units} -body {
    set devices [dict get $design devices]
    set latch [dict filter $devices script {name size} {
        dict exists [thurl::circuit::devices latch] $name
    }]
    set directory [makeDirectory latch_of_spread]
    thurl::schematic::block $directory/latch_of_spread.sch latch [thurl::circuit::ports latch] \
        [thurl::circuit::units latch $latch] test
    thurl::schematic::xschemrc $directory/xschemrc
    set before [dict keys [netlist::elements [write_netlist $directory latch_of_spread]]]
    set branch {}
    foreach unit [thurl::circuit::units spread $devices] {
        if {[dict get $unit group] eq "branch"} {
            lappend branch X[dict get $unit name]
        }
    }
    netlist spread_comparator
    set after [dict keys [netlist::elements $scratch/spread_comparator.spice]]
    list [expr {[llength $branch] >= 6}] [expr {$after eq [concat $before $branch]}]
} -result {1 1}

test spread-symbol-1 {the symbol has S with the inputs on the left, below INN} -body {
    set channel [open $scratch/spread_comparator.sym]
    set text [read $channel]
    close $channel
    lmap {- x1 y1 name direction} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) dir=(\S+)\}$} $text] {
        list $name $direction [expr {$x1 + 2.5}] [expr {$y1 + 2.5}]
    }
} -result {{CLK in -80.0 20.0} {INP in -80.0 60.0} {INN in -80.0 100.0} {S in -80.0 140.0} {OUTP out 80.0 20.0} {OUTN out 80.0 60.0} {VDD inout 0.0 -40.0} {VSS inout 0.0 200.0}}

# TESTBENCHES
test spread-bench-1 {the spread comparator has its own benches, each with a control script under benches/spread} -body {
    lmap kind $kinds {
        regexp {from (.*)\}$} [first_line $scratch/tb_spread_comparator_$kind.sch] -> source
        set source
    }
} -result {{designs/spread_comparator.tcl and benches/spread/offset.ctl} {designs/spread_comparator.tcl and benches/spread/delay.ctl} {designs/spread_comparator.tcl and benches/spread/energy.ctl} {designs/spread_comparator.tcl and benches/spread/kickback.ctl} {designs/spread_comparator.tcl and benches/spread/mode.ctl}}

test spread-bench-2 {every bench has a title line, the block with S connected and no multiplier, Vs on S and its control script} -body {
    lmap kind $kinds {
        set text [netlist tb_spread_comparator_$kind]
        list $kind \
            [string match "\*\*\ sch_path:*" $text] \
            [regexp -line {^xdut CLK INP INN S OUTP OUTN VDD 0 spread_comparator$} $text] \
            [regexp -line {^Vs S 0 0$} $text] \
            [regexp {\.control.*\.endc} $text]
    }
} -result {{offset 1 1 1 1} {delay 1 1 1 1} {energy 1 1 1 1} {kickback 1 1 1 1} {mode 1 1 1 1}}

test spread-bench-3 {the inputs of each bench, with INN fed through Rref and Cref in kickback} -body {
    lmap kind $kinds {
        netlist tb_spread_comparator_$kind
        set elements [netlist::elements $scratch/tb_spread_comparator_$kind.spice]
        set inputs {}
        dict for {name element} $elements {
            if {$name in {Vinn Vinp Binp Vstart Vstep Vref Rref Cref Vs}} {
                lappend inputs [list $name {*}[dict get $element nodes] [lindex [dict get $element value] 0]]
            }
        }
        list $kind $inputs
    }
} -result {{offset {{Vinn INN 0 0.9} {Vstart RSTART 0 0.2} {Vstep RSTEP 0 0.05} {Binp INP 0 V} {Vs S 0 0}}} {delay {{Vinn INN 0 0.9} {Vinp INP 0 0.91} {Vs S 0 0}}} {energy {{Vinn INN 0 0.9} {Vinp INP 0 0.9} {Vs S 0 0}}} {kickback {{Vinp INP 0 0.91} {Vref REF 0 0.9} {Rref INN REF 1k} {Cref INN 0 1p} {Vs S 0 0}}} {mode {{Vinn INN 0 0.9} {Vinp INP 0 0.9} {Vs S 0 0}}}}

test spread-bench-4 {the control scripts of the spread benches exist and their lists pass} -body {
    lmap kind $kinds {
        set path [file join $thurl::root [thurl::benches::control spread $kind]]
        set channel [open $path]
        set text [read $channel]
        close $channel
        list $kind [string is integer -strict [thurl::benches::check_lists $path $text]]
    }
} -result {{offset 1} {delay 1} {energy 1} {kickback 1} {mode 1}}

test spread-bench-5 {a bench the topology does not have fails} -body {
    list [catch {thurl::benches::inputs spread resolution} message] $message \
        [catch {thurl::benches::control latch kickback} message] $message \
        [catch {thurl::benches::kinds bank} message] $message
} -result {1 {no bench 'resolution' for topology 'spread'} 1 {no bench 'kickback' for topology 'latch'} 1 {no benches for topology 'bank'}}

# DRAWN VIEWS
test spread-drawn-1 {no text or symbol overlaps another, and no wire runs through one} -body {
    lmap name [concat spread_comparator [lmap kind $kinds {string cat tb_spread_comparator_ $kind}]] {
        set dump [drawing::dump $scratch/$name.sch $scratch/xschemrc $scratch/$name.boxes]
        list $name [drawing::faults [drawing::read_dump $dump] [drawing::read_wires $scratch/$name.sch]]
    }
} -result {{spread_comparator {}} {tb_spread_comparator_offset {}} {tb_spread_comparator_delay {}} {tb_spread_comparator_energy {}} {tb_spread_comparator_kickback {}} {tb_spread_comparator_mode {}}}

test spread-drawn-2 {three latch nMOS and four units a side below them still draw apart, with every unit on its own nets} -setup {
    set directory [makeDirectory crowded]
    thurl::schematic::xschemrc $directory/xschemrc
} -body {
    set devices [with_units {M5 4 M6 4 M7 2 M8 2 Msw1 2 Msw2 2 Mn1 4 Mn2 4 Mn3 3 Mn4 3}]
    thurl::schematic::block $directory/crowded.sch spread [thurl::circuit::ports spread] \
        [thurl::circuit::units spread $devices] test
    set dump [drawing::dump $directory/crowded.sch $directory/xschemrc $directory/crowded.boxes]
    list [drawing::faults [drawing::read_dump $dump] [drawing::read_wires $directory/crowded.sch]] \
        [unit_differences [write_netlist $directory crowded] spread $devices]
} -result {{} {}}

test spread-generated-1 {every generated file names its generator on its first line} -body {
    set result {}
    foreach path [lsort [glob $scratch/*.sch $scratch/*.sym $scratch/xschemrc]] {
        if {![string match "*Written by thurl schematic*" [first_line $path]]} {
            lappend result [file tail $path]
        }
    }
    set result
} -result {}

# DRAWING TABLE
test spread-table-1 {a drawing that places a device the topology lacks fails} -body {
    draw_with devices [concat [dict get $thurl::schematic::spread_drawing devices] {M9 triode left 1 in M10}]
} -result {error: thurl schematic: the drawing places M9, which the topology does not have}

test spread-table-2 {a drawing that leaves out the switches fails} -body {
    set devices [dict get $thurl::schematic::spread_drawing devices]
    set index [lsearch $devices Msw1]
    draw_with devices [lreplace $devices $index $index+5]
} -result {error: thurl schematic: the drawing does not place Msw1, Msw2}

test spread-table-3 {the latch's drawing cannot draw the spread comparator} -body {
    draw_with devices [dict get $thurl::schematic::latch_drawing devices]
} -result {error: thurl schematic: the drawing does not place M5, M6, M7, M8, Msw1, Msw2}

test spread-table-4 {a drawing with no place for S fails} -body {
    draw_with nets [dict remove [dict get $thurl::schematic::spread_drawing nets] S]
} -result {error: thurl schematic: no drawing for net S}

test spread-table-5 {a unit of a group with no place in the netlist fails} -body {
    set units [lmap unit [thurl::circuit::units spread [dict get $design devices]] {
        if {[dict get $unit device] eq "Msw1"} {
            dict set unit group switch
        }
        set unit
    }]
    draw_with {} {} $units
} -result {error: thurl schematic: Msw1_1 is in group 'switch', which has no place in the netlist}

test spread-table-6 {four units of M5 fit on its side and a fifth lies outside the edge} -body {
    list [draw_with {} {} [thurl::circuit::units spread [with_units {M5 4 M6 4}]]] \
        [draw_with {} {} [thurl::circuit::units spread [with_units {M5 5 M6 5}]]]
} -result {drawn {error: thurl schematic: M5_5 at x = -1020 lies outside the edges of the drawing}}

test spread-table-7 {three units of the latch nMOS draw, and a fourth under the wire of Mr3 down to B fails} -body {
    list [draw_with {} {} [thurl::circuit::units spread [with_units {Mn3 3 Mn4 3}]]] \
        [draw_with {} {} [thurl::circuit::units spread [with_units {Mn3 4 Mn4 4}]]]
} -result {drawn {error: thurl schematic: nets B and A meet at -800 -190}}

test spread-table-8 {a trunk that runs on the level of another net's trunk fails} -body {
    draw_with {nets A} {trunks {{-245 {Mr1 Mp1 Mn3 Mp2 Mn4} left} {-230 {Mop1 Mon1} left} {250 {M6 M8} mid}}}
} -result {error: thurl schematic: nets A and Ap meet at -80 -245}

# MAKE TARGETS
proc dry_run {target} {
    exec make -C $thurl::root -n $target 2>@1
}

test spread-make-1 {the views of each block netlist its own benches, and only the latches are laid out} -body {
    lmap block {latch_10mv spread_comparator} {
        set text [dry_run views-$block]
        regexp -line {for bench in ([^;]*);} $text -> benches
        list $block $benches [regexp -line {thurl layout} $text]
    }
} -result {{latch_10mv {offset delay energy resolution} 1} {spread_comparator {offset delay energy kickback mode} 0}}

test spread-make-2 {the Makefile's bench lists are the benches that thurl schematic writes} -body {
    set result {}
    foreach block {latch_10mv latch_30mv spread_comparator} {
        regexp -line {for view in ([^;]*);} [dry_run svg-$block] -> views
        set topology [dict get [thurl::design $block] topology]
        set expected [concat $block [lmap kind [thurl::benches::kinds $topology] {string cat tb_${block}_ $kind}]]
        lappend result [list $block [expr {$views eq $expected}]]
    }
    set result
} -result {{latch_10mv 1} {latch_30mv 1} {spread_comparator 1}}

cleanupTests
