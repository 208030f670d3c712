* Pi model noise bench
.include spiral_pi.spice

* Feed 1 A into A with B shorted to SUB
X1 A 0 0 spiral_pi
IA 0 A dc 0 ac 1

.control
noise v(A) IA lin 1 1e6 1e6
setplot noise1
let vn_1meg = onoise_spectrum
print vn_1meg
.endc
.end
