"""Power-up bench post script."""

import os
import re
import shutil
import struct
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gibbon_coil import powerup
from rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "powerup"
NETLIST = CASES / "cells.spice"
BENCH = ROOT / "build/benches/powerup.spice"
CELL_NETLIST = ROOT / "build/netlist/padesd.spice"
CLAMP = "sky130_fd_pr__nfet_g5v0d10v5"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# The case netlist's clamp fingers and the share of the clamp's current that each carries.
FINGERS = (("x8", 0.5), ("x29", 0.3), ("x30", 0.2))
POINTS = 500
RAIL_V = 3.3
OFF_A = 1e-9


def row_limit():
    config = tomllib.loads((ROOT / "signoff/coilpad.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "settle_ratio"]
    assert len(rows) == 1 and rows[0]["figure"] == "powerup.settle_ratio"
    return rows[0]["max"]


def finger(name):
    return f"i(@m.x1.{name}.m{CLAMP}[id])"


def clamp_vectors(total):
    return {finger(name): [share * value for value in total] for name, share in FINGERS}


def pulse(end):
    """Apex time and half-width of the case's triangle, both on the case's grid."""
    step = (end + powerup.SETTLE_S) / (POINTS - 1)
    return 20 * step, 10 * step


def case_raw(folder, name, start, end, peak, settled, stop=None):
    """A transient of one case: the supply's ramp, and the clamp's current a triangle of `peak` on `settled`."""
    stop = end + powerup.SETTLE_S if stop is None else stop
    times = sorted({stop * k / (POINTS - 1) for k in range(POINTS)} | {start, end})
    apex, half = pulse(end)
    total = [settled + peak * max(0.0, 1 - abs(t - apex) / half) for t in times]
    supply = [RAIL_V * min(1.0, max(0.0, (t - start) / (end - start))) for t in times]
    write_raw(folder / f"{name}.raw", {"time": times, "v(src)": supply, "v(vss)": [0.0] * len(times),
                                       **clamp_vectors(total)})


def op_raw(folder, off):
    write_raw(folder / "op.raw", {"v(vdd)": [RAIL_V], **clamp_vectors([off])}, plot="Operating Point")


def run_folder(folder, peaks=None, settled=None, off=OFF_A):
    """A run folder of all five cases; peaks and settled currents by case name, the rest 0.5 A and off."""
    peaks, settled = peaks or {}, settled or {}
    op_raw(folder, off)
    for name, start, end in powerup.CASES:
        case_raw(folder, name, start, end, peaks.get(name, 0.5), settled.get(name, off))
    return folder


def run_post(folder, netlist=NETLIST):
    """The post as signoff starts it: from the project's root, in a fresh interpreter."""
    command = [sys.executable, "-m", "gibbon_coil.powerup", "--dir", str(folder)]
    if netlist is not None:
        command += ["--netlist", str(netlist)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/bin:/bin"})


def figures(result):
    assert result.returncode == 0, result.stderr
    out = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        out[name] = float(value)
    return out


# --- figures of one run folder -------------------------------------------------------------------

def test_post_prints_every_figure_and_deletes_the_raw_files(tmp_path):
    print("powerup: five cases of 0.5 A, settled at the off current")
    got = figures(run_post(run_folder(tmp_path)))
    names = [f"{name}_{figure}" for name, _, _ in powerup.CASES for figure in ("peak_ma", "on_us", "settled_na")]
    assert list(got) == names + ["clamp_peak_ma", "peak_case", "clamp_off_na", "settle_ratio", "settle_case"]
    assert got["clamp_off_na"] == pytest.approx(OFF_A * 1e9, rel=1e-12)
    assert got["settle_ratio"] == pytest.approx(1.0, rel=1e-12)
    assert not list(tmp_path.glob("*.raw"))


def test_on_time_is_the_time_above_one_milliamp(tmp_path):
    peak = 0.2
    got = figures(run_post(run_folder(tmp_path, peaks={"ramp_1u": peak})))
    _, half = pulse(1e-6)
    # A triangle of half-width w on `off` stays above the threshold for 2 w (1 - (threshold - off) / peak)
    expected = 2 * half * (1 - (powerup.ON_THRESHOLD_A - OFF_A) / peak)
    assert got["ramp_1u_on_us"] == pytest.approx(expected * 1e6, rel=1e-9)
    assert got["ramp_1u_peak_ma"] == pytest.approx((peak + OFF_A) * 1e3, rel=1e-9)


def test_a_peak_under_the_threshold_has_no_on_time(tmp_path):
    got = figures(run_post(run_folder(tmp_path, peaks={"ramp_1m": 0.9e-3 - OFF_A})))
    assert got["ramp_1m_on_us"] == 0.0
    assert got["ramp_1m_peak_ma"] == pytest.approx(0.9, rel=1e-9)


# --- the row's limit, on both sides --------------------------------------------------------------

@pytest.mark.parametrize("offset, past", [(0.001, True), (-0.001, False)])
def test_settle_ratio_either_side_of_the_rows_limit(tmp_path, offset, past):
    ratio = row_limit() + offset
    print(f"powerup: pad_first settles at {ratio} times the off current, against the row's {row_limit()}")
    got = figures(run_post(run_folder(tmp_path, settled={"pad_first": ratio * OFF_A})))
    assert got["settle_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert (got["settle_ratio"] > row_limit()) is past
    assert got["settle_case"] == 4


# --- the worst pick, in both orders --------------------------------------------------------------

@pytest.mark.parametrize("first, second, case", [(0.6, 0.7, 4), (0.7, 0.6, 0)])
def test_largest_peak_over_the_cases(tmp_path, first, second, case):
    got = figures(run_post(run_folder(tmp_path, peaks={"ramp_100n": first, "pad_first": second})))
    assert got["clamp_peak_ma"] == pytest.approx(700.0 + OFF_A * 1e3, rel=1e-9)
    assert got["peak_case"] == case


@pytest.mark.parametrize("first, second, case", [(1.5, 1.8, 3), (1.8, 1.5, 1)])
def test_largest_settle_ratio_over_the_cases(tmp_path, first, second, case):
    got = figures(run_post(run_folder(tmp_path, settled={"ramp_1u": first * OFF_A, "ramp_1m": second * OFF_A})))
    assert got["settle_ratio"] == pytest.approx(1.8, rel=1e-9)
    assert got["settle_case"] == case


def test_worst_of_nothing_fails():
    with pytest.raises(powerup.PowerupError):
        powerup.worst([])


# --- folders that cannot give a figure: each fails with one line --------------------------------

def garble_header(path):
    path.write_bytes(path.read_bytes().replace(b"\t1\tv(src)", b"\tone\tv(src)", 1))


def cut_bytes(path):
    path.write_bytes(path.read_bytes()[:-100])


def two_points(path):
    write_raw(path, {"v(vdd)": [RAIL_V, RAIL_V], **clamp_vectors([OFF_A, OFF_A])}, plot="Operating Point")


def nan_current(path):
    data = bytearray(path.read_bytes())
    data[-8:] = struct.pack("<d", float("nan"))
    path.write_bytes(bytes(data))


def without_clamp(path):
    write_raw(path, {"v(vdd)": [RAIL_V]}, plot="Operating Point")


REFUSED = [
    ("missing_raw", lambda f: (f / "ramp_1u.raw").unlink(), "ramp_1u.raw", "missing file"),
    ("missing_op", lambda f: (f / "op.raw").unlink(), "op.raw", "missing file"),
    ("garbled_raw", lambda f: (f / "ramp_10u.raw").write_text("ngspice stopped\n"), "ramp_10u.raw", "no 'Binary:' line"),
    ("garbled_header", lambda f: garble_header(f / "pad_first.raw"), "pad_first.raw", "garbled variable line"),
    ("raw_cut_short", lambda f: cut_bytes(f / "ramp_1m.raw"), "ramp_1m.raw", "the run stopped early"),
    ("not_finite", lambda f: nan_current(f / "ramp_100n.raw"), "ramp_100n.raw", "is not finite"),
    ("op_of_two_points", lambda f: two_points(f / "op.raw"), "op.raw", "not an operating point of one point"),
    ("op_without_clamp", lambda f: without_clamp(f / "op.raw"), "op.raw", "no vector i(@m.x1.x8."),
]


@pytest.mark.parametrize("case, spoil, name, problem", REFUSED, ids=[case for case, _, _, _ in REFUSED])
def test_post_refuses_a_bad_folder_in_one_line(tmp_path, case, spoil, name, problem):
    print(f"powerup: {case}")
    spoil(run_folder(tmp_path))
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith(f"powerup: {tmp_path / name}: ") and problem in result.stderr, result.stderr


def test_a_transient_that_stops_before_it_settles_fails(tmp_path):
    run_folder(tmp_path)
    case_raw(tmp_path, "ramp_100n", 0.0, 100e-9, 0.5, OFF_A, stop=15e-6)
    result = run_post(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "ramp_100n.raw: the transient ends at" in result.stderr and "cut short" in result.stderr


def test_a_ramp_other_than_the_cases_fails(tmp_path):
    # The 1 us file holds a 10 us ramp: the deck and the post disagree
    run_folder(tmp_path)
    case_raw(tmp_path, "ramp_1u", 0.0, 10e-6, 0.5, OFF_A, stop=21e-6)
    result = run_post(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "ramp_1u.raw: the supply reads" in result.stderr


@pytest.mark.parametrize("off", [0.0, -1e-12])
def test_an_off_current_that_is_not_positive_fails(tmp_path, off):
    run_folder(tmp_path, off=off)
    result = run_post(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.strip() == f"powerup: {tmp_path}/op.raw: the clamp's off current is {off!r} A, not positive"


def test_a_run_folder_without_the_netlist_fails(tmp_path):
    run_folder(tmp_path)
    result = run_post(tmp_path, netlist=None)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.strip() == f"powerup: {tmp_path}/cells.spice: missing file"


def test_no_run_folder_fails():
    result = subprocess.run([sys.executable, "-m", "gibbon_coil.powerup"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.strip() == "powerup: no run folder: give --dir or set SIGNOFF_DIR"


# --- the bench itself, against the clamp's fingers alone ----------------------------------------

def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("missing tool: ngspice")
    # Bin the kit's cards by finger width, as signoff's runs do
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "aborted" not in log, log[-2000:]
    return log


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bench on padesd's schematic at tt and 27 C, and the post's figures."""
    assert BENCH.is_file(), f"{BENCH} is missing: make test builds the benches before pytest"
    folder = tmp_path_factory.mktemp("powerup")
    shutil.copy(BENCH, folder / "deck.sp")
    print("powerup: the bench on the schematic at tt")
    run_ngspice("deck.sp", folder)
    return figures(run_post(folder, netlist=BENCH))


def clamp_cards():
    """The clamp's cards of padesd's schematic netlist, continuation lines joined."""
    cards = []
    for line in CELL_NETLIST.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.split()[:1] and re.fullmatch(r"XMC\d", line.split()[0]):
            cards.append(line)
    assert len(cards) == 4, f"{CELL_NETLIST}: {len(cards)} clamp devices, expected XMC1 to XMC4"
    return cards


def test_off_current_against_the_clamp_alone(bench, tmp_path):
    """The bench's DC off current against XMC1 to XMC4 alone, gate and source at 0 V, read at VDD's source.

    The second run reads the current at the supply, with no saved device currents, so a finger
    missed or counted twice by the post, or a wrong scale, shows as a factor of 2 or more. The
    supply's current also carries the drains' junction leakage, which [id] leaves out: 3.3 pA a
    device at tt and 27 C, 1.2 % of the channel's 1.274 nA.
    """
    cards = []
    for card in clamp_cards():
        words = card.split()
        assert words[1:5] == ["VDD", "GATE", "VSS", "VSS"], card
        cards.append(" ".join([words[0], "vdd", "0", "0", "0"] + words[5:]))
    deck = ["* clamp alone", f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
            *cards, "vdd vdd 0 3.3", ".control", "op", "print -i(vdd)", ".endc", ".end"]
    (tmp_path / "clamp.sp").write_text("\n".join(deck) + "\n")
    print("powerup: the clamp's four devices alone at tt, 3.3 V")
    log = run_ngspice("clamp.sp", tmp_path)
    alone = float(re.search(r"-i\(vdd\) = (\S+)", log).group(1))
    print(f"powerup: bench {bench['clamp_off_na']:.4f} nA, clamp alone {alone * 1e9:.4f} nA")
    assert bench["clamp_off_na"] == pytest.approx(alone * 1e9, rel=0.02)


def test_bench_settles_and_its_fast_ramps_turn_the_clamp_on(bench):
    print(f"powerup: settle_ratio {bench['settle_ratio']:.6f}, 100 ns peak {bench['ramp_100n_peak_ma']:.1f} mA")
    assert bench["settle_ratio"] <= row_limit()
    assert bench["ramp_100n_on_us"] > 0 and bench["ramp_1m_on_us"] == 0.0
