"""Pump bench post script."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from gibbon_coil import pump
from rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]

# The run's grid: 0 to 60 us in 50 ns steps; the rails reach their extremes at 2 us and their levels at
# 4 us, ripple with a 1 us period, and the event comes at 30 us, so the ripple window is 20 to 30 us.
STEP_S = 50e-9
TIMES = [k * STEP_S for k in range(1201)]
RISE_K, PERIOD_K, EVENT_K = 40, 20, 600
# The pump's clock: a square wave of 10 points, 2 MHz
CLOCK_K = 10

# The rows' limits, as the project's rows judge the figures: (bound, limit).
ROWS = {"vneg": ("max", -0.4), "vneg_low": ("min", -0.9), "vpos": ("min", 3.7), "vpos_high": ("max", 4.2),
        "rail_span": ("max", 5.0), "rail_ripple": ("max", 1.0), "pump_stress": ("max", 1.0)}

# The stand-in run: rail levels, start-up extremes, ripples (V peak to peak), dips at the event (V, each
# away from its level), the dips' linear fade, the devices' gate and forward voltages, spikes on VNEG
# and VPOS ({point: V}), and the point at which the event's control crosses 0.5 (None: never).
RUN = dict(neg=-0.66, pos=3.96, neg_extreme=-0.70, pos_extreme=4.02, neg_ripple=0.4e-3, pos_ripple=0.3e-3,
           neg_dip=0.05, pos_dip=0.04, tail=5e-6, ox_n=3.3, ox_p=3.3, fwd=0.1, neg_spike={}, pos_spike={},
           event=EVENT_K)

# The stand-in run's figures by hand. The rails come back into their 10 mV bands 3.5 us (VNEG) and
# 3.667 us (VPOS) from the start; each dip starts one point after the event and fades over 5 us.
EXPECTED = {"vneg": -0.61, "vneg_low": -0.70, "vpos": 3.92, "vpos_high": 4.02, "rail_span": 4.72,
            "rail_ripple": 0.4, "pump_oxide": 3.3, "pump_forward": 0.1, "pump_stress": 0.66,
            "startup_us": 2 + 2 * 5 / 6, "vneg_dip_mv": 50.0, "vpos_dip_mv": 40.0,
            "vneg_recovery_us": 0.05 + 5 * (1 - 0.01 / 0.05), "vpos_recovery_us": 0.05 + 5 * (1 - 0.01 / 0.04),
            "clock_mhz": 2.0, "supply_ua": 10.0, "pump_run_s": 12.5}

NFET_CARD = "XMN pg ng VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1"
PFET_CARD = ("XMP pg pgate VPOS nwell sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1\n"
             "+ as='int((nf+2)/2) * W/nf * 0.29' m=1")
CAP_CARD = "XC1 pg VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1"


def netlist(*cards, cell="gatepump"):
    return "\n".join(["* gatepump, a stand-in", f".subckt {cell} VDD VSS VNEG VPOS", *cards, ".ends", ""])


def rail(level, extreme, ripple, dip, tail, spikes):
    """0 to extreme and on to level, a triangle ripple up to the event, then a dip that fades linearly."""
    out = []
    for k, t in enumerate(TIMES):
        if k <= RISE_K:
            v = extreme * k / RISE_K
        elif k <= 2 * RISE_K:
            v = extreme + (level - extreme) * (k - RISE_K) / RISE_K
        elif k <= EVENT_K:
            phase = k % PERIOD_K
            v = level + ripple / 2 - ripple * min(phase, PERIOD_K - phase) / (PERIOD_K / 2)
        else:
            v = level + dip * max(0.0, 1 - (t - TIMES[EVENT_K + 1]) / tail)
        out.append(v + spikes.get(k, 0.0))
    return out


def vectors(**changes):
    """The deck's vectors of a stand-in run, RUN with changes."""
    r = {**RUN, **changes}
    vneg = rail(r["neg"], r["neg_extreme"], r["neg_ripple"], r["neg_dip"], r["tail"], r["neg_spike"])
    vpos = rail(r["pos"], r["pos_extreme"], r["pos_ripple"], -r["pos_dip"], r["tail"], r["pos_spike"])
    event = r["event"]
    return {"time": TIMES, "v(vdd)": [3.3 * min(1.0, t / 1e-6) for t in TIMES], "v(vss)": [0.0] * len(TIMES),
            "v(vneg)": vneg, "v(vpos)": vpos,
            "v(ev)": [0.0 if event is None or k < event else 0.5 if k == event else 1.0 for k in range(len(TIMES))],
            "i(vsup)": [-1e-3 if k < 2 * RISE_K else -10e-6 for k in range(len(TIMES))],
            "v(x1.ck)": [3.3 if k % CLOCK_K < CLOCK_K // 2 else 0.0 for k in range(len(TIMES))],
            "v(x1.pg)": [0.0] * len(TIMES), "v(x1.ng)": [v + r["ox_n"] for v in vneg],
            "v(x1.pgate)": [v - r["ox_p"] for v in vpos], "v(x1.nwell)": [v - r["fwd"] for v in vpos]}


def run_folder(folder, cards=(NFET_CARD, PFET_CARD, CAP_CARD), **changes):
    """A run folder as the deck leaves it: the raw file, the two files it touches and the cells."""
    write_raw(folder / "pump.raw", vectors(**changes))
    touch(folder / "pump_start.txt", START_NS)
    touch(folder / "pump_end.txt", START_NS + 12_500_000_000)
    (folder / "cells.spice").write_text(netlist(*cards))
    return folder


# The deck touches a file before its transient and one after it; the run took 12.5 s.
START_NS = 1_767_225_600_250_000_000


def touch(path, ns):
    path.write_text("")
    os.utime(path, ns=(ns, ns))


def run_post(folder):
    """The post as signoff starts it: from the project's root, in a fresh interpreter."""
    return subprocess.run([sys.executable, "-m", "gibbon_coil.pump", "--dir", str(folder),
                           "--netlist", str(folder / "cells.spice")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60, env={"PATH": "/usr/bin:/bin"})


def figures(result):
    assert result.returncode == 0, result.stderr
    out = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name not in out, f"not a figure line, or a figure twice: {line!r}"
        out[name] = float(value)
    return out


def passes(name, value):
    bound, limit = ROWS[name]
    return value <= limit if bound == "max" else value >= limit


# --- figures of one run folder -------------------------------------------------------------------

def test_post_prints_every_figure_once_and_deletes_the_raw_file(tmp_path):
    got = figures(run_post(run_folder(tmp_path)))
    print(got)
    assert list(got) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert got[name] == pytest.approx(value, rel=1e-9), name
    assert not (tmp_path / "pump.raw").exists()


def test_hand_check_of_the_ripple_and_the_supply_current(tmp_path):
    # A 0.6 mV triangle on VNEG against 0.2 mV on VPOS; the supply draws 1 mA during start-up, 10 uA after.
    got = figures(run_post(run_folder(tmp_path, neg_ripple=0.6e-3, pos_ripple=0.2e-3)))
    assert got["rail_ripple"] == pytest.approx(0.6, rel=0.01)
    assert got["supply_ua"] == pytest.approx(10.0, rel=0.01)


def test_device_list_maps_ports_and_internal_nodes_and_skips_the_capacitor(tmp_path):
    (tmp_path / "cells.spice").write_text(netlist(NFET_CARD, CAP_CARD, PFET_CARD))
    assert pump.device_list(tmp_path / "cells.spice") == [
        ("xmn", pump.NFET, ("v(x1.pg)", "v(x1.ng)", "v(vneg)", "v(vneg)")),
        ("xmp", pump.PFET, ("v(x1.pg)", "v(x1.pgate)", "v(vpos)", "v(x1.nwell)"))]


def test_forward_bias_is_printed_negative_when_no_junction_conducts():
    devices = [("xmn", pump.NFET, ("v(d)", "v(g)", "v(s)", "v(b)"))]
    got = pump.stress({"v(d)": [1.0, 2.0], "v(g)": [0.0, 0.0], "v(s)": [0.5, 0.5], "v(b)": [0.0, 0.0]}, devices, "x")
    assert got == (2.0, -0.5)


# --- each row's limit, on both sides -------------------------------------------------------------

LIMITS = [
    ("vneg", dict(neg_dip=0.259), -0.401, True), ("vneg", dict(neg_dip=0.261), -0.399, False),
    ("vneg_low", dict(neg_extreme=-0.899), -0.899, True), ("vneg_low", dict(neg_extreme=-0.901), -0.901, False),
    ("vpos", dict(pos_dip=0.259), 3.701, True), ("vpos", dict(pos_dip=0.261), 3.699, False),
    ("vpos_high", dict(pos_extreme=4.199), 4.199, True), ("vpos_high", dict(pos_extreme=4.201), 4.201, False),
    ("rail_span", dict(pos_extreme=4.149, neg_extreme=-0.85), 4.999, True),
    ("rail_span", dict(pos_extreme=4.151, neg_extreme=-0.85), 5.001, False),
    ("rail_ripple", dict(neg_ripple=0.99e-3), 0.99, True), ("rail_ripple", dict(pos_ripple=1.01e-3), 1.01, False),
    ("pump_stress", dict(ox_n=4.99), 4.99 / 5.0, True), ("pump_stress", dict(ox_p=5.01), 5.01 / 5.0, False),
    ("pump_stress", dict(fwd=0.29), 0.29 / 0.3, True), ("pump_stress", dict(fwd=0.31), 0.31 / 0.3, False),
]


@pytest.mark.parametrize("name, changes, value, inside", LIMITS, ids=[f"{n}-{v:.4g}" for n, _, v, _ in LIMITS])
def test_figure_either_side_of_its_rows_limit(tmp_path, name, changes, value, inside):
    got = figures(run_post(run_folder(tmp_path, **changes)))[name]
    print(f"pump: {name} = {got!r} against the row's {ROWS[name]}")
    assert got == pytest.approx(value, rel=1e-9)
    assert passes(name, got) is inside


# --- the worst pick, in both orders --------------------------------------------------------------

@pytest.mark.parametrize("cards", [(NFET_CARD, PFET_CARD), (PFET_CARD, NFET_CARD)], ids=["nfet_first", "pfet_first"])
@pytest.mark.parametrize("ox_n, ox_p", [(3.0, 4.0), (4.0, 3.0)])
def test_largest_oxide_voltage_over_the_devices(tmp_path, cards, ox_n, ox_p):
    got = figures(run_post(run_folder(tmp_path, cards=cards, ox_n=ox_n, ox_p=ox_p)))
    assert got["pump_oxide"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["lower_first", "higher_first"])
def test_largest_forward_bias_over_the_devices(order):
    # Two nfets whose bodies rise 0.1 V and 0.25 V above a drain: the larger wins in either card order.
    devices = [("xm1", pump.NFET, ("v(d1)", "v(g)", "v(s)", "v(b1)")), ("xm2", pump.NFET, ("v(d2)", "v(g)", "v(s)", "v(b2)"))]
    vectors = {"v(d1)": [0.0, -0.1], "v(b1)": [0.0, 0.0], "v(d2)": [0.0, 0.0], "v(b2)": [0.25, 0.0],
               "v(g)": [1.0, 1.0], "v(s)": [0.0, 0.0]}
    got = pump.stress(vectors, [devices[k] for k in order], "x")
    assert got[1] == pytest.approx(0.25)


@pytest.mark.parametrize("neg, pos", [(0.3e-3, 0.7e-3), (0.7e-3, 0.3e-3)])
def test_larger_ripple_of_the_two_rails(tmp_path, neg, pos):
    got = figures(run_post(run_folder(tmp_path, neg_ripple=neg, pos_ripple=pos)))
    assert got["rail_ripple"] == pytest.approx(0.7, rel=1e-9)


@pytest.mark.parametrize("point, vneg", [(425, -0.652), (800, -0.652), (305, -0.655)],
                         ids=["early_in_the_window", "late_after_the_event", "before_the_window"])
def test_vneg_spike_anywhere_in_the_settled_window(tmp_path, point, vneg):
    # An 8 mV spike, where the ripple crosses the level, over a 5 mV dip: it counts wherever it lies in the
    # settled window, and not before it.
    got = figures(run_post(run_folder(tmp_path, neg_dip=0.005, neg_spike={point: 0.008})))
    assert got["vneg"] == pytest.approx(vneg, rel=1e-9)


# --- folders that cannot give a figure: each fails with one line ---------------------------------

def cut_bytes(path):
    path.write_bytes(path.read_bytes()[:-100])


def garble_header(path):
    path.write_bytes(path.read_bytes().replace(b"\t1\tv(vdd)", b"\tone\tv(vdd)", 1))


def without(path, name):
    columns = vectors()
    del columns[name]
    write_raw(path, columns)


def cells(folder, *cards, cell="gatepump"):
    (folder / "cells.spice").write_text(netlist(*cards, cell=cell))


REFUSED = [
    ("missing_raw", lambda f: (f / "pump.raw").unlink(), "pump.raw: missing file"),
    ("raw_cut_short", lambda f: cut_bytes(f / "pump.raw"), "the run stopped early"),
    ("garbled_header", lambda f: garble_header(f / "pump.raw"), "garbled variable line"),
    ("node_without_vector", lambda f: without(f / "pump.raw", "v(x1.nwell)"), "device xmp: no vector v(x1.nwell)"),
    ("rail_without_vector", lambda f: without(f / "pump.raw", "v(vpos)"), "no vector v(vpos)"),
    ("clock_without_vector", lambda f: without(f / "pump.raw", "v(x1.ck)"), "no vector v(x1.ck)"),
    ("clock_stopped", lambda f: write_raw(f / "pump.raw", {**vectors(), "v(x1.ck)": [0.0] * len(TIMES)}),
     "no clock to measure"),
    ("no_subcircuit", lambda f: cells(f, NFET_CARD, cell="padesd"), "no subcircuit gatepump"),
    ("no_mosfet", lambda f: cells(f, CAP_CARD), "no MOSFET in subcircuit gatepump"),
    ("not_a_kit_device", lambda f: cells(f, NFET_CARD, "Xinv ng pg VSS VSS VPOS VPOS sky130_fd_sc_hd__inv_1"),
     "sky130_fd_sc_hd__inv_1 is not a sky130_fd_pr__ device"),
    ("other_kit_mosfet", lambda f: cells(f, NFET_CARD, "X5 pg ng VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1"),
     "x5 is a sky130_fd_pr__nfet_01v8"),
    ("no_event", lambda f: write_raw(f / "pump.raw", vectors(event=None)), "no event: v(ev) never crosses 0.5"),
    ("event_too_early", lambda f: write_raw(f / "pump.raw", vectors(event=100)), "comes before the ripple window"),
    ("not_settled", lambda f: write_raw(f / "pump.raw", vectors(pos_spike={440: -0.05})),
     "the rails did not settle: vpos lies outside 10 mV of its mean until 22.0"),
    ("back_too_late", lambda f: write_raw(f / "pump.raw", vectors(tail=33e-6)), "vneg did not recover"),
    ("still_out_at_the_end", lambda f: write_raw(f / "pump.raw", vectors(tail=100e-6)), "did not recover"),
    ("time_not_rising", lambda f: write_raw(f / "pump.raw", {**vectors(), "time": TIMES[:5] + TIMES[4:-1]}),
     "time not rising"),
    ("missing_start", lambda f: (f / "pump_start.txt").unlink(), "pump_start.txt: missing file"),
    ("missing_end", lambda f: (f / "pump_end.txt").unlink(), "pump_end.txt: missing file"),
    ("end_before_start", lambda f: touch(f / "pump_end.txt", START_NS - 1_000_000_000), "not after the start"),
]


@pytest.mark.parametrize("case, spoil, problem", REFUSED, ids=[case for case, _, _ in REFUSED])
def test_post_refuses_a_bad_folder_in_one_line(tmp_path, case, spoil, problem):
    spoil(run_folder(tmp_path))
    result = run_post(tmp_path)
    print(f"pump: {case}: {result.stderr.strip()}")
    assert result.returncode == 1 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("pump: ") and problem in result.stderr, result.stderr
