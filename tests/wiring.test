package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here bench.tcl]
source [file join $root benches wiring.tcl]

set cases [file join $here cases wiring]
set work [file join $root build tests wiring]
file delete -force $work
file mkdir $work

# The wiring script as signoff runs it, in a folder of its own; returns the exit code and the output
proc run_script {label deck scale suffix header netlist args} {
    global env root work
    set directory [file join $work $label]
    file mkdir $directory
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_DIR) $directory
    set status [catch {exec [info nameofexecutable] [file join $root benches wiring.tcl] \
        $deck $scale $suffix {*}$args 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    list $status $output
}

proc write {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# SCALED CELLS
test wiring-scale-1 {every capacitor value is multiplied, plain or with a scale letter, and nothing else moves} -body {
    wiring::scale_cells ".subckt x A B\nR1 A B 1k\nCw0 A B 1e-15\nc1 B 0 2f\n.ends" 1.1
} -result [list ".subckt x A B\nR1 A B 1k\nCw0 A B 1.1e-15\nc1 B 0 2.2e-15\n.ends" 2]

test wiring-scale-2 {a capacitor line with no value fails} -body {
    wiring::scale_cells ".subckt x A B\nCw0 A B 1e-15\nCw1 A B\n.ends" 1.1
} -returnCodes error -result {wiring: cannot read the capacitor line 'Cw1 A B'}

test wiring-scale-3 {a capacitor line with a value that is not a number fails} -body {
    wiring::scale_cells ".subckt x A B\nCw0 A B {cw}\n.ends" 1.1
} -returnCodes error -result {wiring: cannot read the capacitor line 'Cw0 A B {cw}'}

test wiring-scale-4 {a capacitor line with parameters after its value fails} -body {
    wiring::scale_cells ".subckt x A B\nCw0 A B 1e-15 m=2\n.ends" 1.1
} -returnCodes error -result {wiring: cannot read the capacitor line 'Cw0 A B 1e-15 m=2'}

test wiring-scale-5 {a capacitor line continued on the next line fails} -body {
    wiring::scale_cells ".subckt x A B\nCw0 A B 1e-15\n+ m=2\n.ends" 1.1
} -returnCodes error -result {wiring: the capacitor line 'Cw0 A B 1e-15' continues on the next line}

test wiring-scale-6 {a netlist with no capacitor fails} -body {
    wiring::scale_cells ".subckt x A B\nR1 A B 1k\n.ends" 1.1
} -returnCodes error -result {wiring: the netlist holds no capacitor}

test wiring-scale-7 {a scale that is not a positive number fails} -body {
    wiring::scale_cells "Cw0 A B 1e-15" 1,1
} -returnCodes error -result {wiring: the scale '1,1' is not a positive number}

test wiring-missing-1 {a missing netlist fails} -body {
    wiring::deck $cases/rc_delay.spice 1.1 wiring {} $cases/header.spice $work/no_cells.spice $work
} -returnCodes error -match glob -result {wiring: */no_cells.spice is missing}

test wiring-missing-2 {a missing bench deck fails} -body {
    wiring::deck $work/no_deck.spice 1.1 wiring {} $cases/header.spice $cases/rc_cells.spice $work
} -returnCodes error -match glob -result {wiring: */no_deck.spice is missing}

test wiring-missing-3 {a missing header fails} -body {
    wiring::deck $cases/rc_delay.spice 1.1 wiring {} $work/no_header.spice $cases/rc_cells.spice $work
} -returnCodes error -match glob -result {wiring: */no_header.spice is missing}

# BENCH BODY
test wiring-body-1 {the title, the copy of the block and the .end are dropped, and the rest is kept} -body {
    wiring::body "** title\nxdut A B rc_stage\n.control\necho tdec = 1\n.endc\n.subckt RC_stage A B\nR1 A B 1k\n.ends\n.end\n" {rc_stage}
} -result "xdut A B rc_stage\n.control\necho tdec = 1\n.endc"

test wiring-body-2 {a deck with no copy of the block fails} -body {
    wiring::body "** title\nxdut A B rc_stage\n.end\n" {rc_stage}
} -returnCodes error -result {wiring: the bench deck holds no copy of rc_stage}

test wiring-body-3 {a deck with models of its own fails} -body {
    wiring::body "** title\n.lib sky130.lib.spice tt\n.subckt rc_stage A B\n.ends\n.end\n" {rc_stage}
} -returnCodes error -result {wiring: the bench deck has its own '.lib sky130.lib.spice tt'}

test wiring-body-4 {a deck that does not end in .end fails} -body {
    wiring::body "** title\n.subckt rc_stage A B\n.ends\n" {rc_stage}
} -returnCodes error -result {wiring: the bench deck does not end in .end}

# OPTIONS
test wiring-options-1 {an option that the header sets is not added again} -body {
    wiring::missing_options "* ss\n.option seed=1 rshunt=1e12\n.temp 100\n" {rshunt=1e12}
} -result {}

test wiring-options-2 {an option that the header lacks is added} -body {
    wiring::missing_options "* ss\n.option seed=1\n.temp 100\n" {rshunt=1e12}
} -result {{.option rshunt=1e12}}

test wiring-options-3 {an option that the header sets to another value fails} -body {
    wiring::missing_options "* ss\n.options rshunt = 1e9\n" {rshunt=1e12}
} -returnCodes error -result {wiring: the header sets rshunt=1e9, not 1e12}

# FIGURES
test wiring-figures-1 {the figures that the deck echoes are printed under their new names, and nothing else} -body {
    wiring::figures "t_half              =  1.69e-09\ntdec = 0.69\n" {tdec} wiring
} -result {tdec_wiring = 0.69}

test wiring-figures-2 {an echoed figure that ngspice did not print fails} -body {
    wiring::figures "t_half = 1.69e-09\n" {tdec} wiring
} -returnCodes error -result {wiring: ngspice printed no tdec}

test wiring-figures-3 {a garbled figure fails} -body {
    wiring::figures "tdec = 0.6.9\n" {tdec} wiring
} -returnCodes error -result {wiring: ngspice printed tdec = '0.6.9', not a number}

test wiring-figures-4 {a deck that echoes no figure fails} -body {
    wiring::figure_names "** title\n.control\necho done\n.endc\n.end\n"
} -returnCodes error -result {wiring: the bench deck echoes no figure}

# SCRIPT ON A STUB RC STAGE
test wiring-run-1 {the delay of one RC stage grows by the capacitor scale, and only the renamed figure is printed} -body {
    lassign [run_script unity $cases/rc_delay.spice 1 unity $cases/header.spice $cases/rc_cells.spice rshunt=1e12] code_unity unity
    lassign [run_script scaled $cases/rc_delay.spice 1.1 wiring $cases/header.spice $cases/rc_cells.spice rshunt=1e12] code output
    set ratio [expr {[bench::figure $output tdec_wiring] / [bench::figure $unity tdec_unity]}]
    list $code_unity $code [dict keys [bench::figures $output]] [expr {abs($ratio - 1.1) < 0.01}] $ratio
} -match glob -result {0 0 tdec_wiring 1 *}

test wiring-run-2 {a header without rshunt gets it from the command} -setup {
    set header [write no_rshunt.spice "* tt\n.option seed=1\n.temp 27\n"]
} -body {
    lassign [run_script options $cases/rc_delay.spice 1.1 wiring $header $cases/rc_cells.spice rshunt=1e12] code output
    set deck [bench::read_file [file join $work options wiring_wiring.spice]]
    list $code [regexp -line {^\.option rshunt=1e12$} $deck]
} -result {0 1}

test wiring-run-3 {a run that ngspice ends with an error exits non-zero with no figure} -setup {
    set deck [write quit.spice [string map {"echo tdec = $&tdec" "quit 1\necho tdec = $&tdec"} [bench::read_file $cases/rc_delay.spice]]]
} -body {
    lassign [run_script quit $deck 1.1 wiring $cases/header.spice $cases/rc_cells.spice] code output
    list $code [string match "*ngspice ended with exit code 1*" $output] [bench::printed $output .]
} -result {1 1 {}}

test wiring-run-4 {a run that prints no figure exits non-zero} -setup {
    set deck [write silent.spice [string map {"echo tdec = $&tdec" "if tdec < 0\necho tdec = $&tdec\nend"} \
        [bench::read_file $cases/rc_delay.spice]]]
} -body {
    lassign [run_script silent $deck 1.1 wiring $cases/header.spice $cases/rc_cells.spice] code output
    list $code [lindex [split $output \n] 0]
} -result {1 {wiring: ngspice printed no tdec}}

test wiring-run-5 {a netlist with no capacitor exits non-zero before ngspice runs} -setup {
    set cells [write no_capacitor.spice ".subckt rc_stage A B VSS\nR1 A B 1k\n.ends\n"]
} -body {
    lassign [run_script no_capacitor $cases/rc_delay.spice 1.1 wiring $cases/header.spice $cells] code output
    list $code [lindex [split $output \n] 0] [file exists [file join $work no_capacitor wiring_wiring.log]]
} -result {1 {wiring: the netlist holds no capacitor} 0}

# HAND-SCALED EXTRACTED NETLIST
# The bench wiring of the sign-off configuration at ss, against a copy of the extracted netlist scaled here
# and run through bench::deck with the same header and the same ngspice settings.
test wiring-hand-1 {latch_10mv at ss: the wiring bench and a hand-scaled extracted netlist agree within 1 ps} -body {
    set status [catch {exec signoff sim -j 2 [file join $root signoff latch_10mv.toml] wiring --corner ss 2>@1} output]
    set folder [file join $root build signoff latch_10mv.sim.wiring]
    set scripted [bench::figure [bench::read_file [file join $folder spec wiring ss command.log]] tdec_wiring]

    set lines {}
    foreach line [split [bench::read_file [bench::extract latch_10mv]] \n] {
        if {[regexp {^(C\S*\s+\S+\s+\S+)\s+(\S+)$} $line -> head value]} {
            set line "$head [format %.6e [expr {1.1 * $value}]]"
        }
        lappend lines $line
    }
    set hand [write latch_10mv_hand.spice [join $lines \n]]
    set text [bench::deck latch_10mv_delay {} {} ss $hand]
    set header [file join $folder spec wiring ss header.spice]
    if {[regsub -line {^\.lib .*$} $text ".include $header" text] != 1} {
        error "bench::deck wrote no .lib line"
    }
    set env(SPICE_USERINIT_DIR) [file join $folder spice]
    lassign [bench::run wiring_hand_ss $text] code output
    unset env(SPICE_USERINIT_DIR)
    set by_hand [bench::figure $output tdec]
    puts [format "latch_10mv at ss, wiring at 1.1: %.5f ns by the wiring bench, %.5f ns by hand" $scripted $by_hand]
    list $code [expr {abs($scripted - $by_hand) <= 0.001}] $scripted $by_hand
} -match glob -result {0 1 * *}

cleanupTests
