# Box of every instance, its texts included, as {name type x1 y1 x2 y2}; runs inside xschem
proc instance_boxes {} {
    set result {}
    for {set i 0} {$i < [xschem get instances]} {incr i} {
        set name [xschem getprop instance $i name]
        if {![regexp {Instance:\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} [xschem instance_bbox $name] -> x1 y1 x2 y2]} {
            error "xschem gives no box for instance $name"
        }
        lappend result [list $name [xschem getprop instance $i cell::type] $x1 $y1 $x2 $y2]
    }
    return $result
}

# Ends of every wire of a schematic file, as {x1 y1 x2 y2}
proc schematic_wires {path} {
    set channel [open $path]
    set wires {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^N (\S+) (\S+) (\S+) (\S+) } $line -> x1 y1 x2 y2]} {
            lappend wires [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $wires
}
