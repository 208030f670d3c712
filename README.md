# gibbon-coil

A Python sizing tool that puts an on-chip met5 spiral in front of an
ESD-protected analog input pad on SKY130, and the block that proves it: a bond
pad with two 5 V ESD diodes and an RC-triggered rail clamp, a switched 50 ohm termination,
the spiral, and a 2:1 transmission-gate mux (`tgmux2`) feeding 0.5 pF. The
specification is `signoff/coilpad.limits.toml` (locked; no limit is ever
revised). The plan is kept beside the project as "gibbon-coil: architecture".

What is built today: the inductance-model study (`gibbon-coil study`), which
computes the four series-inductance models of "Methodology to improve the
model of series inductance in CMOS integrated inductors" for its four
inductors, tries the ways of applying its adjustment factors, and fits the
factors of each model with SciPy, and holds each model to the project's own
Greenhouse sum to choose the one for Ls; its tables and findings are in
`doc/study.md`. The spiral's lumped pi model (`gibbon-coil pi`): Yue and
Wong's form with Ls from the study's chosen closed form without factors, held
to the Greenhouse sum, the leads' Llead beside it, and the kit's stack read
from its files, written as a SPICE subcircuit, a Touchstone file and a Q plot;
see `doc/pimodel.md`. The topology study (`gibbon-coil topology`), which
scores where the spiral and the termination sit on the extracted mux with the
pi model of each candidate, over the corners, pad levels and mux states, and
finds the pad's capacitance window and the termination window; see
`doc/topology.md`. The sizing (`gibbon-coil size`), which picks the
termination spiral's shape on the extracted `padesd` and `tgmux2` and writes
it to `design/spiral.toml`; see `doc/sizing.md`. Then the mux `tgmux2`, from its xschem schematic through
Magic's device generators, a KLayout placement and routing, DRC, LVS,
extraction, and its two benches (`ron`, `iso`) at the nine corners of the
specification (the configuration adds the row `mux_ron_corners`, the locked
Ron limit at all nine corners, since the locked row's mismatch samples run at
the typical corner only). Then the pad cell `padesd` (the bond pad, the two ESD
diodes, the RC-triggered rail clamp and the switched termination) through
the same flow, its ESD sizing rule (`gibbon-coil esd-check`), its four
benches (`leak`, `pad`, and under stress `hbm` and `powerup`), and the
project's two layout checks on both cells (guard rings and via counts); see
`doc/padesd.md`. The figures and floorplans of
both cells are in `doc/datasheet.md`, and each finding of the design review,
with the test or run that covers it, in `doc/design_review.rst`.
Everything not built or not met yet is listed, with its reason,
in `signoff/pending`; CI prints that list.

## Set-up: two commands

    make demo     # runs the inductance-model study on the paper's four inductors and the pi model of the
                  # default spiral, builds the netlists and layouts, sizes the spiral on the extracted
                  # cells, runs signoff, prints the specification table and the open items
    make test     # the whole flow from source, the tests (pytest in a venv), then signoff on what was just built

`make test` is what CI (`.ci/run`) runs. Both create the venv `.venv` that they
need (Python 3.11, and NumPy, SciPy, scikit-rf, Matplotlib, pytest and
docutils from PyPI, pinned in `pyproject.toml`).

## What the project needs on the machine

| tool | used for |
|---|---|
| xschem | netlists of the cells and the benches (`make netlist`) |
| Magic | the kit's device generators (`make devices`); extraction inside signoff |
| KLayout, with a Python that has the `klayout` module (`$PYTHON_EXE`) | placement and routing (`make layout`); the kit's DRC deck inside signoff |
| ngspice | every bench |
| netgen | LVS inside signoff |
| the SKY130 kit, sky130A under `$PDK_ROOT` | models, generators, rule decks |
| `signoff` | the project's sign-off |
| Python 3.11 | the package `gibbon_coil` (NumPy, SciPy, scikit-rf, Matplotlib) and its tests |

A missing tool stops `make` with one line that names it.

`signoff run signoff/coilpad.toml` is the project's sign-off; the project writes
no checks of its own in its place. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything failing
is on `signoff/pending` with its reason: the block is not signed off yet.

## The inductance-model study

    gibbon-coil study [--tables FILE] [--kit NAME] [--out DIR] [--doc FILE --commit TEXT]

The study reads the paper's Tables 1 to 5 from the package's data file
`gibbon_coil/data/paper_tables.toml` (or `--tables`), prints its tables and
writes them as CSV to `build/study/` (`table2.csv`, `fit.csv`, `factors.csv`,
`forms.csv`, `agreement.csv`). It also compares each closed form with the
Greenhouse sum, on the paper's four inductors and over a stated range of met5
shapes of 3 to 7 nH, with the kit's metal thicknesses, and chooses the closed
form that the pi model takes for Ls. It exits with status 1, and one line naming the fit and its best
error, when a fit does not converge, and with one line naming the file and row
when the data file is missing or garbled. `make tables REFERENCES=FOLDER`
rewrites the data file from the copy of the paper in FOLDER (the references
folder that is kept beside the project), and
`make study-doc` rewrites `doc/study.md`; both files are generated and say so.

| module | does |
|---|---|
| `geometry` | square spiral from d_out, n, w and s: d_in, d_avg, rho, the centre line and the underpass; refuses a shape that can't exist by name |
| `models` | L_MW, L_MC, L_J and L_A, eqs. (1) to (4) of the paper, in SI; the factors added to their quantities |
| `paper` | the paper's tables: extracted from its text, written to and read from the data file |
| `greenhouse` | Greenhouse's partial-inductance sum over the drawn centre line, the underpass and the leads: Grover's bar and the exact mutual of every pair of parallel bars |
| `study`, `study_report` | Table 2 recomputed, the forms of applying the factors, the L-BFGS-B fit, leave-one-out, the closed forms against the Greenhouse sum; the tables, CSV files and `doc/study.md` |
| `markdown` | the tables of both reports |

## The pi model

    gibbon-coil pi --dout UM --turns N --width UM --space UM [--corner NAME] [--model NAME]
                   [--factors none|fitted|paper] [--lead UM] [--out DIR]

It builds the lumped pi model (Ls and Llead, Rs(f), Cs, and Cox, Csi, Rsi at
each end) of a square met5 spiral with a met4 underpass at one corner of the
specification (default `tt`), prints its elements, the low-frequency L and Q,
the peak Q and the self-resonance, and writes `build/pi/spiral_pi.spice`
(subcircuit `spiral_pi` with ports A, B and SUB), `build/pi/spiral.s2p` and
`build/pi/q.png`. Ls is the study's chosen closed form without the paper's
adjustment factors, or the model that `--model` names (in any case);
`--factors fitted` or `paper` adds the study's fitted factors or the paper's
Table 5. The Greenhouse sum of the track and the underpass is printed beside
Ls, and the command stops where the two part by more than 5 %. `geometry`
places the two leads by one floorplan rule (the underpass toward TT, each lead
`--lead` um beyond the spiral's edge, 20 um by default until the top cell is
drawn), and the pi model carries what they add as Llead in series with Ls. The
kit's stack is read from the files under `$PDK_ROOT`, each value with its file
and keyword; the substrate's resistivity and the permittivities are stated in
`gibbon_coil/stack.py` with their sources and ranges. A shape that the
geometry refuses, a missing or garbled kit file, an unknown kit, corner, model
or factor form, and an Ls off the sum stop it with one line and status 1.
`make pi` runs it on the default spiral, the design point of about 5 nH at
w 6 um (d_out 160 um, 5 turns, w 6 um, s 1.6 um), and `make pi-doc` rewrites
`doc/pimodel.md`, which is generated and says so.

| module | does |
|---|---|
| `stack` | the kit's constants of met5 and met4, each with its source; the stated ones with their ranges |
| `pimodel`, `pi_report` | the elements, the two-port and its figures; the table, the subcircuit, the Touchstone file, the plot and `doc/pimodel.md` |

## The topology study

    gibbon-coil topology [--form full|short] [--extracted FILE] [--workers N] [--out DIR] [--doc FILE --commit TEXT]

It decides where the spiral and the 50 ohm termination sit before the pad cell
is drawn. For each arrangement (the termination spiral, from PAD through the
spiral, RT and MT to VT; a series spiral with the termination at the pad,
behind the spiral, or split between the pad and the mux output; and a bridged
T-coil as a reference) it writes one ngspice deck a corner and pad level,
holding the extracted `tgmux2` (`make extract`), a pad capacitance, the pi
model of each candidate spiral at that corner, and RT with its material's
corner spread and temperature coefficient from the kit, and scores bandwidth,
bandwidth gain and S11 as the specification's rows define them, over the nine
corners, five pad levels and both mux states. The full form (`make topology`,
about 35 minutes on 8 cores) also finds the pad's capacitance window, the
termination window, the resistor material and the mux and switch sizes, and
writes `doc/topology.md`; the short form (`make topology-short`, which CI
runs) scores the termination spiral on a coarse grid. A missing extraction,
tool or kit file, an ngspice run that fails and a garbled line of its output
stop it with one line and status 1. Where no candidate holds every row, it
still keeps the best by a stated rule, says which rows fail, and exits 0.

| module | does |
|---|---|
| `topology`, `topology_report` | the decks, their runs and figures, the passes of the study; the tables in `build/topology/` and `doc/topology.md` |

## The sizing

    gibbon-coil size [--extracted DIR] [--spec FILE] [--workers N] [--out DIR] [--doc FILE --commit TEXT]

It picks the termination spiral's shape for the arrangement that the topology
study chose, at the track width that the study fixed with RT: the turns in
quarters, the spacing and the outer diameter in steps of 0.1 um, inside the
met5 rules and d_out of at most 250 um. Each corner runs a network deck of the
extracted `padesd` and `tgmux2` with the spiral's place open and a deck with
its ends joined, and every shape of the pruned grid is joined to that network
with its own pi model at each corner. The best shapes then run in ngspice with
the spiral in the deck, at 0.9, 1.0 and 1.1 times Ls, and the pick is made on
those figures: the largest worst bandwidth gain with S11, the bandwidth and the
self-resonance held at every corner, at the five levels 0, 0.825, 1.65, 2.475
and 3.3 V, and in both mux states. It writes `build/size/spiral.toml` and
`build/size/spiral_pi.spice` (`make size`, about three minutes on 8 cores).
`design/spiral.toml` is the committed copy, and signoff's `[[rebuilt]]` holds
the two equal, so CI sizes the spiral again from the extractions that it has
just made. Where no shape holds every row, it still writes the best by a stated
rule with the unmet rows, and exits 0. A missing extraction or tool, an ngspice
run that fails or stops early and a garbled line of its output stop it with one
line and status 1. `make size-doc` also rewrites `doc/sizing.md` and its plot
`doc/sizing.png`.

| module | does |
|---|---|
| `size`, `size_report` | the decks, the network, the screen, the pick and `spiral.toml`; `doc/sizing.md` and its plot |

## The pad cell and the ESD sizing rule

    gibbon-coil esd-check NETLIST [--spec FILE] [--kit NAME]

It reads the xschem netlist of `padesd` and the kit's cards under `$PDK_ROOT`,
and holds the pad's voltage on the four paths of a 2 kV human-body-model zap
(PAD to VSS and to VDD, positive and negative, chip unpowered) under the
specification's 9 V and under the breakdown of the reverse-biased diode at its
worst corner, with the diodes' perimeter and the clamp's width held to stated
current budgets. It prints the margin of each path and each budget, and its
last line is `esd-check: PASS` or `esd-check: FAIL` with the shortfalls (exit
status 1). A missing or garbled netlist or kit file, a missing device or an
unknown kit stop it with one line and status 2. `make esd-check` runs it on the
built netlist, and `make test` runs it after pytest. `doc/padesd.md` describes
the cell, the rule, the benches and their results.

The `hbm` bench zaps the extracted `padesd` and `tgmux2` (2 kV through
1.5 kohm, positive and negative, PAD to VSS and PAD to VDD, chip unpowered)
and prints the pad's peak on each path and `peak_v`, the hbm_peak row's figure.
Its deck writes each zap's device currents to a raw file, and its post script
prints the clamp's and each diode's peak current from them. The `powerup` bench
ramps VDD from 0 to 3.3 V in 100 ns, 1 us, 10 us and 1 ms, and drives the pad
before VDD once. It prints the clamp's peak current and on-time in each case,
and `settle_ratio`, the clamp's current 20 us after the ramp over its DC off
current, which the project's row of that name holds at or under 2. The
datasheet states the shortest VDD rise time that keeps the clamp's peak
current under 10 mA at every corner.

## The gate pump

`gatepump` (ports VDD, VSS, VNEG, VPOS) makes the two rails that hold the
pad's off switches beyond the supplies: VNEG near -VDD/5 and VPOS near
6 VDD/5, each a ratio of kit resistors to VDD. Its schematic
`xschem/gatepump.sch` is written by `python3 xschem/gatepump.py` from the
device list in that script, and a test holds the committed schematic equal
to the script's output, so change the list and run the script again. The
cell has no layout yet: signoff judges its seven rows (`vneg_max`,
`vneg_min`, `vpos_min`, `vpos_max`, `rail_span`, `rail_ripple`,
`pump_stress`) on the schematic. The `pump` bench (`xschem/pump.sch`) runs
the cell from VDD's rise with the switches' load and one switching event,
and its post script `python3 -m gibbon_coil.pump` prints the rails, their
ripple, the stress inside the pump, the start-up, the event's dips and
recoveries, the clock, the supply current and the run time. Each corner
takes some 3 to 7 minutes of one core. `doc/gatepump.md` describes the
design and its figures.

## The layout checks

    $PYTHON_EXE layout/checks/guard_ring.py GDS LIST     (make check-rings)
    $PYTHON_EXE layout/checks/vias.py GDS LIST           (make check-vias)

Two checks that signoff does not make run on each cell's GDS, with a list
beside them that states what the design holds. `layout/checks/CELL.rings`
names each device that a closed ring of its tap type must enclose: p+ tap
outside n-well, or n+ tap inside n-well. `layout/checks/CELL.vias` states the
cut count of each layer of a via stack, by net: the rail clamp's drain and
source in `padesd`, with the 1.33 A that each stack carries within a budget
a cut, and every net of `tgmux2`, so that one cut fewer in any array fails.
Each prints a line per device or stack and layer, and its last line is
`guard_ring: PASS` or `guard_ring: FAIL`, `vias: PASS` or `vias: FAIL`, with
exit status 1 on a failure and 2 on an input that it cannot read. `make test`
runs both after the ESD sizing rule, and signoff's faults check plants a
removed clamp ring and one cut via in `padesd` to be caught by them.

| module | does |
|---|---|
| `esd` | the rule: the netlist and card readers, the diode equation, the clamp's card-based current, the paths and the budgets |
| `measure` | the post scripts of the `ron`, `iso` and `leak` benches |
| `waveform`, `hbm`, `powerup` | ngspice raw files and the pad's protection devices in a netlist; the post scripts of the `hbm` and `powerup` benches |
| `pump` | the post script of the `pump` bench |

## The flow

    make netlist   xschem -n -s -q -x (the kit's xschemrc)     build/netlist/*.spice, build/benches/*.spice
    make devices   magic -dnull, layout/devices.tcl           build/devices/ (one GDS a device, the kit's generators)
    make layout    klayout.db, layout/tgmux2.py, padesd.py     build/gds/tgmux2.gds, padesd.gds
    make digest    layout/digest.py                            tests/cases/layout/*.digest (only after a change meant to move a layout)
    make extract   signoff extract                             build/extracted/tgmux2.spice, padesd.spice
    make esd-check gibbon-coil esd-check                       the ESD sizing rule on build/netlist/padesd.spice
    make check-rings layout/checks/guard_ring.py               the guard rings of build/gds/*.gds against layout/checks/*.rings
    make check-vias layout/checks/vias.py                     the via cuts of each cell against layout/checks/CELL.vias
    make signoff   signoff run signoff/coilpad.toml            build/signoff/coilpad/ (report.json, spec/table.md)
    make datasheet gibbon_coil/datasheet.py                    doc/datasheet.md, from the last signoff run and layout/CELL.md
    make probes    ngspice on probes/*.sp                      build/probes/ (short simulations behind review cases)
    make study     gibbon-coil study                           build/study/*.csv
    make study-doc gibbon-coil study --doc                     doc/study.md
    make pi        gibbon-coil pi (the default spiral)        build/pi/spiral_pi.spice, spiral.s2p, q.png
    make pi-doc    gibbon-coil pi --doc                        doc/pimodel.md
    make tables    python -m gibbon_coil.paper                 gibbon_coil/data/paper_tables.toml (REFERENCES=FOLDER, the paper's folder)
    make topology  gibbon-coil topology --form full --doc      build/topology/*.csv, doc/topology.md
    make topology-short  gibbon-coil topology --form short     build/topology-short/ (run by make test)
    make size      gibbon-coil size                            build/size/spiral.toml, spiral_pi.spice (before make signoff)
    make size-doc  gibbon-coil size --doc                      doc/sizing.md, doc/sizing.png

## Folders

`xschem/` cells, symbols and benches; `layout/` Magic Tcl and KLayout Python
(`common.py` holds the drawing steps that every cell's script shares,
`CELL.md` the floorplan notes that the datasheet copies, and `checks/` the
project's layout checks with each cell's lists);
`gibbon_coil/` the Python package; `signoff/` the configuration, the locked
limits and `pending`; `tests/` with `cases/` (inputs the project writes),
`fixtures/` (files taken from elsewhere) and `faults/` (planted-bug patches);
`probes/` short simulations that answered review cases; `design/` the
committed sizes (`spiral.toml`, which the sizing writes); `doc/` the datasheet,
the study, the pi model, the topology study, the sizing and the review table. `build/` is never committed.
