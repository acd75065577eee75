# Written by thurl size (tclsh bin/thurl size latch_10mv) from designs/latch_10mv.targets and data/mismatch.tcl; do not edit
set block latch_10mv
set topology latch
set target_mv 10.0

# SIZES (um, units a device)
set devices {
    Mtail {w 0.8   l 0.15  units 1}
    Mn1   {w 0.98  l 0.35  units 2}
    Mn2   {w 0.98  l 0.35  units 2}
    Mn3   {w 0.42  l 0.28  units 1}
    Mn4   {w 0.42  l 0.28  units 1}
    Mp1   {w 0.7   l 0.15  units 1}
    Mp2   {w 0.7   l 0.15  units 1}
    Mr1   {w 0.42  l 0.15  units 1}
    Mr2   {w 0.42  l 0.15  units 1}
    Mr3   {w 0.42  l 0.15  units 1}
    Mr4   {w 0.42  l 0.15  units 1}
    Mon1  {w 0.42  l 0.15  units 1}
    Mop1  {w 0.42  l 0.25  units 1}
    Mon2  {w 0.42  l 0.15  units 1}
    Mop2  {w 0.42  l 0.25  units 1}
}

# OPERATING POINT
# Nominal schematic at tt with INP = INN = 0.9 V, when A first reaches VDD - |Vthp| after the clock edge.
# The currents are the channel currents of both units of Mn1 and of Mn3.
set operating_point {
    vthp_v    0.617
    time_ns   0.279
    a_v       1.183
    b_v       0.258
    tail_v    0.055
    i_mn1_ua  20.178
    i_mn3_ua  11.754
}

# WEIGHTS
# Offset change per volt of a source in series with the gate, V(gate) = V(driving net) + delta,
# read once the latch regenerates. A threshold rise of delta moves the offset by minus this.
set weights {
    Mn3 -0.0785
    Mp1 -0.0148
}

# PREDICTION (mV)
# Equation 5 alone, then each latch nMOS and pMOS referred to the input, and the root sum of squares
set prediction {
    unit_sigma_mv 9.400
    side_sigma_mv 6.647
    equation5_mv  9.400
    latch_nmos_mv 2.197
    latch_pmos_mv 0.223
    latch_share   0.099
    total_mv      9.905
}
