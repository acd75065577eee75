v {xschem version=3.4.5 file_version=1.2 * Written by thurl schematic from designs/spread_comparator.tcl}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -120 0 0 {name=p_CLK lab=CLK}
C {ipin.sym} -1000 80 0 0 {name=p_INP lab=INP}
C {ipin.sym} -1000 140 0 0 {name=p_INN lab=INN}
C {ipin.sym} -1000 320 0 0 {name=p_S lab=S}
C {opin.sym} 1380 -230 0 0 {name=p_OUTP lab=OUTP}
C {opin.sym} 1380 80 0 0 {name=p_OUTN lab=OUTN}
C {iopin.sym} -1000 -380 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -1000 560 0 1 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -120 -300 0 1 {name=Mp1_1
L=0.15
W=1
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -300 0 0 {name=Mp2_1
L=0.15
W=1
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -380 -300 0 0 {name=Mr1_1
L=0.15
W=0.42
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -300 0 1 {name=Mr2_1
L=0.15
W=0.42
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -820 -300 0 0 {name=Mr3_1
L=0.15
W=0.42
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 820 -300 0 1 {name=Mr4_1
L=0.15
W=0.42
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -300 0 0 {name=Mop1_1
L=0.25
W=0.42
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 0 0 0 {name=Mop2_1
L=0.25
W=0.42
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -20 480 0 0 {name=Mtail_1
L=0.15
W=1
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -120 -160 0 1 {name=Mn3_1
L=0.5
W=1.26
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 120 -160 0 0 {name=Mn4_1
L=0.5
W=1.26
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -160 0 0 {name=Mon1_1
L=0.15
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 160 0 0 {name=Mon2_1
L=0.15
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -160 0 0 0 {name=Mn1_1
L=1
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -380 0 0 0 {name=Mn1_2
L=1
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 160 0 0 1 {name=Mn2_1
L=1
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 380 0 0 1 {name=Mn2_2
L=1
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -120 160 0 1 {name=M5_1
L=0.5
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 120 160 0 0 {name=M6_1
L=0.5
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -120 320 0 1 {name=M7_1
L=0.5
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 120 320 0 0 {name=M8_1
L=0.5
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -380 320 0 0 {name=Msw1_1
L=0.3
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 380 320 0 1 {name=Msw2_1
L=0.3
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N -140 -330 -140 -380 {}
N 140 -330 140 -380 {}
N -360 -330 -360 -380 {}
N 360 -330 360 -380 {}
N -800 -330 -800 -380 {}
N 800 -330 800 -380 {}
N 1020 -330 1020 -380 {}
N 1240 -30 1240 -380 {}
N -800 -380 1240 -380 {}
N -1000 -380 -800 -380 {}
N 0 510 0 560 {}
N 1020 -130 1020 560 {}
N 1240 190 1240 560 {}
N 0 560 1240 560 {}
N -1000 560 0 560 {}
N -40 480 -60 480 {}
N -400 -300 -420 -300 {}
N 400 -300 420 -300 {}
N -840 -300 -860 -300 {}
N 840 -300 860 -300 {}
N -1000 -120 -960 -120 {}
N -180 0 -200 0 {}
N -200 0 -200 80 {}
N -400 0 -420 0 {}
N -420 0 -420 80 {}
N -420 80 -200 80 {}
N -1000 80 -420 80 {}
N 180 0 200 0 {}
N 200 0 200 80 {}
N 400 0 420 0 {}
N 420 0 420 80 {}
N 200 80 460 80 {}
N -1000 140 -960 140 {}
N -400 320 -420 320 {}
N 400 320 420 320 {}
N -1000 320 -960 320 {}
N -140 -190 -140 -215 {}
N 100 -160 80 -160 {}
N 80 -160 80 -215 {}
N -140 -270 -140 -215 {}
N 100 -300 80 -300 {}
N 80 -300 80 -215 {}
N -360 -270 -360 -215 {}
N -400 -215 80 -215 {}
N 980 -160 960 -160 {}
N 960 -160 960 -230 {}
N 980 -300 960 -300 {}
N 960 -300 960 -230 {}
N 920 -230 960 -230 {}
N 100 160 80 160 {}
N 80 160 80 250 {}
N 100 320 80 320 {}
N 80 320 80 250 {}
N -100 -160 -80 -160 {}
N -80 -160 -80 -245 {}
N 140 -190 140 -245 {}
N -100 -300 -80 -300 {}
N -80 -300 -80 -245 {}
N 140 -270 140 -245 {}
N 360 -270 360 -245 {}
N -80 -245 400 -245 {}
N 1200 160 1180 160 {}
N 1180 160 1180 80 {}
N 1200 0 1180 0 {}
N 1180 0 1180 80 {}
N 1140 80 1180 80 {}
N -100 160 -80 160 {}
N -80 160 -80 250 {}
N -100 320 -80 320 {}
N -80 320 -80 250 {}
N -140 -30 -140 -60 {}
N -360 -30 -360 -60 {}
N -140 -130 -140 -60 {}
N -800 -270 -800 -60 {}
N -800 -60 -140 -60 {}
N -140 130 -140 110 {}
N -180 110 -140 110 {}
N 140 -30 140 -60 {}
N 360 -30 360 -60 {}
N 140 -130 140 -60 {}
N 800 -270 800 -60 {}
N 140 -60 800 -60 {}
N 140 130 140 110 {}
N 140 110 180 110 {}
N -140 190 -140 230 {}
N -140 290 -140 230 {}
N -360 290 -360 230 {}
N -360 230 -140 230 {}
N 140 190 140 230 {}
N 140 290 140 230 {}
N 360 290 360 230 {}
N 140 230 360 230 {}
N -140 30 -140 45 {}
N -360 30 -360 45 {}
N 140 30 140 45 {}
N 360 30 360 45 {}
N -360 45 360 45 {}
N 0 450 0 380 {}
N -140 350 -140 380 {}
N 140 350 140 380 {}
N -360 350 -360 380 {}
N 360 350 360 380 {}
N -360 380 360 380 {}
N 1020 -190 1020 -230 {}
N 1020 -270 1020 -230 {}
N 1020 -230 1380 -230 {}
N 1240 130 1240 80 {}
N 1240 30 1240 80 {}
N 1240 80 1380 80 {}
C {lab_pin.sym} -60 480 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 -300 0 1 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -860 -300 0 0 {name=l4 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 860 -300 0 1 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -960 -120 0 1 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 460 80 0 1 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} -960 140 0 1 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} -420 320 0 0 {name=l9 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 320 0 1 {name=l10 sig_type=std_logic lab=S}
C {lab_pin.sym} -960 320 0 1 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} -400 -215 0 0 {name=l12 sig_type=std_logic lab=A}
C {lab_pin.sym} 920 -230 0 0 {name=l13 sig_type=std_logic lab=A}
C {lab_wire.sym} 80 250 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 400 -245 0 1 {name=l15 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 1140 80 0 0 {name=l16 sig_type=std_logic lab=Ap}
C {lab_wire.sym} -80 250 0 0 {name=l17 sig_type=std_logic lab=Ap}
C {lab_wire.sym} -580 -60 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} -180 110 0 0 {name=l19 sig_type=std_logic lab=B}
C {lab_wire.sym} 590 -60 0 0 {name=l20 sig_type=std_logic lab=Bp}
C {lab_pin.sym} 180 110 0 1 {name=l21 sig_type=std_logic lab=Bp}
C {lab_wire.sym} -250 230 0 0 {name=l22 sig_type=std_logic lab=C}
C {lab_wire.sym} 260 230 0 0 {name=l23 sig_type=std_logic lab=Cp}
C {lab_wire.sym} 20 45 0 0 {name=l24 sig_type=std_logic lab=tail}
C {lab_wire.sym} -230 380 0 0 {name=l25 sig_type=std_logic lab=tail}
