namespace eval thurl::sizing {
    namespace export read
    variable min_width 0.42
    variable min_length 0.15
    variable grid 0.005
    variable min_pair_units 2
}

proc thurl::sizing::fail {path message} {
    error "$path: $message" {} [list THURL SIZING]
}

proc thurl::sizing::on_grid {value} {
    variable grid
    expr {abs($value / $grid - round($value / $grid)) < 1e-6}
}

proc thurl::sizing::read {path} {
    variable min_width
    variable min_length
    variable min_pair_units

    set optional {target_mv targets operating_point weights prediction terms margins search}
    set settings [thurl::read_settings $path sizing {block topology devices} $optional {THURL SIZING}]
    foreach key {block topology devices} {
        set $key [dict get $settings $key]
    }
    set extra [dict remove $settings block topology devices]

    set expected [file rootname [file tail $path]]
    if {$block ne $expected} {
        fail $path "names block '$block', not '$expected'"
    }
    if {[catch {thurl::circuit::devices $topology} circuit]} {
        fail $path $circuit
    }
    if {[catch {dict size $devices}]} {
        fail $path "the device list is not a dict"
    }
    dict for {name size} $devices {
        if {![dict exists $circuit $name]} {
            fail $path "device '$name' is not in the $topology circuit"
        }
    }
    dict for {name device} $circuit {
        if {![dict exists $devices $name]} {
            fail $path "device '$name' of the $topology circuit has no size"
        }
        set size [dict get $devices $name]
        if {[catch {dict size $size}] || [llength $size] != 6} {
            fail $path "device '$name' needs exactly w, l and units"
        }
        foreach key {w l units} {
            if {![dict exists $size $key]} {
                fail $path "device '$name' has no $key"
            }
        }
        lassign [list [dict get $size w] [dict get $size l] [dict get $size units]] w l units
        if {![string is double -strict $w] || ![string is double -strict $l]} {
            fail $path "device '$name' has a size that is not a number"
        }
        if {![string is integer -strict $units] || $units < 1} {
            fail $path "device '$name' has a unit count of '$units'"
        }
        if {$w < $min_width - 1e-9} {
            fail $path "device '$name' has a unit $w um wide, under the $min_width um minimum"
        }
        if {$l < $min_length - 1e-9} {
            fail $path "device '$name' has a unit $l um long, under the $min_length um minimum"
        }
        if {![on_grid $w] || ![on_grid $l]} {
            fail $path "device '$name' is off the 5 nm grid ($w x $l um)"
        }
        if {[dict get $device group] eq "pair" && $units < $min_pair_units} {
            fail $path "input device '$name' has $units unit, fewer than the $min_pair_units a side that the common-centroid layout needs"
        }
    }
    return [dict merge $extra [dict create block $block topology $topology devices $devices]]
}
