** stub bench of one RC stage, with its own copy of the cell
xdut IN OUT 0 rc_stage
Vin IN 0 pulse(0 1 1n 10p 10p 20n 40n)

.control
let unmeasured = -1e30
let t_half = unmeasured
tran 10p 10n
meas tran t_half when v(OUT)=0.5 rise=1
if t_half = unmeasured
  echo rc: OUT never crossed 0.5 V
  quit 1
end
let tdec = (t_half - 1n)*1e9
echo tdec = $&tdec
.endc

.subckt rc_stage A B VSS
R1 A B 1k
C1 B VSS 1p
.ends

.end
