# gatepump

`gatepump` makes the two rails that hold the pad's off switches beyond the
supplies. An off switch that faces PAD leaks through the device whose gate
sits at the rail that one of its ends is at. With its nfets' gates at VNEG,
about 0.66 V below VSS, and its pfets' gates at VPOS, about 0.66 V above VDD,
a channel's off current falls about a hundredfold, while Ron and the
capacitances of the 1 GHz path stay as they are. The level shifters that move
the switches' gates onto these rails belong to `tgmux2` and `padesd`; this
cell only makes the rails.

The cell is a schematic so far. `xschem/gatepump.sch` is written by
`python3 xschem/gatepump.py` from the device list in that script, and a test
holds the committed schematic equal to its output. Its layout is the next
step (`plan:cell:gatepump` on `signoff/pending`), and until then signoff
judges its rows on the schematic.

## Ports

| port | direction | what it is |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | supply | ground |
| VNEG | output | the rail for the off nfets' gates, regulated to -VDD/5 |
| VPOS | output | the rail for the off pfets' gates, regulated to 6 VDD/5 |

## Design

All devices are `nfet_g5v0d10v5` and `pfet_g5v0d10v5`, `cap_mim_m3_1` and
`res_xhigh_po_0p35` (2 kohm a square, 0.35 um wide). Sizes below are W/L in
um, MIM sides in um and resistor lengths in um.

### Clock

A ring of five inverters of long devices (n 0.5/8, p 1/8), each loaded with a
7 um MIM, runs at 1.5 to 3.9 MHz over the corners (the `pump` bench's
`clock_mhz`). The clock stays under 5 MHz at the fastest corner so that a
transient of about 200 clock periods fits CI. The first stage is a NAND with
READY, which holds the ring still until the power-on delay has passed. The
pumps take three phases from the ring itself: CK, and CK one and three stages
later. The phases' spacing therefore follows the clock at every corner.

| phase | high while | drives |
|---|---|---|
| REST | CK and CK one stage later both low | S1 and S3, which tie the flying nodes to VSS and VDD |
| XFER (low) | CK and CK one stage later both high | S2 and S4, which tie the flying nodes to the pumps' rails |
| MOVE | CK and CK three stages later both high | the plates' moves that transfer the charge |

### Pumps

Each pump is a flying MIM of 27 um (1.5 pF). On the negative side, the plate
BN rises while S1 (2/0.5) holds the flying node FN at VSS, and falls while S2
(6/0.5) holds FN at the pump's rail PN. On the positive side, the plate BP
rises while S4 (16/0.5) holds FP at PP, and falls while S3 (4/0.5) holds FP at
VDD. A plate never moves while its flying node floats toward the outside of
the rails: between phases a flying node can only float inward, toward VSS or
VDD. This keeps every node of the pump inside its devices' ratings, so the
flying node never forward-biases the well that holds it.

The nfets whose source or drain reaches below VSS (S1, S2, the hold switch
and the level shifters' pull-downs) sit in one isolated p-well at PN, over
deep n-well. The pfets whose source or drain reaches above VDD sit in an
n-well at PP. The reservoirs and filter capacitors of VPOS return to VDD, so
that VPOS follows VDD capacitively while the supply rises.

Each switch's gate is driven by a level shifter: a small cross-coupled latch
on the pump's rail and an output inverter (2/0.5 n, 4/0.5 p). Each latch node
carries an inverter's gate (the unused one a dummy), so that a device
turning off cannot kick the node past its rail.

### Regulation

Each rail is regulated to a ratio of kit resistors to VDD. A divider of 12
equal units (176 um each, about 1.3 Mohm) from VDD to PN taps VNEG's sense
node 7 units above PN; another from PP to VSS taps VPOS's 7 units below PP.
Both sense nodes are compared with REF, the middle of a two-unit divider of
VDD. The taps meet REF at PN = -VDD/5 (-0.66 V) and PP = 6 VDD/5 (3.96 V).

An error amplifier on each rail (an nfet pair of 20/2 in four fingers on a
pfet mirror, its gain set near 30 by a 1050 um shunt across the mirror) sets
the level to which a source follower lifts the plate. Each clock period then
moves the charge that the load takes, rather than a whole packet. The loop's
gain a period (the amplifier's gain, the divider's 7/12, the follower's gain
and the flying capacitor over the reservoir, about 0.35) stays below one, so
the sampled loop does not ring. The amplifier holds each rail within about
25 mV of its target, and the figures below hold this.

The plan's comparator, which enables the pump while the rail is short of its
target, was tried first on an earlier schematic. Its on-off cycle moved the
pump's side of the filter by 100 to 150 mV in design runs, which the filter
that fits the area could not bring under 1 mV. Those runs were made on a
version of the cell that is not in the repository. The error amplifier keeps
the regulation to the same resistor ratio.

### Start-up and the hold switches

A power-on delay (a 500 um resistor and a 15 um MIM, about 2 us) raises READY
after VDD. Until then the ring stands still, and two hold switches tie PN to
VSS (an nfet of 4/0.5 in PN's well) and PP to VDD (a pfet of 4/0.5 in PP's
well), each through a level shifter from the delay. Every pfet that faces
PAD is therefore off from the moment VDD rises, once the level shifters of
`tgmux2` and `padesd` drive it from VPOS.

### Filters

Each rail has a reservoir of 122 um (30 pF) at the pump's side and a
two-stage RC filter:

| rail | first resistor | middle capacitor | second resistor | output capacitor |
|---|---|---|---|---|
| VNEG | 7.5 um (55 kohm) | 70 um (9.8 pF) | 7.5 um (55 kohm) | 100 um (20 pF) |
| VPOS | 3.75 um (27 kohm) | 100 um (20 pF) | 3.75 um (27 kohm) | 141 um (40 pF) |

The output capacitors set the dip when a switch turns off and its gate charge
lands on the rail. VPOS's is twice VNEG's because MT's pfets hold about 2.5
times the gate area of its nfets. The filter attenuates the pump's ripple at
the clock about 150 times (a test checks this against a hand calculation). The
MIMs add up to about 76 000 um2, which the layout can halve by stacking
`cap_mim_m3_2` over `cap_mim_m3_1`.

## The pump bench

`xschem/pump.sch` runs the cell from an unpowered start. VDD rises from 0 to
3.3 V in 1 us. VNEG carries the gates of both mux channels' nfets and VPOS
their pfets, in accumulation (their largest capacitance), and each rail
carries 20 nA of junction leakage. That is about twice the level shifters'
wells at 125 C by the kit's `pw2dn` and `ps2dn` cards (three drivers of about
400 um2 of well), and the bench holds it at every corner. At 70 us, the gates
of MT's nfets move from VDD onto VNEG and those of its pfets from VSS onto
VPOS, each through a 100 ohm switch. The run ends at 87 us. Every node is
resampled on a 1 ns grid (`linearize`), and the post script reads the
stress of every device of the netlist from it.

The rows' figures:

| figure | what it is | row |
|---|---|---|
| vneg | highest VNEG from the ripple window's start to the end, the event included | vneg_max, at or under -0.4 V |
| vneg_low | lowest VNEG over the whole run | vneg_min, at or over -0.9 V |
| vpos | lowest VPOS from the ripple window's start to the end, the event included | vpos_min, at or over 3.7 V |
| vpos_high | highest VPOS over the whole run | vpos_max, at or under 4.2 V |
| rail_span | highest VPOS less lowest VNEG | rail_span, at or under 5.0 V |
| rail_ripple | larger peak-to-peak ripple over the 10 us before the event, mV | rail_ripple, at or under 1 mV |
| pump_stress | the larger of the largest gate oxide voltage over 5.0 V and the largest junction forward bias over 0.3 V | pump_stress, at or under 1 |

The post fails a run whose rails have not settled within 10 mV of their
means by the ripple window's start, or have not come back within 10 mV for
5 us before the end.

## Results

The figures of each corner come from the sign-off run of the committed cell.

## Open items

- The layout, and the rows on its extraction (`plan:cell:gatepump`).
- The spur at PAD and at OUT, which needs the switches on the rails
  (`plan:spec:pump_spur`).
- The `powerup` and `hbm` benches with the pump's rails, and the leakage
  transient (`plan:bench:powerup_rails`, `plan:bench:leak_transient`).
