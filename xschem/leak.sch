v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {leak: pad leakage with the termination off (TEN low), on padesd and tgmux2 together.
TT is joined to PAD (the spiral is a DC short of met5) and the mux input A sits on PAD.
The pad and VT each go to 0 and to vdd, and SEL and INB each to 0 and to vdd: 16 points.
The pad is the deck's ground through the sense source V0, and every other source is
set relative to it. This keeps the pad node at exactly 0 V: the kit's diodes hold an
inner node about 1e-11 ohm from their anode, and at 3.3 V the rounding of that node
alone reads as tens of microamps in the pad source. Each point prints a leak_point line
(pad, VT, SEL, INB, pad current, supply current); python3 -m gibbon_coil.measure leak
prints the largest pad current in nA and the supply current with every port at a rail.} 60 -860 0 0 0.3 0.3 {}
C {padesd.sym} 400 -400 0 0 {name=x1}
C {lab_pin.sym} 340 -430 0 0 {name=l1 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 340 -400 0 0 {name=l2 sig_type=std_logic lab=VT}
C {lab_pin.sym} 340 -370 0 0 {name=l3 sig_type=std_logic lab=VSS}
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
C {vsource.sym} 100 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -430 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -370 0 0 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} 180 -400 0 0 {name=V0 value=0 savecurrent=false}
C {lab_pin.sym} 180 -430 0 0 {name=l17 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 180 -370 0 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 260 -400 0 0 {name=Vvt value=0 savecurrent=false}
C {lab_pin.sym} 260 -430 0 0 {name=l19 sig_type=std_logic lab=VT}
C {lab_pin.sym} 260 -370 0 0 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} 100 -250 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} 100 -280 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -220 0 0 {name=l22 sig_type=std_logic lab=0}
C {vsource.sym} 180 -250 0 0 {name=Vsel value=0 savecurrent=false}
C {lab_pin.sym} 180 -280 0 0 {name=l23 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 180 -220 0 0 {name=l24 sig_type=std_logic lab=0}
C {vsource.sym} 260 -250 0 0 {name=Vinb value=0 savecurrent=false}
C {lab_pin.sym} 260 -280 0 0 {name=l25 sig_type=std_logic lab=INB}
C {lab_pin.sym} 260 -220 0 0 {name=l26 sig_type=std_logic lab=0}
C {sky130_fd_pr/corner.sym} 960 -460 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 60 -180 0 0 {name=CONTROL only_toplevel=true
value="* vdd comes from signoff; this line serves a run of the deck outside signoff.
.param vdd=3.3
.csparam vrail=\{vdd\}
.control
* Shift every source by the pad level: the pad stays at 0 V
foreach sel 0 1
  foreach inb 0 1
    foreach pad 0 1
      foreach vt 0 1
        let padv = $pad * vrail
        let vtv = $vt * vrail
        let vssv = -padv
        let vddv = vrail - padv
        let vtrel = vtv - padv
        let selv = $sel * vrail - padv
        let inbv = $inb * vrail - padv
        alter vss dc = vssv
        alter vdd dc = vddv
        alter vvt dc = vtrel
        alter vsel dc = selv
        alter vinb dc = inbv
        op
        let ipad = i(v0)
        let idd = -i(vdd)
        echo leak_point $&padv $&vtv $sel $inb $&ipad $&idd
      end
    end
  end
end
.endc
"}
