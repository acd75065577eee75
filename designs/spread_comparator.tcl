# Written by thurl size (tclsh bin/thurl size spread_comparator) from designs/spread_comparator.targets and data/mismatch.tcl; do not edit
set block spread_comparator
set topology spread
set targets {narrow_mv 20 wide_mv 62 fourfold_mv 42}

# SIZES (um, units a device)
set devices {
    Mtail {w 1     l 0.15  units 1}
    Mn1   {w 0.42  l 1     units 2}
    Mn2   {w 0.42  l 1     units 2}
    Mn3   {w 1.26  l 0.5   units 1}
    Mn4   {w 1.26  l 0.5   units 1}
    Mp1   {w 1     l 0.15  units 1}
    Mp2   {w 1     l 0.15  units 1}
    Mr1   {w 0.42  l 0.15  units 1}
    Mr2   {w 0.42  l 0.15  units 1}
    Mr3   {w 0.42  l 0.15  units 1}
    Mr4   {w 0.42  l 0.15  units 1}
    Mon1  {w 0.42  l 0.15  units 1}
    Mop1  {w 0.42  l 0.25  units 1}
    Mon2  {w 0.42  l 0.15  units 1}
    Mop2  {w 0.42  l 0.25  units 1}
    M5    {w 0.42  l 0.5   units 1}
    M6    {w 0.42  l 0.5   units 1}
    M7    {w 0.42  l 0.5   units 1}
    M8    {w 0.42  l 0.5   units 1}
    Msw1  {w 0.42  l 0.3   units 1}
    Msw2  {w 0.42  l 0.3   units 1}
}

# OPERATING POINT
# Nominal schematic at tt with INP = INN = 0.9 V after one decision with INP below INN, when A first
# reaches VDD - |Vthp| after the clock edge. The currents are those of every unit of a device.
set operating_point {
    narrow {
        vthp_v     0.6075
        time_ns    0.2817
        a_v        1.1925
        ap_v       1.1925
        b_v        0.3016
        bp_v       0.3016
        c_v        0.1315
        cp_v       0.1315
        tail_v     0.0297
        i_mn1_ua   7.0346
        i_mn3_ua   12.4476
        i_m5_ua    9.1911
        i_m7_ua    8.1613
        i_msw1_ua  0.0000
    }
    wide {
        vthp_v     0.6075
        time_ns    0.2330
        a_v        1.1925
        ap_v       1.1925
        b_v        0.2875
        bp_v       0.2875
        c_v        0.0729
        cp_v       0.0729
        tail_v     0.0372
        i_mn1_ua   6.5039
        i_mn3_ua   14.4413
        i_m5_ua    13.0772
        i_m7_ua    3.0540
        i_msw1_ua  8.5488
    }
}

# WEIGHTS
# Offset change per volt of a source in series with the gate, V(gate) = V(driving net) + delta: a threshold
# fall of delta for an nfet, a rise of |Vth| by delta for a pfet. Equation 14 linearised with every device's
# own gm, gds and gmbs at the decision instant, and the gate-source copies of the nominal deck.
set weights {
    equation14 {
        narrow {Mn1 -1.0000 M5 -0.3283 M7 -0.1878 Msw1 -0.0000 Mn3 -0.4995 Mn2 1.0000 M6 0.3283 M8 0.1878 Msw2 0.0000 Mn4 0.4995 Mp1 -0.1250 Mp2 0.1250}
        wide {Mn1 -1.0000 M5 -0.6986 M7 -0.0258 Msw1 -0.0240 Mn3 -0.8528 Mn2 1.0000 M6 0.6986 M8 0.0258 Msw2 0.0240 Mn4 0.8528 Mp1 -0.1432 Mp2 0.1432}
    }
    simulated {
        narrow {Mn1 -0.9859 Mn2 0.9859 M5 -0.3735 M6 0.3735 M7 -0.2903 M8 0.2903 Msw1 0.0001 Msw2 -0.0001 Mn3 -0.9143 Mn4 0.9143 Mp1 -0.5551 Mp2 0.5550}
        wide {Mn1 -0.9874 Mn2 0.9874 M5 -1.0575 M6 1.0575 M7 0.0868 M8 -0.0868 Msw1 -0.1564 Msw2 0.1564 Mn3 -1.4361 Mn4 1.4361 Mp1 -0.8622 Mp2 0.8622}
    }
}

# PREDICTION (mV)
# Each mode's sigma by equation 14 and by the simulated weights, and the one the search used; the mean
# is the nominal trip point after a low decision. The fourfold variant has M5 and M6 of twice W and L.
set prediction {
    narrow   {equation14_mv 13.292 simulated_mv 18.669 difference -0.288 basis simulated sigma_mv 18.669 mean_mv 0.000}
    wide     {equation14_mv 19.654 simulated_mv 32.556 difference -0.396 basis simulated sigma_mv 32.556 mean_mv 0.000}
    fourfold {equation14_mv 12.249 simulated_mv 34.041 difference -0.640 basis simulated sigma_mv 34.041 mean_mv 0.002}
}

# TERMS (mV)
# Threshold sigma of each device times its weight, by the basis of its mode
set terms {
    narrow {Mn1 6.33 Mn2 6.33 M5 5.93 M6 5.93 M7 4.61 M8 4.61 Msw1 0.00 Msw2 0.00 Mn3 5.37 Mn4 5.37 Mp1 7.00 Mp2 7.00}
    wide {Mn1 6.34 Mn2 6.34 M5 16.79 M6 16.79 M7 1.38 M8 1.38 Msw1 4.07 Msw2 4.07 Mn3 8.43 Mn4 8.43 Mp1 10.87 Mp2 10.87}
}

# MARGINS
# Figure, sense and limit. stuck_sigmas is the sticking limit at the input over the sigma of the M5, M6
# and latch terms in wide mode: the largest M5 threshold fall at which the comparator still decides low
# with INP at 0.2 V, times the M5 weight (126.9 mV). V_lim, the INN side's current
# over its gm at the decision instant, is 158.1 mV.
set margins {
    narrow_mv    {18.669 max 20}
    wide_mv      {32.556 min 62}
    fourfold_mv  {34.041 max 42}
    switch_share {0.031 max 0.1}
    stuck_sigmas {4.133 min 4}
    range_mv     {130.223 max 700}
}

# SEARCH
# Every nominal deck of the search, in order
set search {
    {deck 1 mode wide m5 0.42x0.15 m7 0.42x0.5 equation14_mv 122.30 simulated_mv 236.95}
    {deck 3 mode wide m5 0.42x0.4 m7 0.42x0.5 equation14_mv 25.44 simulated_mv 44.65}
    {deck 2 mode stuck m5 0.42x0.4 m7 0.42x0.5 shift_mv 75 limit_mv 96.8 sigmas 2.26}
    {deck 5 mode wide m5 0.42x0.5 m7 0.42x0.5 equation14_mv 19.65 simulated_mv 32.56}
    {deck 4 mode stuck m5 0.42x0.5 m7 0.42x0.5 shift_mv 120 limit_mv 126.9 sigmas 4.13}
    {deck 7 mode wide m5 0.42x0.45 m7 0.42x0.5 equation14_mv 22.12 simulated_mv 37.65}
    {deck 6 mode stuck m5 0.42x0.45 m7 0.42x0.5 shift_mv 90 limit_mv 104.7 sigmas 2.92}
    {deck 9 mode wide m5 0.42x0.475 m7 0.42x0.5 equation14_mv 20.80 simulated_mv 34.91}
    {deck 8 mode stuck m5 0.42x0.475 m7 0.42x0.5 shift_mv 105 limit_mv 116.4 sigmas 3.52}
    {deck 11 mode wide m5 0.42x0.49 m7 0.42x0.5 equation14_mv 20.09 simulated_mv 33.46}
    {deck 10 mode stuck m5 0.42x0.49 m7 0.42x0.5 shift_mv 105 limit_mv 113.1 sigmas 3.58}
    {deck 13 mode wide m5 0.42x0.495 m7 0.42x0.5 equation14_mv 19.87 simulated_mv 33.00}
    {deck 12 mode stuck m5 0.42x0.495 m7 0.42x0.5 shift_mv 105 limit_mv 112.1 sigmas 3.60}
    {deck 14 mode narrow m5 0.42x0.5 m7 0.42x0.5 equation14_mv 13.29 simulated_mv 18.67}
    {deck 15 mode wide m5 0.84x1 m7 0.42x0.5 equation14_mv 12.25 simulated_mv 34.04}
}
