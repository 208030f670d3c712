* Pi model AC bench
.include spiral_pi.spice

* Drive X1 at A with B held, and X2 at B with A held
X1 A B 0 spiral_pi
VA A 0 dc 0 ac 1
VB B 0 dc 0
X2 C D 0 spiral_pi
VC C 0 dc 0
VD D 0 dc 0 ac 1

.control
ac dec 1000 1e6 2e11
let f = real(frequency)

* A source's current flows into its + node, so Y11 = -i(VA) and Y21 = -i(VB)
let zser = 1 / i(VB)
let lser = imag(zser) / (2 * pi * f)
let zin = -1 / i(VA)
let q = imag(zin) / real(zin)
let imy11 = imag(-i(VA))
meas ac ls_10meg find lser at=1e7
meas ac q_1meg find q at=1e6
meas ac srf when imy11=0 rise=1

* Read each end's shunt to SUB, Y11 + Y21 at A and Y22 + Y12 at B
let ysha = -(i(VA) + i(VB))
let yshb = -(i(VD) + i(VC))
let ysha_re = real(ysha)
let ysha_im = imag(ysha)
let yshb_re = real(yshb)
let yshb_im = imag(yshb)
meas ac ysha_re_1g find ysha_re at=1e9
meas ac ysha_im_1g find ysha_im at=1e9
meas ac yshb_re_1g find yshb_re at=1e9
meas ac yshb_im_1g find yshb_im at=1e9
.endc
.end
