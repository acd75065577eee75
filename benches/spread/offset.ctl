.csparam supply = {vdd}
.control
compose steps values 0.05 0.005 0.001
compose counts values 29 20 20
let warmup = 2
let unread = -1e30
let mode = 0
let ramp = 0
let step = 0
let count = 0
let direction = 0
let rate = 0
let start = 0
let top = 0
let tries = 0
let trip = 0
let trip_up = 0
let trip_down = 0
let zone = 0
let reference = 0
let reached = 0
let hold = 0
let stop = 0
let opening = 0
let closing = 0
let lasting = 0
let vos_narrow = 0
let vos_wide = 0
let zone_narrow = 0
let zone_wide = 0
let hysteresis_narrow = 0
let hysteresis_wide = 0
let last_index = 0
let readable = 0

* RAMP LISTS
* A list that compose cannot read is left undefined, and length() of it leaves its count at 0
let listed_steps = 0
let listed_counts = 0
let listed_steps = length(steps)
let listed_counts = length(counts)
if listed_steps <> 3 or listed_counts <> 3
  echo offset: the step and count lists do not hold three ramps each
  quit 1
end
let ramp = 0
while ramp < 3
  if steps[ramp] <= 0 or counts[ramp] < 2 or floor(counts[ramp]) <> counts[ramp]
    echo offset: ramp $&ramp has no positive step or not a whole count of two decisions or more
    quit 1
  end
  let ramp = ramp + 1
end
if steps[0]*(counts[0] - 1) < 1.4 - 1u
  echo offset: the first ramp does not span 0.2 to 1.6 V
  quit 1
end

* TOLERANCES
* The wide mode turns small integration errors into large input shifts. With the default tolerances and
* a 50 ps step, sample trips lay 10 to 22 mV off those of a 10 ps run. These settings hold them within
* about 1 mV at a 100 ps step, for a few percent more run time.
option trtol=1 reltol=1e-4

* Both modes in one run keep the sample's mismatch. S changes between transients, while CLK is low.
while mode < 2
  if mode = 0
    set name = narrow
    alter vs dc = 0
  else
    set name = wide
    alter vs dc = $&supply
  end

  * RAMPS
  * Ramps 0 to 2 run up, and ramp 3 runs down over the last window of ramp 2
  let ramp = 0
  while ramp < 4
    if ramp < 3
      let step = steps[ramp]
      let count = counts[ramp]
      let direction = 1
    else
      let direction = -1
    end

    * the first window spans the input range and is never moved
    if ramp = 0
      let start = 0.2
      let tries = 1
    end
    if ramp = 1 or ramp = 2
      let start = trip - step*(count - 1)/2
      let tries = 2
    end
    if ramp = 3
      let start = top
      let tries = 2
    end

    let attempt = 0
    let found = 0
    while attempt < tries
      * C, C' and the tail are not reset, so INP holds the window's first input for the warm-up
      * decisions, which are not read, and ramps from there. Vstart takes a PWL that cancels the ramp
      * of Binp until the first read edge.
      let rate = direction*step
      let hold = 5n + warmup*10n
      let held = start + rate/2
      let released = start - rate*warmup
      alter @vstart[pwl] = [ 0 $&held $&hold $&released ]
      alter vstep dc = $&rate
      let stop = hold + (count - 1)*10n + 5n

      * an aborted tran leaves the previous plot current, so the plot name is compared across it
      set before = $curplot
      tran 10p $&stop 0 100p
      strcmp same $before $curplot
      let reached = time[length(time) - 1]
      if $same = 0 or reached < stop - 1p
        echo offset: the $name transient of ramp $&ramp from $&start V did not run to $&stop s so the run is void
        quit 1
      end
      let reference = unread
      let reference = v(INN)[0]
      if reference = unread
        echo offset: INN was not read in the $name transient of ramp $&ramp so the run is void
        quit 1
      end
      linearize v(OUTP) v(OUTN)
      let sense = v(OUTP) - v(OUTN)

      * each read decision 4 ns after its rising clock edge, the last 1 ns before the transient ends
      * A missing output leaves sense undefined, and an if on it reads false, so readable starts at 0.
      let last_index = floor((9n + (count - 1 + warmup)*10n)/10p + 0.5)
      let readable = 0
      if length(sense) > last_index
        let readable = 1
      end
      if readable = 0
        echo offset: the $name decisions of ramp $&ramp are missing or end before the last read so the run is void
        quit 1
      end
      let decision = vector(count)*0
      let k = 0
      while k < count
        let index = floor((9n + (k + warmup)*10n)/10p + 0.5)
        if sense[index] > 0
          let decision[k] = 1
        end
        let k = k + 1
      end

      let opening = decision[0]
      let closing = decision[count - 1]
      if ramp = 0 and opening = closing
        echo offset: the $name comparator never trips between 0.2 and 1.6 V so the run is void
        quit 1
      end
      if direction > 0 and opening = 0 and closing = 1
        let found = 1
        break
      end
      if direction < 0 and opening = 1 and closing = 0
        let found = 1
        break
      end
      if direction > 0
        if opening = 1
          echo offset: $name ramp $&ramp from $&start V starts high
          let start = start - step*count
        else
          echo offset: $name ramp $&ramp from $&start V ends low
          let start = start + step*count
        end
      else
        if opening = 0
          echo offset: $name ramp $&ramp from $&start V starts low
          let start = start + step*count
        else
          echo offset: $name ramp $&ramp from $&start V ends high
          let start = start - step*count
        end
      end
      let attempt = attempt + 1
    end
    if found = 0
      echo offset: $name ramp $&ramp has no trip point in its window so the run is void
      quit 1
    end

    * trip between the last decision of the opening side and the first lasting one of the other
    let k = count - 1
    while decision[k] = closing
      let k = k - 1
    end
    let lasting = k + 1
    let k = 0
    while decision[k] = opening
      let k = k + 1
    end
    let trip = start + direction*step*(lasting - 0.5)
    echo offset: $name ramp $&ramp trip $&trip V
    if ramp = 2
      let trip_up = trip
      let zone = step*(lasting - k)
      let top = start + step*(count - 1)
    end
    if ramp = 3
      let trip_down = trip
    end
    let ramp = ramp + 1
  end

  * The offset is the up-ramp trip of ramp 2. The down trip only gives the hysteresis, which is
  * printed with its sign.
  if mode = 0
    let vos_narrow = (trip_up - reference)*1000
    let zone_narrow = zone*1000
    let hysteresis_narrow = (trip_up - trip_down)*1000
  else
    let vos_wide = (trip_up - reference)*1000
    let zone_wide = zone*1000
    let hysteresis_wide = (trip_up - trip_down)*1000
  end
  let mode = mode + 1
end

echo vos_narrow = $&vos_narrow
echo zone_narrow = $&zone_narrow
echo hysteresis_narrow = $&hysteresis_narrow
echo vos_wide = $&vos_wide
echo zone_wide = $&zone_wide
echo hysteresis_wide = $&hysteresis_wide
.endc
