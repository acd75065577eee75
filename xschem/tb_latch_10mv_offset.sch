v {xschem version=3.4.5 file_version=1.2 * Written by thurl schematic from designs/latch_10mv.tcl and benches/offset.ctl}
G {}
K {}
V {}
S {}
E {}
C {latch_10mv.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 20 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 60 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} -80 100 0 0 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 80 20 0 0 {name=l4 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 60 0 0 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 -40 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 160 0 0 {name=l7 sig_type=std_logic lab=0}
C {vsource.sym} 460 -200 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 460 -230 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -170 0 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} 620 -200 0 0 {name=Vdrv value="\{vdd\}"}
C {lab_pin.sym} 620 -230 0 0 {name=l10 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 620 -170 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} 780 -200 0 0 {name=Vck value="pulse(0 \{vdd\} 5n 50p 50p 4.95n 10n)"}
C {lab_pin.sym} 780 -230 0 0 {name=l12 sig_type=std_logic lab=CK0}
C {lab_pin.sym} 780 -170 0 0 {name=l13 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 940 -200 0 0 {name=MD1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 960 -230 0 0 {name=l14 sig_type=std_logic lab=CK1}
C {lab_pin.sym} 920 -200 0 0 {name=l15 sig_type=std_logic lab=CK0}
C {lab_pin.sym} 960 -170 0 0 {name=l16 sig_type=std_logic lab=0}
C {lab_pin.sym} 960 -200 0 0 {name=l17 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MD2
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 0 {name=l18 sig_type=std_logic lab=CK1}
C {lab_pin.sym} 1080 -200 0 0 {name=l19 sig_type=std_logic lab=CK0}
C {lab_pin.sym} 1120 -230 0 0 {name=l20 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1120 -200 0 0 {name=l21 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 0 0 {name=MD3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1240 -200 0 0 {name=l23 sig_type=std_logic lab=CK1}
C {lab_pin.sym} 1280 -170 0 0 {name=l24 sig_type=std_logic lab=0}
C {lab_pin.sym} 1280 -200 0 0 {name=l25 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -200 0 0 {name=MD4
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1440 -170 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1400 -200 0 0 {name=l27 sig_type=std_logic lab=CK1}
C {lab_pin.sym} 1440 -230 0 0 {name=l28 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1440 -200 0 0 {name=l29 sig_type=std_logic lab=VDRV}
C {capa.sym} 300 0 0 0 {name=Cp value=5f m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 300 30 0 0 {name=l31 sig_type=std_logic lab=0}
C {capa.sym} 460 0 0 0 {name=Cn value=5f m=1}
C {lab_pin.sym} 460 -30 0 0 {name=l32 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 460 30 0 0 {name=l33 sig_type=std_logic lab=0}
C {vsource.sym} 620 0 0 0 {name=Vinn value="0.9"}
C {lab_pin.sym} 620 -30 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l35 sig_type=std_logic lab=0}
C {vsource.sym} 780 0 0 0 {name=Vstart value="0.2"}
C {lab_pin.sym} 780 -30 0 0 {name=l36 sig_type=std_logic lab=RSTART}
C {lab_pin.sym} 780 30 0 0 {name=l37 sig_type=std_logic lab=0}
C {vsource.sym} 940 0 0 0 {name=Vstep value="0.05"}
C {lab_pin.sym} 940 -30 0 0 {name=l38 sig_type=std_logic lab=RSTEP}
C {lab_pin.sym} 940 30 0 0 {name=l39 sig_type=std_logic lab=0}
C {bsource.sym} 1100 0 0 0 {name=Binp VAR=V FUNC="v(RSTART) + v(RSTEP)*(time - 5n)/10n" m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l40 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1100 30 0 0 {name=l41 sig_type=std_logic lab=0}
C {code_shown.sym} -400 300 0 0 {name=control only_toplevel=false value=".control
compose steps values 0.05 0.005 0.001
compose counts values 29 20 20
let trip = 0
let reference = 0
let zone = 0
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
    tran 10p $&stop 0 50p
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
"}
