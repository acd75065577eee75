# Written by thurl fit (tclsh bin/thurl fit) from the combined sky130 library, section tt_mm; do not edit
set samples 200
set seeds {nfet_01v8 1 pfet_01v8 2}
set widths {0.42 0.6 1 4}
set lengths {0.15 0.25 0.5 1}
set mismatch {
    nfet_01v8 {avt_mv_um 3.381 kl 0.0267 kw 0.1448 ka 0.1091 worst_residual 0.0838}
