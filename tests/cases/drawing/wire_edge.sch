v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {capa.sym} 0 0 0 0 {name=C1 value=1f m=1}
N 41 0 120 0 {}
