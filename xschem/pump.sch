v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pump: gatepump from VDD's rise, with the load of the switches that its rails hold.
VDD rises from 0 to vdd in 1 us from an unpowered start. VNEG carries the gates of both mux channels'
nfets (n 100/0.5, nf 10 each, tgmux2) and VPOS their pfets (p 250/0.5, nf 25 each), with drains, sources and
bodies on the other rail: the gates sit in accumulation, their largest capacitance. Each rail also carries
20 nA of junction leakage, held at every corner: the probe well_leakage gives 13.1 nA on VPOS and 0.93 nA on
VNEG for the level shifters' wells at 125 C (three drivers of 400 um2 of well). At 70 us the switching event: the gates of
MT's nfets (n 200/0.5, nf 20, twice, padesd) move from VDD onto VNEG and those of its pfets (p 500/0.5, nf 50,
twice) from VSS onto VPOS, each through a 100 ohm switch. The run ends at 87 us. The transient goes to
pump.raw with every node, resampled on a 1 ns grid; python3 -m gibbon_coil.pump prints the rails, their ripple, the
stress inside the pump, the start-up, the event's dips and recoveries, the supply current and the run time.} 60 -1000 0 0 0.3 0.3 {}
C {gatepump.sym} 500 -500 0 0 {name=x1}
C {lab_pin.sym} 500 -570 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -430 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -480 2 0 {name=l3 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 560 -520 2 0 {name=l4 sig_type=std_logic lab=VPOS}
C {vsource.sym} 100 -500 0 0 {name=Vsup value="pwl(0 0 1u \\\{vdd\\\})" savecurrent=false}
C {lab_pin.sym} 100 -530 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -470 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {vsource.sym} 180 -500 0 0 {name=V0 value=0 savecurrent=false}
C {lab_pin.sym} 180 -530 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -470 0 0 {name=l8 sig_type=std_logic lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -300 0 0 {name=MLN1
W=100
L=0.5
nf=10
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 -330 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -300 0 0 {name=l10 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 120 -270 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -300 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -300 0 0 {name=MLN2
W=100
L=0.5
nf=10
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 240 -330 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -300 0 0 {name=l14 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 240 -270 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -300 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -300 0 0 {name=MLP1
W=250
L=0.5
nf=25
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 360 -330 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=l18 sig_type=std_logic lab=VPOS}
C {lab_pin.sym} 360 -270 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -300 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -300 0 0 {name=MLP2
W=250
L=0.5
nf=25
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 480 -330 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -300 0 0 {name=l22 sig_type=std_logic lab=VPOS}
C {lab_pin.sym} 480 -270 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -300 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -150 0 0 {name=MTN1
W=200
L=0.5
nf=20
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 120 -180 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -150 0 0 {name=l26 sig_type=std_logic lab=GN}
C {lab_pin.sym} 120 -120 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -150 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -150 0 0 {name=MTN2
W=200
L=0.5
nf=20
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 240 -180 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -150 0 0 {name=l30 sig_type=std_logic lab=GN}
C {lab_pin.sym} 240 -120 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -150 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -150 0 0 {name=MTP1
W=500
L=0.5
nf=50
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 360 -180 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -150 0 0 {name=l34 sig_type=std_logic lab=GP}
C {lab_pin.sym} 360 -120 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -150 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -150 0 0 {name=MTP2
W=500
L=0.5
nf=50
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 480 -180 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -150 0 0 {name=l38 sig_type=std_logic lab=GP}
C {lab_pin.sym} 480 -120 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -150 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {switch_ngspice.sym} 700 -300 0 0 {name=Sgn1 model=event}
C {lab_pin.sym} 700 -330 2 0 {name=l41 sig_type=std_logic lab=GN}
C {lab_pin.sym} 700 -270 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -300 0 0 {name=l43 sig_type=std_logic lab=EVB}
C {lab_pin.sym} 660 -280 0 0 {name=l44 sig_type=std_logic lab=0}
C {switch_ngspice.sym} 820 -300 0 0 {name=Sgn2 model=event}
C {lab_pin.sym} 820 -330 2 0 {name=l45 sig_type=std_logic lab=GN}
C {lab_pin.sym} 820 -270 2 0 {name=l46 sig_type=std_logic lab=VNEG}
C {lab_pin.sym} 780 -300 0 0 {name=l47 sig_type=std_logic lab=EV}
C {lab_pin.sym} 780 -280 0 0 {name=l48 sig_type=std_logic lab=0}
C {switch_ngspice.sym} 940 -300 0 0 {name=Sgp1 model=event}
C {lab_pin.sym} 940 -330 2 0 {name=l49 sig_type=std_logic lab=GP}
C {lab_pin.sym} 940 -270 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -300 0 0 {name=l51 sig_type=std_logic lab=EVB}
C {lab_pin.sym} 900 -280 0 0 {name=l52 sig_type=std_logic lab=0}
C {switch_ngspice.sym} 1060 -300 0 0 {name=Sgp2 model=event}
C {lab_pin.sym} 1060 -330 2 0 {name=l53 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1060 -270 2 0 {name=l54 sig_type=std_logic lab=VPOS}
C {lab_pin.sym} 1020 -300 0 0 {name=l55 sig_type=std_logic lab=EV}
C {lab_pin.sym} 1020 -280 0 0 {name=l56 sig_type=std_logic lab=0}
C {vsource.sym} 700 -150 0 0 {name=Vev value="pwl(0 0 70u 0 70.001u 1)" savecurrent=false}
C {lab_pin.sym} 700 -180 0 0 {name=l57 sig_type=std_logic lab=EV}
C {lab_pin.sym} 700 -120 0 0 {name=l58 sig_type=std_logic lab=0}
C {vsource.sym} 800 -150 0 0 {name=Vevb value="pwl(0 1 70u 1 70.001u 0)" savecurrent=false}
C {lab_pin.sym} 800 -180 0 0 {name=l59 sig_type=std_logic lab=EVB}
C {lab_pin.sym} 800 -120 0 0 {name=l60 sig_type=std_logic lab=0}
C {isource.sym} 900 -150 0 0 {name=Ileakn value="pwl(0 0 1u 20n)" savecurrent=false}
C {lab_pin.sym} 900 -180 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -120 0 0 {name=l62 sig_type=std_logic lab=VNEG}
C {isource.sym} 1000 -150 0 0 {name=Ileakp value="pwl(0 0 1u 20n)" savecurrent=false}
C {lab_pin.sym} 1000 -180 0 0 {name=l63 sig_type=std_logic lab=VPOS}
C {lab_pin.sym} 1000 -120 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/corner.sym} 960 -460 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 60 0 0 0 {name=CONTROL only_toplevel=true
value="* vdd comes from signoff; this line serves a run of the deck outside signoff.
.param vdd=3.3
.model event sw vt=0.5 vh=0.01 ron=100 roff=1e12
* Keep the rails' ripple clear of the solver's tolerance
.options method=gear reltol=1e-4
.control
set num_threads=1
set filetype=binary
shell touch pump_start.txt
* Start unpowered: every node at 0 V
tran 1n 87u 0 20n uic
* Resample every node on the 1 ns grid: the raw file stays near 80 MB a corner
linearize
write pump.raw
shell touch pump_end.txt
.endc
"}
