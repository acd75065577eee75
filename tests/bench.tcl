namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build tests benches]

    # section vdd temp
    variable corners {
        tt {tt 1.8 27}
        ss {ss 1.6 100}
        ff {ff 1.95 -40}
        slow_cold {ss 1.6 -40}
    }
}

proc bench::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Text edited by a list of string maps, in which a literal \n stands for a new line
proc bench::edit {name text edits} {
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "bench $name has no '$from' to edit"
        }
        set text [string map [list $from [string map [list \\n \n] $to]] $text]
    }
    return $text
}

# The edits of a case file, as pairs of from and to, after the comment lines that begin it
proc bench::edits {path} {
    set edits [read_file $path]
    while {[regexp {^\s*#[^\n]*\n(.*)$} $edits -> rest]} {
        set edits $rest
    }
    if {[catch {llength $edits} count] || $count == 0 || $count % 2} {
        error "[file tail $path] does not hold pairs of from and to"
    }
    return $edits
}

# The built netlist with the models, vdd and temperature of a corner after its title line, edited by
# bench::edit. A subcircuit file, such as the extracted netlist, takes the place of the schematic's block
# before the edits.
proc bench::deck {name edits {control {}} {corner tt} {subcircuit {}}} {
    variable root
    variable corners
    global env
    if {![dict exists $corners $corner]} {
        error "no corner '$corner'"
    }
    lassign [dict get $corners $corner] section vdd temp
    set text [read_file [file join $root build benches $name.spice]]
    if {$subcircuit ne ""} {
        set replacement [string trim [read_file $subcircuit]]
        if {![regexp -line {^\.subckt (\S+)} $replacement -> block]} {
            error "$subcircuit holds no subcircuit"
        }
        set pattern "(?w)^\\.subckt $block .*?^\\.ends\\s*$"
        if {[regsub $pattern $text [string map {\\ \\\\ & \\&} $replacement] text] != 1} {
            error "bench $name has no subcircuit $block to replace"
        }
    }
    set text [edit $name $text $edits]
    if {$control ne ""} {
        if {![regexp {(?s)^(.*?)\.control.*?\.endc(.*)$} $text -> before after]} {
            error "bench $name has no control script"
        }
        set text "$before$control$after"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set newline [string first "\n" $text]
    return "[string range $text 0 $newline].lib $library $section\n.param vdd=$vdd\n.temp $temp\n[string range $text [expr {$newline + 1}] end]"
}

# The extracted netlist of a block, written by the sign-off command's own extraction
proc bench::extract {block} {
    variable root
    set path [file join $root build extracted $block.spice]
    file delete $path
    if {[catch {exec signoff extract [file join $root signoff $block.toml] 2>@1} message]} {
        error "signoff extract failed: $message"
    }
    if {![file exists $path]} {
        error "signoff extract wrote no $path"
    }
    return $path
}

# Returns the exit code and the output; one thread a run
proc bench::run {label text} {
    variable work
    file mkdir $work

    # ngspice sets its own thread count for the BSIM4 devices, two unless num_threads is set, whatever
    # OMP_NUM_THREADS says. It reads the .spiceinit of the folder it runs in before the one of
    # SPICE_USERINIT_DIR, so a run that names the sign-off's init gets a copy of it.
    set init [file join $work .spiceinit]
    if {[info exists ::env(SPICE_USERINIT_DIR)]} {
        file copy -force [file join $::env(SPICE_USERINIT_DIR) .spiceinit] $init
    } else {
        set channel [open $init w]
        puts $channel "set num_threads=1"
        close $channel
    }
    set path [file join $work $label.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set ::env(OMP_NUM_THREADS) 1

    # ngspice leaves model check files in the folder it runs in
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $path 2>@1} output options]
    cd $here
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

# The names of the printed figures that match a pattern
proc bench::printed {output pattern} {
    lsearch -all -inline -regexp [dict keys [figures $output]] $pattern
}

proc bench::figure {output name} {
    set values [figures $output]
    if {![dict exists $values $name]} {
        error "the run printed no $name"
    }
    dict get $values $name
}
