package require Tcl 8.6
package provide thurl 0.1

namespace eval thurl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach part {circuit sizing fit sizer spread report schematic benches resolution layout crossings} {
    source [file join [file dirname [info script]] $part.tcl]
}

# The variables that a generated file sets, read in a safe interpreter so that the file can run nothing else
proc thurl::read_settings {path kind required optional code} {
    if {![file readable $path]} {
        error "$path: no such $kind file" {} $code
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set slave [interp create -safe]
    try {
        $slave eval $text
        set result {}
        foreach key $required {
            if {![$slave eval [list info exists $key]]} {
                error "$path: sets no '$key'" {} $code
            }
            dict set result $key [$slave eval [list set $key]]
        }
        foreach key $optional {
            if {[$slave eval [list info exists $key]]} {
                dict set result $key [$slave eval [list set $key]]
            }
        }
    } trap $code {message options} {
        return -options $options $message
    } on error {message} {
        error "$path: garbled: $message" {} $code
    } finally {
        interp delete $slave
    }
    return $result
}

# A finite decimal number as a simulator prints it. Tcl's own test takes nan and inf as doubles, which
# a failed ngspice measure can print.
proc thurl::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# ngspice runs its BSIM4 devices in two threads unless num_threads is set, whatever OMP_NUM_THREADS
# says, and it reads the .spiceinit of the folder that it runs in
proc thurl::one_thread {directory} {
    file mkdir $directory
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
}

# ngspice in batch in a folder of its own, as a pipe that the caller reads and closes
proc thurl::ngspice_pipe {directory path} {
    one_thread $directory
    set here [pwd]
    cd $directory
    try {
        set pipe [open "|ngspice -b [file normalize $path] 2>@1"]
    } finally {
        cd $here
    }
    return $pipe
}

# The text of a file, or an error that names the command which asked for it
proc thurl::read_text {path command} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$command: $path is missing" {} [list THURL MISSING]
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# The commit of the checkout at root, which a run may name only while every file of the design is
# committed. What names the run's results in the error.
proc thurl::design_commit {root command what} {
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {
        error "$command: no commit to name: $commit" {} [list THURL COMMIT]
    }
    if {[catch {exec git -C $root status --porcelain -- designs layout thurl benches signoff Makefile} changes]} {
        error "$command: git status failed: $changes" {} [list THURL COMMIT]
    }
    if {$changes ne ""} {
        error "$command: the design has changes that are not committed, so the $what could name no commit" \
            {} [list THURL COMMIT]
    }
    return $commit
}

proc thurl::design {name} {
    variable root
    thurl::sizing::read [file join $root designs $name.tcl]
}

# SCHEMATIC
proc thurl::schematic_command {name directory} {
    variable root
    set design [design $name]
    set topology [dict get $design topology]
    set ports [thurl::circuit::ports $topology]
    set source designs/$name.tcl
    thurl::schematic::block [file join $directory $name.sch] $topology $ports \
        [thurl::circuit::units $topology [dict get $design devices]] $source
    thurl::schematic::symbol [file join $directory $name.sym] $ports $source
    foreach kind [thurl::benches::kinds $topology] {
        thurl::benches::write $directory $name $topology $kind \
            [file join $root [thurl::benches::control $topology $kind]]
    }
    thurl::schematic::xschemrc [file join $directory xschemrc]
}

# LAYOUT
proc thurl::layout_command {name layout_directory gds_directory} {
    set design [design $name]
    set topology [dict get $design topology]
    set units_path [file join $layout_directory $name.units.tcl]
    thurl::layout::write_units $units_path $name $topology \
        [thurl::circuit::ports $topology] \
        [thurl::circuit::units $topology [dict get $design devices]]
    thurl::layout::run $units_path $layout_directory $gds_directory
}

proc thurl::main {arguments} {
    set usage "usage: thurl fit ?DIR? | thurl size NAME ?DATA DIR? | thurl report ?FILE? | thurl proof | thurl collect NAME ?COUNT RUNS PATCH FILE? | thurl crossings ?--delay-only? NAME ... | thurl schematic NAME ?DIR? | thurl layout NAME ?LAYOUT_DIR GDS_DIR?"
    lassign $arguments command name
    switch -- $command {
        fit {
            if {[llength $arguments] > 2} {
                error $usage
            }
            thurl::fit::command [expr {$name eq "" ? "data" : $name}]
            return
        }
        report {
            if {[llength $arguments] > 2} {
                error $usage
            }
            thurl::report::command $thurl::root [expr {$name eq "" ? "doc/prediction.md" : $name}]
            return
        }
        proof {
            if {[llength $arguments] > 1} {
                error $usage
            }
            thurl::report::proof_command $thurl::root
            return
        }
        crossings {
            if {[llength $arguments] < 2} {
                error $usage
            }
            thurl::crossings::command $thurl::root [lrange $arguments 1 end]
            return
        }
    }
    if {$name eq ""} {
        error $usage
    }
    switch -- $command {
        collect {
            lassign $arguments - - count runs patch path
            if {$count eq ""} {
                set count 1000
            }
            if {$runs eq ""} {
                set runs [file join $thurl::root build signoff $name.sim.offset spec offset]
            }
            thurl::report::collect_command $name $runs $count $patch $path
        }
        size {
            lassign $arguments - - data directory
            if {$data eq ""} {
                set data data/mismatch.tcl
                set directory designs
            }
            thurl::sizer::command $name $data $directory
        }
        schematic {
            lassign $arguments - - directory
            if {$directory eq ""} {
                set directory xschem
            }
            schematic_command $name $directory
        }
        layout {
            lassign $arguments - - layout_directory gds_directory
            if {$layout_directory eq ""} {
                set layout_directory [file join build layout $name]
                set gds_directory build/gds
            }
            layout_command $name $layout_directory $gds_directory
        }
        default {
            error $usage
        }
    }
}
