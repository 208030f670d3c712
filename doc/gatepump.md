# gatepump

`gatepump` makes the two rails that hold the pad's off switches beyond the
supplies. An off switch that faces PAD leaks through the device whose gate
sits at the rail that one of its ends is at. With its nfets' gates at VNEG,
about 0.66 V below VSS, and its pfets' gates at VPOS, about 0.66 V above VDD,
a channel's off current falls about a hundredfold, while Ron and the
capacitances of the 1 GHz path stay as they are. The level shifters that move
the switches' gates onto these rails belong to `tgmux2` and `padesd`. This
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

Each rail is regulated to a ratio of kit resistors to VDD. The unit is a
strip of 176 um (about 1.3 Mohm). A divider from VDD to PN, 5 units and
7 units long, taps VNEG's sense node 7 units above PN. Another, from PP to
VSS, taps VPOS's 7 units below PP. Both sense nodes are compared with REF,
the middle of a divider of 2 and 2 units across VDD. The taps meet REF at PN = -VDD/5 (-0.66 V) and PP = 6 VDD/5 (3.96 V).

An error amplifier on each rail (an nfet pair of 20/2 in four fingers on a
pfet mirror, its gain set by a 1050 um shunt across the mirror) sets the
level to which a source follower lifts the plate. Each clock period then
moves the charge that the load takes, rather than a whole packet. The loop is
sampled once a period, so its gain a period, the amplifier's gain times the
divider's ratio, the follower's gain and the flying capacitor over the
reservoir, must stay below about one. The reservoir of 30 pF against the
flying 1.5 pF keeps it there, and the bench's rails settle at every corner
(below), close to their targets.

The plan's comparator, which enables the pump while the rail is short of its
target, was tried first on an earlier schematic. Its on-off cycle moved the
pump's side of the filter by 100 to 150 mV in design runs, which the filter
that fits the area could not bring under 1 mV. Those runs were made on a
version of the cell that is not in the repository. The error amplifier keeps
the regulation to the same resistor ratio.

### Start-up and the hold switches

A power-on delay (a 500 um resistor and a 15 um MIM, an RC of 1.7 us by hand) raises READY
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
MIMs add up to 76 477 um2 of drawn area, which the layout can halve by stacking
`cap_mim_m3_2` over `cap_mim_m3_1`.

## The pump bench

`xschem/pump.sch` runs the cell from an unpowered start. VDD rises from 0 to
3.3 V in 1 us. VNEG carries the gates of both mux channels' nfets and VPOS
their pfets, in accumulation (their largest capacitance), and each rail
carries 20 nA of junction leakage at every corner. The probe `well_leakage`
(`probes/README.md`) gives 13.1 nA on VPOS and 0.93 nA on VNEG for the level
shifters' wells at 125 C (three drivers of 400 um2 of well). At 70 us, the gates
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

The figures below come from CI's sign-off run on commit 0c7337428e92
(`signoff run signoff/coilpad.toml`: every row met on the schematic at every
corner, each open only because the cell has no layout yet). The worst of each
row is in bold.

| corner | VNEG highest (V) | VNEG lowest (V) | VPOS lowest (V) | VPOS highest (V) | span (V) | ripple (mV) | oxide (V) | forward (V) | stress |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.509 | -0.625 | 3.813 | 3.937 | 4.561 | 0.272 | 4.18 | 0.250 | 0.836 |
| ss_cold | -0.520 | -0.621 | 3.826 | 3.936 | 4.557 | 0.146 | 4.16 | 0.237 | 0.833 |
| ss_hot | -0.538 | -0.640 | 3.832 | 3.942 | 4.583 | 0.472 | 4.20 | 0.251 | 0.839 |
| ff_cold | **-0.482** | -0.613 | 3.793 | 3.933 | 4.546 | 0.223 | 4.16 | 0.246 | 0.833 |
| ff_hot | -0.498 | -0.631 | 3.792 | 3.934 | 4.565 | 0.598 | 4.18 | 0.242 | 0.835 |
| sf_cold | -0.512 | -0.616 | 3.829 | 3.941 | 4.556 | 0.134 | 4.14 | 0.221 | 0.829 |
| sf_hot | -0.536 | **-0.642** | 3.837 | **3.949** | **4.591** | 0.357 | 4.18 | 0.234 | 0.836 |
| fs_cold | -0.489 | -0.617 | 3.791 | 3.928 | 4.546 | 0.242 | 4.18 | 0.260 | **0.867** |
| fs_hot | -0.500 | -0.629 | **3.787** | 3.926 | 4.556 | **0.695** | 4.19 | 0.257 | 0.858 |
| limit | at or under -0.4 | at or over -0.9 | at or over 3.7 | at or under 4.2 | at or under 5.0 | at or under 1 | 5.0 | 0.3 | at or under 1 |

The highest VNEG and the lowest VPOS fall at the switching event. The lowest
VNEG over the run, -0.61 to -0.64 V, lies within 50 mV of its target of
-0.66 V, and the highest VPOS, 3.93 to 3.95 V, within 40 mV of 3.96 V. The ripple is largest at the hot corners, where the clock is slowest
and the rails are still closing on their levels in the ripple window.

Start-up, the switching event and the supply current, from the same run:

| corner | clock (MHz) | start-up (us) | VNEG dip (mV) | VNEG back (us) | VPOS dip (mV) | VPOS back (us) | supply (uA) | run time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.46 | 23.7 | 115 | 7.1 | 123 | 8.3 | 37.6 | 303 |
| ss_cold | 2.58 | 24.5 | 101 | 8.1 | 110 | 8.9 | 34.8 | 325 |
| ss_hot | 1.54 | 36.6 | 102 | 9.3 | 110 | 11.6 | 29.2 | 184 |
| ff_cold | 3.87 | 16.1 | 131 | 5.5 | 140 | 6.0 | 51.0 | 483 |
| ff_hot | 2.28 | 25.9 | 133 | 6.5 | 141 | 8.4 | 42.7 | 261 |
| sf_cold | 2.83 | 22.2 | 104 | 8.1 | 111 | 8.8 | 42.3 | 370 |
| sf_hot | 1.70 | 31.9 | 106 | 9.1 | 111 | 11.3 | 35.2 | 193 |
| fs_cold | 3.53 | 18.9 | 128 | 5.5 | 138 | 6.2 | 43.1 | 424 |
| fs_hot | 2.08 | 31.8 | 129 | 6.6 | 140 | 9.4 | 36.2 | 251 |

- Start-up counts from the start of VDD's ramp to the last time either rail
  lies outside 10 mV of its settled mean: 16 to 37 us, at most 67 clock
  periods (fs_cold). The back times count from the event to the rail's return
  within the same 10 mV.
- The supply current is the mean over the ripple window, with the rails
  settled and the switches' load on them: 29 to 51 uA, the most where the
  clock is fastest.
- The run time is ngspice's, a corner on one core while the others ran beside
  it: 184 to 483 s, 2794 s over the nine corners. The whole run is 87 us,
  134 clock periods at ss_hot and 336 at ff_cold. On the two cores of the
  plan's CI budget this bench alone takes about 23 minutes of the 30 that the
  sign-off run may take (`plan:budget:pump_bench`).
- The filter passes about 1/150 of the pump's ripple at 2.5 MHz: 0.00653
  (VNEG) and 0.00651 (VPOS) in an AC run of the netlist's own resistors and
  capacitors at tt, against 0.00658 and 0.00661 by hand from their R and C
  (`tests/test_gatepump_sims.py`, run with pytest on commit 0c73374).
- The regulated levels at tt sit a little inside their ratios: VNEG -0.625 V
  against -0.660 V and VPOS 3.937 V against 3.960 V, the means over 35 to
  40 us of the bench cut short before its event (the same test file, run with
  pytest on commit 0786aa4). The amplifier's finite gain leaves this
  difference: the plate needs a lift above its balance point to carry the
  load.

## Crossings outside the corners

The `pump` bench ran once outside CI at four crossings that the specification's
corners do not hold: its deck with the kit's models at each crossing,
`python3 -m gibbon_coil.pump` on the run (on commit 0c73374, with the event
at 70 us).

| crossing | VNEG highest (V) | VPOS lowest (V) | VPOS highest (V) | span (V) | ripple (mV) | stress | start-up (us) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, res and cap low, 3.3 V | -0.483 | 3.793 | 3.929 | 4.538 | 0.321 | 0.830 | 19.2 |
| ff, 125 C, res and cap high, 3.3 V | -0.541 | 3.835 | 3.949 | 4.597 | 0.298 | 0.838 | 31.2 |
| ff, 125 C, res and cap low, 3.0 V | -0.445 | 3.443 | 3.570 | 4.136 | 0.659 | 0.763 | 28.8 |
| ss, -40 C, res and cap high, 3.6 V | -0.577 | 4.179 | 4.301 | 4.989 | 0.124 | 0.910 | 22.9 |

The rails follow VDD by their ratios, so the span is about 1.4 VDD: 4.99 V at
3.6 V, with 11 mV left to the 5.0 V gate rating. Above about 3.6 V the span
passes it. At 3.0 V, VNEG's highest point at the switching event is -0.445 V,
45 mV inside -0.4 V. The specification runs every corner at 3.3 V, where
neither case arises.

## Open items

- The layout, and the rows on its extraction (`plan:cell:gatepump`).
- The spur at PAD and at OUT, which needs the switches on the rails
  (`plan:spec:pump_spur`).
- The `powerup` and `hbm` benches with the pump's rails, and the leakage
  transient (`plan:bench:powerup_rails`, `plan:bench:leak_transient`).
