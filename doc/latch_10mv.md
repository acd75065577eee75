# latch_10mv

latch_10mv is the plain StrongARM latch of the reference paper (Section II, Fig. 1) with an inverter on each latch output, sized for an offset sigma of 10 mV. `thurl size latch_10mv` writes its sizing, designs/latch_10mv.tcl, from the target in designs/latch_10mv.targets and the mismatch fit in data/mismatch.tcl. doc/sizing.md gives the rules and doc/prediction.md the prediction against Monte Carlo. latch_30mv (doc/latch_30mv.md) is the same circuit sized for 30 mV.

![latch_10mv schematic](schematics/latch_10mv.svg)

## Sizing

| device | W x L (um) | units | role |
|---|---|---|---|
| Mn1, Mn2 | 0.98 x 0.35 | 2 a side | input pair, common centroid with dummies |
| Mtail | 0.8 x 0.15 | 1 | clocked tail |
| Mn3, Mn4 | 0.42 x 0.28 | 1 | latch nMOS |
| Mp1, Mp2 | 0.7 x 0.15 | 1 | latch pMOS |
| Mr1 to Mr4 | 0.42 x 0.15 | 1 | reset of A, A', B, B' |
| Mon1, Mon2 | 0.42 x 0.15 | 1 | output inverter nMOS |
| Mop1, Mop2 | 0.42 x 0.25 | 1 | output inverter pMOS |

The fit gives 9.40 mV of threshold sigma for one 0.98 x 0.35 um unit, so equation 5 predicts 9.40 mV of offset sigma for two units a side. Each latch nMOS has 28.0 mV of threshold sigma and a weight of -0.0785 at the input, and adds 2.20 mV. Each latch pMOS adds 0.22 mV. The prediction is 9.91 mV, of which the latch devices carry 9.9%. The 1000-sample sigma of the extracted layout is in doc/prediction.md.

The first sizing of this block was made by hand from the same equation and the card's own formula, with a pair of 0.7 x 0.5 um units and latch nMOS of 0.42 x 0.3 um. The fit of the card's own form kept that pair, with latch nMOS of 0.305 um. The pair moved to 0.98 x 0.35 um when the latch was mended for slow and cold (below).

## Slow and cold

At ss, -40 C and 1.6 V the supply is little more than the nfet and pfet thresholds together. Near its trip point the latch then hovers with A and A' at about 0.7 V and B and the tail near 0 V, and regenerates slowly. On the sizes of commit ea0199a this was the slowest case of all, 2.446 ns against 2.186 ns at the signed-off ss corner, and with its wiring 10% up it missed the 2.5 ns row. The band of inputs still unresolved when CLK fell was 693 uV wide there.

Two facts of the kit set the levers. The nfet threshold is highest at L = 0.15 um, so a longer pair and latch nMOS see more overdrive. A wide, short pfet has the lowest |Vth|, so a wider latch pMOS at 0.15 um turns on earlier in the hover. Every attempt below keeps the offset target, since `thurl size` sizes the pair and the latch nMOS for it in each case. Each was run on commit d111002, with the sizer's fixed sizes changed as stated, `thurl size` for both latches, `signoff sim signoff/latch_10mv.toml delay wiring --corner tt,ss,ff,slow_cold`, `signoff sim signoff/latch_10mv.toml energy --corner tt` and `make resolution` limited to slow_cold (`tclsh tests/resolution.tcl slow_cold`). Attempt 2 is the sizing of commit 80b098f.

| attempt | sizes | tdec at slow_cold (ns) | with wiring x 1.1 (ns) | energy at tt (fJ) | band at slow_cold (uV) | tau at slow_cold (ps) |
|---|---|---|---|---|---|---|
| 0 | commit ea0199a: pair 0.7 x 0.5 um, tail 0.6 x 0.15 um, latch nMOS 0.42 x 0.305 um, latch pMOS 0.42 x 0.2 um, output pMOS 0.42 x 0.4 um | 2.446 | 2.571 | 136.1 | 693 | 735 |
| 1 | pair aspect 2.8 with no nfet under 0.25 um (pair 0.98 x 0.35 um, latch nMOS 0.42 x 0.28 um), tail 0.8 x 0.15 um, latch pMOS 1.0 x 0.15 um, output pMOS 0.42 x 0.25 um | 1.695 | 1.781 | 148.6 | 11.2 | 479 |
| 2 | as 1, latch pMOS 0.7 x 0.15 um | 1.647 | 1.732 | 144.8 | 17.6 | 536 |
| 3 | as 1, tail 1.0 x 0.15 um | 1.637 | 1.720 | 150.8 | 12.4 | 496 |
| 4 | as 2, tail 1.0 x 0.15 um | 1.593 | 1.675 | 147.1 | 19.8 | 552 |
| 5 | as 1, latch pMOS 1.3 x 0.15 um | 1.748 | 1.834 | 151.9 | 14.1 | 495 |
| 6 | as 2, with the layout of commit 315813d (drains of the B reset pMOS and the output nMOS turned to their gates, drains of the A reset pMOS turned outward) | 1.618 | 1.699 | 142.8 | 13.7 | 480 |

The energy column counts the comparator's own energy (Energy at the trip point, below), which is 12.5 fJ under the old accounting for each attempt. Attempts 0 to 5 use the layout generator of commit d111002, and attempt 6 was run in the same way with the generator of commit 315813d.

Attempt 6 is the design that was kept. It meets the 2.5 ns row at every crossing with its wiring at 1.1, with 1.699 ns at the slowest, and the energy row with 142.8 fJ.

We aimed for 20% of delay margin at every crossing (2.0 ns), 10% of energy margin at tt (135 fJ) and a band under 10 uV at slow and cold. The delay aim is met with 32% of margin at the slowest crossing. The energy margin is 4.8%, short of the aim. The band is 13.7 uV, short of the aim, and stays in signoff/pending as band_slow_cold with the best figure of the attempts. The band follows the time constant at slow and cold, 479 to 552 ps in every attempt, and each sizing that narrows it draws more energy. The layout of attempt 6 takes 0.9 fF off B and B' and 0.3 fF off A and A', which narrows the band and saves 2 fJ, and the wiring cases of doc/crossings.md show how strongly the band follows the capacitance on the latch nodes. Attempt 1 gives the narrowest band, 11.2 uV, at 148.6 fJ, 0.9% under the energy row, which leaves nothing for the spread comparator's M5 to M8 on A and A'. A larger tail speeds the decision but widens the band, and a latch pMOS of 1.3 um is slower than one of 1.0 um, so neither carries the band under 10 uV within the energy row. doc/crossings.md gives every crossing of the kept design.

## Output stage

Near the trip point A and A' fall together and hover before they split. A minimum inverter switches above the hover level, so it drives both outputs high while the latch hovers and draws crowbar current the whole time. The first layout had minimum inverters. At ss, 25 uV from the trip point, OUTP and OUTN were both above VDD/2 at the read time, and still at 1.56 V and 1.09 V when CLK fell.

The output pMOS was made 0.42 x 0.4 um (commit 3f748bf), and is 0.42 x 0.25 um since the latch was mended for slow and cold. Its inverter switches below the hover level, so an output rises only once its latch node has fallen most of the way to VSS, and the pMOS limits the crowbar current while the node hovers. The load that the delay row assumes is 5 fF on each output, about one sky130_fd_sc_hd input (1.8 fF for a capture latch, 2.3 fF for a gate) and its wire.

tests/measure.test (both-high-tt, both-high-ss, both-high-ff and both-high-slow_cold) finds the trip point of a constant input by bisection to 1 uV on the extracted netlist at each corner. It then runs the trip point and 5 uV either side for four cycles and fails if the lower of the two outputs ever exceeds VDD/2. Only those three inputs are run at each corner. The lower output peaks at 0.013 V at tt, 0.024 V at ss, 0.008 V at ff and 0.012 V at slow_cold (tests/measure.test at commit fc72ee0). With the output pMOS replaced by 1.26 x 0.15 um in the same netlist, the lower output reaches 0.95 V at ss and the check fails, as it should (both-high-strong).

## Resolution

`make resolution` runs the resolution check on the extracted layout. It finds the trip point of a constant input by bisection on the third decision, to 0.75 nV, with INP set by a source on the 1 uV grid and a fine source in series with it. Each edge of the band is then searched from 1 nV to 2 mV from the trip point, by bisection on the logarithm of the distance, where an input is unresolved when OUTP and OUTN are less than VDD/2 apart as CLK falls. The time constant is fitted to the time from the third rising clock edge until A and A' are VDD/2 apart, for inputs 1.5, 3, 6, 12 and 24 times the lower band edge (or 1 uV, when the edge is closer) below the trip point. The search of each edge ends after 12 steps, so an edge is known to about 0.4% of its distance.

| corner | trip point (mV) | band below (uV) | band above (uV) | band (uV) | tau (ps) | fit rms (ps) |
|---|---|---|---|---|---|---|
| tt | -0.686 | 0.001 | 0.001 | 0.002 | 106.6 | 0.006 |
| ss | -0.512 | 0.001 | 0.001 | 0.002 | 173.5 | 0.010 |
| ff | -0.741 | 0.001 | 0.001 | 0.002 | 73.3 | 0.007 |
| slow_cold | -0.352 | 4.28 | 9.43 | 13.70 | 480.1 | 24.8 |

These figures are from `make resolution` at commit e13838c. An edge of 0.001 uV was resolved at the first step of its search. The band_slow_cold row of the sign-off run measures 13.42 uV with the sign-off's own header. The README's port section gives these figures. tests/resolution.test holds the band at tt under 1 uV and at slow_cold under 10 uV (listed in tests/misses), and checks the band of a clock-high phase cut to 1.45 ns against the band at 1.7 ns scaled by exp(0.25 ns / tau), 350.3 uV against 351.9 uV.

## Energy at the trip point

A comparator of a stochastic flash ADC sees inputs near its own trip point all the time, so the energy bench measures there. It finds the trip point of a constant input by bisection on the third decision. It then holds each of ten inputs (10, 3, 1, 0.3 and 0.1 mV above and below the trip point) for four cycles and integrates the third and fourth decisions. Every energy is printed as its own figure, and e_decision is the largest. The first decision starts from the operating point and is not used, because it can trip a few tenths of a millivolt away from the later ones.

The energy of a decision is the energy drawn from VDD plus VDD times the charge that enters the CLK pin while CLK rises. A source of 0 V in series with the pin (Vclk) reads that charge. The bench's clock driver is two inverters of kit transistors on their own supply, and its own losses (its first stage, its internal node and the crowbar current of both stages) are printed beside the row as e_driver. Before commit 04b8edb the row counted the driver's whole draw instead. On the layout and sizing of commit ea0199a that gave 148.6 fJ, and the comparator's own energy is 136.1 fJ, with e_driver at 12.5 fJ (attempt 0 above). On the kept design the row gives 142.8 fJ and e_driver 12.5 fJ.

Three tests in tests/measure.test hold the accounting, on the schematic netlist at tt (commit fc72ee0). energy-calibration-1 puts 100 fF on the CLK pin, which adds 322.7 fJ against C VDD^2 = 324 fJ. energy-hand-1 runs the bench a second time with the block clocked by a source that copies the driver output, which is left open, so that the driver draws its no-load energy (12.26 fJ). The hand sum of the energy from VDD (65.26 fJ) and the driver's draw with the latch less its no-load draw (21.79 - 12.26 fJ) is 74.78 fJ, against 74.66 fJ for the bench. energy-driver-1 holds e_driver to the driver's total less the clock term at the worst input.

While A and A' hover, the latch pMOS conduct from VDD through the latch nMOS, the input pair and the tail, and the output pMOS conduct into the output nMOS. Closer to the trip point the latch hovers longer, and the energy keeps rising. energy-close-1 (tests/measure.test) runs the energy bench on the extracted netlist with inputs of 10 uV either side of the trip point and gives 149.7 fJ (+10 uV) and 152.0 fJ (-10 uV) at commit fc72ee0. The row's inputs stop at 0.1 mV, as the architecture plan sets them (section Benches), so the row is met. The 10 uV case stays listed in tests/misses. In a flash converter an input lands within 10 uV of a given comparator's trip point only in a small fraction of decisions, so this raises the peak energy but hardly the mean.

The earlier steps that brought the row from 179.5 fJ to 148.5 fJ under the old accounting (output pMOS of 0.4 um, a layout with less coupling on A, A' and CLK, a smaller tail and latch pMOS) are recorded in the design review, case BR1.

## Measured figures

The extracted figures come from `signoff run signoff/latch_10mv.toml` at commit c82a938, on the layout's netlist from Magic (coupling capacitance, no wire resistance, 33.1 fF of wiring in all).

| row | limit | extracted | where |
|---|---|---|---|
| offset sigma | 7.69 to 14.29 mV | 9.61 mV | tt, 40 samples |
| delay | at most 2.5 ns | 1.076 / 1.418 / 0.886 / 1.617 ns | tt / ss / ff / slow_cold |
| delay_wiring | at most 2.5 ns | 1.488 / 1.699 ns | ss / slow_cold, wiring x 1.1 |
| energy | at most 150 fJ | 142.8 fJ, 0.1 mV below the trip point, with e_driver 12.5 fJ | tt |
| area | at most 250 um2 | 179.4 um2 | bounding box |
| band_slow_cold (our own) | at most 10 uV | 13.42 uV | slow_cold |

The sign-off run ended in SIGNOFF OPEN, with DRC and LVS clean and band_slow_cold the only item that failed, which is pending. The energy at each input of the bench was:

| input from the trip point (mV) | +10 | -10 | +3 | -3 | +1 | -1 | +0.3 | -0.3 | +0.1 | -0.1 |
|---|---|---|---|---|---|---|---|---|---|---|
| energy (fJ) | 126.4 | 126.3 | 130.4 | 130.6 | 134.2 | 134.4 | 138.5 | 138.8 | 142.4 | 142.8 |

Thurl predicts 9.91 mV. The 40-sample sigma carries an 11% standard error, and doc/prediction.md sets the prediction against 1000 samples. `thurl proof` holds the prediction to both figures in CI.

## Mismatch draws

An earlier note compared an extracted sigma with a schematic sigma on the same 40 seeds and read the difference as the wiring raising the weight of the latch devices. That reading does not hold. `signoff` gives each device instance the next draw of the sample's seed in netlist order. The schematic has 17 devices in xschem's order and the extracted netlist has 21, with the dummies, in Magic's order, so the two netlists take different draws for the same seed (the design review of the architecture plan, section Review of the first block as built, LR4). Comparisons between netlists need large sample counts, never paired samples.

## Layout

The layout is mirror-symmetric about the axis of the input pair, because the extracted offset is very sensitive to the clock's coupling to A and A'. Crossing mirror pairs take turns at the lower track from channel to channel, and a later ordering step must keep those turns. A drain that faces away from the other core row, and is alone with its net on that side of its row, is turned to its gate side by a metal 1 column beside the gate pad, so that its net leaves the far channel. In these latches that turns the drains of the B reset pMOS (Mr3, Mr4) and of the output nMOS. The drains of the A reset pMOS face outward, next to the gates of the output pMOS on the same nets.

That layout (attempt 6 above) moved the trip point of the nominal extracted latch from +0.29 mV to -0.68 mV on the energy bench at tt. Layouts with each turn alone, which were not kept, placed the move on the turned drains of the B reset pMOS. It is a systematic offset common to every comparator of a bank, 7% of the target sigma, and no row bounds it.

Every block draws into its own folders, build/xschem/latch_10mv and build/layout/latch_10mv, so `make -j` can build both latches at once.

## Run time

At commit 3aef557 one offset sample on the extracted netlist took 4.6 s of CPU time, against the plan's budget of 7 s for a latch sample. It was measured with `/usr/bin/time signoff sim signoff/latch_10mv.toml offset --samples N --corner tt` for N = 2 and N = 6, and taken as the difference over four samples. `.ci/run` on a clean clone with an empty HOME, limited to 2 cores with `taskset`, took 13 min 15 s at commit f7dd2d6, with both latches at four corners, the fit, both sizings and the resolution check. It took 8 min 14 s at commit 0b2003f, before slow and cold, the wiring bench and the resolution check were added.
