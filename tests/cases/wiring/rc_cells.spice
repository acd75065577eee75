* rc_stage, as an extraction would write it
.subckt rc_stage A B VSS
R1 A B 1k
Cw0 B VSS 0.8e-12
Cw1 B VSS 0.2p
.ends rc_stage
