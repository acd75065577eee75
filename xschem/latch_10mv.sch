v {xschem version=3.4.5 file_version=1.2 * Written by thurl schematic from designs/latch_10mv.tcl}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 40 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 80 0 0 {name=p2 lab=INP}
C {ipin.sym} -200 120 0 0 {name=p3 lab=INN}
C {opin.sym} -200 160 0 0 {name=p4 lab=OUTP}
C {opin.sym} -200 200 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -200 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=Mp1_1
L=0.2
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 180 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=Mp2_1
L=0.2
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=Mr1_1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=Mr2_1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l13 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 660 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mr3_1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=B}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=Mr4_1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l21 sig_type=std_logic lab=Bp}
C {lab_pin.sym} 940 0 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 980 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=Mop1_1
L=0.4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1100 0 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 1140 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mop2_1
L=0.4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1260 0 0 0 {name=l30 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 1300 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 360 0 0 {name=Mtail_1
L=0.15
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 330 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 360 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 180 390 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 360 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 360 0 0 {name=Mn3_1
L=0.3
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l37 sig_type=std_logic lab=A}
C {lab_pin.sym} 300 360 0 0 {name=l38 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 340 390 0 0 {name=l39 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 360 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 360 0 0 {name=Mn4_1
L=0.3
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l41 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 460 360 0 0 {name=l42 sig_type=std_logic lab=A}
C {lab_pin.sym} 500 390 0 0 {name=l43 sig_type=std_logic lab=Bp}
C {lab_pin.sym} 500 360 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 360 0 0 {name=Mon1_1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 330 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 360 0 0 {name=l46 sig_type=std_logic lab=A}
C {lab_pin.sym} 660 390 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 360 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=Mon2_1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l49 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 780 360 0 0 {name=l50 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 820 390 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 360 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 720 0 0 {name=Mn1_1
L=0.5
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 690 0 0 {name=l53 sig_type=std_logic lab=B}
C {lab_pin.sym} 140 720 0 0 {name=l54 sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 750 0 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 720 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 840 0 0 {name=Mn1_2
L=0.5
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 810 0 0 {name=l57 sig_type=std_logic lab=B}
C {lab_pin.sym} 140 840 0 0 {name=l58 sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 870 0 0 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 840 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 720 0 0 {name=Mn2_1
L=0.5
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 690 0 0 {name=l61 sig_type=std_logic lab=Bp}
C {lab_pin.sym} 300 720 0 0 {name=l62 sig_type=std_logic lab=INN}
C {lab_pin.sym} 340 750 0 0 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 720 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 840 0 0 {name=Mn2_2
L=0.5
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l65 sig_type=std_logic lab=Bp}
C {lab_pin.sym} 300 840 0 0 {name=l66 sig_type=std_logic lab=INN}
C {lab_pin.sym} 340 870 0 0 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 840 0 0 {name=l68 sig_type=std_logic lab=VSS}
