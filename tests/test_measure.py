"""Mux bench post script."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from gibbon_coil import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "measure"
STEP_V = 0.005  # the ron bench's step


def run_post(bench, folder):
    """The post as signoff starts it: from the project's root, in a fresh interpreter."""
    return subprocess.run([sys.executable, "-m", "gibbon_coil.measure", bench, "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        out[name] = float(value)
    return out


def levels():
    return [round(k * STEP_V, 6) for k in range(round(measure.SWEEP_HI_V / STEP_V) + 1)]


def write_ron(path, ohm_at):
    """A sweep as the deck writes it: 10 mV across the switch, the current that gives ohm_at(level)."""
    lines = [" v-sweep         vsw_pos         isw_pos        "]
    lines += [f" {level:.8e}  {0.01:.8e}  {0.01 / ohm_at(level):.8e} " for level in levels()]
    path.write_text("\n".join(lines) + "\n")


def bump(peak_ohm, at_v, base_ohm=40.0):
    """A Ron curve at base_ohm with a single peak of peak_ohm at at_v."""
    return lambda level: peak_ohm if abs(level - at_v) < 1e-9 else base_ohm + 5.0 * level / 3.3


def ron_folder(tmp_path, a, b):
    write_ron(tmp_path / "ron_a.dat", a)
    write_ron(tmp_path / "ron_b.dat", b)
    return tmp_path


# --- ron: the worst pick -------------------------------------------------------------------------

def test_worst_ron_channel_a_worse_than_b():
    assert measure.worst_ron({0: [(0.0, 50.0), (1.0, 70.0)], 1: [(0.0, 60.0), (1.0, 65.0)]}) == (70.0, 1.0, 0)


def test_worst_ron_channel_b_worse_than_a():
    assert measure.worst_ron({0: [(0.0, 60.0), (1.0, 65.0)], 1: [(0.0, 50.0), (1.0, 70.0)]}) == (70.0, 1.0, 1)


@pytest.mark.parametrize("sweep, expected", [
    ([(0.0, 90.0), (1.0, 50.0), (2.0, 40.0)], (90.0, 0.0)),   # at the start
    ([(0.0, 40.0), (1.0, 90.0), (2.0, 50.0)], (90.0, 1.0)),   # in the middle
    ([(0.0, 40.0), (1.0, 50.0), (2.0, 90.0)], (90.0, 2.0)),   # at the end
])
def test_worst_ron_finds_the_peak_anywhere_in_the_sweep(sweep, expected):
    ohm, level, channel = measure.worst_ron({0: sweep, 1: [(0.0, 10.0), (2.0, 10.0)]})
    assert (ohm, level, channel) == (*expected, 0)


def test_worst_ron_tie_goes_to_channel_a_and_the_lower_level():
    assert measure.worst_ron({1: [(0.5, 70.0)], 0: [(0.7, 70.0), (0.2, 70.0)]}) == (70.0, 0.7, 0)


def test_worst_ron_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_ron({})


@pytest.mark.parametrize("a_peak, b_peak, channel", [(95.0, 80.0, 0), (80.0, 95.0, 1)])
@pytest.mark.parametrize("at_v", [0.0, 1.65, 3.3])
def test_ron_post_prints_the_largest_with_its_level_and_channel(tmp_path, a_peak, b_peak, channel, at_v):
    # The other channel peaks elsewhere, so a swapped level would show.
    folder = ron_folder(tmp_path, bump(a_peak, at_v), bump(b_peak, round(3.3 - at_v, 6) if at_v != 1.65 else 0.5))
    result = run_post("ron", folder)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert list(got) == ["ron_ohm", "ron_level_v", "ron_channel"]
    assert got["ron_ohm"] == pytest.approx(95.0, rel=1e-7)
    assert got["ron_level_v"] == pytest.approx(at_v if channel == 0 else (round(3.3 - at_v, 6) if at_v != 1.65 else 0.5))
    assert got["ron_channel"] == channel


def test_ron_just_past_the_limit_is_printed_past_it(tmp_path):
    # The row's limit is 120 ohm; 120.1 must come out as 120.1, not rounded onto the limit.
    folder = ron_folder(tmp_path, bump(120.1, 2.1), bump(60.0, 1.0))
    got = figures(run_post("ron", folder).stdout)
    assert got["ron_ohm"] == pytest.approx(120.1, rel=1e-7)
    assert got["ron_ohm"] > 120.0
    assert got["ron_level_v"] == pytest.approx(2.1)


def test_ron_figure_is_printed_without_rounding(tmp_path):
    folder = ron_folder(tmp_path, bump(120.0004, 2.1), bump(60.0, 1.0))
    got = figures(run_post("ron", folder).stdout)
    assert got["ron_ohm"] > 120.0


def test_ron_missing_channel_b_file_fails(tmp_path):
    write_ron(tmp_path / "ron_a.dat", bump(60.0, 1.0))
    result = run_post("ron", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == f"measure ron: {tmp_path / 'ron_b.dat'}: missing file"


# --- cases written by the project: each must fail with one line naming the file and the problem ---

REFUSED = [
    ("ron", "ron_empty", "empty file"),
    ("ron", "ron_header_only", "no data rows"),
    ("ron", "ron_header", "line 1: header"),
    ("ron", "ron_garbled", "line 5: not a number"),
    ("ron", "ron_short_line", "line 5: 2 fields, expected 3"),
    ("ron", "ron_blank_line", "line 5: empty line"),
    ("ron", "ron_nan", "line 5: not finite"),
    ("ron", "ron_truncated", "sweep covers 0.0 to 0.05 V, not 0.0 to 3.3 V"),
    ("ron", "ron_gap", "sweep step of 0.02 V"),
    ("ron", "ron_falling", "sweep not rising"),
    ("ron", "ron_negative_current", "non-positive current -0.0002 A"),
    ("ron", "ron_zero_current", "non-positive current 0.0 A"),
    ("iso", "iso_garbled", "line 4: not a number"),
    ("iso", "iso_missing_row", "no row for input 0 at 3.3 V"),
    ("iso", "iso_frequency", "line 3: frequency"),
    ("iso", "iso_duplicate", "line 8: input 0 at 1.65 V twice"),
    ("iso", "iso_zero_vout", "line 6: non-positive |v(OUT)|"),
    ("iso", "iso_bad_input", "line 2: input 2.0"),
    ("iso", "iso_bad_level", "line 4: level 1.0 V"),
]


@pytest.mark.parametrize("bench, case, problem", REFUSED, ids=[case for _, case, _ in REFUSED])
def test_post_refuses_a_bad_file_in_one_line(bench, case, problem):
    folder = CASES / case
    result = run_post(bench, folder)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    name = "iso.dat" if bench == "iso" else "ron_a.dat"
    assert str(folder / name) in lines[0]
    assert problem in lines[0]


def test_post_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["ron"]) == 1
    assert capsys.readouterr().err.strip() == "measure ron: no run folder: give --dir or set SIGNOFF_DIR"


def test_post_reads_signoff_dir(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "iso_tt"))
    assert measure.main(["iso"]) == 0
    assert "iso_db = " in capsys.readouterr().out


def test_post_with_a_missing_folder_fails(tmp_path):
    result = run_post("iso", tmp_path / "nowhere")
    assert result.returncode != 0
    assert result.stderr.strip() == f"measure iso: {tmp_path / 'nowhere'}: not a folder"


def test_iso_missing_file_fails(tmp_path):
    result = run_post("iso", tmp_path)
    assert result.returncode != 0
    assert result.stderr.strip() == f"measure iso: {tmp_path / 'iso.dat'}: missing file"


# --- iso: the worst pick -------------------------------------------------------------------------

def test_iso_of_a_bench_run_prints_the_worst_with_level_and_input():
    # tests/cases/measure/iso_tt holds the rows of the schematic's iso run at tt: A at 1.65 V is the worst.
    result = run_post("iso", CASES / "iso_tt")
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert list(got) == ["iso_db", "iso_level_v", "iso_input"]
    assert got["iso_db"] == pytest.approx(20 * math.log10(6.8334088632e-03 / 9.9793216819e-01), abs=1e-9)
    assert (got["iso_level_v"], got["iso_input"]) == (1.65, 0)


def iso_rows(worst_input, worst_level, worst_db=-30.0):
    rows = []
    for level in measure.ISO_LEVELS_V:
        for which in (1, 0):
            decibel = worst_db if (which, level) == (worst_input, worst_level) else -45.0 - level - which
            rows.append((1e9, level, float(which), 10 ** (decibel / 20), 1.0))
    return rows


@pytest.mark.parametrize("worst_input", [0, 1])
@pytest.mark.parametrize("worst_level", [0.0, 1.65, 3.3])
def test_worst_iso_picks_the_largest_gain_in_either_order(worst_input, worst_level):
    points = measure.iso_points("iso.dat", iso_rows(worst_input, worst_level))
    decibel, level, which = measure.worst_iso(points)
    assert decibel == pytest.approx(-30.0)
    assert (level, which) == (worst_level, worst_input)
    decibel, level, which = measure.worst_iso(list(reversed(points)))
    assert (level, which) == (worst_level, worst_input)


def test_iso_just_past_the_limit_is_printed_past_it(tmp_path):
    # The row's limit is -25 dB; -24.99 dB must not come out as -25.
    lines = [" frequency         level             input             vout              vpin             "]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in iso_rows(1, 3.3, -24.99)]
    (tmp_path / "iso.dat").write_text("\n".join(lines) + "\n")
    got = figures(run_post("iso", tmp_path).stdout)
    assert got["iso_db"] == pytest.approx(-24.99, abs=1e-8)
    assert got["iso_db"] > -25.0
    assert (got["iso_level_v"], got["iso_input"]) == (3.3, 1)


def test_worst_iso_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_iso([])


# ---------------------------------------------------------------- leak

LEAK_RUN = CASES / "leak_sf_hot"   # the leak bench's log at sf_hot, 125 C, on the extracted cells


def leak_log(folder, current_at, supply=1e-6):
    """A log as the deck prints it: current_at(pad, vt, sel, inb) gives the pad current."""
    lines = ["Circuit: leak"]
    for sel in (0, 1):
        for inb in (0, 1):
            for pad in (0, 3.3):
                for vt in (0, 3.3):
                    lines.append(f"leak_point {pad:g} {vt:g} {sel} {inb} {current_at(pad, vt, sel, inb):.6g} {supply:.6g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_leak_of_a_bench_run_prints_the_worst_with_its_point():
    print("leak: the sf_hot log of the bench")
    done = run_post("leak", LEAK_RUN)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["leak_na"] == pytest.approx(353.396, rel=1e-5)
    assert (got["leak_pad_v"], got["leak_vt_v"], got["leak_sel"], got["leak_inb"]) == (0, 3.3, 1, 1)
    assert got["idd_off_na"] == pytest.approx(1143.27, rel=1e-5)


@pytest.mark.parametrize("worst", [(0, 3.3, 0, 1), (3.3, 0, 1, 0)])
def test_worst_leak_picks_the_largest_magnitude_in_either_order(tmp_path, worst):
    print(f"leak: the largest current at {worst}, of either sign")
    leak_log(tmp_path, lambda *point: (-30e-9 if point == worst else 29e-9 if point[0] != worst[0] else 1e-9))
    got = figures(run_post("leak", tmp_path).stdout)
    assert got["leak_na"] == pytest.approx(30.0)
    assert (got["leak_pad_v"], got["leak_vt_v"], got["leak_sel"], got["leak_inb"]) == worst


def test_leak_just_past_the_limit_is_printed_past_it(tmp_path):
    print("leak: 20.001 nA stays above 20 nA")
    leak_log(tmp_path, lambda pad, vt, sel, inb: 20.001e-9 if (pad, vt) == (3.3, 0) else 5e-9)
    assert figures(run_post("leak", tmp_path).stdout)["leak_na"] > 20.0


@pytest.mark.parametrize("problem, edit", [
    ("missing file", lambda text: None),
    ("expected 6", lambda text: text.replace("leak_point 0 0 0 0 1e-09", "leak_point 0 0 0 0", 1)),
    ("not numbers", lambda text: text.replace("leak_point 0 0 0 0 1e-09", "leak_point 0 0 0 0 nan?", 1)),
    ("not finite", lambda text: text.replace("leak_point 0 0 0 0 1e-09", "leak_point 0 0 0 0 inf", 1)),
    ("not one of", lambda text: text.replace("leak_point 3.3 0 0 0", "leak_point 3.2 0 0 0", 1)),
    ("expected each", lambda text: "\n".join(line for line in text.splitlines() if "leak_point 3.3 3.3 1 1" not in line)),
    ("expected each", lambda text: text + "leak_point 0 0 0 0 1e-09 1e-06\n"),
])
def test_leak_refuses_a_bad_log_in_one_line(tmp_path, problem, edit):
    print(f"leak: a log with {problem} must fail")
    leak_log(tmp_path, lambda *point: 1e-9)
    text = edit((tmp_path / "run.log").read_text())
    if text is None:
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(text)
    done = run_post("leak", tmp_path)
    assert done.returncode != 0
    assert problem in done.stderr and len(done.stderr.strip().splitlines()) == 1
