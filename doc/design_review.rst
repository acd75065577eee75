Design review findings
======================

The architecture plan was reviewed once before any design work. These are its findings, with the failing case that each one described, the fix that the plan carries, and the test or run of this project that covers it. A row whose test belongs to a block or a Thurl step that is not built yet says so. Cases from the second review of the plan follow the first table, and cases found on latch_10mv as built follow those.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The inverter on A drove OUTN, so with INP 10 mV above INN the OUTP output stayed low. The offset ramp would have seen a high first decision and reported about -700 mV, and the delay bench would have waited for an edge that never came.
     - high
     - OUTP is driven from A and OUTN from A'. The offset bench voids a ramp whose first decision is high.
     - tests/measure.test: sense-1 (INP 50 mV above INN gives OUTP high on the first decision), sense-2 (swapped outputs void the offset run), sense-3 (a last decision that is low voids the run); tests/schematic.test: schematic-block-4.
   * - DR2
     - An offset row with samples and no corner list runs at tt only, so a narrow sigma of 27 mV at ss would have passed unseen.
     - high
     - The locked offset rows of spread_comparator list tt, ss and ff.
     - The offset rows of signoff/spread_comparator.toml run 40 samples at tt, ss and ff on the schematic; the sign-off run at commit 66aeef5 reports each corner (doc/spread_comparator.md).
   * - DR3
     - The 10 mV pair sized as one 1.2 um device and split four ways gave 0.30 um units, under the 0.42 um minimum. Each unit is also its own mismatch draw.
     - high
     - Sizes are given per unit (at least 0.42 um wide), the side's sigma is sigma(unit)/sqrt(n), and the layout draws exactly the sized units.
     - tests/sizing.test: sizing-limit-1 to sizing-limit-5 and sizing-design-1. tests/sizer.test: sizer-unit-1 (no target from 2.5 to 49.5 mV gives a unit under 0.42 um or off the grid), sizer-unit-2 and sizer-unit-3 (a target 1% under the sigma of two 0.42 x 0.15 um units a side is met by them, 1% over fails), sizer-unit-5 (a target 1% under the smallest sigma of the grid fails rather than extrapolating). The offset rows of latch_10mv and latch_30mv.
   * - DR4
     - Equation 14 with equal current factors put the M5/M6 term of the wide mode 1.43 times too high, and six times too high with S low, and took its operating point from a schematic written only after sizing.
     - high
     - Each device's own current factor or gm, operating points from a nominal deck of every candidate in both settings of S.
     - ``thurl size spread_comparator`` runs a nominal deck of every candidate in both modes and linearises equations 8 and 9 with every device's own gm, gds and gmbs (tests/spread_sizer.test: spread-equation14-1 against a hand calculation). tests/sensitivity.test holds the weights against a second simulation; equation 14 misses it for M5 and M7 (listed in tests/misses), the simulated weights do not.
   * - DR5
     - The fourfold M5/M6 fault rested on 44 mV from 20 samples; at a true 48 mV a 40-sample run misses it a third of the time.
     - high
     - Search margins (wide at 62 mV or more, fourfold variant at 42 mV or less) and a 200-sample fault-margin run.
     - The sizer holds the fourfold variant at 42 mV or less (34.04 mV predicted) and the switches under 10% (3.1%). ``make fault-margin`` gave 39.34 mV wide from 200 samples at tt (doc/prediction.md). The wide row itself misses 50 mV, so the fault margin is not the binding figure (doc/spread_comparator.md).
   * - DR6
     - A 40-sample sigma has an 11% standard error, so an accurate latch can fail its window by chance and a poor one can pass.
     - high
     - The 1000-sample run is the proof of record. The locked windows are unchanged.
     - Partly: the 40-sample offset rows of latch_10mv and latch_30mv run in CI, and ``make mc1000`` with ``thurl report`` sets the prediction against 1000 samples in doc/prediction.md. ``thurl proof`` fails CI when the prediction misses either figure by more than 30% and its row is not pending (UR2). tests/report.test: report-proof-1 to report-proof-6, report-check-1 to report-check-30 and the cases of a missing report, row, sample count or sample file. The residual false-fail rate of the 40-sample row is not fixed and stays stated in the plan.
   * - DR7
     - A 5 mV gate source with the 1 mV ramp read M5's 0.8 mV shift as 0 or 1 mV, and the expected sign was wrong.
     - medium
     - A dedicated bench with a 0.05 mV final ramp, plus and minus delta, the expected change -delta times dVos/dVth.
     - Partly: the sign convention is tested on the latch by offset-shift-1 and offset-shift-2 (a source with V(gate) = V(pin) + 20 mV moves vos by -20 mV on INP and +20 mV on INN). tests/sensitivity.test runs the dedicated check on the spread comparator: plus and minus delta sized for 2 mV, a final ramp of 0.05 mV a cycle, Mn1 and M5 in wide mode and M7 in narrow mode, and sensitivity-swap-1 fails a copy of Thurl patched to swap the M5 and M6 terms.
   * - DR8
     - An ideal pulse source takes back the clock energy on its falling edge, and ngspice gives a delivering supply a negative current, so the literal integral was about -45 fJ.
     - medium
     - CLK comes through a two-inverter driver of kit devices on its own supply, and the energy is minus the integral of v times i of both supplies.
     - tests/measure.test: energy-1 (positive figure) and energy-calibration-1 (100 fF on the driver output adds 324 fJ within 10% at tt).
   * - DR9
     - With a toggle zone of plus or minus 1.5 mV a 1 mV window of plus or minus 5 mV could end low and void the run, and the three ramps needed more cycles than budgeted.
     - medium
     - Final window of plus or minus 10 mV (20 steps of 1 mV), each later window moved once by its own width before the run is voided.
     - tests/measure.test: ramp-window-1 (a second window that starts above the trip is moved once and finds it), ramp-window-2 (no trip after the move voids the run) and offset-zone-1 (a 2 mV dither that makes the decisions toggle gives a 4 mV zone and a trip from the last low decision). The time of one sample is in doc/latch_10mv.md.
   * - DR10
     - The planted faults edit the sizing file or the layout generator, but the sign-off reads the built netlist and GDS, and a fault rebuilt by the whole make would run the sign-off inside itself.
     - medium
     - ``make views NAME=...`` rebuilds the schematic, netlists and layout of one block and nothing else.
     - Partly: the target exists and the sign-off of latch_10mv uses it. No fault is listed yet, because the faults belong to spread_comparator.
   * - DR11
     - At a wide sigma of 107 mV the mean of 40 samples has 17 mV of standard error, so the stretch row on the mean fails about half the time.
     - medium
     - The datasheet quotes the mean from 1000 samples, and every statistic names its sample count.
     - Not covered yet: spread_comparator and the datasheet are not built.
   * - DR12
     - Reported that the nfet_01v8 card has oxide and voff mismatch and no geometry factor, so a fit at 2 uA would over-predict.
     - refuted
     - No change to the design. The report read the older cards; the combined library that every simulation here loads has a threshold term only, with the geometry factor on the nfet term.
     - tests/fit.test: fit-card-1 reads the card's constants, and fit-card-3 and fit-card-4 hold the fitted sigma to the card's formula within 10% (nfet_01v8 at 1 x 0.5 um, 7.02 against 7.15 mV; pfet_01v8 at 4 x 1 um, 3.00 against 2.93 mV).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SR1
     - The port table called OUTP and OUTN complements and gave no valid window. In the circuit both outputs fall low about half a nanosecond after CLK falls and stay low through reset, so an encoder that registers OUTP on the next rising edge, as a model built from the table would allow, reads 0 from every comparator. No row catches it, because the offset bench reads 4 ns after the rising edge.
     - high
     - The port table in the README states that both outputs are low while CLK is low and that a decision can be captured from the clock edge plus tdec until CLK falls.
     - tests/measure.test: reset-outputs-1 (decision held at 9.8 ns, both outputs below 10% of VDD at 12 ns and 14.9 ns). The behavioural model and the datasheet are not built yet; the rule is written into their rows in signoff/pending.

Review of latch_10mv as built
-----------------------------

latch_10mv was run as a new user would, with extra runs on its extracted netlist outside CI, after it first signed off. These are its cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - BR1
     - The energy bench alternated INP between INN + 10 mV and INN - 10 mV and gave 144.7 fJ. Constant inputs near the trip point, where A and A' hover near mid-rail while the latch and both output inverters conduct, gave up to 188 fJ, 0.1 mV above INN, against the 150 fJ limit.
     - high
     - The energy bench finds the trip point of a constant input itself, measures ten inputs from 10 mV down to 0.1 mV on either side, prints each energy and reports the largest as e_decision. The design was mended in three recorded steps (output pMOS of 0.4 um, a layout with less coupling on A, A' and CLK, then a 0.6 um tail and 0.2 um latch pMOS), from 179.5 fJ to 148.5 fJ at the worst input. The sizing of ``thurl size`` with the fit of the card's form gives 148.6 fJ, and latch_30mv 139.1 fJ.
     - The energy row of ``signoff run``. tests/measure.test: energy-worst-1, energy-order-1, energy-trip-1, the energy-list cases and energy-calibration-1; tests/schematic.test: schematic-lists-1 to schematic-lists-5. Inputs closer than 0.1 mV draw more (155.4 fJ at 10 uV); energy-close-1 is listed in tests/misses.
   * - BR2
     - At ss, within about 25 uV of the trip point, A and A' hover near 0.72 V, below the switching point of the minimum output inverters, so OUTP and OUTN were both above VDD/2 at the read time and still 1.56 V and 1.09 V when CLK fell.
     - high
     - The output pMOS was made 0.42 x 0.4 um, and is 0.42 x 0.25 um since the latches were mended for slow and cold (Crossings below), which keeps the inverter threshold below the hover level at every corner. The regeneration time constant and the input band left unresolved when CLK falls at each corner are given in the README's port section.
     - tests/measure.test: both-high-tt, both-high-ss, both-high-ff and both-high-slow_cold on the extracted netlist (trip point of a constant input and 5 uV either side), the same four for latch_30mv, and both-high-strong, in which an output pMOS of 1.26 x 0.15 um leaves the lower output at 0.95 V at ss. ``make resolution`` and tests/resolution.test.
   * - BR3
     - The delay deck started both sides at 0, so a side whose output never rose left tdec equal to the other side's delay (1.49 ns at ss on a mismatch sample in which OUTN never rose).
     - medium
     - The deck ends with an error and prints no tdec when either output does not rise after the second clock edge.
     - tests/measure.test: delay-one-sided-1 and delay-one-sided-2.
   * - BR4
     - The note said that the schematic and extracted offset sigmas came from the same 40 draws, and concluded from their difference that the wiring raises the weight of the latch devices. ``signoff`` hands out draws in netlist order, so the two netlists (17 and 21 devices) take different draws, which correlate at about 0.1 over 300 seeds.
     - medium
     - The note is corrected, and the prediction in designs/latch_10mv.tcl carries the terms of the latch devices, which ``thurl size`` weighs from its nominal deck.
     - doc/latch_10mv.md, doc/sizing.md and doc/prediction.md (1000 samples of each extracted latch); tests/measure.test: latch-weight-1 (Thurl's weight of Mn3 against the offset bench with gate sources).
   * - BR5
     - The port table gave no output load. At ss with 10 mV overdrive the minimum output inverters gave 2.10 ns into 20 fF and 2.70 ns into 50 fF.
     - low
     - The port table states the load that the delay row assumes, 5 fF a output (a capture latch or gate input of sky130_fd_sc_hd, 1.8 to 2.3 fF, and its wire).
     - The delay row of ``signoff run``, whose bench loads each output with 5 fF.

Use of release 1
----------------

Release 1 was tried on a clean clone of commit 135a878 as a new user would, with a reading of the kit's model files, a second fit of the measured table and a read of every test and bench. These are its cases. UR1 is the plan's RR1, and UR2 and UR3 are its RR4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - UR1
     - The fitted form A_VT (1 + kL/L)(1 + kW/W) / sqrt(W L) has no term in 1/(W L), which the nfet card carries. Four nfet points missed by 15 to 20%, and at 0.42 x 0.15 um, where the spread comparator's M5/M6 belong, the fit lay 10.5% under the card. Both mismatch decks also used seed 1 with the same instance order, so the two tables were the same draws.
     - high
     - nfet_01v8 is fitted with the three factors of its card, A_VT (1 + kL/L)(1 + kW/W)(1 + kA/(W L)) / sqrt(W L), and pfet_01v8 with the length term alone, by least squares on the logarithm. The nfet deck keeps seed 1 and the pfet deck takes seed 2. Every point lies within 8.4% (nfet) and 9.0% (pfet), so thurl:fit:nfet_01v8 left signoff/pending. Both latches were sized again and signed off.
     - tests/fit.test: fit-card-5 to fit-card-8 (the card at 0.42 x 0.15 um and 4 x 1 um), fit-forms-1, fit-pelgrom-1, fit-pelgrom-4 and fit-pelgrom-5 (the card's own factor followed within 1%), fit-rule-1 and fit-rule-2 (a point 16% off either way is a miss, 14% is not), fit-seeds-1, fit-read-12 to fit-read-15; the rebuilt item of data/mismatch.tcl. fit-card-8 (pfet at 0.42 x 0.15 um, 16.6% under the card's plain 1/sqrt(W L)) is listed in tests/misses, because the measured pfet table itself lies 11 to 20% under that formula at L = 0.15 um.
   * - UR2
     - Once thurl:proof:latch_10mv and thurl:proof:latch_30mv had left signoff/pending, a prediction that moved more than 30% from the measured sigma only made ``thurl report`` print a sentence, and CI passed.
     - high
     - ``thurl proof`` runs after the sign-off runs in ``make test``. It fails a block whose prediction misses the 40-sample or the 1000-sample sigma by more than 30% while its row is not pending, a block whose row is pending while both are met, and a 1000-sample file made from other sizes than designs/NAME.tcl holds (``thurl collect`` writes the devices into its header). The prediction table is built from committed files only, so each sign-off run holds doc/prediction.md equal to the rebuilt table.
     - tests/report.test: report-check-1 to report-check-30 (29% and 31% in both directions for both figures, both orders, a missing or garbled report.json, sample file, sizing or pending list, a sample file of other sizes or without its devices line, the row pending while met) and report-collect-7; the rebuilt item of doc/prediction.md.
   * - UR3
     - In the energy bench ``energies`` started at zero and the worst-input pick took the largest, so an input whose measure failed would have dropped out quietly, and the trip-point bisection compared two ``find`` results that might not exist. The both-high deck started ``worst`` at 0, so a failed measure printed ``both_high = 0``. The offset bench never checked that each transient ran, and a transient that aborts leaves the previous plot current, so the decisions of the last ramp would have been read again.
     - medium
     - Every bench and test deck sets each measure to a marker value just before it and ends with an error when the marker is still there, compares the plot name across each transient and checks that the transient reached its stop time, and checks that an integration or peak window lies inside the data, because ngspice reads such a window as 0 or cuts it short without a failure. The resolution check ends with an error when A and A' do not part by VDD/2 before CLK falls at a decision time.
     - tests/measure.test: offset-tran-fail-1 and offset-tran-fail-2, delay-measure-fail-1 and delay-tran-fail-1, energy-measure-fail-1 to energy-measure-fail-11 and energy-tran-fail-1, both-high-measure-fail-1 and both-high-measure-fail-2, sense-measure-fail-1, reset-measure-fail-1, edits-1; tests/resolution.test: the resolution-fail cases. The regeneration bench and its tests were replaced by the resolution check (Crossings below).
   * - UR4
     - The fixtures in tests/fixtures/netlists carried the checkout's absolute path in their path comments. Several figures in the notes named no run that can be repeated, the latch_10mv note gave the specification as the source of the energy row's inputs, which our plan sets, and the README stated that the lower output stays under 0.05 V within 5 uV of the trip point although only the trip point and 5 uV either side had been run.
     - low
     - ``make fixtures`` writes the fixtures from the committed views and leaves out the path comments, and the netlist comparison skips every comment line. Figures without a repeatable run were dropped from the notes, the rest name their command and commit, and the README states what the both-high test runs.
     - tests/schematic.test: schematic-fixtures-1 (no fixture line names a path) and netlist-compare-8 (path comments that differ leave two netlists equal).
   * - UR5
     - Both latches wrote build/layout/magic.log and build/xschem/xschemrc, so ``make -j`` could mix their logs and overwrite one block's xschemrc while the other read it.
     - medium
     - Every block has its own schematic folder (build/xschem/NAME) and layout folder (build/layout/NAME).
     - ``make -j2 views-latch_10mv views-latch_30mv`` on a clean clone against the two run one after the other, with strmcmp on both GDS files (in the note of this change); tests/layout.test: layout-6 (two layouts drawn at once give the GDS of each drawn alone).

Crossings
---------

Both latches were run at the crossings that the specification's ranges allow, on the extracted netlists of commit 135a878, with the header of each sign-off corner, the sign-off clock driver and loads. These are its cases. The figures after the fix are from the runs named in doc/crossings.md and in the note of each block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - XR1
     - Slow and cold (ss, -40 C, 1.6 V), not the signed-off ss corner, was the slowest case, with 3% of delay margin on latch_10mv. With every extracted wiring capacitor 10% up, latch_10mv decided in 2.543 ns and latch_30mv in 2.505 ns, over the 2.5 ns row.
     - high
     - No nfet of the pair or latch is shorter than 0.25 um, where the nfet threshold is lower than at 0.15 um. The pair unit keeps W/L = 2.8, the tail is 0.8 x 0.15 um, the latch pMOS 0.7 x 0.15 um and the output pMOS 0.42 x 0.25 um, and the layout turns the drains of the B reset pMOS and the output nMOS to their gates. latch_10mv decides in 1.699 ns and latch_30mv in 2.077 ns at slow and cold with the wiring at 1.1. Slow and cold is a corner of both sign-off configurations. The attempts and their figures are in the note of each block.
     - The delay row of ``signoff run`` at slow_cold; ``make crossings`` (doc/crossings.md).
   * - XR2
     - A corner's res and cap settings switch only the kit's R and C models. The extracted netlist holds plain wiring capacitors, so every signed-off corner left the wiring typical, and the wiring case was never run.
     - high
     - The bench wiring of each sign-off configuration writes a copy of the extracted netlist with every capacitor times 1.1 and runs the delay deck on it. The row delay_wiring holds its tdec_wiring within 2.5 ns at ss and slow_cold.
     - The delay_wiring row of ``signoff run``; tests/wiring.test, with wiring-hand-1 (the bench against a hand-scaled netlist at ss, 1.51425 ns both).
   * - XR3
     - At slow and cold the latch hovered near its trip point with A and A' near 0.7 V, and the band of inputs still unresolved when CLK fell was about 0.5 mV wide on latch_10mv and 1.45 mV on latch_30mv, against under 1 uV at every signed-off corner.
     - high
     - The sizes and layout of XR1 bring the band at slow and cold to 13.7 uV (latch_10mv) and 35.4 uV (latch_30mv) by ``make resolution``. The aim of 10 uV was not reached in seven recorded attempts, and both cases stay in signoff/pending with their best figures.
     - The band_slow_cold row of ``signoff run`` (pending); tests/resolution.test: resolution-latch_10mv-slow_cold and resolution-latch_30mv-slow_cold (listed in tests/misses), resolution-wide-1 to resolution-wide-3 and resolution-pmos-off (bands made wide on purpose), resolution-wide-2 (a band against the hand value from tau); ``make resolution``.
   * - XR4
     - The energy row counted the whole draw of the private clock driver, whose first stage, internal node and crowbar current cost 12.5 fJ a cycle at the worst input of latch_10mv. Those losses belong to the bench's clock driver, not to the comparator.
     - medium
     - The energy row is the energy from VDD plus VDD times the charge into the CLK pin while it rises, read by a series source Vclk at the pin. The driver's own losses are printed as e_driver.
     - tests/measure.test: energy-driver-1, energy-hand-1 (against E_VDD plus the driver's draw with the latch less its draw with its output open), energy-calibration-1 (100 fF at the pin adds 322.7 fJ against 324 fJ).
   * - XR5
     - ngspice prints ``$&`` values with six significant digits, so an input set by ``alter`` near 0.9 V moves on a 1 uV grid, too coarse for a band of a few uV.
     - medium
     - The resolution check sets INP from a coarse source on the 1 uV grid and a fine source in series with it, and bisects the trip point to 1 nV.
     - tests/resolution.test: the resolution-settings cases.

Reference model of the spread comparator
----------------------------------------

The spread comparator was first built outside Thurl on latch_10mv's core of commit 135a878 with the plan's first-cut M5 to M8. These are its cases and what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - failing case
     - covered by
   * - SM1
     - Narrow sigma 48 mV at tt (93 samples) with the first cut, twice the 25 mV limit.
     - The sizer predicts each candidate from its own nominal decks and searches M7/M8 for the narrow target (18.67 mV predicted). The offset rows at tt, ss and ff, and ``make mc1000`` (20.35 mV from 1000 samples at tt).
   * - SM2
     - In wide mode 48 of 93 samples never tripped between 0.2 and 1.6 V, and 43 of 95 of the fourfold variant.
     - The offset bench voids a run that never trips (tests/spread_offset.test), and thurl collect keeps such a sample as stuck (tests/spread_report.test: spread-runs-1). The sizer's sticking run holds four sigma to the limit (tests/spread_sizer.test: spread-stuck-1 to spread-stuck-5). One sample of 120 still sticks at ff in the sign-off run, none of 1000 at tt.
   * - SM3
     - A bench that read the first decisions after the operating point voided 143 of 280 samples, and with two warm-up decisions a hysteresis of a few mV remained in 4 to 7 of 100.
     - Every window of the offset bench begins with two unread decisions and the bench ramps down as well as up (tests/spread_offset.test: warm-up and memory cases); the hysteresis rows of our own hold every sample within a tenth of the predicted narrow sigma, and the 1000 samples at tt lie within the 1 mV ramp step.
   * - SM4
     - Energy at the trip point plus or minus 0.1 mV was 108 fJ narrow and 115 fJ wide on the schematic.
     - The energy bench takes the worst input near each mode's own trip point (tests/spread_benches.test); 131.9 fJ narrow and 137.8 fJ wide on the schematic at commit 66aeef5.
   * - SM5
     - In wide mode Mn3/Mn4 weighed 1.5 to 4 at the input, so the wide spread came mostly from the latch, and a sample stuck once its M5 term passed about I_in/gm_in.
     - The sizer weighs the latch devices in both modes and prints every term (designs/spread_comparator.tcl). Its sticking run measures the limit instead of taking I_in/gm_in, which it prints beside (158 mV against 127 mV measured).

