v {xschem version=3.4.5 file_version=1.2 * Written by thurl schematic from designs/spread_comparator.tcl and benches/spread/energy.ctl}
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
C {vsource.sym} -300 310 0 1 {name=Vinp value="0.9"}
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
C {lab_wire.sym} -60 260 0 0 {name=l11 sig_type=std_logic lab=S}
C {gnd.sym} 0 220 0 0 {name=l12 sig_type=std_logic lab=0}
C {gnd.sym} 200 -60 0 0 {name=l13 sig_type=std_logic lab=0}
C {gnd.sym} -780 -60 0 0 {name=l14 sig_type=std_logic lab=0}
C {gnd.sym} -780 100 0 0 {name=l15 sig_type=std_logic lab=0}
C {gnd.sym} -560 150 0 0 {name=l16 sig_type=std_logic lab=0}
C {gnd.sym} -300 150 0 0 {name=l17 sig_type=std_logic lab=0}
C {gnd.sym} 240 100 0 0 {name=l18 sig_type=std_logic lab=0}
C {gnd.sym} 200 200 0 0 {name=l19 sig_type=std_logic lab=0}
C {gnd.sym} 40 320 0 0 {name=l20 sig_type=std_logic lab=0}
C {gnd.sym} -300 360 0 0 {name=l21 sig_type=std_logic lab=0}
C {gnd.sym} -40 340 0 0 {name=l22 sig_type=std_logic lab=0}
C {code_shown.sym} -940 460 0 0 {name=control only_toplevel=false value=".csparam supply = \{vdd\}
.control
* input magnitudes in mV, each applied above and below the trip point of each mode
compose magnitudes values 10 3 1 0.3 0.1

let count = 0
let count = length(magnitudes)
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
let k = 0
let j = 0
let smallest = 1e9
let largest = 0
let inputs = vector(1)
let energies = vector(1)
let supplies = vector(1)
let drivers = vector(1)
let pins = vector(1)
let input = 0
let energy = 0
let e_vdd = 0
let e_vdrv = 0
let e_narrow = 0
let e_wide = 0
let vtrip = 0
let worst_input = 0
let worst_energy = 0
let worst_driver = 0
let worst = 0

* A failed meas leaves its vector as it was, so each is set to unmeasured just before and checked after.
* A tran that aborts leaves the previous plot current, so the plot name is compared across it. An integ
* window that is not inside the data reads 0 or is clipped without a failure, so it is checked first.
let unmeasured = -1e30
let reached = 0
let decided_outp = 0
let decided_outn = 0
let e_vdd_two = 0
let e_vdrv_two = 0
let q_rise = 0
let q_two = 0
let clock_start = 0
let clock_end = 0
let edge = 0
let rise_start = 0
let rise_end = 0
let window_start = 24n
let window_end = 44n
let rise_first = 24n
let rise_length = 5.5n
let period = 10n
let settled = 0.01*supply

* INPUT LIST
if count < 1
  echo energy: no input list
  quit 1
end
let k = 0
while k < count
  if magnitudes[k] <= 0
    echo energy: input magnitude $&k is not above 0 mV
    quit 1
  end
  if magnitudes[k] > 10
    echo energy: input magnitude $&k is over 10 mV
    quit 1
  end
  let smallest = min(smallest, magnitudes[k])
  let largest = max(largest, magnitudes[k])
  let k = k + 1
end
if smallest > 0.1
  echo energy: no input as close as 0.1 mV to the trip point
  quit 1
end
if largest < 10
  echo energy: no input as far as 10 mV from the trip point
  quit 1
end
let inputs = vector(2*count)*0
let k = 0
while k < count
  let inputs[2*k] = magnitudes[k]
  let inputs[2*k + 1] = -magnitudes[k]
  let k = k + 1
end
let count = 2*count

while mode < 2
  if mode = 0
    set name = narrow
    alter vs dc = 0
  else
    set name = wide
    alter vs dc = $&supply
  end

  * TRIP POINT
  * Bisection over the offset bench's input range on the third decision of a constant input, read 4.8 ns
  * after its rising clock edge. The first decisions start from the operating point, and with C, C' and
  * the tail not reset they can trip elsewhere. Twenty steps leave a bracket of 5.3 uV.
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
      echo energy: the $name transient of bisection step $&step did not run to 30 ns so the run is void
      quit 1
    end
    let decided_outp = unmeasured
    meas tran decided_outp find v(OUTP) at=29.8n
    if decided_outp = unmeasured
      echo energy: decided_outp was not measured in $name bisection step $&step so the run is void
      quit 1
    end
    let decided_outn = unmeasured
    meas tran decided_outn find v(OUTN) at=29.8n
    if decided_outn = unmeasured
      echo energy: decided_outn was not measured in $name bisection step $&step so the run is void
      quit 1
    end
    let decision = 0
    if decided_outp > decided_outn
      let decision = 1
    end
    if step = 0
      let reference = v(INN)[0]
      if decision = 1
        echo energy: INP at 0.2 V already decides high in $name mode so the run is void
        quit 1
      end
      let low = vin
    end
    if step = 1
      if decision = 0
        echo energy: INP at 1.6 V still decides low in $name mode so the run is void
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

  * ENERGY AT EACH INPUT
  * The third and fourth decisions are integrated, from 4 ns into one reset phase to 4 ns into the reset
  * phase two cycles later. The VDD source is counted whole, and of the clock driver only VDD times the
  * charge that enters the CLK pin while it rises, because the driver's own losses belong to the clock
  * tree. Each rise window runs from 1 ns before a rising edge to 0.5 ns before the falling edge, so that
  * it also holds the charge that the comparator draws through the CLK pin while it decides.
  let energies = vector(count)*0
  let supplies = vector(count)*0
  let drivers = vector(count)*0
  let pins = vector(count)*0
  let k = 0
  while k < count
    let vin = trip + inputs[k]*1e-3
    alter vinp dc = $&vin
    let j = k + 1
    set before = $curplot
    tran 10p 44.5n 0 20p
    strcmp same $before $curplot
    let reached = time[length(time) - 1]
    if $same = 0 or reached < 44.5n - 1p
      echo energy: the $name transient of input $&j did not run to 44.5 ns so the run is void
      quit 1
    end
    let supply_power = -v(VDD)*i(Vdd)
    let driver_power = -v(VDRV)*i(Vdrv)
    if window_start >= window_end or window_end > reached
      echo energy: the energy window from $&window_start to $&window_end s is not inside the $name transient of input $&j so the run is void
      quit 1
    end
    let e_vdd_two = unmeasured
    meas tran e_vdd_two integ supply_power from=$&window_start to=$&window_end
    if e_vdd_two = unmeasured
      echo energy: e_vdd_two was not measured for $name input $&j so the run is void
      quit 1
    end
    let e_vdrv_two = unmeasured
    meas tran e_vdrv_two integ driver_power from=$&window_start to=$&window_end
    if e_vdrv_two = unmeasured
      echo energy: e_vdrv_two was not measured for $name input $&j so the run is void
      quit 1
    end

    * CHARGE INTO THE CLK PIN
    let q_two = 0
    let edge = 0
    while edge < 2
      let rise_start = rise_first + edge*period
      let rise_end = rise_start + rise_length
      if rise_start < window_start or rise_start >= rise_end or rise_end > window_end or rise_end > reached
        echo energy: the rise window from $&rise_start to $&rise_end s is not inside the energy window and the $name transient of input $&j so the run is void
        quit 1
      end
      let clock_start = unmeasured
      meas tran clock_start find v(CLK) at=$&rise_start
      if clock_start = unmeasured
        echo energy: clock_start was not measured for $name input $&j so the run is void
        quit 1
      end
      let clock_end = unmeasured
      meas tran clock_end find v(CLK) at=$&rise_end
      if clock_end = unmeasured
        echo energy: clock_end was not measured for $name input $&j so the run is void
        quit 1
      end
      if clock_start > settled
        echo energy: CLK is not settled low where the rise window of $name input $&j starts at $&rise_start s so the run is void
        quit 1
      end
      if clock_end < supply - settled
        echo energy: CLK is not settled high where the rise window of $name input $&j ends at $&rise_end s so the run is void
        quit 1
      end
      let q_rise = unmeasured
      meas tran q_rise integ i(Vclk) from=$&rise_start to=$&rise_end
      if q_rise = unmeasured
        echo energy: q_rise was not measured from $&rise_start s for $name input $&j so the run is void
        quit 1
      end
      let q_two = q_two + q_rise
      let edge = edge + 1
    end

    let supplies[k] = e_vdd_two/2*1e15
    let drivers[k] = e_vdrv_two/2*1e15
    let pins[k] = supply*q_two/2*1e15
    let energies[k] = supplies[k] + pins[k]
    let input = inputs[k]
    let energy = energies[k]
    let e_vdd = supplies[k]
    let e_vdrv = drivers[k]
    echo input_\{$name\}_$&j = $&input
    echo e_\{$name\}_$&j = $&energy
    echo e_vdd_\{$name\}_$&j = $&e_vdd
    echo e_vdrv_\{$name\}_$&j = $&e_vdrv
    let k = k + 1
  end

  * WORST INPUT
  let worst = 0
  let k = 1
  while k < count
    if energies[k] > energies[worst]
      let worst = k
    end
    let k = k + 1
  end
  let worst_energy = energies[worst]
  let worst_input = inputs[worst]
  let worst_driver = drivers[worst] - pins[worst]
  echo worst_input_$name = $&worst_input
  echo e_driver_$name = $&worst_driver
  if mode = 0
    let e_narrow = worst_energy
  else
    let e_wide = worst_energy
  end
  let mode = mode + 1
end

echo e_narrow = $&e_narrow
echo e_wide = $&e_wide
.endc
"}
