namespace eval thurl::benches {
    # benches of each topology, and the folder of their control scripts under benches/
    variable kinds {
        latch  {offset delay energy resolution}
        spread {offset delay energy kickback mode}
    }
    variable folders {latch {} spread spread}
}

proc thurl::benches::kinds {topology} {
    variable kinds
    if {![dict exists $kinds $topology]} {
        error "no benches for topology '$topology'"
    }
    dict get $kinds $topology
}

# The control script of a bench, relative to the root
proc thurl::benches::control {topology kind} {
    variable folders
    if {$kind ni [kinds $topology]} {
        error "no bench '$kind' for topology '$topology'"
    }
    file join benches {*}[dict get $folders $topology] $kind.ctl
}

proc thurl::benches::fet {name type w d g s b} {
    list $name [thurl::schematic::symbol_of $type] \
        "name=$name\nL=0.15\nW=$w\nbody=$b\nnf=1\nmult=1\nmodel=$type\nspiceprefix=X" \
        [list D $d G $g S $s]
}

proc thurl::benches::source {name value plus {minus 0}} {
    list $name vsource.sym "name=$name value=\"[thurl::schematic::quote $value]\"" [list p $plus m $minus]
}

# Supplies, the clock source and its two-inverter driver on its own supply, output loads. Vclk reads the
# current into the CLK pin, and i(Vclk) is positive for current from the driver into the pin.
proc thurl::benches::common {} {
    list \
        [source Vdd {{vdd}} VDD] \
        [source Vdrv {{vdd}} VDRV] \
        [source Vck {pulse(0 {vdd} 5n 50p 50p 4.95n 10n)} CK0] \
        [fet MD1 nfet_01v8 0.42 CK1 CK0 0 0] \
        [fet MD2 pfet_01v8 0.84 CK1 CK0 VDRV VDRV] \
        [fet MD3 nfet_01v8 0.42 CK2 CK1 0 0] \
        [fet MD4 pfet_01v8 0.84 CK2 CK1 VDRV VDRV] \
        [source Vclk 0 CK2 CLK] \
        [list Cp capa.sym "name=Cp value=5f m=1" {p OUTP m 0}] \
        [list Cn capa.sym "name=Cn value=5f m=1" {p OUTN m 0}]
}

# The inputs of a bench. INN takes 0.9 V straight from Vinn, except in the kickback bench, where it is fed
# through Rref with Cref at the pin. The spread comparator's S comes from Vs, which the control scripts
# switch with alter.
proc thurl::benches::inputs {topology kind} {
    if {$kind ni [kinds $topology]} {
        error "no bench '$kind' for topology '$topology'"
    }
    set result {}
    if {$kind ne "kickback"} {
        lappend result [source Vinn 0.9 INN]
    }
    switch -- $kind {
        offset {
            lappend result \
                [source Vstart 0.2 RSTART] \
                [source Vstep 0.05 RSTEP] \
                [list Binp bsource.sym \
                    "name=Binp VAR=V FUNC=\"v(RSTART) + v(RSTEP)*(time - 5n)/10n\" m=1" \
                    {p INP m 0}]
        }
        delay {
            lappend result [source Vinp 0.91 INP]
        }
        energy - mode {
            lappend result [source Vinp 0.9 INP]
        }
        kickback {
            lappend result \
                [source Vinp 0.91 INP] \
                [source Vref 0.9 REF] \
                [list Rref res.sym "name=Rref value=1k m=1" {P INN M REF}] \
                [list Cref capa.sym "name=Cref value=1p m=1" {p INN m 0}]
        }
        resolution {
            lappend result [source Vcoarse 0.9 INPC] [source Vfine 0 INP INPC]
        }
    }
    if {$topology eq "spread"} {
        lappend result [source Vs 0 S]
    }
    return $result
}

# ngspice reads the values of compose as one expression, so "10 -10" becomes 0 and "1.2.3" becomes
# 1.2 and 0.3. Every value must be a plain unsigned number.
proc thurl::benches::check_lists {control_path control} {
    set found 0
    foreach line [split $control \n] {
        if {![regexp {^\s*compose\s+(\w+)\s+values\s*(.*)$} $line -> name values]} {
            continue
        }
        incr found
        if {[llength $values] == 0} {
            error "$control_path: compose $name has no values"
        }
        foreach value $values {
            if {![regexp {^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?$} $value]} {
                error "$control_path: compose $name has '$value', which is not a plain unsigned number"
            }
        }
    }
    return $found
}

proc thurl::benches::write {directory block topology kind control_path} {
    set channel [open $control_path]
    set control [read $channel]
    close $channel
    check_lists $control_path $control
    thurl::schematic::testbench [file join $directory tb_${block}_$kind.sch] \
        $block [thurl::circuit::ports $topology] [concat [common] [inputs $topology $kind]] $control \
        "designs/$block.tcl and [control $topology $kind]"
}
