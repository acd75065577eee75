namespace eval thurl::layout {}

proc thurl::layout::write_units {path block topology ports units} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Written by thurl layout from designs/$block.tcl"
    puts $channel "set block $block"
    puts $channel "set topology $topology"
    puts $channel "set ports {$ports}"
    puts $channel "set units {"
    foreach unit $units {
        puts $channel "    {$unit}"
    }
    puts $channel "}"
    close $channel
}

# Magic in batch, with the kit's startup file
proc thurl::layout::run {units_path layout_directory gds_directory} {
    global env
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set generator [file join $thurl::root layout generator.tcl]
    foreach path [list $rcfile $generator $units_path] {
        if {![file exists $path]} {
            error "thurl layout: $path is missing"
        }
    }
    file mkdir $layout_directory $gds_directory
    set env(THURL_UNITS) $units_path
    set env(THURL_LAYOUT_DIR) $layout_directory
    set env(THURL_GDS_DIR) $gds_directory
    set reader [interp create -safe]
    set channel [open $units_path]
    set failed [catch {$reader eval [read $channel]; $reader eval {set block}} block]
    close $channel
    interp delete $reader
    if {$failed} {
        error "thurl layout: $units_path is garbled: $block"
    }
    set gds [file join $gds_directory $block.gds]
    file delete -force $gds
    set log [file join $layout_directory magic.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $generator < /dev/null > $log 2>@1}]} {
        error "thurl layout: Magic failed on $units_path, see $log"
    }
    if {![file exists $gds]} {
        error "thurl layout: Magic wrote no $gds, see $log"
    }
}
