# Fit and sizing

Thurl sizes a latch in two steps. `thurl fit` measures the threshold mismatch of nfet_01v8 and pfet_01v8 on the combined sky130 library and writes data/mismatch.tcl. `thurl size NAME` reads that file and the target in designs/NAME.targets, sizes the latch from equation 5 of the reference paper, refers the latch devices to the input with weights from a nominal run of the candidate, and writes designs/NAME.tcl with the prediction term by term. Both files are committed, and the sign-off of each block holds them equal to what CI rebuilds from source.

## Mismatch fit

`thurl fit` writes one deck a device type with every geometry of the grid (W of 0.42, 0.6, 1 and 4 um by L of 0.15, 0.25, 0.5 and 1 um), 200 diode-connected instances a geometry, each fed 1 uA times W/L. It loads the section tt_mm of `libs.tech/combined/sky130.lib.spice` with seed 1 and reads Vgs of every instance from one operating point. In that library only the threshold carries mismatch, so the spread of Vgs is the threshold sigma.

It fits sigma = A_VT (1 + kL/L)(1 + kW/W) / sqrt(W L) by least squares on the logarithm.

| device | A_VT (mV um) | kL (um) | kW (um) | worst residual |
|---|---|---|---|---|
| nfet_01v8 | 2.261 | 0.1853 | 0.6148 | +19.7% at 4 x 1 um |
| pfet_01v8 | 5.929 | -0.0258 | 0.0126 | -10.5% at 0.42 x 1 um |

Four nfet points miss the fit by more than 15%, and `thurl fit` prints them:

| W x L (um) | measured (mV) | fitted (mV) | residual |
|---|---|---|---|
| 0.42 x 0.15 | 57.66 | 49.61 | +16.2% |
| 0.42 x 1 | 8.618 | 10.19 | -15.4% |
| 4 x 0.15 | 6.282 | 7.528 | -16.5% |
| 4 x 1 | 1.85 | 1.546 | +19.7% |

The misses come from the form, not from the search. The card's nfet term carries a third factor, 0.056/(W L) + 0.999, which doubles the sigma of a 0.42 x 0.15 um device and which the two factors of the form cannot follow. Three attempts were made. The least-squares fit on the logarithm misses by up to 19.7%. A dense search over kL and kW, run outside the repository's scripts, found no better least-squares point. A fit of the same form that minimises the largest residual, run over the measured table with a script outside the repository, still misses by 18.7% (A_VT 2.318 mV um, kL 0.175 um, kW 0.6 um), so no choice of the three coefficients brings every point within 15%. The misses lie at the corners of the grid. At the sizes that the two latches use, the fit stays within 2% of the card for the input pairs and the latch nMOS of latch_10mv, and gives 10.5% less than the card for the 0.42 x 0.15 um latch nMOS of latch_30mv. The row thurl:fit:nfet_01v8 stays in signoff/pending with these figures.

The hand check of the fit (tests/fit.test, fit-card-1 to fit-card-4) takes the card's own formula, 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8 over sqrt(W L), times the nfet geometry factor. The test reads the constants from the card. At 1 x 0.5 um the card gives 7.15 mV and the fit 7.08 mV. At 4 x 1 um for the pfet the card gives 2.93 mV and the fit 2.90 mV. Both are within the 10% that the check allows.

The same command fits the square law of each grid geometry at tt (27 C), ss (100 C) and ff (-40 C) from nominal I-V points of the diode-connected device. The nfet points lie between 0.7 and 1.1 V of |Vgs|, around the bias of the input pair. The pfet points lie between 1.0 and 1.4 V, because a pfet of 0.5 um or longer is still in weak inversion below about 1.1 V, where a square law gives no usable threshold. The fit stores the threshold and k' = beta L / W. fit-square-check-nfet_01v8 and fit-square-check-pfet_01v8 (tests/fit.test) simulate a 1 x 0.5 um device of each type in a deck of their own, at a |Vgs| halfway between two sweep points (0.875 V and 1.225 V), and hold its current to the fitted square law within 10%. At tt they agree within 1%. The plain latch uses only the pfet threshold, which places the instant at which its operating point is read. The equation 14 sizer of the spread comparator will use the rest.

A fit makes five ngspice runs, started together with one thread each. A mismatch run holds about 2.7 GB, because ngspice copies the kit's binned models into every instance. On this machine one fit took 20.4 s of wall time and 40 s of user CPU time (`/usr/bin/time tclsh bin/thurl fit` on 8 cores). That is twice the 20 CPU seconds that the architecture plan budgets for the fit (section Run-time budget). The time of the fit and both sizings on two cores is in doc/prediction.md.

## Sizing the plain latch

designs/NAME.targets gives the topology and the target sigma. Thurl sizes the latch so that its full prediction, equation 5 and the latch devices together, meets the target.

| device | rule |
|---|---|
| Mn1, Mn2 | two units a side, or four when two cannot reach the target inside the grid; each unit keeps W/L = 1.4, the aspect of the first latch_10mv, and a unit too small for that aspect at 0.42 um is made 0.42 um wide and shorter |
| Mtail | W/L 1.43 times the W/L of one side of the pair, at least 0.42 um wide, L 0.15 um |
| Mn3, Mn4 | 0.42 um wide, the shortest L that keeps the latch devices within 10% of the target's variance |
| Mp1, Mp2, Mr1 to Mr4, output inverters | the sizes at which latch_10mv met its delay, energy and output rows |

The aspect of the pair sets its current, so both sizings keep the operating point at which the tail, latch and reset devices were set for delay and energy, and only the area of the unit follows the target. The latch share of 10% leaves half of the 20% that the architecture plan allows (section Sizing the plain latch) for the error of the weights. Sizes are snapped to the 5 nm grid. A target that needs a unit narrower than 0.42 um, a pair larger than four units of the largest unit in the grid, or a latch nMOS longer than the grid, stops `thurl size` with an error that says which.

### Weights of the latch devices

Thurl writes its own deck of the candidate with four copies of the latch, each with its own two-inverter clock driver: the nominal latch, the latch with INP raised by 10 uV, and the latch with a 0.1 mV source in series with the gate of Mn3 or of Mp1, oriented V(gate) = V(driving net) + delta. One transient at tt runs all four. When the differential of A and A' of the raised-input copy reaches 0.1 V, the differential of each gate copy over that of the input copy, scaled by the two steps, is the device's weight at the input. The weight is written as the offset change per volt of the gate source. A threshold rise moves the offset by minus the weight.

The architecture plan (section Sizing the plain latch) refers the latch devices through the ratio of their transconductances at the decision instant of the paper, when A first reaches VDD - |Vthp|. At that instant Mn3 still works as a cascode on B and the latch pMOS have not yet conducted. On the latch_10mv schematic of commit ddb684a, the same four copies read when A first reached 1.35 V (|Vthp| taken as 0.45 V, before the fit existed) gave 0.059 for Mn3 and almost nothing for Mp1, while the offset bench with gate sources had measured 0.0865 and 0.0103 (doc/latch_10mv.md of that commit). Read as the latch regenerates, the ratios settled at 0.0850 to 0.0860 for Mn3 and 0.0097 to 0.0103 for Mp1 once the differential passed 10 mV. These readings were made outside the repository's scripts. Thurl therefore reads the weights at 0.1 V of differential, and stores the operating point at the paper's instant beside them.

Each weight depends on the sizes, so Thurl repeats the sizing with the weights of the last deck until the sizes stop changing. latch_10mv settled after three decks and latch_30mv after two.

Two tests hold this step to a second simulation. latch-weight-1 (tests/measure.test) puts 20 mV either way in series with the gate of Mn3 on the schematic's offset bench, with a final ramp of 0.2 mV a cycle, and holds the offset change within 20% of Thurl's weight. sizer-deck-1 (tests/sizer.test) runs the schematic's energy bench with INP = INN and holds the time at which A reaches VDD - |Vthp|, and B, the tail and the channel currents of Mn1 and Mn3 at that time, to the operating point in the sizing file. The currents are channel currents, read from the devices, because at that instant the capacitances of the pair carry a third of the current at its drains.

## Sizings

Written by `thurl size` at commit 3c0c3ba:

| | latch_10mv | latch_30mv |
|---|---|---|
| target (mV) | 10 | 30 |
| Mn1, Mn2 (um) | 2 x 0.715 x 0.51 a side | 2 x 0.42 x 0.26 a side |
| Mtail (um) | 0.6 x 0.15 | 0.695 x 0.15 |
| Mn3, Mn4 (um) | 0.42 x 0.29 | 0.42 x 0.15 |
| weight of Mn3, Mp1 | -0.0850, -0.0096 | -0.1192, -0.0100 |
| equation 5 alone (mV) | 9.494 | 28.872 |
| each latch nMOS (mV) | 2.225 | 5.915 |
| each latch pMOS (mV) | 0.176 | 0.183 |
| share of the latch devices | 10.0% | 7.8% |
| prediction (mV) | 10.005 | 30.060 |

In latch_30mv the pair is small, so Mn3 weighs more at the input, but its target leaves room for the minimum latch nMOS. The unit of 0.42 x 0.26 um has a W/L of 1.62, above the aspect of 1.4, because a unit of that aspect at 0.42 um would be too precise. The pair of latch_30mv therefore has 3.23 squares a side against 2.80 for latch_10mv, and its tail is wider by the same ratio.

## Prediction against Monte Carlo

Against 1000 samples of each extracted layout at tt, the prediction lies 7.5% under the measured 10.82 mV of latch_10mv and 3.4% under the 31.11 mV of latch_30mv (doc/prediction.md, `make mc1000` at commit 3c0c3ba). Both are inside the 30% of the proof and the 10% that we aim for. `make mc1000` took about 7 minutes a block on this machine's 8 cores.

For latch_10mv we looked at where the 7.5% comes from. The same 1000 seeds on the schematic gave 9.80 mV, and the prediction lies 2.0% above that (`signoff sim signoff/latch_10mv.toml offset --samples 1000 --corner tt --schematic` at commit 7c9c5ed, whose sizing is that of 3c0c3ba). The schematic and the extracted netlist take different draws for the same seed, so the two figures are independent, each with a 2.2% standard error. The layout therefore raises the sigma by about 10%. Gate sources of plus and minus 20 or 50 mV on the extracted netlist, with the 0.2 mV final ramp of latch-weight-1, gave these weights:

| device | weight, Thurl | weight, schematic | weight, extracted layout |
|---|---|---|---|
| Mn3 | -0.085 | -0.090 | -0.100 |
| Mp1 | -0.0096 | | -0.014 |
| Mr1 | | | +0.004 |
| Mr3, Mon1, Mop1, Mtail | | | under 0.002 |

With the weights of the extracted layout the prediction would be 10.19 mV, which covers less than 2% of the 10%. The rest was not traced. These gate-source runs were made with a script outside the repository on the extracted netlist that tests/measure.test writes.

## Run time

`thurl size latch_10mv` took 19.5 s and `thurl size latch_30mv` 10.9 s of wall time on this machine, almost all of it the model load of each nominal deck. Limited to two cores (`taskset -c 0,1 make fit-size-time` at commit 7c9c5ed), the fit and both sizings took 85.3 s of wall time and 130.2 s of CPU time, under the two minutes that we aim for. An earlier run of the same target took 75.5 s.
