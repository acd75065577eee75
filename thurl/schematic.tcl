namespace eval thurl::schematic {

    # pin offsets and the way each pin leaves its symbol, at rotation 0 and no flip
    variable pins {
        sky130_fd_pr/nfet3_01v8.sym {D {20 -30 up} G {-20 0 left} S {20 30 down}}
        sky130_fd_pr/pfet3_01v8.sym {D {20 30 down} G {-20 0 left} S {20 -30 up}}
        vsource.sym {p {0 -30 up} m {0 30 down}}
        bsource.sym {p {0 -30 up} m {0 30 down}}
        capa.sym {p {0 -30 up} m {0 30 down}}
        res.sym {P {0 -30 up} M {0 30 down}}
    }
    variable escape 20  ;# run out of a sideways pin before the wire turns
    variable reach 40   ;# wire from a trunk end or a free port to its label

    # Netlist order of the unit groups. The branch of the spread comparator comes last, so that its
    # netlist begins with the latch's own units in the latch's own order.
    variable groups {pmos nmos pair branch}

    # BLOCK DRAWINGS
    # A slot is a drain-source line at x = +-(first + k pitch). Units of a device take the next slots
    # outward, and a later device in the same row and side moves out to make room. A gate faces the
    # centre line (in) or the edge (out), and the mirror partner is drawn as the reflection.
    # A trunk {y devices label} is a horizontal wire at y that collects the net's pins on the listed
    # devices (* for the rest), labelled at its left or right end, on the wire (mid) or not at all (-).
    # A net on two trunks needs a label on each. A port either ends the trunk at the edge or stands
    # at the edge at its own y with a label, and a net of labels has one at every pin.
    variable latch_drawing {
        first 140
        pitch 220
        edges {-780 1160}
        rows {pmos -300 latch -160 pair 0 tail 160}
        devices {
            Mp1   pmos  left   0 in  Mp2
            Mr1   pmos  left   1 out Mr2
            Mr3   pmos  left   2 out Mr4
            Mn3   latch left   0 in  Mn4
            Mn1   pair  left   0 out Mn2
            Mtail tail  centre 0 out -
            Mop1  pmos  right  3 in  -
            Mon1  latch right  3 in  -
            Mop2  pair  right  4 in  -
            Mon2  tail  right  4 in  -
        }
        nets {
            VDD  {trunks {{-380 * -}} port left}
            VSS  {trunks {{240 * -}} port left}
            CLK  {labels 1 port {left -120}}
            INP  {trunks {{80 * -}} port left}
            INN  {trunks {{80 * right}} port {left 140}}
            A    {trunks {{-215 {Mr1 Mp1 Mn3 Mp2 Mn4} left} {-230 {Mop1 Mon1} left}}}
            Ap   {trunks {{-245 {Mr2 Mp2 Mn4 Mp1 Mn3} right} {80 {Mop2 Mon2} left}}}
            B    {trunks {{-60 * mid}}}
            Bp   {trunks {{-60 * mid}}}
            tail {trunks {{45 * mid}}}
            OUTP {trunks {{-230 * -}} port right}
            OUTN {trunks {{80 * -}} port right}
        }
    }

    # The branch of M5 to M8 and the switches hangs below the input pair, M5/M6 in one row and the
    # parallel M7/M8 and switches in the next, so the tail runs on two trunks, one under the pair and
    # one over the tail device. Mr3/Mr4 and the output stage stand one slot further out than in the
    # latch, so that the wires of Mr3/Mr4 down to B/B' and of the output stage to VSS pass no unit
    # while a row holds up to three units a side, and up to four in the rows below the latch.
    variable spread_drawing {
        first 140
        pitch 220
        edges {-1000 1380}
        rows {pmos -300 latch -160 pair 0 triode 160 series 320 tail 480}
        devices {
            Mp1   pmos   left   0 in  Mp2
            Mr1   pmos   left   1 out Mr2
            Mr3   pmos   left   3 out Mr4
            Mn3   latch  left   0 in  Mn4
            Mn1   pair   left   0 out Mn2
            M5    triode left   0 in  M6
            M7    series left   0 in  M8
            Msw1  series left   1 out Msw2
            Mtail tail   centre 0 out -
            Mop1  pmos   right  4 in  -
            Mon1  latch  right  4 in  -
            Mop2  pair   right  5 in  -
            Mon2  triode right  5 in  -
        }
        nets {
            VDD  {trunks {{-380 * -}} port left}
            VSS  {trunks {{560 * -}} port left}
            CLK  {labels 1 port {left -120}}
            INP  {trunks {{80 * -}} port left}
            INN  {trunks {{80 * right}} port {left 140}}
            S    {labels 1 port {left 320}}
            A    {trunks {{-215 {Mr1 Mp1 Mn3 Mp2 Mn4} left} {-230 {Mop1 Mon1} left} {250 {M6 M8} mid}}}
            Ap   {trunks {{-245 {Mr2 Mp2 Mn4 Mp1 Mn3} right} {80 {Mop2 Mon2} left} {250 {M5 M7} mid}}}
            B    {trunks {{-60 {Mr3 Mn1 Mn3} mid} {110 {M5} left}}}
            Bp   {trunks {{-60 {Mr4 Mn2 Mn4} mid} {110 {M6} right}}}
            C    {trunks {{230 * mid}}}
            Cp   {trunks {{230 * mid}}}
            tail {trunks {{45 {Mn1 Mn2} mid} {380 * mid}}}
            OUTP {trunks {{-230 * -}} port right}
            OUTN {trunks {{80 * -}} port right}
        }
    }

    # BENCH DRAWING
    # The block sits at the origin. An element is placed at x y, flipped when the third value is 1,
    # and may name pins that run further out before they turn. Nets whose pins are all absent from a
    # bench are skipped.
    variable bench_drawing {
        elements {
            xdut   {0 0 0 {INP 60 CLK 70 S 10}}
            Vdd    {200 -110 0}
            Vdrv   {-780 -110 1}
            Vck    {-780 50 1}
            MD1    {-580 100 0}
            MD2    {-580 -60 0}
            MD3    {-320 100 0}
            MD4    {-320 -60 0}
            Vclk   {-200 170 0}
            Cp     {240 50 0}
            Cn     {200 150 0}
            Vinn   {40 270 0}
            Vinp   {-300 310 1}
            Binp   {-300 310 1}
            Vfine  {-300 310 1}
            Vcoarse {-640 310 0}
            Vstart {-860 310 0}
            Vstep  {-640 310 0}
            Vs     {-40 290 0}
            Cref   {40 270 0}
            Rref   {140 270 0}
            Vref   {300 330 0}
        }
        nets {
            VDD    {trunks {{-140 * mid}}}
            VDRV   {trunks {{-140 * mid}}}
            CK0    {trunks {{20 * mid}}}
            CK1    {trunks {{20 * mid}}}
            CK2    {trunks {{0 * mid}}}
            CLK    {trunks {{230 * mid}}}
            OUTP   {trunks {{20 * mid}}}
            OUTN   {trunks {{120 * mid}}}
            INN    {trunks {{240 * mid}}}
            INP    {trunks {{280 * mid}}}
            RSTART {trunks {{260 * right}}}
            RSTEP  {trunks {{260 * right}}}
            INPC   {trunks {{370 Vfine right} {260 Vcoarse right}}}
            S      {trunks {{260 * mid}}}
            REF    {trunks {{300 * mid}}}
            0      {ground 1}
        }
        code {-940 460}
    }
}

# A property value in braces, as xschem reads it
proc thurl::schematic::quote {text} {
    string map [list \\ \\\\ \" \\\\\" \{ \\\{ \} \\\}] $text
}

proc thurl::schematic::place {symbol x y flip properties} {
    return "C {$symbol} $x $y 0 $flip {$properties}"
}

proc thurl::schematic::label {x y flip net {symbol lab_pin.sym}} {
    variable serial
    incr serial
    place $symbol $x $y $flip "name=l$serial sig_type=std_logic lab=$net"
}

proc thurl::schematic::wire {x1 y1 x2 y2} {
    if {$x1 == $x2 && $y1 == $y2} {
        return {}
    }
    list "N $x1 $y1 $x2 $y2 {}"
}

proc thurl::schematic::fail {message} {
    error "thurl schematic: $message" {} [list THURL SCHEMATIC]
}

proc thurl::schematic::symbol_of {type} {
    return sky130_fd_pr/[string map {fet_ fet3_} $type].sym
}

# PIN GEOMETRY
# pin: a dict of net, x, y and the way out (up, down, left, right)
proc thurl::schematic::pin_list {symbol x y flip connections {escapes {}}} {
    variable pins
    variable escape
    set result {}
    dict for {pin net} $connections {
        if {![dict exists $pins $symbol $pin]} {
            fail "symbol $symbol has no pin '$pin'"
        }
        lassign [dict get $pins $symbol $pin] dx dy way
        if {$flip} {
            set dx [expr {-$dx}]
            set way [string map {left right right left} $way]
        }
        set run $escape
        if {[dict exists $escapes $pin]} {
            set run [dict get $escapes $pin]
        }
        lappend result [dict create net $net x [expr {$x + $dx}] y [expr {$y + $dy}] way $way run $run]
    }
    return $result
}

# Wires from a pin to a trunk at level, and the x where they meet it
proc thurl::schematic::stub {pin level owner} {
    dict with pin {}
    switch -- $way {
        up - down {
            if {($way eq "up" && $level > $y) || ($way eq "down" && $level < $y)} {
                fail "the trunk of $net at y = $level runs through $owner"
            }
            return [list [wire $x $y $x $level] $x]
        }
        left - right {
            set out [expr {$way eq "left" ? $x - $run : $x + $run}]
            return [list [concat [wire $x $y $out $y] [wire $out $y $out $level]] $out]
        }
    }
}

# The end of a short wire out of a pin, for a label or a ground
proc thurl::schematic::tip {pin} {
    variable escape
    dict with pin {}
    switch -- $way {
        left {list [expr {$x - $escape}] $y}
        right {list [expr {$x + $escape}] $y}
        up {list $x [expr {$y - $escape}]}
        down {list $x [expr {$y + $escape}]}
    }
}

proc thurl::schematic::port_kind {port} {
    expr {[string match OUT* $port] ? "opin" : ($port in {VDD VSS} ? "iopin" : "ipin")}
}

# Pin symbols draw away from the drawing: ipin natively to the left, opin and iopin to the right
proc thurl::schematic::port_pin {port x y side} {
    set kind [port_kind $port]
    set flip [expr {($kind eq "ipin") == ($side eq "right")}]
    place $kind.sym $x $y $flip "name=p_$port lab=$port"
}

# A wire label prints to the left of its pin, so the pin goes right of the middle of the widest gap
# between the points on a trunk, by half the name at about 9 units a character
proc thurl::schematic::widest_gap {points net} {
    set points [lsort -real -unique $points]
    set a [lindex $points 0]
    set b $a
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        if {$right - $left > $b - $a} {
            set a $left
            set b $right
        }
    }
    expr {min($b, round(($a + $b) / 20.0 + 0.45 * [string length $net]) * 10)}
}

# NET DRAWING
# pins: every pin in the drawing, each with its owner; returns {wires labels ports}
proc thurl::schematic::draw_net {net style pins edges} {
    variable reach
    lassign $edges left right
    set wires {}
    set labels {}
    set port {}

    set mine {}
    foreach {owner pin} $pins {
        if {[dict get $pin net] eq $net} {
            lappend mine $owner $pin
        }
    }
    if {[llength $mine] == 0} {
        fail "net $net has a drawing but no pin"
    }

    if {[dict exists $style ground]} {
        foreach {owner pin} $mine {
            if {[dict get $pin way] ne "down"} {
                fail "the ground pin of $owner does not face down"
            }
            lassign [tip $pin] x y
            lappend wires {*}[wire [dict get $pin x] [dict get $pin y] $x $y]
            lappend labels [label $x $y 0 $net gnd.sym]
        }
        return [list $wires $labels $port]
    }

    if {[dict exists $style labels]} {
        foreach {owner pin} $mine {
            set way [dict get $pin way]
            if {$way ni {left right}} {
                fail "the label of $net on $owner needs a sideways pin"
            }
            lassign [tip $pin] x y
            lappend wires {*}[wire [dict get $pin x] [dict get $pin y] $x $y]
            lappend labels [label $x $y [expr {$way eq "right"}] $net]
        }
    } else {
        set trunks [dict get $style trunks]
        set claimed {}
        set ends {}
        foreach trunk $trunks {
            lassign $trunk y devices name
            set points {}
            foreach {owner pin} $mine {
                set device [lindex [split $owner _] 0]
                if {[dict exists $claimed $owner,[dict get $pin x],[dict get $pin y]]} {
                    continue
                }
                if {$devices ne "*" && $device ni $devices} {
                    continue
                }
                dict set claimed $owner,[dict get $pin x],[dict get $pin y] 1
                lassign [stub $pin $y $owner] lines x
                lappend wires {*}$lines
                lappend points $x
            }
            if {[llength $points] == 0} {
                fail "trunk $y of $net collects no pin"
            }
            set low [tcl::mathfunc::min {*}$points]
            set high [tcl::mathfunc::max {*}$points]
            switch -- $name {
                left {
                    set low [expr {$low - $reach}]
                    lappend labels [label $low $y 0 $net]
                }
                right {
                    set high [expr {$high + $reach}]
                    lappend labels [label $high $y 1 $net]
                }
                mid {
                    lappend labels [label [widest_gap $points $net] $y 0 $net lab_wire.sym]
                }
                - {}
                default {
                    fail "trunk $y of $net has label '$name', not left, right, mid or -"
                }
            }
            lappend ends [list $y $low $high]
            lappend wires {*}[wire $low $y $high $y]
        }
        if {[dict size $claimed] != [llength $mine] / 2} {
            fail "net $net has pins on no trunk"
        }
        if {[llength $trunks] > 1 && [llength $labels] < [llength $trunks]} {
            fail "net $net has [llength $trunks] trunks and not a label on each"
        }
    }

    # a port on the trunk runs to the edge, a free port stands at the edge with a label
    if {[dict exists $style port]} {
        lassign [dict get $style port] side y
        set edge [expr {$side eq "left" ? $left : $right}]
        if {$y eq ""} {
            if {[dict exists $style labels] || [llength $ends] != 1} {
                fail "port $net needs one trunk or a place of its own"
            }
            lassign [lindex $ends 0] y low high
            if {$side eq "left"} {
                lappend wires {*}[wire $edge $y $low $y]
            } else {
                lappend wires {*}[wire $high $y $edge $y]
            }
        } else {
            set inner [expr {$side eq "left" ? $edge + $reach : $edge - $reach}]
            lappend wires {*}[wire $edge $y $inner $y]
            lappend labels [label $inner $y [expr {$side eq "left"}] $net]
        }
        set port [port_pin $net $edge $y $side]
    }
    return [list $wires $labels $port]
}

# Draws every net of a drawing; returns {wires labels ports}, ports keyed by net
proc thurl::schematic::draw_nets {nets pins edges} {
    set used {}
    foreach {owner pin} $pins {
        dict set used [dict get $pin net] 1
    }
    set wires {}
    set segments {}
    set labels {}
    set ports {}
    dict for {net style} $nets {
        if {![dict exists $used $net]} {
            continue
        }
        lassign [draw_net $net $style $pins $edges] more named port
        lappend wires {*}$more
        foreach line $more {
            lappend segments [list $net {*}[lrange $line 1 4]]
        }
        lappend labels {*}$named
        if {$port ne ""} {
            dict set ports $net $port
        }
        dict unset used $net
    }
    if {[dict size $used] > 0} {
        fail "no drawing for net [join [dict keys $used] {, }]"
    }
    joins $segments $pins
    return [list $wires $labels $ports]
}

# xschem joins a wire to every wire end and pin that lies on it, so one of another net is a short
proc thurl::schematic::joins {segments pins} {
    set points {}
    foreach segment $segments {
        lassign $segment net x1 y1 x2 y2
        lappend points [list $net $x1 $y1] [list $net $x2 $y2]
    }
    foreach {owner pin} $pins {
        lappend points [list [dict get $pin net] [dict get $pin x] [dict get $pin y]]
    }
    foreach segment $segments {
        lassign $segment net x1 y1 x2 y2
        foreach point $points {
            lassign $point other x y
            if {$other ne $net && $x >= min($x1, $x2) && $x <= max($x1, $x2)
                    && $y >= min($y1, $y2) && $y <= max($y1, $y2)} {
                fail "nets $net and $other meet at $x $y"
            }
        }
    }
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
# Places every unit by the drawing of its topology: x of its drain-source line, and flip
proc thurl::schematic::placement {drawing units} {
    set rows [dict get $drawing rows]
    set first [dict get $drawing first]
    set pitch [dict get $drawing pitch]
    lassign [dict get $drawing edges] left right

    # the partner takes the other side and the reflected gate
    set entries {}
    foreach {device row side slot gate partner} [dict get $drawing devices] {
        lappend entries [list $device $row $side $slot $gate]
        if {$partner ne "-"} {
            if {$side eq "centre"} {
                fail "$device stands on the centre line and cannot have a partner"
            }
            lappend entries [list $partner $row [expr {$side eq "left" ? "right" : "left"}] $slot $gate]
        }
    }

    set count {}
    foreach unit $units {
        dict incr count [dict get $unit device]
    }
    set result {}
    set taken {}
    foreach entry [lsort -integer -index 3 $entries] {
        lassign $entry device row side slot gate
        if {![dict exists $count $device]} {
            fail "the drawing places $device, which the topology does not have"
        }
        if {![dict exists $rows $row]} {
            fail "$device is in row '$row', which the drawing does not have"
        }
        if {[dict exists $taken $row,$side]} {
            set slot [expr {max($slot, [dict get $taken $row,$side])}]
        }
        set sign [expr {$side eq "left" ? -1 : 1}]
        for {set k 1} {$k <= [dict get $count $device]} {incr k} {
            if {$side eq "centre"} {
                if {$k > 1} {
                    fail "$device stands on the centre line and has more than one unit"
                }
                set x 0
                set flip 0
            } else {
                set x [expr {$sign * ($first + $pitch * $slot)}]
                set flip [expr {($side eq "left") == ($gate eq "in")}]
                if {$x <= $left || $x >= $right} {
                    fail "${device}_$k at x = $x lies outside the edges of the drawing"
                }
            }
            dict set result ${device}_$k [list $x [dict get $rows $row] $flip]
            incr slot
        }
        dict set taken $row,$side $slot
        dict unset count $device
    }
    if {[dict size $count] > 0} {
        fail "the drawing does not place [join [dict keys $count] {, }]"
    }
    return $result
}

proc thurl::schematic::transistor {unit x y flip} {
    dict with unit {}
    set properties "name=$name\nL=$l\nW=$w\nbody=$b\nnf=1\nmult=1\nmodel=$type\nspiceprefix=X"
    place [symbol_of $type] [expr {$flip ? $x + 20 : $x - 20}] $y $flip $properties
}

proc thurl::schematic::block {path topology ports units source} {
    variable serial 0
    variable groups
    set variable ${topology}_drawing
    variable $variable
    if {![info exists $variable]} {
        fail "no drawing for topology '$topology'"
    }
    set drawing [set $variable]
    set placed [placement $drawing $units]

    set devices {}
    set pins {}
    foreach unit $units {
        lassign [dict get $placed [dict get $unit name]] x y flip
        set line [transistor $unit $x $y $flip]
        set symbol [symbol_of [dict get $unit type]]
        set origin [lindex $line 2]
        foreach pin [pin_list $symbol $origin $y $flip \
                [list D [dict get $unit d] G [dict get $unit g] S [dict get $unit s]]] {
            lappend pins [dict get $unit name] $pin
        }
        set group [dict get $unit group]
        if {$group ni $groups} {
            fail "[dict get $unit name] is in group '$group', which has no place in the netlist"
        }
        dict lappend devices $group $line
    }
    lassign [draw_nets [dict get $drawing nets] $pins [dict get $drawing edges]] wires labels placed_ports

    # the ports come first, in order, and then the units group by group
    set lines {}
    foreach port $ports {
        if {![dict exists $placed_ports $port]} {
            fail "port $port has no pin in the drawing"
        }
        lappend lines [dict get $placed_ports $port]
    }
    foreach group $groups {
        if {[dict exists $devices $group]} {
            lappend lines {*}[dict get $devices $group]
        }
    }
    write_file $path $source [concat $lines $wires $labels]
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
            dict set result $port [list 0 -40 up]
        } elseif {$port eq "VSS"} {
            dict set result $port [list 0 $height down]
        } elseif {$port in $outputs} {
            dict set result $port [list 80 [expr {40 * [lsearch $outputs $port] + 20}] right]
        } else {
            dict set result $port [list -80 [expr {40 * [lsearch $inputs $port] + 20}] left]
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
    lappend lines "T {@symname} -50 [expr {$height - 40}] 0 0 0.2 0.2 {}" "T {@name} 65 -30 0 0 0.2 0.2 {}"
    write_file $path $source [concat $pinlines $lines] \
        "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\""
}

# TESTBENCH
# elements: a list of {name symbol properties connections}, drawn after the block
proc thurl::schematic::testbench {path block ports elements control source} {
    variable serial 0
    variable pins
    variable bench_drawing
    dict set pins $block.sym [symbol_pins $ports]
    set places [dict get $bench_drawing elements]

    set connections {}
    foreach port $ports {
        dict set connections $port [expr {$port eq "VSS" ? 0 : $port}]
    }
    set items [linsert $elements 0 [list xdut $block.sym "name=xdut" $connections]]

    set lines {}
    set all {}
    set low 0
    set high 0
    foreach item $items {
        lassign $item name symbol properties connections
        if {![dict exists $places $name]} {
            fail "the bench drawing does not place $name"
        }
        lassign [dict get $places $name] x y flip escapes
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
        lappend lines [place $symbol $x $y $flip $properties]
        foreach pin [pin_list $symbol $x $y $flip $connections $escapes] {
            lappend all $name $pin
        }
    }
    lassign [draw_nets [dict get $bench_drawing nets] $all [list $low $high]] wires labels -

    lassign [dict get $bench_drawing code] x y
    lappend labels [place code_shown.sym $x $y 0 \
        "name=control only_toplevel=false value=\"[quote $control]\""]
    write_file $path $source [concat $lines $wires $labels]
}

# The kit's settings, and this folder for the block symbols
proc thurl::schematic::xschemrc {path} {
    set channel [open $path w]
    puts $channel "# Written by thurl schematic"
    puts $channel {source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc}
    puts $channel {append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]}
    close $channel
}
