* padesd stand-in: a 97 ohm termination held flat by a constant-resistance branch
.subckt padesd PAD TT VT TEN VDD VSS
Rt TT VT 90.76
Rc PAD c 97
Cc c VT 0.4232p
.ends padesd
