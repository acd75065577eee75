<!-- Written by thurl report (tclsh bin/thurl report) from designs/*.tcl, data/mismatch.tcl, doc/mc1000/*.csv and doc/fit_size_time.txt. 1000-sample runs: latch_10mv at commit fc72ee0e75e6, latch_30mv at commit fc72ee0e75e6. Run time at commit f7dd2d67a710. -->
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

## Run time

The fit and the sizing of both latches took 43.8 s of wall time and 68.4 s of CPU time on 2 cores (make fit-size-time at commit f7dd2d67a710).
