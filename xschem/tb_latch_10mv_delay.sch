v {xschem version=3.4.5 file_version=1.2 * Written by thurl schematic from designs/latch_10mv.tcl and benches/delay.ctl}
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
C {vsource.sym} 780 0 0 0 {name=Vinp value="0.91"}
C {lab_pin.sym} 780 -30 0 0 {name=l36 sig_type=std_logic lab=INP}
C {lab_pin.sym} 780 30 0 0 {name=l37 sig_type=std_logic lab=0}
C {code_shown.sym} -400 300 0 0 {name=control only_toplevel=false value=".csparam supply = \{vdd\}
.control
let half = supply/2
let upper = 0
let lower = 0
let tdec = 0

* INP above INN: OUTP rises
alter vinp dc = 0.91
tran 10p 27n 0 20p
meas tran t_clock_high when v(CLK)=$&half rise=2
meas tran t_outp_high when v(OUTP)=$&half rise=2
let upper = t_outp_high - t_clock_high
if upper <= 0
  echo delay: OUTP never rose after the second clock edge so the run is void
  quit 1
end

* INP below INN: OUTN rises
alter vinp dc = 0.89
tran 10p 27n 0 20p
meas tran t_clock_high when v(CLK)=$&half rise=2
meas tran t_outn_high when v(OUTN)=$&half rise=2
let lower = t_outn_high - t_clock_high
if lower <= 0
  echo delay: OUTN never rose after the second clock edge so the run is void
  quit 1
end

let tdec = upper*1e9
if lower > upper
  let tdec = lower*1e9
end
echo tdec = $&tdec
.endc
"}
