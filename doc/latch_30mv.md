# latch_30mv

latch_30mv is the plain StrongARM latch of latch_10mv, with the same topology, output stage, drawing and layout generator, sized by `thurl size latch_30mv` for an offset sigma of 30 mV. doc/sizing.md gives the rules and doc/prediction.md the prediction against Monte Carlo.

![latch_30mv schematic](schematics/latch_30mv.svg)

## Sizing

| device | W x L (um) | units | role |
|---|---|---|---|
| Mn1, Mn2 | 0.42 x 0.275 | 2 a side | input pair, common centroid with dummies |
| Mtail | 0.655 x 0.15 | 1 | clocked tail |
| Mn3, Mn4 | 0.42 x 0.155 | 1 | latch nMOS |
| Mp1, Mp2 | 0.42 x 0.2 | 1 | latch pMOS |
| Mr1 to Mr4 | 0.42 x 0.15 | 1 | reset of A, A', B, B' |
| Mon1, Mon2 | 0.42 x 0.15 | 1 | output inverter nMOS |
| Mop1, Mop2 | 0.42 x 0.4 | 1 | output inverter pMOS |

A 30 mV target needs a small pair. A unit of the pair's usual aspect, W/L = 1.4, would be too precise even at 0.42 um, so the unit is 0.42 um wide and 0.275 um long. The fit gives it 28.54 mV of threshold sigma, and equation 5 predicts 28.54 mV of offset sigma for two units a side. The small pair makes the latch nMOS weigh more at the input (-0.117 against -0.086 in latch_10mv). The fit of the card's own form gives the latch nMOS 55.9 mV of threshold sigma at 0.42 x 0.155 um, close to the 57.7 mV measured at the 0.42 x 0.15 um grid point, so each adds 6.56 mV. The prediction is 30.01 mV, of which the latch devices carry 9.6%.

The first fit, whose form had no area term, gave the 0.42 x 0.15 um latch nMOS 49.6 mV, 14% less than measured, and the sizer then took the minimum length with a pair of 0.42 x 0.26 um.

The unit of 0.275 um and the tail of 0.655 um are odd multiples of 5 nm, and so is the latch nMOS length of 0.155 um. The kit's device generator centres the gate, and Magic rounds both of its edges outward, so such a unit came out 5 nm too long and LVS failed. The layout generator draws it one step smaller and stretches it by one step across the middle of the gate. tests/layout.test (layout-5) draws an odd length and an odd width and measures both gates.

## Measured figures

The extracted figures come from `signoff run signoff/latch_30mv.toml` at commit af68f77, on the layout's netlist from Magic (34.0 fF of wiring in all).

| row | limit | extracted | where |
|---|---|---|---|
| offset sigma | 23.08 to 42.86 mV | 30.59 mV | tt, 40 samples |
| delay | at most 2.5 ns | 1.39 / 2.01 / 1.02 ns | tt / ss / ff |
| energy | at most 150 fJ | 139.1 fJ, 0.1 mV below the trip point | tt |
| area | at most 250 um2 | 165.1 um2 | bounding box |

The sign-off run ended in SIGNOFF PASS, with DRC and LVS clean. The energy at each input of the bench was:

| input from the trip point (mV) | +10 | -10 | +3 | -3 | +1 | -1 | +0.3 | -0.3 | +0.1 | -0.1 |
|---|---|---|---|---|---|---|---|---|---|---|
| energy (fJ) | 126.8 | 126.8 | 129.9 | 130.0 | 132.7 | 132.8 | 135.9 | 136.0 | 138.8 | 139.1 |

The smaller pair puts less capacitance on B and B', so latch_30mv draws about 9 fJ less than latch_10mv at every input and decides faster at every corner.

The 40-sample sigma of 30.59 mV lies 2% above the prediction. It carries an 11% standard error, and doc/prediction.md sets the prediction against 1000 samples. `thurl proof` holds the prediction to both figures in CI.

## Output stage

tests/measure.test runs the check of latch_10mv on this block too (both-high-latch_30mv-tt, -ss and -ff). It finds the trip point of a constant input on the extracted netlist at each corner, runs the trip point and 5 uV either side for four cycles, and fails if the lower of the two outputs ever exceeds VDD/2. The lower output peaks at 0.019 V at tt, 0.021 V at ss and 0.021 V at ff (tests/measure.test at commit 0b2003f).
