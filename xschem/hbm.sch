v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hbm: 2 kV human-body-model zaps on padesd and tgmux2, chip unpowered. TT is joined to PAD
(the spiral is a DC short of met5) and the mux input A sits on PAD, with 0.5 pF on OUT.
Four transients of 500 ns: positive and negative zaps from PAD to VSS and from PAD to VDD.
The zapped rail goes to the source's return through 1 mohm, the other rail floats on 10 pF
and 10 Mohm (the rest of the chip). Every other port floats on 100 Mohm to VSS. Prints the
pad's peak against the return on each path and peak_v, the largest of the four; each run is
written to hbm_PATH.raw with every device current, from which python3 -m gibbon_coil.hbm
prints the clamp's and each diode's peak current.} 60 -960 0 0 0.3 0.3 {}
C {padesd.sym} 400 -400 0 0 {name=x1}
C {lab_pin.sym} 340 -430 0 0 {name=l1 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 340 -400 0 0 {name=l2 sig_type=std_logic lab=VT}
C {lab_pin.sym} 340 -370 0 0 {name=l3 sig_type=std_logic lab=TEN}
C {lab_pin.sym} 460 -430 2 0 {name=l4 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 400 -480 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -320 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {tgmux2.sym} 700 -400 0 0 {name=x2}
C {lab_pin.sym} 640 -430 0 0 {name=l7 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 640 -370 0 0 {name=l8 sig_type=std_logic lab=INB}
C {lab_pin.sym} 680 -330 0 0 {name=l9 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 700 -330 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -400 2 0 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 -470 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {capa.sym} 850 -370 0 0 {name=Cload m=1 value=0.5p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 850 -400 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 850 -340 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {vsource.sym} 100 -640 0 0 {name=Vhbm value="pwl(0 0 1n 0 1.1n \{vzap\})" savecurrent=false}
C {lab_pin.sym} 100 -670 0 0 {name=l15 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 100 -610 0 0 {name=l16 sig_type=std_logic lab=0}
C {capa.sym} 180 -640 0 0 {name=Chbm m=1 value=100p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 180 -670 0 0 {name=l17 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 180 -610 0 0 {name=l18 sig_type=std_logic lab=TOP}
C {res.sym} 260 -640 0 0 {name=Rhbm value=1.5k m=1}
C {lab_pin.sym} 260 -670 0 0 {name=l19 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 260 -610 0 0 {name=l20 sig_type=std_logic lab=MID}
C {ind.sym} 340 -640 0 0 {name=Lhbm m=1 value=2.5u footprint=1206 device=inductor}
C {lab_pin.sym} 340 -670 0 0 {name=l21 sig_type=std_logic lab=MID}
C {lab_pin.sym} 340 -610 0 0 {name=l22 sig_type=std_logic lab=ZAP}
C {vsource.sym} 420 -640 0 0 {name=Vsense value=0 savecurrent=false}
C {lab_pin.sym} 420 -670 0 0 {name=l23 sig_type=std_logic lab=ZAP}
C {lab_pin.sym} 420 -610 0 0 {name=l24 sig_type=std_logic lab=PAD}
C {res.sym} 500 -640 0 0 {name=Rpad value=100meg m=1}
C {lab_pin.sym} 500 -670 0 0 {name=l25 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 500 -610 0 0 {name=l26 sig_type=std_logic lab=0}
C {res.sym} 100 -200 0 0 {name=Rvss value=\{rvss\} m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -170 0 0 {name=l28 sig_type=std_logic lab=0}
C {capa.sym} 180 -200 0 0 {name=Cvss m=1 value=10p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 180 -230 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -170 0 0 {name=l30 sig_type=std_logic lab=0}
C {res.sym} 260 -200 0 0 {name=Rvdd value=\{rvdd\} m=1}
C {lab_pin.sym} 260 -230 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -170 0 0 {name=l32 sig_type=std_logic lab=0}
C {capa.sym} 340 -200 0 0 {name=Cvdd m=1 value=10p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 -230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -170 0 0 {name=l34 sig_type=std_logic lab=0}
C {res.sym} 420 -200 0 0 {name=Rvt value=100meg m=1}
C {lab_pin.sym} 420 -230 0 0 {name=l35 sig_type=std_logic lab=VT}
C {lab_pin.sym} 420 -170 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {res.sym} 500 -200 0 0 {name=Rten value=100meg m=1}
C {lab_pin.sym} 500 -230 0 0 {name=l37 sig_type=std_logic lab=TEN}
C {lab_pin.sym} 500 -170 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {res.sym} 580 -200 0 0 {name=Rinb value=100meg m=1}
C {lab_pin.sym} 580 -230 0 0 {name=l39 sig_type=std_logic lab=INB}
C {lab_pin.sym} 580 -170 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {res.sym} 660 -200 0 0 {name=Rsel value=100meg m=1}
C {lab_pin.sym} 660 -230 0 0 {name=l41 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 660 -170 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/corner.sym} 960 -460 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 60 -120 0 0 {name=CONTROL only_toplevel=true
value="* vdd comes from signoff; the chip is unpowered, so this bench does not use it.
.param vdd=3.3
* Zap voltage and rail returns of the first run; the control block sets each run's own.
.param vzap=2000 rvss=1m rvdd=10meg
.options savecurrents
.control
set num_threads=1
set filetype=binary

* Positive zap, PAD to VSS
tran 0.5n 500n
let vpad = v(pad) - v(vss)
let vout = v(out) - v(vss)
meas tran pos_vss_peak_v max vpad
meas tran pos_vss_izap_a max i(vsense)
meas tran pos_vss_out_peak_v max vout
write hbm_pos_vss.raw

* Negative zap, PAD to VSS
alterparam vzap=-2000
reset
tran 0.5n 500n
let vpad = v(pad) - v(vss)
let vout = v(out) - v(vss)
meas tran neg_vss_min_v min vpad
meas tran neg_vss_izap_min_a min i(vsense)
meas tran neg_vss_out_min_v min vout
let neg_vss_peak_v = -neg_vss_min_v
print neg_vss_peak_v
write hbm_neg_vss.raw

* Positive zap, PAD to VDD
alterparam vzap=2000
alterparam rvss=10meg
alterparam rvdd=1m
reset
tran 0.5n 500n
let vpad = v(pad) - v(vdd)
let vout = v(out) - v(vdd)
meas tran pos_vdd_peak_v max vpad
meas tran pos_vdd_izap_a max i(vsense)
meas tran pos_vdd_out_peak_v max vout
write hbm_pos_vdd.raw

* Negative zap, PAD to VDD
alterparam vzap=-2000
reset
tran 0.5n 500n
let vpad = v(pad) - v(vdd)
let vout = v(out) - v(vdd)
meas tran neg_vdd_min_v min vpad
meas tran neg_vdd_izap_min_a min i(vsense)
meas tran neg_vdd_out_min_v min vout
let neg_vdd_peak_v = -neg_vdd_min_v
print neg_vdd_peak_v
write hbm_neg_vdd.raw

* Largest pad voltage over the four zaps, from the plots of the four runs
let peak_v = tran1.pos_vss_peak_v
if tran2.neg_vss_peak_v > peak_v
  let peak_v = tran2.neg_vss_peak_v
end
if tran3.pos_vdd_peak_v > peak_v
  let peak_v = tran3.pos_vdd_peak_v
end
if neg_vdd_peak_v > peak_v
  let peak_v = neg_vdd_peak_v
end
print peak_v
.endc
"}
