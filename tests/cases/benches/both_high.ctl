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
  tran 10p 30n 0 20p
  meas tran decided_outp find v(OUTP) at=29.8n
  meas tran decided_outn find v(OUTN) at=29.8n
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
  tran 10p 40n 0 20p
  let lower = (v(OUTP) + v(OUTN) - abs(v(OUTP) - v(OUTN)))/2
  meas tran lower_peak max lower from=10n to=40n
  if lower_peak > worst
    let worst = lower_peak
  end
  let k = k + 1
end
echo both_high = $&worst
.endc
