namespace eval thurl::circuit {
    namespace export ports devices units

    # PLAIN LATCH
    # name type drain gate source body group
    variable latch_devices {
        Mtail nfet_01v8 tail CLK  VSS  VSS nmos
        Mn1   nfet_01v8 B    INP  tail VSS pair
        Mn2   nfet_01v8 Bp   INN  tail VSS pair
        Mn3   nfet_01v8 A    Ap   B    VSS nmos
        Mn4   nfet_01v8 Ap   A    Bp   VSS nmos
        Mp1   pfet_01v8 A    Ap   VDD  VDD pmos
        Mp2   pfet_01v8 Ap   A    VDD  VDD pmos
        Mr1   pfet_01v8 A    CLK  VDD  VDD pmos
        Mr2   pfet_01v8 Ap   CLK  VDD  VDD pmos
        Mr3   pfet_01v8 B    CLK  VDD  VDD pmos
        Mr4   pfet_01v8 Bp   CLK  VDD  VDD pmos
        Mon1  nfet_01v8 OUTP A    VSS  VSS nmos
        Mop1  pfet_01v8 OUTP A    VDD  VDD pmos
        Mon2  nfet_01v8 OUTN Ap   VSS  VSS nmos
        Mop2  pfet_01v8 OUTN Ap   VDD  VDD pmos
    }
    variable latch_ports {CLK INP INN OUTP OUTN VDD VSS}

    # SPREAD COMPARATOR
    # The latch with the cross-coupled triode pair M5/M6, the series pair M7/M8 and the switches set by S.
    # The branches return to the tail, so that they draw no current while CLK is low.
    variable spread_devices [concat $latch_devices {
        M5    nfet_01v8 B    Ap   C    VSS branch
        M6    nfet_01v8 Bp   A    Cp   VSS branch
        M7    nfet_01v8 C    Ap   tail VSS branch
        M8    nfet_01v8 Cp   A    tail VSS branch
        Msw1  nfet_01v8 C    S    tail VSS branch
        Msw2  nfet_01v8 Cp   S    tail VSS branch
    }]
    variable spread_ports {CLK INP INN S OUTP OUTN VDD VSS}
}

proc thurl::circuit::ports {topology} {
    variable ${topology}_ports
    if {![info exists ${topology}_ports]} {
        error "unknown topology '$topology'"
    }
    return [set ${topology}_ports]
}

# One dict a device, in the order of the table
proc thurl::circuit::devices {topology} {
    variable ${topology}_devices
    if {![info exists ${topology}_devices]} {
        error "unknown topology '$topology'"
    }
    set result {}
    foreach {name type d g s b group} [set ${topology}_devices] {
        lappend result $name [dict create type $type d $d g $g s $s b $b group $group]
    }
    return $result
}

# Every unit as its own instance, named DEVICE_K
proc thurl::circuit::units {topology sizing} {
    set result {}
    dict for {name device} [devices $topology] {
        set size [dict get $sizing $name]
        for {set k 1} {$k <= [dict get $size units]} {incr k} {
            lappend result [dict merge $device [dict create \
                name ${name}_$k device $name index $k \
                w [dict get $size w] l [dict get $size l]]]
        }
    }
    return $result
}
