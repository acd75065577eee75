.control
compose steps values 0.05 0.005 0.001
compose counts values 29 20 20
let trip = 0
let reference = 0
let zone = 0
let reached = 0
let ramp = 0
while ramp < 3
  let step = steps[ramp]
  let count = counts[ramp]

  * the first ramp spans the input range and is never moved
  if ramp = 0
    let start = 0.2
    let tries = 1
  else
    let start = trip - step*(count - 1)/2
    let tries = 2
  end

  let attempt = 0
  let found = 0
  while attempt < tries
    alter vstart dc = $&start
    alter vstep dc = $&step
    let stop = 5e-9 + count*1e-8

    * an aborted tran leaves the previous plot current, so the plot name is compared across it
    set before = $curplot
    tran 10p $&stop 0 50p
    strcmp same $before $curplot
    let reached = time[length(time) - 1]
    if $same = 0 or reached < stop - 1p
      echo offset: the transient of ramp $&ramp from $&start V did not run to $&stop s so the run is void
      quit 1
    end
    let reference = v(INN)[0]
    linearize v(OUTP) v(OUTN)
    let sense = v(OUTP) - v(OUTN)

    * each decision read 4 ns after its rising clock edge
    let decision = vector(count)*0
    let k = 0
    while k < count
      let index = floor((9e-9 + k*1e-8)/10p + 0.5)
      if sense[index] > 0
        let decision[k] = 1
      end
      let k = k + 1
    end

    let first = decision[0]
    let last = decision[count - 1]
    if first = 0 and last = 1
      let found = 1
      break
    end
    if first = 1
      echo offset: ramp $&ramp from $&start V starts high
      let start = start - step*count
    else
      echo offset: ramp $&ramp from $&start V ends low
      let start = start + step*count
    end
    let attempt = attempt + 1
  end
  if found = 0
    echo offset: ramp $&ramp has no trip point in its window so the run is void
    quit 1
  end

  * trip between the last low and the first lasting high decision
  let k = count - 1
  while decision[k] = 1
    let k = k - 1
  end
  let lasting = k + 1
  let k = 0
  while decision[k] = 0
    let k = k + 1
  end
  let trip = start + step*(lasting - 0.5)
  let zone = step*(lasting - k)
  echo offset: ramp $&ramp trip $&trip V
  let ramp = ramp + 1
end
let vos = (trip - reference)*1000
let zone = zone*1000
echo vos = $&vos
echo zone = $&zone
.endc
