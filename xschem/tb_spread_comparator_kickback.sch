v {xschem version=3.4.5 file_version=1.2 * Written by thurl schematic from designs/spread_comparator.tcl and benches/spread/kickback.ctl}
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
C {vsource.sym} -300 310 0 1 {name=Vinp value="0.91"}
C {vsource.sym} 300 330 0 0 {name=Vref value="0.9"}
C {res.sym} 140 270 0 0 {name=Rref value=1k m=1}
C {capa.sym} 40 270 0 0 {name=Cref value=1p m=1}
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
N -100 240 140 240 {}
N -80 60 -140 60 {}
N -140 60 -140 280 {}
N -300 280 -140 280 {}
N -80 140 -90 140 {}
N -90 140 -90 260 {}
N -90 260 -40 260 {}
N 140 300 300 300 {}
N 0 200 0 220 {}
N 200 -80 200 -60 {}
N -780 -80 -780 -60 {}
N -780 80 -780 100 {}
N -560 130 -560 150 {}
N -300 130 -300 150 {}
N 240 80 240 100 {}
N 200 180 200 200 {}
N -300 340 -300 360 {}
N 300 360 300 380 {}
N 40 300 40 320 {}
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
C {lab_wire.sym} 230 300 0 0 {name=l12 sig_type=std_logic lab=REF}
C {gnd.sym} 0 220 0 0 {name=l13 sig_type=std_logic lab=0}
C {gnd.sym} 200 -60 0 0 {name=l14 sig_type=std_logic lab=0}
C {gnd.sym} -780 -60 0 0 {name=l15 sig_type=std_logic lab=0}
C {gnd.sym} -780 100 0 0 {name=l16 sig_type=std_logic lab=0}
C {gnd.sym} -560 150 0 0 {name=l17 sig_type=std_logic lab=0}
C {gnd.sym} -300 150 0 0 {name=l18 sig_type=std_logic lab=0}
C {gnd.sym} 240 100 0 0 {name=l19 sig_type=std_logic lab=0}
C {gnd.sym} 200 200 0 0 {name=l20 sig_type=std_logic lab=0}
C {gnd.sym} -300 360 0 0 {name=l21 sig_type=std_logic lab=0}
C {gnd.sym} 300 380 0 0 {name=l22 sig_type=std_logic lab=0}
C {gnd.sym} 40 320 0 0 {name=l23 sig_type=std_logic lab=0}
C {gnd.sym} -40 340 0 0 {name=l24 sig_type=std_logic lab=0}
C {code_shown.sym} -940 460 0 0 {name=control only_toplevel=false value=".csparam supply = \{vdd\}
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
"}
