v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {padesd: bond pad, ESD diodes, RC-triggered rail clamp and switched termination.
Every size is read by the layout script from the netlist.} 60 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 100 -800 0 0 {name=DDN
model=diode_pw2nd_05v5
area=100
perim=202
spiceprefix=X
}
C {lab_pin.sym} 100 -770 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -830 2 0 {name=l2 sig_type=std_logic lab=PAD}
C {sky130_fd_pr/diode.sym} 250 -800 0 0 {name=DUP
model=diode_pd2nw_05v5
area=100
perim=202
spiceprefix=X
}
C {lab_pin.sym} 250 -770 2 0 {name=l3 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 250 -830 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -550 0 0 {name=RTRIG
L=48.1
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -580 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -520 2 0 {name=l6 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 80 -550 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -550 0 0 {name=CTRIG1
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X
}
C {lab_pin.sym} 250 -580 2 0 {name=l8 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 250 -520 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 -550 0 0 {name=CTRIG2
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X
}
C {lab_pin.sym} 330 -580 2 0 {name=l10 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 330 -520 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -600 0 0 {name=MIP
W=100
L=0.5
nf=4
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
C {lab_pin.sym} 520 -570 2 0 {name=l12 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 480 -600 0 0 {name=l13 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 520 -630 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -600 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -450 0 0 {name=MIN
W=20
L=0.5
nf=2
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
C {lab_pin.sym} 520 -480 2 0 {name=l16 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 480 -450 0 0 {name=l17 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 520 -420 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -450 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 650 -500 0 0 {name=MC1
W=500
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
C {lab_pin.sym} 670 -530 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 630 -500 0 0 {name=l21 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 670 -470 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 -500 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -500 0 0 {name=MC2
W=500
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
C {lab_pin.sym} 820 -530 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -500 0 0 {name=l25 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 -470 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -500 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 -500 0 0 {name=MC3
W=500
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
C {lab_pin.sym} 970 -530 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 -500 0 0 {name=l29 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 970 -470 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 -500 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -500 0 0 {name=MC4
W=500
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
C {lab_pin.sym} 1120 -530 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -500 0 0 {name=l33 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1120 -470 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -500 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 100 -250 0 0 {name=RT
W=10
L=5.2
model=res_generic_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 100 -280 2 0 {name=l36 sig_type=std_logic lab=TT}
C {lab_pin.sym} 100 -220 2 0 {name=l37 sig_type=std_logic lab=MID}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -250 0 0 {name=MTN1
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
C {lab_pin.sym} 320 -280 2 0 {name=l38 sig_type=std_logic lab=MID}
C {lab_pin.sym} 280 -250 0 0 {name=l39 sig_type=std_logic lab=TEN}
C {lab_pin.sym} 320 -220 2 0 {name=l40 sig_type=std_logic lab=VT}
C {lab_pin.sym} 320 -250 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MTP1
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
C {lab_pin.sym} 320 -70 2 0 {name=l42 sig_type=std_logic lab=MID}
C {lab_pin.sym} 280 -100 0 0 {name=l43 sig_type=std_logic lab=TENB}
C {lab_pin.sym} 320 -130 2 0 {name=l44 sig_type=std_logic lab=VT}
C {lab_pin.sym} 320 -100 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -250 0 0 {name=MTN2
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
C {lab_pin.sym} 470 -280 2 0 {name=l46 sig_type=std_logic lab=MID}
C {lab_pin.sym} 430 -250 0 0 {name=l47 sig_type=std_logic lab=TEN}
C {lab_pin.sym} 470 -220 2 0 {name=l48 sig_type=std_logic lab=VT}
C {lab_pin.sym} 470 -250 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -100 0 0 {name=MTP2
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
C {lab_pin.sym} 470 -70 2 0 {name=l50 sig_type=std_logic lab=MID}
C {lab_pin.sym} 430 -100 0 0 {name=l51 sig_type=std_logic lab=TENB}
C {lab_pin.sym} 470 -130 2 0 {name=l52 sig_type=std_logic lab=VT}
C {lab_pin.sym} 470 -100 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -250 0 0 {name=MEP
W=10
L=0.5
nf=2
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
C {lab_pin.sym} 720 -220 2 0 {name=l54 sig_type=std_logic lab=TENB}
C {lab_pin.sym} 680 -250 0 0 {name=l55 sig_type=std_logic lab=TEN}
C {lab_pin.sym} 720 -280 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -250 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -100 0 0 {name=MEN
W=5
L=0.5
nf=1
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
C {lab_pin.sym} 720 -130 2 0 {name=l58 sig_type=std_logic lab=TENB}
C {lab_pin.sym} 680 -100 0 0 {name=l59 sig_type=std_logic lab=TEN}
C {lab_pin.sym} 720 -70 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -100 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {iopin.sym} 1300 -900 0 0 {name=p1 lab=PAD}
C {iopin.sym} 1300 -870 0 0 {name=p2 lab=TT}
C {iopin.sym} 1300 -840 0 0 {name=p3 lab=VT}
C {ipin.sym} 1300 -810 0 0 {name=p4 lab=TEN}
C {iopin.sym} 1300 -780 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1300 -750 0 0 {name=p6 lab=VSS}
