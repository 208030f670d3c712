v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pad: the pad's capacitance and the termination's resistance of padesd, at the pad levels
0, 0.825, 1.65, 2.475 and 3.3 V with VT at the level. Three copies, each driven at PAD by
an AC current source and biased through 1 H: x1 with TT open (the pad alone), x2 with TT
on PAD and TEN low (the high-impedance mode), x3 with TT on PAD and TEN high. A current
drive reads the admittance from node voltages, which the kit diodes' 1e-11 ohm inner node
leaves exact. Prints the least and largest capacitance of x1 and x2 at 100 MHz in pF, and
the resistance of x3 at 1 MHz at each level (level0 to level4) with its least and largest, in ohm.} 60 -860 0 0 0.3 0.3 {}
C {padesd.sym} 400 -400 0 0 {name=x1}
C {lab_pin.sym} 340 -430 0 0 {name=l1 sig_type=std_logic lab=P1}
C {lab_pin.sym} 340 -400 0 0 {name=l2 sig_type=std_logic lab=VT}
C {lab_pin.sym} 340 -370 0 0 {name=l3 sig_type=std_logic lab=0}
C {lab_pin.sym} 460 -430 2 0 {name=l4 sig_type=std_logic lab=TT1}
C {lab_pin.sym} 400 -480 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -320 2 0 {name=l6 sig_type=std_logic lab=0}
C {padesd.sym} 700 -400 0 0 {name=x2}
C {lab_pin.sym} 640 -430 0 0 {name=l7 sig_type=std_logic lab=P2}
C {lab_pin.sym} 640 -400 0 0 {name=l8 sig_type=std_logic lab=VT}
C {lab_pin.sym} 640 -370 0 0 {name=l9 sig_type=std_logic lab=0}
C {lab_pin.sym} 760 -430 2 0 {name=l10 sig_type=std_logic lab=P2}
C {lab_pin.sym} 700 -480 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -320 2 0 {name=l12 sig_type=std_logic lab=0}
C {padesd.sym} 1000 -400 0 0 {name=x3}
C {lab_pin.sym} 940 -430 0 0 {name=l13 sig_type=std_logic lab=P3}
C {lab_pin.sym} 940 -400 0 0 {name=l14 sig_type=std_logic lab=VT}
C {lab_pin.sym} 940 -370 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -430 2 0 {name=l16 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1000 -480 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -320 2 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 100 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -430 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -370 0 0 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} 180 -400 0 0 {name=Vlvl value=0 savecurrent=false}
C {lab_pin.sym} 180 -430 0 0 {name=l21 sig_type=std_logic lab=VT}
C {lab_pin.sym} 180 -370 0 0 {name=l22 sig_type=std_logic lab=0}
C {ind.sym} 100 -200 0 0 {name=L1 m=1 value=1 footprint=1206 device=inductor}
C {lab_pin.sym} 100 -230 0 0 {name=l23 sig_type=std_logic lab=VT}
C {lab_pin.sym} 100 -170 0 0 {name=l24 sig_type=std_logic lab=P1}
C {ind.sym} 180 -200 0 0 {name=L2 m=1 value=1 footprint=1206 device=inductor}
C {lab_pin.sym} 180 -230 0 0 {name=l25 sig_type=std_logic lab=VT}
C {lab_pin.sym} 180 -170 0 0 {name=l26 sig_type=std_logic lab=P2}
C {ind.sym} 260 -200 0 0 {name=L3 m=1 value=1 footprint=1206 device=inductor}
C {lab_pin.sym} 260 -230 0 0 {name=l27 sig_type=std_logic lab=VT}
C {lab_pin.sym} 260 -170 0 0 {name=l28 sig_type=std_logic lab=P3}
C {isource.sym} 340 -200 0 0 {name=I1 value="dc 0 ac 1m"}
C {lab_pin.sym} 340 -230 0 0 {name=l29 sig_type=std_logic lab=0}
C {lab_pin.sym} 340 -170 0 0 {name=l30 sig_type=std_logic lab=P1}
C {isource.sym} 420 -200 0 0 {name=I2 value="dc 0 ac 1m"}
C {lab_pin.sym} 420 -230 0 0 {name=l31 sig_type=std_logic lab=0}
C {lab_pin.sym} 420 -170 0 0 {name=l32 sig_type=std_logic lab=P2}
C {isource.sym} 500 -200 0 0 {name=I3 value="dc 0 ac 1m"}
C {lab_pin.sym} 500 -230 0 0 {name=l33 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 -170 0 0 {name=l34 sig_type=std_logic lab=P3}
C {sky130_fd_pr/corner.sym} 1200 -460 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 600 -250 0 0 {name=CONTROL only_toplevel=true
value="* vdd comes from signoff; this line serves a run of the deck outside signoff.
.param vdd=3.3
.control
let capmin = 1e9
let capmax = 0
let offmin = 1e9
let offmax = 0
let rmin = 1e9
let rmax = 0
foreach index 0 1 2 3 4
  let lvl = $index * 0.825
  alter vlvl dc = lvl
  ac lin 1 100meg 100meg
  let c1 = imag(1m / v(p1)) / (2 * pi * 100meg) * 1e12
  let c2 = imag(1m / v(p2)) / (2 * pi * 100meg) * 1e12
  let capmin = (capmin + vecmin(c1) - abs(capmin - vecmin(c1))) / 2
  let capmax = (capmax + vecmax(c1) + abs(capmax - vecmax(c1))) / 2
  let offmin = (offmin + vecmin(c2) - abs(offmin - vecmin(c2))) / 2
  let offmax = (offmax + vecmax(c2) + abs(offmax - vecmax(c2))) / 2
  ac lin 1 1meg 1meg
  let r3 = real(v(p3) / 1m)
  let rmin = (rmin + vecmin(r3) - abs(rmin - vecmin(r3))) / 2
  let rmax = (rmax + vecmax(r3) + abs(rmax - vecmax(r3))) / 2
  let rlevel = vecmax(r3)
  echo rterm_level\{$index\}_ohm = $&rlevel
end
echo pad_cap_min_pf = $&capmin
echo pad_cap_max_pf = $&capmax
echo pad_cap_off_min_pf = $&offmin
echo pad_cap_off_max_pf = $&offmax
echo rterm_min_ohm = $&rmin
echo rterm_max_ohm = $&rmax
.endc
"}
