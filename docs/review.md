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
| DR9 HBM row measures junction breakdown | the `hbm` bench, printed with its reason; see also the second review, case 1 below | not built yet (padesd; plan:padesd:clamp_trigger) |
| DR10 slow and cold as a corner | the `mux_ron` row at all nine corners of the specification, ss_cold among them, on the extracted mux | RON_RUN |
| DR11 self-resonance budget | the sizing reports the self-resonance against 1.5x the worst bandwidth | not built yet (plan:size) |

## Second review of the plan

Cases found by reading the plan and the specification, each run as the
shortest simulation that shows it.

CASE1_TEXT
