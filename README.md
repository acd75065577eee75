# Thurl

Thurl sizes StrongARM comparators for the comparator bank of a stochastic flash ADC on the sky130 process. It takes a target offset spread, sizes the latch with the square-law offset analysis of "A Comparator with Controllable Offset Voltage Variation for Stochastic Flash ADC" (Sakaguchi and Komatsu), and writes the xschem schematics, symbols and testbenches and the Magic layout of each block. Every block is judged by the sign-off command `signoff` on its extracted netlist, over corners and mismatch.

## Blocks

| block | state | what it is |
|---|---|---|
| latch_10mv | built | plain StrongARM latch sized for a 10 mV offset sigma |
| latch_30mv | built | the same latch sized for a 30 mV offset sigma |
| spread_comparator | sized and signed off on its schematic, no layout yet | the latch with the cross-coupled triode pair M5/M6, the series pair M7/M8 and two switches set by the spread-control bit S |

The measured figures of each block and the run that made them are in doc/latch_10mv.md, doc/latch_30mv.md and doc/spread_comparator.md, and the predicted offset against 1000 Monte Carlo samples in doc/prediction.md. Items that are not met or not built yet are listed in signoff/pending, and failing test cases in tests/misses.

## Ports

| port | direction | description |
|---|---|---|
| CLK | input | evaluate while high, reset while low; 100 MHz, 50% duty |
| INP | input | signal input |
| INN | input | reference input, 0.9 V |
| OUTP | output | high after evaluation when INP exceeds INN plus the offset; drives 5 fF |
| OUTN | output | high after evaluation when INP is below INN plus the offset; drives 5 fF |
| S | input | spread comparator only: high selects the wide offset distribution, low the narrow one; may change only while CLK is low; the first decision after a change can still follow the previous mode for an input near the trip point |
| VDD, VSS | supply | 1.8 V nominal |

OUTP and OUTN are complements only while CLK is high and the decision has been made. A decision can be captured from the clock edge plus the delay (tdec) until CLK falls. While CLK is low the latch nodes are precharged and both outputs are low, so a register that samples OUTP at the next rising edge of CLK reads 0. The decision must be captured on the falling edge of CLK or by a latch that is transparent while CLK is high.

The delay row holds for a load of 5 fF on each output, which is one input of a sky130_fd_sc_hd capture latch or gate (1.8 to 2.3 fF) and its wire. OUTP and OUTN do not rise together while the latch nodes hover near the trip point, because the output inverters switch below the hover level. tests/measure.test runs each latch's extracted netlist at its trip point, found by bisection to 1 uV, and 5 uV either side, at tt, ss, ff and slow_cold. There the lower of the two outputs peaked at 0.024 V (latch_10mv at ss, commit fc72ee0). Inputs between those three points were not run, and the output of an input closer to the trip point can hover higher.

Near the trip point the latch regenerates with the time constant tau below. The band is the window of inputs around the trip point whose OUTP and OUTN are still less than VDD/2 apart when CLK falls. An input in the band gives no valid decision in that cycle. The figures are from `make resolution` on the extracted layouts at commit e13838c. The check places the trip point to 0.75 nV and starts each band edge 1 nV from it, so a band of 0.002 uV was resolved at that first step on both sides.

| corner | latch_10mv tau (ps) | latch_10mv band (uV) | latch_30mv tau (ps) | latch_30mv band (uV) |
|---|---|---|---|---|
| tt (1.8 V, 27 C) | 106.6 | 0.002 | 112.3 | 0.002 |
| ss (1.6 V, 100 C) | 173.5 | 0.002 | 180.5 | 0.002 |
| ff (1.95 V, -40 C) | 73.3 | 0.002 | 77.2 | 0.002 |
| slow_cold (ss, 1.6 V, -40 C) | 480.1 | 13.70 | 510.1 | 35.38 |

At slow and cold the supply is little more than the two thresholds of the latch, so A and A' hover near 0.7 V for longer and regenerate about five times more slowly than at tt. The band there is over the 10 uV that the mended latches aim for, and both cases are listed in signoff/pending.

The offset is Vos = V(INP) at the trip point minus V(INN).

## Thurl

Thurl is a Tcl package with the front end `tclsh bin/thurl`. Each step reads the files of the step before, so each can be rerun alone.

| command | reads | writes |
|---|---|---|
| `thurl fit ?DIR?` | the combined sky130 library | DIR/mismatch.tcl (data/ by default): threshold mismatch of nfet_01v8 and pfet_01v8 on a grid of unit sizes, and square-law points at tt, ss and ff |
| `thurl size NAME ?DATA DIR?` | designs/NAME.targets, data/mismatch.tcl | DIR/NAME.tcl (designs/ by default): sizes, weights of the latch devices, operating point and the predicted sigma term by term; for the spread comparator both modes by equation 14 and by simulated weights, the fourfold variant, the margins and every deck of the search |
| `thurl schematic NAME ?DIR?` | designs/NAME.tcl | the schematic, symbol and testbenches in xschem/ |
| `thurl layout NAME` | designs/NAME.tcl | build/layout/NAME and build/gds |
| `thurl collect NAME ?COUNT RUNS PATCH FILE?` | the runs of `signoff sim ... offset --samples COUNT`, designs/NAME.tcl | doc/mc1000/NAME.csv (or FILE), with the command, the commit, the patch that made a variant and the devices of designs/NAME.tcl; a spread sample that never trips in a mode is kept as stuck in that mode |
| `thurl report ?FILE?` | designs/*.tcl, data/mismatch.tcl, doc/mc1000, doc/fit_size_time.txt | the prediction table, doc/prediction.md by default |
| `thurl crossings ?--delay-only? NAME ...` | signoff/crossings/NAME.toml and the runs of `signoff sim` on it | doc/crossings.md: tdec, band and tau of each block at every corner and crossing, and with the extracted wiring scaled at the slowest and fastest case, with the command and the commit |
| `thurl proof` | data/mismatch.tcl, designs/*.tcl, build/signoff/*/report.json, doc/mc1000, signoff/pending | a line for each device type's fit and for each block with both errors, each with its verdict, and exit status 1 on any failure |

The prediction table is built from committed files only, so CI rebuilds it into build/prediction.md before the sign-off runs, and each sign-off run holds it equal to doc/prediction.md. Its first line names the commit of each 1000-sample run and of the run time. The table must be written again with `tclsh bin/thurl report` and committed whenever one of its inputs changes (`make mc1000` does this itself).

`thurl proof` runs after the sign-off runs. The error of the prediction (total_mv in designs/NAME.tcl) is taken against the 40-sample sigma of build/signoff/NAME/report.json and against the sigma of the 1000 samples in doc/mc1000/NAME.csv, as the prediction minus the measured sigma, over the measured sigma. A block fails when:

- either error exceeds 30% and thurl:proof:NAME is not a row of signoff/pending,
- thurl:proof:NAME is a row of signoff/pending while both errors are within 30%,
- the devices line of doc/mc1000/NAME.csv is missing or differs from the devices of designs/NAME.tcl,
- an input is missing or cannot be read.

`thurl proof` holds the fit in the same way. A device type whose fit in data/mismatch.tcl misses a grid point by more than 15% fails unless thurl:fit:TYPE is a row of signoff/pending, and one that misses no point fails while that row is listed.

For the spread comparator each mode is held on its own, as thurl:proof:spread_narrow and thurl:proof:spread_wide: the prediction is equation 14 (equation14_mv of the mode in designs/spread_comparator.tcl), the 40-sample sigma is the mode's row at tt in build/signoff/spread_comparator/spec/values.csv, and the 1000-sample sigma is taken over the samples of doc/mc1000/spread_comparator.csv that trip in that mode. A sign-off run with a void sample gives that row no figure; the mode is then reported open, which passes only while its row is pending.

A row of signoff/pending is a line whose first word is its key, followed by a reason. Lines that begin with '#' and blank lines are not rows.

A corner switches only the kit's R and C models, so the wiring capacitors of the extracted netlist keep their typical value at every corner. Each sign-off configuration therefore adds the corner slow_cold (ss, 1.6 V, -40 C) and the bench wiring, which runs `tclsh benches/wiring.tcl DECK SCALE SUFFIX ?OPTION=VALUE ...?`. The script writes a copy of the extracted netlist with every capacitor times SCALE, runs the block's delay deck on it with the corner's header, and prints each figure that the deck echoes with `_SUFFIX` appended (tdec_wiring, held by the row delay_wiring at ss and slow_cold). It adds each OPTION that the header lacks. It fails on a capacitor line that it cannot read, on a netlist with no capacitor, on a missing file, on an ngspice error and on a figure that is not printed. `make crossings` runs the delay and resolution benches through signoff/crossings/NAME.toml at the crossings beyond the signed-off corners, and with the wiring at 1.1 and 0.9 at the slowest and fastest case, and writes doc/crossings.md.

doc/sizing.md describes the fit and the sizing rules. A target is two lines, for example `topology latch` and `sigma_mv 10`. The committed files in data/ and designs/*.tcl are written by `make update-sizes`, and the sign-off holds them equal to the ones CI writes into build/.

## Schematics

![latch_10mv](doc/schematics/latch_10mv.svg)

The block is drawn as a StrongARM latch is usually drawn: the reset and latch pMOS hang from the VDD rail at the top, the cross-coupled nMOS sit below them, and the input pair and the tail stand at the bottom above the VSS rail. The two halves are mirrored about the tail, and the output inverters stand on the right. Every unit of the input pair is its own transistor with its own wires. Net labels name the internal nodes (A, Ap, B, Bp, tail) and join the clock gates, the inputs of the output inverters and the INN gates to their nets, where a wire would cross the drawing. The testbenches (doc/schematics/tb_latch_10mv_*.svg) show the block between the clock driver, two inverters of kit transistors on their own supply, and the output loads.

The drawing of each topology is a table in thurl/schematic.tcl: the row, slot, gate side and mirror partner of every device, and for every net the height of its trunks and where its label or port stands. The writer wires each pin to its trunk from that table, so a new device needs a row in the table and no new code. The renderings in doc/schematics are written by xschem in batch (`make svg`) and CI holds them equal to the views.

## Commands

    make            # fit, sizing, schematics, netlists, layouts and the sign-off runs of every block
    make test       # unit tests, measurement checks, everything that make does, the prediction table and the proof check
    make proof                   # sign-off runs of every block, then thurl proof
    make views NAME=latch_10mv   # schematic, netlist and layout of one block only
    make update-sizes            # fit and sizing into data/ and designs/
    make mc1000                  # 1000 offset samples of each block at tt into doc/mc1000 and doc/prediction.md, outside CI
    make fault-margin            # the spread comparator with M5/M6 fourfold, 200 samples at tt, into doc/fault_margin and doc/prediction.md
    make fit-size-time           # time of the fit and every sizing into doc/fit_size_time.txt
    make resolution              # trip point, unresolved band and regeneration time constant of both extracted latches at tt, ss, ff and slow_cold, outside CI
    make crossings               # delay and resolution benches at the crossings and wiring cases into doc/crossings.md, outside CI
    make svg                     # renderings of the committed schematics into doc/schematics
    make fixtures                # netlists of the committed latch_10mv views into tests/fixtures/netlists

`tclsh bin/thurl schematic NAME [DIR]` writes the block schematic, its symbol, its testbenches and an xschemrc into DIR (xschem/ by default). `tclsh bin/thurl layout NAME` draws the layout into build/layout/NAME and build/gds. Every block builds in its own folders (build/xschem/NAME, build/layout/NAME), so `make -j` shares no file between blocks. `make update-views` refreshes the committed schematics in xschem/ and their renderings in doc/schematics, which the sign-off holds equal to the rebuilt ones. To open a schematic, run `xschem --rcfile xschem/xschemrc xschem/latch_10mv.sch`.

## Tools

The project needs tclsh 8.6 with tcllib, GNU make, patch, ngspice 45, xschem 3.4, Magic 8.3, netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. `.ci/run` installs tcllib and patch with apt-get when they are missing and runs `make test` with an empty HOME. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
