# Written by thurl size (tclsh bin/thurl size spread_comparator) from designs/spread_comparator.targets and data/mismatch.tcl; do not edit
set block spread_comparator
set topology spread
set targets {narrow_mv 20 wide_mv 62 fourfold_mv 42}

# SIZES (um, units a device)
set devices {
    Mtail {w 2     l 0.15  units 1}
    Mn1   {w 1     l 1     units 2}
    Mn2   {w 1     l 1     units 2}
    Mn3   {w 1.68  l 0.5   units 1}
    Mn4   {w 1.68  l 0.5   units 1}
    Mp1   {w 1.4   l 0.15  units 1}
    Mp2   {w 1.4   l 0.15  units 1}
    Mr1   {w 0.42  l 0.15  units 1}
    Mr2   {w 0.42  l 0.15  units 1}
    Mr3   {w 0.42  l 0.15  units 1}
    Mr4   {w 0.42  l 0.15  units 1}
    Mon1  {w 0.42  l 0.15  units 1}
    Mop1  {w 0.42  l 0.25  units 1}
    Mon2  {w 0.42  l 0.15  units 1}
    Mop2  {w 0.42  l 0.25  units 1}
    M5    {w 0.42  l 0.315 units 1}
    M6    {w 0.42  l 0.315 units 1}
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
        vthp_v     0.6137
        time_ns    0.2599
        a_v        1.1863
        ap_v       1.1863
        b_v        0.2888
        bp_v       0.2888
        c_v        0.1535
        cp_v       0.1535
        tail_v     0.0248
        i_mn1_ua   16.0258
        i_mn3_ua   18.5633
        i_m5_ua    10.9308
        i_m7_ua    9.9814
        i_msw1_ua  0.0000
    }
    wide {
        vthp_v     0.6137
        time_ns    0.2099
        a_v        1.1863
        ap_v       1.1863
        b_v        0.2724
        bp_v       0.2724
        c_v        0.0816
        cp_v       0.0816
        tail_v     0.0312
        i_mn1_ua   14.9041
        i_mn3_ua   21.8692
        i_m5_ua    17.8521
        i_m7_ua    4.2435
        i_msw1_ua  12.0083
    }
}

# WEIGHTS
# Offset change per volt of a source in series with the gate, V(gate) = V(driving net) + delta: a threshold
# fall of delta for an nfet, a rise of |Vth| by delta for a pfet. Equation 14 linearised with every device's
# own gm, gds and gmbs at the decision instant, and the gate-source copies of the nominal deck.
set weights {
    equation14 {
        narrow {Mn1 -1.0000 M5 -0.1352 M7 -0.1242 Msw1 -0.0000 Mn3 -0.3154 Mn2 1.0000 M6 0.1352 M8 0.1242 Msw2 0.0000 Mn4 0.3154 Mp1 -0.0666 Mp2 0.0666}
        wide {Mn1 -1.0000 M5 -0.3709 M7 -0.0219 Msw1 -0.0204 Mn3 -0.5977 Mn2 1.0000 M6 0.3709 M8 0.0219 Msw2 0.0204 Mn4 0.5977 Mp1 -0.0783 Mp2 0.0783}
    }
    simulated {
        narrow {Mn1 -0.9873 Mn2 0.9873 M5 -0.1945 M6 0.1945 M7 -0.2392 M8 0.2392 Msw1 0.0001 Msw2 -0.0001 Mn3 -0.5805 Mn4 0.5805 Mp1 -0.2906 Mp2 0.2906}
        wide {Mn1 -0.9878 Mn2 0.9878 M5 -0.6697 M6 0.6697 M7 0.0202 M8 -0.0202 Msw1 -0.1442 Msw2 0.1442 Mn3 -1.0066 Mn4 1.0066 Mp1 -0.4902 Mp2 0.4902}
    }
}

# PREDICTION (mV)
# Each mode's sigma by equation 14 and by the simulated weights, and the one the search used; the mean
# is the nominal trip point after a low decision. The fourfold variant has M5 and M6 of twice W and L.
set prediction {
    narrow   {equation14_mv 7.425 simulated_mv 11.343 difference -0.345 basis simulated sigma_mv 11.343 mean_mv 0.000}
    wide     {equation14_mv 14.364 simulated_mv 26.403 difference -0.456 basis simulated sigma_mv 26.403 mean_mv 0.000}
    fourfold {equation14_mv 7.052 simulated_mv 14.944 difference -0.528 basis simulated sigma_mv 14.944 mean_mv 0.000}
}

# TERMS (mV)
# Threshold sigma of each device times its weight, by the basis of its mode
set terms {
    narrow {Mn1 3.08 Mn2 3.08 M5 4.81 M6 4.81 M7 3.80 M8 3.80 Msw1 0.00 Msw2 0.00 Mn3 2.77 Mn4 2.77 Mp1 3.10 Mp2 3.10}
    wide {Mn1 3.08 Mn2 3.08 M5 16.57 M6 16.57 M7 0.32 M8 0.32 Msw1 3.75 Msw2 3.75 Mn3 4.80 Mn4 4.80 Mp1 5.23 Mp2 5.23}
}

# MARGINS
# Figure, sense and limit. stuck_sigmas is the sticking limit at the input over the sigma of the M5, M6
# and latch terms in wide mode: the largest M5 threshold fall at which the comparator still decides low
# with INP at 0.2 V, times the M5 weight (110.5 mV). V_lim, the INN side's current
# over its gm at the decision instant, is 154.2 mV.
set margins {
    narrow_mv    {11.343 max 20}
    wide_mv      {26.403 min 62}
    fourfold_mv  {14.944 max 42}
    switch_share {0.040 max 0.1}
    stuck_sigmas {4.335 min 4}
    range_mv     {105.613 max 700}
}

# SEARCH
# Every nominal deck of the search, in order
set search {
    {deck 1 mode wide m5 0.42x0.15 m7 0.42x0.5 equation14_mv 50.76 simulated_mv 93.16}
    {deck 3 mode wide m5 0.42x0.4 m7 0.42x0.5 equation14_mv 10.73 simulated_mv 18.69}
    {deck 2 mode stuck m5 0.42x0.4 m7 0.42x0.5 shift_mv 240 limit_mv 135.7 sigmas 7.63}
    {deck 5 mode wide m5 0.42x0.3 m7 0.42x0.5 equation14_mv 15.31 simulated_mv 28.43}
    {deck 4 mode stuck m5 0.42x0.3 m7 0.42x0.5 shift_mv 150 limit_mv 103.9 sigmas 3.78}
    {deck 7 mode wide m5 0.42x0.35 m7 0.42x0.5 equation14_mv 12.58 simulated_mv 22.60}
    {deck 6 mode stuck m5 0.42x0.35 m7 0.42x0.5 shift_mv 195 limit_mv 121.4 sigmas 5.60}
    {deck 9 mode wide m5 0.42x0.325 m7 0.42x0.5 equation14_mv 13.80 simulated_mv 25.19}
    {deck 8 mode stuck m5 0.42x0.325 m7 0.42x0.5 shift_mv 165 limit_mv 108.1 sigmas 4.45}
    {deck 11 mode wide m5 0.42x0.315 m7 0.42x0.5 equation14_mv 14.36 simulated_mv 26.40}
    {deck 10 mode stuck m5 0.42x0.315 m7 0.42x0.5 shift_mv 165 limit_mv 110.5 sigmas 4.33}
    {deck 13 mode wide m5 0.42x0.31 m7 0.42x0.5 equation14_mv 14.67 simulated_mv 27.05}
    {deck 12 mode stuck m5 0.42x0.31 m7 0.42x0.5 shift_mv 150 limit_mv 101.6 sigmas 3.89}
    {deck 14 mode narrow m5 0.42x0.315 m7 0.42x0.5 equation14_mv 7.42 simulated_mv 11.34}
    {deck 15 mode wide m5 0.84x0.63 m7 0.42x0.5 equation14_mv 7.05 simulated_mv 14.94}
}
