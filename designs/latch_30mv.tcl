# Written by thurl size (tclsh bin/thurl size latch_30mv) from designs/latch_30mv.targets and data/mismatch.tcl; do not edit
set block latch_30mv
set topology latch
set target_mv 30.0

# SIZES (um, units a device)
set devices {
    Mtail {w 0.655 l 0.15  units 1}
    Mn1   {w 0.42  l 0.275 units 2}
    Mn2   {w 0.42  l 0.275 units 2}
    Mn3   {w 0.42  l 0.155 units 1}
    Mn4   {w 0.42  l 0.155 units 1}
    Mp1   {w 0.42  l 0.2   units 1}
    Mp2   {w 0.42  l 0.2   units 1}
    Mr1   {w 0.42  l 0.15  units 1}
    Mr2   {w 0.42  l 0.15  units 1}
    Mr3   {w 0.42  l 0.15  units 1}
    Mr4   {w 0.42  l 0.15  units 1}
    Mon1  {w 0.42  l 0.15  units 1}
    Mop1  {w 0.42  l 0.4   units 1}
    Mon2  {w 0.42  l 0.15  units 1}
    Mop2  {w 0.42  l 0.4   units 1}
}

# OPERATING POINT
# Nominal schematic at tt with INP = INN = 0.9 V, when A first reaches VDD - |Vthp| after the clock edge.
# The currents are the channel currents of both units of Mn1 and of Mn3.
set operating_point {
    vthp_v    0.711
    time_ns   0.278
    a_v       1.089
    b_v       0.192
    tail_v    0.046
    i_mn1_ua  12.728
    i_mn3_ua  8.722
}

# WEIGHTS
# Offset change per volt of a source in series with the gate, V(gate) = V(driving net) + delta,
# read once the latch regenerates. A threshold rise of delta moves the offset by minus this.
set weights {
    Mn3 -0.1174
    Mp1 -0.0104
}

# PREDICTION (mV)
# Equation 5 alone, then each latch nMOS and pMOS referred to the input, and the root sum of squares
set prediction {
    unit_sigma_mv 28.541
    side_sigma_mv 20.182
    equation5_mv  28.541
    latch_nmos_mv 6.562
    latch_pmos_mv 0.186
    latch_share   0.096
    total_mv      30.013
}
