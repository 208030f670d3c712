"""The layout scripts refuse what they cannot draw, each with one line.

DRC, LVS and the port labels are signoff's to judge; these tests hold only the
scripts' own inputs: a garbled or missing netlist, devices that are not the
netlist's."""

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
NETLIST = ROOT / "build/netlist/tgmux2.spice"


def one_line_failure(done, *words):
    lines = (done.stdout + done.stderr).strip().splitlines()
    assert done.returncode != 0, done
    assert any(all(word in line for word in words) for line in lines[-1:]), lines


def place(netlist, devices, out):
    return subprocess.run([PYTHON_EXE, str(ROOT / "layout/tgmux2.py"), "--netlist", str(netlist),
                           "--devices", str(devices), "--out", str(out)], capture_output=True, text=True, timeout=120)


def draw(netlist, outdir):
    env = {**os.environ, "CELL": "tgmux2", "NETLIST": str(netlist), "OUTDIR": str(outdir)}
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "layout/devices.tcl")],
                          capture_output=True, text=True, timeout=300, env=env, stdin=subprocess.DEVNULL)


def test_netlist_is_built():
    assert NETLIST.is_file(), "build/netlist/tgmux2.spice is missing: make test builds it before pytest"


@pytest.mark.parametrize("text, words", [
    ("* no subcircuit here\nXM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1\n", ["no .subckt"]),
    (None, ["W, L or nf"]),
])
def test_placement_refuses_a_bad_netlist(tmp_path, text, words):
    bad = tmp_path / "tgmux2.spice"
    bad.write_text(text if text is not None else NETLIST.read_text().replace("W=100 nf=10", "W=wide nf=10", 1))
    one_line_failure(place(bad, ROOT / "build/devices", tmp_path / "out.gds"), *words)
    assert not (tmp_path / "out.gds").exists()


def test_placement_refuses_a_missing_netlist(tmp_path):
    one_line_failure(place(tmp_path / "none.spice", ROOT / "build/devices", tmp_path / "out.gds"), "cannot read")


def test_placement_refuses_devices_drawn_at_other_sizes(tmp_path):
    devices = tmp_path / "devices"
    shutil.copytree(ROOT / "build/devices", devices)
    meta = json.loads((devices / "tgmux2.json").read_text())
    for device in meta["devices"]:
        if device["inst"] == "XMNA":
            device["W"] /= 2
    (devices / "tgmux2.json").write_text(json.dumps(meta))
    one_line_failure(place(NETLIST, devices, tmp_path / "out.gds"), "XMNA")


def test_devices_refuse_an_expression_size(tmp_path):
    bad = tmp_path / "tgmux2.spice"
    bad.write_text(NETLIST.read_text().replace("W=100 nf=10", "W={wn} nf=10", 1))
    one_line_failure(draw(bad, tmp_path), "devices.tcl", "not a number")
