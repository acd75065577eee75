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

The latch devices and the output pMOS were first drawn at 1.0 x 0.3 um and 0.84 um. After extraction that sizing gave 152 fJ a decision against the 150 fJ limit, so they were reduced to the sizes above, which also lowered the wiring of A, A', B and B'. The smaller latch devices raise their share of the offset, which the 40-sample figures below show.

## Measured figures

All figures below come from commit 3491904. The sign-off run is `signoff run signoff/latch_10mv.toml` on the extracted layout (Magic extraction with coupling capacitance, no wire resistance). The schematic figures come from `signoff sim signoff/latch_10mv.toml BENCH --schematic` with the same seeds.

| row | limit | extracted | schematic | where |
|---|---|---|---|---|
| offset sigma | 7.69 to 14.29 mV | 10.63 mV | 8.69 mV | tt, 40 samples |
| delay | at most 2.5 ns | 1.31 / 1.76 / 1.02 ns | 0.56 / 0.76 / 0.44 ns | tt / ss / ff |
| energy | at most 150 fJ | 146.7 fJ | 78.7 fJ | tt |
| area | at most 250 um2 | 167.6 um2 | | bounding box |

The sign-off run ended in SIGNOFF PASS, with DRC and LVS clean. The mean offset of the 40 extracted samples is 0.28 mV, and no sample toggled near its trip point (zone of 0 mV in every sample). The nominal extracted layout trips at -1 mV, from the small capacitance differences between mirror nets that remain in the routing.

Equation 5 predicts 9.68 mV. The 40-sample sigma is 10.63 mV after extraction and 8.69 mV on the schematic, so the prediction lies within 10% of the first and 11% of the second. A sigma from 40 samples carries an 11% standard error, so the two figures are not yet a test of the prediction. The 1000-sample run comes with Thurl's fit and the prediction table. The difference between the schematic and the extracted sigma comes from the same 40 mismatch draws and shows that the wiring on A, A', B and B' raises the weight of the latch devices.

Energy is the tightest row, with 3.3 fJ of margin. The wiring of the layout adds about 68 fJ to the schematic's 78.7 fJ. The 5 fF load on each output and the two-inverter clock driver are part of the bench and are counted.

## Run time

One offset sample on the extracted netlist takes 5.6 s of CPU time, against the plan's budget of 7 s for a latch sample. It was measured with `/usr/bin/time signoff sim signoff/latch_10mv.toml offset --samples N --corner tt` for N = 2 (11.5 s) and N = 6 (33.7 s), and taken as the difference over four samples so that the start-up of `signoff` drops out. A whole `signoff run` took 34 s on 8 cores (3 min 32 s of CPU time).
