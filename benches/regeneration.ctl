.csparam supply = {vdd}
.control
* input offsets in uV below the trip point, where every decision of a constant input is low. The trip
* point moves by about 0.5 uV with the time step, so no offset comes closer than 10 uV.
compose magnitudes values 1000 300 100 30 10

let half = supply/2
let count = length(magnitudes)
let low = 0.85
let high = 0.95
let middle = 0
let vin = 0
let step = 0
let trip = 0
let vtrip = 0
let decision = 0
let clock_high = 0
let k = 0
let j = 0

* A failed meas leaves its vector as it was, so each is set to unmeasured just before and checked after.
* A tran that aborts leaves the previous plot current, so the plot name is compared across it. Only
* t_apart may fail, for an input that is still unresolved when CLK falls.
let unmeasured = -1e30
let reached = 0
let decided_a = 0
let decided_ap = 0
let t_rise = 0
let t_fall = 0
let t_apart = 0

* TRIP POINT
* Bisection on the third decision of a constant input, to 12 nV
while step < 25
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
  tran 10p 30.5n 0 10p
  strcmp same $before $curplot
  let reached = time[length(time) - 1]
  if $same = 0 or reached < 30.5n - 1p
    echo regeneration: the transient of bisection step $&step did not run to 30.5 ns
    quit 1
  end
  let decided_a = unmeasured
  meas tran decided_a find v(xdut.a) at=29.8n
  if decided_a = unmeasured
    echo regeneration: decided_a was not measured in bisection step $&step
    quit 1
  end
  let decided_ap = unmeasured
  meas tran decided_ap find v(xdut.ap) at=29.8n
  if decided_ap = unmeasured
    echo regeneration: decided_ap was not measured in bisection step $&step
    quit 1
  end
  if step = 0
    if decided_a < decided_ap
      echo regeneration: INN minus 50 mV decides high
      quit 1
    end
  end
  if step = 1
    if decided_a > decided_ap
      echo regeneration: INN plus 50 mV decides low
      quit 1
    end
  end
  if step > 1
    if decided_a < decided_ap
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

* DECISION TIMES
* From the third rising clock edge until A and A' are VDD/2 apart
while k < count
  let j = k + 1
  let vin = trip - magnitudes[k]*1e-6
  alter vinp dc = $&vin
  set before = $curplot
  tran 10p 30.5n 0 10p
  strcmp same $before $curplot
  let reached = time[length(time) - 1]
  if $same = 0 or reached < 30.5n - 1p
    echo regeneration: the transient of offset $&j did not run to 30.5 ns
    quit 1
  end
  let spread = abs(v(xdut.a) - v(xdut.ap))
  let t_rise = unmeasured
  meas tran t_rise when v(CLK)=$&half rise=3
  if t_rise = unmeasured
    echo regeneration: t_rise was not measured for offset $&j
    quit 1
  end
  let t_fall = unmeasured
  meas tran t_fall when v(CLK)=$&half fall=3
  if t_fall = unmeasured
    echo regeneration: t_fall was not measured for offset $&j
    quit 1
  end
  let clock_high = (t_fall - t_rise)*1e12
  let decision = -1
  let t_apart = unmeasured
  meas tran t_apart when spread=$&half rise=1 td=$&t_rise
  if t_apart > unmeasured
    let decision = (t_apart - t_rise)*1e12
  end
  let magnitude = magnitudes[k]
  echo offset_$&j = $&magnitude
  if decision > 0 and decision < clock_high
    echo decision_$&j = $&decision
  else
    echo unresolved_$&j = 1
  end
  let k = k + 1
end
echo clock_high = $&clock_high
.endc
