v {xschem version=3.4.5 file_version=1.2 * Written by thurl schematic from designs/latch_30mv.tcl}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -780 -120 0 0 {name=p_CLK lab=CLK}
C {ipin.sym} -780 80 0 0 {name=p_INP lab=INP}
C {ipin.sym} -780 140 0 0 {name=p_INN lab=INN}
C {opin.sym} 1160 -230 0 0 {name=p_OUTP lab=OUTP}
C {opin.sym} 1160 80 0 0 {name=p_OUTN lab=OUTN}
C {iopin.sym} -780 -380 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -780 240 0 1 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -120 -300 0 1 {name=Mp1_1
L=0.15
W=0.7
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -300 0 0 {name=Mp2_1
L=0.15
W=0.7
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
C {sky130_fd_pr/pfet3_01v8.sym} -600 -300 0 0 {name=Mr3_1
L=0.15
W=0.42
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -300 0 1 {name=Mr4_1
L=0.15
W=0.42
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -300 0 0 {name=Mop1_1
L=0.25
W=0.42
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 0 0 0 {name=Mop2_1
L=0.25
W=0.42
body=VDD
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -20 160 0 0 {name=Mtail_1
L=0.15
W=0.8
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -120 -160 0 1 {name=Mn3_1
L=0.25
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 120 -160 0 0 {name=Mn4_1
L=0.25
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 780 -160 0 0 {name=Mon1_1
L=0.15
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 160 0 0 {name=Mon2_1
L=0.15
W=0.42
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -160 0 0 0 {name=Mn1_1
L=0.25
W=0.445
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -380 0 0 0 {name=Mn1_2
L=0.25
W=0.445
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 160 0 0 1 {name=Mn2_1
L=0.25
W=0.445
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 380 0 0 1 {name=Mn2_2
L=0.25
W=0.445
body=VSS
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N -140 -330 -140 -380 {}
N 140 -330 140 -380 {}
N -360 -330 -360 -380 {}
N 360 -330 360 -380 {}
N -580 -330 -580 -380 {}
N 580 -330 580 -380 {}
N 800 -330 800 -380 {}
N 1020 -30 1020 -380 {}
N -580 -380 1020 -380 {}
N -780 -380 -580 -380 {}
N 0 190 0 240 {}
N 800 -130 800 240 {}
N 1020 190 1020 240 {}
N 0 240 1020 240 {}
N -780 240 0 240 {}
N -40 160 -60 160 {}
N -400 -300 -420 -300 {}
N 400 -300 420 -300 {}
N -620 -300 -640 -300 {}
N 620 -300 640 -300 {}
N -780 -120 -740 -120 {}
N -180 0 -200 0 {}
N -200 0 -200 80 {}
N -400 0 -420 0 {}
N -420 0 -420 80 {}
N -420 80 -200 80 {}
N -780 80 -420 80 {}
N 180 0 200 0 {}
N 200 0 200 80 {}
N 400 0 420 0 {}
N 420 0 420 80 {}
N 200 80 460 80 {}
N -780 140 -740 140 {}
N -140 -190 -140 -215 {}
N 100 -160 80 -160 {}
N 80 -160 80 -215 {}
N -140 -270 -140 -215 {}
N 100 -300 80 -300 {}
N 80 -300 80 -215 {}
N -360 -270 -360 -215 {}
N -400 -215 80 -215 {}
N 760 -160 740 -160 {}
N 740 -160 740 -230 {}
N 760 -300 740 -300 {}
N 740 -300 740 -230 {}
N 700 -230 740 -230 {}
N -100 -160 -80 -160 {}
N -80 -160 -80 -245 {}
N 140 -190 140 -245 {}
N -100 -300 -80 -300 {}
N -80 -300 -80 -245 {}
N 140 -270 140 -245 {}
N 360 -270 360 -245 {}
N -80 -245 400 -245 {}
N 980 160 960 160 {}
N 960 160 960 80 {}
N 980 0 960 0 {}
N 960 0 960 80 {}
N 920 80 960 80 {}
N -140 -30 -140 -60 {}
N -360 -30 -360 -60 {}
N -140 -130 -140 -60 {}
N -580 -270 -580 -60 {}
N -580 -60 -140 -60 {}
N 140 -30 140 -60 {}
N 360 -30 360 -60 {}
N 140 -130 140 -60 {}
N 580 -270 580 -60 {}
N 140 -60 580 -60 {}
N 0 130 0 45 {}
N -140 30 -140 45 {}
N -360 30 -360 45 {}
N 140 30 140 45 {}
N 360 30 360 45 {}
N -360 45 360 45 {}
N 800 -190 800 -230 {}
N 800 -270 800 -230 {}
N 800 -230 1160 -230 {}
N 1020 130 1020 80 {}
N 1020 30 1020 80 {}
N 1020 80 1160 80 {}
C {lab_pin.sym} -60 160 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 -300 0 1 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -640 -300 0 0 {name=l4 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 -300 0 1 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -740 -120 0 1 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 460 80 0 1 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} -740 140 0 1 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} -400 -215 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 700 -230 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 400 -245 0 1 {name=l11 sig_type=std_logic lab=Ap}
C {lab_pin.sym} 920 80 0 0 {name=l12 sig_type=std_logic lab=Ap}
C {lab_wire.sym} -470 -60 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_wire.sym} 260 -60 0 0 {name=l14 sig_type=std_logic lab=Bp}
C {lab_wire.sym} -230 45 0 0 {name=l15 sig_type=std_logic lab=tail}
