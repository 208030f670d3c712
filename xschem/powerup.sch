v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {powerup: the rail clamp of padesd while VDD comes up.
VDD ramps from 0 to vdd in 100 ns, 1 us, 10 us and 1 ms, each a transient from an unpowered start
that runs 20 us past the ramp's end. Then the pad is driven to vdd through 50 ohm with the supply off,
and the supply ramps in 100 ns from 10 us on. An operating point with VDD at vdd gives the clamp's
off current. The supply only sources current: Ssup joins it to the rail while its ramp stands above
the rail (0.1 ohm on, 1 Gohm off), as a regulator's pass device does. An off supply leaves the rail
with its decoupling, Crail 1 nF, and the regulator's divider, Roff 100 kohm, so that the pad charges
the rail through the up-diode. TT and VT are on PAD (the spiral is a DC short of met5, and VT is held
at the pad's level); TEN is low. The pad is the deck's ground through V0: the up-diode's inner node
lies about 1e-11 ohm from PAD, and with PAD at 3.3 V its rounding alone stops the pad-first transient.
Each analysis goes to a binary raw file with every device's current, and python3 -m gibbon_coil.powerup
prints the clamp's peak current, on-time and settled current for each case, and settle_ratio.} 60 -1000 0 0 0.3 0.3 {}
C {padesd.sym} 400 -400 0 0 {name=x1}
C {lab_pin.sym} 340 -430 0 0 {name=l1 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 340 -400 0 0 {name=l2 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 340 -370 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -430 2 0 {name=l4 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 400 -480 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -320 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {vsource.sym} 100 -400 0 0 {name=V0 value=0 savecurrent=false}
C {lab_pin.sym} 100 -430 0 0 {name=l7 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 100 -370 0 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 180 -400 0 0 {name=Vpad value="pwl(0 0 1 0)" savecurrent=false}
C {lab_pin.sym} 180 -430 0 0 {name=l9 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 180 -370 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {res.sym} 260 -400 0 0 {name=Rpad value=50 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 260 -430 0 0 {name=l11 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 260 -370 0 0 {name=l12 sig_type=std_logic lab=PAD}
C {vsource.sym} 100 -250 0 0 {name=Vsup value="pwl(0 0 1 0)" savecurrent=false}
C {lab_pin.sym} 100 -280 0 0 {name=l13 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 100 -220 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {switch_ngspice.sym} 260 -250 0 0 {name=Ssup model=supply
device_model=".model supply sw vt=0 vh=0.01 ron=0.1 roff=1g"}
C {lab_pin.sym} 260 -280 0 0 {name=l15 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 260 -220 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -250 0 0 {name=l17 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 220 -230 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {capa.sym} 340 -250 0 0 {name=Crail m=1 value=1n footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 -280 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -220 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {res.sym} 420 -250 0 0 {name=Roff value=100k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 420 -280 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -220 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/corner.sym} 960 -460 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 600 -300 0 0 {name=CONTROL only_toplevel=true
value="* vdd comes from signoff; this line serves a run of the deck outside signoff.
.param vdd=3.3
.csparam vrail=\{vdd\}
* Keep every device's current; write each transient on its own fixed grid
.options savecurrents interp
.control
set num_threads=1
set filetype=binary

* Clamp's off current
alter @vsup[pwl] = [ 0 $&vrail 1 $&vrail ]
op
write op.raw
destroy all

* VDD ramps from an unpowered start
alter @vsup[pwl] = [ 0 0 100n $&vrail ]
tran 10n 20.1u
write ramp_100n.raw
destroy all
alter @vsup[pwl] = [ 0 0 1u $&vrail ]
tran 10n 21u
write ramp_1u.raw
destroy all
alter @vsup[pwl] = [ 0 0 10u $&vrail ]
tran 20n 30u
write ramp_10u.raw
destroy all

* Step at most the trigger's RC on the slow ramp
alter @vsup[pwl] = [ 0 0 1m $&vrail ]
tran 1u 1.02m
write ramp_1m.raw
destroy all

* Pad first, then the supply
alter @vpad[pwl] = [ 0 0 1n $&vrail ]
alter @vsup[pwl] = [ 0 0 10u 0 10.1u $&vrail ]
tran 10n 30.1u
write pad_first.raw
destroy all
.endc
"}
