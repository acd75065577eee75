namespace eval drawing {
    variable boxes [file join [file dirname [file dirname [file normalize [info script]]]] bin boxes.tcl]
}
source $drawing::boxes

# Asks xschem for the box of every instance, texts included, and for its pin positions
proc drawing::dump {schematic rcfile output} {
    global env
    variable boxes
    if {![file readable $schematic]} {
        error "drawing: $schematic is missing"
    }
    set script [file rootname $output].tcl
    set channel [open $script w]
    puts $channel [string map [list @BOXES@ [list $boxes] @OUTPUT@ [list $output]] {
        source @BOXES@
        set out [open @OUTPUT@ w]
        foreach box [instance_boxes] {
            lassign $box name type x1 y1 x2 y2
            puts $out "instance $name $x1 $y1 $x2 $y2"
            foreach pin [xschem instance_pins $name] {
                puts $out "pin $name [lrange [xschem instance_pin_coord $name name $pin] 1 2]"
            }
        }
        puts $out end
        close $out
    }]
    close $channel
    file delete $output
    set home [file join [file dirname $output] home]
    file mkdir [file join $home .xschem]
    set saved $env(HOME)
    set env(HOME) $home
    try {
        exec xschem -q -x --rcfile $rcfile --script $script $schematic 2>@1
    } finally {
        set env(HOME) $saved
    }
    return $output
}

# instance name -> {box {x1 y1 x2 y2} pins {{x y} ...}}
proc drawing::read_dump {path} {
    if {![file readable $path]} {
        error "drawing: no instance list at $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    if {[lindex $lines end] ne "end"} {
        error "drawing: $path ends before its last line"
    }
    set number {-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?}
    set result {}
    foreach line [lrange $lines 0 end-1] {
        if {[regexp "^instance (\\S+) ($number) ($number) ($number) ($number)\$" $line -> name x1 y1 x2 y2]} {
            dict set result $name box [list $x1 $y1 $x2 $y2]
            dict set result $name pins {}
        } elseif {[regexp "^pin (\\S+) ($number) ($number)\$" $line -> name x y] && [dict exists $result $name]} {
            dict with result $name {
                lappend pins [list $x $y]
            }
        } else {
            error "drawing: $path has a line that is not an instance or a pin: '$line'"
        }
    }
    if {[dict size $result] == 0} {
        error "drawing: $path lists no instance"
    }
    return $result
}

proc drawing::read_wires {schematic} {
    schematic_wires $schematic
}

# Open boxes meet when they share area; touching edges do not count
proc drawing::meet {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

# A wire meets the open box when it runs inside it for any length
proc drawing::span_meets {low high box_low box_high} {
    if {$low == $high} {
        return [expr {$low > $box_low && $low < $box_high}]
    }
    expr {$low < $box_high && $high > $box_low}
}

proc drawing::crosses {wire box} {
    lassign $wire x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    expr {[span_meets [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $bx1 $bx2]
        && [span_meets [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $by1 $by2]}
}

# Instances whose boxes share area, and wires through an instance that holds none of its pins
proc drawing::faults {instances wires} {
    set result {}
    set names [dict keys $instances]
    for {set i 0} {$i < [llength $names]} {incr i} {
        set a [lindex $names $i]
        for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
            set b [lindex $names $j]
            if {[meet [dict get $instances $a box] [dict get $instances $b box]]} {
                lappend result "$a overlaps $b"
            }
        }
    }
    foreach wire $wires {
        lassign $wire x1 y1 x2 y2
        dict for {name instance} $instances {
            if {![crosses $wire [dict get $instance box]]} {
                continue
            }
            set attached 0
            foreach pin [dict get $instance pins] {
                lassign $pin x y
                if {$x >= min($x1, $x2) && $x <= max($x1, $x2) && $y >= min($y1, $y2) && $y <= max($y1, $y2)} {
                    set attached 1
                }
            }
            if {$attached} {
                continue
            }
            lappend result "wire $wire crosses $name"
        }
    }
    return $result
}
