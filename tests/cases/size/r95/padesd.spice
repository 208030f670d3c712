* padesd stand-in: a 95 ohm termination held flat by a constant-resistance branch
.subckt padesd PAD TT VT TEN VDD VSS
Rt TT VT 88.76
Rc PAD c 95
Cc c VT 0.4412p
.ends padesd
