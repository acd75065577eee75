v {xschem version=3.4.5 file_version=1.2 * Written by thurl schematic from designs/spread_comparator.tcl and benches/spread/offset.ctl}
G {}
K {}
V {}
S {}
E {}
C {spread_comparator.sym} 0 0 0 0 {name=xdut}
C {vsource.sym} 200 -110 0 0 {name=Vdd value="\{vdd\}"}
C {vsource.sym} -780 -110 0 1 {name=Vdrv value="\{vdd\}"}
C {vsource.sym} -780 50 0 1 {name=Vck value="pulse(0 \{vdd\} 5n 50p 50p 4.95n 10n)"}
C {sky130_fd_pr/nfet3_01v8.sym} -580 100 0 0 {name=MD1
L=0.15
W=0.42
body=0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -580 -60 0 0 {name=MD2
L=0.15
W=0.84
body=VDRV
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -320 100 0 0 {name=MD3
L=0.15
W=0.42
body=0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -320 -60 0 0 {name=MD4
L=0.15
W=0.84
body=VDRV
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {vsource.sym} -200 170 0 0 {name=Vclk value="0"}
C {capa.sym} 240 50 0 0 {name=Cp value=5f m=1}
C {capa.sym} 200 150 0 0 {name=Cn value=5f m=1}
C {vsource.sym} 40 270 0 0 {name=Vinn value="0.9"}
C {vsource.sym} -860 310 0 0 {name=Vstart value="0.2"}
C {vsource.sym} -640 310 0 0 {name=Vstep value="0.05"}
C {bsource.sym} -300 310 0 1 {name=Binp VAR=V FUNC="v(RSTART) + v(RSTEP)*(time - 5n)/10n" m=1}
C {vsource.sym} -40 290 0 0 {name=Vs value="0"}
N 0 -40 0 -140 {}
N 0 -140 200 -140 {}
N -560 -90 -560 -140 {}
N -300 -90 -300 -140 {}
N -780 -140 -300 -140 {}
N -600 100 -620 100 {}
N -620 100 -620 20 {}
N -600 -60 -620 -60 {}
N -620 -60 -620 20 {}
N -780 20 -620 20 {}
N -560 70 -560 20 {}
N -560 -30 -560 20 {}
N -340 100 -360 100 {}
N -360 100 -360 20 {}
N -340 -60 -360 -60 {}
N -360 -60 -360 20 {}
N -560 20 -360 20 {}
N -300 70 -300 0 {}
N -300 -30 -300 0 {}
N -200 140 -200 0 {}
N -300 0 -200 0 {}
N -80 20 -150 20 {}
N -150 20 -150 230 {}
N -200 200 -200 230 {}
N -200 230 -150 230 {}
N 80 20 100 20 {}
N 100 20 240 20 {}
N 80 60 100 60 {}
N 100 60 100 120 {}
N 100 120 200 120 {}
N -80 100 -100 100 {}
N -100 100 -100 240 {}
N -100 240 40 240 {}
N -80 60 -140 60 {}
N -140 60 -140 280 {}
N -300 280 -140 280 {}
N -860 280 -860 260 {}
N -860 260 -820 260 {}
N -640 280 -640 260 {}
N -640 260 -600 260 {}
N -80 140 -90 140 {}
N -90 140 -90 260 {}
N -90 260 -40 260 {}
N 0 200 0 220 {}
N 200 -80 200 -60 {}
N -780 -80 -780 -60 {}
N -780 80 -780 100 {}
N -560 130 -560 150 {}
N -300 130 -300 150 {}
N 240 80 240 100 {}
N 200 180 200 200 {}
N 40 300 40 320 {}
N -860 340 -860 360 {}
N -640 340 -640 360 {}
N -300 340 -300 360 {}
N -40 320 -40 340 {}
C {lab_wire.sym} 110 -140 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -410 -140 0 0 {name=l2 sig_type=std_logic lab=VDRV}
C {lab_wire.sym} -690 20 0 0 {name=l3 sig_type=std_logic lab=CK0}
C {lab_wire.sym} -450 20 0 0 {name=l4 sig_type=std_logic lab=CK1}
C {lab_wire.sym} -240 0 0 0 {name=l5 sig_type=std_logic lab=CK2}
C {lab_wire.sym} -160 230 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_wire.sym} 190 20 0 0 {name=l7 sig_type=std_logic lab=OUTP}
C {lab_wire.sym} 170 120 0 0 {name=l8 sig_type=std_logic lab=OUTN}
C {lab_wire.sym} -20 240 0 0 {name=l9 sig_type=std_logic lab=INN}
C {lab_wire.sym} -210 280 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} -820 260 0 1 {name=l11 sig_type=std_logic lab=RSTART}
C {lab_pin.sym} -600 260 0 1 {name=l12 sig_type=std_logic lab=RSTEP}
C {lab_wire.sym} -60 260 0 0 {name=l13 sig_type=std_logic lab=S}
C {gnd.sym} 0 220 0 0 {name=l14 sig_type=std_logic lab=0}
C {gnd.sym} 200 -60 0 0 {name=l15 sig_type=std_logic lab=0}
C {gnd.sym} -780 -60 0 0 {name=l16 sig_type=std_logic lab=0}
C {gnd.sym} -780 100 0 0 {name=l17 sig_type=std_logic lab=0}
C {gnd.sym} -560 150 0 0 {name=l18 sig_type=std_logic lab=0}
C {gnd.sym} -300 150 0 0 {name=l19 sig_type=std_logic lab=0}
C {gnd.sym} 240 100 0 0 {name=l20 sig_type=std_logic lab=0}
C {gnd.sym} 200 200 0 0 {name=l21 sig_type=std_logic lab=0}
C {gnd.sym} 40 320 0 0 {name=l22 sig_type=std_logic lab=0}
C {gnd.sym} -860 360 0 0 {name=l23 sig_type=std_logic lab=0}
C {gnd.sym} -640 360 0 0 {name=l24 sig_type=std_logic lab=0}
C {gnd.sym} -300 360 0 0 {name=l25 sig_type=std_logic lab=0}
C {gnd.sym} -40 340 0 0 {name=l26 sig_type=std_logic lab=0}
C {code_shown.sym} -940 460 0 0 {name=control only_toplevel=false value=".csparam supply = \{vdd\}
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
"}
