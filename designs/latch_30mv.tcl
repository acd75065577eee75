# Written by thurl size (tclsh bin/thurl size latch_30mv) from designs/latch_30mv.targets and data/mismatch.tcl; do not edit
set block latch_30mv
set topology latch
set target_mv 30.0

# SIZES (um, units a device)
set devices {
    Mtail {w 0.8   l 0.15  units 1}
    Mn1   {w 0.445 l 0.25  units 2}
    Mn2   {w 0.445 l 0.25  units 2}
    Mn3   {w 0.42  l 0.25  units 1}
    Mn4   {w 0.42  l 0.25  units 1}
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
    time_ns   0.230
    a_v       1.183
    b_v       0.265
    tail_v    0.045
    i_mn1_ua  16.599
    i_mn3_ua  11.919
}

# WEIGHTS
# Offset change per volt of a source in series with the gate, V(gate) = V(driving net) + delta,
# read once the latch regenerates. A threshold rise of delta moves the offset by minus this.
set weights {
    Mn3 -0.1052
    Mp1 -0.0317
}

# PREDICTION (mV)
# Equation 5 alone, then each latch nMOS and pMOS referred to the input, and the root sum of squares
set prediction {
    unit_sigma_mv 29.452
    side_sigma_mv 20.826
    equation5_mv  29.452
    latch_nmos_mv 3.332
    latch_pmos_mv 0.478
    latch_share   0.025
    total_mv      29.835
}
