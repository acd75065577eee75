# Written by thurl size (tclsh bin/thurl size latch_10mv) from designs/latch_10mv.targets and data/mismatch.tcl; do not edit
set block latch_10mv
set topology latch
set target_mv 10.0

# SIZES (um, units a device)
set devices {
    Mtail {w 0.6   l 0.15  units 1}
    Mn1   {w 0.7   l 0.5   units 2}
    Mn2   {w 0.7   l 0.5   units 2}
    Mn3   {w 0.42  l 0.305 units 1}
    Mn4   {w 0.42  l 0.305 units 1}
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
    time_ns   0.405
    a_v       1.089
    b_v       0.223
    tail_v    0.050
    i_mn1_ua  12.148
    i_mn3_ua  7.233
}

# WEIGHTS
# Offset change per volt of a source in series with the gate, V(gate) = V(driving net) + delta,
# read once the latch regenerates. A threshold rise of delta moves the offset by minus this.
set weights {
    Mn3 -0.0858
    Mp1 -0.0102
}

# PREDICTION (mV)
# Equation 5 alone, then each latch nMOS and pMOS referred to the input, and the root sum of squares
set prediction {
    unit_sigma_mv 9.530
    side_sigma_mv 6.739
    equation5_mv  9.530
    latch_nmos_mv 2.194
    latch_pmos_mv 0.184
    latch_share   0.096
    total_mv      10.026
}
