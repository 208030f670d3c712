"""hbm bench and its post script."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gibbon_coil import esd, hbm, waveform
from rawfile import write_raw
from test_measure import figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "hbm.spice"
EXTRACTED = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("padesd", "tgmux2")]
SCHEMATIC = ROOT / "build" / "netlist" / "padesd.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", esd.PDK_ROOT)
LIBRARY = Path(PDK_ROOT) / "sky130A" / esd.LIBRARY

# The standard's short-circuit waveform at 2 kV: 1.33 A peak and a 150 ns decay, each within 10 %,
# and a 10 to 90 % rise of 2 to 10 ns.
PEAK_A, DECAY_S, TOLERANCE = 2000 / 1500, 150e-9, 0.10
RISE_S = (2e-9, 10e-9)
RULE_TOLERANCE = 0.20
KCL_TOLERANCE = 0.05

# A small netlist in the shape of an extraction: two clamp fingers drawn either way round and the diodes.
NETLIST = """* padesd, a stand-in
.subckt padesd PAD TT VT TEN VDD VSS
X0 VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5
X1 VSS gate VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5
X2 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 perim=202 area=100
X3 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=202 area=100
.ends
"""


def need(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: make test builds it before pytest", pytrace=False)


def ngspice(folder, deck, timeout):
    """Run deck in folder; the log, or a test failure that names the first error."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if done.returncode != 0 or errors:
        pytest.fail(f"ngspice failed in {folder}: {(errors or ['exit %d' % done.returncode])[0]}", pytrace=False)
    return log


def measures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M)}


def currents(clamp, up, down, stop=hbm.TRAN_STOP_S):
    """The columns of one run: the clamp's current split over its two fingers, and each diode."""
    time = [0.0, 1e-9, 10e-9, 100e-9, stop]
    return {"time": time,
            waveform.vector_name("x1", "x0", waveform.CLAMP): [c / 2 for c in clamp],
            waveform.vector_name("x1", "x1", waveform.CLAMP): [c / 2 for c in clamp],
            waveform.vector_name("x1", "x2", waveform.UP_DIODE): up,
            waveform.vector_name("x1", "x3", waveform.DOWN_DIODE): down}


def run_folder(tmp_path, runs):
    """A run folder as the deck leaves it: the netlist and one raw file a path."""
    (tmp_path / "cells.spice").write_text(NETLIST)
    for path, columns in runs.items():
        write_raw(tmp_path / f"hbm_{path}.raw", columns)
    return tmp_path


def post(folder):
    return subprocess.run([sys.executable, "-m", "gibbon_coil.hbm", "--dir", str(folder),
                           "--netlist", str(folder / "cells.spice")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


QUIET = [0.0] * 5
ZAP = [0.0, 0.2, 1.25, 0.6, 0.05]


def four_runs():
    return {"pos_vss": currents(ZAP, ZAP, [0.0, -0.002, -0.001, 0.0, 0.0]),
            "neg_vss": currents(QUIET, [0.0, -0.001, 0.0, 0.0, 0.0], ZAP),
            "pos_vdd": currents(QUIET, ZAP, QUIET),
            "neg_vdd": currents(ZAP, QUIET, [z * 0.98 for z in ZAP])}


# --- the source -----------------------------------------------------------------------------------

def test_the_hbm_source_into_a_short_has_the_standards_waveform(tmp_path):
    need(DECK)
    source = [line for line in DECK.read_text().splitlines() if re.match(r"(?i)^[vclr]hbm\s", line)]
    assert len(source) == 4, f"expected Vhbm, Chbm, Rhbm and Lhbm in {DECK}, found {source}"
    deck = "\n".join(["* HBM source into a short", ".param vzap=2000", *source, "Vshort ZAP 0 0",
                      ".control", "set num_threads=1", "tran 0.05n 600n",
                      "let i = i(vshort)",
                      "meas tran ipeak_a max i",
                      "meas tran t10_s when i=0.1333 rise=1",
                      "meas tran t90_s when i=1.2 rise=1",
                      "meas tran i100_a find i at=100n",
                      "meas tran i400_a find i at=400n",
                      ".endc", ".end", ""])
    values = measures(ngspice(tmp_path, deck, 120))
    rise = values["t90_s"] - values["t10_s"]
    decay = 300e-9 / math.log(values["i100_a"] / values["i400_a"])
    print(f"peak {values['ipeak_a']:.4f} A, 10-90 % rise {rise * 1e9:.2f} ns, decay {decay * 1e9:.1f} ns")
    assert values["ipeak_a"] == pytest.approx(PEAK_A, rel=TOLERANCE)
    assert decay == pytest.approx(DECAY_S, rel=TOLERANCE)
    assert RISE_S[0] <= rise <= RISE_S[1]


# --- the deck's pick over the four paths -----------------------------------------------------------

def stub_deck(peaks):
    """The bench's control block on a stand-in whose pad reaches peaks[path] on each path."""
    need(DECK)
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    pos_vss, neg_vss, pos_vdd, neg_vdd = (peaks[path] for path in hbm.PATHS)
    # The returns tell the paths apart: rvss is 1 mohm while VSS is zapped.
    gain = (f"(rvss < 1 ? (vzap > 0 ? {pos_vss} : {neg_vss}) : (vzap > 0 ? {pos_vdd} : {neg_vdd})) / 2000")
    return "\n".join(["* the hbm control block on a stand-in", ".param vzap=2000 rvss=1m rvdd=10meg",
                      "Vhbm SRC 0 pwl(0 0 1n 0 1.1n {vzap})", "Vsense SRC ZAP 0", "Rzap ZAP 0 1k",
                      f"Bpad PAD 0 V = v(SRC) * {{{gain}}}", "Bout OUT 0 V = v(PAD) / 2",
                      "Rvss VSS 0 {rvss}", "Rvdd VDD 0 {rvdd}",
                      control.replace("tran 0.5n 500n", "tran 1n 20n"), ".end", ""])


@pytest.mark.parametrize("peaks, worst", [
    ({"pos_vss": 6.2, "neg_vss": 1.0, "pos_vdd": 1.1, "neg_vdd": 6.1}, 6.2),
    ({"pos_vss": 6.1, "neg_vss": 1.0, "pos_vdd": 1.1, "neg_vdd": 6.2}, 6.2),
    ({"pos_vss": 1.0, "neg_vss": 7.5, "pos_vdd": 1.1, "neg_vdd": 6.2}, 7.5),
    ({"pos_vss": 1.0, "neg_vss": 1.2, "pos_vdd": 8.5, "neg_vdd": 6.2}, 8.5),
])
def test_the_deck_prints_the_largest_pad_voltage_of_the_four_paths(tmp_path, peaks, worst):
    values = measures(ngspice(tmp_path, stub_deck(peaks), 60))
    print({name: value for name, value in values.items() if name.endswith("peak_v")})
    for path, peak in peaks.items():
        assert values[f"{path}_peak_v"] == pytest.approx(peak, rel=1e-3)
    assert values["peak_v"] == pytest.approx(worst, rel=1e-3)


# --- the post ---------------------------------------------------------------------------------------

def test_the_post_prints_each_devices_peak_and_drops_the_waveforms(tmp_path):
    folder = run_folder(tmp_path, four_runs())
    done = post(folder)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    print(values)
    assert len(values) == 12
    assert values["pos_vss_iclamp_peak_a"] == pytest.approx(1.25)
    assert values["pos_vss_idn_peak_a"] == pytest.approx(-0.002)
    assert values["neg_vss_iup_peak_a"] == pytest.approx(-0.001)
    assert values["neg_vdd_idn_peak_a"] == pytest.approx(1.225)
    assert not list(folder.glob("*.raw"))


@pytest.mark.parametrize("values, expected", [([0.0, 0.5, -0.7, 0.2, 0.0], -0.7), ([0.0, -0.5, 0.7, -0.2, 0.0], 0.7),
                                              ([0.0, 0.7, -0.5, 0.0, 0.0], 0.7), ([0.0, -0.7, 0.5, 0.0, 0.0], -0.7)])
def test_a_peak_is_the_largest_magnitude_whichever_comes_first(tmp_path, values, expected):
    runs = four_runs()
    runs["pos_vdd"] = currents(QUIET, values, QUIET)
    done = post(run_folder(tmp_path, runs))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["pos_vdd_iup_peak_a"] == pytest.approx(expected)


def spoil(folder, how):
    raw = folder / "hbm_neg_vss.raw"
    if how == "missing":
        raw.unlink()
    elif how == "garbled":
        raw.write_text("this is not a raw file\n")
    elif how == "cut short":
        raw.write_bytes(raw.read_bytes()[:-20])
    elif how == "ends early":
        write_raw(raw, currents(QUIET, ZAP, ZAP, stop=300e-9))
    elif how == "no clamp":
        (folder / "cells.spice").write_text("\n".join(line for line in NETLIST.splitlines() if "nfet" not in line))
    elif how == "no savecurrents":
        write_raw(raw, {"time": [0.0, hbm.TRAN_STOP_S], "v(pad)": [0.0, 1.0]})
    elif how == "no netlist":
        (folder / "cells.spice").unlink()


@pytest.mark.parametrize("how, words", [
    ("missing", "missing file"), ("garbled", "not an ngspice binary raw file"),
    ("cut short", "the run stopped early"), ("ends early", "not 5e-07 s"),
    ("no clamp", "no clamp device"), ("no savecurrents", "savecurrents"), ("no netlist", "missing file"),
])
def test_a_missing_or_garbled_input_fails_with_one_line(tmp_path, how, words):
    folder = run_folder(tmp_path, four_runs())
    spoil(folder, how)
    done = post(folder)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1 and words in done.stderr


# --- one zap on the extraction ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def zap(tmp_path_factory):
    """The deck's first run, the positive zap from PAD to VSS, on the extracted cells at tt and 27 C."""
    for path in (DECK, SCHEMATIC, *EXTRACTED):
        need(path)
    text = DECK.read_text()
    body = [line for line in text[:text.index(".control")].splitlines() if not line.lower().startswith(".lib")]
    control = text[text.index(".control"):text.index("write hbm_pos_vss.raw") + len("write hbm_pos_vss.raw")]
    deck = "\n".join([f".lib {LIBRARY} tt", ".temp 27", *(f".include {path}" for path in EXTRACTED),
                      *body, control, ".endc", ".end", ""])
    folder = tmp_path_factory.mktemp("hbm_zap")
    values = measures(ngspice(folder, deck, 600))
    vectors = waveform.read_raw(folder / "hbm_pos_vss.raw")
    devices = waveform.protection(EXTRACTED[0])
    peaks = {role: hbm.peak(waveform.role_current(vectors, hbm.INSTANCE, devices[role], "zap"))
             for role in ("clamp", "up", "down")}
    return values, peaks


def test_the_clamp_and_the_up_diode_carry_the_zap_that_the_source_delivers(zap):
    values, peaks = zap
    print(f"zap {values['pos_vss_izap_a']:.4f} A, clamp {peaks['clamp']:.4f} A, up-diode {peaks['up']:.4f} A, "
          f"down-diode {peaks['down']:.5f} A")
    assert peaks["clamp"] == pytest.approx(values["pos_vss_izap_a"], rel=KCL_TOLERANCE)
    assert peaks["up"] == pytest.approx(values["pos_vss_izap_a"], rel=KCL_TOLERANCE)
    assert abs(peaks["down"]) < 0.01 * values["pos_vss_izap_a"]


def test_the_esd_rule_predicts_the_benchs_pad_voltage_on_the_positive_path_to_vss(zap):
    values, _ = zap
    rule = esd.check(SCHEMATIC, pdk_root=PDK_ROOT).paths[0]
    assert rule.name == "PAD to VSS, positive"
    print(f"PAD to VSS, positive at tt: rule {rule.voltage:.3f} V, bench {values['pos_vss_peak_v']:.3f} V, "
          f"{rule.voltage / values['pos_vss_peak_v'] - 1:+.1%}")
    assert rule.voltage == pytest.approx(values["pos_vss_peak_v"], rel=RULE_TOLERANCE)
