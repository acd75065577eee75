# latch_30mv

latch_30mv is the plain StrongARM latch of latch_10mv, with the same topology, output stage, drawing and layout generator, sized by `thurl size latch_30mv` for an offset sigma of 30 mV. doc/sizing.md gives the rules and doc/prediction.md the prediction against Monte Carlo.

![latch_30mv schematic](schematics/latch_30mv.svg)

## Sizing

| device | W x L (um) | units | role |
|---|---|---|---|
| Mn1, Mn2 | 0.445 x 0.25 | 2 a side | input pair, common centroid with dummies |
| Mtail | 0.8 x 0.15 | 1 | clocked tail |
| Mn3, Mn4 | 0.42 x 0.25 | 1 | latch nMOS |
| Mp1, Mp2 | 0.7 x 0.15 | 1 | latch pMOS |
| Mr1 to Mr4 | 0.42 x 0.15 | 1 | reset of A, A', B, B' |
| Mon1, Mon2 | 0.42 x 0.15 | 1 | output inverter nMOS |
| Mop1, Mop2 | 0.42 x 0.25 | 1 | output inverter pMOS |

A 30 mV target needs a small pair. No nfet of the pair is shorter than 0.25 um, and a unit of the pair's aspect, W/L = 2.8, would be too precise at that length, so the unit is 0.445 um wide and 0.25 um long. The fit gives it 29.45 mV of threshold sigma, and equation 5 predicts 29.45 mV of offset sigma for two units a side. The small pair makes the latch nMOS weigh more at the input (-0.105 against -0.079 in latch_10mv). At 0.42 x 0.25 um, the shortest length the sizer takes, each latch nMOS has 31.7 mV of threshold sigma and adds 3.33 mV, and each latch pMOS adds 0.48 mV. The prediction is 29.84 mV, of which the latch devices carry 2.5%.

The unit width of 0.445 um is an odd multiple of 5 nm. The kit's device generator centres the gate, and Magic rounds both of its edges outward, so a gate of an odd multiple came out 5 nm too large, and LVS failed on the 0.275 um unit length of an earlier sizing. The layout generator draws such a gate one step smaller and stretches it by one step across its middle. tests/layout.test (layout-5) draws an odd length and an odd width and measures both gates.

## Slow and cold

latch_30mv takes the same fixed sizes as latch_10mv, and the note of latch_10mv gives the hover at slow and cold and the levers. Each attempt below was run as there, on commit d111002 with `signoff sim signoff/latch_30mv.toml delay wiring --corner tt,ss,ff,slow_cold`, `signoff sim signoff/latch_30mv.toml energy --corner tt` and `tclsh tests/resolution.tcl slow_cold`. The sizes and layout of each attempt are listed in the note of latch_10mv, and `thurl size` fits the pair and the latch nMOS of this block to its 30 mV target in each.

| attempt | change | tdec at slow_cold (ns) | with wiring x 1.1 (ns) | energy at tt (fJ) | band at slow_cold (uV) | tau at slow_cold (ps) |
|---|---|---|---|---|---|---|
| 0 | sizes of commit ea0199a | 2.417 | 2.551 | 126.6 | 1633 | 700 |
| 1 | nfet at least 0.25 um long, pair aspect 2.8, tail 0.8 um, latch pMOS 1.0 um, output pMOS 0.42 x 0.25 um | 2.064 | 2.172 | 138.4 | 30.4 | 506 |
| 2 | as 1, latch pMOS 0.7 um | 1.989 | 2.096 | 134.8 | 42.6 | 554 |
| 3 | as 1, tail 1.0 um | 1.994 | 2.099 | 140.2 | 28.2 | 509 |
| 4 | as 2, tail 1.0 um | 1.923 | 2.027 | 136.5 | 40.5 | 559 |
| 5 | as 1, latch pMOS 1.3 um | 2.142 | 2.253 | 141.6 | 40.2 | 485 |
| 6 | as 2, with the layout of commit 315813d (kept) | 1.972 | 2.077 | 132.7 | 35.4 | 510 |

The kept design, attempt 6, meets the 2.5 ns row at every crossing with its wiring at 1.1, with 2.077 ns at the slowest, and the energy row with 132.7 fJ. Against our aims, the energy margin at tt is 11.5%, which meets the aim of 10%. The delay margin at the slowest crossing is 17%, short of the aim of 20% (2.0 ns). No attempt reached 2.0 ns with the wiring at 1.1, because the small pair carries less current at slow and cold than the pair of latch_10mv. The band at slow and cold is 35.4 uV, short of the 10 uV aim, and stays in signoff/pending as band_slow_cold with the best figure of the attempts, 28.2 uV (attempt 3). doc/crossings.md gives every crossing of the kept design. The layout of attempt 6 moved the trip point of the nominal extracted latch from +0.33 mV to -0.98 mV on the energy bench at tt, for the reason given in the note of latch_10mv (section Layout).

## Resolution

`make resolution` at commit e13838c, on the extracted layout (the method is in the note of latch_10mv):

| corner | trip point (mV) | band below (uV) | band above (uV) | band (uV) | tau (ps) | fit rms (ps) |
|---|---|---|---|---|---|---|
| tt | -0.980 | 0.001 | 0.001 | 0.002 | 112.3 | 0.009 |
| ss | -0.734 | 0.001 | 0.001 | 0.002 | 180.5 | 0.005 |
| ff | -1.085 | 0.001 | 0.001 | 0.002 | 77.2 | 0.015 |
| slow_cold | -0.551 | 13.01 | 22.37 | 35.38 | 510.1 | 18.0 |

The band_slow_cold row of the sign-off run measures 42.44 uV with the sign-off's own header, whose simulator options differ from those of the test deck. A band of a few tens of uV at slow and cold moves by that much with the options, while the band at the signed-off corners stays at the 2 nV floor of the search.

## Measured figures

The extracted figures come from `signoff run signoff/latch_30mv.toml` at commit c82a938, on the layout's netlist from Magic (31.9 fF of wiring in all).

| row | limit | extracted | where |
|---|---|---|---|
| offset sigma | 23.08 to 42.86 mV | 32.43 mV | tt, 40 samples |
| delay | at most 2.5 ns | 1.138 / 1.562 / 0.866 / 1.972 ns | tt / ss / ff / slow_cold |
| delay_wiring | at most 2.5 ns | 1.643 / 2.077 ns | ss / slow_cold, wiring x 1.1 |
| energy | at most 150 fJ | 132.7 fJ, 0.1 mV below the trip point, with e_driver 12.5 fJ | tt |
| area | at most 250 um2 | 168.1 um2 | bounding box |
| band_slow_cold (our own) | at most 10 uV | 42.44 uV | slow_cold |

The sign-off run ended in SIGNOFF OPEN, with DRC and LVS clean and band_slow_cold the only item that failed, which is pending. The energy at each input of the bench was:

| input from the trip point (mV) | +10 | -10 | +3 | -3 | +1 | -1 | +0.3 | -0.3 | +0.1 | -0.1 |
|---|---|---|---|---|---|---|---|---|---|---|
| energy (fJ) | 116.0 | 116.1 | 120.1 | 120.3 | 124.0 | 124.2 | 128.3 | 128.6 | 132.2 | 132.7 |

The energy row counts the comparator's own energy, as in latch_10mv (note of latch_10mv, section Energy at the trip point). On the layout and sizing of commit ea0199a the old accounting, with the driver's whole draw, gave 139.1 fJ, and the comparator's own energy is 126.6 fJ (attempt 0 above). The smaller pair puts less capacitance on B and B', so latch_30mv draws about 10 fJ less than latch_10mv at every input. Its smaller pair current makes it slower than latch_10mv at ss and slow_cold.

The 40-sample sigma carries an 11% standard error, and doc/prediction.md sets the prediction against 1000 samples. `thurl proof` holds the prediction to both figures in CI.

## Output stage

tests/measure.test runs the check of latch_10mv on this block too (both-high-latch_30mv-tt, -ss, -ff and -slow_cold). It finds the trip point of a constant input on the extracted netlist at each corner, runs the trip point and 5 uV either side for four cycles, and fails if the lower of the two outputs ever exceeds VDD/2. The lower output peaks at 0.012 V at tt, 0.022 V at ss, 0.007 V at ff and 0.014 V at slow_cold (tests/measure.test at commit fc72ee0).
