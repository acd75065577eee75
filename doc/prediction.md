<!-- Written by thurl report (tclsh bin/thurl report) from designs/*.tcl, data/mismatch.tcl, doc/mc1000/*.csv and doc/fit_size_time.txt. 1000-sample runs: latch_10mv at commit fc72ee0e75e6, latch_30mv at commit fc72ee0e75e6, spread_comparator at commit f7336e0acf4b. Run time at commit f7dd2d67a710. -->
# Offset prediction against Monte Carlo

Thurl predicts the offset sigma of each latch from its mismatch fit and equation 5 of the reference paper, and refers the latch devices to the input by the weights that its nominal deck gives. The 1000 samples of make mc1000 carry a 2.2% standard error and are the proof of record. An error is the prediction minus the measured sigma, over the measured sigma.

The table is built from committed files only, so that CI can rebuild it before the sign-off runs, and it leaves out the 40 samples of each sign-off run. thurl proof sets the prediction against the 40-sample and the 1000-sample sigma once the sign-off runs are done.

## Mismatch fit

| device | A_VT (mV um) | kL (um) | kW (um) | kA (um2) | seed | worst residual |
|---|---|---|---|---|---|---|
| nfet_01v8 | 3.381 | 0.0267 | 0.1448 | 0.1091 | 1 | +8.4% |
| pfet_01v8 | 6.194 | -0.0317 | not in the form | not in the form | 2 | -9.0% |

sigma = A_VT (1 + kL/L)(1 + kW/W)(1 + kA/(W L)) / sqrt(W L) for nfet_01v8, whose card has these three factors, and A_VT (1 + kL/L) / sqrt(W L) for pfet_01v8, fitted by least squares on the logarithm to 200 instances of each geometry.

## latch_10mv

| sigma | value (mV) | samples | error of Thurl's prediction |
|---|---|---|---|
| target | 10.00 | | |
| equation 5 alone | 9.40 | | |
| Thurl: equation 5 and the latch devices | 9.90 | | |
| make mc1000, extracted layout at tt | 9.81 | 1000 | +1.0% |

Each latch nMOS adds 2.20 mV and each latch pMOS 0.22 mV, so the latch devices carry 9.9% of the predicted variance. The mean offset of the 1000 samples is -0.58 mV.

The prediction is within 30% of the 1000-sample sigma.

## latch_30mv

| sigma | value (mV) | samples | error of Thurl's prediction |
|---|---|---|---|
| target | 30.00 | | |
| equation 5 alone | 29.45 | | |
| Thurl: equation 5 and the latch devices | 29.84 | | |
| make mc1000, extracted layout at tt | 29.97 | 1000 | -0.5% |

Each latch nMOS adds 3.33 mV and each latch pMOS 0.48 mV, so the latch devices carry 2.5% of the predicted variance. The mean offset of the 1000 samples is -0.68 mV.

The prediction is within 30% of the 1000-sample sigma.

## spread_comparator

Thurl predicts each mode by equation 14, linearised at the decision instant with every device's own gm, and by the weights of a gate-source deck; the search uses the simulated weights in a mode where the two differ by more than 15%. The error of each is taken against the 1000 samples of make mc1000 on the schematic at tt, over the samples that trip in that mode.

| mode | target (mV) | equation 14 (mV) | simulated weights (mV) | make mc1000 (mV) | samples that trip | error of equation 14 | error of the simulated weights |
|---|---|---|---|---|---|---|---|
| narrow | at most 20 | 13.29 | 18.67 | 20.35 | 1000 | -34.7% | -8.2% |
| wide | at least 62 | 19.65 | 32.56 | 37.93 | 1000 | -48.2% | -14.2% |

Of the 1000 samples, 0 never trip in narrow mode and 0 never trip in wide mode between 0.2 and 1.6 V; those are left out of the sigma of their mode and of every mode after it in the run. The mean offset is -0.12 mV narrow and -1.12 mV wide. The largest hysteresis is 1.00 mV narrow and 1.00 mV wide. The fourfold variant (M5 and M6 of twice W and L) is predicted at 34.04 mV wide.

make fault-margin ran the fourfold variant with 200 samples at tt: its wide sigma is 39.34 mV over the 200 samples that trip, against the 42 mV that the planted fault needs and the 50 mV limit, and 0 samples never trip in wide mode (at commit f03f5a792949).

Equation 14 misses the narrow sigma by more than 30%, so thurl:proof:spread_narrow stays open.

Equation 14 misses the wide sigma by more than 30%, so thurl:proof:spread_wide stays open.

## Run time

The fit and the sizing of both latches took 43.8 s of wall time and 68.4 s of CPU time on 2 cores (make fit-size-time at commit f7dd2d67a710).
