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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mtail_1
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mn1_1
L=0.5
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=Mn1_2
L=0.5
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 120 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 150 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 120 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mn2_1
L=0.5
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=Bp}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=Mn2_2
L=0.5
W=0.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l17 sig_type=std_logic lab=Bp}
C {lab_pin.sym} 580 120 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 150 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 120 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mn3_1
L=0.3
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mn4_1
L=0.3
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 1020 30 0 0 {name=l27 sig_type=std_logic lab=Bp}
C {lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mp1_1
L=0.3
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l29 sig_type=std_logic lab=A}
C {lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mp2_1
L=0.3
W=1.0
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l33 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 1420 -30 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mr1_1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l37 sig_type=std_logic lab=A}
C {lab_pin.sym} 1580 0 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 -30 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mr2_1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l41 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 1780 0 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1820 -30 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mr3_1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l45 sig_type=std_logic lab=B}
C {lab_pin.sym} 1980 0 0 0 {name=l46 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2020 -30 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=Mr4_1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l49 sig_type=std_logic lab=Bp}
C {lab_pin.sym} 2180 0 0 0 {name=l50 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2220 -30 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Mon1_1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l53 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2380 0 0 0 {name=l54 sig_type=std_logic lab=A}
C {lab_pin.sym} 2420 30 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=Mop1_1
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2580 0 0 0 {name=l58 sig_type=std_logic lab=A}
C {lab_pin.sym} 2620 -30 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 0 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=Mon2_1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l61 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2780 0 0 0 {name=l62 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 2820 30 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=Mop2_1
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2980 0 0 0 {name=l66 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 3020 -30 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 0 0 0 {name=l68 sig_type=std_logic lab=VDD}
