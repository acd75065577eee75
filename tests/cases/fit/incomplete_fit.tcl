# Written by thurl fit (tclsh bin/thurl fit) from the combined sky130 library, section tt_mm, seed 1; do not edit
set samples 200
set seed 1
set widths {0.42 0.6 1 4}
set lengths {0.15 0.25 0.5 1}
set mismatch {
    nfet_01v8 {avt_mv_um 2.261 kl 0.1853 kw 0.6148 worst_residual 0.1969}
    pfet_01v8 {avt_mv_um 5.929 kl -0.0258 kw 0.0126 worst_residual -0.1051}
}
