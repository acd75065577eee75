namespace eval thurl::layout {
    # RULES (um)
    variable track_width 0.30
    variable track_pitch 0.46
    variable stub_width 0.26
    variable stub_end 0.16          ;# via1 half plus m1 end overlap
    variable edge_gap 0.30
    variable conflict_gap 0.40      ;# stub centres closer than this collide
    variable spine_width 0.34
    variable spine_pitch 0.70
    variable spine_min_length 0.80  ;# met3 minimum area
    variable via1_size 0.26
    variable via2_size 0.28
    variable via2_overhang 0.19
    variable device_gap 0.30
    variable ring_width 0.41
    variable ring_gap 0.30
    variable contact_size 0.17
    variable tap_size 0.41
    variable well_margin 0.18

    variable mirror {A Ap Ap A B Bp Bp B OUTP OUTN OUTN OUTP INP INN INN INP}
    variable unit_keys {name device index type w l d g s b group}
    variable probes {}
}

# GEOMETRY HELPERS

proc thurl::layout::on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc thurl::layout::paint_rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc thurl::layout::paint_centered {layer x y width height} {
    paint_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc thurl::layout::measure {layers x1 y1 x2 y2} {
    set result {}
    foreach layer $layers {
        box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
        select clear
        select area $layer
        if {[llength [lindex [what -list] 0]] == 0} {
            continue
        }
        set found [lmap v [select bbox] {magic::i2u $v}]
        if {$result eq ""} {
            set result $found
        } else {
            set result [union $result $found]
        }
    }
    select clear
    return $result
}

proc thurl::layout::union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
        [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc thurl::layout::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc thurl::layout::mirror_net {net} {
    variable mirror
    if {[dict exists $mirror $net]} {
        return [dict get $mirror $net]
    }
    return $net
}

# UNITS FILE

proc thurl::layout::read_units {path} {
    variable unit_keys
    if {![file readable $path]} {
        error "units file '$path' cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set sandbox [interp create -safe]
    set failed [catch {$sandbox eval $text} message]
    if {!$failed} {
        foreach name {block topology ports units} {
            if {![$sandbox eval [list info exists $name]]} {
                set failed 1
                set message "'$name' is not set"
                break
            }
            set design($name) [$sandbox eval [list set $name]]
        }
    }
    interp delete $sandbox
    if {$failed} {
        error "units file '$path' is garbled: $message"
    }

    foreach port {VDD VSS} {
        if {$port ni $design(ports)} {
            error "units file '$path': ports lack $port"
        }
    }
    if {[catch {llength $design(units)}] || [llength $design(units)] == 0} {
        error "units file '$path': no units"
    }
    foreach unit $design(units) {
        if {[catch {dict size $unit}]} {
            error "units file '$path': unit '$unit' is not a dict"
        }
        foreach key $unit_keys {
            if {![dict exists $unit $key]} {
                error "units file '$path': unit {$unit} lacks '$key'"
            }
        }
        set name [dict get $unit name]
        set type [dict get $unit type]
        set group [dict get $unit group]
        foreach key {w l} {
            set value [dict get $unit $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "units file '$path': unit '$name' has $key '$value'"
            }
        }
        switch -- $type {
            nfet_01v8 {set body VSS; set groups {pair nmos}}
            pfet_01v8 {set body VDD; set groups {pmos}}
            default {error "units file '$path': unit '$name' has unknown type '$type'"}
        }
        if {$group ni {pair nmos pmos}} {
            error "units file '$path': unit '$name' has unknown group '$group'"
        }
        if {$group ni $groups} {
            error "units file '$path': unit '$name' is a $type in group '$group'"
        }
        if {[dict get $unit b] ne $body} {
            error "units file '$path': unit '$name' has body '[dict get $unit b]', not $body"
        }
    }
    return [array get design]
}

# DEVICE PROBES

proc thurl::layout::draw_device {type w l side} {
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] [dict create \
        w $w l $l nf 1 m 1 guard 0 \
        topc [expr {$side eq "up"}] botc [expr {$side eq "down"}] \
        viasrc 100 viadrn 100 viagate 100]]
    sky130::sky130_fd_pr__${type}_draw $parameters
}

# The kit's generators draw at the origin, so each size gets its own cell, measured there.
# Every rectangle returned is relative to the gate centre.
proc thurl::layout::probe {type w l side} {
    variable probes
    variable prefix
    variable top
    set key [list $type $w $l $side]
    if {[dict exists $probes $key]} {
        return [dict get $probes $key]
    }

    set cell [string map {. p} ${prefix}_${type}_w${w}_l${l}_$side]
    load $cell
    cellname filepath $cell $::env(THURL_LAYOUT_DIR)
    box values 0 0 0 0
    draw_device $type $w $l $side
    set big 50.0
    set gate_type [string range $type 0 3]
    set diffusion [expr {$gate_type eq "nfet" ? {ndiff ndc} : {pdiff pdc}}]
    lassign [measure $gate_type -$big -$big $big $big] gx1 gy1 gx2 gy2
    set cx [expr {($gx1 + $gx2) / 2.0}]
    set cy [expr {($gy1 + $gy2) / 2.0}]
    if {$side eq "down"} {
        set gate_pad [measure m1 -$big -$big $big [expr {$gy1 - 0.01}]]
    } else {
        set gate_pad [measure m1 -$big [expr {$gy2 + 0.01}] $big $big]
    }
    set left_pad [measure m1 -$big $gy1 $cx $gy2]
    set right_pad [measure m1 $cx $gy1 $big $gy2]
    set extent [measure [concat $diffusion $gate_type poly pc li m1] -$big -$big $big $big]
    load $top

    set dx [expr {-$cx}]
    set dy [expr {-$cy}]
    set result [dict create cell $cell origin [list $cx $cy] \
        gate_pad [shift $gate_pad $dx $dy] \
        left_pad [shift $left_pad $dx $dy] \
        right_pad [shift $right_pad $dx $dy] \
        extent [shift $extent $dx $dy]]
    dict set probes $key $result
    return $result
}

# FLOORPLAN

# Orders units as mirror pairs around the self-symmetric ones, so that A and Ap wiring match.
proc thurl::layout::symmetric_order {units} {
    set centre {}
    set left {}
    set right {}
    set taken {}
    foreach unit $units {
        set name [dict get $unit name]
        if {$name in $taken} {
            continue
        }
        set image [lmap key {d g s} {mirror_net [dict get $unit $key]}]
        if {$image eq [lmap key {d g s} {dict get $unit $key}]} {
            lappend centre $unit
            lappend taken $name
            continue
        }
        set partner {}
        foreach other $units {
            if {[dict get $other name] ni $taken && [dict get $other name] ne $name
                && [lmap key {d g s} {dict get $other $key}] eq $image
                && [dict get $other index] == [dict get $unit index]} {
                set partner $other
                break
            }
        }
        if {$partner eq ""} {
            lappend centre $unit
            lappend taken $name
            continue
        }
        lappend left $unit
        lappend right $partner
        lappend taken $name [dict get $partner name]
    }
    return [list [lreverse $left] $centre $right]
}

proc thurl::layout::device_item {unit side orientation} {
    set type [dict get $unit type]
    set w [dict get $unit w]
    set l [dict get $unit l]
    set shape [probe $type $w $l $side]
    if {$orientation eq "left"} {
        set nets [list [dict get $unit d] [dict get $unit s]]
    } else {
        set nets [list [dict get $unit s] [dict get $unit d]]
    }
    return [dict create kind device name [dict get $unit name] device [dict get $unit device] \
        type $type w $w l $l shape $shape \
        gate_net [dict get $unit g] left_net [lindex $nets 0] right_net [lindex $nets 1]]
}

proc thurl::layout::dummy_item {unit side} {
    set item [device_item $unit $side left]
    dict set item kind dummy
    dict set item name dummy
    dict set item device {}
    foreach key {gate_net left_net right_net} {
        dict set item $key VSS
    }
    return $item
}

proc thurl::layout::tap_item {} {
    variable tap_size
    set half [expr {$tap_size / 2.0}]
    return [dict create kind tap name tap w $tap_size \
        shape [dict create extent [list -$half -$half $half $half]]]
}

proc thurl::layout::row {name side items} {
    return [dict create kind row name $name side $side items $items]
}

# Spreads the items of a row about x = 0 with the device gap between extents.
proc thurl::layout::place_row {row} {
    variable device_gap
    set items [dict get $row items]
    set total 0.0
    foreach item $items {
        lassign [dict get $item shape extent] x1 - x2 -
        set total [expr {$total + ($x2 - $x1)}]
    }
    set total [expr {$total + $device_gap * ([llength $items] - 1)}]
    set x [expr {-$total / 2.0}]
    set placed {}
    foreach item $items {
        lassign [dict get $item shape extent] x1 - x2 -
        dict set item x [on_grid [expr {$x - $x1}]]
        lappend placed $item
        set x [expr {$x + ($x2 - $x1) + $device_gap}]
    }
    dict set row items $placed
    dict set row half_width [expr {$total / 2.0}]
    return $row
}

# Rows are referenced to the diffusion edge on the gate side, so gate pads hang beyond it.
proc thurl::layout::row_geometry {row} {
    set side [dict get $row side]
    set low {}
    set high {}
    set items {}
    foreach item [dict get $row items] {
        if {[dict get $item kind] eq "tap"} {
            lappend items $item
            continue
        }
        set half [expr {[dict get $item w] / 2.0}]
        set centre [expr {$side eq "down" ? $half : -$half}]
        dict set item y $centre
        lassign [shift [dict get $item shape extent] 0 $centre] - y1 - y2
        foreach pad {gate_pad left_pad right_pad} {
            lassign [shift [dict get $item shape $pad] 0 $centre] - py1 - py2
            set y1 [expr {min($y1, $py1)}]
            set y2 [expr {max($y2, $py2)}]
        }
        if {$low eq "" || $y1 < $low} {set low $y1}
        if {$high eq "" || $y2 > $high} {set high $y2}
        lappend items $item
    }

    # Taps sit flush with the pad edge that faces the source and drain channel
    set placed {}
    foreach item $items {
        if {[dict get $item kind] eq "tap"} {
            set half [expr {[dict get $item w] / 2.0}]
            if {$side eq "down"} {
                dict set item y [expr {$high - $half}]
            } else {
                dict set item y [expr {$low + $half}]
            }
        }
        lappend placed $item
    }
    dict set row items $placed
    dict set row low $low
    dict set row high $high
    return $row
}

# Terminals that face one side of a row, as {net x edge} with edge relative to the row reference.
proc thurl::layout::row_stubs {row facing} {
    set stubs {}
    set side [dict get $row side]
    foreach item [dict get $row items] {
        set x [dict get $item x]
        set kind [dict get $item kind]
        if {$kind eq "dummy"} {
            continue
        }
        if {$kind eq "tap"} {
            if {$facing ne $side} {
                set half [expr {[dict get $item w] / 2.0}]
                set edge [expr {$facing eq "up" ? [dict get $item y] + $half : [dict get $item y] - $half}]
                lappend stubs [list VSS $x $edge]
            }
            continue
        }
        set y [dict get $item y]
        if {$facing eq $side} {
            set pads {gate_pad gate_net}
        } else {
            set pads {left_pad left_net right_pad right_net}
        }
        foreach {pad net} $pads {
            lassign [shift [dict get $item shape $pad] $x $y] x1 y1 x2 y2
            set edge [expr {$facing eq "up" ? $y2 : $y1}]
            lappend stubs [list [dict get $item $net] [expr {($x1 + $x2) / 2.0}] $edge]
        }
    }
    return $stubs
}

# CHANNEL TRACKS

# One track a net where the vertical order allows it; otherwise every net that has stubs
# from both sides gets a lower and an upper track, which its spine joins.
proc thurl::layout::assign_tracks {lower upper} {
    variable conflict_gap
    set nets {}
    foreach stub [concat $lower $upper] {
        if {[lindex $stub 0] ni $nets} {
            lappend nets [lindex $stub 0]
        }
    }
    set below {}
    foreach net $nets {
        dict set below $net {}
    }
    foreach a $lower {
        foreach b $upper {
            lassign $a net_a x_a
            lassign $b net_b x_b
            if {$net_a ne $net_b && abs($x_a - $x_b) < $conflict_gap} {
                if {$net_a ni [dict get $below $net_b]} {
                    dict lappend below $net_b $net_a
                }
            }
        }
    }

    set order {}
    set remaining $nets
    while {[llength $remaining] > 0} {
        set next {}
        foreach net $remaining {
            set ready 1
            foreach other [dict get $below $net] {
                if {$other ni $order} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                set next $net
                break
            }
        }
        if {$next eq ""} {
            break
        }
        lappend order $next
        set remaining [lsearch -all -inline -not -exact $remaining $next]
    }
    if {[llength $remaining] == 0} {
        set tracks [lmap net $order {list $net both}]
    } else {
        set tracks {}
        foreach {stubs role} [list $lower lower $upper upper] {
            set seen {}
            foreach stub $stubs {
                set net [lindex $stub 0]
                if {$net ni $seen} {
                    lappend seen $net
                    lappend tracks [list $net $role]
                }
            }
        }
    }
    return $tracks
}

proc thurl::layout::track_index {tracks net role} {
    set index 0
    foreach track $tracks {
        lassign $track track_net track_role
        if {$track_net eq $net && $track_role in [list both $role]} {
            return $index
        }
        incr index
    }
    error "no track for net $net"
}

# BUILD

proc thurl::layout::build {design} {
    variable ring_width
    variable ring_gap
    variable track_pitch
    variable edge_gap
    variable stub_width
    variable stub_end
    variable track_width
    variable via1_size
    variable via2_size
    variable via2_overhang
    variable spine_width
    variable spine_pitch
    variable spine_min_length
    variable well_margin

    set units [dict get $design units]

    # Input pair rows
    set pair_devices {}
    foreach unit $units {
        if {[dict get $unit group] eq "pair" && [dict get $unit device] ni $pair_devices} {
            lappend pair_devices [dict get $unit device]
        }
    }
    if {[llength $pair_devices] != 2} {
        error "group pair holds [llength $pair_devices] devices, not 2"
    }
    foreach device $pair_devices {
        set members($device) {}
        foreach unit $units {
            if {[dict get $unit device] eq $device} {
                lappend members($device) $unit
            }
        }
    }
    lassign $pair_devices first second
    set count [llength $members($first)]
    if {$count != [llength $members($second)] || $count % 2 != 0} {
        error "input pair needs an even, equal number of units a side, not $count and [llength $members($second)]"
    }
    set reference [lindex $members($first) 0]
    foreach unit [concat $members($first) $members($second)] {
        if {[dict get $unit w] != [dict get $reference w] || [dict get $unit l] != [dict get $reference l]} {
            error "input pair units differ in size ([dict get $unit name])"
        }
    }

    # ABBA over BAAB keeps both centroids on the middle of the array
    set queue($first) $members($first)
    set queue($second) $members($second)
    set pair_rows {}
    foreach pattern {upper lower} {
        set items [list [dummy_item $reference down]]
        for {set k 0} {$k < $count} {incr k} {
            set is_first [expr {($k % 4 == 0 || $k % 4 == 3) == ($pattern eq "upper")}]
            set device [expr {$is_first ? $first : $second}]
            set unit [lindex $queue($device) 0]
            set queue($device) [lrange $queue($device) 1 end]
            set orientation [expr {2 * $k < $count ? "left" : "right"}]
            lappend items [device_item $unit down $orientation]
        }
        lappend items [dummy_item $reference down]
        lappend pair_rows [place_row [row pair_$pattern down $items]]
    }

    # Core rows, mirror pairs about the middle
    set nmos {}
    set pmos_gated {}
    set pmos_other {}
    foreach unit $units {
        switch -- [dict get $unit group] {
            nmos {lappend nmos $unit}
            pmos {
                if {[dict get $unit g] eq "CLK"} {
                    lappend pmos_gated $unit
                } else {
                    lappend pmos_other $unit
                }
            }
        }
    }
    set core {}
    foreach {name side group taps} [list nmos up $nmos 1 pmos_lower up $pmos_other 0 pmos_upper down $pmos_gated 0] {
        if {[llength $group] == 0} {
            lappend core {}
            continue
        }
        lassign [symmetric_order $group] left centre right
        set items {}
        if {$taps} {
            lappend items [tap_item]
        }
        foreach unit $left {
            lappend items [device_item $unit $side left]
        }
        foreach unit $centre {
            lappend items [device_item $unit $side left]
        }
        foreach unit $right {
            lappend items [device_item $unit $side right]
        }
        if {$taps} {
            lappend items [tap_item]
        }
        lappend core [place_row [row $name $side $items]]
    }
    lassign $core nmos_row pmos_lower_row pmos_upper_row

    # Stack from the bottom, rings as horizontal sides
    set stack [list {kind ring ring pair} {kind channel} [lindex $pair_rows 1] {kind channel} \
        [lindex $pair_rows 0] {kind channel} {kind ring ring pair} {kind channel}]
    if {$nmos_row ne ""} {
        lappend stack $nmos_row {kind channel}
    }
    lappend stack {kind ring ring well} {kind channel}
    if {$pmos_lower_row ne ""} {
        lappend stack $pmos_lower_row {kind channel}
    }
    if {$pmos_upper_row ne ""} {
        lappend stack $pmos_upper_row {kind channel}
    }
    lappend stack {kind ring ring well}
    set stack [lmap element $stack {
        if {[dict get $element kind] eq "row"} {row_geometry $element} else {set element}
    }]
    set ring_net {pair VSS well VDD}
    set landing {}

    # Channel stubs and tracks
    for {set k 0} {$k < [llength $stack]} {incr k} {
        set element [lindex $stack $k]
        if {[dict get $element kind] ne "channel"} {
            continue
        }
        set below [lindex $stack [expr {$k - 1}]]
        set above [lindex $stack [expr {$k + 1}]]
        set lower {}
        set upper {}
        set lands {}
        set ring {}
        if {[dict get $below kind] eq "row"} {
            set lower [row_stubs $below up]
        } else {
            set ring [dict get $below ring]
        }
        if {[dict get $above kind] eq "row"} {
            set upper [row_stubs $above down]
        } else {
            set ring [dict get $above ring]
        }
        if {$ring ne ""} {
            set lands [dict get $ring_net $ring]
            foreach stub [concat $lower $upper] {
                if {[lindex $stub 0] eq $lands} {
                    dict lappend landing $ring [lindex $stub 1]
                }
            }
        }
        set lower_routed [lsearch -all -inline -not -exact -index 0 $lower $lands]
        set upper_routed [lsearch -all -inline -not -exact -index 0 $upper $lands]
        dict set element lower $lower
        dict set element upper $upper
        dict set element lands $lands
        dict set element tracks [assign_tracks $lower_routed $upper_routed]
        lset stack $k $element
    }

    # Vertical placement
    set y 0.0
    set ring_sides {}
    for {set k 0} {$k < [llength $stack]} {incr k} {
        set element [lindex $stack $k]
        switch -- [dict get $element kind] {
            ring {
                dict set element y1 $y
                set y [expr {$y + $ring_width}]
                dict set element y2 $y
                dict lappend ring_sides [dict get $element ring] [list [dict get $element y1] $y]
            }
            channel {
                set count [llength [dict get $element tracks]]
                set ys {}
                for {set t 0} {$t < $count} {incr t} {
                    lappend ys [on_grid [expr {$y + $edge_gap + $t * $track_pitch}]]
                }
                dict set element y1 $y
                dict set element track_ys $ys
                set height [expr {$count == 0 ? 2 * $edge_gap : 2 * $edge_gap + ($count - 1) * $track_pitch}]
                set y [expr {$y + $height}]
                dict set element y2 $y
            }
            row {
                set base [on_grid [expr {$y - [dict get $element low]}]]
                dict set element base $base
                set y [expr {$base + [dict get $element high]}]
            }
        }
        lset stack $k $element
    }

    # Ring outlines
    foreach ring {pair well} {
        set half 0.0
        set rows [expr {$ring eq "pair" ? $pair_rows : [list $pmos_lower_row $pmos_upper_row]}]
        foreach row $rows {
            if {$row ne ""} {
                set half [expr {max($half, [dict get $row half_width])}]
            }
        }
        lassign [dict get $ring_sides $ring] bottom top
        set inner [expr {$half + $ring_gap}]
        if {[dict exists $landing $ring]} {
            foreach x [dict get $landing $ring] {
                set inner [expr {max($inner, abs($x) + $stub_width / 2.0 - $ring_width)}]
            }
        }
        dict set rings $ring [list [on_grid [expr {-$inner - $ring_width}]] [lindex $bottom 0] \
            [on_grid [expr {$inner + $ring_width}]] [lindex $top 1]]
    }

    # DRAW

    # Rings and well
    lassign [dict get $rings well] x1 y1 x2 y2
    paint_rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
        [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    draw_ring [dict get $rings pair] psubdiff psc
    draw_ring [dict get $rings well] nsubdiff nsc

    # Devices, dummies and taps
    set centroid_sums {}
    foreach element $stack {
        if {[dict get $element kind] ne "row"} {
            continue
        }
        set base [dict get $element base]
        foreach item [dict get $element items] {
            set x [dict get $item x]
            set y [expr {$base + [dict get $item y]}]
            switch -- [dict get $item kind] {
                tap {
                    draw_tap $x $y [dict get $item w]
                }
                default {
                    lassign [dict get $item shape origin] ox oy
                    set px [on_grid [expr {$x - $ox}]]
                    set py [on_grid [expr {$y - $oy}]]
                    box values ${px}um ${py}um ${px}um ${py}um
                    getcell [dict get $item shape cell] child 0 0
                    if {[dict get $item kind] eq "device"} {
                        identify [dict get $item name]
                    }
                }
            }
            if {[dict get $item kind] eq "dummy"} {
                draw_dummy_strap $item $x $y [dict get $rings pair]
            }
            if {[dict get $item kind] eq "device" && [dict get $item device] in $pair_devices} {
                set device [dict get $item device]
                if {![dict exists $centroid_sums $device]} {
                    dict set centroid_sums $device {0 0 0}
                }
                lassign [dict get $centroid_sums $device] n sx sy
                dict set centroid_sums $device [list [incr n] [expr {$sx + $x}] [expr {$sy + $y}]]
            }
        }
    }

    # Stubs and tracks
    set net_tracks {}
    for {set k 0} {$k < [llength $stack]} {incr k} {
        set element [lindex $stack $k]
        if {[dict get $element kind] ne "channel"} {
            continue
        }
        set bases [list [row_base [lindex $stack [expr {$k - 1}]]] [row_base [lindex $stack [expr {$k + 1}]]]]
        set tracks [dict get $element tracks]
        set ys [dict get $element track_ys]
        set spans {}
        foreach {stubs role row_base direction} [list \
                [dict get $element lower] lower [lindex $bases 0] up \
                [dict get $element upper] upper [lindex $bases 1] down] {
            foreach stub $stubs {
                lassign $stub net x edge
                set edge [expr {$row_base + $edge}]
                set hw [expr {$stub_width / 2.0}]
                if {$net eq [dict get $element lands]} {
                    set end [expr {$direction eq "up" ? [dict get $element y2] + $ring_width / 2.0
                        : [dict get $element y1] - $ring_width / 2.0}]
                    paint_rect m1 [expr {$x - $hw}] [expr {min($edge, $end)}] [expr {$x + $hw}] [expr {max($edge, $end)}]
                    continue
                }
                set index [track_index $tracks $net $role]
                set track_y [lindex $ys $index]
                set end [expr {$direction eq "up" ? $track_y + $stub_end : $track_y - $stub_end}]
                set inside [expr {$direction eq "up" ? $edge - 0.05 : $edge + 0.05}]
                paint_rect m1 [expr {$x - $hw}] [expr {min($inside, $end)}] [expr {$x + $hw}] [expr {max($inside, $end)}]
                paint_centered via1 $x $track_y $via1_size $via1_size
                dict lappend spans $index $x
            }
        }
        set index 0
        foreach track $tracks y $ys {
            set net [lindex $track 0]
            set xs [expr {[dict exists $spans $index] ? [dict get $spans $index] : {}}]
            dict lappend net_tracks $net [list $y $xs]
            incr index
        }
    }

    # Spines on metal 3, mirror pairs about the middle
    set ports [dict get $design ports]
    set spine_nets {}
    dict for {net tracks} $net_tracks {
        if {[llength $tracks] > 1 || ($net in $ports && $net ni {VDD VSS})} {
            lappend spine_nets $net
        }
        if {$net in {VDD VSS}} {
            error "net $net needs a track, but supplies may only land on their ring"
        }
    }
    set left {}
    set centre {}
    foreach net $spine_nets {
        set image [mirror_net $net]
        if {$image eq $net || $image ni $spine_nets} {
            lappend centre $net
        } elseif {$image ni $left} {
            lappend left $net
        }
    }
    set order [concat $left $centre [lreverse [lmap net $left {mirror_net $net}]]]
    set spine_x {}
    set n [llength $order]
    for {set k 0} {$k < $n} {incr k} {
        dict set spine_x [lindex $order $k] [on_grid [expr {($k - ($n - 1) / 2.0) * $spine_pitch}]]
    }

    dict for {net tracks} $net_tracks {
        set xs {}
        foreach track $tracks {
            lappend xs {*}[lindex $track 1]
        }
        if {[dict exists $spine_x $net]} {
            lappend xs [dict get $spine_x $net]
        }
        foreach track $tracks {
            set y [lindex $track 0]
            set low [expr {min([tcl::mathfunc::min {*}$xs]) - $via2_overhang}]
            set high [expr {max([tcl::mathfunc::max {*}$xs]) + $via2_overhang}]
            paint_rect m2 $low [expr {$y - $track_width / 2.0}] $high [expr {$y + $track_width / 2.0}]
        }
        if {![dict exists $spine_x $net]} {
            continue
        }
        set x [dict get $spine_x $net]
        set ys [lmap track $tracks {lindex $track 0}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - $via2_overhang}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + $via2_overhang}]
        if {$high - $low < $spine_min_length} {
            set middle [expr {($low + $high) / 2.0}]
            set low [expr {$middle - $spine_min_length / 2.0}]
            set high [expr {$middle + $spine_min_length / 2.0}]
        }
        paint_rect m3 [expr {$x - $spine_width / 2.0}] $low [expr {$x + $spine_width / 2.0}] $high
        foreach y $ys {
            paint_centered via2 $x $y $via2_size $via2_size
        }
        dict set spine_rect $net [list [expr {$x - $spine_width / 2.0}] $low [expr {$x + $spine_width / 2.0}] $high]
    }

    # Ports in the order of the units file
    set index 1
    foreach port $ports {
        switch -- $port {
            VSS {
                lassign [dict get $rings pair] x1 y1 x2 y2
                set rect [list $x1 $y1 $x2 [expr {$y1 + $ring_width}]]
                set layer metal1
            }
            VDD {
                lassign [dict get $rings well] x1 y1 x2 y2
                set rect [list $x1 [expr {$y2 - $ring_width}] $x2 $y2]
                set layer metal1
            }
            default {
                if {![dict exists $spine_rect $port]} {
                    error "port $port has no wire"
                }
                set rect [dict get $spine_rect $port]
                set layer metal3
            }
        }
        lassign $rect x1 y1 x2 y2
        box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
        label $port c $layer
        port make $index
        switch -- $port {
            VDD {port use power; port class bidirectional}
            VSS {port use ground; port class bidirectional}
            default {port use signal}
        }
        incr index
    }

    set centroids {}
    dict for {device sums} $centroid_sums {
        lassign $sums n sx sy
        dict set centroids $device [list [expr {$sx / $n}] [expr {$sy / $n}]]
    }
    return $centroids
}

proc thurl::layout::row_base {element} {
    if {[dict exists $element base]} {
        return [dict get $element base]
    }
    return 0.0
}

# Contacts stop short of the corners so that the cut arrays of two sides never meet.
proc thurl::layout::draw_ring {rect diffusion contact} {
    variable ring_width
    variable contact_size
    lassign $rect x1 y1 x2 y2
    set inner_x1 [expr {$x1 + $ring_width}]
    set inner_x2 [expr {$x2 - $ring_width}]
    set inner_y1 [expr {$y1 + $ring_width}]
    set inner_y2 [expr {$y2 - $ring_width}]
    foreach layer [list $diffusion li m1] {
        paint_rect $layer $x1 $y1 $x2 $inner_y1
        paint_rect $layer $x1 $inner_y2 $x2 $y2
        paint_rect $layer $x1 $y1 $inner_x1 $y2
        paint_rect $layer $inner_x2 $y1 $x2 $y2
    }
    set half [expr {$contact_size / 2.0}]
    set inset [expr {($ring_width - $contact_size) / 2.0}]
    set corner [expr {$ring_width + 0.25}]
    foreach cut [list $contact mcon] {
        foreach y [list [expr {$y1 + $ring_width / 2.0}] [expr {$y2 - $ring_width / 2.0}]] {
            paint_rect $cut [expr {$x1 + $inset}] [expr {$y - $half}] [expr {$x2 - $inset}] [expr {$y + $half}]
        }
        foreach x [list [expr {$x1 + $ring_width / 2.0}] [expr {$x2 - $ring_width / 2.0}]] {
            paint_rect $cut [expr {$x - $half}] [expr {$y1 + $corner}] [expr {$x + $half}] [expr {$y2 - $corner}]
        }
    }
}

proc thurl::layout::draw_tap {x y size} {
    variable contact_size
    foreach layer {psubdiff li m1} {
        paint_centered $layer $x $y $size $size
    }
    paint_centered psc $x $y $contact_size $contact_size
    paint_centered mcon $x $y $contact_size $contact_size
}

# A dummy is shorted and grounded by one metal 1 plate out to the side of the pair ring.
proc thurl::layout::draw_dummy_strap {item x y ring} {
    set shape [dict get $item shape]
    set plate [shift [dict get $shape gate_pad] $x $y]
    foreach pad {left_pad right_pad} {
        set plate [union $plate [shift [dict get $shape $pad] $x $y]]
    }
    lassign $plate x1 y1 x2 y2
    lassign $ring rx1 - rx2 -
    if {$x < 0} {
        set x1 [expr {$rx1 + 0.1}]
    } else {
        set x2 [expr {$rx2 - 0.1}]
    }
    paint_rect m1 $x1 $y1 $x2 $y2
}

# MAIN

proc thurl::layout::main {} {
    foreach name {THURL_UNITS THURL_LAYOUT_DIR THURL_GDS_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set design [read_units $::env(THURL_UNITS)]
    set block [dict get $design block]
    file mkdir $::env(THURL_LAYOUT_DIR) $::env(THURL_GDS_DIR)

    snap internal
    variable prefix $block
    variable top $block
    load $block
    cellname filepath $block $::env(THURL_LAYOUT_DIR)
    box values 0 0 0 0
    select top cell
    erase *

    if {[catch {build $design} result]} {
        error "units file '$::env(THURL_UNITS)': $result"
    }
    select top cell
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    puts [format "bounding box %.3f x %.3f um = %.2f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {($x2 - $x1) * ($y2 - $y1)}]]
    dict for {device centre} $result {
        puts [format "centroid %s %.3f %.3f" $device {*}$centre]
    }

    writeall force
    gds write [file join $::env(THURL_GDS_DIR) $block.gds]
}

if {[catch {thurl::layout::main} message]} {
    puts stderr "generator: $message"
    exit 1
}
quit -noprompt
