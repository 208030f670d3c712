The pad cell is placed from devices that the kit's Magic generators draw at
the sizes of the schematic (`layout/devices.tcl`): the transistors, both ESD
diodes, the poly resistors and the MIM capacitors. A new size in the
schematic moves the layout. `layout/padesd.py` stacks the devices in one
column and wires them to a channel of met3 lines beside it in KLayout.

| row, top to bottom | devices | net of each met2 band |
|---|---|---|
| 1 | XDDN, the down-diode | PAD on the n+ stripe, VSS on the p+ ring's sides |
| 2 | XDUP, the up-diode | PAD on the p+ stripe, VDD on the n+ ring, VSS on the outer p+ ring |
| 3 | XMC1 to XMC4, the rail clamp | VDD and VSS in turn over the fingers, GATE on the gate bar, VSS on the ring |
| 4, 5 | XMIP, XMIN, the trigger inverter | GATE, VDD or VSS, TRIG on the gate bar |
| 6 | XRTRIG, the trigger resistor | TRIG and VDD on its ends, VSS on its ring |
| 7 | XRT | MID and TT on its ends, VSS on its ring |
| 8 to 10 | XMTN1 and XMTN2, XMTP1, XMTP2, the termination switch | MID and VT in turn, TEN or TENB on the gate bar |
| 11, 12 | XMEP, XMEN, the enable inverter | TENB, VDD or VSS, TEN on the gate bar |

Each device keeps the guard ring that its generator draws: a p+ tap ring
around every nfet, the down-diode and the resistors, and an n+ tap ring in
the n-well around every pfet and the up-diode, which also has an outer p+
ring. Every row is aligned on the channel side, so that its bands are short.
The guard-ring check (`make check-rings`) holds the rings of the two diodes,
the clamp and the trigger inverter closed and of their tap type, as
`layout/checks/padesd.rings` lists them.

Every net leaves its devices on horizontal met2 bands. A band crosses the
met1 of its own net (source and drain stripes, a diode's stripe, a ring's
side, a resistor's end, a gate bar) and drops a via1 column onto each
crossing. It runs on to its net's vertical met3 line in the channel and
drops a via2 array there. Each line runs from its highest via array to its
lowest.

| line, left to right | met3 width, um |
|---|---|
| PAD | 4 |
| VDD, VSS | 8 |
| GATE, TRIG, TEN, TENB | 2 |
| TT, MID, VT | 3 |

The two trigger capacitors XCTRIG1 and XCTRIG2 sit to the right of the
channel, turned so that the met4 strip of the bottom plate faces up. A met4
strap runs west from each plate to its line and drops a via3 array there.
The bond pad is met5, 60 um square, above the channel, with a pad opening
3 um inside its edge. A via3 and via4 stack joins it to the PAD line.

The rail clamp's drain and source carry the whole zap, 1.33 A. Their cut
counts on each layer, from licon up to via2, are stated once, in
`layout/checks/padesd.vias`, and the via check (`make check-vias`) holds the
drawn counts to them and 1.33 A over each count to its budget a cut.

| port | layer | where |
|---|---|---|
| PAD | met5 | the bond pad |
| TT, VT, TEN, VDD, VSS | met3 | the top end of each line |
