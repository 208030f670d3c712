"""Topology study against lumped decks and hand sums."""

import functools
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from gibbon_coil import stack, topology as T
from test_handcalc import ngspice as run_ngspice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "tgmux2.spice"
SPEC = ROOT / "signoff" / "coilpad.limits.toml"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CHARACTERISE_AT = 10e6
LUMPED_COLUMNS = ("frequency", "vr", "vi", "vo")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("topology_sims")


def need_tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run make extract", pytrace=False)


@functools.cache
def corners():
    return {corner.name: corner for corner in T.spec_corners(SPEC)}


@functools.cache
def materials():
    return stack.resistor_materials(pdk_root=PDK_ROOT)


def candidate(nanohenry):
    return T.Candidate("termination", T.shortest_shape(nanohenry * 1e-9, 6e-6, "MC"), 35.0, 0.45e-12)


def ngspice(folder, deck):
    return run_ngspice(folder, deck, spiceinit=None)


@functools.cache
def characterise(folder, corner_name, level):
    """The mux's and MT's two-ports between their ends at CHARACTERISE_AT, each end held at the level.

    Port 1 is A (mux) or m (MT), port 2 OUT or VT; one copy is driven at each port and
    the currents into the held sources give the Y parameters. B is held through 50 ohm.
    """
    corner = corners()[corner_name]
    vdd = corner.vdd
    lines = [T.header(corner, PDK_ROOT), f".include {EXTRACTED}", T.switch_unit(),
             f"Vdd vdd 0 {vdd:g}", f"Vsel sel 0 {vdd:g}", f"Vb bs 0 {level:g}"]

    # Drive each copy at one port, the other port held
    for copy, select, driven in (("s1", "sel", 1), ("s2", "sel", 2), ("d1", "0", 1), ("t1", "", 1), ("t2", "", 2)):
        lines += [f"V{copy}p {copy}p 0 dc {level:g}" + (" ac 1" if driven == 1 else ""),
                  f"V{copy}q {copy}q 0 dc {level:g}" + (" ac 1" if driven == 2 else "")]
        if copy.startswith("t"):
            lines += [f"X{copy}u{unit} {copy}p {copy}q vdd 0 tgunit" for unit in range(4)]
        else:
            lines += [f"Rb{copy} bs {copy}b 50", f"X{copy} {copy}p {copy}b {select} {copy}q vdd 0 tgmux2"]

    # Read the currents into both sources
    lines += [".control", "set num_threads=1", f"ac lin 1 {CHARACTERISE_AT:g} {CHARACTERISE_AT:g}"]
    for copy, driven in (("s1", 1), ("s2", 2), ("d1", 1), ("t1", 1), ("t2", 2)):
        for port, end in ((1, "p"), (2, "q")):
            name = f"y{copy}{port}{driven}"
            lines += [f"let {name}r = real(-i(v{copy}{end}))", f"let {name}i = imag(-i(v{copy}{end}))",
                      f"print {name}r {name}i"]
    lines += [".endc", ".end"]

    # Run it and take the figures
    found = ngspice(Path(folder) / f"characterise_{corner_name}_{level:g}", "\n".join(lines) + "\n")
    y = {name[1:-1]: complex(found[name[:-1] + "r"], found[name[:-1] + "i"]) for name in found if name.endswith("r")}
    omega = 2 * math.pi * CHARACTERISE_AT
    return {
        # Mux, selected: on-resistance from A to OUT and the capacitances at A and at OUT
        "ron": -1 / y["s121"].real,
        "c_a": (y["s111"] + y["s121"]).imag / omega,
        "c_out": (y["s222"] + y["s212"]).imag / omega,
        # Mux, deselected: input capacitance at A with OUT held
        "c_a_off": y["d111"].imag / omega,
        # MT, four units: on-resistance from m to VT and the capacitance at m; VT is AC ground in the study
        "ron_mt": -1 / y["t121"].real,
        "c_mt": (y["t111"] + y["t121"]).imag / omega,
    }


def settings(folder):
    return T.Settings(out=Path(folder) / "study", extracted=EXTRACTED, pdk_root=PDK_ROOT, model="MC", workers=1)


@functools.cache
def study(folder, corner_name, level, nanohenry):
    """The study's Point of one candidate at one corner and level."""
    item = candidate(nanohenry)
    job = T.Job(T.Circuit("termination"), corners()[corner_name], level, [item])
    return T.run_deck(job, T.write_job(job, settings(folder), materials()))[item]


def elements(corner_name, nanohenry):
    """The candidate's values at a corner: RT, Cpad and the pi model's elements by name."""
    found = T.values(candidate(nanohenry), corners()[corner_name], materials(), "MC")
    return found, {name.split(".")[2]: value for name, value in found.spiral}


def test_study_point_against_lumped_deck(runs):
    need_tools()

    # Run the study at tt, mid-rail
    point = study(runs, "tt", 1.65, 5)
    mux = characterise(runs, "tt", 1.65)
    found, pi = elements("tt", 5)
    print(f"tt 1.65 V: mux Ron {mux['ron']:.2f} ohm, C_A {mux['c_a'] * 1e15:.1f} fF, "
          f"C_OUT {mux['c_out'] * 1e15:.1f} fF; MT Ron {mux['ron_mt']:.2f} ohm, C {mux['c_mt'] * 1e15:.1f} fF")
    print(f"tt: L {pi['lsp'] * 1e9:.3f} nH, Rdc {pi['rsp']:.2f} ohm, RT {found.rt:.2f} ohm")

    # Write the lumped deck
    deck = f"""* termination arrangement, lumped, tt 1.65 V
Vs src 0 ac 1
Rs src pad 50
Cpad pad 0 {found.cpad:.9e}
* spiral: pi model at its DC resistance
Lsp pad s1 {pi['lsp']:.9e}
Rsp s1 tt {pi['rsp']:.9e}
Csp pad tt {pi['csp']:.9e}
Coxa pad sa {pi['coxa']:.9e}
Csia sa 0 {pi['csia']:.9e}
Rsia sa 0 {pi['rsia']:.9e}
Coxb tt sb {pi['coxb']:.9e}
Csib sb 0 {pi['csib']:.9e}
Rsib sb 0 {pi['rsib']:.9e}
Rt tt m {found.rt:.9e}
* MT: on-resistance and capacitance at m
Rmt m 0 {mux['ron_mt']:.9e}
Cmt m 0 {mux['c_mt']:.9e}
* mux, selected: capacitance at A, Ron, capacitance at OUT
Cma pad 0 {mux['c_a']:.9e}
Rmux pad out {mux['ron']:.9e}
Cmo out 0 {mux['c_out']:.9e}
Cl out 0 {T.LOAD:g}
.control
set wr_singlescale
set wr_vecnames
ac dec {T.POINTS_PER_DECADE} {T.SWEEP_START:g} {T.SWEEP_STOP:g}
let vr = real(v(pad))
let vi = imag(v(pad))
let vo = mag(v(out))
wrdata lumped.dat vr vi vo
.endc
.end
"""

    # Run it and compare
    folder = runs / "lumped_tt"
    ngspice(folder, deck)
    vr, vi, vo = T.read_runs(folder / "lumped.dat", 1, LUMPED_COLUMNS)[0].T
    bw, s11 = T.bandwidth(T.FREQUENCY, vo), T.s11_db(T.FREQUENCY, vr + 1j * vi)
    print(f"bandwidth: study {point.bw / 1e9:.3f} GHz, lumped {bw / 1e9:.3f} GHz")
    print(f"S11: study {point.s11_selected:.2f} dB, lumped {s11:.2f} dB")
    assert bw == pytest.approx(point.bw, rel=0.15)
    assert s11 == pytest.approx(point.s11_selected, rel=0.15)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the mux branch, Ron in series with C_OUT and the 0.5 pF load, is not a pure capacitance at 1 GHz: "
    "at tt 1.65 V the study's joined S11 is -11.48 dB and R 46.39 ohm parallel C 1969 fF gives -10.82 dB, "
    "0.65 dB apart against 0.2 dB; with the mux in that deck replaced by its capacitance at 10 MHz the "
    "deck and the closed form agree within 0.01 dB"))
def test_joined_s11_against_r_parallel_c(runs):
    need_tools()

    # Run the joined deck, then again for its data
    job = T.Job(T.Circuit("termination"), corners()["tt"], 1.65, [T.joined_of(candidate(5))], joined=True)
    deck = T.write_job(job, settings(runs), materials())
    s11_joined = T.run_deck(job, deck)[job.items[0]][1]
    ngspice(deck.parent, deck.read_text())
    jr, ji, _ = T.read_runs(deck.parent / T.DATA_FILE, 1, T.JOINED_COLUMNS)[0].T

    # Take R and C at 1 MHz
    vpad = jr + 1j * ji
    z = T.Z0 * vpad[0] / (1 - vpad[0])
    r, c = z.real, (1 / z).imag / (2 * math.pi * T.FREQUENCY[0])
    z_rc = r / (1 + 2j * math.pi * T.FREQUENCY * r * c)
    s11_rc = T.s11_db(T.FREQUENCY, z_rc / (z_rc + T.Z0))
    print(f"joined at tt 1.65 V: R {r:.2f} ohm, C {c * 1e15:.1f} fF at 1 MHz")
    print(f"joined S11: study {s11_joined:.2f} dB, R parallel C {s11_rc:.2f} dB")
    assert abs(s11_rc - s11_joined) <= 0.2


def hand_s11(frequency, found, pi, mux, state):
    """The worst S11 of the termination arrangement by hand, in dB."""
    omega = 2 * math.pi * frequency
    y = (1 / (pi["rsp"] + 1j * omega * pi["lsp"] + found.rt + mux["ron_mt"])
         + 1j * omega * (found.cpad + pi["coxa"]))
    if state == "selected":
        y = y + 1j * omega * mux["c_a"] + 1 / (mux["ron"] + 1 / (1j * omega * (mux["c_out"] + T.LOAD)))
    else:
        y = y + 1j * omega * mux["c_a_off"]
    return float(20 * np.log10(np.abs((1 - T.Z0 * y) / (1 + T.Z0 * y))).max())


@pytest.mark.parametrize("state", [
    pytest.param("selected", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "the hand sum takes the substrate at PAD as Cox alone; the pi model's Rsi in series with it and the "
        "substrate branch at the far end account for 0.6 dB: study -16.20 dB, by hand -15.50 dB, 0.5 dB allowed"))),
    pytest.param("deselected", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "the hand sum leaves out the skin excess (0.4 dB here) and Rsi in series with Cox (0.2 dB): "
        "study -11.86 dB, by hand -11.27 dB, 0.5 dB allowed")))])
def test_s11_by_hand_at_the_review_case(runs, state):
    need_tools()

    # Run the study and the characterisation at ff_cold, pad at 0 V
    point = study(runs, "ff_cold", 0.0, 6)
    mux = characterise(runs, "ff_cold", 0.0)
    found, pi = elements("ff_cold", 6)
    print(f"ff_cold 0 V: mux Ron {mux['ron']:.2f} ohm, C_A {mux['c_a'] * 1e15:.1f} fF, "
          f"C_OUT {mux['c_out'] * 1e15:.1f} fF, C_A off {mux['c_a_off'] * 1e15:.1f} fF; "
          f"MT Ron {mux['ron_mt']:.2f} ohm")
    print(f"ff_cold: L {pi['lsp'] * 1e9:.3f} nH, Rdc {pi['rsp']:.2f} ohm, RT {found.rt:.2f} ohm, "
          f"Cox at A {pi['coxa'] * 1e15:.1f} fF")

    # Sum the admittance at PAD up to 1 GHz
    frequency = np.append(T.FREQUENCY[T.FREQUENCY < T.S11_STOP], T.S11_STOP)
    by_hand = hand_s11(frequency, found, pi, mux, state)
    studied = point.s11_selected if state == "selected" else point.s11_deselected
    print(f"S11 {state}: study {studied:.2f} dB, by hand {by_hand:.2f} dB")
    assert abs(by_hand - studied) <= 0.5


def test_deselected_s11_worse_at_the_review_case(runs):
    need_tools()
    point = study(runs, "ff_cold", 0.0, 6)
    print(f"ff_cold 0 V, 6 nH: S11 selected {point.s11_selected:.2f} dB, deselected {point.s11_deselected:.2f} dB")
    assert point.s11_deselected > point.s11_selected


def hand_s11_whole(frequency, found, pi_model, mux, state):
    """The worst S11 by hand with the pi model's whole two-port: skin excess and both substrate branches."""
    omega = 2 * math.pi * frequency
    y = pi_model.y(frequency)
    # Close port B with RT and MT (its Ron beside its capacitance to the AC-grounded VT)
    z_b = found.rt + 1 / (1 / mux["ron_mt"] + 1j * omega * mux["c_mt"])
    y_in = y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / (y[:, 1, 1] + 1 / z_b) + 1j * omega * found.cpad
    if state == "selected":
        y_in = y_in + 1j * omega * mux["c_a"] + 1 / (mux["ron"] + 1 / (1j * omega * (mux["c_out"] + T.LOAD)))
    else:
        y_in = y_in + 1j * omega * mux["c_a_off"]
    return float(20 * np.log10(np.abs((1 - T.Z0 * y_in) / (1 + T.Z0 * y_in))).max())


@pytest.mark.parametrize("state", ["selected", "deselected"])
def test_s11_by_hand_with_the_whole_pi_model(runs, state):
    need_tools()

    # Run the study and the characterisation at ff_cold, pad at 0 V
    point = study(runs, "ff_cold", 0.0, 6)
    mux = characterise(runs, "ff_cold", 0.0)
    found, _ = elements("ff_cold", 6)
    pi_model = T._pi(candidate(6).spiral, corners()["ff_cold"].pi, "MC")

    # Sum the admittance at PAD up to 1 GHz
    frequency = np.append(T.FREQUENCY[T.FREQUENCY < T.S11_STOP], T.S11_STOP)
    by_hand = hand_s11_whole(frequency, found, pi_model, mux, state)
    studied = point.s11_selected if state == "selected" else point.s11_deselected
    print(f"S11 {state}, whole pi model: study {studied:.2f} dB, by hand {by_hand:.2f} dB")
    assert abs(by_hand - studied) <= 0.5
