v {xschem version=3.4.5 file_version=1.2 * Written by thurl schematic from designs/latch_10mv.tcl and benches/resolution.ctl}
G {}
K {}
V {}
S {}
E {}
C {latch_10mv.sym} 0 0 0 0 {name=xdut}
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
C {vsource.sym} -640 310 0 0 {name=Vcoarse value="0.9"}
C {vsource.sym} -300 310 0 1 {name=Vfine value="0"}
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
N -300 340 -300 370 {}
N -300 370 -260 370 {}
N -640 280 -640 260 {}
N -640 260 -600 260 {}
N 0 160 0 180 {}
N 200 -80 200 -60 {}
N -780 -80 -780 -60 {}
N -780 80 -780 100 {}
N -560 130 -560 150 {}
N -300 130 -300 150 {}
N 240 80 240 100 {}
N 200 180 200 200 {}
N 40 300 40 320 {}
N -640 340 -640 360 {}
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
C {lab_pin.sym} -260 370 0 1 {name=l11 sig_type=std_logic lab=INPC}
C {lab_pin.sym} -600 260 0 1 {name=l12 sig_type=std_logic lab=INPC}
C {gnd.sym} 0 180 0 0 {name=l13 sig_type=std_logic lab=0}
C {gnd.sym} 200 -60 0 0 {name=l14 sig_type=std_logic lab=0}
C {gnd.sym} -780 -60 0 0 {name=l15 sig_type=std_logic lab=0}
C {gnd.sym} -780 100 0 0 {name=l16 sig_type=std_logic lab=0}
C {gnd.sym} -560 150 0 0 {name=l17 sig_type=std_logic lab=0}
C {gnd.sym} -300 150 0 0 {name=l18 sig_type=std_logic lab=0}
C {gnd.sym} 240 100 0 0 {name=l19 sig_type=std_logic lab=0}
C {gnd.sym} 200 200 0 0 {name=l20 sig_type=std_logic lab=0}
C {gnd.sym} 40 320 0 0 {name=l21 sig_type=std_logic lab=0}
C {gnd.sym} -640 360 0 0 {name=l22 sig_type=std_logic lab=0}
C {code_shown.sym} -940 460 0 0 {name=control only_toplevel=false value=".csparam supply = \{vdd\}
.control
* SETTINGS
* Distances are in V from the trip point. The band edges are searched from inner to outer in the log of
* the distance, and the decision times are taken at the multiples of the band edge below the trip point,
* or of least_base when that edge is closer.
let span = 0.05
let trip_steps = 27
let inner = 1e-9
let outer = 2e-3
let edge_steps = 12
let least_base = 1e-6
compose multiples values 1.5 3 6 12 24
let stop = 31n

let half = supply/2
let count = length(multiples)
let smallest = 0
let largest = 0
let precision = 0
let offset = 0
let coarse_offset = 0
let coarse = 0
let fine = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let trip = 0
let vtrip = 0
let side = 0
let lower = 0
let upper = 0
let distance = 0
let resolved = 0
let searched = 0
let edge = 0
let open = 0
let edge_below = 0
let edge_above = 0
let open_below = 0
let open_above = 0
let base = 0
let k = 0
let j = 0
let times = multiples*0
let distances = multiples*0
let mean_x = 0
let mean_y = 0
let slope = 0
let tau_ps = 0
let tau_rms_ps = 0
let value = 0

* A failed meas leaves its vector as it was, so each is set to unmeasured just before and checked after.
* A tran that aborts leaves the previous plot current, so the plot name is compared across it. Every
* meas writes to /dev/null, because signoff reads each of its result lines as a figure.
let unmeasured = -1e30
let reached = 0
let t_rise = 0
let t_fall = 0
let t_apart = 0
let outp_read = 0
let outn_read = 0
let sense = 0

* SETTINGS CHECK
* Beyond 50 mV from INN an input past 1 V would need a seventh digit on the coarse source.
if span > 0.05
  echo resolution: the trip search reaches beyond INN plus or minus 50 mV
  quit 1
end
if count < 4
  echo resolution: the decision times need at least 4 multiples of the band edge
  quit 1
end
let smallest = vecmin(multiples)
let largest = vecmax(multiples)
if smallest <= 1
  echo resolution: a multiple of the band edge of 1 or less lies inside the band
  quit 1
end
if smallest >= largest
  echo resolution: the multiples of the band edge are all equal and give no slope
  quit 1
end
if outer*largest > span
  echo resolution: the largest multiple of the outer end lies beyond the $&span V of the trip search
  quit 1
end
let precision = 2*span/2^trip_steps
if inner < precision or inner >= outer
  echo resolution: the inner end of the edge search lies inside the trip resolution or beyond the outer end
  quit 1
end
if least_base <= 0
  echo resolution: least_base is not above 0 V
  quit 1
end

* TRIP POINT
* Bisection over INN plus or minus span on the sign of OUTP - OUTN at the third falling clock edge. The
* coarse source takes the input to the nearest microvolt, because alter prints six significant digits,
* and the fine source takes the rest.
let low = -span
let high = span
let step = 0
while step < trip_steps + 2
  if step = 0
    let offset = low
  end
  if step = 1
    let offset = high
  end
  if step > 1
    let middle = (low + high)/2
    let offset = middle
  end
  let coarse_offset = floor(offset*1e6 + 0.5)*1e-6
  let coarse = 0.9 + coarse_offset
  let fine = offset - coarse_offset
  alter vcoarse dc = $&coarse
  alter vfine dc = $&fine
  set before = $curplot
  tran 10p $&stop 0 10p
  strcmp same $before $curplot
  let reached = time[length(time) - 1]
  if $same = 0 or reached < stop - 1p
    echo resolution: the transient of trip step $&step did not run to $&stop s
    quit 1
  end
  let t_fall = unmeasured
  meas tran t_fall when v(CLK)=$&half fall=3 > /dev/null
  if t_fall = unmeasured
    echo resolution: the third falling clock edge was not found in trip step $&step
    quit 1
  end
  let outp_read = unmeasured
  meas tran outp_read find v(OUTP) at=$&t_fall > /dev/null
  let outn_read = unmeasured
  meas tran outn_read find v(OUTN) at=$&t_fall > /dev/null
  if outp_read = unmeasured or outn_read = unmeasured
    echo resolution: the outputs were not read in trip step $&step
    quit 1
  end
  let sense = outp_read - outn_read
  if step = 0 and sense > 0
    echo resolution: INN minus $&span V already decides high
    quit 1
  end
  if step = 1 and sense <= 0
    echo resolution: INN plus $&span V still decides low
    quit 1
  end
  if step > 1
    if sense > 0
      let high = middle
    else
      let low = middle
    end
  end
  let step = step + 1
end
let trip = (low + high)/2
let vtrip = trip*1000

* BAND EDGES
* A decision is unresolved while OUTP and OUTN are less than VDD/2 apart when CLK falls. Each edge is
* searched between the trip point and the outer end. An edge still unresolved at the outer end leaves
* the band open, and one already resolved at the inner end is given as the inner end.
let side = -1
while side < 2
  if side < 0
    set where = below
  else
    set where = above
  end
  let lower = ln(inner)
  let upper = ln(outer)
  let edge = 0
  let open = 0
  let searched = 1
  let step = 0
  while step < edge_steps + 2
    if step = 0
      let distance = outer
    end
    if step = 1
      let distance = inner
    end
    if step > 1
      let middle = (lower + upper)/2
      let distance = exp(middle)
    end
    let offset = trip + side*distance
    let coarse_offset = floor(offset*1e6 + 0.5)*1e-6
    let coarse = 0.9 + coarse_offset
    let fine = offset - coarse_offset
    alter vcoarse dc = $&coarse
    alter vfine dc = $&fine
    set before = $curplot
    tran 10p $&stop 0 10p
    strcmp same $before $curplot
    let reached = time[length(time) - 1]
    if $same = 0 or reached < stop - 1p
      echo resolution: the transient of edge step $&step $where the trip did not run to $&stop s
      quit 1
    end
    let t_fall = unmeasured
    meas tran t_fall when v(CLK)=$&half fall=3 > /dev/null
    if t_fall = unmeasured
      echo resolution: the third falling clock edge was not found in edge step $&step $where the trip
      quit 1
    end
    let outp_read = unmeasured
    meas tran outp_read find v(OUTP) at=$&t_fall > /dev/null
    let outn_read = unmeasured
    meas tran outn_read find v(OUTN) at=$&t_fall > /dev/null
    if outp_read = unmeasured or outn_read = unmeasured
      echo resolution: the outputs were not read in edge step $&step $where the trip
      quit 1
    end
    let sense = outp_read - outn_read
    let resolved = 0
    if abs(sense) >= half
      let resolved = 1
      if sense*side < 0
        echo resolution: the input $&distance V $where the trip decides on the other side
        quit 1
      end
    end
    if step = 0 and resolved = 0
      let edge = outer
      let open = 1
      let searched = 0
      break
    end
    if step = 1 and resolved = 1
      let edge = inner
      let searched = 0
      break
    end
    if step > 1
      if resolved = 1
        let upper = middle
      else
        let lower = middle
      end
    end
    let step = step + 1
  end
  if searched = 1
    let edge = exp((lower + upper)/2)
  end
  if side < 0
    let edge_below = edge
    let open_below = open
  else
    let edge_above = edge
    let open_above = open
  end
  let side = side + 2
end

* DECISION TIMES
* From the third rising clock edge until A and A' are VDD/2 apart, at inputs below the trip point just
* outside the band. An open band below leaves no such input, so no time constant is given.
if open_below = 0
  let base = max(edge_below, least_base)
  let k = 0
  while k < count
    let j = k + 1
    let distance = base*multiples[k]
    let offset = trip - distance
    let coarse_offset = floor(offset*1e6 + 0.5)*1e-6
    let coarse = 0.9 + coarse_offset
    let fine = offset - coarse_offset
    alter vcoarse dc = $&coarse
    alter vfine dc = $&fine
    set before = $curplot
    tran 10p $&stop 0 10p
    strcmp same $before $curplot
    let reached = time[length(time) - 1]
    if $same = 0 or reached < stop - 1p
      echo resolution: the transient of decision time $&j did not run to $&stop s
      quit 1
    end
    let t_rise = unmeasured
    meas tran t_rise when v(CLK)=$&half rise=3 > /dev/null
    let t_fall = unmeasured
    meas tran t_fall when v(CLK)=$&half fall=3 > /dev/null
    if t_rise = unmeasured or t_fall = unmeasured or t_fall <= t_rise
      echo resolution: the third clock period was not found for decision time $&j
      quit 1
    end
    let spread = abs(v(xdut.a) - v(xdut.ap))
    let t_apart = unmeasured
    meas tran t_apart when spread=$&half rise=1 td=$&t_rise > /dev/null
    if t_apart = unmeasured or t_apart >= t_fall
      echo resolution: A and Ap did not part by VDD/2 before CLK fell for decision time $&j
      quit 1
    end
    let distances[k] = distance
    let times[k] = (t_apart - t_rise)*1e12
    let k = k + 1
  end

  * least squares of the decision time on ln(distance)
  let mean_x = mean(ln(distances))
  let mean_y = mean(times)
  let slope = mean((ln(distances) - mean_x)*(times - mean_y))/mean((ln(distances) - mean_x)^2)
  if slope >= 0
    echo resolution: the decision time does not fall as the input moves away from the trip point
    quit 1
  end
  let tau_ps = -slope
  let tau_rms_ps = sqrt(mean((times - mean_y - slope*(ln(distances) - mean_x))^2))
end

* FIGURES
* printed only once every step has passed
echo vtrip = $&vtrip
let value = edge_below*1e6
echo band_below_uv = $&value
let value = edge_above*1e6
echo band_above_uv = $&value
let value = (edge_below + edge_above)*1e6
echo band_uv = $&value
let value = max(open_below, open_above)
echo band_open = $&value
if open_below = 0
  let k = 0
  while k < count
    let j = k + 1
    let value = distances[k]*1e6
    echo distance_uv_$&j = $&value
    let value = times[k]
    echo decision_ps_$&j = $&value
    let k = k + 1
  end
  echo tau_ps = $&tau_ps
  echo tau_rms_ps = $&tau_rms_ps
end
.endc
"}
