<!-- Written by thurl report (tclsh bin/thurl report) from designs/*.tcl, data/mismatch.tcl, doc/mc1000/*.csv and doc/fit_size_time.txt. 1000-sample runs: latch_10mv at commit 62535032b93e, latch_30mv at commit 62535032b93e. Run time at commit ab3a181c728b. -->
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
| equation 5 alone | 9.53 | | |
| Thurl: equation 5 and the latch devices | 10.03 | | |
| make mc1000, extracted layout at tt | 10.64 | 1000 | -5.8% |

Each latch nMOS adds 2.19 mV and each latch pMOS 0.18 mV, so the latch devices carry 9.6% of the predicted variance. The mean offset of the 1000 samples is +0.41 mV.

The prediction is within 30% of the 1000-sample sigma.

## latch_30mv

| sigma | value (mV) | samples | error of Thurl's prediction |
|---|---|---|---|
| target | 30.00 | | |
| equation 5 alone | 28.54 | | |
| Thurl: equation 5 and the latch devices | 30.01 | | |
| make mc1000, extracted layout at tt | 28.84 | 1000 | +4.1% |

Each latch nMOS adds 6.56 mV and each latch pMOS 0.19 mV, so the latch devices carry 9.6% of the predicted variance. The mean offset of the 1000 samples is +2.07 mV.

The prediction is within 30% of the 1000-sample sigma.

## Run time

The fit and the sizing of both latches took 55.1 s of wall time and 86.0 s of CPU time on 2 cores (make fit-size-time at commit ab3a181c728b).
