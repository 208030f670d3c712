v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ron: on-resistance of each tgmux2 channel, input swept 0 to 3.3 V in 5 mV steps.
Channel A first (SEL at vdd, B held at vdd/2), then channel B (SEL at 0, A held at vdd/2).
OUT is held 10 mV from the selected input, towards mid-rail, so that both ends of the
switch stay inside the rails; Ron = 10 mV / the current that the input source gives.
Each sweep goes to ron_a.dat and ron_b.dat in the run folder (level, volts across, amps
through, both oriented positive); python3 -m gibbon_coil.measure ron picks the largest.} 60 -760 0 0 0.3 0.3 {}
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
C {vsource.sym} 200 -400 0 0 {name=Vsel value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 200 -430 0 0 {name=l9 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 200 -370 0 0 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} 300 -400 0 0 {name=Va value=0 savecurrent=false}
C {lab_pin.sym} 300 -430 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 300 -370 0 0 {name=l12 sig_type=std_logic lab=0}
C {vsource.sym} 400 -400 0 0 {name=Vb value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 400 -430 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 400 -370 0 0 {name=l14 sig_type=std_logic lab=0}
C {bsource.sym} 800 -400 0 0 {name=Bout VAR=V
FUNC="v(sel) > \{vdd/2\} ? v(a) + (v(a) < \{vdd/2\} ? 0.01 : -0.01) : v(b) + (v(b) < \{vdd/2\} ? 0.01 : -0.01)"
m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 800 -370 0 0 {name=l16 sig_type=std_logic lab=0}
C {sky130_fd_pr/corner.sym} 960 -460 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 60 -280 0 0 {name=CONTROL only_toplevel=true
value="* vdd comes from signoff; this line serves a run of the deck outside signoff.
.param vdd=3.3
.csparam vmid=\{vdd/2\}
.control
set wr_singlescale
set wr_vecnames
* channel A selected, B held at mid-rail
dc va 0 3.3 0.005
let vsw = v(a) - v(out)
let isw = -i(va)
let vsw_pos = vsw * vsw / abs(vsw)
let isw_pos = isw * vsw / abs(vsw)
wrdata ron_a.dat vsw_pos isw_pos
* channel B selected, A held at mid-rail
alter va dc = vmid
alter vsel dc = 0
dc vb 0 3.3 0.005
let vsw = v(b) - v(out)
let isw = -i(vb)
let vsw_pos = vsw * vsw / abs(vsw)
let isw_pos = isw * vsw / abs(vsw)
wrdata ron_b.dat vsw_pos isw_pos
.endc
"}
