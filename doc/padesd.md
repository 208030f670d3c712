# padesd: the pad cell

`padesd` is the pad half of the proving block: the bond pad, the two ESD
diodes, the RC-triggered rail clamp and the switched termination. It is
signed off on its own, so that the sizing and the topology study can read its
extraction. The spiral is not in this cell. The top cell draws it from PAD to
TT.

Every figure in this document comes from one of these runs, each on commit
aaba344b4c2e unless it says otherwise:

- `.ci/run` in a clean clone, which runs `make test`: pytest, the ESD sizing
  rule, the two layout checks and `signoff run signoff/coilpad.toml`, verdict
  OPEN. Its signoff figures are also in `doc/datasheet.md`.
- `gibbon-coil pi --dout 214 --turns 4 --width 12 --space 1.6 --corner NAME`
  for the spiral's resistance at each corner, on commit 70d58a45fb31.

## Ports

| port | direction | what it is |
|---|---|---|
| PAD | inout | the bond pad, the ESD diodes, and the mux input A in the top cell |
| TT | inout | RT's free end; the top cell's spiral joins it to PAD |
| VT | inout | the termination voltage, held at the pad's DC level by the user |
| TEN | input | termination enable: high for the 50 ohm mode, low for the high-impedance mode |
| VDD | inout | 3.3 V |
| VSS | inout | ground and the substrate |

## Circuit

The schematic is `xschem/padesd.sch`. Every device is the kit's and runs at
3.3 V. The layout reads every size from the netlist that xschem writes.

| part | devices | size |
|---|---|---|
| down-diode, PAD to VSS | XDDN `diode_pw2nd_05v5` | one stripe of 1 x 100 um: area 100 um^2, perimeter 202 um |
| up-diode, PAD to VDD | XDUP `diode_pd2nw_05v5` | the same |
| rail clamp | XMC1 to XMC4 `nfet_g5v0d10v5` | W 500 um, 10 fingers, L 0.5 um each: 2000 um |
| trigger | XRTRIG `res_xhigh_po_0p35`, XCTRIG1 and XCTRIG2 `cap_mim_m3_1` | L 48.1 um (about 275 kohm), 30 x 30 um each (about 3.6 pF), about 1 us |
| trigger inverter | XMIP `pfet_g5v0d10v5`, XMIN `nfet_g5v0d10v5` | W 100 um, 4 fingers; W 20 um, 2 fingers; L 0.5 um |
| termination resistor RT | XRT `res_generic_po` | W 10 um, L 5.2 um: 25 ohm at tt and 27 C |
| termination switch MT | XMTN1, XMTN2 `nfet_g5v0d10v5`; XMTP1, XMTP2 `pfet_g5v0d10v5` | W 200 um and 500 um, 10 um fingers, L 0.5 um: the topology study's 4 units |
| enable inverter | XMEP, XMEN | W 10 um and 5 um, L 0.5 um |

The clamp is RC-triggered, because a clamp whose gate is tied to VSS never
conducts in the kit's models (the probe `clamp_trigger`, `probes/README.md`).
In normal operation the trigger node follows VDD and the inverter holds the
clamp's gate at VSS. A zap raises VDD faster than the trigger node follows, so
the inverter drives the gate to VDD for about 1 us.

The termination is the topology study's: RT in series with MT from TT to VT,
so that the spiral, RT and MT together form the 50 ohm mode's termination
(`doc/topology.md`). MT is a transmission gate, because an nfet alone is off
with VT near 3.3 V.

## The ESD sizing rule

    gibbon-coil esd-check NETLIST [--spec FILE] [--kit NAME]

The rule reads the cell's xschem netlist, finds the diodes and the clamp by
model and connectivity, and reads their cards under `$PDK_ROOT`. For a 2 kV
human-body-model zap (1.33 A into a short, chip unpowered) it adds up, on each
of four paths, the forward diode's drop at 1.33 A, 1.33 A across a stated bus
resistance of 0.5 ohm, and the clamp's voltage at 1.33 A. It holds each sum
under the hbm_peak row's 9 V and under the breakdown of the diode that the path
reverse-biases, at that diode's worst process corner. It never counts on a
diode in reverse. It also holds the diodes' perimeter and the clamp's width to
current budgets. It prints a table and ends with `esd-check: PASS` or
`esd-check: FAIL` and the shortfalls. It exits 1 on a shortfall and 2 on an
input that it cannot read. The diode drop is the card's diode equation. The
clamp's voltage comes from the BSIM4 card's parameters in a velocity-saturated
square law with Vgs = Vds, not from a simulation.

| path | elements, V | pad, V | limit, V | set by | margin, V |
|---|---|---|---|---|---|
| PAD to VSS, positive | up-diode 1.064, bus 0.667, clamp 4.650 | 6.381 | 9.000 | 9 V; the down-diode's 9.63 V at fs | 2.619 |
| PAD to VSS, negative | down-diode 0.976, bus 0.667 | 1.643 | 9.000 | 9 V; the up-diode's 11.59 V at sf | 7.357 |
| PAD to VDD, positive | up-diode 1.064, bus 0.667 | 1.731 | 9.000 | 9 V; the down-diode's 9.63 V at fs | 7.269 |
| PAD to VDD, negative | clamp 4.650, bus 0.667, down-diode 0.976 | 6.293 | 9.000 | 9 V; the up-diode's 11.59 V at sf | 2.707 |

| budget | at 1.33 A | budget | margin |
|---|---|---|---|
| diode perimeter, each diode | 6.60 mA/um over 202 um | 10 mA/um | 3.40 mA/um |
| clamp width | 0.667 mA/um over 2000 um | 1 mA/um | 0.333 mA/um |

Note these limits of the rule:

- The budgets and the bus resistance are design values of the project. No
  document on this machine gives a failure current for the kit's 5 V diodes or
  nfet_g5v0d10v5, and the layout's bus resistance is not extracted, because pex
  runs with capacitance only (`plan:esd:budgets`).
- The rule's clamp voltage is 13.8 % below a DC ngspice run of the same clamp
  at tt (4.65 V against 5.39 V, `tests/test_esd.py`). With the simulated clamp
  the worst path would be about 7.1 V (`plan:esd:clamp_method`).
- The rule takes its elements at tt and 27 C. The `hbm` bench below
  simulates the zap on the extraction at every corner. At tt the bench reads
  6.25 V on the positive path to VSS, 2.2 % under the rule's 6.38 V (held by
  `tests/test_hbm.py`), but its worst corner, fs_hot, reads 6.85 V without
  any bus resistance.

## Benches

| bench | deck | prints |
|---|---|---|
| leak | `xschem/leak.sch` | `leak_na`: the largest pad current with the termination off, the pad and VT at 0 V and 3.3 V, SEL and INB at 0 V and 3.3 V, on padesd and tgmux2 with the mux input A on PAD and TT on PAD; `idd_off_na`: VDD's current with every port at a rail (the clamp's off current and the wells' leakage) |
| pad | `xschem/pad.sch` | the pad's capacitance at 100 MHz with TT open, and with TT on PAD and TEN low; the termination's resistance (RT and MT) at 1 MHz with TEN high, at each pad level 0, 0.825, 1.65, 2.475 and 3.3 V with VT at the level |
| hbm | `xschem/hbm.sch` | for 2 kV zaps from PAD to VSS and from PAD to VDD, positive and negative, chip unpowered, on padesd and tgmux2 with A on PAD and TT on PAD: the pad's peak against the zap's return on each path, `peak_v` (the largest, row hbm_peak), the zap's peak current and the peak at OUT; the clamp's and each diode's peak current (`python3 -m gibbon_coil.hbm`) |
| powerup | `xschem/powerup.sch` | for VDD ramps of 100 ns, 1 us, 10 us and 1 ms, and for the pad driven first: the clamp's peak current, its on-time above 1 mA and its current 20 us after the ramp; `clamp_off_na`, its DC off current with VDD at 3.3 V; `settle_ratio`, the largest of the settled currents over the off current (`python3 -m gibbon_coil.powerup`) |

The leak bench holds the pad at exactly 0 V and moves every other source by the
pad's level. The kit's diodes keep an inner node about 1e-11 ohm from the
anode, and at 3.3 V the rounding of that node alone reads as tens of
microamps in the pad's source. The pad bench drives the pad with an AC current
for the same reason. Run either one at a corner with
`signoff sim signoff/coilpad.toml leak --corner sf_hot --at temp=125`.

## Results

signoff passes drc, lvs and pex for padesd, and its five planted faults are
caught: the halved diode width in the layout script and the cut via stack of
the clamp's drain by lvs, the halved diode width in the schematic by the ESD
sizing rule, the clamp drawn without its guard ring by the guard-ring check,
and one via1 cut left out of the clamp's drain by the via check. The cell is
137.2 x 520.6 um (71 419 um^2), with 2158 fF of
wiring capacitance.

### The pad's capacitance

The topology study sized the termination spiral for a pad of 0.2 to 0.9 pF.
The rows `pad_cap_max` and `pad_cap_min` of `signoff/coilpad.toml` hold the
pad inside that window at every corner. With TT open, TEN reaches the pad
only through wiring capacitance to a net held by a source, so the pad alone
reads the same with TEN high and low.

| corner | PAD with TT open, pF | PAD with TT on PAD, TEN low, pF |
|---|---|---|
| tt | 0.379 to 0.423 | 1.330 to 1.440 |
| ss_cold | 0.390 to 0.438 | 1.347 to 1.435 |
| ss_hot | 0.398 to 0.460 | 1.351 to 1.575 |
| ff_cold | 0.357 to 0.389 | 1.302 to 1.388 |
| ff_hot | 0.362 to 0.405 | 1.305 to 1.561 |
| sf_cold | 0.361 to 0.388 | 1.310 to 1.418 |
| sf_hot | 0.366 to 0.403 | 1.313 to 1.541 |
| fs_cold | 0.384 to 0.439 | 1.332 to 1.405 |
| fs_hot | 0.391 to 0.462 | 1.336 to 1.600 |

The pad alone spans 0.357 to 0.462 pF, inside the window. With the
termination off, the pad also carries RT, MT's off capacitance and their
wiring: 1.30 to 1.60 pF. No row limits that mode's bandwidth ("gibbon-coil:
architecture", section 1, leaves it to the datasheet).

### The termination's resistance

The table gives RT and MT at 1 MHz with TEN high at each pad level, and at
0 V the sum with the spiral's DC resistance at that corner. The topology study
found, at 0 V at every corner, the level of least margin, and gives the window
in which S11 holds there for the whole termination.

| corner | RT + MT at 0, 0.825, 1.65, 2.475, 3.3 V, ohm | spiral, ohm | total at 0 V, ohm | the study's window at 0 V, ohm | margin, ohm |
|---|---|---|---|---|---|
| tt | 30.48, 32.41, 36.26, 35.68, 31.98 | 6.24 | 36.72 | 26.0 to 82.3 | +10.7 |
| ss_cold | 31.90, 33.49, 39.56, 36.83, 33.30 | 5.61 | 37.51 | 26.0 to 82.4 | +11.5 |
| ss_hot | 39.30, 42.40, 46.57, 45.60, 40.84 | 9.83 | 49.13 | 30.4 (sweep end) to 85.0 | +18.7 |
| ff_cold | 24.82, 26.06, 28.88, 28.79, 25.98 | 3.76 | 28.58 | 26.3 to 74.2 (sweep end) | +2.3 |
| ff_hot | 30.83, 33.32, 35.25, 35.98, 32.13 | 6.59 | 37.42 | 26.0 to 83.5 | +11.4 |
| sf_cold | 31.53, 32.76, 36.69, 36.85, 33.20 | 5.61 | 37.14 | 26.0 to 82.3 | +11.1 |
| sf_hot | 38.64, 41.09, 44.22, 45.54, 40.71 | 9.83 | 48.47 | 29.8 (sweep end) to 84.5 | +18.7 |
| fs_cold | 25.16, 26.78, 31.22, 28.78, 26.05 | 3.76 | 28.92 | 26.3 to 74.5 (sweep end) | +2.6 |
| fs_hot | 31.50, 34.69, 37.31, 36.08, 32.27 | 6.59 | 38.09 | 26.0 to 84.1 | +12.1 |

The totals lie 0.3 to 0.5 ohm below the study's own picks at 0 V, which
model MT as 4 schematic units and RT as an ideal resistor with the poly's
spread; the difference was not traced further. The least margin is 2.3 ohm
at ff_cold, against 2.6 ohm in the study. Note that RT and MT rise by 3 to 8 ohm
towards mid-rail, where both of MT's devices have the least gate drive. The
study gives the window at the level of least margin only, so the bandwidth,
gain and S11 rows on the extracted padesd are still to be run
(`plan:topology:padesd`).

### Leakage

The pad_leakage row allows 20 nA at 125 C. The leak bench on the extracted
padesd and tgmux2 misses it at every corner:

| corner | pad current, nA | where | VDD's off current, nA |
|---|---|---|---|
| tt | 88.1 | pad 0 V, VT 3.3 V, SEL high, INB 3.3 V | 250.5 |
| ss | 47.1 | the same | 124.9 |
| ff | 177.0 | the same | 510.7 |
| sf | 353.4 | the same | 1143.3 |
| fs | 45.0 | the same | 58.3 |

Each corner runs at 125 C, so its cold and hot entries read the same. Most of
the current is MT's channel with 3.3 V across it and its gates off, which the
topology study measured at 225 nA for this size at sf_hot. The mux's
deselected channel adds the difference between INB at the pad's level and at
the other rail: about 69 nA at sf. The up-diode adds about 10 nA at 0 V.

The probe `termination_switch` (`probes/README.md`, run on commit a74a868)
scored nine sizes and lengths of MT on the topology study's model. Besides the
study's switch, only 4 gates of an nfet of 544 um at L 4 um and a pfet of 1000
um at L 1 um hold the three rf rows at the study's pad levels at 0.9, 1.0 and
1.1 times Ls. That switch leaks 9.35 nA at sf and 125 C, 19.17 nA with the
diodes, at 12 700 um^2 of gate, 18 times the study's. padesd keeps the study's
switch, because the mux alone adds about 69 nA with INB at the other rail, so
neither switch can hold the row until tgmux2's off channels leak less
(`plan:tgmux2:pad_leakage`). The long switch would also leave only 0.83 nA of
leakage margin and 0.022x of gain margin (`plan:padesd:switch_leakage`).

### Human-body-model zaps

The `hbm` bench zaps the extracted padesd and tgmux2 with the chip unpowered.
The source is 100 pF charged to 2 kV, discharged through 1.5 kohm and 2.5 uH.
Into a short it peaks at 1.281 A after a 10 to 90 % rise of 3.82 ns and
decays with 148.3 ns (`tests/test_hbm.py`). The test holds the peak to
1.33 A and the decay to 150 ns, each within 10 %, and the rise to the 2 to
10 ns that the human-body-model standard (ANSI/ESDA/JEDEC JS-001) allows. The zapped
rail goes to the source's return through 1 mohm. The other rail floats on
10 pF and 10 Mohm, which stand for the rest of the chip. VT, TEN, INB and SEL
float on 100 Mohm to VSS, TT sits on PAD and OUT carries 0.5 pF. The diodes
keep the kit's own series resistance (rs_int). The extraction holds no wire
resistance, so no bus drop is in these figures.

| corner | PAD to VSS, positive, V | PAD to VSS, negative, V | PAD to VDD, positive, V | PAD to VDD, negative, V | peak_v, V |
|---|---|---|---|---|---|
| tt | 6.25 | 0.97 | 1.06 | 6.16 | 6.25 |
| ss_cold | 6.09 | 1.01 | 1.17 | 5.93 | 6.09 |
| ss_hot | 6.83 | 0.87 | 0.87 | 6.83 | 6.83 |
| ff_cold | 5.86 | 1.01 | 1.17 | 5.69 | 5.86 |
| ff_hot | 6.64 | 0.87 | 0.87 | 6.63 | 6.64 |
| sf_cold | 5.86 | 1.01 | 1.17 | 5.70 | 5.86 |
| sf_hot | 6.63 | 0.87 | 0.87 | 6.62 | 6.63 |
| fs_cold | 6.09 | 1.01 | 1.17 | 5.93 | 6.09 |
| fs_hot | 6.85 | 0.87 | 0.87 | 6.84 | 6.85 |

The hbm_peak row (at most 9 V, a stretch row) holds at every corner, with
6.85 V at fs_hot the worst. Every zap takes the path that the ESD sizing rule
counts on. On the positive zap to VSS the up-diode and the clamp carry the
whole zap, and the down-diode carries only the 1.6 to 3.1 mA that charge
its junction, so it never breaks down. The table gives the device currents at tt
and at fs_hot, the worst corner. Each is the peak of largest magnitude, and
a diode's current is positive from anode to cathode.

| corner | path | zap, A | clamp, A | up-diode, A | down-diode, A | OUT, V |
|---|---|---|---|---|---|---|
| tt | PAD to VSS, positive | 1.277 | 1.267 | 1.266 | -0.0020 | 6.19 |
| tt | PAD to VSS, negative | -1.281 | 0.000 | -0.0013 | 1.234 | -0.68 |
| tt | PAD to VDD, positive | 1.281 | 0.000 | 1.272 | -0.0019 | 0.79 |
| tt | PAD to VDD, negative | -1.277 | 1.266 | -0.0014 | 1.226 | -5.96 |
| fs_hot | PAD to VSS, positive | 1.277 | 1.246 | 1.269 | -0.0024 | 6.80 |
| fs_hot | PAD to VSS, negative | -1.281 | 0.000 | -0.0012 | 1.226 | -0.49 |
| fs_hot | PAD to VDD, positive | 1.281 | 0.000 | 1.276 | -0.0023 | 0.63 |
| fs_hot | PAD to VDD, negative | -1.277 | 1.246 | -0.0012 | 1.218 | -6.59 |

The forward diode carries 95.5 to 99.6 % of the zap's peak current. The
devices that carry the rest were not resolved. On the two clamp paths the
peak at OUT, behind the unpowered mux, stays within 0.3 V of the pad's. The
mux input is the pad itself with the termination spiral, so it sees the
peaks of the first table.

At fs_hot the bench reads 0.47 V above the ESD sizing rule's 6.38 V, which
takes its elements at tt and counts 0.67 V of bus drop. With that bus drop
added by hand, the worst path would reach about 7.5 V, still under 9 V and under the
down-diode's breakdown of 9.63 V at fs (`plan:esd:budgets`,
`plan:esd:clamp_method`).

### Power-up

An RC-triggered clamp conducts while VDD rises faster than its trigger node
follows. The `powerup` bench measures how much current the clamp draws while
VDD comes up, and the row `settle_ratio` of `signoff/coilpad.toml` holds that
the clamp lets go once the supply is up. Each VDD ramp runs from an unpowered
start. In the pad-first case, the pad is driven to 3.3 V through 50 ohm while
the supply is off, and the supply ramps in 100 ns 10 us later. The supply
only sources current, as a regulator's pass device does. While it is off, the
rail holds 1 nF of decoupling and a 100 kohm divider to VSS, and the pad
charges it through the up-diode. The post reads each finger's channel current
from the run's raw files and adds them up.

The on-time is the time that the clamp's current stays above 1 mA.

| corner | 100 ns: peak, mA | 100 ns: on, us | 1 us: peak, mA | 1 us: on, us | 10 us: peak, uA | 1 ms: peak, nA | pad first: peak, mA | pad first: on, us | off current, nA | settle_ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 651 | 1.16 | 642 | 1.30 | 0.13 | 2.15 | 42.8 | 2.00 | 1.27 | 1.000000 |
| ss_cold | 689 | 1.37 | 688 | 1.45 | 0.00413 | 0.0167 | 49.4 | 2.63 | 0.000874 | 1.000000 |
| ss_hot | 525 | 1.59 | 522 | 1.78 | 2.38 | 119 | 41.9 | 2.77 | 119 | 1.000000 |
| ff_cold | 755 | 0.86 | 727 | 0.97 | 0.00554 | 0.0768 | 43.4 | 1.64 | 0.00867 | 1.000000 |
| ff_hot | 572 | 1.04 | 543 | 1.27 | 2.47 | 495 | 37.4 | 1.77 | 495 | 0.999999 |
| sf_cold | 760 | 1.28 | 757 | 1.36 | 0.0445 | 0.198 | 47.5 | 3.49 | 0.0362 | 1.000000 |
| sf_hot | 579 | 1.55 | 571 | 1.73 | 6.09 | 1116 | 44.5 | 2.51 | 1116 | 1.000000 |
| fs_cold | 683 | 0.91 | 670 | 1.04 | 0.000414 | 0.00621 | 34.3 | 1.71 | 0.000207 | 1.000000 |
| fs_hot | 517 | 1.07 | 500 | 1.30 | 0.868 | 52.2 | 29.1 | 1.93 | 52.2 | 1.000001 |

Of the bench's four ramps, 10 us is the shortest that keeps it there
at every corner. Its largest peak is 6.09 uA, at sf_hot. A ramp of 1 us or
faster turns the clamp fully on, and it then draws 0.50 to 0.76 A for 0.86
to 1.78 us. The bench does not run a ramp between 1 us and 10 us, so the limit
lies somewhere in that range. In the 1 ms ramp the clamp never leaves its
off current, so at the hot corners the ramp's peak is the settled current.

Note that a pad driven before VDD turns the clamp on as well. The pad raises
the rail through the up-diode faster than the trigger follows, and the clamp
conducts until the trigger catches up. It draws 29 to 49 mA for 1.64 to
3.49 us.

settle_ratio is 1.000 at every corner. Twenty microseconds after each ramp, the
clamp's current equals its DC off current within one part in a million.

### Crossings

The named corners tie res and cap to the process corner. Once, outside CI,
the `hbm` and `powerup` benches also ran at four crossings, from a temporary
configuration that includes `signoff/coilpad.toml` and adds the corners:
ss at -40 C with res and cap low, ff at 125 C with res and cap high, fs at
-40 C with res and cap high, and sf at 125 C with res and cap low
(`signoff sim`, the `hbm` bench on commit e4021e7, whose deck is the same on
aaba344, and the `powerup` bench on commit aaba344). The supply is 3.3 V at
every corner of the specification, so there is no low-supply crossing. peak_v read 6.09,
6.64, 6.09 and 6.63 V, inside the named corners' 5.86 to 6.85 V.
settle_ratio read 1.000 at each. The 10 us ramp's peak reached 9.85 uA at
ff with res and cap high, above the named corners' 6.09 uA and still three
decades under 10 mA. Nothing broke, and no crossing became a corner of the
configuration.

### Layout checks

Two checks of the project read each cell's GDS against a list beside them
(`layout/checks/`). `make check-rings` and `make check-vias` run them, and
`make test` runs both after the ESD sizing rule.

The guard-ring check takes the tap, implants and n-well of the whole
hierarchy and requires, for each device that `CELL.rings` lists, a ring of
its tap type with a hole that holds all of the device's diffusion: p+ tap
outside n-well around an n-type device, n+ tap inside n-well around a p-type
one. A ring that closes only at a corner point counts as open.

| cell | device | rings, inner first | result |
|---|---|---|---|
| padesd | XDDN | p+, 2.02 x 101.02 um | pass |
| padesd | XDUP | n+, 2.02 x 101.02 um; p+, 3.40 x 102.40 um | pass |
| padesd | XMC1 to XMC4 | p+, 9.53 x 51.91 um each | pass |
| padesd | XMIP | n+, 4.79 x 26.96 um | pass |
| padesd | XMIN | p+, 3.21 x 11.91 um | pass |
| tgmux2 | XMPA, XMPB | n+, 21.38 x 11.96 um each | pass |
| tgmux2 | XMPI | n+, 9.53 x 6.96 um | pass |
| tgmux2 | XMNA, XMNB | p+, 9.53 x 11.91 um each | pass |
| tgmux2 | XMNI | p+, 4.79 x 6.91 um | pass |

The via check follows connectivity from the diffusion up to met3, names each
net by its port label, and counts the cuts of each layer on the net. For the
clamp it counts the cuts within the rows of XMC1 to XMC4, with licon, mcon
and via1 over their diffusion, and holds 1.33 A over each stated count to
2 mA a cut. That budget is a design value of the project: the kit's only via
currents, in its standard cells' technology LEF, are DC electromigration
limits, and no document on this machine gives a failure current for a
pulse of about 150 ns (`plan:vias:budget`).

| stack | licon | mcon | via1 | via2 | largest current a cut |
|---|---|---|---|---|---|
| clamp drain, VDD | 2940 | 2780 | 1280 | 960 | 1.385 mA, via2 |
| clamp source, VSS | 3528 | 3336 | 1536 | 960 | 1.385 mA, via2 |

Each count is drawn exactly as stated. In `tgmux2` the list states every
cut of each labelled net and of the whole cell, and the drawing matches it,
so one cut fewer in any array fails. `tests/test_vias.py` takes one via1 cut
of the VSS rail, one mcon of MNA and one via2 of the OUT spine out of the
built `tgmux2`, and `tests/test_guard_ring.py` cuts each side of XMPA's ring
in turn: the check fails each time.

## What is not built yet

Every item below is a row of `signoff/pending`, which CI prints:

- the rf rows on the extracted padesd (`plan:topology:padesd`, `plan:bench:rf`);
- the sources of the ESD rule's budgets and of the via check's budget
  (`plan:esd:budgets`, `plan:vias:budget`);
- a mux whose off channels leak little enough for pad_leakage
  (`plan:tgmux2:pad_leakage`).
