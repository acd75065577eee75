# latch_10mv

latch_10mv is the plain StrongARM latch of the reference paper (Section II, Fig. 1) with an inverter on each latch output, sized for an offset sigma of 10 mV. The sizing in designs/latch_10mv.tcl was made by hand from equation 5 and the nfet_01v8 mismatch card of the combined sky130 library. Thurl's fit and sizer will replace it.

## Sizing

| device | W x L (um) | units | role |
|---|---|---|---|
| Mn1, Mn2 | 0.7 x 0.5 | 2 a side | input pair, common centroid with dummies |
| Mtail | 1.0 x 0.15 | 1 | clocked tail |
| Mn3, Mn4 | 0.42 x 0.3 | 1 | latch nMOS |
| Mp1, Mp2 | 0.42 x 0.3 | 1 | latch pMOS |
| Mr1 to Mr4 | 0.42 x 0.15 | 1 | reset of A, A', B, B' |
| Mon1, Mon2 | 0.42 x 0.15 | 1 | output inverter nMOS |
| Mop1, Mop2 | 0.42 x 0.15 | 1 | output inverter pMOS |

The card gives 9.68 mV of threshold sigma for one 0.7 x 0.5 um unit, so each side of the pair has 6.85 mV and equation 5 predicts 9.68 mV of offset sigma. The hand calculation leaves the latch devices out.

The first sizing had a 2 um tail, latch devices of 1.0 x 0.3 um and 0.84 um output pMOS. Its first layout gave 230 fJ a decision after extraction, against the 150 fJ limit. The energy was brought down in steps, each measured with `signoff sim signoff/latch_10mv.toml energy --corner tt` on the extracted netlist of a state that was not committed: 174 fJ with a 1 um tail, a smaller clock driver in the bench and the mirror-symmetric layout, 152 fJ with latch devices of 0.6 x 0.3 um and 0.42 um output pMOS, and 146.7 fJ with the latch devices at 0.42 x 0.3 um (commit 3491904). Smaller latch devices have more threshold mismatch, and their share of the offset is not yet known from a run of its own.

## Measured figures

The extracted figures come from `signoff run signoff/latch_10mv.toml` at commit 3aef557, on the layout's netlist from Magic (coupling capacitance, no wire resistance, 35.8 fF of wiring in all). The schematic figures come from `signoff sim signoff/latch_10mv.toml BENCH --schematic` at commit 3491904, which has the same sizing and benches, with the same seeds.

| row | limit | extracted | schematic | where |
|---|---|---|---|---|
| offset sigma | 7.69 to 14.29 mV | 10.74 mV | 8.69 mV | tt, 40 samples |
| delay | at most 2.5 ns | 1.26 / 1.71 / 0.98 ns | 0.56 / 0.76 / 0.44 ns | tt / ss / ff |
| energy | at most 150 fJ | 144.7 fJ | 78.7 fJ | tt |
| area | at most 250 um2 | 167.6 um2 | | bounding box |

The sign-off run ended in SIGNOFF PASS, with DRC and LVS clean. The mean offset of the 40 extracted samples is 1.75 mV, within the 1.7 mV standard error of a 40-sample mean, and no sample toggled near its trip point (a zone of 0 mV in every sample). The nominal extracted layout trips at 0 mV (`signoff sim signoff/latch_10mv.toml offset --samples 0 --corner tt`).

Equation 5 predicts 9.68 mV. The 40-sample sigma is 10.74 mV after extraction and 8.69 mV on the schematic, 11% above and 10% below the prediction. A sigma from 40 samples carries an 11% standard error, so these figures do not yet test the prediction. The 1000-sample run comes with Thurl's fit and the prediction table. Both figures come from the same 40 mismatch draws, so their difference shows that the wiring on A, A', B and B' raises the weight of the latch devices.

Energy is the tightest row, with 5.3 fJ of margin. The wiring adds about 66 fJ to the schematic's 78.7 fJ, most of it on A, A', B and B', which swing fully at every decision, and on CLK. The 5 fF load on each output and the two-inverter clock driver are part of the bench and are counted. The layout is mirror-symmetric about the axis of the input pair because the extracted offset is very sensitive to the clock's coupling to A and A'. An earlier layout with 1.7 fF from CLK to A' against 0.8 fF to A had a mean offset of -19.75 mV, which made the -10 mV delay case fail to flip the latch.

## Run time

One offset sample on the extracted netlist takes 4.6 s of CPU time, against the plan's budget of 7 s for a latch sample. It was measured at commit 3aef557 with `/usr/bin/time signoff sim signoff/latch_10mv.toml offset --samples N --corner tt` for N = 2 (13.4 s) and N = 6 (31.8 s), and taken as the difference over four samples so that the start-up of `signoff` drops out. The same measurement at commit 3491904 gave 5.6 s, so the figure varies by about 1 s with the load on the machine. A whole `signoff run` took 32 s on 8 cores (3 min 37 s of CPU time), and `.ci/run` on a clean clone limited to 2 cores with `taskset` took 258 s at commit 52b5ed6.
