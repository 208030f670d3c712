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
