"""Guard-ring check tests"""

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECK = ROOT / "layout/checks/guard_ring.py"
CASES = ROOT / "tests/cases/guard_ring"
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "nwell": (64, 20)}


def run_check(gds, listing):
    done = subprocess.run([PYTHON_EXE, str(CHECK), str(gds), str(listing)],
                          capture_output=True, text=True, timeout=120)
    print(done.stdout, end="")
    return done


def run_klayout(script, *args):
    """Run a klayout.db script with $PYTHON_EXE; it reads its arguments from sys.argv."""
    code = f"import sys\nimport klayout.db as db\n{script}\n"
    done = subprocess.run([PYTHON_EXE, "-c", code, *map(str, args)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return done.stdout


def draw_case(name, gds):
    """Draw a case's rectangles: cell ring_XM1, placed in the top cell ring."""
    case = tomllib.loads((CASES / name).read_text())
    place = case.get("place", {})
    x, y = place.get("at", [0.0, 0.0])
    turn = "db.DTrans.M0" if place.get("mirror", False) else "db.DTrans.R0"
    lines = ["ly = db.Layout()", "ly.dbu = 0.001",
             "cells = {'top': ly.create_cell('ring'), 'device': ly.create_cell('ring_XM1')}",
             f"cells['top'].insert(db.DCellInstArray(cells['device'].cell_index(), db.DTrans({turn}, {x}, {y})))"]
    for where in ("device", "top"):
        for layer, boxes in case.get(where, {}).items():
            for box in boxes:
                lines.append(f"cells['{where}'].shapes(ly.layer(*{LAYERS[layer]})).insert(db.DBox(*{box}))")
    lines.append("ly.write(sys.argv[1])")
    run_klayout("\n".join(lines), gds)
    return gds


def verdict(done):
    lines = done.stdout.strip().splitlines()
    return lines[-1] if lines else ""


def assert_stops(done, *words):
    """Status 2 and one line naming the problem, with no verdict."""
    assert done.returncode == 2, done
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and all(word in lines[0] for word in words), lines
    assert "guard_ring: PASS" not in done.stdout


# ---------------------------------------------------------------- small cases

@pytest.mark.parametrize("case, listing", [
    ("closed.toml", "nfet.rings"),
    ("corner_overlap.toml", "nfet.rings"),
    ("pfet_closed.toml", "pfet.rings"),
    ("two_rings.toml", "diode.rings"),
    ("top_drawn.toml", "nfet.rings"),
])
def test_a_closed_ring_passes(tmp_path, case, listing):
    done = run_check(draw_case(case, tmp_path / "ring.gds"), CASES / listing)
    assert done.returncode == 0, done
    assert "XM1: PASS" in done.stdout
    assert verdict(done) == "guard_ring: PASS, 1 of 1 devices ringed"


@pytest.mark.parametrize("case, listing, why", [
    ("stripe_gone.toml", "nfet.rings", "no closed p+ tap ring around its diffusion"),
    ("corner_point.toml", "nfet.rings", "no closed p+ tap ring around its diffusion"),
    ("wrong_type.toml", "nfet.rings", "no closed p+ tap ring around its diffusion, only one of n+ tap"),
    ("closed.toml", "pfet.rings", "no closed n+ tap ring around its diffusion, only one of p+ tap"),
    ("nwell_short.toml", "pfet.rings", "its n+ tap ring is not all inside n-well"),
    ("ptap_in_nwell.toml", "nfet.rings", "its p+ tap ring reaches into n-well"),
    ("pfet_closed.toml", "diode.rings", "no closed p+ tap ring around its diffusion"),
])
def test_an_open_or_wrong_ring_fails(tmp_path, case, listing, why):
    done = run_check(draw_case(case, tmp_path / "ring.gds"), CASES / listing)
    assert done.returncode == 1, done
    assert f"XM1: FAIL, {why}" in done.stdout.splitlines()
    assert verdict(done) == "guard_ring: FAIL, 1 of 1 devices without a closed ring: XM1"


def test_a_missing_gds_stops(tmp_path):
    assert_stops(run_check(tmp_path / "none.gds", CASES / "nfet.rings"), "no GDS file", "none.gds")


@pytest.mark.parametrize("content, words", [
    (None, ["not a GDS file"]),
    (b"\x00\x06\x00\x02\x02\x58 and then garbage", ["cannot read"]),
])
def test_a_garbled_gds_stops(tmp_path, content, words):
    bad = tmp_path / "garbled.gds"
    if content is None:
        shutil.copy(CASES / "garbled_gds.txt", bad)
    else:
        bad.write_bytes(content)
    assert_stops(run_check(bad, CASES / "nfet.rings"), str(bad), *words)


def test_a_gds_of_two_top_cells_stops(tmp_path):
    gds = tmp_path / "tops.gds"
    run_klayout("ly = db.Layout()\nly.create_cell('ONE')\nly.create_cell('TWO')\nly.write(sys.argv[1])", gds)
    assert_stops(run_check(gds, CASES / "nfet.rings"), "2 top cells")


@pytest.mark.parametrize("listing, words", [
    ("garbled.rings", ["garbled.rings is not TOML"]),
    ("bad_type.rings", ["XM1 must list its tap types"]),
    ("empty.rings", ["lists no device"]),
    ("none.rings", ["cannot read list"]),
])
def test_a_garbled_or_missing_list_stops(tmp_path, listing, words):
    assert_stops(run_check(draw_case("closed.toml", tmp_path / "ring.gds"), CASES / listing), *words)


def test_a_listed_device_missing_from_the_gds_stops(tmp_path):
    done = run_check(draw_case("closed.toml", tmp_path / "ring.gds"), CASES / "absent.rings")
    assert_stops(done, "XM2", "cell ring_XM2 is placed 0 times")


def test_a_device_without_diffusion_stops(tmp_path):
    done = run_check(draw_case("no_diffusion.toml", tmp_path / "ring.gds"), CASES / "nfet.rings")
    assert_stops(done, "XM1", "no diffusion")


# ---------------------------------------------------------------- built cells

@pytest.mark.parametrize("cell", ["tgmux2", "padesd"])
def test_built_cell_passes(cell):
    gds = ROOT / f"build/gds/{cell}.gds"
    assert gds.is_file(), f"{gds} is missing: make test builds it before pytest"
    listing = ROOT / f"layout/checks/{cell}.rings"
    devices = tomllib.loads(listing.read_text())["rings"]
    done = run_check(gds, listing)
    assert done.returncode == 0, done
    for device in devices:
        assert any(line.startswith(f"{device}: PASS") for line in done.stdout.splitlines()), device
    assert verdict(done) == f"guard_ring: PASS, {len(devices)} of {len(devices)} devices ringed"


# Cut one side of XMPA's ring in its own cell; print that side's placed y range.
# XMPA is drawn with its gate contacts on top and placed mirrored, so its drawn
# bottom side, the one under the VDD rail, is placed at the top.
CUT_SIDE = """
ly = db.Layout()
ly.read(sys.argv[1])
cell = ly.cell('tgmux2_XMPA')
tap = ly.layer(65, 44)
ring = db.Region(cell.begin_shapes_rec(tap)).merged()
outline = ring.bbox()
width = (db.Region(outline) - ring).bbox().left - outline.left
diff = db.Region(cell.begin_shapes_rec(ly.layer(65, 20))).bbox()
poly = db.Region(cell.begin_shapes_rec(ly.layer(66, 20))).bbox()
assert poly.top - diff.top > diff.bottom - poly.bottom, 'XMPA is not drawn with its gate contacts on top'
sides = {
    'bottom': db.Box(outline.left, outline.bottom, outline.right, outline.bottom + width),
    'top': db.Box(outline.left, outline.top - width, outline.right, outline.top),
    'left': db.Box(outline.left, outline.bottom, outline.left + width, outline.top),
    'right': db.Box(outline.right - width, outline.bottom, outline.right, outline.top),
}
side = sides[sys.argv[3]]
cell.shapes(tap).clear()
cell.shapes(tap).insert(ring - db.Region(side))
top = ly.top_cells()[0]
placed = [i for i in top.each_inst() if i.cell_index == cell.cell_index()][0]
cut = side.transformed(placed.trans)
print(f'{sys.argv[3]} side of XMPA as drawn, placed at y {cut.bottom / 1000:.3f} to {cut.top / 1000:.3f} um')
ly.write(sys.argv[2])
"""


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_tgmux2_with_a_side_of_xmpa_ring_cut_fails(tmp_path, side):
    built = ROOT / "build/gds/tgmux2.gds"
    assert built.is_file(), f"{built} is missing: make test builds it before pytest"
    cut = tmp_path / "tgmux2.gds"
    print(run_klayout(CUT_SIDE, built, cut, side), end="")
    done = run_check(cut, ROOT / "layout/checks/tgmux2.rings")
    assert done.returncode == 1, done
    assert "XMPA: FAIL, no closed n+ tap ring around its diffusion" in done.stdout.splitlines()
    assert verdict(done) == "guard_ring: FAIL, 1 of 6 devices without a closed ring: XMPA"
