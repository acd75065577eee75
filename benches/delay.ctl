.csparam supply = {vdd}
.control
let half = supply/2
let upper = 0
let lower = 0
let tdec = 0

* INP above INN: OUTP rises
alter vinp dc = 0.91
tran 10p 27n 0 20p
meas tran t_clock_high when v(CLK)=$&half rise=2
meas tran t_outp_high when v(OUTP)=$&half rise=2
let upper = t_outp_high - t_clock_high
if upper <= 0
  echo delay: OUTP never rose after the second clock edge so the run is void
  quit 1
end

* INP below INN: OUTN rises
alter vinp dc = 0.89
tran 10p 27n 0 20p
meas tran t_clock_high when v(CLK)=$&half rise=2
meas tran t_outn_high when v(OUTN)=$&half rise=2
let lower = t_outn_high - t_clock_high
if lower <= 0
  echo delay: OUTN never rose after the second clock edge so the run is void
  quit 1
end

let tdec = upper*1e9
if lower > upper
  let tdec = lower*1e9
end
echo tdec = $&tdec
.endc
