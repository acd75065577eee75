namespace eval thurl::crossings {
    variable resolution_figures {vtrip band_below_uv band_above_uv band_uv tau_ps}
    variable cores 3                   ;# signoff sim -j, on a machine shared with other runs
    variable wiring_script benches/wiring.tcl
}

proc thurl::crossings::fail {message} {
    error "thurl crossings: $message" {} [list THURL CROSSINGS]
}

proc thurl::crossings::read_text {path} {
    thurl::read_text $path "thurl crossings"
}

# TOML
# The pieces of a text split at a separator that stands outside quotes and brackets
proc thurl::crossings::split_outside {text separator} {
    set pieces {}
    set piece ""
    set quoted 0
    set depth 0
    set escaped 0
    foreach char [split $text ""] {
        if {$quoted} {
            if {$escaped} {
                set escaped 0
            } elseif {$char eq "\\"} {
                set escaped 1
            } elseif {$char eq "\""} {
                set quoted 0
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char in {[ \{}} {
            incr depth
        } elseif {$char in {] \}}} {
            incr depth -1
        } elseif {$char eq $separator && $depth == 0} {
            lappend pieces $piece
            set piece ""
            continue
        }
        append piece $char
    }
    if {$quoted || $depth != 0} {
        return -code error "unbalanced quotes or brackets"
    }
    lappend pieces $piece
}

# One value of the configuration: a string, a number, a boolean, an inline array or an inline table
proc thurl::crossings::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> content]} {
        return [subst -nocommands -novariables $content]
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach piece [split_outside $inner ,] {
            if {[string trim $piece] ne ""} {
                lappend items [toml_value $piece]
            }
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        foreach piece [split_outside $inner ,] {
            if {![regexp {^\s*(\w+)\s*=(.*)$} $piece -> key value]} {
                return -code error "cannot read '$piece'"
            }
            dict set table $key [toml_value $value]
        }
        return $table
    }
    return -code error "cannot read the value '$text'"
}

# The keys of a configuration file: top holds the plain keys, arrays the [[NAME]] entries in order and
# tables the [NAME] sections
proc thurl::crossings::read_toml {root path} {
    set full [file join $root $path]
    if {![file isfile $full] || ![file readable $full]} {
        fail "$path is missing"
    }
    set result [dict create top {} arrays {} tables {}]
    set where top
    set number 0
    foreach line [split [read_text $full] \n] {
        incr number
        if {[catch {split_outside $line #} pieces]} {
            fail "$path:$number: cannot read '$line'"
        }
        set line [string trim [lindex $pieces 0]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*(\w+)\s*\]\]$} $line -> name]} {
            set entries [expr {[dict exists $result arrays $name] ? [dict get $result arrays $name] : {}}]
            dict set result arrays $name [linsert $entries end {}]
            set where [list arrays $name]
            continue
        }
        if {[regexp {^\[\s*(\w+)\s*\]$} $line -> name]} {
            set where [list tables $name]
            continue
        }
        if {![regexp {^(\w+)\s*=(.*)$} $line -> key text] || [catch {toml_value $text} value]} {
            fail "$path:$number: cannot read '$line'"
        }
        switch -- [lindex $where 0] {
            top {
                dict set result top $key $value
            }
            tables {
                dict set result tables [lindex $where 1] $key $value
            }
            arrays {
                set entries [dict get $result arrays [lindex $where 1]]
                set entry [lindex $entries end]
                dict set entry $key $value
                lset entries end $entry
                dict set result arrays [lindex $where 1] $entries
            }
        }
    }
    return $result
}

# CONFIGURATION
# The corners, benches and rows of a sign-off configuration and the files it includes, included ones first
proc thurl::crossings::configuration {root path {seen {}}} {
    if {$path in $seen} {
        fail "$path includes itself"
    }
    lappend seen $path
    set file [read_toml $root $path]
    set result [dict create corner {} bench {} spec {}]
    if {[dict exists $file top include]} {
        foreach included [dict get $file top include] {
            set inner [configuration $root $included $seen]
            foreach kind {corner bench spec} {
                dict set result $kind [concat [dict get $result $kind] [dict get $inner $kind]]
            }
        }
    }
    foreach kind {corner bench spec} {
        if {[dict exists $file arrays $kind]} {
            dict set result $kind [concat [dict get $result $kind] [dict get $file arrays $kind]]
        }
    }
    return $result
}

proc thurl::crossings::entry {entries name kind path} {
    foreach entry $entries {
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            return $entry
        }
    }
    fail "$path has no $kind $name"
}

# The bound of the delay row
proc thurl::crossings::delay_limit {settings path} {
    set row [entry [dict get $settings spec] delay row $path]
    if {![dict exists $row max] || ![string is double -strict [dict get $row max]]} {
        fail "$path: the delay row has no max"
    }
    dict get $row max
}

# The corners and the wiring scale of the row delay_wiring, which holds a wiring case in sign-off
proc thurl::crossings::stand_in {settings path} {
    variable wiring_script
    set row [entry [dict get $settings spec] delay_wiring row $path]
    if {![dict exists $row figure] || ![regexp {^(\w+)\.} [dict get $row figure] -> name]} {
        fail "$path: the delay_wiring row names no bench"
    }
    set bench [entry [dict get $settings bench] $name bench $path]
    if {![dict exists $bench command] || [lindex [dict get $bench command] 1] ne $wiring_script} {
        fail "$path: the bench $name does not run $wiring_script"
    }
    set corners [expr {[dict exists $row corners] ? [dict get $row corners] : {every corner}}]
    dict create corners $corners scale [lindex [dict get $bench command] 3]
}

# The transistor cases: every corner of the configuration, with its settings
proc thurl::crossings::cases {settings path} {
    set cases {}
    foreach corner [dict get $settings corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "$path: a corner has no $key"
            }
        }
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
        dict set cases [dict get $corner name] [dict create process [dict get $corner process] \
            vdd [dict get $corner vdd] temp [dict get $corner temp] \
            rescap [expr {$res eq $cap ? $res : "res $res, cap $cap"}]]
    }
    if {[dict size $cases] < 2} {
        fail "$path has fewer than two corners"
    }
    return $cases
}

# The benches that run the wiring script, as {bench kind scale suffix} sorted by falling scale. The kind is
# that of the deck bench whose deck the script runs.
proc thurl::crossings::wiring_benches {settings kinds path} {
    variable wiring_script
    set decks {}
    foreach kind $kinds {
        set bench [entry [dict get $settings bench] $kind bench $path]
        if {![dict exists $bench deck]} {
            fail "$path: the bench $kind has no deck"
        }
        dict set decks [dict get $bench deck] $kind
    }
    set found {}
    foreach bench [dict get $settings bench] {
        if {![dict exists $bench command]} {
            continue
        }
        set words [dict get $bench command]
        if {[lindex $words 0] ne "tclsh" || [lindex $words 1] ne $wiring_script} {
            continue
        }
        lassign [lrange $words 2 4] deck scale suffix
        if {![string is double -strict $scale] || ![regexp {^\w+$} $suffix]} {
            fail "$path: the bench [dict get $bench name] gives the wiring script no scale and suffix"
        }
        if {![dict exists $decks $deck]} {
            continue
        }
        lappend found [list [dict get $bench name] [dict get $decks $deck] $scale $suffix]
    }
    set found [lsort -real -decreasing -index 2 $found]

    # SCALES
    set scales {}
    foreach kind $kinds {
        set own {}
        foreach bench $found {
            if {[lindex $bench 1] eq $kind} {
                lappend own [lindex $bench 2]
            }
        }
        if {![llength $own]} {
            fail "$path has no wiring bench on the $kind deck"
        }
        if {[lindex $own 0] <= 1 || [lindex $own end] >= 1} {
            fail "$path scales the wiring of the $kind deck by [join $own {, }], not both above and below 1"
        }
        if {[llength $scales] && $own ne $scales} {
            fail "$path scales the $kind deck by [join $own {, }] but the [lindex $kinds 0] deck by [join $scales {, }]"
        }
        set scales $own
    }
    return $found
}

# SIMULATION
# The output of signoff sim. It exits with 1 when a row misses, so the output decides.
proc thurl::crossings::simulate {root config benches corners log} {
    variable cores
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim -j $cores $config {*}$benches --corner [join $corners ,] 2>@1} output options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        fail "signoff sim did not run: $output"
    }
    file mkdir [file dirname $log]
    set channel [open $log w]
    puts $channel $output
    close $channel
    return $output
}

# The figures of each run that signoff sim printed, as BENCH CORNER -> NAME -> VALUE. Every name listed for
# a bench must be printed as a number at every corner.
proc thurl::crossings::results {output names corners} {
    set summaries {}
    foreach {- bench corner summary} [regexp -all -inline -line {^(\w+) (\w+): (.*)$} $output] {
        dict set summaries $bench $corner $summary
    }
    set result {}
    dict for {bench wanted} $names {
        foreach corner $corners {
            if {![dict exists $summaries $bench $corner]} {
                set last [lindex [split [string trim $output] \n] end]
                fail "signoff sim gave no result for $bench at $corner: $last"
            }
            set summary [dict get $summaries $bench $corner]
            set printed {}
            foreach word [split $summary ,] {
                if {[regexp {^\s*(\w+)=(.*)$} $word -> name value]} {
                    dict set printed $name [string trim $value]
                }
            }
            foreach name $wanted {
                if {![dict exists $printed $name]} {
                    fail "$bench at $corner printed no $name: $summary"
                }
                set value [dict get $printed $name]
                if {![string is double -strict $value]} {
                    fail "$bench at $corner printed $name as '$value', not a number"
                }
                dict set result $bench $corner $name $value
            }
        }
    }
    return $result
}

# PICKS
# The slowest and the fastest of {case tdec} pairs; a tie keeps the first
proc thurl::crossings::extremes {pairs} {
    if {[llength $pairs] < 2} {
        fail "the slowest and fastest need two cases"
    }
    lassign [lindex $pairs 0] slowest slow_value
    lassign [lindex $pairs 0] fastest fast_value
    foreach pair [lrange $pairs 1 end] {
        lassign $pair name value
        if {$value > $slow_value} {
            lassign $pair slowest slow_value
        }
        if {$value < $fast_value} {
            lassign $pair fastest fast_value
        }
    }
    list $slowest $fastest
}

# The row of the widest band_uv, the first of equal bands. Every band here was found inside its search,
# because a run whose band is open prints no tau_ps and fails.
proc thurl::crossings::widest {rows} {
    if {![llength $rows]} {
        fail "no case gives a band"
    }
    set pairs {}
    foreach row $rows {
        lappend pairs [expr {[llength $pairs] / 2}] [dict create band [dict get $row band_uv] open 0]
    }
    lindex $rows [thurl::resolution::widest $pairs]
}

proc thurl::crossings::status {tdec limit} {
    expr {$tdec <= $limit ? "met" : "miss"}
}

# BLOCK
# The rows of one block: every transistor case at typical wiring, then each wiring scale at the slowest
# and the fastest case. With delay_only the resolution bench is left out.
proc thurl::crossings::block_rows {root block config delay_only} {
    variable resolution_figures
    set settings [configuration $root $config]
    set limit [delay_limit $settings $config]
    set stand_in [stand_in $settings $config]
    set cases [cases $settings $config]
    set kinds [expr {$delay_only ? {delay} : {delay resolution}}]
    set wiring [wiring_benches $settings $kinds $config]
    set corners [dict keys $cases]
    set logs [file join $root build crossings $block]

    # TRANSISTOR CASES
    set names [dict create delay tdec]
    if {!$delay_only} {
        dict set names resolution $resolution_figures
    }
    set output [simulate $root $config $kinds $corners [file join $logs cases.log]]
    set measured [results $output $names $corners]
    set rows {}
    foreach corner $corners {
        set row [dict merge [dict create case $corner scale 1] [dict get $cases $corner] \
            [dict get $measured delay $corner]]
        if {!$delay_only} {
            set row [dict merge $row [dict get $measured resolution $corner]]
        }
        lappend rows $row
    }
    lassign [extremes [lmap corner $corners {list $corner [dict get $measured delay $corner tdec]}]] slowest fastest

    # WIRING CASES
    set names {}
    foreach bench $wiring {
        lassign $bench name kind scale suffix
        set wanted [expr {$kind eq "delay" ? {tdec} : $resolution_figures}]
        dict set names $name [lmap figure $wanted {format %s_%s $figure $suffix}]
    }
    set output [simulate $root $config [dict keys $names] [list $slowest $fastest] [file join $logs wiring.log]]
    set measured [results $output $names [list $slowest $fastest]]
    foreach corner [list $slowest $fastest] {
        foreach scale [lsort -unique -real -decreasing [lmap bench $wiring {lindex $bench 2}]] {
            set row [dict merge [dict create case $corner scale $scale] [dict get $cases $corner]]
            foreach bench $wiring {
                lassign $bench name kind own suffix
                if {$own != $scale} {
                    continue
                }
                dict for {figure value} [dict get $measured $name $corner] {
                    dict set row [string range $figure 0 end-[expr {[string length $suffix] + 1}]] $value
                }
            }
            lappend rows $row
        }
    }
    dict create rows $rows limit $limit slowest $slowest fastest $fastest stand_in $stand_in \
        scales [lsort -unique -real -decreasing [lmap bench $wiring {lindex $bench 2}]]
}

# DOCUMENT
# Pairs of cases at typical wiring that differ only in res and cap and give the same tdec
proc thurl::crossings::same_delay {rows} {
    set pairs {}
    set seen {}
    foreach row $rows {
        if {[dict get $row scale] != 1} {
            continue
        }
        set key [list [dict get $row process] [dict get $row vdd] [dict get $row temp]]
        foreach earlier [expr {[dict exists $seen $key] ? [dict get $seen $key] : {}}] {
            if {[dict get $earlier rescap] ne [dict get $row rescap] && [dict get $earlier tdec] == [dict get $row tdec]} {
                lappend pairs [list [dict get $earlier case] [dict get $row case]]
            }
        }
        dict lappend seen $key $row
    }
    return $pairs
}

proc thurl::crossings::table {block result delay_only} {
    set limit [dict get $result limit]
    set lines [list "## $block" "" \
        "| case | process | vdd (V) | temp (C) | res/cap | wiring | tdec (ns) | margin (ns) | status | band (uV) | tau (ps) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row [dict get $result rows] {
        set tdec [dict get $row tdec]
        if {$delay_only} {
            set band "not run"
            set tau "not run"
        } else {
            set band [format %.4g [dict get $row band_uv]]
            set tau [format %.1f [dict get $row tau_ps]]
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %.3f | %+.3f | %s | %s | %s |" \
            [dict get $row case] [dict get $row process] [dict get $row vdd] [dict get $row temp] \
            [dict get $row rescap] [dict get $row scale] $tdec [expr {$limit - $tdec}] \
            [status $tdec $limit] $band $tau]
    }
    set slowest [dict get $result slowest]
    set fastest [dict get $result fastest]
    set summary "The slowest transistor case is $slowest and the fastest is $fastest."
    if {!$delay_only} {
        set wide [widest [dict get $result rows]]
        append summary [format " The widest unresolved band is %.4g uV, at %s with the wiring at %s." \
            [dict get $wide band_uv] [dict get $wide case] [dict get $wide scale]]
    }
    set pairs [lmap pair [same_delay [dict get $result rows]] {format "%s and %s" [lindex $pair 1] [lindex $pair 0]}]
    if {[llength $pairs] == 1} {
        append summary " [lindex $pairs 0] give the same tdec, so the kit's R and C models reach no device that sets the delay."
    } elseif {[llength $pairs]} {
        append summary " [join [lrange $pairs 0 end-1] {, }], and [lindex $pairs end], give the same tdec, so the\
            kit's R and C models reach no device that sets the delay."
    }
    set misses {}
    foreach row [dict get $result rows] {
        if {[status [dict get $row tdec] $limit] eq "miss"} {
            lappend misses "[dict get $row case] with the wiring at [dict get $row scale]"
        }
    }
    if {[llength $misses]} {
        append summary " The delay exceeds $limit ns at [join $misses {, }]."
    } else {
        append summary " The delay is within $limit ns in every case."
    }
    lappend lines "" $summary ""
}

proc thurl::crossings::document {blocks results commit command delay_only} {
    set first [dict get $results [lindex $blocks 0]]
    set limit [dict get $first limit]
    set scales [dict get $first scales]
    set corners [dict get $first stand_in corners]
    set scale [dict get $first stand_in scale]
    set lines [list \
        "<!-- Written by thurl crossings (tclsh bin/thurl crossings, thurl/crossings.tcl) from `$command`\
        at commit $commit. -->" \
        "# Crossings" "" \
        "The delay and resolution benches of each block are run on its extracted netlist at every corner of its\
        sign-off configuration and at the crossings that the specification's ranges allow, which\
        signoff/crossings/NAME.toml adds. A case is a process corner of the transistors with a supply, a\
        temperature and the kit's R and C models. The margin is the delay row's $limit ns minus tdec. The band\
        is the input window that is still unresolved when CLK falls, and tau is the regeneration time constant,\
        both from the resolution bench." "" \
        "A corner switches only the kit's R and C models, so the wiring capacitors of the extracted netlist stay at\
        their typical value at every signed-off corner. The wiring cases therefore scale every extracted capacitor by\
        [join $scales { and by }] at the slowest and at the fastest transistor case. In sign-off the row delay_wiring\
        stands in for them: it runs the delay bench with the wiring at $scale at [join $corners { and }], and\
        tdec_wiring must stay within $limit ns." ""]
    if {$delay_only} {
        lappend lines "The resolution bench is not built yet, so these tables were written with\
            `thurl crossings --delay-only` and give no band or tau." ""
    }
    foreach block $blocks {
        lappend lines {*}[table $block [dict get $results $block] $delay_only]
    }
    join $lines \n
}

proc thurl::crossings::command {root arguments} {
    set delay_only 0
    if {[lindex $arguments 0] eq "--delay-only"} {
        set delay_only 1
        set arguments [lrange $arguments 1 end]
    }
    if {![llength $arguments]} {
        fail "usage: thurl crossings ?--delay-only? NAME ..."
    }
    set commit [thurl::design_commit $root "thurl crossings" results]
    set results {}
    foreach block $arguments {
        dict set results $block [block_rows $root $block signoff/crossings/$block.toml $delay_only]
    }
    set command "thurl crossings[expr {$delay_only ? " --delay-only" : ""}] [join $arguments]"
    set channel [open [file join $root doc crossings.md] w]
    puts $channel [document $arguments $results $commit $command $delay_only]
    close $channel
}
