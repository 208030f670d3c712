"""A missing tool stops make."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["xschem", "magic", "klayout", "ngspice", "netgen", "signoff"]

# step that needs the tool, and the inputs that make must take as made
CASES = {
    "xschem": ("build/netlist/tgmux2.spice", []),
    "magic": ("build/devices/tgmux2.done", ["build/netlist/tgmux2.spice"]),
    "klayout": ("build/gds/tgmux2.gds", ["build/devices/tgmux2.done"]),
    "ngspice": ("signoff", ["netlist", "layout", "build/size/spiral.toml"]),
    "netgen": ("signoff", ["netlist", "layout", "build/size/spiral.toml"]),
    "signoff": ("signoff", ["netlist", "layout", "build/size/spiral.toml"]),
}


def _bin_without(tmp_path, missing):
    """A folder of links to every program on PATH but one: several folders hold a klayout, for one."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        assert shutil.which(tool), f"{tool} is not on PATH, so this test can't take it away"
    for place in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(place):
            continue
        for entry in os.scandir(place):
            link = folder / entry.name
            if entry.name != missing and not link.exists() and os.access(entry.path, os.X_OK) and not entry.is_dir():
                link.symlink_to(entry.path)
    assert not (folder / missing).exists()
    return folder


# The sizing needs ngspice too, before signoff
SIZE_CASE = ("build/size/spiral.toml", ["venv", "build/extracted/tgmux2.spice", "build/extracted/padesd.spice"])


@pytest.mark.parametrize("tool, case", [*((tool, CASES[tool]) for tool in sorted(CASES)), ("ngspice", SIZE_CASE)])
def test_missing_tool_stops_make_with_one_line(tmp_path, tool, case):
    target, made = case
    work = tmp_path / "project"
    work.mkdir()
    for part in ("Makefile", "xschem", "layout", "signoff"):
        source = ROOT / part
        (shutil.copytree if source.is_dir() else shutil.copy)(source, work / part)
    folder = _bin_without(tmp_path, tool)
    # A make that runs these tests (make test) must not pass its own level and flags down.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    env |= {"PATH": str(folder), "HOME": str(tmp_path)}
    args = ["make", "--no-print-directory", *[f"-o{name}" for name in made], target]
    done = subprocess.run(args, cwd=work, env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    lines = [line for line in done.stderr.splitlines() if not re.match(r"make(\[\d+\])?: ", line)]
    assert lines == [f"missing tool: {tool} (needed by make {target})"], done.stderr
