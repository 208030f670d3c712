* AC bench of the spiral's pi model, the second simulation of its figures.
* Port A is driven with 1 V, port B is held at 0 V and SUB is grounded, so that
* Y11 = -i(VA), Y21 = -i(VB) and the series branch is -1/Y21 = 1/i(VB).
.include spiral_pi.spice
X1 A B 0 spiral_pi
VA A 0 dc 0 ac 1
VB B 0 dc 0
.control
ac dec 1000 1e6 2e11
let f = real(frequency)
let zser = 1 / i(VB)
let lser = imag(zser) / (2 * pi * f)
let zin = -1 / i(VA)
let q = imag(zin) / real(zin)
let imy11 = imag(-i(VA))
meas ac ls_10meg find lser at=1e7
meas ac q_1meg find q at=1e6
meas ac srf when imy11=0 rise=1
.endc
.end
