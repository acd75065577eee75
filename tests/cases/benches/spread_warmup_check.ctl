.control
let first_up = 0
let second_up = 0
let first_down = 0
let second_down = 0

* an up window held at 0.2 V, then a down window held at 1.6 V
alter @vstart[pwl] = [ 0 0.2005 25n 0.198 ]
alter vstep dc = 0.001
tran 10p 30n 0 50p
let sense = v(OUTP) - v(OUTN)
meas tran first_up find sense at=9n
meas tran second_up find sense at=19n
alter @vstart[pwl] = [ 0 1.5995 25n 1.602 ]
alter vstep dc = -0.001
tran 10p 30n 0 50p
let sense = v(OUTP) - v(OUTN)
meas tran first_down find sense at=9n
meas tran second_down find sense at=19n
echo first_up = $&first_up
echo second_up = $&second_up
echo first_down = $&first_down
echo second_down = $&second_down
.endc
