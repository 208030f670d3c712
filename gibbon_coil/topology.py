"""Topology study of the spiral and the termination."""

import concurrent.futures
import functools
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from gibbon_coil import geometry, models, pimodel, stack

UM, NH, PF = 1e-6, 1e-9, 1e-12
Z0 = 50.0
LOAD = 0.5e-12
LEVELS_V = (0.0, 0.825, 1.65, 2.475, 3.3)

# The AC sweep of every run: 1 MHz to 20 GHz, 50 points a decade; S11 is judged up to 1 GHz
SWEEP_START, SWEEP_STOP, POINTS_PER_DECADE = 1e6, 20e9, 50
S11_STOP = 1e9
# ngspice spreads the points evenly in log frequency so that the last lands on the stop
FREQUENCY = np.logspace(math.log10(SWEEP_START), math.log10(SWEEP_STOP),
                        int(math.log10(SWEEP_STOP / SWEEP_START) * POINTS_PER_DECADE) + 1)
# ngspice prints the frequency to 9 significant digits
FREQUENCY_TOL = 1e-6

# The rules that the sizing shares: near ties in gain go to the lesser peaking, and the Ls margin
GAIN_TIE = 0.02
L_SCALES = (0.9, 1.1)
NEAR_BEST = 0.05

# The switch unit: one channel of the mux, an n and a p g5v0d10v5 device at L 0.5 um
UNIT_N_W, UNIT_N_NF = 100, 10
UNIT_P_W, UNIT_P_NF = 250, 25
UNIT_L = 0.5

ARRANGEMENTS = ("termination", "series_pad", "series_behind", "split", "tcoil")
ARRANGEMENT_TEXT = {
    "termination": "termination spiral: PAD, spiral, RT, MT, VT, the mux on PAD",
    "series_pad": "series spiral from PAD to the mux, termination at PAD",
    "series_behind": "series spiral from PAD to the mux, termination behind it at X",
    "split": "series spiral from PAD to the mux, RT at PAD and RTO at the mux output",
    "tcoil": "bridged T-coil, PAD at one end, the pad's capacitance and the mux on the tap (reference)",
}
MUXES = ("extracted", "wide", "narrow")
MUX_TEXT = {"extracted": "the extracted tgmux2",
            "wide": "two extracted tgmux2 in parallel (twice the width)",
            "narrow": "the extracted tgmux2 with every other channel finger left out and half its wiring capacitance "
                      "(estimate)"}

# The bridged T-coil of the reference: coupling factor, and its halves and bridge for a tap capacitance C
# and a termination R: L1 = L2 = R^2 C / (2 (1 + k)), Cb = C (1 - k) / (4 (1 + k))
TCOIL_K = 1 / 3


class TopologyError(Exception):
    """The study cannot go on; str() is one line that names the thing and the value."""


# The specification

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float

    @property
    def pi(self):
        return pimodel.Corner(self.name, self.res, self.cap, self.temp)


@dataclass(frozen=True)
class Limits:
    bw_ghz: float  # at least
    gain: float  # at least
    s11_db: float  # at most
    leakage_na: float = math.inf  # the pad's leakage, at most


def _spec(path):
    return stack.read_specification(path, TopologyError)


def spec_corners(path):
    corners = []
    for entry in _spec(path).get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], entry.get("res", "typical"), entry.get("cap", "typical"),
                            float(entry["temp"]), float(entry["vdd"]))
        except (KeyError, TypeError, ValueError):
            raise TopologyError(f"{path}: a [[corner]] without a name, process, temperature or supply: "
                                f"{entry!r}") from None
        if corner.res not in stack.CORNERS or corner.cap not in stack.CORNERS:
            raise TopologyError(f"{path}: corner {corner.name} has res {corner.res!r} and cap {corner.cap!r}, "
                                f"not each one of {', '.join(stack.CORNERS)}")
        corners.append(corner)
    if not corners:
        raise TopologyError(f"{path}: no [[corner]]")
    return tuple(corners)


def spec_limits(path):
    rows = {entry.get("name"): entry for entry in _spec(path).get("spec", [])}
    try:
        return Limits(float(rows["bandwidth"]["min"]), float(rows["bandwidth_gain"]["min"]),
                      float(rows["s11"]["max"]), float(rows["pad_leakage"]["max"]))
    except (KeyError, TypeError, ValueError):
        raise TopologyError(f"{path}: the rows bandwidth (min), bandwidth_gain (min), s11 (max) and pad_leakage "
                            f"(max) are not all there") from None


# Candidates and circuits

@dataclass(frozen=True)
class Candidate:
    """One point of the study; resistances are nominal (typical corner, 27 C), SI units."""

    arrangement: str
    spiral: geometry.Spiral | None  # None for the T-coil
    rt: float
    cpad: float
    material: str = "poly"
    rto: float = 0.0  # the split's output termination
    l_scale: float = 1.0  # Ls and Llead together, for the Ls margin
    tap: float = 0.0  # the T-coil's design capacitance on its tap

    def label(self):
        parts = [self.arrangement]
        if self.spiral is not None:
            s = self.spiral
            parts.append(f"d{s.d_out / UM:g}_n{s.n:g}_w{s.w / UM:g}_s{s.s / UM:g}")
        if self.arrangement == "tcoil":
            parts.append(f"tap{self.tap / PF:g}p")
        parts.append(f"rt{self.rt:g}{'' if self.material == 'poly' else self.material}")
        if self.arrangement == "split":
            parts.append(f"rto{self.rto:g}")
        parts.append(f"c{self.cpad / PF:g}p")
        if self.l_scale != 1.0:
            parts.append(f"x{self.l_scale:g}")
        return "_".join(parts)


@dataclass(frozen=True)
class Switch:
    """One transmission gate of MT and of RTO's switch: each device's width and length in um, its fingers, and
    the resistance from each gate to its rail in ohm (0: the gates on the rails)."""

    n_w: float = UNIT_N_W
    n_nf: int = UNIT_N_NF
    n_l: float = UNIT_L
    p_w: float = UNIT_P_W
    p_nf: int = UNIT_P_NF
    p_l: float = UNIT_L
    gate_r: float = 0.0

    def label(self):
        return (f"n{self.n_w:g}f{self.n_nf}l{self.n_l:g}_p{self.p_w:g}f{self.p_nf}l{self.p_l:g}"
                + (f"_g{self.gate_r:g}" if self.gate_r else ""))

    def area(self):
        """The gate area of the n and of the p device, in um^2."""
        return self.n_w * self.n_l, self.p_w * self.p_l


UNIT = Switch()


@dataclass(frozen=True)
class Circuit:
    """What a deck holds besides the candidates: the arrangement, the mux and the switches."""

    arrangement: str
    mux: str = "extracted"
    mt_units: int = 4
    mto_units: int = 2
    switch: Switch = UNIT

    def label(self):
        return f"{self.arrangement}_{self.mux}_mt{self.mt_units}" + (
            f"_mto{self.mto_units}" if self.arrangement == "split" else "") + (
            "" if self.switch == UNIT else f"_{self.switch.label()}")


def tcoil_values(tap, resistance=Z0, k=TCOIL_K):
    """L1 (= L2) and Cb of a bridged T-coil for a tap capacitance and a termination."""
    return resistance ** 2 * tap / (2 * (1 + k)), tap * (1 - k) / (4 * (1 + k))


# Spirals

@functools.lru_cache(maxsize=None)
def shortest_shape(target, width, model, space=geometry.MET5_MIN_SPACE, d_out_max=250e-6):
    """The drawable spiral at `width` and `space` whose closed-form Ls lies within 2 % of `target`
    with the shortest centre line, among those whose pi model can be built (Ls within 5 % of the
    Greenhouse sum, leads drawable); d_out in whole um, turns in quarters from 2 to 8."""
    found = []
    for quarters in range(8, 33):
        n = quarters / 4
        for d_um in range(40, int(round(d_out_max / UM)) + 1):
            try:
                spiral = geometry.square_spiral(d_um * UM, n, width, space)
                if abs(models.inductance(model, spiral) / target - 1) <= 0.02:
                    found.append((geometry.centre_length(spiral), d_um, spiral))
            except geometry.ShapeError:
                continue
    typical = pimodel.Corner("typical", "typical", "typical", stack.NGSPICE_TNOM)
    for _, _, spiral in sorted(found, key=lambda entry: entry[:2]):
        try:
            pimodel.build(spiral, _stack_values(), typical, model)
        except (pimodel.PiError, geometry.ShapeError):
            continue
        return spiral
    raise TopologyError(f"no drawable spiral of {target / NH:g} nH at w {width / UM:g} um, "
                        f"s {space / UM:g} um and d_out up to {d_out_max / UM:g} um")


# Deck text

def header(corner, pdk_root):
    """The kit's models at a corner, as signoff includes them."""
    base = Path(pdk_root) / "sky130A/libs.tech/combined"
    res = {"typical": "nom"}.get(corner.res, corner.res)
    cap = {"typical": "nom"}.get(corner.cap, corner.cap)
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/res_{corner.res}__cap_{corner.cap}.spice", f"rescap/res_{corner.res}__cap_{corner.cap}__lin.spice"]
    lines = [f"* topology study at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"res {corner.res}, cap {corner.cap}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in files:
        path = base / name
        if not path.is_file():
            raise TopologyError(f"missing kit file: {path}")
        lines.append(f".include {path}")
    lines += [f".temp {corner.temp:g}", ".option seed=1"]
    return "\n".join(lines)


def _device(name, drain, gate, source, body, kind, width, fingers, length=UNIT_L):
    per = "int((nf+1)/2) * W/nf * 0.29", "int((nf+2)/2) * W/nf * 0.29"
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_g5v0d10v5 L={length:g} W={width:g} "
            f"nf={fingers} ad='{per[0]}' as='{per[1]}' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")


def switch_unit(switch=UNIT):
    """One transmission gate, on: the n gate at VDD, the p gate at VSS, each directly or through gate_r."""
    gates = [f"Rgn VDD GN {switch.gate_r:g}", f"Rgp VSS GP {switch.gate_r:g}"] if switch.gate_r else []
    n_gate, p_gate = ("GN", "GP") if switch.gate_r else ("VDD", "VSS")
    return "\n".join([".subckt tgunit P Q VDD VSS", *gates,
                      _device("XN", "P", n_gate, "Q", "VSS", "nfet", switch.n_w, switch.n_nf, switch.n_l),
                      _device("XP", "P", p_gate, "Q", "VDD", "pfet", switch.p_w, switch.p_nf, switch.p_l),
                      ".ends tgunit"])


def narrow_mux(extracted):
    """tgmux2_narrow: the extracted tgmux2 with every other finger of each channel device left out and half its
    wiring capacitance, an estimate of a mux of half the width."""
    try:
        lines = Path(extracted).read_text().splitlines()
    except OSError:
        raise TopologyError(f"missing extraction: {extracted}") from None
    kept, caps, seen = [], [], {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].startswith("X") and len(words) > 5:
            # Group the fingers by channel: the two ends and the gate
            terminals = frozenset((words[1].upper(), words[3].upper()))
            channel = terminals in ({"A", "OUT"}, {"B", "OUT"})
            group = (terminals, words[2].upper(), words[5])
            index = seen.get(group, 0)
            seen[group] = index + 1
            if not channel or index % 2 == 0:
                kept.append(line)
        elif words[0].startswith("Cw") and len(words) == 4:
            caps.append(f"{words[0]} {words[1]} {words[2]} {float(words[3]) / 2:.6e}")
    channels = [group for group in seen if group[0] in ({"A", "OUT"}, {"B", "OUT"})]
    if len(channels) != 4 or not caps:
        raise TopologyError(f"{extracted}: expected the four channel devices of tgmux2 and its wiring capacitors, "
                            f"found {len(channels)} channels and {len(caps)} capacitors")
    return "\n".join([".subckt tgmux2_narrow A B SEL OUT VDD VSS", *kept, *caps, ".ends tgmux2_narrow"])


def _mux_lines(mux, a_node):
    if mux == "extracted":
        return [f"Xmux {a_node} b SEL out VDD 0 tgmux2"]
    if mux == "wide":
        return [f"Xmux1 {a_node} b SEL out VDD 0 tgmux2", f"Xmux2 {a_node} b SEL out VDD 0 tgmux2"]
    if mux == "narrow":
        return [f"Xmux {a_node} b SEL out VDD 0 tgmux2_narrow"]
    raise TopologyError(f"unknown mux {mux!r}; the muxes are {', '.join(MUXES)}")


def _skin(resistivity, thickness):
    """k(f) - 1 of a metal in ngspice's terms, with hertz the AC frequency."""
    c = thickness * math.sqrt(math.pi * models.MU0 / resistivity)
    x = f"{c:.9e}*sqrt(hertz)"
    return f"(hertz < 1 ? 0 : {x} / (1 - exp(-{x})) - 1)"


def copy_text(circuit, joined, skin5, skin4):
    """One copy of the block as a subcircuit: PAD driven from 50 ohm at the level, INB held through 50 ohm."""
    name = f"copy_{'j' if joined else 's'}"
    arrangement = circuit.arrangement
    lines = [f".subckt {name} VLEV SEL VDD R5 R4",
             "Vs src VLEV dc 0 ac 1", "Rs src pad 50",
             "Vb bsrc VLEV 0", "Rb bsrc b 50", f"Cl out 0 {LOAD:g}"]

    # Place the spiral between P and Q, or join them
    def spiral(p, q):
        if joined:
            return [f"Vjoin {p} {q} 0"]
        return [f"Lsp {p} s1 1n", "Rsp s1 s2 1",
                f"Bsk s2 s3 V = i(Vsk) * (v(R5) * {skin5} + v(R4) * {skin4})", f"Vsk s3 {q} 0",
                f"Csp {p} {q} 1f", f"Coxa {p} sa 1f", "Csia sa 0 1f", "Rsia sa 0 1k",
                f"Coxb {q} sb 1f", "Csib sb 0 1f", "Rsib sb 0 1k"]

    def termination(node, name_r="Rt", units=circuit.mt_units, tag="m"):
        return [f"{name_r} {node} {tag} 35"] + [f"X{tag}{index} {tag} VLEV VDD 0 tgunit" for index in range(units)]

    if arrangement == "termination":
        lines += ["Cpad pad 0 0.45p", *spiral("pad", "tt"), *termination("tt"), *_mux_lines(circuit.mux, "pad")]
    elif arrangement == "series_pad":
        lines += ["Cpad pad 0 0.45p", *termination("pad"), *spiral("pad", "x"), *_mux_lines(circuit.mux, "x")]
    elif arrangement == "series_behind":
        lines += ["Cpad pad 0 0.45p", *spiral("pad", "x"), *termination("x"), *_mux_lines(circuit.mux, "x")]
    elif arrangement == "split":
        lines += ["Cpad pad 0 0.45p", *termination("pad"), *spiral("pad", "x"), *_mux_lines(circuit.mux, "x"),
                  *termination("out", "Rto", circuit.mto_units, "mo")]
    elif arrangement == "tcoil":
        if joined:
            lines += ["Vjoin1 pad tap 0", "Vjoin2 tap e 0"]
        else:
            lines += ["L1 pad tap 1n", "L2 tap e 1n", f"Kc L1 L2 {TCOIL_K:.9f}", "Cb pad e 1f"]
        lines += ["Cpad tap 0 0.45p", *termination("e"), *_mux_lines(circuit.mux, "tap")]
    else:
        raise TopologyError(f"unknown arrangement {arrangement!r}; the arrangements are {', '.join(ARRANGEMENTS)}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


@dataclass(frozen=True)
class Joined:
    """A candidate's reference: the same block with the spiral's ends joined (the T-coil's coil removed)."""

    arrangement: str
    rt: float
    cpad: float
    material: str = "poly"
    rto: float = 0.0

    def label(self):
        return f"{self.arrangement}_joined_rt{self.rt:g}{'' if self.material == 'poly' else self.material}" + (
            f"_rto{self.rto:g}" if self.arrangement == "split" else "") + f"_c{self.cpad / PF:g}p"


def joined_of(candidate):
    return Joined(candidate.arrangement, candidate.rt, candidate.cpad, candidate.material, candidate.rto)


@dataclass(frozen=True)
class Values:
    """The element values of one run at one corner; `spiral` pairs element names with values."""

    rt: float
    cpad: float
    rto: float = 0.0
    spiral: tuple = ()
    r5: float = 0.0  # the met5 and met4 resistance whose skin excess B carries
    r4: float = 0.0


def values(item, corner, materials, model):
    """A Candidate's or a Joined's element values at a corner: the spiral's pi model there, and RT and RTO
    with their material's spread."""
    if item.material not in materials:
        raise TopologyError(f"unknown material {item.material!r}; the materials are {', '.join(materials)}")
    factor = materials[item.material].factor(corner.res, corner.temp)
    base = Values(item.rt * factor, item.cpad, item.rto * factor)
    if isinstance(item, Joined):
        return base
    if item.arrangement == "tcoil":
        l_half, bridge = tcoil_values(item.tap)
        return replace(base, spiral=(("l.{}.l1", l_half * item.l_scale), ("l.{}.l2", l_half * item.l_scale),
                                     ("c.{}.cb", bridge)))
    pi = _pi(item.spiral, corner.pi, model)
    elements = (("l.{}.lsp", pi.l_series * item.l_scale), ("r.{}.rsp", pi.r_dc), ("c.{}.csp", pi.cs),
                ("c.{}.coxa", pi.cox[0]), ("c.{}.csia", pi.csi[0]), ("r.{}.rsia", pi.rsi[0]),
                ("c.{}.coxb", pi.cox[1]), ("c.{}.csib", pi.csi[1]), ("r.{}.rsib", pi.rsi[1]))
    return replace(base, spiral=elements, r5=pi.r5_dc + pi.r5_lead, r4=pi.r4_dc + pi.r4_lead)


_PI = {}


def _pi(spiral, corner, model):
    key = (spiral, corner, model)
    if key not in _PI:
        try:
            _PI[key] = pimodel.build(spiral, _stack_values(), corner, model)
        except pimodel.PiError as error:
            raise TopologyError(f"spiral d_out {spiral.d_out / UM:g} um, {spiral.n:g} turns, "
                                f"w {spiral.w / UM:g} um: {error}") from None
    return _PI[key]


@functools.lru_cache(maxsize=None)
def _stack_values():
    return stack.read()


def skin_terms(corner):
    """The skin-effect excess of met5 and met4 at a corner, as ngspice expressions."""
    metals = _stack_values()
    met5, met4 = metals["met5"], metals["met4"]
    rho5 = met5.resistance.sheet_at(corner.res, corner.temp) * met5.thickness.value
    rho4 = met4.resistance.sheet_at(corner.res, corner.temp) * met4.thickness.value
    return _skin(rho5, met5.thickness.value), _skin(rho4, met4.thickness.value)


# A spiral deck holds two copies, the pad's channel selected and deselected; a joined deck one,
# selected. The joined copy is a deck of its own because ngspice loads every device again at each
# frequency where a B source reads hertz, which makes a spiral's run about ten times slower.
SPIRAL_COLUMNS = ("frequency", "sr", "si", "dr", "di", "so")
JOINED_COLUMNS = ("frequency", "jr", "ji", "jo")
DATA_FILE = "topology.dat"


def deck_text(circuit, corner, level, runs, cells, pdk_root, joined=False):
    """The deck of one circuit at one corner and pad level; `runs` is a list of Values, one AC run each."""
    skin5, skin4 = skin_terms(corner)
    copies = ("xj",) if joined else ("xs", "xd")
    instances = (["xj lev sel vdd r5 r4 copy_j"] if joined
                 else ["xs lev sel vdd r5 r4 copy_s", "xd lev 0 vdd r5 r4 copy_s"])
    lines = [header(corner, pdk_root), cells, switch_unit(circuit.switch), copy_text(circuit, joined, skin5, skin4),
             f"Vdd vdd 0 {corner.vdd:g}", f"Vsel sel 0 {corner.vdd:g}", f"Vlev lev 0 {level:g}",
             "Vr5 r5 0 0", "Vr4 r4 0 0", *instances,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, run in enumerate(runs):
        lines.append(f"* run {index}")
        for copy in copies:
            lines += [f"alter r.{copy}.rt = {run.rt:.9e}", f"alter c.{copy}.cpad = {run.cpad:.9e}"]
            if circuit.arrangement == "split":
                lines.append(f"alter r.{copy}.rto = {run.rto:.9e}")
            lines += [f"alter {element.format(copy)} = {value:.9e}" for element, value in run.spiral]
        if run.spiral and circuit.arrangement != "tcoil":
            lines += [f"alter vr5 dc = {run.r5:.9e}", f"alter vr4 dc = {run.r4:.9e}"]
        lines.append(f"ac dec {POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}")
        if joined:
            lines += ["let jr = real(v(xj.pad))", "let ji = imag(v(xj.pad))", "let jo = mag(v(xj.out))",
                      f"wrdata {DATA_FILE} jr ji jo"]
        else:
            lines += ["let sr = real(v(xs.pad))", "let si = imag(v(xs.pad))",
                      "let dr = real(v(xd.pad))", "let di = imag(v(xd.pad))", "let so = mag(v(xs.out))",
                      f"wrdata {DATA_FILE} sr si dr di so"]
        if index == 0:
            lines += ["set appendwrite", "unset wr_vecnames"]
        lines.append("destroy all")
    lines += [f"echo topology_runs = {len(runs)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reading a run

def read_runs(path, count, columns):
    """The data of `count` runs, shape (count, len(FREQUENCY), len(columns) - 1); TopologyError on any gap."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise TopologyError(f"{path}: missing file (ngspice wrote no data)") from None
    lines = text.splitlines()
    if not lines or tuple(lines[0].split()) != columns:
        raise TopologyError(f"{path}: line 1: header {lines[0].strip() if lines else '(none)'!r}, "
                            f"expected {' '.join(columns)!r}")
    expected = count * len(FREQUENCY)
    if len(lines) - 1 != expected:
        raise TopologyError(f"{path}: {len(lines) - 1} data lines, expected {expected} "
                            f"({count} runs of {len(FREQUENCY)} points)")
    try:
        data = np.array(" ".join(lines[1:]).split(), dtype=float)
    except ValueError:
        for number, line in enumerate(lines[1:], start=2):
            try:
                [float(word) for word in line.split()]
            except ValueError:
                raise TopologyError(f"{path}: line {number}: not a number in {line.strip()!r}") from None
        raise
    if data.size != expected * len(columns):
        for number, line in enumerate(lines[1:], start=2):
            if len(line.split()) != len(columns):
                raise TopologyError(f"{path}: line {number}: {len(line.split())} fields, expected {len(columns)}")
    if not np.all(np.isfinite(data)):
        raise TopologyError(f"{path}: a value that is not finite")
    data = data.reshape(count, len(FREQUENCY), len(columns))
    if np.any(np.abs(data[:, :, 0] / FREQUENCY - 1) > FREQUENCY_TOL):
        raise TopologyError(f"{path}: a run's frequencies are not the sweep from {SWEEP_START:g} to "
                            f"{SWEEP_STOP:g} Hz at {POINTS_PER_DECADE} points a decade")
    return data[:, :, 1:]


# Figures

def bandwidth(frequency, magnitude):
    """The first frequency where the gain falls 3 dB under its value at the first point, or None.

    Placed between the two grid points by linear interpolation of dB in log frequency.
    """
    db = 20 * np.log10(np.asarray(magnitude, dtype=float))
    target = db[0] - 20 * math.log10(math.sqrt(2))
    below = np.nonzero(db < target)[0]
    if len(below) == 0:
        return None
    i = below[0]
    if i == 0:
        return float(frequency[0])
    x0, x1 = math.log10(frequency[i - 1]), math.log10(frequency[i])
    return float(10 ** (x0 + (target - db[i - 1]) * (x1 - x0) / (db[i] - db[i - 1])))


def peaking_db(magnitude):
    db = 20 * np.log10(np.asarray(magnitude, dtype=float))
    return float(db.max() - db[0])


def s11_db(frequency, vpad, stop=S11_STOP):
    """The worst S11 up to `stop`, in dB, of the pad driven from 50 ohm by a 1 V source (scikit-rf's z2s).

    The grid need not hold `stop`: the pad voltage there is interpolated, linearly in log frequency,
    between the points on either side.
    """
    import skrf

    frequency = np.asarray(frequency, dtype=float)
    vpad = np.asarray(vpad, dtype=complex)
    keep = frequency <= stop * (1 + FREQUENCY_TOL)
    if keep.all() or not keep.any():
        raise TopologyError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not span {stop:g} Hz")
    i = int(np.nonzero(~keep)[0][0])
    share = math.log(stop / frequency[i - 1]) / math.log(frequency[i] / frequency[i - 1])
    vpad = np.append(vpad[keep], vpad[i - 1] + share * (vpad[i] - vpad[i - 1]))
    z = Z0 * vpad / (1 - vpad)
    s = skrf.network.z2s(z.reshape(-1, 1, 1), z0=Z0)[:, 0, 0]
    return float(20 * np.log10(np.abs(s)).max())


@dataclass(frozen=True)
class Point:
    """The figures of one candidate at one corner and level; bandwidths in Hz, S11 and peaking in dB."""

    bw: float  # with the spiral, the pad's channel selected
    peaking: float
    gain_1m: float  # from PAD to the output at 1 MHz
    s11_selected: float
    s11_deselected: float
    r_term: float  # the pad's resistance at 1 MHz, selected
    bw_joined: float = math.nan
    s11_joined: float = math.nan

    @property
    def s11(self):
        return max(self.s11_selected, self.s11_deselected)

    @property
    def s11_state(self):
        return "selected" if self.s11_selected >= self.s11_deselected else "deselected"


def _bandwidth_of(magnitude, where):
    found = bandwidth(FREQUENCY, magnitude)
    if found is None:
        raise TopologyError(f"{where}: the gain does not fall 3 dB by {SWEEP_STOP:g} Hz")
    return found


def spiral_point(data, where):
    """A Point without its reference, from one run's columns (sr si dr di so)."""
    sr, si, dr, di, so = data.T
    vpad = sr + 1j * si
    z1 = Z0 * vpad[0] / (1 - vpad[0])
    return Point(_bandwidth_of(so, where), peaking_db(so), float(so[0] / abs(vpad[0])),
                 s11_db(FREQUENCY, vpad), s11_db(FREQUENCY, dr + 1j * di), float(z1.real))


def joined_point(data, where):
    """The reference's bandwidth and S11, from one run's columns (jr ji jo)."""
    jr, ji, jo = data.T
    return _bandwidth_of(jo, where), s11_db(FREQUENCY, jr + 1j * ji)


# The row figures of one candidate

@dataclass(frozen=True)
class CornerFigures:
    corner: str
    bw: float
    bw_level: float
    bw_joined: float
    bw_joined_level: float
    s11: float
    s11_level: float
    s11_state: str
    peaking: float
    peaking_level: float

    @property
    def gain(self):
        return self.bw / self.bw_joined


def corner_figures(corner, points):
    """The worst over the levels at one corner; `points` maps level -> Point.

    The gain divides the lowest bandwidth with the spiral by the lowest with its ends
    joined, each at its own level.
    """
    if not points:
        raise TopologyError(f"corner {corner}: no levels")
    levels = sorted(points)
    bw_level = min(levels, key=lambda level: points[level].bw)
    joined_level = min(levels, key=lambda level: points[level].bw_joined)
    s11_level = max(levels, key=lambda level: points[level].s11)
    peak_level = max(levels, key=lambda level: points[level].peaking)
    return CornerFigures(corner, points[bw_level].bw, bw_level, points[joined_level].bw_joined, joined_level,
                         points[s11_level].s11, s11_level, points[s11_level].s11_state,
                         points[peak_level].peaking, peak_level)


@dataclass(frozen=True)
class Rows:
    """A candidate's row figures: each the worst over the corners, with where it was found."""

    bw: float
    bw_at: tuple  # (corner, level)
    gain: float
    gain_corner: str
    s11: float
    s11_at: tuple  # (corner, level, state)
    peaking: float
    peaking_at: tuple
    corners: tuple  # CornerFigures

    def holds(self, limits):
        return self.bw >= limits.bw_ghz * 1e9 and self.gain >= limits.gain and self.s11 <= limits.s11_db

    def failed(self, limits):
        """The rows that fail, by the specification's names."""
        return tuple(name for name, ok in (("bandwidth", self.bw >= limits.bw_ghz * 1e9),
                                           ("bandwidth_gain", self.gain >= limits.gain),
                                           ("s11", self.s11 <= limits.s11_db)) if not ok)


def rows(by_corner):
    """Rows from {corner: CornerFigures}: the lowest bandwidth and gain, the highest S11 and peaking."""
    if not by_corner:
        raise TopologyError("no corners")
    figures = [by_corner[name] for name in by_corner]
    bw = min(figures, key=lambda f: f.bw)
    gain = min(figures, key=lambda f: f.gain)
    s11 = max(figures, key=lambda f: f.s11)
    peak = max(figures, key=lambda f: f.peaking)
    return Rows(bw.bw, (bw.corner, bw.bw_level), gain.gain, gain.corner, s11.s11,
                (s11.corner, s11.s11_level, s11.s11_state), peak.peaking, (peak.corner, peak.peaking_level),
                tuple(figures))


def best(candidates, limits):
    """The candidate that the study keeps from {Candidate: Rows}, and whether it holds every row.

    Among those that hold, the largest worst gain, near ties (GAIN_TIE) going to the lesser
    peaking; where none holds, the least S11 shortfall, then the least bandwidth shortfall, then
    the largest gain.
    """
    if not candidates:
        raise TopologyError("no candidates to choose from")
    held = [c for c, r in candidates.items() if r.holds(limits)]
    if held:
        top = max(candidates[c].gain for c in held)
        near = [c for c in held if candidates[c].gain >= top - GAIN_TIE]
        return min(near, key=lambda c: (candidates[c].peaking, -candidates[c].gain)), True

    def shortfall(c):
        r = candidates[c]
        return (max(0.0, r.s11 - limits.s11_db), max(0.0, limits.bw_ghz * 1e9 - r.bw), -r.gain)
    return min(candidates, key=shortfall), False


# Running decks

@dataclass
class Job:
    """One deck: a circuit at a corner and level, with its runs (Candidates, or Joined for a joined deck)."""

    circuit: Circuit
    corner: Corner
    level: float
    items: list
    joined: bool = False

    def folder(self, root):
        return (Path(root) / "runs" / self.circuit.label() / ("joined" if self.joined else "spiral")
                / self.corner.name / f"level_{self.level:g}")


@dataclass(frozen=True)
class Settings:
    out: Path
    extracted: Path
    pdk_root: str
    model: str
    workers: int


def cells_text(circuit, settings):
    if not Path(settings.extracted).is_file():
        raise TopologyError(f"missing extraction: {settings.extracted} (run make extract)")
    cells = [f".include {Path(settings.extracted).resolve()}"]
    if circuit.mux == "narrow":
        cells.append(narrow_mux(settings.extracted))
    return "\n".join(cells)


def check_log(returncode, text, deck, count, marker="topology_runs", error=TopologyError):
    """Stop with one line where ngspice failed, printed an error or did not finish every run: the deck's
    last echo is the line `marker = count`."""
    for line in text.splitlines():
        if re.match(r"\s*(error|.*simulation\(s\) aborted|.*fatal)", line, re.IGNORECASE):
            raise error(f"ngspice failed on {deck}: {line.strip()}")
    if returncode != 0:
        raise error(f"ngspice failed on {deck}: exit status {returncode}")
    if not re.search(rf"^{marker} = {count}$", text, re.MULTILINE):
        raise error(f"ngspice did not finish {deck}: no line '{marker} = {count}'")


def write_job(job, settings, materials):
    """Write one deck; its path."""
    folder = job.folder(settings.out)
    folder.mkdir(parents=True, exist_ok=True)
    runs = [values(item, job.corner, materials, settings.model) for item in job.items]
    deck = folder / "deck.sp"
    deck.write_text(deck_text(job.circuit, job.corner, job.level, runs, cells_text(job.circuit, settings),
                              settings.pdk_root, job.joined))
    (folder / DATA_FILE).unlink(missing_ok=True)
    return deck


def run_ngspice(deck, count, marker="topology_runs", error=TopologyError):
    """Run one written deck with one thread, keep its log beside it as run.log, and check the log."""
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise error("missing tool: ngspice") from None
    log = done.stdout + done.stderr
    (deck.parent / "run.log").write_text(log)
    check_log(done.returncode, log, deck, count, marker, error)


def run_deck(job, deck):
    """Run one written deck and read it: {item: Point} for a spiral deck, {item: (bw, s11)} for a joined one.

    The data file is removed once read; the deck and its log stay."""
    run_ngspice(deck, len(job.items))
    data_path = deck.parent / DATA_FILE
    data = read_runs(data_path, len(job.items), JOINED_COLUMNS if job.joined else SPIRAL_COLUMNS)
    data_path.unlink()
    where = f"{job.circuit.label()} at {job.corner.name}, level {job.level:g} V"
    read = joined_point if job.joined else spiral_point
    return {item: read(data[index], f"{where}, {item.label()}") for index, item in enumerate(job.items)}


def run_jobs(jobs, settings, materials, progress=print):
    """{(Circuit, item): {corner: {level: figures}}} of every job, the decks shared among the workers.

    The decks are written here, one after another, because the pi models are built on the way.
    """
    decks = [write_job(job, settings, materials) for job in jobs]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=settings.workers) as pool:
        futures = {pool.submit(run_deck, job, deck): job for job, deck in zip(jobs, decks)}
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            job = futures[future]
            for item, found in future.result().items():
                results.setdefault((job.circuit, item), {}).setdefault(job.corner.name, {})[job.level] = found
            if done % 25 == 0 or done == len(jobs):
                progress(f"topology: {done} of {len(jobs)} decks run")
    return results


def jobs_for(circuit, candidates, corners, levels=LEVELS_V):
    """The spiral decks of the candidates and the joined decks of their references, at every corner and level."""
    joined = list(dict.fromkeys(joined_of(candidate) for candidate in candidates))
    return ([Job(circuit, corner, level, list(candidates)) for corner in corners for level in levels]
            + [Job(circuit, corner, level, joined, True) for corner in corners for level in levels])


def assemble(results, circuit, candidates):
    """{candidate: {corner: {level: Point}}} with each Point's reference filled in from its joined run."""
    assembled = {}
    for candidate in candidates:
        spiral = results[(circuit, candidate)]
        reference = results[(circuit, joined_of(candidate))]
        assembled[candidate] = {
            corner: {level: replace(found, bw_joined=reference[corner][level][0],
                                    s11_joined=reference[corner][level][1])
                     for level, found in levels.items()}
            for corner, levels in spiral.items()}
    return assembled


# The switch's off current

def leakage_deck(corner, units, pdk_root, switch=UNIT):
    """The switch of `units` gates off (n gate at VSS, p gate at VDD) with the supply across it, each way."""
    gates = [f"X{end}{index} {a} {b} vdd 0 tgoff" for end, a, b in (("a", "ma", "ta"), ("b", "mb", "tb"))
             for index in range(units)]
    return "\n".join([header(corner, pdk_root), ".subckt tgoff P Q VDD VSS",
                      _device("XN", "P", "VSS", "Q", "VSS", "nfet", switch.n_w, switch.n_nf, switch.n_l),
                      _device("XP", "P", "VDD", "Q", "VDD", "pfet", switch.p_w, switch.p_nf, switch.p_l),
                      ".ends tgoff",
                      f"Vdd vdd 0 {corner.vdd:g}", "Vma ma 0 0", f"Vta ta 0 {corner.vdd:g}",
                      f"Vmb mb 0 {corner.vdd:g}", "Vtb tb 0 0", *gates,
                      ".control", "set num_threads=1", "op", "let off_a = abs(i(vma))", "let off_b = abs(i(vmb))",
                      "print off_a off_b", ".endc", ".end"]) + "\n"


def switch_leakage(corner, units, folder, pdk_root, switch=UNIT):
    """The larger of the switch's two off currents at a corner, in A."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "leakage.sp"
    deck.write_text(leakage_deck(corner, units, pdk_root, switch))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise TopologyError("missing tool: ngspice") from None
    log = done.stdout + done.stderr
    (folder / "leakage.log").write_text(log)
    for line in log.splitlines():
        if re.match(r"\s*(error|.*fatal)", line, re.IGNORECASE):
            raise TopologyError(f"ngspice failed on {deck}: {line.strip()}")
    found = dict(re.findall(r"^(off_[ab]) = (\S+)$", log, re.MULTILINE))
    if done.returncode != 0 or set(found) != {"off_a", "off_b"}:
        raise TopologyError(f"ngspice did not print both off currents for {deck} (exit status {done.returncode})")
    try:
        return max(float(found["off_a"]), float(found["off_b"]))
    except ValueError:
        raise TopologyError(f"{folder / 'leakage.log'}: an off current that is not a number: {found}") from None


def clean(folder):
    runs = Path(folder) / "runs"
    if runs.exists():
        shutil.rmtree(runs)
