** a hand-written netlist in the form xschem writes
.subckt pair A B IN VDD VSS
XM1 A IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.7 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XM2 B IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
C1 A VSS 5f m=1
.ends
.control
XM9 this line is control text
.endc
