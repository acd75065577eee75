# Fit and sizing

Thurl sizes a latch in two steps. `thurl fit` measures the threshold mismatch of nfet_01v8 and pfet_01v8 on the combined sky130 library and writes data/mismatch.tcl. `thurl size NAME` reads that file and the target in designs/NAME.targets, sizes the latch from equation 5 of the reference paper, refers the latch devices to the input with weights from a nominal run of the candidate, and writes designs/NAME.tcl with the prediction term by term. Both files are committed, and the sign-off of each block holds them equal to what CI rebuilds from source.

## Mismatch fit

`thurl fit` writes one deck a device type with every geometry of the grid (W of 0.42, 0.6, 1 and 4 um by L of 0.15, 0.25, 0.5 and 1 um), 200 diode-connected instances a geometry, each fed 1 uA times W/L. It loads the section tt_mm of `libs.tech/combined/sky130.lib.spice` and reads Vgs of every instance from one operating point. In that library only the threshold carries mismatch, so the spread of Vgs is the threshold sigma. The nfet deck runs with seed 1 and the pfet deck with seed 2. Both decks hold their instances in the same order, so with one seed the two tables were the same draws and their sampling errors agreed point by point.

The fitted form follows the card. The nfet_01v8 threshold term of the combined card is its constant (3.356 mV um) over sqrt(W L mult) times (0.992 + 0.064/L)(0.965 + 0.245/W)(0.999 + 0.056/(W L)), and the pfet_01v8 term (5.856 mV um) has no geometry factor. Thurl fits

- nfet_01v8: sigma = A_VT (1 + kL/L)(1 + kW/W)(1 + kA/(W L)) / sqrt(W L),
- pfet_01v8: sigma = A_VT (1 + kL/L) / sqrt(W L),

by least squares on the logarithm, with damped Gauss-Newton steps from all terms at zero. A_VT is the mean of the log ratios for given terms, so only the terms are searched. A step that would make a factor negative at a tenth of the smallest size is refused, and a fit that has not settled after 200 steps stops `thurl fit`.

| device | A_VT (mV um) | kL (um) | kW (um) | kA (um2) | worst residual |
|---|---|---|---|---|---|
| nfet_01v8 | 3.381 | 0.0267 | 0.1448 | 0.1091 | +8.4% at 0.6 x 1 um |
| pfet_01v8 | 6.194 | -0.0317 | | | -9.0% at 0.6 x 0.5 um |

Every point of both tables lies within the 15% that the miss rule allows, and 200 instances carry about 5% of sampling error. The form used before, A_VT (1 + kL/L)(1 + kW/W) / sqrt(W L), could not follow the card's area factor, which nearly doubles the sigma of a 0.42 x 0.15 um nfet. It missed four corner points of the nfet grid by 15 to 20%, and at 0.42 x 0.15 um, where the spread comparator's M5/M6 will sit, it lay 10.5% under the card. The nfet table is unchanged by the new seeds, because the nfet deck keeps seed 1.

The hand check (tests/fit.test, fit-card-1 to fit-card-8) takes the card's formula with the constants read from the card itself.

| device | W x L (um) | fit (mV) | card (mV) | fit against card |
|---|---|---|---|---|
| nfet_01v8 | 0.42 x 0.15 | 58.29 | 55.45 | +5.1% |
| nfet_01v8 | 1 x 0.5 | 7.02 | 7.15 | -1.7% |
| nfet_01v8 | 4 x 1 | 1.85 | 1.84 | +0.3% |
| pfet_01v8 | 4 x 1 | 3.00 | 2.93 | +2.4% |
| pfet_01v8 | 0.42 x 0.15 | 19.46 | 23.33 | -16.6% |

The pfet at 0.42 x 0.15 um misses the 10% of the check, and fit-card-8 is listed in tests/misses. The fit is not at fault there. The Monte Carlo table itself lies 11 to 20% under the card's plain 5.856 mV um / sqrt(W L) at L = 0.15 um for every width (20.79 mV measured at 0.42 x 0.15 um), so the Vgs spread that the deck measures on a short pfet is smaller than the card's threshold term, and the fitted length term follows the table. The latches use pfets only as latch, reset and output devices, whose share of the offset is under 1% of the variance.

The same command fits the square law of each grid geometry at tt (27 C), ss (100 C) and ff (-40 C) from nominal I-V points of the diode-connected device. The nfet points lie between 0.7 and 1.1 V of |Vgs|, around the bias of the input pair. The pfet points lie between 1.0 and 1.4 V, because a pfet of 0.5 um or longer is still in weak inversion below about 1.1 V, where a square law gives no usable threshold. The fit stores the threshold and k' = beta L / W. fit-square-check-nfet_01v8 and fit-square-check-pfet_01v8 (tests/fit.test) simulate a 1 x 0.5 um device of each type in a deck of their own, at a |Vgs| halfway between two sweep points (0.875 V and 1.225 V), and hold its current to the fitted square law within 10%. At tt they agree within 1%. The plain latch uses only the pfet threshold, which places the instant at which its operating point is read. The equation 14 sizer of the spread comparator will use the rest.

A fit makes five ngspice runs, started together with one thread each. A mismatch run holds about 2.7 GB, because ngspice copies the kit's binned models into every instance. `make fit-size-time` times the fit and both sizings on two cores and writes doc/fit_size_time.txt with its commit, and doc/prediction.md quotes it.

## Sizing the plain latch

designs/NAME.targets gives the topology and the target sigma. Thurl sizes the latch so that its full prediction, equation 5 and the latch devices together, meets the target.

| device | rule |
|---|---|
| Mn1, Mn2 | two units a side, or four when two cannot reach the target inside the grid; each unit keeps W/L = 2.8 and is at least 0.25 um long, and a unit too small for that aspect at 0.25 um is made narrower, down to 0.42 um |
| Mtail | 0.8 x 0.15 um |
| Mn3, Mn4 | 0.42 um wide, the shortest L of at least 0.25 um that keeps the latch devices within 10% of the target's variance |
| Mp1, Mp2 | 0.7 x 0.15 um |
| Mr1 to Mr4, Mon1, Mon2 | 0.42 x 0.15 um |
| Mop1, Mop2 | 0.42 x 0.25 um |

The fixed sizes are those at which both latches meet their delay rows at slow and cold (ss, -40 C, 1.6 V) with their wiring 10% up, and latch_10mv its energy row at tt. There the supply is little more than the nfet and pfet thresholds together, so the latch hovers near its trip point with A and A' at about 0.7 V. The nfet threshold is highest at L = 0.15 um, so no nfet of the pair or latch is shorter than 0.25 um, and a wide, short latch pMOS has the lowest |Vth|. The output pMOS of 0.42 x 0.25 um keeps the inverter threshold below the hover level at every corner. The aspect of the pair sets its current, so both sizings share the operating point, and only the area of the unit follows the target. Each attempt and its figures are in the note of each block.

The latch share of 10% leaves half of the 20% that the architecture plan allows (section Sizing the plain latch) for the error of the weights. Sizes are snapped to the 5 nm grid. A target that needs a unit narrower than 0.42 um, a pair larger than four units of the largest unit in the grid, or a latch nMOS longer than the grid, stops `thurl size` with an error that says which.

### Weights of the latch devices

Thurl writes its own deck of the candidate with four copies of the latch, each with its own two-inverter clock driver: the nominal latch, the latch with INP raised by 10 uV, and the latch with a 0.1 mV source in series with the gate of Mn3 or of Mp1, oriented V(gate) = V(driving net) + delta. One transient at tt runs all four. When the differential of A and A' of the raised-input copy reaches 0.1 V, the differential of each gate copy over that of the input copy, scaled by the two steps, is the device's weight at the input. The weight is written as the offset change per volt of the gate source. A threshold rise moves the offset by minus the weight.

The architecture plan (section Sizing the plain latch) refers the latch devices through the ratio of their transconductances at the decision instant of the paper, when A first reaches VDD - |Vthp|. At that instant Mn3 still works as a cascode on B and the latch pMOS have not yet conducted, so the ratio there gives too little weight to both. Thurl therefore reads the weights at 0.1 V of differential, once the latch regenerates, and stores the operating point at the paper's instant beside them. latch-weight-1 below holds the weight read there to the offset bench.

Each weight depends on the sizes, so Thurl repeats the sizing with the weights of the last deck until the sizes stop changing, at most five decks.

Two tests hold this step to a second simulation. latch-weight-1 (tests/measure.test) puts 20 mV either way in series with the gate of Mn3 on the schematic's offset bench, with a final ramp of 0.2 mV a cycle, and holds the offset change within 20% of Thurl's weight. sizer-deck-1 (tests/sizer.test) runs the schematic's energy bench with INP = INN and holds the time at which A reaches VDD - |Vthp|, and B, the tail and the channel currents of Mn1 and Mn3 at that time, to the operating point in the sizing file. The currents are channel currents, read from the devices, because at that instant the capacitances of the pair carry a third of the current at its drains.

## Sizings

Written by `thurl size` with the fit of data/mismatch.tcl (commit 80b098f):

| | latch_10mv | latch_30mv |
|---|---|---|
| target (mV) | 10 | 30 |
| Mn1, Mn2 (um) | 2 x 0.98 x 0.35 a side | 2 x 0.445 x 0.25 a side |
| Mtail (um) | 0.8 x 0.15 | 0.8 x 0.15 |
| Mn3, Mn4 (um) | 0.42 x 0.28 | 0.42 x 0.25 |
| weight of Mn3, Mp1 | -0.0785, -0.0148 | -0.1052, -0.0317 |
| equation 5 alone (mV) | 9.400 | 29.452 |
| each latch nMOS (mV) | 2.197 | 3.332 |
| each latch pMOS (mV) | 0.223 | 0.478 |
| share of the latch devices | 9.9% | 2.5% |
| prediction (mV) | 9.905 | 29.835 |

In latch_30mv the pair is small, so Mn3 weighs more at the input. Its latch nMOS are at the shortest length of 0.25 um, where the latch devices take only 2.5% of the variance, so the pair takes the rest, and its unit is 0.445 um wide at 0.25 um, narrower than the aspect, because a unit of that aspect would be too precise.
