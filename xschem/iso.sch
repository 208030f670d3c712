v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {iso: off isolation of tgmux2 at 1 GHz. Each input is deselected in turn and driven
from 50 ohm (ac 1); the selected input is held by 50 ohm at the same DC level; OUT is
loaded by 0.5 pF. Levels 0, vdd/2 and vdd. Every run adds a row to iso.dat in the run
folder (frequency, level, deselected input 0 = A or 1 = B, |v(OUT)|, |v(input pin)|);
python3 -m gibbon_coil.measure iso prints the worst gain |v(OUT)/v(pin)| in dB.} 60 -760 0 0 0.3 0.3 {}
C {tgmux2.sym} 600 -400 0 0 {name=x1}
C {lab_pin.sym} 540 -430 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 -370 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 580 -330 0 0 {name=l3 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 600 -330 2 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 660 -400 2 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 -470 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {vsource.sym} 100 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -430 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -370 0 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 200 -400 0 0 {name=Vsel value=0 savecurrent=false}
C {lab_pin.sym} 200 -430 0 0 {name=l9 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 200 -370 0 0 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} 300 -400 0 0 {name=Vsa value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 300 -430 0 0 {name=l11 sig_type=std_logic lab=SA}
C {lab_pin.sym} 300 -370 0 0 {name=l12 sig_type=std_logic lab=0}
C {res.sym} 300 -500 1 0 {name=Ra value=50 m=1}
C {lab_pin.sym} 270 -500 0 0 {name=l13 sig_type=std_logic lab=SA}
C {lab_pin.sym} 330 -500 2 0 {name=l14 sig_type=std_logic lab=A}
C {vsource.sym} 400 -400 0 0 {name=Vsb value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 400 -430 0 0 {name=l15 sig_type=std_logic lab=SB}
C {lab_pin.sym} 400 -370 0 0 {name=l16 sig_type=std_logic lab=0}
C {res.sym} 400 -560 1 0 {name=Rb value=50 m=1}
C {lab_pin.sym} 370 -560 0 0 {name=l17 sig_type=std_logic lab=SB}
C {lab_pin.sym} 430 -560 2 0 {name=l18 sig_type=std_logic lab=B}
C {capa.sym} 800 -400 0 0 {name=Cl value=0.5p m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 800 -370 0 0 {name=l20 sig_type=std_logic lab=0}
C {sky130_fd_pr/corner.sym} 960 -460 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 60 -280 0 0 {name=CONTROL only_toplevel=true
value="* vdd comes from signoff; this line serves a run of the deck outside signoff.
.param vdd=3.3
.csparam vdd_v=\{vdd\}
.control
set wr_singlescale
set wr_vecnames
* the three DC levels, kept in the const plot so that every loop pass reads them
let lev = vector(3) * vdd_v / 2
foreach k 0 1 2
  alter vsa dc = const.lev[$k]
  alter vsb dc = const.lev[$k]
* B deselected (SEL at vdd): B driven, A held
  alter vsel dc = vdd_v
  alter vsa acmag = 0
  alter vsb acmag = 1
  ac lin 1 1e9 1e9
  let level = @vsb[dc]
  let input = 1
  let vout = mag(v(out))
  let vpin = mag(v(b))
  wrdata iso.dat level input vout vpin
* after the first row, append rows without a header
  set appendwrite
  unset wr_vecnames
* A deselected (SEL at 0): A driven, B held
  alter vsel dc = 0
  alter vsa acmag = 1
  alter vsb acmag = 0
  ac lin 1 1e9 1e9
  let level = @vsa[dc]
  let input = 0
  let vout = mag(v(out))
  let vpin = mag(v(a))
  wrdata iso.dat level input vout vpin
end
.endc
"}
