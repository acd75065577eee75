# spread_comparator

The spread comparator is the StrongARM latch of latch_10mv with the devices of Fig. 4 of the reference paper: the cross-coupled triode pair M5/M6 from B and B' to the nodes C and C', the series pair M7/M8 from C and C' to the tail with the same gates (A' and A), and the switches Msw1/Msw2 across M7/M8, whose gates are the mode bit S. With S high the switches bypass M7/M8, M5/M6 carry more current and the offset spreads wide; with S low M5 and M7 stand in series and the spread is narrow. The branches return to the tail, so they draw no current while CLK is low, and in every reset they charge C, C' and the tail up from B. The block has no layout yet and is signed off on its schematic.

![spread_comparator](schematics/spread_comparator.svg)

## Ports

| port | direction | description |
|---|---|---|
| CLK | input | evaluate while high, reset while low; 100 MHz, 50% duty |
| INP, INN | input | signal and reference (0.9 V) inputs |
| S | input | high selects the wide distribution, low the narrow one; it may change only while CLK is low; the first decision after a change can still follow the previous mode for an input near the trip point |
| OUTP, OUTN | output | as on the latches, 5 fF each |
| VDD, VSS | supply | 1.8 V nominal |

## Sizing

`thurl size spread_comparator` keeps a fixed core and searches M5/M6 and M7/M8. For every candidate it runs a nominal deck in each mode (tt, no mismatch) with one copy of the comparator for the input step and one for each of the twelve devices that move the offset, each with a source in series with its gates. Every copy first decides once with INP 20 mV below INN, because C, C' and the tail keep the state of the decision before. The operating point is read when A first reaches VDD - |Vthp| on the read decision.

| device | W x L (um) | units |
|---|---|---|
| Mtail | 1 x 0.15 | 1 |
| Mn1, Mn2 | 0.42 x 1 | 2 a side |
| Mn3, Mn4 | 1.26 x 0.5 | 1 |
| Mp1, Mp2 | 1 x 0.15 | 1 |
| M5, M6 | 0.42 x 0.5 | 1 |
| M7, M8 | 0.42 x 0.5 | 1 |
| Msw1, Msw2 | 0.42 x 0.3 | 1 |
| reset and output devices | as latch_10mv | 1 |

Equation 14 is evaluated as equations 8 and 9 linearised at that instant, with the gm, gds and gmbs of every device read from the transient and every voltage taken from the device's own source node. B is held quasi-static, and the trip point is where the currents out of A and A' are equal. The weights of the gate-source copies are printed beside it term by term. Equation 14 comes out 29% under the simulated weights in narrow mode and 40% under in wide mode. That is past the 15% at which the search finishes a mode on the simulated weights, so both modes use them. The linearisation at one instant leaves out the regeneration after it, in which the pair, deep in triode, loses gm while M5/M6, Mn3/Mn4 and Mp1/Mp2 keep acting. Those devices weigh 0.9 to 1.4 at the input in wide mode (designs/spread_comparator.tcl).

A wide-mode sample sticks when M5 is so much stronger than M6 that A still falls first with INP at 0.2 V. There the pair is off and B stays high, so the M5 current grows with its drain voltage. The sizer measures this in a run of its own: 20 copies in wide mode with INP at 0.2 V, each with M5 made stronger by a gate source of 15 mV to 300 mV. The largest shift that still decides low, times the M5 weight, is the sticking limit at the input. The search holds that limit at four sigma of the M5, M6 and latch terms at least, and starts its M5 ladder at 0.4 um. It goes longer until the margin holds and then searches on the 5 nm grid. The switches are long (0.42 x 0.3 um), so that their on-resistance holds the M5 current down when B stays high.

| margin | aim | this sizing |
|---|---|---|
| narrow sigma | at most 20 mV | 18.67 mV |
| wide sigma | at least 62 mV | 32.56 mV, missed |
| fourfold variant, wide | at most 42 mV | 34.04 mV |
| switches' share of the wide variance | under 10% | 3.1% |
| sticking limit over the M5, M6 and latch sigma | at least 4 | 4.13 (126.9 mV at the input) |
| mean plus four wide sigma | within 700 mV | 130 mV |

The wide margin is out of reach with this topology at INN = 0.9 V. In every sizing that we tried, the sticking limit at the input stayed under about 160 mV. A wide sigma that keeps four sigma from it therefore cannot exceed about 40 mV. The pair's I/gm at the decision instant (158 mV here, the V_lim of the plan) bounds it, and the rise of the M5 current with B takes part of that. Recorded attempts:

- The sizer's own search, in the SEARCH block of designs/spread_comparator.tcl: M5 at 0.4, 0.45, 0.475, 0.49, 0.495 and 0.5 um. Every M5 shorter than 0.5 um misses the sticking margin (3.6 sigma at 0.495 um, 33.0 mV wide).
- Cores outside the repository's scripts, each sized by the same sizer: a 2 x 0.15 um tail, a 1 x 1 um pair, Mn3 1.68 x 0.5 um and Mp1 1.4 x 0.15 um gave 26.4 mV wide at the margin and 169 fJ narrow and 176 fJ wide on the schematic. A 0.42 x 1 um pair with Mn3 0.84 x 0.5 um gave 38.0 mV wide and 128 fJ, but 51.9 mV for the fourfold variant, so the planted fault would pass.
- A first search that held no sticking margin reached 64 mV wide with M5 at 0.42 x 0.25 um. Its sticking run stuck at a 50 mV M5 shift, 1.1 sigma of the wide spread.

## Measured on the schematic

The sign-off run is `signoff run signoff/spread_comparator.toml` at commit 66aeef5, with 40 samples at each of tt, ss and ff. The 1000 samples are from `make mc1000` at commit f7336e0, on the same sizes.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| narrow sigma, 40 samples (mV) | 21.78 | 18.25 | 24.35 (39 samples) | at most 25 |
| wide sigma, 40 samples (mV) | 41.37 | 32.28 | 46.12 (39 samples) | at least 50 |
| samples that never trip in wide mode | 0 of 40 | 0 of 40 | 1 of 40 | none |
| wide mean, 40 samples (mV) | +1.68 | +2.27 | +3.87 | within 12.5 (stretch) |
| hysteresis, every sample (mV) | -1 to 0 | -1 to 0 | -1 to +1 | within 1.87 |
| tdec narrow / wide (ns) | 1.212 / 1.148 | 1.771 / 1.692 | 0.883 / 0.838 | at most 2.5 |
| energy narrow / wide (fJ) | 131.9 / 137.8 | | | at most 150 at tt |
| kickback on Vref (mV) | 1.77 | 1.67 | 1.85 | at most 1.0 (stretch) |
| mode change, errors in 5 samples (INP halfway between the two modes' trip points) | 0 | 0 | 0 | 0 |

At tt the 1000 samples give 20.35 mV narrow and 37.93 mV wide, with a mean of -0.12 mV and -1.12 mV, and no sample that never trips. The ratio of wide to narrow is 1.90 at tt, 1.77 at ss and 1.89 at ff over the samples that trip. Sample 13 at ff never trips in wide mode, so its run is void and the offset rows have no figure. The narrow row at ff lies 2.6% under its limit. The hysteresis is the ramp step of 1 mV at most, so C and C' keep no memory that the bench can resolve. Energy is the worst of inputs 10 mV to 0.1 mV from each mode's own trip point.

An offset sample (both modes, 194 clock cycles) took 7.1 s of user CPU on the schematic at tt, one thread (sample 1 of the make mc1000 run, rerun alone). The plan allows 10 s on the extracted netlist.

## Prediction

| mode | simulated weights (mV) | equation 14 (mV) | 1000 samples at tt (mV) |
|---|---|---|---|
| narrow | 18.67 (-8.2%) | 13.29 (-34.7%) | 20.35 |
| wide | 32.56 (-14.2%) | 19.65 (-48.2%) | 37.93 |

The simulated weights are within the 15% aim in both modes. Equation 14 misses by more than 30%, so thurl:proof:spread_narrow and thurl:proof:spread_wide stay listed. The second simulation of the weights (tests/sensitivity.test) moves Mn1, M5 and M7 by gate sources of plus and minus delta and reads the trip with a ramp of 0.05 mV a cycle. It matches the simulated weights within 20% for all three (Mn1 in wide mode, M5 in wide mode -1.08 against -1.06, M7 in narrow mode -0.308 against -0.290). Equation 14 matches only for Mn1. The M5 and M7 cases are listed misses. A copy of Thurl that swaps the M5 and M6 terms fails the M5 case.

`make fault-margin` ran the fourfold variant (M5 and M6 of 0.84 x 1 um) with 200 samples at tt: 39.34 mV wide and 25.08 mV narrow, with no sample stuck. The variant does not narrow the wide spread. A larger M5 gate on A' slows the regeneration, and the latch terms grow as the M5 term falls. The planted fault of the next block of work is caught only because the wide row already fails.

## Open items

Every row is held on the schematic until the layout exists, and signoff/pending lists each one with its figure. The wide sigma is out of reach as described above, and the void sample at ff leaves every offset row without a figure. The kickback stretch row is over its 1.0 mV. The layout, the planted faults, the layout check and the crossings are the next blocks of work.
