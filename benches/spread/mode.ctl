.csparam supply = {vdd}
.control
let mode = 0
let trip = 0
let reference = 0
let low = 0
let high = 0
let middle = 0
let vin = 0
let decision = 0
let step = 0
let steps = 20
let bottom = 0.2
let top = 1.6
let trip_narrow = 0
let trip_wide = 0
let vtrip = 0
let held = 0
let gap = 0
let mode_gap_mv = 0
let least_gap = 50u
let mirror_narrow = 0
let mirror_wide = 0
let narrow_high = 0
let wide_high = 0
let mode_errors = 0
let k = 0
let read = 0
let period = 10n
let change = 2.5n
let stop = 190n
let count = 19
let levels = vector(19)
let switched = vector(19)
let decisions = vector(19)
let inputs = vector(76)
let controls = vector(76)

* A failed meas leaves its vector as it was, so each is set to unmeasured just before and checked after.
* A tran that aborts leaves the previous plot current, so the plot name is compared across it.
let unmeasured = -1e30
let reached = 0
let decided_outp = 0
let decided_outn = 0

* TRIP POINT OF EACH MODE
* Bisection over the offset bench's input range on the third decision of a constant input, read 4.8 ns
* after its rising clock edge, as in the energy bench.
while mode < 2
  if mode = 0
    set name = narrow
    alter vs dc = 0
  else
    set name = wide
    alter vs dc = $&supply
  end
  let step = 0
  while step < steps
    if step = 0
      let vin = bottom
    end
    if step = 1
      let vin = top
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
      echo mode: the $name transient of bisection step $&step did not run to 30 ns so the run is void
      quit 1
    end
    let decided_outp = unmeasured
    meas tran decided_outp find v(OUTP) at=29.8n
    let decided_outn = unmeasured
    meas tran decided_outn find v(OUTN) at=29.8n
    if decided_outp = unmeasured or decided_outn = unmeasured
      echo mode: the decision of $name bisection step $&step was not measured so the run is void
      quit 1
    end
    let decision = 0
    if decided_outp > decided_outn
      let decision = 1
    end
    if step = 0
      let reference = v(INN)[0]
      if decision = 1
        echo mode: INP at 0.2 V already decides high in $name mode so the run is void
        quit 1
      end
      let low = vin
    end
    if step = 1
      if decision = 0
        echo mode: INP at 1.6 V still decides low in $name mode so the run is void
        quit 1
      end
      let high = vin
    end
    if step > 1
      if decision = 1
        let high = middle
      else
        let low = middle
      end
    end
    let step = step + 1
  end
  let trip = (low + high)/2
  let vtrip = (trip - reference)*1000
  echo vtrip_$name = $&vtrip
  if mode = 0
    let trip_narrow = trip
  else
    let trip_wide = trip
  end
  let mode = mode + 1
end

let gap = abs(trip_wide - trip_narrow)
let mode_gap_mv = gap*1000
echo mode_gap_mv = $&mode_gap_mv

* A CASE THAT CANNOT DISCRIMINATE
* INP is held halfway between the trip points. Where the gap is no wider than the hysteresis, a decision at
* the held input follows the decisions before it whatever S is, so the first decision after a change could
* agree with the new mode without proving anything, or disagree without a fault. Such a case is not
* counted. A gap under 50 uV (about ten bisection brackets), settled decisions on the wrong side of their
* own trip point, or a held decision that follows mirrored ones voids the run, which then prints no
* mode_errors, because a count of zero would read as a mode change that was tried and passed.
if gap < least_gap
  echo mode: the trip points of the two modes are only $&mode_gap_mv mV apart so the held input cannot tell the modes apart and the run is void
  quit 1
end

* MODE CHANGES
* INP and S change in the middle of the reset phase. Cycles 0 to 3 are narrow at the held input. S rises
* after cycle 3, so cycle 4 is the first wide decision and cycle 7 the settled one. Cycles 8 and 9 take
* the held input mirrored about the wide trip point and decide as the narrow mode did, and cycle 10 at the
* held input must decide as the wide mode again. S falls after cycle 11, cycle 12 is the first narrow
* decision and cycle 15 the settled one, and cycles 16 to 18 mirror about the narrow trip point.
let held = (trip_narrow + trip_wide)/2
let mirror_narrow = 2*trip_narrow - held
let mirror_wide = 2*trip_wide - held
let narrow_high = held gt trip_narrow
let wide_high = held gt trip_wide
let k = 0
while k < count
  let levels[k] = held
  let switched[k] = 0
  if k >= 4 and k < 12
    let switched[k] = supply
  end
  if k = 8 or k = 9
    let levels[k] = mirror_wide
  end
  if k = 16 or k = 17
    let levels[k] = mirror_narrow
  end
  let inputs[4*k] = k*period + change
  let inputs[4*k + 1] = levels[k]
  let inputs[4*k + 2] = (k + 1)*period + change - 100p
  let inputs[4*k + 3] = levels[k]
  let controls[4*k] = k*period + change
  let controls[4*k + 1] = switched[k]
  let controls[4*k + 2] = (k + 1)*period + change - 100p
  let controls[4*k + 3] = switched[k]
  let k = k + 1
end
let inputs[0] = 0
let controls[0] = 0
alter vinp dc = $&held
alter vs dc = 0
alter @vinp[pwl] = inputs
alter @vs[pwl] = controls
set before = $curplot
tran 10p $&stop 0 20p
strcmp same $before $curplot
let reached = time[length(time) - 1]
if $same = 0 or reached < stop - 1p
  echo mode: the transient of the mode changes did not run to $&stop s so the run is void
  quit 1
end
let k = 0
while k < count
  let read = k*period + 9.8n
  let decided_outp = unmeasured
  meas tran decided_outp find v(OUTP) at=$&read
  let decided_outn = unmeasured
  meas tran decided_outn find v(OUTN) at=$&read
  if decided_outp = unmeasured or decided_outn = unmeasured
    echo mode: decision $&k of the mode changes was not measured so the run is void
    quit 1
  end
  let decisions[k] = decided_outp gt decided_outn
  let decision = decisions[k]
  echo decision_$&k = $&decision
  let k = k + 1
end

* SETTLED DECISIONS AND HYSTERESIS
if decisions[2] ne narrow_high or decisions[3] ne narrow_high or decisions[14] ne narrow_high or decisions[15] ne narrow_high
  echo mode: the settled narrow decisions at the held input are not on the side of the narrow trip point so the modes cannot be told apart and the run is void
  quit 1
end
if decisions[6] ne wide_high or decisions[7] ne wide_high or decisions[11] ne wide_high
  echo mode: the settled wide decisions at the held input are not on the side of the wide trip point so the modes cannot be told apart and the run is void
  quit 1
end
if decisions[9] ne narrow_high or decisions[17] ne wide_high
  echo mode: a mirrored input did not decide as the other mode so the hysteresis at the held input was not tried and the run is void
  quit 1
end
if decisions[10] ne wide_high or decisions[18] ne narrow_high
  echo mode: a decision at the held input follows the previous decisions of its own mode so the gap of $&mode_gap_mv mV lies within the hysteresis and the run is void
  quit 1
end

* FIRST DECISION AFTER EACH CHANGE
let mode_errors = 0
if decisions[4] ne decisions[7]
  echo mode: the first decision after S rose follows the narrow mode
  let mode_errors = mode_errors + 1
end
if decisions[12] ne decisions[15]
  echo mode: the first decision after S fell follows the wide mode
  let mode_errors = mode_errors + 1
end
echo mode_errors = $&mode_errors
.endc
