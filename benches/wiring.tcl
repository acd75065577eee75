namespace eval wiring {
    variable usage "usage: tclsh benches/wiring.tcl DECK SCALE SUFFIX ?OPTION=VALUE ...?"
    variable units {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

proc wiring::fail {message} {
    error "wiring: $message" {} [list WIRING]
}

proc wiring::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc wiring::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A capacitor value in farad, plain or with a SPICE scale letter
proc wiring::farad {word} {
    variable units
    if {[string is double -strict $word]} {
        return $word
    }
    if {[regexp {^([-+0-9.eE]+)([fpnumFPNUM])[fF]?$} $word -> number unit]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $units [string tolower $unit]]}]
    }
    return ""
}

# SCALED CELLS
# The netlist with every capacitor value times the scale, and the number of capacitors
proc wiring::scale_cells {text scale} {
    if {![string is double -strict $scale] || $scale <= 0} {
        fail "the scale '$scale' is not a positive number"
    }
    set lines {}
    set count 0
    set previous ""
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [string match -nocase c* $previous]} {
            fail "the capacitor line '$previous' continues on the next line"
        }
        if {[string match -nocase c* $line]} {
            if {![regexp {^(\S+\s+\S+\s+\S+\s+)(\S+)\s*$} $line -> head word]
                    || [set value [farad $word]] eq ""} {
                fail "cannot read the capacitor line '$line'"
            }
            incr count
            lappend lines $head[format %.10g [expr {$value * $scale}]]
        } else {
            lappend lines $line
        }
        set previous $line
    }
    if {$count == 0} {
        fail "the netlist holds no capacitor"
    }
    list [join $lines \n] $count
}

# BENCH BODY
# The bench deck without its title line, its own copies of the given subcircuits and its .end
proc wiring::body {text blocks} {
    set lines [lrange [split [string trimright $text] \n] 1 end]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        fail "the bench deck does not end in .end"
    }
    set lines [lrange $lines 0 end-1]

    set kept {}
    set inside ""
    set removed {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} [string tolower $line]]
        if {$inside eq ""} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] in $blocks} {
                set inside [lindex $words 1]
                lappend removed $inside
                continue
            }
            if {[lindex $words 0] in {.lib .include .inc .end}} {
                fail "the bench deck has its own '$line'"
            }
            lappend kept $line
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside ""
        }
    }
    if {$inside ne ""} {
        fail "the subcircuit $inside of the bench deck has no .ends"
    }
    if {[llength $removed] == 0} {
        fail "the bench deck holds no copy of [join $blocks {, }]"
    }
    join $kept \n
}

# The names of the subcircuits of a netlist, in lower case
proc wiring::subcircuits {text} {
    set names {}
    foreach {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    if {[llength $names] == 0} {
        fail "the netlist holds no subcircuit"
    }
    return $names
}

# OPTIONS
# The .option lines that the header lacks. An option that the header sets to another value fails.
proc wiring::missing_options {header options} {
    set set {}
    foreach {- words} [regexp -all -inline -line -nocase {^\.options?\s+(.*)$} $header] {
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $words] {
            dict set set [string tolower $name] $value
        }
    }
    set lines {}
    foreach option $options {
        if {![regexp {^(\w+)=(\S+)$} $option -> name value]} {
            fail "the option '$option' is not NAME=VALUE"
        }
        set key [string tolower $name]
        if {![dict exists $set $key]} {
            lappend lines ".option $name=$value"
        } elseif {![same_value [dict get $set $key] $value]} {
            fail "the header sets $name=[dict get $set $key], not $value"
        }
    }
    return $lines
}

proc wiring::same_value {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    string equal -nocase $first $second
}

# FIGURES
# The names that the deck echoes as figures
proc wiring::figure_names {text} {
    set names {}
    foreach {- name} [regexp -all -inline -line {^\s*echo\s+(\w+)\s*=} $text] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        fail "the bench deck echoes no figure"
    }
    return $names
}

# Each figure's last value in the output, under its new name
proc wiring::figures {output names suffix} {
    set values {}
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S*)\s*$} $output] {
        if {$name in $names} {
            if {![string is double -strict $value]} {
                fail "ngspice printed $name = '$value', not a number"
            }
            dict set values $name $value
        }
    }
    set lines {}
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "ngspice printed no $name"
        }
        lappend lines "${name}_$suffix = [dict get $values $name]"
    }
    join $lines \n
}

# ngspice can report an error and still exit with 0, so its log is read for error lines too. A failed
# measure is left to the bench, which checks its own sentinels.
proc wiring::errors {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*Error: measure\M} $line]} {
            continue
        }
        if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small} $line]} {
            lappend found $line
        }
    }
    return $found
}

# DECK
proc wiring::deck {bench_path scale suffix options header_path netlist_path directory} {
    set header [read_file $header_path]
    set netlist [read_file $netlist_path]
    set bench [read_file $bench_path]

    lassign [scale_cells $netlist $scale] scaled count
    set cells_path [file join $directory cells_$suffix.spice]
    write_file $cells_path $scaled\n

    set lines [list "* [file tail $bench_path] with $count wiring capacitors times $scale"]
    lappend lines ".include [file normalize $header_path]"
    lappend lines {*}[missing_options $header $options]
    lappend lines ".include [file normalize $cells_path]"
    lappend lines [body $bench [subcircuits $netlist]]
    lappend lines .end
    list [join $lines \n]\n [figure_names $bench]
}

proc wiring::run {bench_path scale suffix options} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    if {![regexp {^\w+$} $suffix]} {
        fail "the suffix '$suffix' is not a plain name"
    }
    set directory $env(SIGNOFF_DIR)
    lassign [deck $bench_path $scale $suffix $options $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $directory] text names
    set deck_path [file join $directory wiring_$suffix.spice]
    write_file $deck_path $text

    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck_path 2>@1} output result]
    cd $here
    write_file [file join $directory wiring_$suffix.log] $output\n
    if {$status} {
        set code [dict get $result -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "ngspice did not run: $output"
        }
        fail "ngspice ended with exit code [lindex $code 2], see wiring_$suffix.log"
    }
    if {[llength [set errors [errors $output]]]} {
        fail "ngspice reported '[string trim [lindex $errors 0]]', see wiring_$suffix.log"
    }
    figures $output $names $suffix
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr $wiring::usage
        exit 2
    }
    if {[catch {wiring::run {*}[lrange $argv 0 2] [lrange $argv 3 end]} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
