"""Topology study."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gibbon_coil import cli, geometry, models, stack
from gibbon_coil import topology as T
from gibbon_coil import topology_report as R

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "signoff" / "coilpad.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "tgmux2.spice"
GHZ = 1e9
LIMITS = T.Limits(1.0, 1.3, -10.0, 20.0)


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in T.spec_corners(SPEC)}


@pytest.fixture(scope="module")
def materials():
    return stack.resistor_materials()


def settings(folder, extracted=EXTRACTED):
    return T.Settings(Path(folder), Path(extracted), os.environ.get("PDK_ROOT", "/opt/pdk"), "MC", 1)


def figures(corner, bw, bw_level, joined=3 * GHZ, joined_level=0.0, s11=-12.0, s11_level=0.0, peaking=1.0):
    return T.CornerFigures(corner, bw, bw_level, joined, joined_level, s11, s11_level, "selected", peaking, 0.0)


def point(bw, bw_joined, s11=-12.0):
    return T.Point(bw, 1.0, 1.0, s11, s11 - 1, 50.0, bw_joined, -11.0)


# The specification's rows and corners

def test_limits_come_from_the_specification():
    assert T.spec_limits(SPEC) == LIMITS


def test_a_specification_without_a_row_stops(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text(SPEC.read_text().replace('name = "s11"', 'name = "s12"'))
    with pytest.raises(T.TopologyError, match="s11 .max. and pad_leakage .max. are not all there"):
        T.spec_limits(broken)


def test_corners_carry_their_process(corners):
    assert len(corners) == 9
    assert (corners["ss_hot"].process, corners["ss_hot"].res, corners["ss_hot"].temp) == ("ss", "high", 125.0)
    assert corners["tt"].res == "typical"


# Worst picks

@pytest.mark.parametrize("order", [(0.0, 3.3), (3.3, 0.0)])
def test_the_lowest_bandwidth_over_levels_in_either_order(order):
    points = {order[0]: point(2.0 * GHZ, 1.5 * GHZ), order[1]: point(1.8 * GHZ, 1.6 * GHZ)}
    found = T.corner_figures("tt", points)
    print(f"levels {order}: bw {found.bw / GHZ} GHz at {found.bw_level} V")
    assert (found.bw, found.bw_level) == (1.8 * GHZ, order[1])


@pytest.mark.parametrize("swap", [False, True])
def test_the_gain_divides_minima_at_different_levels(swap):
    # With the spiral the lowest is 1.8 GHz at 3.3 V; joined, 1.2 GHz at 0 V: 1.5x, not 1.8/1.6 or 2.0/1.2
    levels = (0.0, 3.3) if not swap else (3.3, 0.0)
    points = {levels[0]: point(2.0 * GHZ, 1.2 * GHZ), levels[1]: point(1.8 * GHZ, 1.6 * GHZ)}
    found = T.corner_figures("tt", points)
    print(f"gain {found.gain:.4f}, spiral minimum at {found.bw_level} V, joined at {found.bw_joined_level} V")
    assert found.gain == pytest.approx(1.5)
    assert (found.bw_level, found.bw_joined_level) == (levels[1], levels[0])


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_the_lowest_gain_over_corners_in_either_order(order):
    low = figures("ss_hot", 1.9 * GHZ, 1.65, joined=1.5 * GHZ)  # 1.267x
    high = figures("ff_cold", 2.4 * GHZ, 0.0, joined=1.6 * GHZ, s11=-10.5, s11_level=3.3)  # 1.5x
    by_corner = {name: {"ss_hot": low, "ff_cold": high}[name] for name in order}
    rows = T.rows(by_corner)
    print(f"corners {order}: gain {rows.gain:.3f} at {rows.gain_corner}, S11 {rows.s11} at {rows.s11_at}")
    assert (rows.gain, rows.gain_corner) == (pytest.approx(1.9 / 1.5), "ss_hot")
    assert (rows.s11, rows.s11_at[:2]) == (-10.5, ("ff_cold", 3.3))
    assert rows.bw_at == ("ss_hot", 1.65)


def test_no_corner_or_level_stops():
    with pytest.raises(T.TopologyError, match="no levels"):
        T.corner_figures("tt", {})
    with pytest.raises(T.TopologyError, match="no corners"):
        T.rows({})


# The constraints, just past and just inside

def rows_with(bw=1.5 * GHZ, gain=1.4, s11=-12.0, peaking=1.0):
    return T.Rows(bw, ("tt", 0.0), gain, "tt", s11, ("tt", 0.0, "selected"), peaking, ("tt", 0.0), ())


@pytest.mark.parametrize("rows, holds, failed", [
    (rows_with(s11=-9.9), False, ("s11",)),
    (rows_with(s11=-10.1), True, ()),
    (rows_with(bw=0.99 * GHZ), False, ("bandwidth",)),
    (rows_with(bw=1.01 * GHZ), True, ()),
    (rows_with(gain=1.29), False, ("bandwidth_gain",)),
    (rows_with(gain=1.31), True, ()),
])
def test_a_candidate_just_past_a_limit_is_refused(rows, holds, failed):
    assert rows.holds(LIMITS) is holds
    assert rows.failed(LIMITS) == failed


def candidate(rt):
    return T.Candidate("termination", None, rt, 0.45e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_near_ties_go_to_the_lesser_peaking(reverse):
    table = {candidate(30): rows_with(gain=1.40, peaking=3.0), candidate(32): rows_with(gain=1.39, peaking=2.0),
             candidate(34): rows_with(gain=1.35, peaking=0.5), candidate(20): rows_with(gain=1.50, s11=-9.0)}
    if reverse:
        table = dict(reversed(list(table.items())))
    chosen, held = T.best(table, LIMITS)
    assert (chosen.rt, held) == (32, True)


@pytest.mark.parametrize("reverse", [False, True])
def test_with_none_held_the_least_s11_shortfall_wins(reverse):
    table = {candidate(30): rows_with(gain=1.5, s11=-9.0), candidate(40): rows_with(gain=1.2, s11=-9.5)}
    if reverse:
        table = dict(reversed(list(table.items())))
    chosen, held = T.best(table, LIMITS)
    assert (chosen.rt, held) == (40, False)


def test_the_ls_margin_refuses_a_candidate_that_fails_at_1_1():
    first, second = candidate(30), candidate(35)
    rows = {first: rows_with(gain=1.45), second: rows_with(gain=1.42)}
    scaled = {(first, 0.9): rows_with(gain=1.40), (first, 1.1): rows_with(s11=-9.8),
              (second, 0.9): rows_with(gain=1.38), (second, 1.1): rows_with(s11=-10.4)}
    found = R.pick(rows, scaled, LIMITS)
    assert (found.candidate.rt, found.held, found.top_gain.rt) == (35, True, 30)


# Figures from a response

def test_bandwidth_of_a_single_pole_at_its_own_gain():
    # A pole at 2 GHz, once at unit gain and once at half: the -3 dB point is the pole both times
    f = T.FREQUENCY
    response = 1 / np.sqrt(1 + (f / 2e9) ** 2)
    for gain in (1.0, 0.5):
        found = T.bandwidth(f, gain * response)
        print(f"gain {gain}: {found / GHZ:.4f} GHz")
        assert found == pytest.approx(2e9, rel=0.002)


def test_bandwidth_after_a_peak_and_none_where_it_never_falls():
    f = T.FREQUENCY
    # A second-order response with Q 1.2 peaks by 1.9 dB and falls 3 dB past its pole
    x = f / 2e9
    peaked = 1 / np.abs(1 - x ** 2 + 1j * x / 1.2)
    assert T.peaking_db(peaked) == pytest.approx(20 * math.log10(1.2 / math.sqrt(1 - 1 / (4 * 1.2 ** 2))), abs=0.02)
    assert T.bandwidth(f, peaked) > 2e9
    assert T.bandwidth(f, np.ones_like(f)) is None


def test_s11_of_a_resistor_and_of_a_resistor_beside_a_capacitor():
    # 25 ohm: S11 = -1/3 at every frequency, -9.54 dB; the pad then sits at a third of the source
    f = T.FREQUENCY
    assert T.s11_db(f, np.full(len(f), 1 / 3, dtype=complex)) == pytest.approx(-9.5424, abs=1e-3)
    # 50 ohm beside 0.5 pF: at 1 GHz, S11 = -j w R C / (2 + j w R C), w R C = 0.1571, |.| = 0.0783, -22.12 dB
    z = 50 / (1 + 2j * np.pi * f * 50 * 0.5e-12)
    assert T.s11_db(f, z / (z + 50)) == pytest.approx(-22.12, abs=0.01)


def test_s11_needs_the_sweep_to_span_1_ghz():
    f = T.FREQUENCY[:100]
    with pytest.raises(T.TopologyError, match="does not span"):
        T.s11_db(f, np.full(len(f), 0.5, dtype=complex))


def test_windows_from_a_sweep():
    # S11 -9, -11, -12, -11, -9 dB at 20 to 60 ohm: the window is 25 to 55 ohm by interpolation
    low, high, open_low, open_high = R.s11_window([20, 30, 40, 50, 60], [-9, -11, -12, -11, -9], -10.0)
    assert (low, high, open_low, open_high) == (25.0, 55.0, False, False)
    assert R.s11_window([20, 30], [-11, -12], -10.0) == (20, 30, True, True)
    assert R.s11_window([20, 30], [-9, -8], -10.0) is None
    pairs = [(0.1, True), (0.2, False), (0.3, True), (0.4, True), (0.5, False)]
    assert R.window(pairs, bool) == (0.3, 0.4)


# Element values

def test_the_poly_termination_follows_the_kits_spread(materials):
    # sw_rp1 55.6 ohm/sq at res high over 48.2, times 1 + 8.916e-4 * 98 + 8.443e-7 * 98^2 at 125 C
    poly = materials["poly"]
    hand = 55.6 / 48.2 * (1 + 8.916e-4 * 98 + 8.443e-7 * 98 ** 2)
    print(f"poly at res high and 125 C: {poly.factor('high', 125):.5f} against {hand:.5f} by hand")
    assert poly.factor("high", 125) == pytest.approx(hand, rel=1e-6)
    assert poly.factor("typical", 27) == 1.0


def test_tcoil_values_by_hand():
    # 50 ohm and 0.45 pF, k 1/3: L1 = 2500 * 0.45 pF / (8/3) = 0.4219 nH, Cb = 0.45 pF / 8 = 56.25 fF
    l_half, bridge = T.tcoil_values(0.45e-12)
    assert (l_half, bridge) == (pytest.approx(0.421875e-9), pytest.approx(56.25e-15))


def test_shortest_shape_is_the_shortest_within_2_percent():
    target, width = 5e-9, 6e-6
    found = T.shortest_shape(target, width, "MC")
    assert abs(models.inductance("MC", found) / target - 1) <= 0.02
    shorter = []
    for quarters in range(8, 33):
        for d_um in range(40, 251):
            try:
                spiral = geometry.square_spiral(d_um * 1e-6, quarters / 4, width, geometry.MET5_MIN_SPACE)
                if (abs(models.inductance("MC", spiral) / target - 1) <= 0.02
                        and geometry.centre_length(spiral) < geometry.centre_length(found)):
                    shorter.append(spiral)
            except geometry.ShapeError:
                continue
    print(f"{found}: {len(shorter)} shorter shapes, each refused by the pi model")
    for spiral in shorter:
        with pytest.raises(Exception):
            T._pi(spiral, T.Corner("tt", "tt", "typical", "typical", 27.0, 3.3).pi, "MC")


def test_the_narrow_mux_keeps_every_other_channel_finger_and_half_the_wiring():
    text = T.narrow_mux(EXTRACTED)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    fingers = {}
    for words in devices:
        key = (frozenset((words[1], words[3])), words[2])
        fingers[key] = fingers.get(key, 0) + 1
    channels = {key: count for key, count in fingers.items() if key[0] in ({"A", "OUT"}, {"B", "OUT"})}
    # Of 10 n fingers and 25 p fingers a channel, 5 and 13; the inverter's 14 devices all stay
    assert sorted(channels.values()) == [5, 5, 13, 13]
    assert len(devices) - sum(channels.values()) == 14
    caps = [line.split() for line in text.splitlines() if line.startswith("Cw")]
    extracted = {line.split()[0]: float(line.split()[3]) for line in EXTRACTED.read_text().splitlines()
                 if line.startswith("Cw")}
    assert len(caps) == len(extracted)
    assert all(float(value) == pytest.approx(extracted[name] / 2, rel=1e-5) for name, _, _, value in caps)


def test_a_mux_without_its_channels_stops(tmp_path):
    cut = tmp_path / "tgmux2.spice"
    # Leave out every finger of B's pfet
    lines = [line for line in EXTRACTED.read_text().splitlines()
             if not (line.startswith("X") and {line.split()[1], line.split()[3]} == {"B", "OUT"}
                     and line.split()[2] == "SEL")]
    cut.write_text("\n".join(lines) + "\n")
    with pytest.raises(T.TopologyError, match="found 3 channels"):
        T.narrow_mux(cut)


# Reading ngspice's output

def sound_data(path, count=2, columns=T.SPIRAL_COLUMNS):
    rows = [" ".join(columns)]
    for _ in range(count):
        for f in T.FREQUENCY:
            rows.append(" ".join([f"{f:.8e}"] + ["1.0e-01"] * (len(columns) - 1)))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_a_sound_data_file_reads(tmp_path):
    data = T.read_runs(sound_data(tmp_path / "t.dat"), 2, T.SPIRAL_COLUMNS)
    assert data.shape == (2, len(T.FREQUENCY), len(T.SPIRAL_COLUMNS) - 1)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1] + ["1.0e+06 1.0e-01 garbled 1.0e-01 1.0e-01 1.0e-01"] + lines[2:],
     "line 2: not a number in"),
    (lambda lines: lines[:5] + ["1.0e+06 1.0e-01"] + lines[6:], "line 6: 2 fields, expected 6"),
    (lambda lines: lines[:-1], "431 data lines, expected 432"),
    (lambda lines: ["frequency sr si"] + lines[1:], "line 1: header"),
    (lambda lines: lines[:3] + [lines[3].replace("1.0e-01", "nan", 1)] + lines[4:], "not finite"),
    (lambda lines: lines[:1] + [lines[1].replace("1.00000000e+06", "2.00000000e+06")] + lines[2:],
     "frequencies are not the sweep"),
])
def test_a_garbled_data_file_stops_with_one_line(tmp_path, change, message):
    path = sound_data(tmp_path / "t.dat")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(T.TopologyError, match=message) as caught:
        T.read_runs(path, 2, T.SPIRAL_COLUMNS)
    print(caught.value)
    assert "\n" not in str(caught.value)


def test_a_missing_data_file_stops(tmp_path):
    with pytest.raises(T.TopologyError, match="missing file"):
        T.read_runs(tmp_path / "none.dat", 1, T.SPIRAL_COLUMNS)


@pytest.mark.parametrize("code, text, message", [
    (0, "Error: unknown subckt: tgmux3\n", "Error: unknown subckt: tgmux3"),
    (1, "topology_runs = 2\n", "exit status 1"),
    (0, "topology_runs = 1\n", "no line 'topology_runs = 2'"),
])
def test_a_failed_ngspice_log_stops(code, text, message):
    with pytest.raises(T.TopologyError, match=message):
        T.check_log(code, text, "deck.sp", 2)


# Running a deck

def one_job(corners, level=1.65, rt=35.0):
    spiral = T.shortest_shape(5e-9, 6e-6, "MC")
    return T.Job(T.Circuit("termination"), corners["tt"], level, [T.Candidate("termination", spiral, rt, 0.45e-12)])


def test_a_missing_extraction_stops(tmp_path, corners, materials):
    with pytest.raises(T.TopologyError, match="missing extraction: .*none.spice"):
        T.write_job(one_job(corners), settings(tmp_path, tmp_path / "none.spice"), materials)


def test_the_command_names_a_missing_extraction_in_one_line(tmp_path, capsys):
    code = cli.main(["topology", "--form", "short", "--extracted", str(tmp_path / "none.spice"),
                     "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert error.count("\n") == 1 and "missing extraction" in error


def test_an_ngspice_run_that_fails_stops_with_its_line(tmp_path, corners, materials):
    job = one_job(corners)
    deck = T.write_job(job, settings(tmp_path), materials)
    deck.write_text(deck.read_text().replace("Xmux pad b SEL out VDD 0 tgmux2", "Xmux pad b SEL out VDD 0 tgmux3"))
    with pytest.raises(T.TopologyError, match="ngspice failed on .*deck.sp") as caught:
        T.run_deck(job, deck)
    print(caught.value)


def test_missing_ngspice_stops(tmp_path, corners, materials, monkeypatch):
    job = one_job(corners)
    deck = T.write_job(job, settings(tmp_path), materials)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(T.TopologyError, match="missing tool: ngspice"):
        T.run_deck(job, deck)


def test_one_deck_runs_and_reads(tmp_path, corners, materials):
    job = one_job(corners)
    found = T.run_deck(job, T.write_job(job, settings(tmp_path), materials))
    (only,) = found.values()
    print(f"tt, 1.65 V: bw {only.bw / GHZ:.3f} GHz, S11 {only.s11_selected:.2f} / {only.s11_deselected:.2f} dB, "
          f"R {only.r_term:.2f} ohm, gain at 1 MHz {only.gain_1m:.4f}")
    assert 1 * GHZ < only.bw < 10 * GHZ
    assert not (job.folder(tmp_path) / T.DATA_FILE).exists()
    # The termination at 1 MHz: the spiral's DC resistance, RT and the switch
    spiral = T._pi(job.items[0].spiral, corners["tt"].pi, "MC")
    assert spiral.r_dc + 35.0 < only.r_term < spiral.r_dc + 35.0 + 15.0
    assert only.gain_1m == pytest.approx(1.0, abs=0.01)


def test_switch_off_current_against_its_devices_alone(tmp_path, corners):
    # A second simulation: each device of a gate alone, off, with 3.3 V across it; two gates carry twice that
    corner = corners["sf_hot"]
    deck = tmp_path / "devices.sp"
    deck.write_text("\n".join([
        T.header(corner, os.environ.get("PDK_ROOT", "/opt/pdk")), "Vdd vdd 0 3.3", "Vn dn 0 3.3", "Vp dp 0 3.3",
        T._device("XN", "dn", "0", "0", "0", "nfet", T.UNIT_N_W, T.UNIT_N_NF),
        T._device("XP", "dp", "vdd", "0", "vdd", "pfet", T.UNIT_P_W, T.UNIT_P_NF),
        ".control", "op", "let n_off = abs(i(vn))", "let p_off = abs(i(vp))", "print n_off p_off", ".endc", ".end"]))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = dict(re.findall(r"^([np]_off) = (\S+)$", run.stdout, re.MULTILINE))
    assert set(found) == {"n_off", "p_off"}, run.stdout + run.stderr
    alone = float(found["n_off"]) + float(found["p_off"])
    gates = T.switch_leakage(corner, 2, tmp_path / "switch", os.environ.get("PDK_ROOT", "/opt/pdk"))
    print(f"sf_hot: n {float(found['n_off']) * 1e9:.2f} nA and p {float(found['p_off']) * 1e9:.2f} nA alone; "
          f"two gates {gates * 1e9:.2f} nA")
    assert gates == pytest.approx(2 * alone, rel=0.05)


def test_a_switch_geometry_reaches_the_gate_and_the_default_stays():
    longer = T.Switch(200, 20, 1.0, 500, 50, 1.0, gate_r=10e3)
    text = T.switch_unit(longer)
    print(text)
    assert "L=1 W=200 nf=20" in text and "L=1 W=500 nf=50" in text
    assert "Rgn VDD GN 10000" in text and "XN P GN Q VSS" in text and "XP P GP Q VDD" in text
    assert T.switch_unit() == T.switch_unit(T.UNIT)
    assert "L=0.5 W=100 nf=10" in T.switch_unit() and "Rgn" not in T.switch_unit()
    assert T.Circuit("termination").label() == "termination_extracted_mt4"
    assert T.Circuit("termination", switch=longer).label() == "termination_extracted_mt4_n200f20l1_p500f50l1_g10000"
    assert longer.area() == (200.0, 500.0)


def test_a_longer_switch_leaks_less(tmp_path, corners):
    # The n leaks most at sf_hot; at L 1 um its subthreshold current is several times smaller
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    short = T.switch_leakage(corners["sf_hot"], 1, tmp_path / "short", pdk_root)
    longer = T.switch_leakage(corners["sf_hot"], 1, tmp_path / "long", pdk_root, T.Switch(n_l=1.0, p_l=1.0))
    print(f"sf_hot, one gate: {short * 1e9:.2f} nA at L 0.5 um, {longer * 1e9:.2f} nA at L 1 um")
    assert longer < short / 4


def test_the_ls_margin_goes_down_the_ranking_until_one_holds(monkeypatch, corners):
    # A and B lead on gain and fail at 1.1 times Ls; C, 0.1x behind, holds at all three scales
    nominal = {candidate(20): rows_with(gain=1.50), candidate(22.5): rows_with(gain=1.48),
               candidate(30): rows_with(gain=1.40), candidate(40): rows_with(gain=1.25)}
    failing = {20, 22.5}
    rounds = []

    def evaluate(batches, settings, materials, corners, progress):
        (items,) = batches.values()
        circuit = next(iter(batches))
        if all(c.l_scale == 1.0 for c in items):
            return {(circuit, c): ({}, nominal[c]) for c in items}, 0
        rounds.append(sorted({c.rt for c in items}))
        return {(circuit, c): ({}, rows_with(s11=-9.5) if c.rt in failing and c.l_scale > 1 else rows_with())
                for c in items}, 0

    monkeypatch.setattr(R, "evaluate", evaluate)
    monkeypatch.setattr(R, "candidates", lambda grid, name, model: list(nominal))
    monkeypatch.setattr(T, "switch_leakage", lambda *args: 1e-9)
    grid = R.Grid("test", ("termination",), widths={}, inductances={}, rt={})
    results = R.run(grid, settings("unused"), {}, tuple(corners.values()), LIMITS, progress=lambda line: None)
    found = results.picks["termination"]
    print(f"margin rounds {rounds}; kept RT {found.candidate.rt}, held {found.held}")
    assert rounds == [[20, 22.5], [30]]
    assert (found.candidate.rt, found.held, found.top_gain.rt) == (30, True, 20)


def test_the_document_names_the_grids_that_the_forms_run():
    # The full form that makes the document runs for about 35 minutes; its grids must still be the package's
    text = (ROOT / "doc" / "topology.md").read_text()
    rows = {line for line in text.splitlines() if line.startswith("| ")}
    for grid in (R.FULL, R.SHORT):
        for name in grid.arrangements:
            line = f"| {name} | {R.grid_text(grid, name)} |"
            print(line)
            assert line in rows, f"doc/topology.md does not hold {line!r}: run make topology"
    assert "Generated by `gibbon-coil topology --form full`" in text
