# latch_10mv

latch_10mv is the plain StrongARM latch of the reference paper (Section II, Fig. 1) with an inverter on each latch output, sized for an offset sigma of 10 mV. `thurl size latch_10mv` writes its sizing, designs/latch_10mv.tcl, from the target in designs/latch_10mv.targets and the mismatch fit in data/mismatch.tcl. doc/sizing.md gives the rules and doc/prediction.md the prediction against Monte Carlo. latch_30mv (doc/latch_30mv.md) is the same circuit sized for 30 mV.

![latch_10mv schematic](schematics/latch_10mv.svg)

## Sizing

| device | W x L (um) | units | role |
|---|---|---|---|
| Mn1, Mn2 | 0.715 x 0.51 | 2 a side | input pair, common centroid with dummies |
| Mtail | 0.6 x 0.15 | 1 | clocked tail |
| Mn3, Mn4 | 0.42 x 0.29 | 1 | latch nMOS |
| Mp1, Mp2 | 0.42 x 0.2 | 1 | latch pMOS |
| Mr1 to Mr4 | 0.42 x 0.15 | 1 | reset of A, A', B, B' |
| Mon1, Mon2 | 0.42 x 0.15 | 1 | output inverter nMOS |
| Mop1, Mop2 | 0.42 x 0.4 | 1 | output inverter pMOS |

The fit gives 9.49 mV of threshold sigma for one 0.715 x 0.51 um unit, so equation 5 predicts 9.49 mV of offset sigma for two units a side. Each latch nMOS has 26.2 mV of threshold sigma and a weight of -0.085 at the input, and adds 2.23 mV. Each latch pMOS adds 0.18 mV. The prediction is 10.0 mV, of which the latch devices carry 10%. The 1000-sample sigma of the extracted layout is in doc/prediction.md.

The first sizing of this block was made by hand from the same equation and the card's own formula: a pair of 0.7 x 0.5 um units and latch nMOS of 0.42 x 0.3 um, with a hand prediction of 10.18 mV. The sizer moved the pair to 0.715 x 0.51 um and the latch nMOS to 0.29 um, because it meets the target with the full prediction and holds the latch devices at 10% of the variance. On that hand sizing, a Monte Carlo run of the schematic at tt with 320 seeds gave 11.02 mV (95% interval 10.16 to 11.87 mV). For its first 100 seeds, the threshold shift of every instance times its weight reproduced each sample's offset with a gain of 0.996 and a residual of 0.47 mV rms. Those runs were made outside the repository's scripts and are not repeated.

## Output stage

Near the trip point A and A' fall together and hover for a nanosecond or more before they split. With the final sizing they hover at about 0.80 V at tt, 0.76 V at ss and 0.84 V at ff, and with the first sizing at about 0.71 V at ss. A minimum inverter switches above that level, so it drives both outputs high while the latch hovers and draws crowbar current the whole time. The first layout had minimum inverters. At ss, 25 uV from the trip point, OUTP and OUTN were both above VDD/2 at the read time, and still at 1.56 V and 1.09 V when CLK fell.

The output pMOS is now 0.42 x 0.4 um. Its inverter switches well below the hover level, so an output rises only once its latch node has fallen most of the way to VSS, and the pMOS limits the crowbar current while the node hovers. The load that the delay row assumes is 5 fF on each output, about one sky130_fd_sc_hd input (1.8 fF for a capture latch, 2.3 fF for a gate) and its wire. Output pMOS lengths from 0.25 um to 0.7 um were compared on the extracted netlist before the final sizing. The energy at the worst input changed by little more than 1 fJ from 0.4 um to 0.7 um, and the ss delay grows with the length, so 0.4 um was chosen.

tests/measure.test finds the trip point of a constant input by bisection on the extracted netlist at tt, ss and ff. It then runs the trip point and 5 uV either side for four cycles and fails if the lower of the two outputs ever exceeds VDD/2. With the sizing of `thurl size` the lower output peaks at 0.028 V at tt, 0.044 V at ss and 0.025 V at ff (tests/measure.test at commit 3c0c3ba). The hand sizing gave 0.028, 0.043 and 0.023 V, and on it a second harness, with its own bisection on the second decision and the sign-off's ss models with high R and C, gave 0.049 V at ss. With the output pMOS replaced by 0.84 x 0.15 um in the same netlist, the lower output reaches 1.52 V at ss and the check fails, as it should (both-high-strong). On the hand sizing, the minimum 0.42 x 0.15 um pMOS of the first layout would give 0.74 V at ss, below VDD/2 but with little margin.

## Regeneration

`make regeneration` measures the regeneration time constant on the extracted layout. It finds the trip point of a constant input by bisection to 12 nV. For inputs 1 mV, 300, 100, 30 and 10 uV below that trip point, it takes the time from the third rising clock edge until A and A' are VDD/2 apart, and fits that time against the logarithm of the input. Inputs below the trip point are used because all of their decisions are low. Above it, the first decision starts from the operating point and can trip a few tenths of a millivolt away, so the third decision follows a different history. Inputs closer than 10 uV are left out, because the trip point moves by about 0.5 uV with the time step.

| corner | trip point (mV) | time constant (ps) | fit rms (ps) | input unresolved when CLK falls |
|---|---|---|---|---|
| tt | 0.2055 | 182 | 0.6 | far below 0.5 uV |
| ss | 0.5555 | 304 | 5.1 | 0.18 uV by the fit |

These figures are from `make regeneration` at commit 7c9c5ed, with the sizing of `thurl size`. The hand sizing gave 188 ps at tt and 314 ps at ss. On the hand sizing, a second harness, written apart from the first, used its own bisection and both signs of the input down to 1 uV. It gave 186 ps at tt from the inputs below the trip point, and 283 to 293 ps at ss. At ss it also ran inputs 0.07, 0.14 and 0.28 uV from the trip point, and all of them resolved before CLK fell, the closest 0.35 ns before. A third run, with its own bisection on the second decision to about 0.1 uV, found A and A' still at 0.77 V and 0.74 V 0.2 ns before CLK fell, with both outputs at 0.05 V. The window is therefore an estimate, because the simulation cannot place the trip point more finely than about 0.5 uV. The README's port section gives these figures.

## Energy at the trip point

A comparator of a stochastic flash ADC sees inputs near its own trip point all the time, so the energy bench measures there. It finds the trip point of a constant input by bisection on the third decision. It then holds each of ten inputs (10, 3, 1, 0.3 and 0.1 mV above and below the trip point) for four cycles and integrates the third and fourth decisions. Every energy is printed as its own figure, and e_decision is the largest. The first decision starts from the operating point and is not used, because it can trip a few tenths of a millivolt away from the later ones (0.25 mV at ss on the first layout).

The bench of the first issue alternated INP between INN + 10 mV and INN - 10 mV and gave 144.7 fJ. The same layout and sizing (commit a747fb7) measured with this bench gives 179.5 fJ at 0.1 mV below the trip point. The row was then mended in three recorded steps, each measured with `signoff sim signoff/latch_10mv.toml energy --corner tt` on the extracted netlist.

| step | change | worst energy (fJ) | ss delay (ns) |
|---|---|---|---|
| start | layout and sizing of commit a747fb7 | 179.5 | 1.71 |
| 1 | output pMOS 0.42 x 0.4 um (commit 3f748bf) | 159.8 | 2.19 |
| 2 | layout: verticals kept apart, B reset next to its vertical, latch pMOS drains turned outward, latch nodes on the track nearest the pMOS row, crossing pairs alternating from channel to channel | 153.1 | 2.06 |
| 3a | tail 0.6 um instead of 1.0 um | 149.7 | 2.24 |
| 3b | latch pMOS 0.42 x 0.2 um instead of 0.42 x 0.3 um (commit 1a35bae) | 148.5 | 2.18 |

Step 2 cut the wiring of A and A' from 6.27 and 6.36 fF to 5.63 and 5.88 fF, CLK from 3.39 to 3.16 fF and each output from 1.92 to 1.62 fF, while B and B' rose from 4.8 to 5.1 fF. The expensive wiring is coupling more than fF: zeroing one pair of wiring capacitors at a time in the energy bench showed CLK to A or A' at about 10 fJ a fF and A to A' at about 7 fJ a fF, against about 3 fJ a fF for a latch node to a supply. Several layouts were rejected on the way. Turning every pMOS gate up cut 2.6 fF of wiring, but it moved the nominal trip point to +8 mV and did not lower the energy. Some track orders saved another 0.3 fJ but moved the trip point by about 1 mV. Metal 2 tracks of 0.20 um at 0.40 um pitch saved 1.6 fJ but failed DRC on the via enclosure. A 0.42 um tail gave 148.1 fJ but 2.45 ns at ss, too close to the 2.5 ns limit, and latch pMOS of 0.15 um gave 148.7 fJ. Latch nMOS of 0.2 um saved about 2.5 fJ when their size was edited in the extracted netlist of step 1, but they would raise the offset from the latch devices. The sizer later moved the pair to 0.715 x 0.51 um and the latch nMOS to 0.29 um, which gives 148.8 fJ.

The energy of the hand sizing (commit 1a35bae) splits between the supply paths as below, at tt and 10 mV and 0.1 mV from the trip point. The driver figure includes 11.5 fJ a cycle that the bench's two clock inverters draw with no load at all.

| path | 10 mV (fJ) | 0.1 mV (fJ) |
|---|---|---|
| clock driver, both inverters | 33.5 | 33.5 |
| reset of A and A' | 16.6 | 16.6 |
| reset of B and B' | 44.9 | 44.8 |
| latch pMOS | 15.3 | 27.4 |
| output pMOS | 24.8 | 26.3 |
| total | 135.1 | 148.5 |

While A and A' hover, the latch pMOS conduct from VDD through the latch nMOS, the input pair and the tail. Of the 13.4 fJ that the last 0.1 mV adds, 12.1 fJ is this current and 1.5 fJ the output pMOS. Closer to the trip point the latch hovers longer, and the energy keeps rising. It is up to 155.4 fJ at 10 uV, 158.4 fJ at 3 uV and 165.2 fJ at 1 uV from the trip point (the energy bench with those inputs, on the extracted netlist of commit 1a35bae). The row's inputs stop at 0.1 mV, as the specification sets them, so the row is met. The 10 uV case is kept as energy-close-1 in tests/misses. In a flash converter an input lands within 10 uV of a given comparator's trip point only in a small fraction of decisions, so this raises the peak energy but hardly the mean.

## Measured figures

The extracted figures come from `signoff run signoff/latch_10mv.toml` at commit 3c0c3ba, on the layout's netlist from Magic (coupling capacitance, no wire resistance, 34.7 fF of wiring in all).

| row | limit | extracted | where |
|---|---|---|---|
| offset sigma | 7.69 to 14.29 mV | 9.03 mV | tt, 40 samples |
| delay | at most 2.5 ns | 1.63 / 2.16 / 1.30 ns | tt / ss / ff |
| energy | at most 150 fJ | 148.8 fJ, 0.1 mV below the trip point | tt |
| area | at most 250 um2 | 170.8 um2 | bounding box |

The sign-off run ended in SIGNOFF PASS, with DRC and LVS clean. The energy at each input of the bench was:

| input from the trip point (mV) | +10 | -10 | +3 | -3 | +1 | -1 | +0.3 | -0.3 | +0.1 | -0.1 |
|---|---|---|---|---|---|---|---|---|---|---|
| energy (fJ) | 135.5 | 135.2 | 138.8 | 138.7 | 141.9 | 141.8 | 145.5 | 145.4 | 148.8 | 148.8 |

Thurl predicts 10.0 mV. The 40-sample sigma of 9.03 mV carries an 11% standard error, and doc/prediction.md sets the prediction against 1000 samples. With the hand sizing of commit 1a35bae the same row gave 10.43 mV. The sizes changed by too little to explain a 13% drop, and whether the two layouts hand each device the same draw was not checked, so the difference is not read as an effect of the sizing.

## Mismatch draws

The note of the first issue compared an extracted sigma of 10.74 mV with a schematic sigma of 8.69 mV on the same 40 seeds. It read the difference as the wiring raising the weight of the latch devices. That reading does not hold. `signoff` gives each device instance the next draw of the sample's seed in netlist order. The schematic has 17 devices in xschem's order and the extracted netlist has 21, with the dummies, in Magic's order, so the two netlists take different draws for the same seed. Over 300 seeds the offsets of the two netlists for one seed correlate at only about 0.1. The difference between 10.74 mV and 8.69 mV is within the sampling error of two independent 40-sample sigmas. Comparisons between netlists need large sample counts, never paired samples.

## Layout

The layout is mirror-symmetric about the axis of the input pair, because the extracted offset is very sensitive to the clock's coupling to A and A'. An earlier layout with 1.7 fF from CLK to A' against 0.8 fF to A had a mean offset of -19.75 mV. The nominal extracted layout trips at 0 mV on the offset bench's 1 mV ramp (`signoff sim signoff/latch_10mv.toml offset --samples 0 --corner tt`). The energy bench places it at +0.21 mV for a constant input. Crossing mirror pairs take turns at the lower track from channel to channel, and a later ordering step must keep those turns. Without this the trip point moved to -0.54 mV.

## Run time

At commit 3aef557 one offset sample on the extracted netlist took 4.6 s of CPU time, against the plan's budget of 7 s for a latch sample. It was measured with `/usr/bin/time signoff sim signoff/latch_10mv.toml offset --samples N --corner tt` for N = 2 and N = 6, and taken as the difference over four samples. The energy bench now runs 27 transients instead of one, about 9 s on the extracted netlist. `.ci/run` on a clean clone, limited to 2 cores with `taskset`, took 4 min 16 s at commit 37e3b6b, with latch_10mv alone. With the fit, both sizings and latch_30mv it took 8 min 34 s at commit a7f79cb.
