.csparam supply = {vdd}
.control
let low = 0.85
let high = 0.95
let middle = 0
let vin = 0
let step = 0
let worst = 0
let trip = 0
let k = 0
let offsets = vector(3)*0
let offsets[1] = 5e-6
let offsets[2] = -5e-6
let unmeasured = -1e30
let reached = 0
let decided_outp = 0
let decided_outn = 0
let lower_peak = 0
let window_start = 10n
let window_end = 40n

* TRIP POINT
* Bisection on the third decision of a constant input, to 1 uV
while step < 19
  if step = 0
    let vin = low
  end
  if step = 1
    let vin = high
  end
  if step > 1
    let middle = (low + high)/2
    let vin = middle
  end
  alter vinp dc = $&vin
  set before = $curplot
  tran 10p 30n 0 20p
  strcmp same $before $curplot
  let reached = time[length(time) - 1]
  if $same = 0 or reached < 30n - 1p
    echo both: the transient of bisection step $&step did not run to 30 ns
    quit 1
  end
  let decided_outp = unmeasured
  meas tran decided_outp find v(OUTP) at=29.8n
  if decided_outp = unmeasured
    echo both: decided_outp was not measured in bisection step $&step
    quit 1
  end
  let decided_outn = unmeasured
  meas tran decided_outn find v(OUTN) at=29.8n
  if decided_outn = unmeasured
    echo both: decided_outn was not measured in bisection step $&step
    quit 1
  end
  if step = 0
    if decided_outp > decided_outn
      echo both: INN minus 50 mV decides high
      quit 1
    end
  end
  if step = 1
    if decided_outp < decided_outn
      echo both: INN plus 50 mV decides low
      quit 1
    end
  end
  if step > 1
    if decided_outp > decided_outn
      let high = middle
    else
      let low = middle
    end
  end
  let step = step + 1
end
let trip = (low + high)/2
let vtrip = (trip - 0.9)*1000
echo vtrip = $&vtrip

* LOWER OF THE TWO OUTPUTS
* At the trip point and 5 uV either side, over every cycle after the first
while k < 3
  let vin = trip + offsets[k]
  alter vinp dc = $&vin
  set before = $curplot
  tran 10p 40n 0 20p
  strcmp same $before $curplot
  let reached = time[length(time) - 1]
  if $same = 0 or reached < 40n - 1p
    echo both: the transient of input $&k did not run to 40 ns
    quit 1
  end
  let lower = (v(OUTP) + v(OUTN) - abs(v(OUTP) - v(OUTN)))/2
  if window_start >= window_end or window_end > reached
    echo both: the lower_peak window from $&window_start to $&window_end s is not inside the transient of input $&k
    quit 1
  end
  let lower_peak = unmeasured
  meas tran lower_peak max lower from=$&window_start to=$&window_end
  if lower_peak = unmeasured
    echo both: lower_peak was not measured for input $&k
    quit 1
  end
  if lower_peak > worst
    let worst = lower_peak
  end
  let k = k + 1
end
echo both_high = $&worst
.endc
