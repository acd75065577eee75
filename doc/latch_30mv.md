# latch_30mv

latch_30mv is the plain StrongARM latch of latch_10mv, with the same topology, output stage, drawing and layout generator, sized by `thurl size latch_30mv` for an offset sigma of 30 mV. doc/sizing.md gives the rules and doc/prediction.md the prediction against Monte Carlo.

![latch_30mv schematic](schematics/latch_30mv.svg)

## Sizing

| device | W x L (um) | units | role |
|---|---|---|---|
| Mn1, Mn2 | 0.42 x 0.26 | 2 a side | input pair, common centroid with dummies |
| Mtail | 0.695 x 0.15 | 1 | clocked tail |
| Mn3, Mn4 | 0.42 x 0.15 | 1 | latch nMOS |
| Mp1, Mp2 | 0.42 x 0.2 | 1 | latch pMOS |
| Mr1 to Mr4 | 0.42 x 0.15 | 1 | reset of A, A', B, B' |
| Mon1, Mon2 | 0.42 x 0.15 | 1 | output inverter nMOS |
| Mop1, Mop2 | 0.42 x 0.4 | 1 | output inverter pMOS |

A 30 mV target needs a small pair. A unit of the pair's usual aspect, W/L = 1.4, would be too precise even at 0.42 um, so the unit is 0.42 um wide and 0.26 um long. The fit gives it 28.87 mV of threshold sigma, and equation 5 predicts 28.87 mV of offset sigma for two units a side. The small pair makes the latch nMOS weigh more at the input (-0.119 against -0.085 in latch_10mv), but the wide target leaves room for the minimum latch nMOS, which adds 5.92 mV each. The prediction is 30.06 mV, of which the latch devices carry 7.8%.

The fit gives the 0.42 x 0.15 um latch nMOS 49.6 mV, 14% less than the 57.7 mV measured at that grid point and 10.5% less than the card. With the measured figure each latch nMOS would add 6.9 mV and the prediction would be 30.5 mV.

The unit of 0.26 um and the tail of 0.695 um are odd multiples of 5 nm. The kit's device generator centres the gate, and Magic rounds both of its edges outward, so such a unit came out 5 nm too long and LVS failed. The layout generator now draws it one step smaller and stretches it by one step across the middle of the gate. latch_10mv has even sizes only, and its GDS did not change (strmcmp against the GDS before the change). tests/layout.test (layout-5) draws an odd length and an odd width and measures both gates.

## Measured figures

The extracted figures come from `signoff run signoff/latch_30mv.toml` at commit 3c0c3ba, on the layout's netlist from Magic (34.0 fF of wiring in all).

| row | limit | extracted | where |
|---|---|---|---|
| offset sigma | 23.08 to 42.86 mV | 36.51 mV | tt, 40 samples |
| delay | at most 2.5 ns | 1.34 / 1.94 / 0.98 ns | tt / ss / ff |
| energy | at most 150 fJ | 139.1 fJ, 0.1 mV below the trip point | tt |
| area | at most 250 um2 | 165.3 um2 | bounding box |

The sign-off run ended in SIGNOFF PASS, with DRC and LVS clean. The energy at each input of the bench was:

| input from the trip point (mV) | +10 | -10 | +3 | -3 | +1 | -1 | +0.3 | -0.3 | +0.1 | -0.1 |
|---|---|---|---|---|---|---|---|---|---|---|
| energy (fJ) | 126.9 | 126.9 | 130.0 | 130.0 | 132.8 | 132.8 | 135.9 | 136.1 | 138.8 | 139.1 |

The smaller pair puts less capacitance on B and B', so latch_30mv draws about 10 fJ less than latch_10mv at every input and decides faster at every corner.

The 40-sample sigma of 36.51 mV lies 21% above the prediction. It carries an 11% standard error, and doc/prediction.md sets the prediction against 1000 samples.

## Output stage

tests/measure.test runs the check of latch_10mv on this block too (both-high-latch_30mv-tt, -ss and -ff). It finds the trip point of a constant input on the extracted netlist at each corner, runs the trip point and 5 uV either side for four cycles, and fails if the lower of the two outputs ever exceeds VDD/2. The lower output peaks at 0.020 V at tt, 0.021 V at ss and 0.021 V at ff.
