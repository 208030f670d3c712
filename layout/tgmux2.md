The mux is placed from devices that the kit's Magic generators draw at the
sizes of the schematic (`layout/devices.tcl`), so a new W, L or finger count
in the schematic moves the layout. `layout/tgmux2.py` places them in two rows
and draws the wiring in KLayout.

| row | devices, left to right | orientation |
|---|---|---|
| top | MPA, MPB | mirrored, gate contacts facing down, either side of the centre line |
| bottom | MNI, MPI, MNA, MNB | gate contacts facing up, all on one line; MPI sits under MPA and shares its n-well |

Each device keeps its own guard ring from the generator (p+ tap around the
nfets, n+ tap around the pfets), and the guard-ring check (`make check-rings`)
holds all six closed and of their tap type (`layout/checks/tgmux2.rings`). The two rows are kept apart by the spacing
rule between an n+ tap in the n-well and a p+ tap, and by the channel in which
the select lines cross.

Source and drain stripes are the generator's met1. Met2 bands join the
stripes of one net across the fingers: the input (A or B) at both edges of a
switch and OUT in the middle. A band covers only part of the finger, because a
band over the other net's stripes couples the input to OUT, and that coupling
feeds the deselected channel through to the output (off isolation). Met3
spines join the bands: OUT on the centre line, A over MNA and B over MNB, so
that each switch's two devices meet OUT in the middle. A met3 strap over each
OUT band carries OUT's current to the centre spine.

The gate contacts are joined by met1 bars under met2 tracks. SEL and SELB
cross in the channel between the rows on two short met2 tracks with met3
jumpers. The select inverter drives SELB through one met2 band over both of
its drains and a met3 jumper up to MPA's gate track.

The rails are met2: VDD over the top sides of the pfets' rings, VSS over the
bottom sides of the nfets' rings. MPI's ring is tied up to MPA's ring, and
MNI's ring down to the VSS rail, in met1, so that each source has a metal path
to its rail and none through a well.

Every via array is redundant, so one missing cut changes neither LVS nor the
capacitance-only extraction. `layout/checks/tgmux2.vias` states the cut count
of each layer on each labelled net and in the whole cell, and the via check
(`make check-vias`) holds the drawing to it.

| port | layer | where |
|---|---|---|
| A | met3 | spine over MNA |
| B | met3 | spine over MNB |
| OUT | met3 | centre spine |
| SEL | met2 | left end of the n-row gate track |
| VDD | met2 | top rail |
| VSS | met2 | bottom rail |
