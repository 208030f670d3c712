* tgmux2 stand-in: A or B buffered onto OUT through 300 ohm by SEL
.subckt tgmux2 A B SEL OUT VDD VSS
Bbuf o VSS V = V(A) * V(SEL) / V(VDD) + V(B) * (1 - V(SEL) / V(VDD))
Ro o OUT 300
.ends tgmux2
