# Sized by hand from equation 5 of the reference paper and the nfet_01v8 mismatch card of the combined sky130 library, until thurl size writes this file.
set block latch_10mv
set topology latch
set target_mv 10.0

# SIZES (um, units a device)
set devices {
    Mtail {w 1.0  l 0.15 units 1}
    Mn1   {w 0.7  l 0.5  units 2}
    Mn2   {w 0.7  l 0.5  units 2}
    Mn3   {w 0.42 l 0.3  units 1}
    Mn4   {w 0.42 l 0.3  units 1}
    Mp1   {w 0.42 l 0.3  units 1}
    Mp2   {w 0.42 l 0.3  units 1}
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
# for nfet_01v8. A 0.7 x 0.5 um unit has 5.673 x 1.120 x 1.315 x 1.159 = 9.68 mV. Two units a side give
# 9.68 / sqrt(2) = 6.85 mV, and equation 5, sigma_Vos = sqrt(2) sigma_Vth(Mn1), gives 9.68 mV.
# The latch devices are left out of this hand calculation.
set prediction {
    unit_sigma_mv 9.68
    side_sigma_mv 6.85
    equation5_mv  9.68
}
