# Sized by hand from equation 5 of the reference paper and the nfet_01v8 mismatch card of the combined sky130 library, until thurl size writes this file.
set block latch_10mv
set topology latch
set target_mv 10.0

# SIZES (um, units a device)
set devices {
    Mtail {w 0.6  l 0.15 units 1}
    Mn1   {w 0.7  l 0.5  units 2}
    Mn2   {w 0.7  l 0.5  units 2}
    Mn3   {w 0.42 l 0.3  units 1}
    Mn4   {w 0.42 l 0.3  units 1}
    Mp1   {w 0.42 l 0.2  units 1}
    Mp2   {w 0.42 l 0.2  units 1}
    Mr1   {w 0.42 l 0.15 units 1}
    Mr2   {w 0.42 l 0.15 units 1}
    Mr3   {w 0.42 l 0.15 units 1}
    Mr4   {w 0.42 l 0.15 units 1}
    Mon1  {w 0.42 l 0.15 units 1}
    Mop1  {w 0.42 l 0.4  units 1}
    Mon2  {w 0.42 l 0.15 units 1}
    Mop2  {w 0.42 l 0.4  units 1}
}

# HAND CALCULATION (mV)
# The card gives sigma = 3.356 mV um / sqrt(W L) x (0.064/L + 0.992) x (0.245/W + 0.965) x (0.056/(W L) + 0.999)
# for nfet_01v8, and 5.856 mV um / sqrt(W L) with no geometry factor for pfet_01v8. A 0.7 x 0.5 um unit has
# 5.673 x 1.120 x 1.315 x 1.159 = 9.68 mV. Two units a side give 9.68 / sqrt(2) = 6.85 mV, and equation 5,
# sigma_Vos = sqrt(2) sigma_Vth(Mn1), gives 9.68 mV.
# The latch nMOS Mn3 and Mn4 (0.42 x 0.3 um) have 9.455 x 1.205 x 1.548 x 1.443 = 25.47 mV each. Their
# threshold reaches the input with a weight of 0.0865, measured on the nominal schematic at tt with a source
# of plus and minus 20 mV in series with the gate, so each adds 2.20 mV. The latch pMOS (0.42 x 0.2 um,
# 20.21 mV, weight 0.0103) add 0.21 mV each, and the reset pMOS (23.33 mV, weight 0.0044 on A and 0.0014
# on B), the output devices and the tail each add 0.10 mV or less. The total is
# sqrt(9.68^2 + 2 x 2.20^2 + 2 x 0.21^2 + 0.03) = 10.18 mV, of which the input pair carries 90.5% of the
# variance and the latch nMOS 9.4%.
set prediction {
    unit_sigma_mv     9.68
    side_sigma_mv     6.85
    equation5_mv      9.68
    latch_nmos_mv     2.20
    latch_pmos_mv     0.21
    total_mv          10.18
}
