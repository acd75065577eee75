namespace eval thurl::schematic {

    # pin offsets of the symbols that we place, rotation 0
    variable pins {
        sky130_fd_pr/nfet_01v8.sym {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        sky130_fd_pr/pfet_01v8.sym {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        vsource.sym {p {0 -30} m {0 30}}
        bsource.sym {p {0 -30} m {0 30}}
        capa.sym {p {0 -30} m {0 30}}
    }
}

# A property value in braces, as xschem reads it
proc thurl::schematic::quote {text} {
    string map [list \\ \\\\ \" \\\\\" \{ \\\{ \} \\\}] $text
}

proc thurl::schematic::place {symbol x y properties} {
    return "C {$symbol} $x $y 0 0 {$properties}"
}

proc thurl::schematic::label {x y net} {
    variable serial
    incr serial
    place lab_pin.sym $x $y "name=l$serial sig_type=std_logic lab=$net"
}

# An element and a label on each of its pins
proc thurl::schematic::element {x y symbol properties connections} {
    variable pins
    set lines [list [place $symbol $x $y $properties]]
    dict for {pin net} $connections {
        lassign [dict get $pins $symbol $pin] dx dy
        lappend lines [label [expr {$x + $dx}] [expr {$y + $dy}] $net]
    }
    return $lines
}

proc thurl::schematic::transistor {x y unit} {
    dict with unit {}
    set properties "name=$name\nL=$l\nW=$w\nnf=1\nmult=1\nmodel=$type\nspiceprefix=X"
    element $x $y sky130_fd_pr/$type.sym $properties [list D $d G $g S $s B $b]
}

proc thurl::schematic::write_file {path source lines {kind {}}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "v {xschem version=3.4.5 file_version=1.2 * Written by thurl schematic from $source}"
    puts $channel "G {}\nK {$kind}\nV {}\nS {}\nE {}"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

# BLOCK SCHEMATIC
proc thurl::schematic::block {path ports units source} {
    variable serial 0
    set lines {}
    set row 0
    foreach port $ports {
        set kind [expr {[string match OUT* $port] ? "opin" : ($port in {VDD VSS} ? "iopin" : "ipin")}]
        incr row
        lappend lines [place $kind.sym -200 [expr {$row * 40}] "name=p$row lab=$port"]
    }
    # one band a group, pMOS on top, units of a device stacked
    set band 0
    foreach group {pmos nmos pair} {
        set column 0
        set previous {}
        foreach unit $units {
            if {[dict get $unit group] ne $group} {
                continue
            }
            set device [dict get $unit device]
            if {$device ne $previous} {
                incr column
                set row 0
                set previous $device
            }
            lappend lines {*}[transistor [expr {$column * 160}] [expr {$band * 360 + $row * 120}] $unit]
            incr row
        }
        incr band
    }
    write_file $path $source $lines
}

# SYMBOL
proc thurl::schematic::sides {ports} {
    list [lsearch -all -inline -not -regexp $ports {^(OUT.*|VDD|VSS)$}] \
        [lsearch -all -inline -regexp $ports {^OUT}]
}

proc thurl::schematic::symbol_height {ports} {
    lassign [sides $ports] inputs outputs
    expr {40 * max([llength $inputs], [llength $outputs]) + 40}
}

# Pin positions of a block symbol: inputs left, outputs right, supplies top and bottom
proc thurl::schematic::symbol_pins {ports} {
    lassign [sides $ports] inputs outputs
    set height [symbol_height $ports]
    set result {}
    foreach port $ports {
        if {$port eq "VDD"} {
            dict set result $port [list 0 -40]
        } elseif {$port eq "VSS"} {
            dict set result $port [list 0 $height]
        } elseif {$port in $outputs} {
            dict set result $port [list 80 [expr {40 * [lsearch $outputs $port] + 20}]]
        } else {
            dict set result $port [list -80 [expr {40 * [lsearch $inputs $port] + 20}]]
        }
    }
    return $result
}

proc thurl::schematic::symbol {path ports source} {
    set height [symbol_height $ports]
    set bottom [expr {$height - 20}]
    set lines [list "L 4 -60 -20 60 -20 {}" "L 4 60 -20 60 $bottom {}" \
        "L 4 60 $bottom -60 $bottom {}" "L 4 -60 $bottom -60 -20 {}"]
    set pinlines {}
    dict for {port position} [symbol_pins $ports] {
        lassign $position x y
        switch -- $x {
            0 {
                set direction inout
                lappend lines "L 4 0 $y 0 [expr {$y < 0 ? -20 : $height - 20}] {}"
            }
            80 {
                set direction out
                lappend lines "L 4 60 $y 80 $y {}"
            }
            default {
                set direction in
                lappend lines "L 4 -80 $y -60 $y {}"
            }
        }
        lappend pinlines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
        lappend lines "T {$port} [expr {$x == 80 ? 55 : ($x == -80 ? -55 : 5)}] [expr {$y - 8}] 0 [expr {$x == 80 ? 1 : 0}] 0.2 0.2 {}"
    }
    lappend lines "T {@symname} -50 [expr {$height - 15}] 0 0 0.2 0.2 {}" "T {@name} 65 -30 0 0 0.2 0.2 {}"
    write_file $path $source [concat $pinlines $lines] \
        "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\""
}

# TESTBENCH
# elements: a list of {symbol properties connections}; the block is placed first
proc thurl::schematic::testbench {path block ports elements control source} {
    variable serial 0
    variable pins
    dict set pins $block.sym [symbol_pins $ports]
    set connections {}
    foreach port $ports {
        dict set connections $port [expr {$port eq "VSS" ? 0 : $port}]
    }
    set lines [element 0 0 $block.sym "name=xdut" $connections]
    set column 0
    foreach item $elements {
        lassign $item symbol properties connections
        incr column
        set x [expr {300 + 160 * ($column % 8)}]
        set y [expr {-200 + 200 * ($column / 8)}]
        lappend lines {*}[element $x $y $symbol $properties $connections]
    }
    lappend lines [place code_shown.sym -400 300 \
        "name=control only_toplevel=false value=\"[quote $control]\""]
    write_file $path $source $lines
}

# The kit's settings, and this folder for the block symbols
proc thurl::schematic::xschemrc {path} {
    set channel [open $path w]
    puts $channel "# Written by thurl schematic"
    puts $channel {source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc}
    puts $channel {append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]}
    close $channel
}
