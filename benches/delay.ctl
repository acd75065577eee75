.csparam supply = {vdd}
.control
let half = supply/2
let upper = 0
let lower = 0
let tdec = 0

* A failed meas leaves its vector as it was, so each is set to unmeasured just before and checked after.
* A tran that aborts leaves the previous plot current, so the plot name is compared across it.
let unmeasured = -1e30
let reached = 0
let t_clock_high = 0
let t_outp_high = 0
let t_outn_high = 0

* INP above INN: OUTP rises
alter vinp dc = 0.91
set before = $curplot
tran 10p 27n 0 20p
strcmp same $before $curplot
let reached = time[length(time) - 1]
if $same = 0 or reached < 27n - 1p
  echo delay: the transient with INP above INN did not run to 27 ns so the run is void
  quit 1
end
let t_clock_high = unmeasured
meas tran t_clock_high when v(CLK)=$&half rise=2
if t_clock_high = unmeasured
  echo delay: no second clock edge with INP above INN so the run is void
  quit 1
end
let t_outp_high = unmeasured
meas tran t_outp_high when v(OUTP)=$&half rise=2
let upper = t_outp_high - t_clock_high
if t_outp_high = unmeasured or upper <= 0
  echo delay: OUTP never rose after the second clock edge so the run is void
  quit 1
end

* INP below INN: OUTN rises
alter vinp dc = 0.89
set before = $curplot
tran 10p 27n 0 20p
strcmp same $before $curplot
let reached = time[length(time) - 1]
if $same = 0 or reached < 27n - 1p
  echo delay: the transient with INP below INN did not run to 27 ns so the run is void
  quit 1
end
let t_clock_high = unmeasured
meas tran t_clock_high when v(CLK)=$&half rise=2
if t_clock_high = unmeasured
  echo delay: no second clock edge with INP below INN so the run is void
  quit 1
end
let t_outn_high = unmeasured
meas tran t_outn_high when v(OUTN)=$&half rise=2
let lower = t_outn_high - t_clock_high
if t_outn_high = unmeasured or lower <= 0
  echo delay: OUTN never rose after the second clock edge so the run is void
  quit 1
end

let tdec = upper*1e9
if lower > upper
  let tdec = lower*1e9
end
echo tdec = $&tdec
.endc
