<!-- Written by thurl report (tclsh bin/thurl report) from designs/*.tcl, data/mismatch.tcl, doc/mc1000/*.csv and doc/fit_size_time.txt. 1000-sample runs: latch_10mv at commit 3c0c3bab95df, latch_30mv at commit 3c0c3bab95df. Run time at commit 7c9c5ed2492e. -->
# Offset prediction against Monte Carlo

Thurl predicts the offset sigma of each latch from its mismatch fit and equation 5 of the reference paper, and refers the latch devices to the input by the weights that its nominal deck gives. The 1000 samples of make mc1000 carry a 2.2% standard error and are the proof of record. An error is the prediction minus the measured sigma, over the measured sigma.

The table is built from committed files only, so that CI can rebuild it before the sign-off runs, and it leaves out the 40 samples of each sign-off run. thurl proof sets the prediction against the 40-sample and the 1000-sample sigma once the sign-off runs are done.

## Mismatch fit

| device | A_VT (mV um) | kL (um) | kW (um) | worst residual |
|---|---|---|---|---|
| nfet_01v8 | 2.261 | 0.1853 | 0.6148 | +19.7% |
| pfet_01v8 | 5.929 | -0.0258 | 0.0126 | -10.5% |

sigma = A_VT (1 + kL/L)(1 + kW/W) / sqrt(W L), fitted to 200 instances of each geometry (seed 1).

Grid points whose residual exceeds 15%, printed by thurl fit as misses:

| device | W x L (um) | measured (mV) | fitted (mV) | residual |
|---|---|---|---|---|
| nfet_01v8 | 0.42 x 0.15 | 57.66 | 49.61 | +16.21% |
| nfet_01v8 | 0.42 x 1 | 8.618 | 10.19 | -15.42% |
| nfet_01v8 | 4 x 0.15 | 6.282 | 7.528 | -16.55% |
| nfet_01v8 | 4 x 1 | 1.85 | 1.546 | +19.69% |

## latch_10mv

| sigma | value (mV) | samples | error of Thurl's prediction |
|---|---|---|---|
| target | 10.00 | | |
| equation 5 alone | 9.49 | | |
| Thurl: equation 5 and the latch devices | 10.01 | | |
| make mc1000, extracted layout at tt | 10.82 | 1000 | -7.5% |

Each latch nMOS adds 2.23 mV and each latch pMOS 0.18 mV, so the latch devices carry 10.0% of the predicted variance. The mean offset of the 1000 samples is +0.36 mV.

The prediction is within 30% of the 1000-sample sigma.

## latch_30mv

| sigma | value (mV) | samples | error of Thurl's prediction |
|---|---|---|---|
| target | 30.00 | | |
| equation 5 alone | 28.87 | | |
| Thurl: equation 5 and the latch devices | 30.06 | | |
| make mc1000, extracted layout at tt | 31.11 | 1000 | -3.4% |

Each latch nMOS adds 5.92 mV and each latch pMOS 0.18 mV, so the latch devices carry 7.8% of the predicted variance. The mean offset of the 1000 samples is +0.14 mV.

The prediction is within 30% of the 1000-sample sigma.

## Run time

The fit and the sizing of both latches took 85.3 s of wall time and 130.2 s of CPU time on 2 cores (make fit-size-time at commit 7c9c5ed2492e).
