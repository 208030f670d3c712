"""Sizing against a lumped deck."""

import math
import shutil
from pathlib import Path

import pytest

from gibbon_coil import size, stack, topology as T
from test_handcalc import ngspice as run_ngspice
from test_topology_sims import CHARACTERISE_AT, LUMPED_COLUMNS, PDK_ROOT, SPEC

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("padesd", "tgmux2")
CORNER, LEVEL = "tt", 1.65
# d_out 214 um, 4 turns, w 12 um, s 1.6 um
SHAPE = (2140, 16, 12e-6, 16)
TOLERANCE = 0.15


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("size_sims")


def need_tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)
    for cell in CELLS:
        if not (EXTRACTED / f"{cell}.spice").is_file():
            pytest.fail(f"{EXTRACTED / cell}.spice is missing: run make extract", pytrace=False)


def corner_named(name):
    return {corner.name: corner for corner in T.spec_corners(SPEC)}[name]


def ngspice(folder, deck):
    return run_ngspice(folder, deck, spiceinit=None)


def characterise(folder, corner, level):
    """The cells at CHARACTERISE_AT, every port held at the level: the pad at PAD with TT open, the termination
    into TT, and the mux, selected, as Ron between its capacitances at A and at OUT."""
    lines = [T.header(corner, PDK_ROOT), *(f".include {EXTRACTED / cell}.spice" for cell in CELLS),
             f"Vdd vdd 0 {corner.vdd:g}", f"Vlev lev 0 {level:g}"]

    # Drive PAD of one pad, TT of another
    lines += [f"Vpad pp 0 dc {level:g} ac 1", "Xpad pp popen lev vdd vdd 0 padesd",
              f"Vheld tp 0 {level:g}", f"Vterm tt 0 dc {level:g} ac 1", "Xterm tp tt lev vdd vdd 0 padesd"]

    # Drive A of one mux, OUT of another, B held through 50 ohm
    for copy, driven in (("m1", "a"), ("m2", "o")):
        lines += [f"V{copy}a {copy}a 0 dc {level:g}" + (" ac 1" if driven == "a" else ""),
                  f"V{copy}o {copy}o 0 dc {level:g}" + (" ac 1" if driven == "o" else ""),
                  f"R{copy}b lev {copy}b 50", f"X{copy} {copy}a {copy}b vdd {copy}o vdd 0 tgmux2"]

    # Read the currents into the sources
    lines += [".control", "set num_threads=1", f"ac lin 1 {CHARACTERISE_AT:g} {CHARACTERISE_AT:g}"]
    for name, source in (("ypad", "vpad"), ("yterm", "vterm"), ("y11", "vm1a"), ("y21", "vm1o"),
                         ("y22", "vm2o"), ("y12", "vm2a")):
        lines += [f"let {name}r = real(-i({source}))", f"let {name}i = imag(-i({source}))",
                  f"print {name}r {name}i"]
    lines += [".endc", ".end"]

    # Run it and take the elements
    found = ngspice(Path(folder) / "characterise", "\n".join(lines) + "\n")
    y = {name[:-1]: complex(found[name], found[name[:-1] + "i"]) for name in found if name.endswith("r")}
    omega = 2 * math.pi * CHARACTERISE_AT
    return {"c_pad": y["ypad"].imag / omega,
            "r_term": 1 / y["yterm"].real, "c_term": y["yterm"].imag / omega,
            "ron": -1 / y["y21"].real,
            "c_a": (y["y11"] + y["y21"]).imag / omega, "c_out": (y["y22"] + y["y12"]).imag / omega}


def lumped_deck(pi, cells):
    return f"""* the sized spiral's block, lumped, {CORNER} {LEVEL:g} V
Vs src 0 ac 1
Rs src pad 50
Cpad pad 0 {cells['c_pad']:.9e}
* spiral: pi model at its DC resistance
Lsp pad s1 {pi.l_series:.9e}
Rsp s1 tt {pi.r_dc:.9e}
Csp pad tt {pi.cs:.9e}
Coxa pad sa {pi.cox[0]:.9e}
Csia sa 0 {pi.csi[0]:.9e}
Rsia sa 0 {pi.rsi[0]:.9e}
Coxb tt sb {pi.cox[1]:.9e}
Csib sb 0 {pi.csi[1]:.9e}
Rsib sb 0 {pi.rsi[1]:.9e}
* termination: RT and MT to VT, with the capacitance at mid as TT sees it through RT
Rterm tt 0 {cells['r_term']:.9e}
Cterm tt 0 {cells['c_term']:.9e}
* mux, selected: capacitance at A, Ron, capacitance at OUT
Cma pad 0 {cells['c_a']:.9e}
Rmux pad out {cells['ron']:.9e}
Cmo out 0 {cells['c_out']:.9e}
Cl out 0 {T.LOAD:g}
.control
set num_threads=1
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


def test_sized_shape_against_lumped_deck(runs):
    need_tools()
    corner = corner_named(CORNER)
    spiral = size.shape(*SHAPE)
    pi = size.build_pis(spiral, [corner], stack.read(), "MC")[CORNER]
    settings = size.Settings(out=runs / "size", extracted=EXTRACTED, pdk_root=PDK_ROOT, model="MC", workers=1)

    # Run the sizing's screen and its direct deck
    print(f"\nsizing: {size.describe(spiral)} at {CORNER}, {LEVEL:g} V")
    joined = size.joined_job(corner, (LEVEL,), settings)
    network = size.network_job(corner, (LEVEL,), settings)
    screened = size.screen(spiral, {CORNER: pi}, {CORNER: network}, {CORNER: joined}, (LEVEL,),
                           scales=(1.0,)).points[1.0][CORNER][LEVEL]
    direct = size.direct_job(corner, (LEVEL,), [(pi, 1.0)], joined, settings)[(spiral, 1.0)][LEVEL]

    # Characterise the cells
    cells = characterise(runs, corner, LEVEL)
    print(f"pad: C at PAD {cells['c_pad'] * 1e15:.1f} fF; termination into TT: R {cells['r_term']:.2f} ohm, "
          f"C {cells['c_term'] * 1e15:.1f} fF")
    print(f"mux, selected: Ron {cells['ron']:.2f} ohm, C_A {cells['c_a'] * 1e15:.1f} fF, "
          f"C_OUT {cells['c_out'] * 1e15:.1f} fF")
    print(f"spiral: Ls + Llead {pi.l_series * 1e9:.3f} nH, Rdc {pi.r_dc:.2f} ohm, Cs {pi.cs * 1e15:.1f} fF, "
          f"Cox {pi.cox[0] * 1e15:.1f} and {pi.cox[1] * 1e15:.1f} fF, Csi {pi.csi[0] * 1e15:.1f} and "
          f"{pi.csi[1] * 1e15:.1f} fF, Rsi {pi.rsi[0]:.0f} and {pi.rsi[1]:.0f} ohm")

    # Run the lumped deck
    folder = runs / "lumped"
    ngspice(folder, lumped_deck(pi, cells))
    vr, vi, vo = T.read_runs(folder / "lumped.dat", 1, LUMPED_COLUMNS)[0].T
    bw, s11 = T.bandwidth(T.FREQUENCY, vo), T.s11_db(T.FREQUENCY, vr + 1j * vi)
    assert bw is not None, f"the lumped deck's gain does not fall 3 dB by {T.SWEEP_STOP:g} Hz"

    # Compare
    for name, point in (("direct deck", direct), ("screen", screened)):
        print(f"bandwidth: {name} {point.bw / 1e9:.3f} GHz, lumped {bw / 1e9:.3f} GHz")
        print(f"S11 selected: {name} {point.s11_selected:.2f} dB, lumped {s11:.2f} dB")
    assert bw == pytest.approx(direct.bw, rel=TOLERANCE)
    assert s11 == pytest.approx(direct.s11_selected, rel=TOLERANCE)
