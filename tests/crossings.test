package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root thurl thurl.tcl]

set work [file join $root build tests crossings]
file delete -force $work
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $name
}

set corners_toml {
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"   # slow
process = "ss"
vdd = 1.6
temp = 100
res = "high"
cap = "high"
}

set benches_toml {
[[bench]]
name = "delay"
deck = "decks/delay.spice"

[[bench]]
name = "resolution"
deck = "decks/resolution.spice"

[[bench]]
name = "wiring"
command = "tclsh benches/wiring.tcl decks/delay.spice 1.1 wiring rshunt=1e12"
cell = "x"

[[bench]]
name = "wiring_low"
command = "tclsh benches/wiring.tcl decks/delay.spice 0.9 wiring_low"
cell = "x"

[[bench]]
name = "resolution_wiring"
command = "tclsh benches/wiring.tcl decks/resolution.spice 1.1 wiring"
cell = "x"
}

set good_output {delay tt: t_clock_high=1.5112e-08, tdec=1.6451
delay ss: t_clock_high=1.5146e-08, tdec=2.1863
resolution tt: vtrip=0.9, band_below_uv=0.11, band_above_uv=0.17, band_uv=0.28, tau_ps=36
resolution ss: vtrip=0.9, band_below_uv=0.12, band_above_uv=0.19, band_uv=0.31, tau_ps=32
row delay, met: 2.18627 ns (at most 2.5) at ss; 2 values from 1.6451 to 2.1863
Not a sign-off. Extracted netlists; runs in build/signoff/x.sim.delay+resolution/spec
}
set names [dict create delay tdec resolution $thurl::crossings::resolution_figures]

# CONFIGURATION
test crossings-config-1 {corners, benches and rows are read from a file and the one it includes, included first} -setup {
    write limits.toml "kind = \"analog\"\n$corners_toml\n\[\[spec\]\]\nname = \"delay\"\nmax = 2.5\n"
    write top.toml "include = \"limits.toml\"\n\[spice\]\noptions = \"rshunt=1e12\"\n\[\[corner\]\]\nname = \"slow_cold\"\nprocess = \"ss\"\nvdd = 1.6\ntemp = -40\nparams = {wiring = 1.1, x = \"a, b\"}\n$benches_toml"
} -body {
    set settings [thurl::crossings::configuration $work top.toml]
    list [lmap corner [dict get $settings corner] {dict get $corner name}] \
        [dict get [lindex [dict get $settings corner] end] params] \
        [llength [dict get $settings bench]] [thurl::crossings::delay_limit $settings top.toml]
} -result {{tt ss slow_cold} {wiring 1.1 x {a, b}} 5 2.5}

test crossings-config-2 {a line that is not TOML fails} -setup {
    write garbled.toml "\[\[corner\]\]\nname = \"tt\"\nvdd = 1.8 V\n"
} -body {
    thurl::crossings::configuration $work garbled.toml
} -returnCodes error -result {thurl crossings: garbled.toml:3: cannot read 'vdd = 1.8 V'}

test crossings-config-3 {a missing included file fails} -setup {
    write lonely.toml "include = \"nowhere.toml\"\n"
} -body {
    thurl::crossings::configuration $work lonely.toml
} -returnCodes error -result {thurl crossings: nowhere.toml is missing}

test crossings-config-4 {a configuration with no delay row fails} -setup {
    write no_row.toml $corners_toml
} -body {
    thurl::crossings::delay_limit [thurl::crossings::configuration $work no_row.toml] no_row.toml
} -returnCodes error -result {thurl crossings: no_row.toml has no row delay}

# WIRING BENCHES
test crossings-wiring-1 {the wiring benches are found by the deck they run, highest scale first} -setup {
    write wiring.toml "$corners_toml\n$benches_toml"
} -body {
    thurl::crossings::wiring_benches [thurl::crossings::configuration $work wiring.toml] delay wiring.toml
} -result {{wiring delay 1.1 wiring} {wiring_low delay 0.9 wiring_low}}

test crossings-wiring-2 {a resolution deck with fewer wiring scales than the delay deck fails} -setup {
    write wiring.toml "$corners_toml\n$benches_toml"
} -body {
    thurl::crossings::wiring_benches [thurl::crossings::configuration $work wiring.toml] {delay resolution} wiring.toml
} -returnCodes error -result {thurl crossings: wiring.toml scales the wiring of the resolution deck by 1.1, not both above and below 1}

test crossings-wiring-3 {a deck with no wiring bench fails} -setup {
    write no_wiring.toml "$corners_toml\n\[\[bench\]\]\nname = \"delay\"\ndeck = \"decks/delay.spice\"\n"
} -body {
    thurl::crossings::wiring_benches [thurl::crossings::configuration $work no_wiring.toml] delay no_wiring.toml
} -returnCodes error -result {thurl crossings: no_wiring.toml has no wiring bench on the delay deck}

# RESULTS
test crossings-results-1 {the figures of every bench and corner are read} -body {
    set results [thurl::crossings::results $good_output $names {tt ss}]
    list [dict get $results delay ss tdec] [dict get $results resolution tt band_uv] [dict keys [dict get $results resolution ss]]
} -result {2.1863 0.28 {vtrip band_below_uv band_above_uv band_uv tau_ps}}

test crossings-results-2 {a resolution run with no tau_ps fails} -body {
    thurl::crossings::results [string map {", tau_ps=32" ""} $good_output] $names {tt ss}
} -returnCodes error -result {thurl crossings: resolution at ss printed no tau_ps: vtrip=0.9, band_below_uv=0.12, band_above_uv=0.19, band_uv=0.31}

test crossings-results-3 {a garbled band fails} -body {
    thurl::crossings::results [string map {band_uv=0.31 band_uv=none} $good_output] $names {tt ss}
} -returnCodes error -result {thurl crossings: resolution at ss printed band_uv as 'none', not a number}

test crossings-results-4 {a run that failed fails} -body {
    thurl::crossings::results [string map {"delay ss: t_clock_high=1.5146e-08, tdec=2.1863" \
        "delay ss: ngspice reported an error; see build/signoff/x/run.log"} $good_output] $names {tt ss}
} -returnCodes error -result {thurl crossings: delay at ss printed no tdec: ngspice reported an error; see build/signoff/x/run.log}

test crossings-results-5 {a corner with no result fails} -body {
    thurl::crossings::results $good_output $names {tt ss ff}
} -returnCodes error -result {thurl crossings: signoff sim gave no result for delay at ff: Not a sign-off. Extracted netlists; runs in build/signoff/x.sim.delay+resolution/spec}

test crossings-results-6 {output with no result at all fails} -body {
    thurl::crossings::results "SIGNOFF ERROR: there is no bench resolution\n" $names {tt}
} -returnCodes error -result {thurl crossings: signoff sim gave no result for delay at tt: SIGNOFF ERROR: there is no bench resolution}

# PICKS
test crossings-extremes-1 {the slowest and the fastest of two cases} -body {
    thurl::crossings::extremes {{slow_cold 2.446} {fast_hot 1.512}}
} -result {slow_cold fast_hot}

test crossings-extremes-2 {the slowest and the fastest of the same two cases in the other order} -body {
    thurl::crossings::extremes {{fast_hot 1.512} {slow_cold 2.446}}
} -result {slow_cold fast_hot}

test crossings-extremes-3 {one case is not enough} -body {
    thurl::crossings::extremes {{tt 1.6}}
} -returnCodes error -result {thurl crossings: the slowest and fastest need two cases}

test crossings-widest-1 {the widest band of two cases} -body {
    dict get [thurl::crossings::widest {{case ss band_uv 0.3} {case slow_cold band_uv 250}}] case
} -result slow_cold

test crossings-widest-2 {the widest band of the same two cases in the other order} -body {
    dict get [thurl::crossings::widest {{case slow_cold band_uv 250} {case ss band_uv 0.3}}] case
} -result slow_cold

test crossings-widest-3 {of two equal bands the first is taken, in both orders} -body {
    list [dict get [thurl::crossings::widest {{case ss band_uv 250} {case slow_cold band_uv 250}}] case] \
        [dict get [thurl::crossings::widest {{case slow_cold band_uv 250} {case ss band_uv 250}}] case]
} -result {ss slow_cold}

test crossings-widest-4 {no case fails} -body {
    thurl::crossings::widest {}
} -returnCodes error -result {thurl crossings: no case gives a band}

test crossings-status-1 {a case just past the limit is a miss, one at the limit is met} -body {
    list [thurl::crossings::status 2.501 2.5] [thurl::crossings::status 2.5 2.5] [thurl::crossings::status 2.499 2.5]
} -result {miss met met}

test crossings-table-1 {a case just past 2.5 ns is marked as a miss in its row and in the summary} -body {
    set rows [list \
        {case slow_cold process ss vdd 1.6 temp -40 rescap high scale 1.1 tdec 2.501 band_uv 250 tau_ps 40} \
        {case ff process ff vdd 1.95 temp -40 rescap low scale 1 tdec 1.304 band_uv 0.2 tau_ps 20}]
    set lines [thurl::crossings::table latch_10mv [dict create rows $rows limit 2.5 slowest slow_cold fastest ff] 0]
    list [lindex $lines 4] [lindex $lines end-1]
} -result {{| slow_cold | ss | 1.6 | -40 | high | 1.1 | 2.501 | -0.001 | miss | 250 | 40.0 |} {The slowest transistor case is slow_cold and the fastest is ff. The widest unresolved band is 250 uV, at slow_cold with the wiring at 1.1. The delay exceeds 2.5 ns at slow_cold with the wiring at 1.1.}}

test crossings-same-1 {cases that differ only in res and cap with equal tdec are paired, and unequal ones are not} -body {
    set rows [list \
        {case ss process ss vdd 1.6 temp 100 rescap high scale 1 tdec 2.186} \
        {case ff process ff vdd 1.95 temp -40 rescap low scale 1 tdec 1.304} \
        {case ss_rc_low process ss vdd 1.6 temp 100 rescap low scale 1 tdec 2.186} \
        {case ff_rc_high process ff vdd 1.95 temp -40 rescap high scale 1 tdec 1.305} \
        {case ss process ss vdd 1.6 temp 100 rescap high scale 1.1 tdec 2.296}]
    thurl::crossings::same_delay $rows
} -result {{ss ss_rc_low}}

# STUB RESOLUTION BENCH
# The block's own delay deck and a stub of the resolution bench, through signoff sim at tt, ss and ff
test crossings-stub-1 {the cases, the slowest and fastest, and the wiring rows of a stub configuration} -body {
    set result [thurl::crossings::block_rows $root latch_10mv tests/cases/crossings/stub.toml 0]
    set rows [dict get $result rows]
    set ss [lmap row $rows {expr {[dict get $row case] eq "ss" ? [dict get $row tdec] : [continue]}}]
    lassign $ss plain high low
    list [dict get $result slowest] [dict get $result fastest] [llength $rows] \
        [lmap row $rows {list [dict get $row case] [dict get $row scale]}] \
        [expr {$high > $plain && $plain > $low}] [dict get [lindex $rows 1] band_uv] [dict get $result stand_in]
} -result {ss ff 7 {{tt 1} {ss 1} {ff 1} {ss 1.1} {ss 0.9} {ff 1.1} {ff 0.9}} 1 0.3125 {corners ss scale 1.1}}

test crossings-document-1 {the document names its generator, command and commit, and the stand-in row} -body {
    set text [thurl::crossings::document latch_10mv [dict create latch_10mv $result] 0123456789ab \
        "thurl crossings latch_10mv" 0]
    list [string match "<!-- Written by thurl crossings (*) from `thurl crossings latch_10mv` at commit 0123456789ab. -->*" $text] \
        [string match "*the row delay_wiring stands in*with the wiring at 1.1 at ss*" $text] \
        [regexp -all -line {^\| (tt|ss|ff) \|} $text]
} -result {1 1 7}

test crossings-document-2 {without the resolution bench the band and tau read as not run, and the document says why} -body {
    set text [thurl::crossings::document latch_10mv [dict create latch_10mv $result] 0123456789ab \
        "thurl crossings --delay-only latch_10mv" 1]
    list [regexp -all -line {\| not run \| not run \|$} $text] [string match "*resolution bench is not built yet*" $text] \
        [string match "*widest*" $text]
} -result {7 1 0}

cleanupTests
