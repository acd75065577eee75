.control
let unmeasured = -1e30
let reached = 0
let first_outp = 0
let first_outn = 0

set before = $curplot
tran 10p 10n 0 20p
strcmp same $before $curplot
let reached = time[length(time) - 1]
if $same = 0 or reached < 10n - 1p
  echo sense: the transient did not run to 10 ns
  quit 1
end

let first_outp = unmeasured
meas tran first_outp find v(OUTP) at=9n
if first_outp = unmeasured
  echo sense: first_outp was not measured
  quit 1
end
let first_outn = unmeasured
meas tran first_outn find v(OUTN) at=9n
if first_outn = unmeasured
  echo sense: first_outn was not measured
  quit 1
end
.endc
