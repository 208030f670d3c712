"""Via check tests"""

import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECK = ROOT / "layout/checks/vias.py"
CASES = ROOT / "tests/cases/vias"
STACK = CASES / "stack.toml"
STACK_LIST = CASES / "stack.vias"
BUILT = {cell: (ROOT / f"build/gds/{cell}.gds", ROOT / f"layout/checks/{cell}.vias") for cell in ("tgmux2", "padesd")}

# Draw a GDS from a case description (JSON of stack.toml) with klayout.db
DRAW = """
import json, sys
import klayout.db as db
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
          "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20)}
LABELS = {"met3": (70, 5)}
case = json.load(open(sys.argv[1]))
ly = db.Layout()
ly.dbu = 0.001
cells = {c["name"]: ly.create_cell(c["name"]) for c in case["cell"]}
for c in case["cell"]:
    cell = cells[c["name"]]
    for s in c.get("shapes", []):
        nx, ny, px, py = s.get("repeat", [1, 1, 0, 0])
        for ix in range(nx):
            for iy in range(ny):
                l, b, r, t = s["box"]
                cell.shapes(ly.layer(*LAYERS[s["layer"]])).insert(
                    db.Box(l + ix * px, b + iy * py, r + ix * px, t + iy * py))
    for label in c.get("labels", []):
        cell.shapes(ly.layer(*LABELS[label["layer"]])).insert(db.Text(label["text"], db.Trans(*label["at"])))
    for inst in c.get("instances", []):
        cell.insert(db.CellInstArray(cells[inst["cell"]].cell_index(), db.Trans(*inst["at"])))
ly.write(sys.argv[2])
"""

# Erase one cut from a copy of a built GDS; PICK chooses it from the cell's cuts on a layer
ERASE = """
import sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()

def label_at(layer, text):
    it = top.begin_shapes_rec(ly.layer(*layer))
    while not it.at_end():
        if it.shape().is_text() and it.shape().text.string == text:
            return it.shape().text.transformed(it.trans()).position()
        it.next()
    raise SystemExit(f"no label {text}")

def shape_under(layer, point):
    return [p for p in db.Region(top.shapes(ly.layer(*layer))).merged().each() if p.inside(point)][0]

PICK
print(f"erase the {layer} cut at {cut.bbox()} in {cell.name}")
cell.shapes(ly.layer(*layer)).erase(cut)
ly.write(sys.argv[2])
"""

PICKS = {
    # One via1 cut of the VSS rail, a met2 rail over the nfets' rings
    "via1 of the VSS rail": """
cell, layer = top, (68, 44)
rail = shape_under((69, 20), label_at((69, 5), "VSS"))
cut = [s for s in top.shapes(ly.layer(*layer)).each() if rail.inside(s.bbox().center())][0]
""",
    # The middle mcon of the longest column in MNA's cell: a stripe's contact array
    "mcon of a stripe of MNA": """
cell, layer = ly.cell("tgmux2_XMNA"), (67, 44)
cuts = list(cell.shapes(ly.layer(*layer)).each())
columns = {}
for s in cuts:
    columns.setdefault(s.bbox().center().x, []).append(s)
column = max(columns.values(), key=len)
cut = sorted(column, key=lambda s: s.bbox().center().y)[len(column) // 2]
""",
    # One via2 cut of the OUT spine, a met3 spine over its bands
    "via2 of the OUT spine": """
cell, layer = top, (69, 44)
spine = shape_under((70, 20), label_at((70, 5), "OUT"))
cut = [s for s in top.shapes(ly.layer(*layer)).each() if spine.inside(s.bbox().center())][0]
""",
}


def run(gds, listing):
    done = subprocess.run([PYTHON_EXE, str(CHECK), str(gds), str(listing)], capture_output=True, text=True,
                          timeout=120)
    return done, done.stdout.splitlines(), done.stderr.splitlines()


def draw(tmp_path, case):
    description = tmp_path / "case.json"
    description.write_text(json.dumps(case))
    gds = tmp_path / "case.gds"
    done = subprocess.run([PYTHON_EXE, "-c", DRAW, str(description), str(gds)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    return gds


def stack_case():
    with open(STACK, "rb") as fh:
        return tomllib.load(fh)


def drop_one(case, name):
    """The case with the last cut of the array called name left out."""
    for cell in case["cell"]:
        shapes = cell.get("shapes", [])
        for index, shape in enumerate(shapes):
            if shape.get("name") == name:
                nx, ny, px, py = shape["repeat"]
                l, b, r, t = shape["box"]
                boxes = [[l + ix * px, b + iy * py, r + ix * px, t + iy * py] for ix in range(nx) for iy in range(ny)]
                shapes[index:index + 1] = [{"layer": shape["layer"], "box": box} for box in boxes[:-1]]
                return case
    raise AssertionError(f"{STACK.name} has no shape {name}")


def need_built(cell):
    gds = BUILT[cell][0]
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: make test builds it before pytest", pytrace=False)
    return BUILT[cell]


def assert_stops(done, out, err, *words):
    """Exit status 2, no verdict, one error line that holds words."""
    assert done.returncode == 2, (out, err)
    assert not any(line.startswith("vias: PASS") or line.startswith("vias: FAIL") for line in out), out
    assert len(err) == 1 and err[0].startswith("vias.py: "), err
    assert all(word in err[0] for word in words), err[0]


# ---------------------------------------------------------------- the small stack

def test_a_stack_at_its_stated_counts_passes(tmp_path):
    done, out, err = run(draw(tmp_path, stack_case()), STACK_LIST)
    print("\n".join(out))
    assert (done.returncode, err) == (0, [])
    assert out[-1] == "vias: PASS"
    assert len([line for line in out if " cuts, stated " in line]) == 8
    assert any(re.match(r"drain \(D\)\s+via2\s+4 cuts, stated\s+4; 0.008 A: 2.000 mA a cut", line) for line in out)


@pytest.mark.parametrize("shape, says", [
    ("drain licon", "drain licon 5 cuts, stated 6"),
    ("drain mcon", "drain mcon 5 cuts, stated 6"),
    ("drain via1", "drain via1 4 cuts, stated 5"),
    ("drain via2", "drain via2 3 cuts, stated 4"),
    # The tap's contacts are on the source net too, but outside the diffusion
    ("source licon", "source licon 5 cuts, stated 6"),
    # The via2 above the row is on the source net too, but not the stack's
    ("source via2", "source via2 3 cuts, stated 4"),
])
def test_one_cut_fewer_fails(tmp_path, shape, says):
    print(f"one cut fewer in the {shape}")
    done, out, err = run(draw(tmp_path, drop_one(stack_case(), shape)), STACK_LIST)
    assert (done.returncode, err) == (1, [])
    assert out[-1] == f"vias: FAIL: {says}"


@pytest.mark.parametrize("current, says", [
    ("0.007996", None),
    ("0.008004", "drain via2 2.001 mA a cut, over 2 mA"),
])
def test_current_per_cut_against_the_budget(tmp_path, current, says):
    print(f"drain carries {current} A over 4 via2 cuts")
    listing = tmp_path / "stack.vias"
    listing.write_text(STACK_LIST.read_text().replace("current = 0.008", f"current = {current}"))
    done, out, err = run(draw(tmp_path, stack_case()), listing)
    assert err == []
    if says is None:
        assert (done.returncode, out[-1]) == (0, "vias: PASS")
    else:
        assert (done.returncode, out[-1]) == (1, f"vias: FAIL: {says}")


# ---------------------------------------------------------------- inputs that stop it

def test_a_missing_gds_stops(tmp_path):
    done, out, err = run(tmp_path / "none.gds", STACK_LIST)
    assert_stops(done, out, err, "no GDS file", "none.gds")


@pytest.mark.parametrize("content, words", [
    (None, ["not a GDS file"]),
    (b"\x00\x06\x00\x02\x02\x58 and then garbage", ["cannot read"]),
])
def test_a_garbled_gds_stops(tmp_path, content, words):
    gds = CASES / "garbled_gds.txt"
    if content is not None:
        gds = tmp_path / "garbled.gds"
        gds.write_bytes(content)
    done, out, err = run(gds, STACK_LIST)
    assert_stops(done, out, err, *words)


def test_a_missing_list_stops(tmp_path):
    done, out, err = run(draw(tmp_path, stack_case()), tmp_path / "none.vias")
    assert_stops(done, out, err, "cannot read list")


@pytest.mark.parametrize("old, new, words", [
    (None, None, ["not TOML"]),
    ('cell = "stack"', 'cell = "other"', ["holds cell stack", "is for other"]),
    ("via2 = 4 }\n\n# 8 mA", "via9 = 4 }\n\n# 8 mA", ["unknown cut layer via9"]),
    ("via1 = 5, via2 = 4 }\n\n# 8 mA", "via1 = 5.0, via2 = 4 }\n\n# 8 mA", ["via1 must be a whole number"]),
    ("current = 0.008", "current = -0.008", ["current must be a number"]),
    ("current = 0.008", "curent = 0.008", ["unknown key curent"]),
    ('net = "D"', 'net = "Q"', ["no net labelled Q"]),
    ('devices = ["XM1"]\ncurrent = 0.008', 'devices = ["XM2"]\ncurrent = 0.008', ["no device XM2"]),
    ('cell = "stack"', 'cell = "stack"\nstacks = []', ["unknown key stacks"]),
])
def test_a_garbled_list_stops(tmp_path, old, new, words):
    if old is None:
        listing = CASES / "garbled.vias"
    else:
        text = STACK_LIST.read_text()
        assert old in text
        listing = tmp_path / "stack.vias"
        listing.write_text(text.replace(old, new, 1))
    done, out, err = run(draw(tmp_path, stack_case()), listing)
    assert_stops(done, out, err, *words)


# ---------------------------------------------------------------- the built cells

@pytest.mark.parametrize("cell", ["tgmux2", "padesd"])
def test_the_built_cell_passes(cell):
    gds, listing = need_built(cell)
    done, out, err = run(gds, listing)
    print("\n".join(out))
    assert (done.returncode, err) == (0, [])
    assert out[-1] == "vias: PASS"


@pytest.mark.parametrize("pick, says", [
    ("via1 of the VSS rail", "VSS via1 65 cuts, stated 66"),
    ("mcon of a stripe of MNA", "mcon"),
    ("via2 of the OUT spine", "OUT via2 671 cuts, stated 672"),
])
def test_one_cut_taken_from_tgmux2_fails(tmp_path, pick, says):
    gds, listing = need_built("tgmux2")
    copy = tmp_path / "tgmux2.gds"
    done = subprocess.run([PYTHON_EXE, "-c", ERASE.replace("PICK", PICKS[pick]), str(gds), str(copy)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    print(done.stdout.strip())
    done, out, err = run(copy, listing)
    assert (done.returncode, err) == (1, [])
    assert out[-1].startswith("vias: FAIL: ") and says in out[-1], out[-1]
    assert "all nets" in out[-1]
    print(out[-1])


# ---------------------------------------------------------------- a second computation

def test_the_clamp_via_counts_follow_from_its_geometry():
    """via1 and via2 of the clamp's stacks from the band split and the via arrays of layout/padesd.py."""
    netlist = ROOT / "build/netlist/padesd.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: make test builds it before pytest", pytrace=False)
    cards = [line.split() for line in netlist.read_text().splitlines() if re.match(r"XMC\d ", line)]
    assert len(cards) == 4
    sizes = {(word.split("=")[0], float(word.split("=")[1])) for card in cards for word in card
             if word.startswith(("W=", "nf="))}
    assert sizes == {("W", 500.0), ("nf", 10.0)}
    devices, width, fingers = 4, 500_000, 10

    # Split each 50 um finger into met2 bands of at most 3 um, 0.5 um apart, VDD and VSS in turn
    height = width // fingers
    bands = -(-(height + 500) // (3000 + 500))
    bands = -(-bands // 2) * 2
    band = round(((height - (bands - 1) * 500) / bands - 5) / 5) * 5
    assert (bands, band) == (16, 2650)

    # Count one via1 column (0.15 um cuts, 0.17 um apart, 0.085 um enclosure) where a band crosses a stripe
    via1_column = (band - 2 * 85 - 150) // (150 + 170) + 1

    # Count the via2 array where a band meets its 8 um line (0.2 um cuts, 0.2 um apart, 0.085 um enclosure)
    via2_array = ((8000 - 2 * 85 - 200) // 400 + 1) * ((band - 2 * 85 - 200) // 400 + 1)

    # Drain on the odd stripes, source on the even ones: nf + 1 stripes a device
    drain_stripes, source_stripes = fingers // 2, fingers // 2 + 1
    expected = {
        "VDD": {"via1": bands // 2 * drain_stripes * devices * via1_column, "via2": bands // 2 * via2_array},
        "VSS": {"via1": bands // 2 * source_stripes * devices * via1_column, "via2": bands // 2 * via2_array},
    }
    with open(ROOT / "layout/checks/padesd.vias", "rb") as fh:
        stated = {stack["net"]: {layer: stack["cuts"][layer] for layer in ("via1", "via2")}
                  for stack in tomllib.load(fh)["stack"]}
    print(f"clamp via cuts by hand: {expected}, stated: {stated}")
    assert stated == expected == {"VDD": {"via1": 1280, "via2": 960}, "VSS": {"via1": 1536, "via2": 960}}


# ---------------------------------------------------------------- the planted faults

@pytest.mark.parametrize("patch", ["clamp_via_one.patch", "clamp_via_stack.patch"])
def test_the_clamp_via_faults_apply_to_the_layout_script(patch):
    path = ROOT / "tests/faults" / patch
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stdout + done.stderr
