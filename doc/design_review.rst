Design review
=============

This table follows every finding of "gibbon-coil: design review of the plan"
to the test or run that covers it in this project. A finding that nothing
covers yet says "not covered yet" and names its row on ``signoff/pending``,
where CI prints it. The review gives no severity for DR1 to DR11; theirs are
this project's reading of each failing case. The second review's case 1 is
the same case as DR12 and is folded into it.

``tests/test_design_review.py`` reads this table with docutils and holds
every row that is not covered yet to a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR1: the bandwidth gain collapses at the ends of the pad's input range
     - high
     - Bandwidth, gain and S11 are the worst over at least five pad DC levels
       from 0 to 3.3 V with VT at the level, in the ``rf`` bench and the sizing.
     - Not covered yet: ``plan:bench:rf``, ``coilpad:spec:bandwidth_gain``.
       ``make size-doc`` on commit 17ccc0a takes every figure over the levels
       0, 0.825, 1.65, 2.475 and 3.3 V with VT at the level, on the
       extracted ``padesd`` and ``tgmux2``: the chosen spiral's worst
       bandwidth falls at 1.65 V (ss_hot), its worst S11 at 0 V (ff_cold),
       and its worst gain is 1.471x. The five levels miss the mux's Ron
       peak near 2.1 V, where the gain falls below 1.3x at ss_hot
       (``coilpad:spec:bandwidth_gain``).
   * - DR2: the bandwidth gain collapses over corners
     - high
     - The sizing scores every corner with the spiral's own resistance at
       that corner and temperature, and keeps the best worst case.
     - Not covered yet: ``coilpad:spec:bandwidth_gain``. ``make size-doc``
       on commit 17ccc0a scores each shape at the nine corners with its own
       resistance there: the chosen spiral's Rs runs from 4.11 ohm
       (ff_cold) to 10.72 ohm (ss_hot), and its worst gain is 1.471x at
       ss_hot.
   * - DR3: the plan's met5 sheet resistance range was wrong
     - medium
     - The stack constants take met5's sheet resistance, its temperature
       coefficients and its width correction from the kit's files
       (``gibbon_coil/stack.py``). The review's 0.0176 to 0.0446 ohm/sq is
       the older r+c model set's. The pi model follows the combined set,
       which the project's simulations include: 0.0168 ohm/sq at ff_cold to
       0.0427 ohm/sq at ss_hot, since ngspice ignores that set's
       ``tref = 30`` and takes 27 C.
     - ``tests/test_stack.py``, run with pytest on commit d629420: the r+c
       set gives the review's range within 2 % (0.0176 at ff_cold, 0.0446
       at ss_hot); ngspice's own kit resistors give the stack's DC
       resistance within 0.5 % at res high and 125 C, res low and -40 C, and
       typical at 27 C. The model's range held to the review's within 2 % is
       a listed miss of the tests: 4.7 % and 4.2 % under.
   * - DR4: the sizing could not start in CI, and ``[[rebuilt]]`` could not settle
     - high
     - The sizing reads only the extractions of ``padesd`` and ``tgmux2``,
       snaps to a grid, and ``[[rebuilt]]`` holds ``design/spiral.toml``
       equal to its output.
     - ``.ci/run`` in a clean clone of commit 8a76c43: ``make extract`` and
       ``make size`` wrote ``build/size/spiral.toml`` from the extractions
       just made, and signoff's ``rebuilt`` check held it equal to the
       committed ``design/spiral.toml``. ``tests/test_size.py`` runs the
       sizing twice on the same stand-in cells and gets the same file.
   * - DR5: the S11 budget left out the load behind the spiral and the termination's switch
     - high
     - S11 is held with the whole pad admittance. RT returns through MT to the
       port VT, so both carry signal current only, and MT is a transmission
       gate.
     - Not covered yet: ``coilpad:spec:s11``. MT is built as a transmission
       gate in ``padesd`` (commit 70d58a4), and RT returns through it to the
       port VT. The sizing holds S11 with the whole extracted pad and mux:
       ``make size-doc`` on commit 17ccc0a gives -10.68 dB at ff_cold, 0 V,
       deselected, and -10.13 dB at 1.1 times Ls.
   * - DR6: a turn-count fault could pass LVS's bend allowance
     - high
     - The spiral's instance never carries ``b``. Two planted faults (one
       turn more, one less) and a geometry test that a quarter turn moves
       ``l`` by more than 2%.
     - Not covered yet: ``plan:fault:spiral_turn_more``,
       ``plan:fault:spiral_turn_less``. The sizing emits only shapes where a
       quarter turn more or less moves ``l`` by more than 2 %:
       ``tests/test_size.py``, run with pytest on commit 17ccc0a, refuses
       d_out 206.2 um at 5.5 turns (1.9984 %) and keeps 206.3 um
       (2.0003 %), and ``make size-doc`` on that commit refuses 2973 shapes
       of its grid.
   * - DR7: a halved diode width in the schematic escapes every gate
     - medium
     - Two planted faults: the layout patch, caught by LVS, and the schematic
       patch, caught by the ESD sizing rule.
     - ``signoff run signoff/coilpad.toml`` on commit 70d58a45fb31 in a
       clean clone: the faults check caught both patches. The layout patch
       (``tests/faults/diode_half_layout.patch``) fails lvs of ``padesd``, and
       the schematic patch (``tests/faults/diode_half_schematic.patch``)
       makes ``gibbon-coil esd-check`` report 13.07 mA/um in the down-diode
       against its 10 mA/um budget. ``tests/test_esd.py`` holds the rule to a
       case just past each budget.
   * - DR8: one cut via of a clamp's array is invisible to LVS
     - medium
     - Two planted faults: the drain's whole via stack, caught by LVS, and
       one via of an array, caught by the via check.
     - ``.ci/run`` in a clean clone of commit aaba344b4c2e: signoff's faults
       check caught both patches. The drain's whole via stack
       (``tests/faults/clamp_via_stack.patch``) fails lvs of ``padesd``, and
       one via1 cut left out of the drain (``tests/faults/clamp_via_one.patch``)
       makes ``make check-vias`` print ``vias: FAIL: clamp drain via1 1279
       cuts, stated 1280``. The counts are stated once, in
       ``layout/checks/padesd.vias`` and ``layout/checks/tgmux2.vias``, and
       both built cells pass. ``tests/test_vias.py`` takes one via1, one
       mcon and one via2 cut out of the built ``tgmux2``, and the check fails
       each. The per-cut budget is a design value (``plan:vias:budget``).
   * - DR9: the HBM stretch row measures junction breakdown, not the clamp
     - medium
     - The ``hbm`` bench prints the pad's peak on each path and the peak at
       the mux, with the clamp's and each diode's current, so that the row
       shows which element carries the zap. The ESD sizing rule states the
       sizes.
     - ``.ci/run`` in a clean clone of commit aaba344b4c2e: the ``hbm`` bench on
       the extracted ``padesd`` and ``tgmux2`` reads peak_v 6.25 V at tt and
       6.85 V at fs_hot, the worst of the nine corners. On the positive zap
       to VSS the up-diode and the clamp carry 1.25 to 1.27 A and the
       down-diode 3.1 mA at most, so no junction breaks down. With the
       termination spiral the mux input is the pad. ``tests/test_hbm.py``
       holds the source into a short to the standard's waveform and the
       clamp's current to the source's within 5 %.
   * - DR10: slow and cold was not a corner of the specification
     - medium
     - Nine corners, so that no corner's worst is assumed.
     - The row ``mux_ron_corners`` of ``signoff/coilpad.toml`` judges the
       locked Ron figure and limit at all nine corners on the extracted mux.
       ``signoff run signoff/coilpad.toml`` on commit e5b44f362343:
       ss_cold 64.3 ohm, below ss_hot 68.8 ohm, the worst of the nine.
   * - DR11: the plan's self-resonance budget could not be met
     - low
     - The budget is 1.5x the worst bandwidth, a plan budget and not a limit,
       and the sizing reports it.
     - ``make size-doc`` on commit 17ccc0a: the chosen spiral resonates at
       7.71 GHz (ss_hot), 3.51 times its worst bandwidth.
       ``tests/test_size.py`` refuses a shape at 1.49 times and keeps one
       at 1.51 times.
   * - DR12: the grounded-gate clamp never conducts in the kit's models (second review, case 1)
     - high
     - An RC-triggered clamp of about 1 us drives the wide nfet through one
       inverter. This departs from the grounded-gate clamp that the first
       description named.
     - ``.ci/run`` in a clean clone of commit aaba344b4c2e: on the extracted
       ``padesd`` the RC-triggered clamp carries 1.25 to 1.27 A of the
       positive zap to VSS at every corner, with the pad at 5.86 to 6.85 V
       (``doc/padesd.md``). The grounded-gate case is shown by the probe
       ``clamp_trigger`` (``make probes``, tt, run on commit e5b44f362343):
       pad 11.74 V and 1.24 A in the down-diode's breakdown.
   * - DR13: the plan said the nfet card breaks down near 12.6 V
     - medium
     - The plan now says what the cards hold. The ESD sizing rule keeps the
       clamp path under the down-diode's breakdown at its worst corner and
       under 9 V.
     - ``gibbon-coil esd-check build/netlist/padesd.spice``, run on commit 70d58a45fb31:
       the worst path, PAD to VSS positive, reaches 6.38 V,
       2.62 V under 9 V and 3.25 V under the down-diode's 9.63 V at fs; the
       rule reads each breakdown from the card's bv expression and the
       corner files. ``tests/test_esd.py`` holds it to cases just past 9 V
       and just past a breakdown. The rule's clamp voltage reads 13.8 %
       below a DC ngspice run (``plan:esd:clamp_method``).
   * - DR14: with a series spiral, S11 and the gain cannot hold together
     - high
     - The spiral moves into the termination branch (PAD, spiral, RT, MT,
       VT). The topology study scores it on the extracted mux with the series
       placements, the split and a bridged T-coil beside it.
     - ``make topology`` on commit 4e94ffa (``doc/topology.md``): the
       termination spiral (d_out 214 um, 4 turns, w 12 um, RT 25 ohm) holds
       every rf row at the study's pad levels at 0.9, 1.0 and 1.1 times its
       Ls, with a worst gain of 1.449x at ss_hot and S11 of -11.08 dB at
       ff_cold. No other placement
       holds: the termination at the pad reaches 1.034x at S11 -10.19 dB, and
       1.215x only where S11 is -8.98 dB; behind the spiral 0.977x; the split
       1.112x; the T-coil 1.036x.
   * - DR15: the sizing chose L before the shape that sets its resistance
     - high
     - The sizing sweeps shapes, each with its own pi model and resistance,
       ranks by worst gain and breaks ties by area. A test ranks two shapes
       of equal L in both orders. The topology study already scores each
       shape with its own resistance at each corner.
     - ``tests/test_size.py``, run with pytest on commit 17ccc0a: two shapes of
       3.98 nH at 6.24 ohm and 12.16 ohm rank the first ahead in both
       orders. ``make size-doc`` on commit 17ccc0a screens 4686 shapes, each
       with its own pi model and resistance at each corner, and runs the
       best two in ngspice with the spiral in the deck (the two part by at
       most 0.133 % in bandwidth). ``tests/test_size_sims.py`` on the same
       commit holds one shape at tt, 1.65 V against a lumped deck of the
       characterised cells: 3.582 against 3.535 GHz, -21.91 against
       -21.82 dB.
   * - DR16: the RC-triggered clamp conducts during a fast power-up
     - medium
     - A ``powerup`` bench ramps VDD and prints the clamp's peak current and
       on-time. The datasheet states the shortest safe rise time.
     - ``.ci/run`` in a clean clone of commit aaba344b4c2e: ramps of 100 ns and
       1 us draw 0.50 to 0.76 A for 0.86 to 1.78 us, the 10 us ramp at most
       6.09 uA (sf_hot), and a pad driven first 29 to 49 mA. The row
       settle_ratio reads 1.000 at every corner. ``doc/datasheet.md`` states
       10 us as the shortest rise time that keeps the clamp under 10 mA at
       every corner, and that no ramp between 1 us and 10 us was run.
   * - DR17: an S11 shortfall that no L can mend stopped the sizing and CI
     - medium
     - The sizing writes the best candidate by a stated rule, marks the unmet
       rows and exits zero. Tests at 97 ohm and 95 ohm.
     - ``tests/test_size.py``, run with pytest on commit 17ccc0a, with stand-in
       cells whose termination stays at 97 ohm or 95 ohm with frequency: at
       97 ohm the sizing writes its best shape with S11 -9.87 dB, marks s11
       unmet and exits 0; at 95 ohm it keeps S11 at -10.12 dB.
   * - DR18: the ``rf`` bench's gain was a different figure from the row
     - medium
     - One formula for the bench and the sizing: per corner, the lowest
       bandwidth with the spiral over the lowest without it. A test with the
       two minima at different levels, in both orders.
     - Not covered yet: ``plan:bench:rf``. The topology study takes that
       formula, and ``tests/test_topology.py``, run with pytest on commit
       6e5db76, holds it with the two minima at different levels in both
       orders.
   * - DR19: the termination's 26 to 96 ohm window holds only at low frequency
     - medium
     - The window is derived per level and corner from the whole pad
       admittance up to 1 GHz, and RT and MT are sized inside it.
     - Not covered yet: ``plan:topology:padesd``. ``padesd`` (commit
       70d58a45fb31, ``doc/padesd.md``) puts RT, MT and the spiral at 28.6 to
       49.1 ohm at 0 V over the corners, 2.3 ohm inside the window at
       ff_cold. The window on the extracted mux is in ``doc/topology.md`` (``make
       topology`` on commit 4e94ffa): 26 to 82 ohm at tt, and from 26.3 ohm
       to beyond the sweep's 74 ohm at ff_cold, whose kept termination of
       28.9 ohm is 2.6 ohm inside. RT from 22.5 to 30 ohm nominal holds every
       row.
   * - DR20: the sizing could not see RTO or its switch
     - high
     - Where the topology study chooses a split, RTO and its switch form the
       cell ``termout``, extracted beside ``padesd`` and ``tgmux2``.
     - ``make topology`` on commit 4e94ffa: the split reaches 1.112x at best,
       so the study keeps the termination spiral and no ``termout`` is
       built.
   * - DR21: the termination window left out the RTO branch
     - medium
     - For a split, the window is derived with RTO, its switch and Ron in
       parallel. A test at 31 ohm with a 133 ohm branch must fail.
     - ``make topology`` on commit 4e94ffa keeps the termination spiral, not
       a split, so no RTO branch stands beside RT.
   * - DR22: the kit's resistor spread is larger than the split's margins
     - high
     - Every resistor in the topology study and the sizing carries its
       corner's sheet resistance and temperature coefficient.
     - ``make size-doc`` on commit 17ccc0a: the sizing takes RT and MT from
       the extracted ``padesd`` with the kit's corner models, and the pad's
       resistance at 1 MHz runs from 29.0 ohm (ff_cold) to 57.4 ohm
       (ss_hot). In the topology study (commit 4e94ffa)
       RT and RTO take the kit's spread of poly, n-diffusion or p-diffusion
       (0.825 to 1.264 for poly), and ``tests/test_stack.py``, run with pytest
       on commit 6e5db76, holds those factors to ngspice's own kit resistors
       within 0.2 % at four corners.
   * - DR23: with a split, the gain from pad to output follows Ron and no bench reported it
     - medium
     - The ``rf`` bench prints the gain at 1 MHz at every level and corner,
       and each level's -3 dB point is taken against its own gain.
     - Not covered yet: ``plan:bench:rf``. The topology study (commit
       4e94ffa) takes each level's -3 dB point against its own gain at 1 MHz
       and reports that gain: 0.667 to 0.846 for the split, 2.07 dB, which is
       not chosen, and 1.000 for the termination spiral.
   * - DR24: S11 held only with the pad's channel selected
     - medium
     - S11 is the worst over both mux states in the ``rf`` bench, the
       topology study and the sizing. A case at 35 ohm and 6 nH, deselected,
       is kept as a test.
     - Not covered yet: ``plan:bench:rf``. The sizing takes both states
       (``make size-doc`` on commit 17ccc0a: the worst S11 is deselected). The
       topology study takes both states, and ``tests/test_topology_sims.py``, run with pytest
       on commit 6e5db76, keeps the case at ff_cold, 0 V, 35 ohm and 6 nH:
       deselected -11.86 dB against selected -16.20 dB.
   * - DR25: the S11 budget still described the series placement
     - medium
     - The budget is the admittance of the termination branch through the
       spiral, the pad and the mux branch, in both mux states. A
       hand-calculation test of S11 in each state.
     - ``tests/test_topology_sims.py``, run with pytest on commit 6e5db76: at
       ff_cold, 0 V, 35 ohm and 6 nH, a hand sum with the pi model's
       two-port gives -16.01 and -11.85 dB against the study's -16.20 and
       -11.86 dB, selected and deselected. A sum that takes the spiral's
       substrate as Cox alone and leaves out the skin excess misses by 0.70
       and 0.59 dB against 0.5 dB, a listed miss of the tests.
   * - DR26: RT was fixed before the sizing picked the spiral whose resistance it absorbs
     - medium
     - The topology study fixes the spiral's width and RT together. The
       sizing varies only the turns, spacing and outer diameter.
     - ``make size-doc`` on commit 17ccc0a: at the topology study's w 12 um and
       RT 25 ohm (commit 4e94ffa), the sizing varies the turns, spacing and
       outer diameter, and reports the pad's resistance at 1 MHz at each
       corner (``doc/sizing.md``).
   * - DR27: with the termination off the spiral buys nothing, and the plan did not say so
     - low
     - The datasheet gives the high-impedance bandwidth with and without the
       spiral at one corner.
     - Not covered yet: ``plan:bench:rf``.
   * - DR28: Ls carried factors fitted to another process's test structures
     - high
     - Ls is the study's chosen closed form without the adjustment factors,
       held to the project's Greenhouse sum. The fitted factors and the
       paper's Table 5 stay available by name (``--factors``), under the same
       check.
     - ``tests/test_greenhouse.py`` and ``tests/test_pimodel.py``, run with
       pytest on commit c4bf60c: the Greenhouse sum of the paper's four
       inductors (1.003, 1.872, 6.944 and 2.598 nH) lies within 5 % of MW,
       MC and A of Table 2 and under the measured column at each. The
       default spiral takes MC without factors, 4.9667 nH beside a sum of
       4.8002 nH. MC with the fitted factors on d_out 180 um, 4 turns, w 8 um,
       s 1.6 um gives 5.0865 nH against a sum of 3.7843 nH (+34.41 %), and
       the pi model refuses it.
   * - DR29: the route from the underpass to TT moves the branch by -10 % to +8 %
     - high
     - ``geometry.drawing`` places both leads by one floorplan rule (the
       underpass toward TT, lead B on in met4 under the outer track, lead A
       in met5 square to its edge), the Greenhouse sum gives their
       inductance and their mutual with the spiral, and the pi model carries
       it as ``Llead`` in series with Ls, with the leads' resistance. The
       closed form is held to the sum of track and underpass only.
     - ``tests/test_greenhouse.py`` and ``tests/test_pimodel.py``, run with
       pytest on commit c4bf60c: at d_out 152 um, w 6 um, s 1.6 um, n of 5,
       5.25, 5.5 and 5.75 turns turn the spiral 0 to 3 quarter turns, lead A
       runs straight south or around the spiral as pinned by the tests, and
       Llead is +0.0364, -0.0039, -0.1481 and +0.3768 nH, equal to the
       leads' own sum and their mutual with each bar taken pair by pair.
       ngspice on the written subcircuit gives 5.0007 nH at 10 MHz against
       Ls + Llead of 5.0031 nH for the default spiral, and 5.3026 nH against
       5.3065 nH with a negative Llead (d_out 160 um, 5.5 turns). The sizing
       carries Llead in every shape (0.401 nH on the chosen one, ``make
       size-doc`` on commit 17ccc0a); the ``rf`` bench and the top's layout
       that use the leads are ``plan:bench:rf`` and ``plan:cell:coilpad``.
   * - DR30: the Ls margin fails on the spiral that the ranking picks
     - high
     - A candidate is feasible only if the rows hold at 0.9, 1.0 and 1.1
       times its Ls with the leads, in the sizing and in the topology study.
     - ``make size-doc`` on commit 17ccc0a: the chosen spiral holds in the
       direct decks at 0.9, 1.0 and 1.1 times Ls + Llead, with gains of
       1.377x, 1.471x and 1.552x at the five levels and S11 of -11.22,
       -10.68 and -10.13 dB.
       ``tests/test_size.py`` refuses a shape whose S11 at 1.1 times is
       -9.99 dB. The topology study on
       commit 4e94ffa goes down its ranking until a candidate holds at all
       three scales: its three leaders fail S11 at 1.1 times Ls, and the kept
       one holds at 1.358x, 1.449x and 1.531x.
   * - DR31: a fixed 5 % test over a grid cannot know the width
     - medium
     - Every pi model is checked against the Greenhouse sum when it is built
       and refused beyond 5 %. The sizing will drop and count such
       candidates.
     - ``tests/test_greenhouse.py``, run with pytest on commit c4bf60c: at
       w 6 um, d_out 200 um, 6.75 turns, MC is kept at s 9 um (-2.91 %) and
       9.85 um (-4.91 %) and refused at s 9.9 um (-5.05 %) and 10 um
       (-5.34 %). Above the sum, J at w 6 um, s 1.6 um, 5 turns is kept at
       d_out 161 um (+4.99 %) and refused at 160 um (+5.00 %). ``make
       size-doc`` on commit 17ccc0a drops and counts 80 shapes for the sum.
   * - DR32: the closed form was chosen by the fitted factors' left-out error
     - low
     - The study chooses the closed form by its worst deviation from the
       Greenhouse sum over a stated range of met5 shapes and prints that
       table. Every command that emits Ls prints the sum beside it and stops
       beyond 5 %.
     - ``gibbon-coil study`` and ``tests/test_greenhouse.py``, run on
       commit c4bf60c: over 4133 shapes of 3 to 7 nH, MC's worst deviation is
       -5.81 % (d_out 170 um, 6.25 turns, w 4 um, s 10 um), against MW
       -13.12 %, J -29.10 % and A -9.94 %. MC parts by more than 5 % on six
       near-full shapes at s of 8 um and more, each a listed miss of the
       tests. ``gibbon-coil pi --model J`` at d_out 190 um, 7.25 turns,
       w 4 um, s 10 um stops with J's 3.3523 nH and the sum's 4.7285 nH.
   * - DR33: a guarded T-switch at equal Ron carries four times the switch capacitance
     - high
     - No T-switch and no follower: each switch that faces PAD keeps its size
       and is driven beyond the rails when off, from the rails of the cell
       ``gatepump`` (VNEG for the nfets' gates, VPOS for the pfets').
     - Not covered yet: ``plan:tgmux2:pad_leakage``, ``plan:padesd:switch_leakage``,
       ``coilpad:spec:pad_leakage``. ``gatepump`` makes the two rails
       (the ``pump`` bench); the switches move onto them with the level shifters of the
       overdriven ``tgmux2`` and ``padesd``.
   * - DR34: a follower whose output capacitor sets its dominant pole cannot hold millivolts at the rails
     - high
     - As DR33: the project builds no follower.
     - Not covered yet: ``coilpad:spec:pad_leakage``, which the overdriven
       switches are to meet.
   * - DR35: the leakage budget left out one mux state and the extraction's excess
     - medium
     - The budget counts five channel units off in either mux state and the
       extraction's 1.7 times, and the leak bench runs every state of the
       row at every 125 C corner.
     - Not covered yet: ``coilpad:spec:pad_leakage``, ``plan:padesd:switch_leakage``.
   * - DR36: the flow never laid out the new cell, and the sizing left its nets undriven
     - low
     - ``make netlist`` and the sign-off configuration list ``gatepump``
       (``SCHEMATICS`` in the Makefile, a ``[[cell]]`` with no layout yet);
       ``make layout`` and ``make extract`` take it with its layout, and the
       benches that load the switches hold VNEG and VPOS when the switches
       gain those ports.
     - Not covered yet: ``plan:cell:gatepump``.
   * - DR37: clamped rails break their own span at the cold corners
     - high
     - Each rail is regulated to a ratio of kit resistors to VDD (VNEG to
       -VDD/5, VPOS to 6 VDD/5), and the project's rows bound each rail on
       both sides beside the span.
     - The ``pump`` bench in CI's sign-off run on commit 0c7337428e92, on
       the schematic at the nine corners (the rows stay open on
       ``signoff/pending`` until ``plan:cell:gatepump`` gives the
       extraction): VNEG from -0.642 V (sf_hot) to -0.482 V (ff_cold, at
       the switching event), VPOS from 3.787 V (fs_hot, at the event) to
       3.949 V (sf_hot), the span at most 4.591 V. Outside CI, at 3.6 V and
       ss -40 C, the span reads 4.989 V: it grows as about 1.4 VDD
       (``doc/gatepump.md``).
   * - DR38: the pad's pfets are on until the pump has charged VPOS, and their oxide takes the zap when the chip is unpowered
     - medium
     - A switch from each supply holds VPOS at VDD and VNEG at VSS until the
       power-on delay releases the pumps; VPOS's capacitors return to VDD,
       so it follows VDD while the supply rises.
     - Not covered yet: ``plan:bench:powerup_rails``. The hold switches are
       in the schematic, and the ``pump`` bench runs from VDD's rise (CI's
       sign-off run on commit 0c7337428e92, start-up 16 to 37 us); the pad
       current while the rails come up and the pfet oxide under HBM need
       ``padesd`` driven from the rails.
   * - DR39: the pump's own nodes run outside VNEG to VPOS
     - medium
     - Each flying plate moves only while a switch holds the flying node at a
       rail, or floats it toward the inside of the rails; every device whose
       node goes beyond a supply sits in the well of that rail; the pump
       bench judges every device's oxide and junctions (row ``pump_stress``).
     - The row ``pump_stress`` in CI's sign-off run on commit 0c7337428e92,
       over every device of the schematic at the nine corners (open on
       ``signoff/pending`` until the extraction): the largest gate oxide
       voltage 4.20 V (ss_hot) and the largest forward bias 0.260 V
       (fs_cold), 0.867 of the row.
   * - DR40: a ring oscillator's transients do not fit the CI budget as planned
     - medium
     - The clock runs at 5 MHz or less at the fastest corner, the pump bench
       settles within about 200 clock periods, and each transient's run time
       is measured and stated.
     - CI's sign-off run on commit 0c7337428e92: the clock runs at
       1.54 MHz (ss_hot) to 3.87 MHz (ff_cold), the rails settle within 67
       clock periods (fs_cold), and the bench takes 184 to 483 s a corner,
       2794 s over the nine. On the plan's two CI cores that is about 23 of
       the sign-off run's 30 minutes: not covered yet on that budget,
       ``plan:budget:pump_bench``.
   * - DR41: the leakage transient could not see the pfet half
     - low
     - The transient runs at sf and fs 125 C and compares the switches'
       share, the pad current less the diodes', with the leak bench's.
     - Not covered yet: ``plan:bench:leak_transient``.
