"""gatepump against hand calculations"""

import bisect
import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gibbon_coil.waveform import read_raw

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/gatepump.spice"
BENCH = ROOT / "build/benches/pump.spice"
KIT = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
VDD = 3.3

# The kit's nominal xhigh_po sheet (ohm/sq) and its width and length corrections at w 0.35 um, from
# the card's own equations: weff = w - 0.056 - 0.0672 (0.69 - w), leff = l - 0.0592.
SHEET, WEFF, DL = 2000.0, 0.35 - 0.056 - 0.0672 * (0.69 - 0.35), 0.0592
# The MIM's area capacitance (F/um2) and its edge growth (um), nominal.
MIM_CA, MIM_DW = 2e-15, 0.15
# A frequency in the clock's range at tt
F_CLOCK = 2.5e6


def card(name):
    """{key: value} of one instance card of the gatepump netlist, and its nodes."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: make test builds the netlists before pytest"
    for line in NETLIST.read_text().splitlines():
        if line.startswith(name + " "):
            words = line.split()
            return words[1:4], {k.lower(): float(v) for k, v in re.findall(r"(\w+)=([0-9.eE+-]+)", line)}
    raise AssertionError(f"{NETLIST}: no instance {name}")


def resistance(name):
    return SHEET * (card(name)[1]["l"] - DL) / WEFF


def capacitance(name):
    sizes = card(name)[1]
    return MIM_CA * (sizes["w"] + MIM_DW) * (sizes["l"] + MIM_DW)


def ladder(f, r1, c1, r2, c2):
    """|VNEG / PN| of the two-stage filter: PN, R1, C1 to ground, R2, C2 to ground."""
    s = 2j * math.pi * f
    return abs(1 / ((1 + s * r1 * c1) * (1 + s * r2 * c2) + s * r1 * c2))


def ngspice(folder, text, timeout):
    if shutil.which("ngspice") is None:
        pytest.fail("missing tool: ngspice")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "aborted" not in log and "rror" not in log, log[-2000:]
    return log


@pytest.mark.parametrize("rail, r1, c1, r2, c2", [("VNEG", "XRFN1", "XCMN", "XRFN2", "XCON"),
                                                  ("VPOS", "XRFP1", "XCMP", "XRFP2", "XCOP")])
def test_filter_attenuation_against_the_hand_calculation(tmp_path, rail, r1, c1, r2, c2):
    # The kit's own resistors and MIMs of the netlist, driven at the pump's side in an AC run at tt.
    cards = []
    for name in (r1, c1, r2, c2):
        line = next(l for l in NETLIST.read_text().splitlines() if l.startswith(name + " "))
        cards.append(line.replace(" VSS ", " 0 ").replace(" VDD", " 0"))
    text = "\n".join([f"* {rail} filter", f".lib {KIT} tt", "Vin PN 0 dc 0 ac 1", "Vin2 PP 0 dc 0 ac 1", *cards,
                      ".control", "set num_threads=1", f"ac lin 1 {F_CLOCK:g} {F_CLOCK:g}",
                      f"print mag(v({rail.lower()}))", ".endc", ".end"])
    log = ngspice(tmp_path, text, 60)
    simulated = float(re.search(r"mag\(v\(\w+\)\)\s*=\s*(\S+)", log).group(1))
    hand = ladder(F_CLOCK, resistance(r1), capacitance(c1), resistance(r2), capacitance(c2))
    print(f"{rail} filter at {F_CLOCK / 1e6:g} MHz: {simulated:.4g} simulated, {hand:.4g} by hand "
          f"(R {resistance(r1) / 1e3:.1f} and {resistance(r2) / 1e3:.1f} kohm, C {capacitance(c1) * 1e12:.2f} and "
          f"{capacitance(c2) * 1e12:.2f} pF)")
    assert simulated == pytest.approx(hand, rel=0.15)


def mean_between(times, values, start, end):
    first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, end)
    part_t, part_v = times[first:last], values[first:last]
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(part_t, part_t[1:], part_v, part_v[1:]))
    return area / (part_t[-1] - part_t[0])


def test_regulated_levels_at_tt_against_the_resistor_ratio(tmp_path):
    # The pump bench at tt, cut at 40 us (before its switching event): the rails' means over the
    # last 5 us against -VDD / 5 and 6 VDD / 5, the targets of the dividers.
    assert BENCH.is_file(), f"{BENCH} is missing: make test builds the benches before pytest"
    text = BENCH.read_text()
    assert "tran 1n 87u 0 20n uic" in text, f"{BENCH}: not the bench that this test reads"
    text = text.replace("tran 1n 87u 0 20n uic", "tran 1n 40u 0 20n uic")
    print("running the pump bench at tt to 40 us")
    ngspice(tmp_path, text, 900)
    vectors = read_raw(tmp_path / "pump.raw")
    times = list(vectors["time"])
    vneg = mean_between(times, vectors["v(vneg)"], 35e-6, 40e-6)
    vpos = mean_between(times, vectors["v(vpos)"], 35e-6, 40e-6)
    print(f"VNEG {vneg:.4f} V against {-VDD / 5:.4f} V, VPOS {vpos:.4f} V against {6 * VDD / 5:.4f} V")
    assert vneg == pytest.approx(-VDD / 5, rel=0.15)
    assert vpos - VDD == pytest.approx(VDD / 5, rel=0.15)
