.control
let unmeasured = -1e30
let reached = 0
let decided_outp = 0
let decided_outn = 0
let reset_outp = 0
let reset_outn = 0
let late_outp = 0
let late_outn = 0

set before = $curplot
tran 10p 20n 0 20p
strcmp same $before $curplot
let reached = time[length(time) - 1]
if $same = 0 or reached < 20n - 1p
  echo reset: the transient did not run to 20 ns
  quit 1
end

let decided_outp = unmeasured
meas tran decided_outp find v(OUTP) at=9.8n
if decided_outp = unmeasured
  echo reset: decided_outp was not measured
  quit 1
end
let decided_outn = unmeasured
meas tran decided_outn find v(OUTN) at=9.8n
if decided_outn = unmeasured
  echo reset: decided_outn was not measured
  quit 1
end
let reset_outp = unmeasured
meas tran reset_outp find v(OUTP) at=12n
if reset_outp = unmeasured
  echo reset: reset_outp was not measured
  quit 1
end
let reset_outn = unmeasured
meas tran reset_outn find v(OUTN) at=12n
if reset_outn = unmeasured
  echo reset: reset_outn was not measured
  quit 1
end
let late_outp = unmeasured
meas tran late_outp find v(OUTP) at=14.9n
if late_outp = unmeasured
  echo reset: late_outp was not measured
  quit 1
end
let late_outn = unmeasured
meas tran late_outn find v(OUTN) at=14.9n
if late_outn = unmeasured
  echo reset: late_outn was not measured
  quit 1
end
.endc
