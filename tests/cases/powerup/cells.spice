* padesd cut down to three clamp fingers, one drawn each way round, in the form Magic extracts
.subckt padesd PAD TT VT TEN VDD VSS
X8 VSS gate VDD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=0.5
X29 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=0.5
X30 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.29
+ as=7.25 ps=50.29 w=50 l=0.5
X54 VDD trig gate VDD sky130_fd_pr__pfet_g5v0d10v5 ad=7.25 pd=50.58 as=3.625 ps=25.29 w=25 l=0.5
X55 gate trig VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X57 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 perim=202 area=100
X142 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=202 area=100
.ends
