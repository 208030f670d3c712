"""The spiral's lumped pi model."""

import functools
import math
from dataclasses import dataclass

import numpy as np

from gibbon_coil import geometry, greenhouse, models, stack
from gibbon_coil.models import MU0

Z0 = 50.0
LOW_FREQUENCY = 1e6  # where the low-frequency L and Q are taken
TOUCHSTONE_START, TOUCHSTONE_STOP = 1e6, 20e9
SEARCH_STOP = 200e9  # the self-resonance and peak Q are looked for up to here
SEARCH_POINTS_PER_DECADE = 1000

# Ls may part from the Greenhouse sum of track and underpass by no more than this share
LS_TOLERANCE = 0.05

# How Ls takes the reference paper's adjustment factors: not at all, the study's fit, or its Table 5
FACTOR_FORMS = ("none", "fitted", "paper")


class PiError(Exception):
    """The pi model cannot be made; str() is one line."""


@dataclass(frozen=True)
class Corner:
    name: str
    res: str
    cap: str
    temp: float


def spec_corners(path):
    """The corners of a specification file, by name; PiError names a missing or garbled file."""
    data = stack.read_specification(path, PiError)
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry.get("res", "typical"), entry.get("cap", "typical"),
                            float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise PiError(f"{path}: a [[corner]] without a name and a temperature: {entry!r}") from None
        for kind, value in (("res", corner.res), ("cap", corner.cap)):
            if value not in stack.CORNERS:
                raise PiError(f"{path}: corner {corner.name} has {kind} = {value!r}, not one of "
                              f"{', '.join(stack.CORNERS)}")
        corners[corner.name] = corner
    if not corners:
        raise PiError(f"{path}: no [[corner]]")
    return corners


def fringe_share(space, height):
    """Share of an edge's fringe to substrate that a neighbour at `space` leaves: (2/pi) atan(space / height).

    It is the share of the charge that a line charge at `height` induces on the
    plane between the point under it and `space` away; the neighbour takes the rest.
    """
    return 2 / math.pi * math.atan(space / height)


def skin_factor(frequency, resistivity, thickness):
    """Rs(f) / Rdc = x / (1 - exp(-x)), x = t / delta, delta = sqrt(rho / (pi f mu0)); 1 at DC."""
    frequency = np.asarray(frequency, dtype=float)
    x = thickness * np.sqrt(np.pi * frequency * MU0 / resistivity)
    with np.errstate(invalid="ignore", divide="ignore"):
        factor = x / -np.expm1(-x)
    return np.where(x > 0, factor, 1.0)


@dataclass(frozen=True)
class PiModel:
    """The elements of one spiral at one corner; capacitances, resistances and Ls in SI."""

    spiral: geometry.Spiral
    corner: Corner
    model: str
    factors: models.Factors
    length: float  # the met5 centre line
    underpass_length: float
    crossings: int
    ls: float
    r5_dc: float
    r4_dc: float
    rho5: float  # resistivities at the corner's temperature
    rho4: float
    t5: float
    t4: float
    cs: float
    cox: tuple  # (end A, end B)
    csi: tuple
    rsi: tuple
    factor_form: str
    greenhouse: float  # the sum of track and underpass
    llead: float
    lead_length: float
    r5_lead: float  # lead A, met5
    r4_lead: float  # lead B, met4

    @property
    def l_series(self):
        """Ls and the leads' Llead in series."""
        return self.ls + self.llead

    @property
    def part_pct(self):
        """How far Ls lies from the Greenhouse sum, in percent."""
        return (self.ls / self.greenhouse - 1) * 100

    @property
    def r_lead(self):
        return self.r5_lead + self.r4_lead

    @property
    def r_dc(self):
        """The track, the underpass and the leads."""
        return self.r5_dc + self.r4_dc + self.r_lead

    def rs(self, frequency):
        return ((self.r5_dc + self.r5_lead) * skin_factor(frequency, self.rho5, self.t5)
                + (self.r4_dc + self.r4_lead) * skin_factor(frequency, self.rho4, self.t4))

    def shunt(self, end, frequency):
        """Admittance from end 0 (A) or 1 (B) to the substrate."""
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        substrate = 1 / self.rsi[end] + 1j * omega * self.csi[end]
        return 1 / (1 / (1j * omega * self.cox[end]) + 1 / substrate)

    def series(self, frequency):
        """Admittance between the ends: Ls and Rs(f) with Cs across."""
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return 1 / (self.rs(frequency) + 1j * omega * self.l_series) + 1j * omega * self.cs

    def y(self, frequency):
        """Two-port admittance, shape (len(frequency), 2, 2), ports A and B against SUB."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        series = self.series(frequency)
        matrix = np.empty((len(frequency), 2, 2), dtype=complex)
        matrix[:, 0, 0] = self.shunt(0, frequency) + series
        matrix[:, 1, 1] = self.shunt(1, frequency) + series
        matrix[:, 0, 1] = matrix[:, 1, 0] = -series
        return matrix


def factor_text(model, factor_form):
    return {"none": f"{model} without factors", "fitted": f"{model} with the study's fitted factors",
            "paper": f"{model} with the paper's Table 5 factors"}[factor_form]


def build(spiral, stack_values, corner, model, factors=models.Factors(), factor_form="none",
          lead_length=geometry.LEAD_LENGTH, rho_si=None):
    """Yue and Wong's pi model of a drawable spiral at a corner, with Ls from `model` and its factors.

    Ls must lie within LS_TOLERANCE of the Greenhouse sum of the track and the
    underpass, and the leads of the floorplan rule add Llead and their
    resistance in series; their capacitance is left to the top cell's
    extraction, which holds their metal. Cox at
    each end is half the met5 track's capacitance to substrate, area and
    fringe; Csi and Rsi follow the end's share of the area. End B, where the
    underpass comes out, also carries the underpass's own capacitance and area.
    The substrate's resistivity is the stated one unless `rho_si` gives another.
    """
    if factor_form not in FACTOR_FORMS:
        raise PiError(f"unknown factor form {factor_form!r}; the forms are {', '.join(FACTOR_FORMS)}")
    length = geometry.centre_length(spiral)
    bridge = geometry.underpass(spiral)
    try:
        ls = models.adjusted_inductance(model, spiral, factors)
    except geometry.ShapeError as error:
        raise PiError(f"{factor_text(model, factor_form)} leaves this spiral no effective shape: {error}") from None
    sums = _sums(spiral, greenhouse.layers(stack_values), lead_length)
    if abs(ls / sums.spiral - 1) > LS_TOLERANCE:
        raise PiError(f"Ls by {factor_text(model, factor_form)} is {ls * 1e9:.4f} nH and the Greenhouse sum of "
                      f"track and underpass {sums.spiral * 1e9:.4f} nH: they part by "
                      f"{(ls / sums.spiral - 1) * 100:+.2f} %, more than {LS_TOLERANCE * 100:g} %")
    met5, met4 = stack_values["met5"], stack_values["met4"]
    w = spiral.w
    r5 = met5.resistance.resistance(corner.res, corner.temp, length, w)
    r4 = met4.resistance.resistance(corner.res, corner.temp, bridge.length, w)
    lead_a, lead_b = geometry.drawing(spiral, lead_length).lead_lengths
    r5_lead = met5.resistance.resistance(corner.res, corner.temp, lead_a, w)
    r4_lead = met4.resistance.resistance(corner.res, corner.temp, lead_b, w)
    # Cross each track with the underpass, w by w, and the two edges of each on the other
    onto, under = (value.value for value in stack_values.overlap_fringe[corner.cap])
    cs = bridge.crossings * (w * w * stack_values.overlap_cap[corner.cap].value + 2 * w * (onto + under))

    # Shield the edges that face a neighbouring turn
    facing = geometry.facing_length(spiral)
    edges = 2 * length + 2 * w - facing + facing * fringe_share(spiral.s, met5.height.value)

    # Share area and edges between the ends; the underpass adds its own to end B
    half_area = length * w / 2
    half_edges = edges / 2
    bridge_area = bridge.length * w
    cox_a = met5.area_cap[corner.cap].value * half_area + met5.fringe_cap[corner.cap].value * half_edges
    cox_b = cox_a + met4.area_cap[corner.cap].value * bridge_area + met4.fringe_cap[corner.cap].value * 2 * bridge.length
    areas = (half_area, half_area + bridge_area)
    eps_si = stack.STATED["eps_si"].value * stack.EPS0
    t_si = stack.STATED["t_si"].value
    if rho_si is None:
        rho_si = stack.STATED["rho_si"].value
    return PiModel(
        spiral, corner, model, factors, length, bridge.length, bridge.crossings, ls, r5, r4,
        met5.resistance.sheet_at(corner.res, corner.temp) * met5.thickness.value,
        met4.resistance.sheet_at(corner.res, corner.temp) * met4.thickness.value,
        met5.thickness.value, met4.thickness.value, cs, (cox_a, cox_b),
        tuple(area * eps_si / t_si for area in areas), tuple(rho_si * t_si / area for area in areas),
        factor_form, sums.spiral, sums.lead, lead_length, r5_lead, r4_lead)


# Keep each shape's sum: the sizing builds the same shape at every corner
_sums = functools.lru_cache(maxsize=65536)(greenhouse.of)


def network(pi, frequency):
    """The model as a scikit-rf two-port in Z0 = 50 ohm."""
    import skrf

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=skrf.network.y2s(pi.y(frequency), z0=Z0),
                        z0=Z0, name="spiral_pi")


def one_port(y):
    """Input impedance at A with B shorted to SUB, from a (.., 2, 2) admittance."""
    return 1 / y[..., 0, 0]


def self_resonance(frequency, y):
    """The first frequency where Im(Y11) rises through zero (the inductance ends), or None.

    Found on the grid and placed between its two points by linear interpolation;
    Im(Y11) is smooth there, where the impedance itself has its pole. A grid that
    starts above the resonance raises PiError.
    """
    imag = y[:, 0, 0].imag
    if imag[0] >= 0:
        raise PiError(f"the spiral is not inductive at {frequency[0] / 1e6:g} MHz: its self-resonance is lower")
    crossings = np.nonzero((imag[:-1] < 0) & (imag[1:] >= 0))[0]
    if len(crossings) == 0:
        return None
    i = crossings[0]
    return float(frequency[i] - imag[i] * (frequency[i + 1] - frequency[i]) / (imag[i + 1] - imag[i]))


@dataclass(frozen=True)
class Figures:
    l_low: float  # at LOW_FREQUENCY
    q_low: float
    q_peak: float
    f_peak: float
    srf: float | None  # None above SEARCH_STOP


def figures(pi):
    """Low-frequency L and Q, the peak Q and its frequency, the self-resonance (scikit-rf's network)."""
    decades = math.log10(SEARCH_STOP / LOW_FREQUENCY)
    frequency = np.logspace(math.log10(LOW_FREQUENCY), math.log10(SEARCH_STOP),
                            int(round(decades * SEARCH_POINTS_PER_DECADE)) + 1)
    y = network(pi, frequency).y
    z = one_port(y)
    srf = self_resonance(frequency, y)
    below = frequency < srf if srf is not None else np.ones_like(frequency, dtype=bool)
    q = z.imag / z.real
    peak = int(np.argmax(np.where(below, q, -np.inf)))
    return Figures(float(z[0].imag / (2 * np.pi * frequency[0])), float(q[0]), float(q[peak]),
                   float(frequency[peak]), srf)


# The SPICE subcircuit

def _excess_expression(resistance, resistivity, thickness):
    """Rdc (k(f) - 1) in ngspice's terms, with `hertz` the AC frequency (0 at DC and in a transient)."""
    c = thickness * math.sqrt(math.pi * MU0 / resistivity)
    x = f"{c:.9e}*sqrt(hertz)"
    return f"{resistance:.9e} * (hertz < 1 ? 0 : {x} / (1 - exp(-{x})) - 1)"


def series_lines(pi):
    """The series branch from A to B: Ls, Llead, the DC resistances, the skin excess and its sense source.

    A spiral drawn without leads has no L2 and no R5.
    """
    excess = (f"i(V1) * ({_excess_expression(pi.r5_dc + pi.r5_lead, pi.rho5, pi.t5)}"
              f" + {_excess_expression(pi.r4_dc + pi.r4_lead, pi.rho4, pi.t4)})")
    leads = pi.lead_length > 0
    chain = [("L1", f"{pi.ls:.9e}"), ("L2", f"{pi.llead:.9e}") if leads else None,
             ("R1", f"{pi.r5_dc:.9e}"), ("R2", f"{pi.r4_dc:.9e}"), ("R5", f"{pi.r_lead:.9e}") if leads else None,
             ("B1", f"V = {excess}"), ("V1", "0")]
    chain = [element for element in chain if element]
    nodes = ["A"] + [f"n{index}" for index in range(1, len(chain))] + ["B"]
    return [f"{name} {nodes[index]} {nodes[index + 1]} {value}" for index, (name, value) in enumerate(chain)]


def spice_text(pi, name="spiral_pi"):
    s = pi.spiral
    lines = [
        f"* {name}: Yue and Wong's pi model of a square met5 spiral with a met4 underpass",
        "* Generated by gibbon-coil pi (gibbon_coil/pimodel.py); do not edit.",
        f"* Spiral: d_out {s.d_out / stack.UM:g} um, {s.n:g} turns, w {s.w / stack.UM:g} um, s {s.s / stack.UM:g} um;"
        f" centre line {pi.length / stack.UM:.2f} um; underpass {pi.underpass_length / stack.UM:.2f} um"
        f" under {pi.crossings} tracks.",
        f"* Ls from {factor_text(pi.model, pi.factor_form)}; the Greenhouse sum of track and underpass is"
        f" {pi.greenhouse * 1e9:.4f} nH. "
        + (f"L2 is Llead and R5 the DC resistance of the leads of {pi.lead_length / stack.UM:g} um."
           if pi.lead_length > 0 else "No leads are drawn."),
        f"* Corner {pi.corner.name}: {pi.corner.temp:g} C, res {pi.corner.res}, cap {pi.corner.cap}.",
        "* Rs(f) = Rdc (t/delta) / (1 - exp(-t/delta)) for each metal: R1 and R2 are the DC resistances of the",
        "* track and the underpass, R5 that of the leads, and B1 adds the skin-effect excess from ngspice's AC",
        "* frequency (hertz). B1 is 0 at DC and in a transient, and it carries no thermal noise.",
        f".subckt {name} A B SUB",
        *series_lines(pi),
        f"C1 A B {pi.cs:.9e}",
    ]
    for index, (end, node) in enumerate((("A", "sa"), ("B", "sb"))):
        lines += [f"C{2 + 2 * index} {end} {node} {pi.cox[index]:.9e}",
                  f"C{3 + 2 * index} {node} SUB {pi.csi[index]:.9e}",
                  f"R{3 + index} {node} SUB {pi.rsi[index]:.9e}"]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
