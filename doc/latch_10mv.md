# latch_10mv

latch_10mv is the plain StrongARM latch of the reference paper (Section II, Fig. 1) with an inverter on each latch output, sized for an offset sigma of 10 mV. `thurl size latch_10mv` writes its sizing, designs/latch_10mv.tcl, from the target in designs/latch_10mv.targets and the mismatch fit in data/mismatch.tcl. doc/sizing.md gives the rules and doc/prediction.md the prediction against Monte Carlo. latch_30mv (doc/latch_30mv.md) is the same circuit sized for 30 mV.

![latch_10mv schematic](schematics/latch_10mv.svg)

## Sizing

| device | W x L (um) | units | role |
|---|---|---|---|
| Mn1, Mn2 | 0.7 x 0.5 | 2 a side | input pair, common centroid with dummies |
| Mtail | 0.6 x 0.15 | 1 | clocked tail |
| Mn3, Mn4 | 0.42 x 0.305 | 1 | latch nMOS |
| Mp1, Mp2 | 0.42 x 0.2 | 1 | latch pMOS |
| Mr1 to Mr4 | 0.42 x 0.15 | 1 | reset of A, A', B, B' |
| Mon1, Mon2 | 0.42 x 0.15 | 1 | output inverter nMOS |
| Mop1, Mop2 | 0.42 x 0.4 | 1 | output inverter pMOS |

The fit gives 9.53 mV of threshold sigma for one 0.7 x 0.5 um unit, so equation 5 predicts 9.53 mV of offset sigma for two units a side. Each latch nMOS has 25.6 mV of threshold sigma and a weight of -0.0858 at the input, and adds 2.19 mV. Each latch pMOS adds 0.18 mV. The prediction is 10.03 mV, of which the latch devices carry 9.6%. The 1000-sample sigma of the extracted layout is in doc/prediction.md.

The first sizing of this block was made by hand from the same equation and the card's own formula, with a pair of 0.7 x 0.5 um units and latch nMOS of 0.42 x 0.3 um. The first fit, whose form had no area term, moved the pair to 0.715 x 0.51 um and the latch nMOS to 0.29 um. The fit of the card's own form gives back the hand-sized pair, and latch nMOS of 0.305 um.

## Output stage

Near the trip point A and A' fall together and hover for a nanosecond or more before they split. A minimum inverter switches above the hover level, so it drives both outputs high while the latch hovers and draws crowbar current the whole time. The first layout had minimum inverters. At ss, 25 uV from the trip point, OUTP and OUTN were both above VDD/2 at the read time, and still at 1.56 V and 1.09 V when CLK fell.

The output pMOS is 0.42 x 0.4 um (commit 3f748bf). Its inverter switches well below the hover level, so an output rises only once its latch node has fallen most of the way to VSS, and the pMOS limits the crowbar current while the node hovers. The load that the delay row assumes is 5 fF on each output, about one sky130_fd_sc_hd input (1.8 fF for a capture latch, 2.3 fF for a gate) and its wire.

tests/measure.test (both-high-tt, both-high-ss and both-high-ff) finds the trip point of a constant input by bisection to 1 uV on the extracted netlist at tt, ss and ff. It then runs the trip point and 5 uV either side for four cycles and fails if the lower of the two outputs ever exceeds VDD/2. Only those three inputs are run at each corner. The lower output peaks at 0.028 V at tt, 0.041 V at ss and 0.023 V at ff (tests/measure.test at commit 0b2003f). With the output pMOS replaced by 0.84 x 0.15 um in the same netlist, the lower output reaches 1.52 V at ss and the check fails, as it should (both-high-strong).

## Regeneration

`make regeneration` measures the regeneration time constant on the extracted layout. It finds the trip point of a constant input by bisection to 12 nV. For inputs 1 mV, 300, 100, 30 and 10 uV below that trip point, it takes the time from the third rising clock edge until A and A' are VDD/2 apart, and fits that time against the logarithm of the input. Inputs below the trip point are used because all of their decisions are low. Above it, the first decision starts from the operating point and can trip a few tenths of a millivolt away, so the third decision follows a different history. Inputs closer than 10 uV are left out, because the trip point moves by about 0.5 uV with the time step.

| corner | trip point (mV) | time constant (ps) | fit rms (ps) | input unresolved when CLK falls |
|---|---|---|---|---|
| tt | 0.2215 | 187 | 0.5 | far below 0.5 uV |
| ss | 0.5655 | 310 | 6.4 | 0.24 uV by the fit |

These figures are from `make regeneration` at commit 2991c93. The unresolved input is extrapolated from the fit to the instant at which CLK falls. The simulation cannot place the trip point more finely than about 0.5 uV, so that window is an estimate and was not run as an input. The README's port section gives these figures.

## Energy at the trip point

A comparator of a stochastic flash ADC sees inputs near its own trip point all the time, so the energy bench measures there. It finds the trip point of a constant input by bisection on the third decision. It then holds each of ten inputs (10, 3, 1, 0.3 and 0.1 mV above and below the trip point) for four cycles and integrates the third and fourth decisions. Every energy is printed as its own figure, and e_decision is the largest. The first decision starts from the operating point and is not used, because it can trip a few tenths of a millivolt away from the later ones.

The first energy bench alternated INP between INN + 10 mV and INN - 10 mV and gave 144.7 fJ on the layout and sizing of commit a747fb7. This bench gives 179.5 fJ on the same layout and sizing, 0.1 mV below the trip point. The row was then mended in recorded steps, each measured with `signoff sim signoff/latch_10mv.toml energy --corner tt` on the extracted netlist.

| step | change | worst energy (fJ) | ss delay (ns) |
|---|---|---|---|
| start | layout and sizing of commit a747fb7 | 179.5 | 1.71 |
| 1 | output pMOS 0.42 x 0.4 um (commit 3f748bf) | 159.8 | 2.19 |
| 2 | layout: verticals kept apart, B reset next to its vertical, latch pMOS drains turned outward, latch nodes on the track nearest the pMOS row, crossing pairs alternating from channel to channel; tail 0.6 um instead of 1.0 um; latch pMOS 0.42 x 0.2 um instead of 0.42 x 0.3 um (commit 1a35bae) | 148.5 | 2.18 |

The three changes of step 2 were made and measured one after another but committed together, so only their sum can be repeated. The other layouts and sizes tried on the way were not kept.

While A and A' hover, the latch pMOS conduct from VDD through the latch nMOS, the input pair and the tail, and the output pMOS conduct into the output nMOS. Closer to the trip point the latch hovers longer, and the energy keeps rising. energy-close-1 (tests/measure.test) runs the energy bench on the extracted netlist with inputs of 10 uV either side of the trip point and gives 155.3 fJ (+10 uV) and 155.5 fJ (-10 uV) at commit 0b2003f. The row's inputs stop at 0.1 mV, as the architecture plan sets them (section Benches), so the row is met. The 10 uV case stays listed in tests/misses. In a flash converter an input lands within 10 uV of a given comparator's trip point only in a small fraction of decisions, so this raises the peak energy but hardly the mean.

## Measured figures

The extracted figures come from `signoff run signoff/latch_10mv.toml` at commit af68f77, on the layout's netlist from Magic (coupling capacitance, no wire resistance, 34.7 fF of wiring in all).

| row | limit | extracted | where |
|---|---|---|---|
| offset sigma | 7.69 to 14.29 mV | 10.83 mV | tt, 40 samples |
| delay | at most 2.5 ns | 1.65 / 2.19 / 1.30 ns | tt / ss / ff |
| energy | at most 150 fJ | 148.6 fJ, 0.1 mV above the trip point | tt |
| area | at most 250 um2 | 170.5 um2 | bounding box |

The sign-off run ended in SIGNOFF PASS, with DRC and LVS clean. The energy at each input of the bench was:

| input from the trip point (mV) | +10 | -10 | +3 | -3 | +1 | -1 | +0.3 | -0.3 | +0.1 | -0.1 |
|---|---|---|---|---|---|---|---|---|---|---|
| energy (fJ) | 135.2 | 134.9 | 138.6 | 138.4 | 141.7 | 141.6 | 145.2 | 145.2 | 148.6 | 148.6 |

Thurl predicts 10.03 mV. The 40-sample sigma of 10.83 mV carries an 11% standard error, and doc/prediction.md sets the prediction against 1000 samples. `thurl proof` holds the prediction to both figures in CI.

## Mismatch draws

An earlier note compared an extracted sigma with a schematic sigma on the same 40 seeds and read the difference as the wiring raising the weight of the latch devices. That reading does not hold. `signoff` gives each device instance the next draw of the sample's seed in netlist order. The schematic has 17 devices in xschem's order and the extracted netlist has 21, with the dummies, in Magic's order, so the two netlists take different draws for the same seed (the design review of the architecture plan, section Review of the first block as built, LR4). Comparisons between netlists need large sample counts, never paired samples.

## Layout

The layout is mirror-symmetric about the axis of the input pair, because the extracted offset is very sensitive to the clock's coupling to A and A'. Crossing mirror pairs take turns at the lower track from channel to channel, and a later ordering step must keep those turns. The nominal extracted layout trips at 0 mV on the offset bench's 1 mV ramp (`signoff sim signoff/latch_10mv.toml offset --samples 0 --corner tt` at commit 2991c93). The energy bench places it at +0.22 mV for a constant input (the sign-off run above).

Every block draws into its own folders, build/xschem/latch_10mv and build/layout/latch_10mv, so `make -j` can build both latches at once.

## Run time

At commit 3aef557 one offset sample on the extracted netlist took 4.6 s of CPU time, against the plan's budget of 7 s for a latch sample. It was measured with `/usr/bin/time signoff sim signoff/latch_10mv.toml offset --samples N --corner tt` for N = 2 and N = 6, and taken as the difference over four samples. `.ci/run` on a clean clone, limited to 2 cores with `taskset`, took 8 min 14 s at commit 0b2003f, with both latches, the fit and both sizings.
