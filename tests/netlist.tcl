namespace eval netlist {}

# element name -> {nodes ... model ... w ... l ... value ...}, from a netlist that xschem wrote
proc netlist::elements {path} {
    if {![file readable $path]} {
        error "netlist: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # continuation lines join the line above, and the control script is not part of the circuit
    set lines {}
    set control 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match -nocase .control* $line]} {
            set control 1
        } elseif {[string match -nocase .endc* $line]} {
            set control 0
        } elseif {$control} {
            continue
        } elseif {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set result {}
    foreach line $lines {
        if {$line eq "" || [string match {[*.]*} $line]} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        set name [lindex $tokens 0]
        if {[dict exists $result $name]} {
            error "netlist: $path has $name twice"
        }
        switch -regexp -- $name {
            {^[xX]} {
                set first [lsearch -regexp $tokens =]
                set last [expr {$first < 0 ? [llength $tokens] - 1 : $first - 1}]
                if {$last < 2} {
                    error "netlist: $path has a line for $name with no terminal and model: '$line'"
                }
                set element [dict create nodes [lrange $tokens 1 $last-1] model [lindex $tokens $last]]
                if {[string match sky130_fd_pr__* [dict get $element model]]} {
                    foreach key {W L} {
                        set index [lsearch -regexp $tokens "^$key="]
                        if {$index < 0} {
                            error "netlist: $path gives no $key for $name"
                        }
                        dict set element [string tolower $key] [string range [lindex $tokens $index] 2 end]
                    }
                }
            }
            {^[vVcCbBrRlLiI]} {
                if {[llength $tokens] < 4} {
                    error "netlist: $path has a line for $name with no value: '$line'"
                }
                set element [dict create nodes [lrange $tokens 1 2] value [lrange $tokens 3 end]]
            }
            default {
                error "netlist: $path has a line that is not an element: '$line'"
            }
        }
        dict set result $name $element
    }
    if {[dict size $result] == 0} {
        error "netlist: $path holds no element"
    }
    return $result
}

# Every difference, one line each: an element missing or added, or a field that changed
proc netlist::compare {reference actual} {
    set before [elements $reference]
    set after [elements $actual]
    set result {}
    foreach name [lsort [dict keys $before]] {
        if {![dict exists $after $name]} {
            lappend result "$name: missing"
            continue
        }
        set old [dict get $before $name]
        set new [dict get $after $name]
        foreach key [lsort -unique [concat [dict keys $old] [dict keys $new]]] {
            set was [expr {[dict exists $old $key] ? [dict get $old $key] : "none"}]
            set now [expr {[dict exists $new $key] ? [dict get $new $key] : "none"}]
            if {$was ne $now} {
                lappend result "$name: $key $was, now $now"
            }
        }
    }
    foreach name [lsort [dict keys $after]] {
        if {![dict exists $before $name]} {
            lappend result "$name: added"
        }
    }
    return $result
}
