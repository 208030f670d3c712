v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tgmux2: 2:1 transmission-gate mux of g5v0d10v5 devices. SEL high selects A.
Channel widths are the sizing's handles: the layout reads every W and nf from the netlist.} 100 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -400 0 0 {name=MNA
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
C {lab_pin.sym} 220 -430 2 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -370 2 0 {name=l2 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 -400 0 0 {name=l3 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 220 -400 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -400 0 0 {name=MPA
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
C {lab_pin.sym} 520 -370 2 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 520 -430 2 0 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 480 -400 0 0 {name=l7 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 520 -400 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -150 0 0 {name=MNB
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
C {lab_pin.sym} 220 -180 2 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 -120 2 0 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 -150 0 0 {name=l11 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 220 -150 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -150 0 0 {name=MPB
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
C {lab_pin.sym} 520 -120 2 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 520 -180 2 0 {name=l14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 480 -150 0 0 {name=l15 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 520 -150 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -150 0 0 {name=MNI
W=20
L=0.5
nf=4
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
C {lab_pin.sym} 820 -180 2 0 {name=l17 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 820 -120 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -150 0 0 {name=l19 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 820 -150 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=MPI
W=50
L=0.5
nf=10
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
C {lab_pin.sym} 820 -370 2 0 {name=l21 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 820 -430 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l23 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 820 -400 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {ipin.sym} 60 -520 0 0 {name=p1 lab=A}
C {ipin.sym} 60 -490 0 0 {name=p2 lab=B}
C {ipin.sym} 60 -460 0 0 {name=p3 lab=SEL}
C {opin.sym} 1000 -520 0 0 {name=p4 lab=OUT}
C {iopin.sym} 1000 -490 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1000 -460 0 0 {name=p6 lab=VSS}
