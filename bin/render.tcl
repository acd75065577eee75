# Run inside xschem: xschem -q -x --tcl {set render_output FILE} --script bin/render.tcl FILE.sch
# The view holds every instance and wire except the control script, which would dwarf the circuit.
source [file join [file dirname [file normalize [info script]]] boxes.tcl]

set xs {}
set ys {}
foreach box [instance_boxes] {
    lassign $box name type x1 y1 x2 y2
    if {$type ne "netlist_commands"} {
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
}
foreach wire [schematic_wires [xschem get schname]] {
    lassign $wire x1 y1 x2 y2
    lappend xs $x1 $x2
    lappend ys $y1 $y2
}

# 40 units of margin, drawn at 0.8 pixel a unit
set low_x [expr {[tcl::mathfunc::min {*}$xs] - 40}]
set low_y [expr {[tcl::mathfunc::min {*}$ys] - 40}]
set high_x [expr {[tcl::mathfunc::max {*}$xs] + 40}]
set high_y [expr {[tcl::mathfunc::max {*}$ys] + 40}]
xschem print svg $render_output [expr {round(0.8 * ($high_x - $low_x))}] [expr {round(0.8 * ($high_y - $low_y))}] \
    $low_x $low_y $high_x $high_y
