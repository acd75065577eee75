v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {capa.sym} 0 0 0 0 {name=C1 value=1f m=1}
C {capa.sym} 53 0 0 0 {name=C2 value=1f m=1}
N 0 -30 0 -100 {}
