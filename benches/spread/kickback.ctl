.csparam supply = {vdd}
.control
let half = supply/2
let mode = 0
let k = 0
let edge = 0
let vin = 0
let overdrive = 0.01
let period = 10n
let change = 2.5n
let lead = 0.5n
let stop = 41n
let wave = vector(16)
let signs = vector(4)
let signs[0] = -1
let signs[1] = 1
let signs[2] = -1
let signs[3] = 1
let kick = 0
let kick_below = 0
let kick_above = 0
let vref_peak = 0

* A failed meas leaves its vector as it was, so each is set to unmeasured just before and checked after.
* A tran that aborts leaves the previous plot current, so the plot name is compared across it. A max or
* min window that is not inside the data is clipped without a failure, so it is checked first.
let unmeasured = -1e30
let reached = 0
let t_clock_high = 0
let t_clock_low = 0
let t_before = 0
let inn_before = 0
let inn_top = 0
let inn_bottom = 0
let read = 0
let decided = 0
let expected = 0
let decided_outp = 0
let decided_outn = 0

* INPUT
* INP alternates 10 mV below and above 0.9 V each cycle and changes in the middle of the reset phase.
* The third decision (INP below) and the fourth (INP above) are read, each after an opposite decision and
* with the first two decisions left unread.
let k = 0
while k < 4
  let vin = 0.9 + signs[k]*overdrive
  let wave[4*k] = k*period + change
  let wave[4*k + 1] = vin
  let wave[4*k + 2] = (k + 1)*period + change - 100p
  let wave[4*k + 3] = vin
  let k = k + 1
end
let wave[0] = 0
let vin = wave[1]

while mode < 2
  if mode = 0
    set name = narrow
    alter vs dc = 0
  else
    set name = wide
    alter vs dc = $&supply
  end
  alter vinp dc = $&vin
  alter @vinp[pwl] = wave
  set before = $curplot
  tran 10p $&stop 0 20p
  strcmp same $before $curplot
  let reached = time[length(time) - 1]
  if $same = 0 or reached < stop - 1p
    echo kickback: the $name transient did not run to $&stop s so the run is void
    quit 1
  end

  * EVERY DECISION FOLLOWS ITS INPUT
  let k = 0
  while k < 4
    let read = k*period + 9.8n
    let decided_outp = unmeasured
    meas tran decided_outp find v(OUTP) at=$&read
    let decided_outn = unmeasured
    meas tran decided_outn find v(OUTN) at=$&read
    if decided_outp = unmeasured or decided_outn = unmeasured
      echo kickback: decision $&k of the $name transient was not measured so the run is void
      quit 1
    end
    let decided = decided_outp gt decided_outn
    let expected = signs[k] gt 0
    if decided ne expected
      echo kickback: decision $&k of the $name transient did not follow its input so the run is void
      quit 1
    end
    let k = k + 1
  end

  * PEAK DEVIATION OF INN WHILE CLK IS HIGH
  * The deviation is taken from the level of INN 0.5 ns before CLK crosses half the supply, and the
  * window starts there because INN starts to move with the first part of the clock edge.
  let edge = 3
  while edge < 5
    let t_clock_high = unmeasured
    meas tran t_clock_high when v(CLK)=$&half rise=$&edge
    let t_clock_low = unmeasured
    meas tran t_clock_low when v(CLK)=$&half fall=$&edge
    if t_clock_high = unmeasured or t_clock_low = unmeasured
      echo kickback: clock pulse $&edge of the $name transient was not measured so the run is void
      quit 1
    end
    let t_before = t_clock_high - lead
    if t_before >= t_clock_low or t_clock_low > reached
      echo kickback: the window of clock pulse $&edge is not inside the $name transient so the run is void
      quit 1
    end
    let inn_before = unmeasured
    meas tran inn_before find v(INN) at=$&t_before
    let inn_top = unmeasured
    meas tran inn_top max v(INN) from=$&t_before to=$&t_clock_low
    let inn_bottom = unmeasured
    meas tran inn_bottom min v(INN) from=$&t_before to=$&t_clock_low
    if inn_before = unmeasured or inn_top = unmeasured or inn_bottom = unmeasured
      echo kickback: INN was not measured on clock pulse $&edge of the $name transient so the run is void
      quit 1
    end
    let kick = max(inn_top - inn_before, inn_before - inn_bottom)*1000
    if edge = 3
      let kick_below = kick
    else
      let kick_above = kick
    end
    let edge = edge + 1
  end

  echo kick_below_$name = $&kick_below
  echo kick_above_$name = $&kick_above
  let vref_peak = max(vref_peak, max(kick_below, kick_above))
  let mode = mode + 1
end

echo vref_peak = $&vref_peak
.endc
