v {xschem version=3.4.5 file_version=1.2 * Written by thurl schematic from designs/spread_comparator.tcl}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=INP dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=INN dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=S dir=in}
B 5 77.5 17.5 82.5 22.5 {name=OUTP dir=out}
B 5 77.5 57.5 82.5 62.5 {name=OUTN dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -20 {}
L 4 -80 20 -60 20 {}
T {CLK} -55 12 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {INP} -55 52 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
T {INN} -55 92 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
T {S} -55 132 0 0 0.2 0.2 {}
L 4 60 20 80 20 {}
T {OUTP} 55 12 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
T {OUTN} 55 52 0 1 0.2 0.2 {}
L 4 0 -40 0 -20 {}
T {VDD} 5 -48 0 0 0.2 0.2 {}
L 4 0 200 0 180 {}
T {VSS} 5 192 0 0 0.2 0.2 {}
T {@symname} -50 160 0 0 0.2 0.2 {}
T {@name} 65 -30 0 0 0.2 0.2 {}
