.csparam supply = {vdd}
.control
let half = supply/2
let mode = 0
let upper = 0
let lower = 0
let slower = 0
let tdec_narrow = 0
let tdec_wide = 0
let k = 0
let decided = 0
let expected = 0
let vin = 0
let overdrive = 0.01
let period = 10n
let change = 2.5n
let stop = 41n
let wave = vector(16)
let signs = vector(4)
let signs[0] = -1
let signs[1] = 1
let signs[2] = -1
let signs[3] = 1

* A failed meas leaves its vector as it was, so each is set to unmeasured just before and checked after.
* A tran that aborts leaves the previous plot current, so the plot name is compared across it.
let unmeasured = -1e30
let reached = 0
let read = 0
let decided_outp = 0
let decided_outn = 0
let t_clock_high = 0
let t_clock_low = 0
let t_outp_high = 0
let t_outn_high = 0

* INPUT
* INP alternates each cycle, below INN on the first and third decisions and above it on the second and
* fourth, and changes in the middle of the reset phase. The first two decisions are not read, so that C,
* C' and the tail hold the state of an opposite decision when the third and fourth are timed.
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
    echo delay: the $name transient did not run to $&stop s so the run is void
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
      echo delay: decision $&k of the $name transient was not measured so the run is void
      quit 1
    end
    let decided = decided_outp gt decided_outn
    let expected = signs[k] gt 0
    if decided ne expected
      echo delay: decision $&k of the $name transient did not follow its input so the run is void
      quit 1
    end
    let k = k + 1
  end

  * INP BELOW INN: OUTN RISES ON THE THIRD EDGE
  let t_clock_high = unmeasured
  meas tran t_clock_high when v(CLK)=$&half rise=3
  let t_clock_low = unmeasured
  meas tran t_clock_low when v(CLK)=$&half fall=3
  if t_clock_high = unmeasured or t_clock_low = unmeasured
    echo delay: no third clock pulse in the $name transient so the run is void
    quit 1
  end
  let t_outn_high = unmeasured
  meas tran t_outn_high when v(OUTN)=$&half rise=1 td=$&t_clock_high
  let lower = t_outn_high - t_clock_high
  if t_outn_high = unmeasured or lower <= 0 or t_outn_high >= t_clock_low
    echo delay: OUTN did not rise while CLK was high on the third edge of the $name transient so the run is void
    quit 1
  end

  * INP ABOVE INN: OUTP RISES ON THE FOURTH EDGE
  let t_clock_high = unmeasured
  meas tran t_clock_high when v(CLK)=$&half rise=4
  let t_clock_low = unmeasured
  meas tran t_clock_low when v(CLK)=$&half fall=4
  if t_clock_high = unmeasured or t_clock_low = unmeasured
    echo delay: no fourth clock pulse in the $name transient so the run is void
    quit 1
  end
  let t_outp_high = unmeasured
  meas tran t_outp_high when v(OUTP)=$&half rise=1 td=$&t_clock_high
  let upper = t_outp_high - t_clock_high
  if t_outp_high = unmeasured or upper <= 0 or t_outp_high >= t_clock_low
    echo delay: OUTP did not rise while CLK was high on the fourth edge of the $name transient so the run is void
    quit 1
  end

  let upper = upper*1e9
  let lower = lower*1e9
  let slower = upper
  if lower > upper
    let slower = lower
  end
  echo tdec_outp_$name = $&upper
  echo tdec_outn_$name = $&lower
  if mode = 0
    let tdec_narrow = slower
  else
    let tdec_wide = slower
  end
  let mode = mode + 1
end

echo tdec_narrow = $&tdec_narrow
echo tdec_wide = $&tdec_wide
.endc
