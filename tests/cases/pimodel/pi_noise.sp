* Noise bench of the spiral's pi model: a 1 A AC current into A, B shorted to
* SUB, so that the noise at A is that of the impedance at A.
.include spiral_pi.spice
X1 A 0 0 spiral_pi
IA 0 A dc 0 ac 1
.control
noise v(A) IA lin 1 1e6 1e6
setplot noise1
let vn_1meg = onoise_spectrum
print vn_1meg
.endc
.end
