# gibbon-coil: review table

Each finding of "gibbon-coil: design review of the plan" (DR1 to DR11), the test
or run that covers it in this project, and its state. "Not built yet" names the
issue part that will build it; every such part is also a row of
`signoff/pending`.

| finding | what covers it | state |
|---|---|---|
| DR1 bandwidth gain at the ends of the pad's input range | the `rf` bench, worst over at least five pad DC levels; the sizing over levels and corners | not built yet (the rf bench and the sizing; pending rows coilpad:spec:bandwidth_gain, plan:size) |
| DR2 bandwidth gain over corners | the sizing at every corner with the spiral's R per corner and temperature; the `rf` bench at nine corners | not built yet (plan:size, coilpad:spec:bandwidth_gain) |
| DR3 met5 sheet resistance range | the stack constants with the kit's temperature coefficient, and a test of the range | not built yet (the `stack` module comes with the pi model, plan:pimodel) |
| DR4 the sizing reads only padesd and tgmux2 extractions; rebuilt settles | `make size` from `build/extracted/`, `[[rebuilt]]` on design/spiral.toml | not built yet (plan:size); tgmux2's extraction exists (`make extract`) |
| DR5 S11 with the whole pad admittance; MT a transmission gate | the `rf` bench's S11; padesd's schematic | not built yet (padesd, issue "Second central cell"; coilpad:spec:s11) |
| DR6 turn-count fault and LVS's bend allowance | two planted faults (one turn more, one less); a geometry test of l per quarter turn | not built yet (plan:fault:spiral_turn_more, plan:fault:spiral_turn_less) |
| DR7 halved diode width in the schematic | planted fault caught by the ESD sizing rule | not built yet (plan:fault:diode_half_schematic) |
| DR8 one cut via of a clamp array | planted fault caught by the via check | not built yet (plan:fault:clamp_via_one) |
| DR9 HBM row measures junction breakdown | the `hbm` bench, printed with its reason; the probe clamp_trigger (second review, case 1 below) | not built yet (padesd; plan:padesd:clamp_trigger). The probe, at tt only, bears out the held pad (11.74 V, the down-diode in breakdown), but not the plan's reason: the nfet model has no junction breakdown at all (plan:architecture:breakdown) |
| DR10 slow and cold as a corner | the row `mux_ron_corners` of signoff/coilpad.toml: the locked `mux_ron` figure and limit at all nine corners (the locked row's 20 mismatch samples run at tt only), ss_cold among them, on the extracted mux | covered: `signoff run signoff/coilpad.toml` on commit df63e5b34ad8, 2026-12-25 10:36 UTC: ss_cold 64.3 ohm (channel A at 1.985 V), below ss_hot 68.8 ohm (channel B at 2.115 V), the worst of the nine; limit 120 ohm |
| DR11 self-resonance budget | the sizing reports the self-resonance against 1.5x the worst bandwidth | not built yet (plan:size) |

## Second review of the plan

Cases found by reading the plan and the specification, each run as the
shortest simulation that shows it.

**Case 1. The rail clamp triggers only after the devices that it protects have
broken down.** It holds. Chip unpowered, a positive 2 kV zap from PAD to VSS:
a grounded-gate clamp never conducts, because the kit's nfet_g5v0d10v5 model
has no junction breakdown and no snapback, and the down-diode carries the whole
zap in reverse breakdown (1.24 A, pad 11.74 V, about 14.6 W). The suggested fix,
the gate to VSS through a resistor, holds the clamp on only for the first 30 ns
(10 kohm) or 150 ns (with 2 pF from drain to gate) before the down-diode takes
over again; an RC-triggered clamp (1 us, an inverter, 2000 um at L = 0.5 um)
carries all of it, with the pad at 6.11 V. Shown by the probe
`probes/clamp_trigger.sp` (`make probes`; tt, 27 C, one run, its README lists
what it leaves out). padesd is not built yet; its rule (a triggered clamp, and
an ESD sizing rule that holds the up-diode drop, the drop of 1.33 A across the
diode and bus resistance and the clamp's voltage under 9 V and below every
breakdown on the pad at the worst corner, without the down-diode in reverse)
stands in the pending row plan:padesd:clamp_trigger. The down-diode's breakdown
falls to about 9.6 V at fs (the diode card's bv expression with the kit's fs parameters, not
simulated), so that rule has little room at that corner.
