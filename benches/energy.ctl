.csparam supply = {vdd}
.control
let e_decision = 0
tran 10p 125n 0 20p

* ten whole cycles, starting in reset
let power = -(v(VDD)*i(Vdd) + v(VDRV)*i(Vdrv))
meas tran e_ten integ power from=12n to=112n
let e_decision = e_ten/10*1e15
echo e_decision = $&e_decision
.endc
