# probes

Short simulations that answer one question each. They are not benches of the
sign-off and feed no figure of it.

## clamp_trigger.sp: which element carries a positive HBM zap from PAD to VSS

Question (a review of the architecture plan, sections 1 and 5): with the chip
unpowered, does a 2 kV zap from PAD to VSS go through the up-diode and the
rail clamp, or does the down-diode break down and carry it? Does gating the
clamp through a resistor fix it?

Run, from the repository root (about 5 s, one thread; the log is
build/probes/clamp_trigger.log, and make prints the peaks):

    make probes

The deck holds four copies of the pad network, each with its own HBM source.
They share only VSS (node 0).

| copy | clamp gate |
|---|---|
| v1 | on VSS (grounded gate, the clamp that the first description named) |
| v2a | to VSS through 10 kohm |
| v2b | to VSS through 10 kohm, plus 2 pF from drain to gate |
| v3 | RC-triggered: 100 kohm and 10 pF (1 us) from VDD, one inverter (pfet 100 um, nfet 20 um, L = 0.5 um) driving the gate |

Common to all: kit models, `tt`, 27 C. Down-diode `diode_pw2nd_05v5` (anode
VSS, cathode PAD) and up-diode `diode_pd2nw_05v5` (anode PAD, cathode VDD),
each area 400 um^2 and perimeter 416 um (4 stripes of 50 um x 2 um). Clamp
`nfet_g5v0d10v5`, 2 x 1000 um (20 fingers of 50 um each), L = 0.5 um, drain
VDD, source and body VSS. VDD unpowered: 10 pF and 10 Mohm to VSS. HBM:
100 pF, 2 kV, 1.5 kohm and 5 uH in series (a 10-90 % rise of about 7 ns into
a short), switched in at 1 ns. 300 ns transient.

Modelling choices that change the numbers:
- The diodes have no series resistance. The kit's own is rs_int/area, about
  2e-12 ohm here, and that node stops the transient; the deck passes
  rs_int = 0. A run with 1.11 ohm in series with each diode (the resistor
  of the kit's `_esd` diode subcircuits; an edit of this deck, not kept) gave
  pad peaks of 13.11 V (v1), 12.63 V (v2a), 12.03 V (v2b) and 7.48 V (v3).
- The clamp is 2000 um because with 1000 um the v3 transient stopped at
  4.1 ns (VDD 5.95 V), as the clamp's internal body node, fed by the model's
  impact-ionisation current, rose to 0.85 V.
- No bus resistance, no RT, MT or mux on the pad, no ad/pd on the clamp.

### What the models hold (read from the kit's model files)

| device | breakdown parameters | what ngspice does with them |
|---|---|---|
| `diode_pw2nd_05v5` | bv = 11.7/sw_func_nsd_pw_cj (11.7 V at tt), ibv = 1.06 mA | breaks down: 11.50 V at 1 mA, 11.73 V at 1 A (printed by the deck) |
| `diode_pd2nw_05v5` | bv = 12.69/sw_func_psd_nw_cj (12.64 V at tt), ibv = 1.06 mA | breaks down: 12.43 V at 1 mA, 12.67 V at 1 A |
| `nfet_g5v0d10v5` (all 23 bins) | diomod = 1, bvs = 12.636, xjbvs = 1, ijthsrev = ijthsfwd = 0.1; bvd and xjbvd not given | no breakdown: BSIM4 with diomod = 1 uses the breakdown-free junction equation, so bvs is not used. Grounded gate, W = 1000 um: 0.25 uA at 12 V, 3.5 uA at 20 V |
| `pfet_g5v0d10v5` (all 49 bins) | diomod = 1 | no breakdown |

No device of the kit models snapback. The diodes' bv follows the corner's
junction capacitance. Computed from the card's bv expression and the corner
parameter files (not simulated), the down-diode's bv is 9.63 V at fs, 10.19 V at ss,
13.98 V at ff and 15.19 V at sf. The up-diode's is 11.59 V at sf and
11.90 V at ss.

### Results (the run above, printed lines rounded)

| copy | pad peak | VDD peak | down-diode, reverse | up-diode | clamp (channel / impact ionisation) | carries the zap |
|---|---|---|---|---|---|---|
| v1 | 11.74 V | 11.58 V | 1.24 A peak; 0.18 A at 300 ns | 0.27 A (charges VDD's 10 pF, then stops) | 6 nA / 0 | the down-diode, in breakdown, all of it (about 14.6 W peak) |
| v2a | 11.73 V | 11.12 V | 0.90 A peak at 64 ns; above 0.1 A from 35 ns | 1.24 A | 0.25 A / 1.07 A | the clamp for the first 30 ns, then the down-diode |
| v2b | 11.69 V | 11.06 V | 0.34 A peak at 205 ns; above 0.1 A from 177 ns | 1.24 A | 0.70 A / 0.71 A | the clamp up to about 150 ns, then the down-diode |
| v3 | 6.11 V | 5.07 V | 8.5 mA (junction charging at 1.1 ns only) | 1.24 A | 1.24 A / 0.008 A | the up-diode and the clamp, all of it |

The zap current peaks at 1.24 A at 14 ns (1.33 A without the inductance). In
v2a and v2b the gate decays with Rg and the gate capacitance (peaks 1.68 V and
3.36 V), VDD rises, and most of the clamp's current is the model's impact
ionisation, not the channel. In silicon that current would turn on the
parasitic npn (snapback), which no kit model has.

Not run: other corners and temperatures, negative zaps, zaps to VDD,
a zap with VDD powered, false triggering of the RC clamp at power-up,
its leakage at 3.3 V.

## termination_switch.py: which switch MT meets the pad_leakage row and keeps the rf rows

Question: with the termination off, MT's off current flows between VT and
PAD, and the pad_leakage row allows 20 nA at 125 C. The topology study's
switch leaks 225 nA at sf (Topology study, section "The switch's off
current"), and the pad cell's ESD diodes take 9.81 nA of the 20 nA. Which
sizes and lengths of MT hold the bandwidth, bandwidth gain and S11 rows on
the study's kept spiral, and does any of them leak less than the diodes
leave?

Run, from the repository root, with PDK_ROOT set and the extracted mux in
build/extracted/tgmux2.spice (make extract). It runs 4 ngspice processes of
one thread for about 30 minutes and prints its progress and its tables:

    .venv/bin/python probes/termination_switch.py

The decks, their logs and three tables go to build/probes/termination_switch/:
off_currents.csv, rf_rows.csv (the kept RT of each option) and candidates.csv
(every RT and Ls scale that was run). `make probes` and CI do not run it.

The rf decks are the study's own, written by gibbon_coil/topology.py as the
Topology study, section "What each deck holds", describes them, with these
differences:

| part | here |
|---|---|
| spiral | the study's kept candidate only: d_out 214 um, 4 turns, w 12 um, s 1.6 um |
| RT | 15 to 35 ohm in steps of 2.5 ohm, nominal poly |
| MT | the option's gates (table below) |
| gates of MT | each option runs twice: the gates on the rails, as in the study, and each gate through 10 kohm to its rail |

Each option keeps its RT by the study's rule. Among the RT values that hold
every row, the largest worst gain wins, and the near-best run again at 0.9
and 1.1 times Ls + Llead, down the ranking, until one holds at all three
scales. Where no RT holds, the least S11 shortfall wins, then the least
bandwidth shortfall, then the largest gain.

The off-current deck is the study's. The option's gates are off (n gate at
VSS, p gate at VDD) with 3.3 V across them each way, and the larger current
counts. It runs at 125 C at each process corner: tt, ss, ff, sf and fs. A
third deck holds the pad cell's diodes, diode_pw2nd_05v5 and
diode_pd2nw_05v5, each of area 100 um^2 and perimeter 202 um, with PAD at
0 V and at VDD. The pad current in the results is the switch's off current
plus the diodes' larger current at the same corner, the worst over the
corners. The budget for MT is therefore 20 - 9.81 = 10.19 nA at every corner.

The options, each a number of transmission gates in parallel, with W/L in um
per gate:

| option | gates | n | p | what it tries |
|---|---|---|---|---|
| a | 4 | 100/0.5, 10 fingers | 250/0.5, 25 fingers | the study's switch |
| b | 2 | 100/0.5, 10 fingers | 250/0.5, 25 fingers | half the width |
| c | 4 | 136/0.7, 10 fingers | 340/0.7, 25 fingers | L 0.7 um, widths 1.36x for the same Ron |
| d | 4 | 200/1, 10 fingers | 500/1, 25 fingers | L 1 um, widths 2x |
| e | 4 | 200/1, 10 fingers | 250/0.5, 25 fingers | only the n at L 1 um, since it leaks most |
| f | 4 | 94/2, 10 fingers | 119/0.5, 12 fingers | the smallest option found that fits the budget |
| g | 4 | 275/3, 20 fingers | 406/0.7, 30 fingers | the budget at 4400 um^2 of gate |
| h | 4 | 544/4, 40 fingers | 1000/1, 75 fingers | the budget at 12700 um^2 of gate |
| i | 4 | 544/4, 40 fingers | 500/1, 38 fingers | h with half the p |

Options f to i fill the budget with a long n. The n's off current at sf
falls faster with L than its conductance does, so a longer n at the width
that the budget leaves conducts more. The p leaks most at fs and little at
L 1 um, and it takes what the n leaves at that corner.

Modelling choices that change the numbers:
- The gates of MT. On the rails, the gate of a long switch (about 38 pF of
  oxide for h, from W, L and the cards' toxe, against 2.1 pF for a) bypasses
  its on-resistance at rf. The response then droops to a shelf near -3 dB,
  and the bandwidth jumps from one RT to the next (h on the rails: 0.64 GHz
  at RT 15 ohm, 2.68 GHz at 17.5 ohm). Through 10 kohm each gate follows its
  channel at rf, as it would behind a weak driver. The cell's driver lies
  between the two, so an option is taken to hold only where it holds both
  ways. A run of h with 1 kohm a gate (an edit of the probe, not kept) gave
  a gain within 0.01x of the 10 kohm figures.
- The diodes pass rs_int = 0. With the kit's series node, about 1e-11 ohm
  at this size, the source at a diode's anode reads 0 A, because a few nA
  across it are lost in the rounding of the node voltage.
- The kit's diode currents do not change with the process corner: 9.81 nA
  with PAD at 0 V (the up-diode) and 3.76 nA with PAD at VDD (the
  down-diode), at every corner.

### Results (the run above, from commit a74a868 in a clean clone, 30 minutes)

Option a reproduces the study's figures, 1.449x and -11.08 dB at RT 25 ohm.

Off currents at 125 C, nA:

| option | gate area n and p, um^2 | tt | ss | ff | sf | fs | worst | pad current |
|---|---|---|---|---|---|---|---|---|
| a | 200 and 500 | 51.83 | 25.56 | 107.15 | 225.17 | 23.44 | 225.17 (sf) | 234.99 |
| b | 100 and 250 | 25.91 | 12.78 | 53.57 | 112.59 | 11.72 | 112.59 (sf) | 122.40 |
| c | 380.8 and 952 | 29.97 | 17.13 | 53.25 | 92.79 | 14.08 | 92.79 (sf) | 102.60 |
| d | 800 and 2000 | 19.42 | 12.78 | 30.01 | 49.08 | 8.92 | 49.08 (sf) | 58.89 |
| e | 800 and 500 | 21.69 | 13.66 | 36.06 | 49.53 | 20.25 | 49.53 (sf) | 59.35 |
| f | 752 and 238 | 4.97 | 3.12 | 8.53 | 8.54 | 7.63 | 8.54 (sf) | 18.35 |
| g | 3300 and 1136.8 | 5.60 | 3.95 | 8.73 | 9.54 | 8.16 | 9.54 (sf) | 19.35 |
| h | 8704 and 4000 | 6.05 | 5.15 | 7.69 | 9.35 | 6.15 | 9.35 (sf) | 19.17 |
| i | 8704 and 2000 | 5.87 | 5.07 | 7.27 | 9.32 | 5.34 | 9.32 (sf) | 19.13 |

The rf rows at the kept RT. The Ls margin holds where the kept RT holds
every row at 0.9 and 1.1 times Ls. It fails where no RT that holds at 1.0
holds at both scales, and it is not run where no RT holds at 1.0. The
termination is the pad's resistance at 1 MHz (spiral, RT and MT) over the
corners and levels.

| option | gates | kept RT, ohm | worst bandwidth, GHz | worst gain | worst S11, dB | rows | Ls margin | margins | termination at 1 MHz, ohm |
|---|---|---|---|---|---|---|---|---|---|
| a | rails | 25 | 2.16 (ss_hot, 1.65 V) | 1.449 (ss_hot) | -11.08 (ff_cold, 0 V, deselected) | every row | holds | +1.16 GHz, +0.149x, +1.08 dB | 28.9 (ff_cold, 0 V) to 56.4 (ss_hot, 1.65 V) |
| a | 10 kohm | 25 | 2.18 (ss_hot, 1.65 V) | 1.452 (ss_hot) | -11.07 (ff_cold, 0 V, deselected) | every row | holds | +1.18 GHz, +0.152x, +1.07 dB | 28.9 (ff_cold, 0 V) to 56.4 (ss_hot, 1.65 V) |
| b | rails | 17.5 | 1.87 (ss_hot, 1.65 V) | 1.299 (ss_hot) | -10.38 (ff_cold, 0 V, deselected) | fails bandwidth_gain | not run | +0.87 GHz, -0.001x, +0.38 dB | 27.2 (ff_cold, 0 V) to 61.8 (ss_hot, 1.65 V) |
| b | 10 kohm | 17.5 | 1.92 (ss_hot, 1.65 V) | 1.316 (ss_hot) | -10.36 (ff_cold, 0 V, deselected) | every row | fails | +0.92 GHz, +0.016x, +0.36 dB | 27.2 (ff_cold, 0 V) to 61.8 (ss_hot, 1.65 V) |
| c | rails | 22.5 | 2.00 (ss_hot, 1.65 V) | 1.419 (ss_hot) | -10.12 (ff_cold, 0 V, deselected) | every row | fails | +1.00 GHz, +0.119x, +0.12 dB | 26.6 (ff_cold, 0 V) to 57.6 (ss_hot, 1.65 V) |
| c | 10 kohm | 22.5 | 2.07 (ss_hot, 1.65 V) | 1.414 (ss_hot) | -10.11 (ff_cold, 0 V, deselected) | every row | fails | +1.07 GHz, +0.114x, +0.11 dB | 26.6 (ff_cold, 0 V) to 57.6 (ss_hot, 1.65 V) |
| d | rails | 25 | 1.65 (ss_hot, 1.65 V) | 1.307 (ss_hot) | -10.75 (ff_cold, 0 V, deselected) | every row | fails | +0.65 GHz, +0.007x, +0.75 dB | 28.1 (ff_cold, 0 V) to 63.1 (ss_hot, 1.65 V) |
| d | 10 kohm | 25 | 1.76 (ss_hot, 1.65 V) | 1.281 (ss_hot) | -10.74 (ff_cold, 0 V, deselected) | fails bandwidth_gain | not run | +0.76 GHz, -0.019x, +0.74 dB | 28.1 (ff_cold, 0 V) to 63.1 (ss_hot, 1.65 V) |
| e | rails | 25 | 1.92 (ss_hot, 1.65 V) | 1.356 (ss_hot) | -10.75 (ff_cold, 0 V, deselected) | every row | fails | +0.92 GHz, +0.056x, +0.75 dB | 28.1 (ff_cold, 0 V) to 59.9 (ss_hot, 1.65 V) |
| e | 10 kohm | 25 | 1.98 (ss_hot, 1.65 V) | 1.359 (ss_hot) | -10.74 (ff_cold, 0 V, deselected) | every row | fails | +0.98 GHz, +0.059x, +0.74 dB | 28.1 (ff_cold, 0 V) to 59.9 (ss_hot, 1.65 V) |
| f | rails | 20 | 1.16 (ss_hot, 1.65 V) | 0.955 (ss_cold) | -10.03 (ss_cold, 1.65 V, selected) | fails bandwidth_gain | not run | +0.16 GHz, -0.345x, +0.03 dB | 32.1 (ff_cold, 3.3 V) to 89.1 (ss_hot, 1.65 V) |
| f | 10 kohm | 15 | 1.33 (ss_hot, 1.65 V) | 1.029 (ss_hot) | -10.67 (ss_cold, 1.65 V, selected) | fails bandwidth_gain | not run | +0.33 GHz, -0.271x, +0.67 dB | 28.0 (ff_cold, 3.3 V) to 82.8 (ss_hot, 1.65 V) |
| g | rails | 27.5 | 1.18 (ss_cold, 1.65 V) | 1.135 (ss_cold) | -12.29 (fs_cold, 3.3 V, deselected) | fails bandwidth_gain | not run | +0.18 GHz, -0.165x, +2.29 dB | 31.4 (fs_cold, 3.3 V) to 72.8 (ss_cold, 1.65 V) |
| g | 10 kohm | 22.5 | 1.50 (ss_hot, 1.65 V) | 1.206 (ss_hot) | -10.47 (fs_cold, 3.3 V, deselected) | fails bandwidth_gain | not run | +0.50 GHz, -0.094x, +0.47 dB | 27.3 (fs_cold, 3.3 V) to 67.3 (ss_cold, 1.65 V) |
| h | rails | 27.5 | 1.83 (ss_hot, 1.65 V) | 1.844 (ss_hot) | -11.25 (fs_cold, 3.3 V, deselected) | every row | holds | +0.83 GHz, +0.544x, +1.25 dB | 29.1 (fs_cold, 3.3 V) to 66.0 (ss_cold, 1.65 V) |
| h | 10 kohm | 27.5 | 1.72 (ss_hot, 1.65 V) | 1.473 (ss_hot) | -11.24 (fs_cold, 3.3 V, deselected) | every row | holds | +0.72 GHz, +0.173x, +1.24 dB | 29.1 (fs_cold, 3.3 V) to 66.0 (ss_cold, 1.65 V) |
| i | rails | 27.5 | 1.18 (ss_hot, 1.65 V) | 1.439 (ss_hot) | -12.15 (ff_cold, 0 V, deselected) | every row | fails | +0.18 GHz, +0.139x, +2.15 dB | 31.4 (ff_cold, 0 V) to 73.3 (ss_hot, 1.65 V) |
| i | 10 kohm | 22.5 | 1.30 (ss_hot, 1.65 V) | 1.292 (ss_hot) | -10.39 (ff_cold, 0 V, deselected) | fails bandwidth_gain | not run | +0.30 GHz, -0.008x, +0.39 dB | 27.3 (ff_cold, 0 V) to 67.0 (ss_hot, 1.65 V) |

Options a and h are the only ones that hold every row both ways and at
0.9 and 1.1 times Ls. Of the two, h leaks less: 9.35 nA at sf, so the pad
current is 19.17 nA with the diodes, 0.83 nA under the pad_leakage limit.
It is the only option under 10 nA that holds the rows both ways, because i
holds them only on the rails and at the nominal Ls. Its cost is 12704 um^2
of gate, 18 times the study's switch, and RT moves to 27.5 ohm. Through
10 kohm its least margin is the gain at 0.9 times Ls, 1.322x against 1.3x.

Of options a to e, only a holds the rows at all three scales of Ls, and it
leaks 225 nA. Options c, d and e hold the rows at the nominal Ls only (d
only on the rails) and leak 49 to 93 nA. Option b misses the gain by 0.001x
on the rails. The options that fit the budget at less gate area miss the
gain: f by 0.27x to 0.35x, g by 0.09x to 0.17x, and i, which halves the p of
h, by 0.008x through 10 kohm.

Not run: the drawn pad cell with its extracted switch, and the wiring,
wells and cell area of a switch of 12700 um^2. The cell's gate driver (the
gates are on the rails or behind 10 kohm). The mux's and the clamp's share
of the pad current. Other spirals with these options (with 2 gates the
study kept a spiral of 5 turns, Topology study, section "Mux width and
switch size"). RT outside 15 to 35 ohm. Lengths
between those listed, and an n longer than 4 um. Off currents at other
temperatures than 125 C. Mismatch.

## well_leakage.sp: how much junction leakage the gate pump's rails carry

Question (the `pump` bench's load): at 125 C, how much current do the wells of
the level shifters that will hold the switches draw from VNEG and VPOS?

Run, from the repository root (about 5 s, one thread; the log is
build/probes/well_leakage.log, and make prints the two currents):

    make probes

Three drivers (MT and both mux channels), each in a well of 20 um x 20 um:
1200 um^2 and 240 um of perimeter on each rail. The isolated p-wells sit at
VNEG (-0.66 V) over deep n-well at VDD, the kit's `diode_pw2dn`; the n-wells
sit at VPOS (3.96 V) over the substrate, taken as the kit's `diode_ps2dn`
(the kit has no separate n-well to substrate card in its combined set). Kit
models `tt`, 125 C; the diode cards do not change with the process corner.

Result: 0.93 nA on VNEG and 13.1 nA on VPOS. The `pump` bench holds 20 nA on
each rail at every corner.
