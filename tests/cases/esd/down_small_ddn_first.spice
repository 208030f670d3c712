* Hand-written ESD case: small down-diode, large up-diode in two parts, DDN listed first
**.subckt padesd PAD TT VT TEN VDD VSS
XDDN VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=134
XDUP1 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=800
XDUP2 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=800
XMC1 VDD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=500 nf=10 nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=4
**.ends
.end
