.csparam supply = {vdd}
.control
* The mode level and the first window's centre (V from INN) are replaced by the test
let level = MODE_LEVEL*supply
let centre = WINDOW_CENTRE
compose steps values 0.0005 0.00005
compose counts values 40 40
alter vs dc = $&level
let reference = 0.9
let trip = centre
let reached = 0
let ramp = 0
while ramp < 2
  let step = steps[ramp]
  let count = counts[ramp]

  * two unread warm-up decisions below the window
  let start = reference + trip - step*(count - 1)/2
  let first = start - 2*step
  alter vstart dc = $&first
  alter vstep dc = $&step
  let total = count + 2
  let stop = 5e-9 + total*1e-8
  set before = $curplot
  tran 10p $&stop 0 50p
  strcmp same $before $curplot
  let reached = time[length(time) - 1]
  if $same = 0 or reached < stop - 1p
    echo sensitivity: the transient of ramp $&ramp did not run to its end so the run is void
    quit 1
  end
  let reference = v(INN)[0]
  linearize v(OUTP) v(OUTN)
  let sense = v(OUTP) - v(OUTN)
  let decision = vector(count)*0
  let k = 0
  while k < count
    let index = floor((9e-9 + (k + 2)*1e-8)/10p + 0.5)
    if sense[index] > 0
      let decision[k] = 1
    end
    let k = k + 1
  end
  if decision[0] = 1 or decision[count - 1] = 0
    echo sensitivity: ramp $&ramp does not start low and end high so the run is void
    quit 1
  end
  let k = count - 1
  while decision[k] = 1
    let k = k - 1
  end
  let trip = start + step*(k + 0.5) - reference
  let ramp = ramp + 1
end
let vos = trip*1000
echo vos = $&vos
.endc
