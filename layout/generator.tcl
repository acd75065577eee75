namespace eval thurl::layout {
    # RULES (um)
    variable track_width 0.26
    variable track_pitch 0.46
    variable stub_width 0.26
    variable stub_end 0.16          ;# via1 half plus m1 end overlap
    variable edge_gap 0.30
    variable conflict_gap 0.40      ;# stub centres closer than this collide
    variable spine_width 0.34
    variable vertical_pitch 0.70
    variable spine_min_length 0.80  ;# met3 minimum area
    variable via1_size 0.26
    variable via2_size 0.28
    variable via2_overhang 0.19
    variable device_gap 0.30
    variable ring_width 0.41
    variable ring_gap 0.30
    variable contact_size 0.17
    variable well_margin 0.18
    variable track_gap 0.14         ;# met2 spacing
    variable metal1_gap 0.14        ;# met1 spacing
    variable jog_overlap 0.17       ;# jog column into its pad, so the neck clears the met1 width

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

proc thurl::layout::odd_steps {value} {
    return [expr {round($value / 0.005) % 2 == 1}]
}

# The kit's generator centres the gate on the origin, and Magic rounds both of its edges outward,
# so a length or width of an odd number of 5 nm steps would come out one step too large. Such a
# unit is drawn one step smaller and then stretched by one step across its gate.
proc thurl::layout::draw_unit {type w l side} {
    set odd_length [odd_steps $l]
    set odd_width [odd_steps $w]
    if {!$odd_length && !$odd_width} {
        draw_device $type $w $l $side
        return
    }
    set drawn_w [expr {$odd_width ? [on_grid [expr {$w - 0.005}]] : $w}]
    set drawn_l [expr {$odd_length ? [on_grid [expr {$l - 0.005}]] : $l}]
    draw_device $type $drawn_w $drawn_l $side
    if {$odd_length} {
        stretch_gate $type e
    }
    if {$odd_width} {
        stretch_gate $type n
    }
}

# Moves everything east (or north) of the middle of the gate by one step and fills the gap.
# Magic holds a contact as an area and cuts it into squares only on output, so a contact that
# the line crosses still comes out as legal cuts.
proc thurl::layout::stretch_gate {type direction} {
    set big 50.0
    lassign [measure [string range $type 0 3] -$big -$big $big $big] x1 y1 x2 y2
    if {$direction eq "e"} {
        box values [on_grid [expr {($x1 + $x2) / 2.0}]]um -${big}um ${big}um ${big}um
    } else {
        box values -${big}um [on_grid [expr {($y1 + $y2) / 2.0}]]um ${big}um ${big}um
    }
    select clear
    select area
    stretch $direction 0.005um
    select clear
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
    draw_unit $type $w $l $side
    set big 50.0
    set gate_type [string range $type 0 3]
    set diffusion [expr {$gate_type eq "nfet" ? {ndiff ndc} : {pdiff pdc}}]
    lassign [measure $gate_type -$big -$big $big $big] gx1 gy1 gx2 gy2
    set cx [expr {($gx1 + $gx2) / 2.0}]
    set cy [expr {($gy1 + $gy2) / 2.0}]

    # A stretched gate is centred half a step off the grid, so its unit keeps the centre it was drawn at.
    if {[odd_steps $l]} {
        set cx [expr {$cx - 0.0025}]
    }
    if {[odd_steps $w]} {
        set cy [expr {$cy - 0.0025}]
    }
    if {$side eq "down"} {
        set gate_pad [measure m1 -$big -$big $big [expr {$gy1 - 0.01}]]
    } else {
        set gate_pad [measure m1 -$big [expr {$gy2 + 0.01}] $big $big]
    }
    set left_pad [measure m1 -$big $gy1 $cx $gy2]
    set right_pad [measure m1 $cx $gy1 $big $gy2]
    set extent [measure [concat $diffusion $gate_type poly pc li m1] -$big -$big $big $big]
    load $top

    # A stub lands on the middle of its pad, so a stretched gate pad is taken one step narrower,
    # which keeps that middle on the grid.
    if {[odd_steps $l]} {
        lset gate_pad 2 [expr {[lindex $gate_pad 2] - 0.005}]
    }

    set dx [expr {-$cx}]
    set dy [expr {-$cy}]
    set gate_pad [shift $gate_pad $dx $dy]
    set left_pad [shift $left_pad $dx $dy]
    set right_pad [shift $right_pad $dx $dy]
    set result [dict create cell $cell origin [list $cx $cy] \
        gate_pad $gate_pad left_pad $left_pad right_pad $right_pad \
        left_jog [jog $gate_pad $left_pad $side -1] \
        right_jog [jog $gate_pad $right_pad $side 1] \
        extent [shift $extent $dx $dy]]
    dict set probes $key $result
    return $result
}

# A source or drain turned to the gate side leaves its pad by a metal 1 column beside the gate
# pad, far enough out that the stubs of gate and column can take any two tracks.
proc thurl::layout::jog {gate_pad pad side sign} {
    variable stub_width
    variable metal1_gap
    variable conflict_gap
    variable jog_overlap
    lassign $gate_pad gx1 gy1 gx2 gy2
    lassign $pad px1 py1 px2 py2
    set gate_x [expr {($gx1 + $gx2) / 2.0}]
    if {$sign < 0} {
        set inner [expr {min($gx1 - $metal1_gap, $px2)}]
        set centre [expr {min($inner - $stub_width / 2.0, $gate_x - $conflict_gap)}]
        set overlap [expr {$centre + $stub_width / 2.0 - $px1}]
    } else {
        set inner [expr {max($gx2 + $metal1_gap, $px1)}]
        set centre [expr {max($inner + $stub_width / 2.0, $gate_x + $conflict_gap)}]
        set overlap [expr {$px2 - ($centre - $stub_width / 2.0)}]
    }
    if {$overlap < 0.049} {
        return {}
    }
    set centre [on_grid $centre]
    set x1 [expr {$centre - $stub_width / 2.0}]
    set x2 [expr {$centre + $stub_width / 2.0}]
    if {$side eq "up"} {
        return [list $x1 [expr {$py2 - $jog_overlap}] $x2 $gy2]
    }
    return [list $x1 $gy1 $x2 [expr {$py1 + $jog_overlap}]]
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
    return [list $left $centre $right]
}

# Order out from the axis: latch, other reset, drain reset, output. The other reset sits next to
# the vertical of its drain, and the track of a drain reset reaches the output gate anyway.
proc thurl::layout::core_rank {unit cross_nets ports} {
    set drain [dict get $unit d]
    if {$drain in $cross_nets && [dict get $unit g] eq [mirror_net $drain]} {
        return 0
    }
    if {$drain in $cross_nets} {
        return 2
    }
    if {$drain in $ports} {
        return 3
    }
    return 1
}

# Supply-sourced nMOS turn their sources to the pair ring, and clocked pMOS turn their gates
# down to meet the tail clock just across the well ring.
proc thurl::layout::core_side {row unit} {
    if {$row eq "nmos"} {
        return [expr {[dict get $unit s] eq "VSS" ? "up" : "down"}]
    }
    return [expr {[dict get $unit g] eq "CLK" ? "down" : "up"}]
}

# Nets that the units of a core row put on one side of it
proc thurl::layout::side_nets {row units side} {
    set nets {}
    foreach unit $units {
        if {[core_side $row $unit] eq $side} {
            lappend nets [dict get $unit g]
        } else {
            lappend nets [dict get $unit d] [dict get $unit s]
        }
    }
    return $nets
}

proc thurl::layout::device_item {unit side} {
    set type [dict get $unit type]
    set w [dict get $unit w]
    set l [dict get $unit l]
    return [dict create kind device name [dict get $unit name] device [dict get $unit device] \
        type $type w $w l $l side $side shape [probe $type $w $l $side] \
        gate_net [dict get $unit g] drain [dict get $unit d] source [dict get $unit s] turned {}]
}

# Turns the drain of an item to its gate side. Which side the drain takes is known only once the
# row is placed, so the extent grows by both columns.
proc thurl::layout::turn_drain {item} {
    set shape [dict get $item shape]
    foreach jog {left_jog right_jog} {
        if {[dict get $shape $jog] eq ""} {
            error "the drain of [dict get $item name] cannot be turned to its gate"
        }
        dict set shape extent [union [dict get $shape extent] [dict get $shape $jog]]
    }
    dict set item shape $shape
    dict set item turned [list [dict get $item drain]]
    return $item
}

proc thurl::layout::dummy_item {unit side} {
    set item [device_item $unit $side]
    dict set item kind dummy
    dict set item name dummy
    dict set item device {}
    foreach key {gate_net drain source} {
        dict set item $key VSS
    }
    return $item
}

proc thurl::layout::row {name items drains} {
    return [dict create kind row name $name items $items drains $drains]
}

# Spreads the items of a row about x = 0 with the device gap between extents, then puts
# each drain towards the axis (inner) or away from it (outer), as the row says unless the item does.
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
    set inner [expr {[dict get $row drains] eq "inner"}]
    foreach item $items {
        lassign [dict get $item shape extent] x1 - x2 -
        set centre [on_grid [expr {$x - $x1}]]
        dict set item x $centre
        set item_inner $inner
        if {[dict exists $item drains]} {
            set item_inner [expr {[dict get $item drains] eq "inner"}]
        }
        set drain_right [expr {$centre < -0.001 ? $item_inner : ($centre > 0.001 ? !$item_inner : 0)}]
        if {$drain_right} {
            dict set item left_net [dict get $item source]
            dict set item right_net [dict get $item drain]
        } else {
            dict set item left_net [dict get $item drain]
            dict set item right_net [dict get $item source]
        }
        lappend placed $item
        set x [expr {$x + ($x2 - $x1) + $device_gap}]
    }
    dict set row items $placed
    dict set row half_width [expr {$total / 2.0}]

    set low {}
    set high {}
    foreach item $placed {
        lassign [dict get $item shape extent] - y1 - y2
        foreach pad {gate_pad left_pad right_pad} {
            lassign [dict get $item shape $pad] - py1 - py2
            set y1 [expr {min($y1, $py1)}]
            set y2 [expr {max($y2, $py2)}]
        }
        if {$low eq "" || $y1 < $low} {set low $y1}
        if {$high eq "" || $y2 > $high} {set high $y2}
    }
    dict set row low $low
    dict set row high $high
    return $row
}

# Terminals that face one side of a row, as {net x edge} with edge relative to the row centre line.
proc thurl::layout::row_stubs {row facing} {
    set stubs {}
    foreach item [dict get $row items] {
        if {[dict get $item kind] eq "dummy"} {
            continue
        }
        set x [dict get $item x]
        set pads {}
        if {[dict get $item side] eq $facing} {
            lappend pads gate_pad gate_net
        }
        foreach side {left right} {
            set turned [expr {[dict get $item ${side}_net] in [dict get $item turned]}]
            if {$turned == ([dict get $item side] eq $facing)} {
                lappend pads [expr {$turned ? "${side}_jog" : "${side}_pad"}] ${side}_net
            }
        }
        foreach {pad net} $pads {
            lassign [shift [dict get $item shape $pad] $x 0] x1 y1 x2 y2
            set edge [expr {$facing eq "up" ? $y2 : $y1}]
            lappend stubs [list [dict get $item $net] [expr {($x1 + $x2) / 2.0}] $edge]
        }
    }
    return $stubs
}

# CHANNEL TRACKS

proc thurl::layout::entry {nets role lower upper} {
    return [dict create nets $nets role $role lower $lower upper $upper]
}

# Bottom-to-top track order, empty on a cycle
proc thurl::layout::order_entries {entries} {
    variable conflict_gap
    set count [llength $entries]
    for {set i 0} {$i < $count} {incr i} {
        set below($i) {}
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            if {$i == $j} {
                continue
            }
            foreach a [dict get [lindex $entries $i] lower] {
                foreach b [dict get [lindex $entries $j] upper] {
                    if {abs([lindex $a 1] - [lindex $b 1]) < $conflict_gap && $i ni $below($j)} {
                        lappend below($j) $i
                    }
                }
            }
        }
    }
    set order {}
    while {[llength $order] < $count} {
        set next {}
        for {set i 0} {$i < $count} {incr i} {
            if {$i in $order} {
                continue
            }
            set ready 1
            foreach other $below($i) {
                if {$other ni $order} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                set next $i
                break
            }
        }
        if {$next eq ""} {
            return {}
        }
        lappend order $next
    }
    return [lmap i $order {lindex $entries $i}]
}

# A net that closes a cycle gets a lower and an upper track. Self-symmetric nets split first
# and mirror pairs together, so that the split stays symmetric.
proc thurl::layout::split_entries {lower upper} {
    set nets {}
    foreach stub [concat $lower $upper] {
        if {[lindex $stub 0] ni $nets} {
            lappend nets [lindex $stub 0]
        }
    }
    set candidates {}
    foreach net $nets {
        if {[mirror_net $net] eq $net} {
            lappend candidates [list $net]
        }
    }
    foreach net $nets {
        set image [mirror_net $net]
        if {$image ne $net && [lsearch -exact $candidates [list $image $net]] < 0} {
            lappend candidates [list $net $image]
        }
    }
    set split {}
    while 1 {
        set entries {}
        foreach net $nets {
            set net_lower [lsearch -all -inline -exact -index 0 $lower $net]
            set net_upper [lsearch -all -inline -exact -index 0 $upper $net]
            if {$net in $split && [llength $net_lower] > 0 && [llength $net_upper] > 0} {
                lappend entries [entry [list $net] lower $net_lower {}]
                lappend entries [entry [list $net] upper {} $net_upper]
            } else {
                lappend entries [entry [list $net] both $net_lower $net_upper]
            }
        }
        if {[llength [order_entries $entries]] == [llength $entries]} {
            return [list $split $entries]
        }
        if {[llength $candidates] == 0} {
            error "channel stubs cannot be ordered"
        }
        lappend split {*}[lindex $candidates 0]
        set candidates [lrange $candidates 1 end]
    }
}

proc thurl::layout::entry_xs {entry net landing} {
    set xs {}
    foreach stub [concat [dict get $entry lower] [dict get $entry upper]] {
        if {[lindex $stub 0] eq $net} {
            lappend xs [lindex $stub 1]
        }
    }
    if {$landing ne ""} {
        lappend xs $landing
    }
    return $xs
}

# Mirror pairs on one track, split at the axis
proc thurl::layout::share_entries {entries landings} {
    variable via2_overhang
    variable track_gap
    set shared {}
    set taken {}
    foreach entry $entries {
        set net [lindex [dict get $entry nets] 0]
        set role [dict get $entry role]
        if {[list $net $role] in $taken} {
            continue
        }
        if {$role ni {both own}} {
            lappend shared $entry
            continue
        }
        set image [mirror_net $net]
        set partner {}
        if {$image ne $net} {
            foreach other $entries {
                if {[dict get $other nets] eq [list $image] && [dict get $other role] eq $role} {
                    set partner $other
                }
            }
        }
        if {$partner ne ""} {
            set xs [entry_xs $entry $net [dict get $landings $net]]
            set image_xs [entry_xs $partner $image [dict get $landings $image]]
            set left_end [tcl::mathfunc::max {*}$xs]
            set right_end [tcl::mathfunc::min {*}$image_xs]
            if {$left_end > $right_end} {
                set left_end [tcl::mathfunc::max {*}$image_xs]
                set right_end [tcl::mathfunc::min {*}$xs]
            }
            if {$right_end - $left_end >= 2 * $via2_overhang + $track_gap} {
                lappend shared [entry [list $net $image] $role \
                    [concat [dict get $entry lower] [dict get $partner lower]] \
                    [concat [dict get $entry upper] [dict get $partner upper]]]
                lappend taken [list $net $role] [list $image $role]
                continue
            }
        }
        lappend shared $entry
        lappend taken [list $net $role]
    }
    return $shared
}

# A mirror pair that crosses a channel keeps its own halves on one shared track and crosses
# only with the branches to the far half, so that the long parts stay mirror images.
proc thurl::layout::split_crossings {entries landings} {
    set result {}
    foreach entry $entries {
        set net [lindex [dict get $entry nets] 0]
        set image [mirror_net $net]
        set landing [dict get $landings $net]
        if {[dict get $entry role] ne "both" || $image eq $net || $landing eq "" || abs($landing) < 0.001
                || ![dict exists $landings $image] || [dict get $landings $image] eq ""} {
            lappend result $entry
            continue
        }
        set sign [expr {$landing < 0 ? -1 : 1}]
        set own {}
        set far {}
        foreach key {lower upper} {
            set own_$key {}
            set far_$key {}
            foreach stub [dict get $entry $key] {
                if {[lindex $stub 1] * $sign > 0} {
                    lappend own_$key $stub
                } else {
                    lappend far_$key $stub
                }
            }
        }
        if {[llength [concat $own_lower $own_upper]] < 2 || [llength [concat $far_lower $far_upper]] == 0} {
            lappend result $entry
            continue
        }
        lappend result [entry [list $net] own $own_lower $own_upper]
        lappend result [entry [list $net] far $far_lower $far_upper]
    }
    return $result
}

# Crossing mirror nets take turns at the lower track from channel to channel, so that
# neither is always the one nearer the ring.
proc thurl::layout::alternate_crossings {entries counter} {
    upvar 1 $counter crossings
    set nets [lmap entry $entries {
        expr {[dict get $entry role] in {both far} && [llength [dict get $entry nets]] == 1
            ? [lindex [dict get $entry nets] 0] : ""}
    }]
    set done {}
    foreach net $nets {
        set image [mirror_net $net]
        if {$net eq "" || $image eq $net || $net in $done || $image ni $nets} {
            continue
        }
        lappend done $net $image
        set key [lsort [list $net $image]]
        set turn [expr {[dict exists $crossings $key] ? [dict get $crossings $key] : 0}]
        dict set crossings $key [expr {$turn + 1}]
        set i [lsearch -exact $nets $net]
        set j [lsearch -exact $nets $image]
        if {($turn % 2 == 1) == ($i < $j)} {
            set swap [lindex $entries $i]
            lset entries $i [lindex $entries $j]
            lset entries $j $swap
            lset nets $i $image
            lset nets $j $net
        }
    }
    return $entries
}

# Crossing tracks next to their row
proc thurl::layout::crossings_outward {entries} {
    set singles [lmap entry $entries {
        expr {[llength [dict get $entry nets]] == 1 ? [list [dict get $entry nets] [dict get $entry role]] : ""}
    }]
    set bottom {}
    set middle {}
    set top {}
    foreach entry $entries {
        set image [mirror_net [lindex [dict get $entry nets] 0]]
        set crossing [expr {[llength [dict get $entry nets]] == 1 && $image ne [dict get $entry nets]
            && [dict get $entry role] in {both far}
            && [list [list $image] [dict get $entry role]] in $singles}]
        if {!$crossing} {
            lappend middle $entry
        } elseif {[llength [dict get $entry lower]] > 0} {
            lappend bottom $entry
        } else {
            lappend top $entry
        }
    }
    return [concat $bottom $middle $top]
}

# Symmetric tracks sharing one height
proc thurl::layout::pack_entries {entries landings} {
    variable via2_overhang
    variable track_gap
    set symmetric {}
    for {set i 0} {$i < [llength $entries]} {incr i} {
        set entry [lindex $entries $i]
        set nets [dict get $entry nets]
        if {[dict get $entry role] ni {both own}} {
            continue
        }
        if {[llength $nets] == 2 || [mirror_net [lindex $nets 0]] eq [lindex $nets 0]} {
            lappend symmetric $i
        }
    }
    foreach i $symmetric {
        foreach j $symmetric {
            if {$j <= $i} {
                continue
            }
            set a [lindex $entries $i]
            set b [lindex $entries $j]
            if {$a eq "" || $b eq ""} {
                continue
            }
            set apart 1
            foreach net_a [dict get $a nets] {
                set xs_a [entry_xs $a $net_a [dict get $landings $net_a]]
                foreach net_b [dict get $b nets] {
                    set xs_b [entry_xs $b $net_b [dict get $landings $net_b]]
                    set gap [expr {max([tcl::mathfunc::min {*}$xs_b] - [tcl::mathfunc::max {*}$xs_a],
                        [tcl::mathfunc::min {*}$xs_a] - [tcl::mathfunc::max {*}$xs_b])}]
                    if {$gap < 2 * $via2_overhang + $track_gap} {
                        set apart 0
                    }
                }
            }
            if {!$apart} {
                continue
            }
            set merged [entry [concat [dict get $a nets] [dict get $b nets]] both \
                [concat [dict get $a lower] [dict get $b lower]] [concat [dict get $a upper] [dict get $b upper]]]
            set trial [lreplace [lreplace $entries $j $j {}] $i $i $merged]
            set remaining [lsearch -all -inline -not -exact $trial {}]
            if {[llength [order_entries $remaining]] == [llength $remaining]} {
                set entries $trial
            }
        }
    }
    return [lsearch -all -inline -not -exact $entries {}]
}

# Whether every track lies above the tracks that its stubs must pass
proc thurl::layout::valid_order {entries} {
    variable conflict_gap
    set count [llength $entries]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            foreach a [dict get [lindex $entries $j] lower] {
                foreach b [dict get [lindex $entries $i] upper] {
                    if {abs([lindex $a 1] - [lindex $b 1]) < $conflict_gap} {
                        return 0
                    }
                }
            }
        }
    }
    return 1
}

# Tracks whose verticals end in this channel go next to the side they come from, so that no
# vertical climbs past the tracks of other nets. Nearest the row come the latch nodes, the track
# with the most stubs first, and then the longest vertical: a stub over the well couples to the
# supply stubs beside it more than a vertical does.
proc thurl::layout::verticals_inward {entries k net_channels vertical_x cross_nets} {
    set from_below {}
    set middle {}
    set from_above {}
    foreach entry $entries {
        set below 1
        set above 1
        set reach 0
        foreach net [dict get $entry nets] {
            if {![dict exists $vertical_x $net]} {
                set below 0
                set above 0
                continue
            }
            set list [dict get $net_channels $net]
            set first [lindex $list 0]
            set last [lindex $list end]
            if {!($last == $k && $first < $k)} {
                set below 0
            }
            if {!($first == $k && $last > $k)} {
                set above 0
            }
            set reach [expr {max($reach, $last - $first)}]
        }
        set latch 0
        foreach net [dict get $entry nets] {
            if {$net in $cross_nets} {
                set latch 1
            }
        }
        set stubs [llength [concat [dict get $entry lower] [dict get $entry upper]]]
        set key [expr {($latch * 100 + $stubs) * 100 + $reach}]
        if {$below} {
            lappend from_below [list $key $entry]
        } elseif {$above} {
            lappend from_above [list $key $entry]
        } else {
            lappend middle $entry
        }
    }
    set ordered [concat \
        [lmap pair [lsort -integer -decreasing -index 0 $from_below] {lindex $pair 1}] \
        $middle \
        [lmap pair [lsort -integer -increasing -index 0 $from_above] {lindex $pair 1}]]
    if {[valid_order $ordered]} {
        return $ordered
    }
    return $entries
}

# The later orderings can undo the turns of alternate_crossings, so each channel checks them
# again: of a crossing mirror pair, the net that took the lower track last time takes the upper
# one, where the swap keeps the order valid.
proc thurl::layout::take_turns {tracks counter} {
    upvar 1 $counter lower_nets
    set keys [lmap entry $tracks {
        expr {[llength [dict get $entry nets]] == 1 && [dict get $entry role] in {both far}
            ? [list [lindex [dict get $entry nets] 0] [dict get $entry role]] : ""}
    }]
    set done {}
    for {set i 0} {$i < [llength $keys]} {incr i} {
        lassign [lindex $keys $i] net role
        set image [mirror_net $net]
        if {$net eq "" || $image eq $net || $net in $done} {
            continue
        }
        set j [lsearch -exact $keys [list $image $role]]
        if {$j < 0} {
            continue
        }
        lappend done $net $image
        set pair [lsort [list $net $image]]
        if {[dict exists $lower_nets $pair] && [dict get $lower_nets $pair] eq $net} {
            set trial $tracks
            lset trial $i [lindex $tracks $j]
            lset trial $j [lindex $tracks $i]
            if {[valid_order $trial]} {
                set tracks $trial
                dict set lower_nets $pair $image
                continue
            }
        }
        dict set lower_nets $pair $net
    }
    return $tracks
}

# VERTICALS

# Metal 2 added by a vertical at x
proc thurl::layout::vertical_cost {x spans} {
    set cost 0.0
    foreach span $spans {
        lassign $span low high
        set cost [expr {$cost + max(0.0, $low - $x) + max(0.0, $x - $high)}]
    }
    return $cost
}

# Metal 3 over a device pad of another net couples several times more than over field, so
# the length of such pads counts like extra track.
proc thurl::layout::pad_cost {x net first last pads} {
    variable spine_width
    set cost 0.0
    foreach pad $pads {
        lassign $pad row pad_net x1 x2 length
        if {$row > $first && $row < $last && $pad_net ne $net
                && $x + $spine_width / 2.0 > $x1 && $x - $spine_width / 2.0 < $x2} {
            set cost [expr {$cost + $length}]
        }
    }
    return $cost
}

# Distance to the nearest vertical that shares rows with one at x
proc thurl::layout::vertical_clearance {x first last placed} {
    set clearance 1e9
    foreach other $placed {
        lassign $other other_x other_first other_last
        if {$first <= $other_last && $other_first <= $last} {
            set clearance [expr {min($clearance, abs($x - $other_x))}]
        }
    }
    return $clearance
}

proc thurl::layout::vertical_free {x first last placed} {
    variable vertical_pitch
    foreach other $placed {
        lassign $other other_x other_first other_last
        if {$first <= $other_last && $other_first <= $last && abs($x - $other_x) < $vertical_pitch - 0.001} {
            return 0
        }
    }
    return 1
}

# Verticals on the axis or in mirrored places. Of the places that cost the same metal 2, a pair
# takes the one furthest from other verticals, since metal 3 couples to its neighbours over microns.
proc thurl::layout::place_verticals {needs net_spans limit pads} {
    variable vertical_pitch
    variable mirror
    set placed {}
    set result {}
    set order {}
    dict for {net range} $needs {
        if {[mirror_net $net] eq $net} {
            lappend order $net
        }
    }
    foreach {net image} $mirror {
        if {[dict exists $needs $net] && $net ni $order && $image ni $order} {
            lappend order $net
        }
    }
    dict for {net range} $needs {
        if {$net ni $order && [mirror_net $net] ni $order} {
            lappend order $net
        }
    }
    foreach net $order {
        lassign [dict get $needs $net] first last
        set image [mirror_net $net]
        set spans [dict get $net_spans $net]
        if {$image eq $net} {
            set best {}
            for {set k 0} {$k * 0.05 <= $limit} {incr k} {
                foreach x [list [expr {$k * 0.05}] [expr {-$k * 0.05}]] {
                    if {$best eq "" && [vertical_free $x $first $last $placed]} {
                        set best $x
                    }
                }
            }
            if {$best eq ""} {
                error "no room for the vertical of $net"
            }
            lappend placed [list $best $first $last]
            dict set result $net [on_grid $best]
            continue
        }

        set both [dict exists $needs $image]
        if {$both} {
            lassign [dict get $needs $image] image_first image_last
            set image_spans [dict get $net_spans $image]
            set sum 0.0
            foreach span $spans {
                set sum [expr {$sum + [lindex $span 0] + [lindex $span 1]}]
            }
            set image_sum 0.0
            foreach span $image_spans {
                set image_sum [expr {$image_sum + [lindex $span 0] + [lindex $span 1]}]
            }
            if {$image_sum < $sum - 0.001} {
                lassign [list $net $image] image net
                lassign [list $first $last $image_first $image_last] image_first image_last first last
                lassign [list $spans $image_spans] image_spans spans
            }
        }
        set best {}
        set best_cost {}
        set best_clearance {}
        for {set x [expr {-$vertical_pitch / 2.0}]} {$x >= -$limit} {set x [expr {$x - 0.05}]} {
            if {![vertical_free $x $first $last $placed]} {
                continue
            }
            if {$both && ![vertical_free [expr {-$x}] $image_first $image_last $placed]} {
                continue
            }
            set cost [expr {[vertical_cost $x $spans] + [pad_cost $x $net $first $last $pads]}]
            if {$both} {
                set cost [expr {$cost + [vertical_cost [expr {-$x}] $image_spans]
                    + [pad_cost [expr {-$x}] $image $image_first $image_last $pads]}]
            }
            set clearance [expr {min(-2.0 * $x, [vertical_clearance $x $first $last $placed])}]
            if {$best eq "" || $cost < $best_cost - 0.001
                    || ($cost < $best_cost + 0.001 && $clearance > $best_clearance + 0.001)} {
                set best $x
                set best_cost $cost
                set best_clearance $clearance
            }
        }
        if {$best eq ""} {
            error "no room for the vertical of $net"
        }
        lappend placed [list $best $first $last]
        dict set result $net [on_grid $best]
        if {$both} {
            lappend placed [list [expr {-$best}] $image_first $image_last]
            dict set result $image [on_grid [expr {-$best}]]
        }
    }
    return $result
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
    variable spine_min_length
    variable well_margin

    set units [dict get $design units]
    set ports [dict get $design ports]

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
    foreach pattern {upper lower} side {up down} drains {inner outer} {
        set items [list [dummy_item $reference $side]]
        for {set k 0} {$k < $count} {incr k} {
            set is_first [expr {($k % 4 == 0 || $k % 4 == 3) == ($pattern eq "upper")}]
            set device [expr {$is_first ? $first : $second}]
            set unit [lindex $queue($device) 0]
            set queue($device) [lrange $queue($device) 1 end]
            lappend items [device_item $unit $side]
        }
        lappend items [dummy_item $reference $side]
        lappend pair_rows [place_row [row pair_$pattern $items $drains]]
    }
    lassign $pair_rows pair_upper_row pair_lower_row

    # Core rows, mirror pairs about the middle
    set cross_nets {}
    foreach unit $units {
        if {[dict get $unit g] eq [mirror_net [dict get $unit d]] && [dict get $unit g] ne [dict get $unit d]} {
            lappend cross_nets [dict get $unit d]
        }
    }
    set nmos {}
    set pmos {}
    foreach unit $units {
        switch -- [dict get $unit group] {
            nmos {lappend nmos $unit}
            pmos {lappend pmos $unit}
        }
    }
    set core {}
    foreach {name group other} [list nmos $nmos $pmos pmos $pmos $nmos] {
        if {[llength $group] == 0} {
            error "group $name is empty"
        }
        set other_nets [concat {*}[lmap unit $other {lmap key {d g s} {dict get $unit $key}}]]
        set facing [expr {$name eq "nmos" ? "up" : "down"}]
        lassign [symmetric_order $group] left centre right
        set ranks [lmap unit $left {core_rank $unit $cross_nets $ports}]
        set order [lsort -integer -indices $ranks]
        set left [lmap i $order {lindex $left $i}]
        set right [lmap i $order {lindex $right $i}]
        set items {}
        foreach unit [concat [lreverse $left] $centre $right] {
            set side [core_side $name $unit]
            set item [device_item $unit $side]

            # A drain that faces away from the other core row, alone with its net on that side of
            # the row, is turned to its gate, so that its net leaves the far channel.
            set drain [dict get $unit d]
            set away [expr {$side eq "up" ? "down" : "up"}]
            set others [lsearch -all -inline -not -exact $group $unit]
            if {$side eq $facing && $drain in $other_nets && $drain ni [side_nets $name $others $away]} {
                set item [turn_drain $item]
            }

            # Latch pMOS turn their drains outward, so that A and Ap do not face each other across
            # the axis, and output nMOS turn theirs towards the output verticals. The reset pMOS of
            # A and Ap turn theirs towards the gates of the output pMOS on the same net.
            set rank [core_rank $unit $cross_nets $ports]
            if {($name eq "pmos" && $rank in {0 2}) || ($name eq "nmos" && $rank == 3)} {
                dict set item drains outer
            }
            lappend items $item
        }
        lappend core [place_row [row $name $items inner]]
    }
    lassign $core nmos_row pmos_row

    # Stack from the bottom, rings as horizontal sides
    set stack [list {kind ring ring pair} {kind channel} $pair_lower_row {kind channel} \
        $pair_upper_row {kind channel} {kind ring ring pair} {kind channel} $nmos_row {kind channel} \
        {kind ring ring well} {kind channel} $pmos_row {kind channel} {kind ring ring well}]
    set ring_net {pair VSS well VDD}
    set landing {}

    # Channel stubs and splits
    set channels {}
    set net_channels {}
    set split_nets {}
    for {set k 0} {$k < [llength $stack]} {incr k} {
        set element [lindex $stack $k]
        if {[dict get $element kind] ne "channel"} {
            continue
        }
        lappend channels $k
        set below [lindex $stack [expr {$k - 1}]]
        set above [lindex $stack [expr {$k + 1}]]
        set lower {}
        set upper {}
        set lands {}
        if {[dict get $below kind] eq "row"} {
            set lower [row_stubs $below up]
        } else {
            set lands [dict get $ring_net [dict get $below ring]]
            set ring [dict get $below ring]
        }
        if {[dict get $above kind] eq "row"} {
            set upper [row_stubs $above down]
        } else {
            set lands [dict get $ring_net [dict get $above ring]]
            set ring [dict get $above ring]
        }
        foreach stub [concat $lower $upper] {
            if {[lindex $stub 0] eq $lands} {
                dict lappend landing $ring [lindex $stub 1]
            } elseif {[lindex $stub 0] in {VDD VSS}} {
                error "net [lindex $stub 0] needs a track, but supplies may only land on their ring"
            }
        }
        set lower [lsearch -all -inline -not -exact -index 0 $lower $lands]
        set upper [lsearch -all -inline -not -exact -index 0 $upper $lands]
        dict set element lower $lower
        dict set element upper $upper
        dict set element lands $lands
        lassign [split_entries $lower $upper] split entries
        dict set element entries $entries
        foreach e $entries {
            set net [lindex [dict get $e nets] 0]
            if {![dict exists $net_channels $net] || [lindex [dict get $net_channels $net] end] != $k} {
                dict lappend net_channels $net $k
            }
        }
        lappend split_nets {*}$split
        lset stack $k $element
    }

    # Vertical positions
    set needs {}
    set net_spans {}
    dict for {net list} $net_channels {
        if {[llength $list] > 1 || $net in $split_nets} {
            dict set needs $net [list [lindex $list 0] [lindex $list end]]
        }
        foreach k $list {
            set element [lindex $stack $k]
            set xs [lmap stub [concat [dict get $element lower] [dict get $element upper]] {
                if {[lindex $stub 0] ne $net} continue
                lindex $stub 1
            }]
            dict lappend net_spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    set limit 0.0
    foreach row [concat $pair_rows $core] {
        set limit [expr {max($limit, [dict get $row half_width])}]
    }
    set pads {}
    for {set k 0} {$k < [llength $stack]} {incr k} {
        set element [lindex $stack $k]
        if {[dict get $element kind] ne "row"} {
            continue
        }
        foreach item [dict get $element items] {
            foreach {pad key} {gate_pad gate_net left_pad left_net right_pad right_net left_jog left_net right_jog right_net} {
                if {[string match *_jog $pad] && [dict get $item $key] ni [dict get $item turned]} {
                    continue
                }
                lassign [shift [dict get $item shape $pad] [dict get $item x] 0] x1 y1 x2 y2
                lappend pads [list $k [dict get $item $key] $x1 $x2 [expr {$y2 - $y1}]]
            }
        }
    }
    set vertical_x [place_verticals $needs $net_spans $limit $pads]

    # Tracks
    set crossings {}
    set lower_nets {}
    foreach k $channels {
        set element [lindex $stack $k]
        set landings {}
        dict for {net list} $net_channels {
            dict set landings $net [expr {$k in $list && [dict exists $vertical_x $net] ? [dict get $vertical_x $net] : ""}]
        }
        set entries [dict get $element entries]
        set packed [pack_entries [alternate_crossings \
            [share_entries [split_crossings $entries $landings] $landings] crossings] $landings]
        set tracks [order_entries [crossings_outward $packed]]
        if {[llength $tracks] == 0} {
            set tracks [order_entries $entries]
        } else {
            set tracks [take_turns [verticals_inward $tracks $k $net_channels $vertical_x $cross_nets] lower_nets]
        }
        dict set element tracks $tracks
        dict set element landings $landings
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
        set rows [expr {$ring eq "pair" ? $pair_rows : [list $pmos_row]}]
        set half 0.0
        foreach row $rows {
            set half [expr {max($half, [dict get $row half_width])}]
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

    # Devices and dummies
    set centroid_sums {}
    foreach element $stack {
        if {[dict get $element kind] ne "row"} {
            continue
        }
        set base [dict get $element base]
        foreach item [dict get $element items] {
            set x [dict get $item x]
            set y $base
            lassign [dict get $item shape origin] ox oy
            set px [on_grid [expr {$x - $ox}]]
            set py [on_grid [expr {$y - $oy}]]
            box values ${px}um ${py}um ${px}um ${py}um
            getcell [dict get $item shape cell] child 0 0
            if {[dict get $item kind] eq "device"} {
                identify [dict get $item name]
                foreach side {left right} {
                    if {[dict get $item ${side}_net] in [dict get $item turned]} {
                        paint_rect m1 {*}[shift [dict get $item shape ${side}_jog] $x $y]
                    }
                }
            } else {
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
    set hw [expr {$stub_width / 2.0}]
    set vertical_ys {}
    set track_rects {}
    foreach k $channels {
        set element [lindex $stack $k]
        set lower_base [row_base [lindex $stack [expr {$k - 1}]]]
        set upper_base [row_base [lindex $stack [expr {$k + 1}]]]
        set lands [dict get $element lands]
        foreach {stubs base direction} [list \
                [row_stubs_or_none [lindex $stack [expr {$k - 1}]] up] $lower_base up \
                [row_stubs_or_none [lindex $stack [expr {$k + 1}]] down] $upper_base down] {
            foreach stub $stubs {
                lassign $stub net x edge
                if {$net ne $lands} {
                    continue
                }
                set edge [expr {$base + $edge}]
                set end [expr {$direction eq "up" ? [dict get $element y2] + $ring_width / 2.0
                    : [dict get $element y1] - $ring_width / 2.0}]
                paint_rect m1 [expr {$x - $hw}] [expr {min($edge, $end)}] [expr {$x + $hw}] [expr {max($edge, $end)}]
            }
        }
        foreach track [dict get $element tracks] track_y [dict get $element track_ys] {
            foreach {stubs base direction} [list [dict get $track lower] $lower_base up \
                    [dict get $track upper] $upper_base down] {
                foreach stub $stubs {
                    lassign $stub net x edge
                    set edge [expr {$base + $edge}]
                    set end [expr {$direction eq "up" ? $track_y + $stub_end : $track_y - $stub_end}]
                    set inside [expr {$direction eq "up" ? $edge - 0.05 : $edge + 0.05}]
                    paint_rect m1 [expr {$x - $hw}] [expr {min($inside, $end)}] [expr {$x + $hw}] [expr {max($inside, $end)}]
                    paint_centered via1 $x $track_y $via1_size $via1_size
                }
            }
            foreach net [dict get $track nets] {
                set landing_x [dict get $element landings $net]
                set xs [entry_xs $track $net $landing_x]

                # Both halves of a split net span the pair of them, so that the tracks between
                # see the same neighbours above and below.
                if {[dict get $track role] in {lower upper}} {
                    foreach stub [concat [dict get $element lower] [dict get $element upper]] {
                        if {[lindex $stub 0] eq $net} {
                            lappend xs [lindex $stub 1]
                        }
                    }
                }
                set low [expr {[tcl::mathfunc::min {*}$xs] - $via2_overhang}]
                set high [expr {[tcl::mathfunc::max {*}$xs] + $via2_overhang}]
                paint_rect m2 $low [expr {$track_y - $track_width / 2.0}] $high [expr {$track_y + $track_width / 2.0}]
                if {![dict exists $track_rects $net]} {
                    dict set track_rects $net [list $low [expr {$track_y - $track_width / 2.0}] \
                        $high [expr {$track_y + $track_width / 2.0}]]
                }
                if {$landing_x ne ""} {
                    # A track is narrower than via2 needs, so each landing gets its own metal 2 pad.
                    paint_centered m2 $landing_x $track_y [expr {2 * $via2_overhang}] $via2_size
                    paint_centered via2 $landing_x $track_y $via2_size $via2_size
                    dict lappend vertical_ys $net $track_y
                }
            }
        }
    }

    # Metal 3 verticals
    set spine_rect {}
    dict for {net x} $vertical_x {
        set ys [dict get $vertical_ys $net]

        # Each vertical also spans its mirror's range, since crossing tracks put the landings
        # of a pair one pitch apart.
        set image [mirror_net $net]
        if {$image ne $net && [dict exists $vertical_ys $image]} {
            lappend ys {*}[dict get $vertical_ys $image]
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - $via2_overhang}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + $via2_overhang}]
        if {$high - $low < $spine_min_length} {
            set middle [expr {($low + $high) / 2.0}]
            set low [expr {$middle - $spine_min_length / 2.0}]
            set high [expr {$middle + $spine_min_length / 2.0}]
        }
        set rect [list [expr {$x - $spine_width / 2.0}] $low [expr {$x + $spine_width / 2.0}] $high]
        paint_rect m3 {*}$rect
        dict set spine_rect $net $rect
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
                if {[dict exists $spine_rect $port]} {
                    set rect [dict get $spine_rect $port]
                    set layer metal3
                } elseif {[dict exists $track_rects $port]} {
                    set rect [dict get $track_rects $port]
                    set layer metal2
                } else {
                    error "port $port has no wire"
                }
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

proc thurl::layout::row_stubs_or_none {element facing} {
    if {[dict get $element kind] eq "row"} {
        return [row_stubs $element $facing]
    }
    return {}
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
