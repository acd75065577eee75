namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests benches]
}

proc bench::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The built netlist with the nominal tt models and vdd after its title line, edited by a list of string maps
# in which a literal \n stands for a new line
proc bench::deck {name edits {control {}}} {
    variable root
    global env
    set text [read_file [file join $root build benches $name.spice]]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "bench $name has no '$from' to edit"
        }
        set text [string map [list $from [string map [list \\n \n] $to]] $text]
    }
    if {$control ne ""} {
        if {![regexp {(?s)^(.*?)\.control.*?\.endc(.*)$} $text -> before after]} {
            error "bench $name has no control script"
        }
        set text "$before$control$after"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set newline [string first "\n" $text]
    return "[string range $text 0 $newline].lib $library tt\n.param vdd=1.8\n[string range $text [expr {$newline + 1}] end]"
}

# Returns the exit code and the output; one thread a run
proc bench::run {label text} {
    variable work
    file mkdir $work
    set path [file join $work $label.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {exec ngspice -b $path 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        } else {
            error "ngspice did not run: $output"
        }
    }
    set log [open [file join $work $label.out] w]
    puts $log $output
    close $log
    return [list $code $output]
}

# Every "name = number" line; a name printed twice keeps its last value
proc bench::figures {output} {
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $output] {
        if {![string is double -strict $value]} {
            error "figure $name has the garbled value '$value'"
        }
        dict set result $name $value
    }
    return $result
}

proc bench::figure {output name} {
    set values [figures $output]
    if {![dict exists $values $name]} {
        error "the run printed no $name"
    }
    dict get $values $name
}
