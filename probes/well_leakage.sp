* well_leakage: the level shifters' wells on VNEG and VPOS at 125 C

* ngspice expands PDK_ROOT here, and stops when it is unset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125

* Three drivers (MT and both mux channels), each in a well of 20 um x 20 um
.param awell=1200 pwell=240

* Isolated p-well at VNEG over deep n-well at VDD: 3.3 V + 0.66 V reverse
Vneg pw 0 -0.66
Vdd dn 0 3.3
Xpw pw dn sky130_fd_pr__model__parasitic__diode_pw2dn area=awell perim=pwell

* n-well at VPOS over the substrate at VSS: 3.96 V reverse
Vpos nw 0 3.96
Xps 0 nw sky130_fd_pr__model__parasitic__diode_ps2dn area=awell perim=pwell

.control
set num_threads=1
op
* The reverse currents, read in the sources that raise each cathode
let pw2dn_na = -i(vdd) * 1e9
let ps2dn_na = -i(vpos) * 1e9
print pw2dn_na ps2dn_na
.endc
.end
