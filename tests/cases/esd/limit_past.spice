* Hand-written ESD case: long-channel clamp, PAD to VSS positive just over 9 V
**.subckt padesd PAD TT VT TEN VDD VSS
XDDN VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=202
XDUP PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=202
XMC1 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=388 nf=10 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=4
**.ends
.end
