"""Sizing of the termination spiral."""

import concurrent.futures
import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from gibbon_coil import geometry, models, pimodel, stack
from gibbon_coil import topology as T

UM, NH = T.UM, T.NH
Z0 = T.Z0

# The grid: the topology study fixed the track width together with RT; the turns go in quarters,
# the spacing and the outer diameter in steps of 0.1 um
WIDTH = 12e-6
QUARTERS = range(8, 33)
TENTH = 1e-7
D_OUT_MAX = 250e-6

# The pruning: Ls + Llead at tt inside the window, then a coarse pass and a fine pass around its best shapes
L_WINDOW = (3.0e-9, 6.0e-9)
COARSE_SPACES_TENTHS = (16, 20, 25, 30, 40, 50)
FINE_SHAPES = 3
FINE_SPACE_TENTHS = 10
FINE_D_OUT_TENTHS = 20

# The short list that ngspice runs with each spiral in the deck, each at the three Ls scales
SHORT_LIST = 2
SCALES = (1.0, *T.L_SCALES)

# A quarter turn more or less must move the centre line by more than this share, so that lvs,
# which compares the spiral resistor's l within 1 %, sees a wrong turn count
TURN_MARGIN = 0.02

# The pick: self-resonance at least 1.5 times the worst bandwidth
SRF_FACTOR = 1.5
SRF_FREQUENCY = np.logspace(8, math.log10(pimodel.SEARCH_STOP), 501)

# The screen and the decks must agree on every short-listed candidate
AGREE_BW, AGREE_GAIN, AGREE_S11_DB = 0.01, 0.01, 0.1

NETWORK_FILE = "network.dat"
JOINED_FILE = "joined.dat"
DIRECT_FILE = "direct.dat"


class SizeError(Exception):
    """The sizing cannot go on; str() is one line that names the thing and the value."""


def _tenths(value):
    return int(round(value / TENTH))


# The grid and its pruning

@dataclass(frozen=True)
class Grid:
    """What the sizing runs: the spacings and the steps of d_out in tenths of a micrometre, the width and
    d_out's bound in metres, the window on Ls + Llead in henries."""

    width: float = WIDTH
    quarters: tuple = tuple(QUARTERS)
    coarse_spaces: tuple = COARSE_SPACES_TENTHS
    d_out_step: int = 10  # the coarse pass's step of d_out
    l_window: tuple = L_WINDOW
    fine_shapes: int = FINE_SHAPES
    fine_space: int = FINE_SPACE_TENTHS
    fine_d_out: int = FINE_D_OUT_TENTHS
    short_list: int = SHORT_LIST
    d_out_max: float = D_OUT_MAX


def shape(d_out_tenths, quarters, width, space_tenths):
    return geometry.square_spiral(d_out_tenths / 1e7, quarters / 4, width, space_tenths / 1e7)


def area(spiral):
    return spiral.d_out ** 2


@dataclass
class Count:
    """How many shapes each step of the pruning met."""

    on_grid: int = 0
    dropped: int = 0  # Ls more than 5 % from the Greenhouse sum, or leads that cannot be drawn
    turns: int = 0  # a quarter turn moves the centre line by TURN_MARGIN or less
    screened: int = 0
    simulated: int = 0


def coarse_shapes(grid, model, count):
    """The drawable shapes of the coarse pass whose closed-form Ls lies inside a margin of the window.

    Llead is known only once the pi model is built, so the window on Ls + Llead is applied there.
    """
    low, high = grid.l_window
    found = []
    for quarters in grid.quarters:
        for space in grid.coarse_spaces:
            for d_out in range(400, _tenths(grid.d_out_max) + 1, grid.d_out_step):
                count.on_grid += 1
                try:
                    spiral = shape(d_out, quarters, grid.width, space)
                    ls = models.inductance(model, spiral)
                except geometry.ShapeError:
                    continue
                if 0.8 * low <= ls <= high:
                    found.append(spiral)
    return found


def turn_margin(spiral):
    """Whether a quarter turn more and a quarter turn less, where each can be drawn, each move the centre
    line by more than TURN_MARGIN."""
    length = geometry.centre_length(spiral)
    for step in (-0.25, 0.25):
        try:
            other = geometry.square_spiral(spiral.d_out, spiral.n + step, spiral.w, spiral.s)
            moved = abs(geometry.centre_length(other) / length - 1)
        except geometry.ShapeError:
            continue
        if moved <= TURN_MARGIN:
            return False
    return True


def fine_shapes(grid, best):
    """Every shape on the 0.1 um grid near each of `best`: the same turns, s and d_out within the fine steps."""
    found = []
    for spiral in best:
        quarters = int(round(spiral.n * 4))
        d_out, space = _tenths(spiral.d_out), _tenths(spiral.s)
        for s in range(max(_tenths(geometry.MET5_MIN_SPACE), space - grid.fine_space), space + grid.fine_space + 1):
            for d in range(d_out - grid.fine_d_out, min(d_out + grid.fine_d_out, _tenths(grid.d_out_max)) + 1):
                try:
                    found.append(shape(d, quarters, grid.width, s))
                except geometry.ShapeError:
                    continue
    return list(dict.fromkeys(found))


# The extracted cells as a network

def cells_text(extracted):
    lines = []
    for cell in ("padesd", "tgmux2"):
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise SizeError(f"missing extraction: {path} (run make extract)")
        lines.append(f".include {path.resolve()}")
    return "\n".join(lines)


def block_lines(tt, ac_source):
    """The block around the spiral's place: PAD from 50 ohm at the level, INB held through 50 ohm, the
    termination on, the load on OUT; `tt` is the node that padesd's TT takes."""
    return [f"Vs src lev dc 0 ac {1 if ac_source else 0}", "Rs src pad 50", "Vb bsrc lev 0", "Rb bsrc b 50",
            f"Cl out 0 {T.LOAD:g}", f"Xpad pad {tt} lev vdd vdd 0 padesd", "Xmux pad b sel out vdd 0 tgmux2"]


def supply_lines(corner):
    return [f"Vdd vdd 0 {corner.vdd:g}", f"Vsel sel 0 {corner.vdd:g}", "Vlev lev 0 0"]


def deck_head(corner, extracted, pdk_root, tt, ac_source):
    return [T.header(corner, pdk_root), cells_text(extracted), *supply_lines(corner), *block_lines(tt, ac_source)]


def _control(lines):
    return [*lines, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def run_lines(index, data_file, vectors):
    """One AC run that appends `vectors` {name: expression} to the data file; the first run writes the header."""
    lines = [f"ac dec {T.POINTS_PER_DECADE} {T.SWEEP_START:g} {T.SWEEP_STOP:g}",
             *(f"let {name} = {expression}" for name, expression in vectors.items()),
             f"wrdata {data_file} {' '.join(vectors)}"]
    if index == 0:
        lines += ["set appendwrite", "unset wr_vecnames"]
    return lines + ["destroy all"]


# The network deck: the spiral's place open, 1 A into pad or into tt, in both mux states; the joined
# deck: padesd's TT on PAD. One copy a deck, because ngspice's time grows faster than the copies.
STATES = ("selected", "deselected")
NETWORK_VECTORS = {f"{node}_{part}": f"{part_of}(v({node}))" for node in ("pad", "tt", "out")
                   for part, part_of in (("r", "real"), ("i", "imag"))}
NETWORK_COLUMNS = ("frequency", *NETWORK_VECTORS)
DIRECT_VECTORS = {"sr": "real(v(xs.pad))", "si": "imag(v(xs.pad))", "dr": "real(v(xd.pad))",
                  "di": "imag(v(xd.pad))", "so": "mag(v(xs.out))"}
JOINED_COLUMNS = T.JOINED_COLUMNS
DIRECT_COLUMNS = ("frequency", *DIRECT_VECTORS)


def network_deck(corner, levels, extracted, pdk_root):
    lines = _control(deck_head(corner, extracted, pdk_root, "tt", False)
                     + ["Ipad 0 pad dc 0 ac 1", "Itt 0 tt dc 0 ac 0"])
    index = 0
    for level in levels:
        lines += [f"* level {level:g} V", f"alter vlev dc = {level:.9e}"]
        for state in STATES:
            lines.append(f"alter vsel dc = {corner.vdd if state == 'selected' else 0:g}")
            for into in ("pad", "tt"):
                lines += [f"* {state}, 1 A into {into}", f"alter @ipad[acmag] = {1 if into == 'pad' else 0}",
                          f"alter @itt[acmag] = {1 if into == 'tt' else 0}",
                          *run_lines(index, NETWORK_FILE, NETWORK_VECTORS)]
                index += 1
    lines += [f"echo size_runs = {index}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def joined_deck(corner, levels, extracted, pdk_root):
    lines = _control(deck_head(corner, extracted, pdk_root, "pad", True))
    for index, level in enumerate(levels):
        lines += [f"* level {level:g} V", f"alter vlev dc = {level:.9e}",
                  *run_lines(index, JOINED_FILE, {"jr": "real(v(pad))", "ji": "imag(v(pad))", "jo": "mag(v(out))"})]
    lines += [f"echo size_runs = {len(levels)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Network:
    """The cells at one corner with the spiral's place open, each over the sweep: z[level, state, f, i, j] is
    v(node i) for 1 A into node j (pad 0, tt 1), out[level, f, j] v(out) for 1 A into node j, selected."""

    z: np.ndarray
    out: np.ndarray


def read_network(data, levels):
    """A Network from a network deck's data, (runs, frequency, columns) in the deck's order."""
    shape = (len(levels), len(STATES), 2, len(T.FREQUENCY))
    names = NETWORK_COLUMNS[1:]

    def phasor(node):
        return (data[:, :, names.index(f"{node}_r")] + 1j * data[:, :, names.index(f"{node}_i")]).reshape(shape)

    pad, tt, out = phasor("pad"), phasor("tt"), phasor("out")
    z = np.stack([pad, tt], axis=-1)  # level, state, into, f, node
    z = np.moveaxis(z, 2, -1)  # level, state, f, node, into
    return Network(z, np.moveaxis(out[:, 0], 1, 2))


def with_spiral(network, y):
    """The pad's voltage and the output for the 1 V source behind 50 ohm, with a spiral of admittance
    y[scale, f, i, j] between pad and tt: vpad[scale, level, state, f] and out[scale, level, f]."""
    z = network.z[None]  # scale, level, state, f, 2, 2
    ys = y[:, None, None]
    system = np.eye(2) + z @ ys
    source = z[..., :, 0] / Z0
    a, b = system[..., 0, 0], system[..., 0, 1]
    c, d = system[..., 1, 0], system[..., 1, 1]
    det = a * d - b * c
    v_pad = (d * source[..., 0] - b * source[..., 1]) / det
    v_tt = (a * source[..., 1] - c * source[..., 0]) / det
    y_sel = y[:, None]
    into_pad = 1 / Z0 - (y_sel[..., 0, 0] * v_pad[:, :, 0] + y_sel[..., 0, 1] * v_tt[:, :, 0])
    into_tt = -(y_sel[..., 1, 0] * v_pad[:, :, 0] + y_sel[..., 1, 1] * v_tt[:, :, 0])
    out = np.abs(network.out[None, ..., 0] * into_pad + network.out[None, ..., 1] * into_tt)
    return v_pad, out


def spiral_y(pi, scales):
    """The pi model's two-port admittance over the sweep at each Ls scale: [scale, f, i, j]."""
    return np.stack([replace(pi, ls=pi.ls * scale, llead=pi.llead * scale).y(T.FREQUENCY) for scale in scales])


# Figures over many runs at once, as topology's bandwidth, peaking_db and s11_db take them one by one

def bandwidths(magnitude):
    """The -3 dB frequency of each row of `magnitude` against its first point; NaN where it never falls."""
    db = 20 * np.log10(magnitude)
    target = db[..., :1] - 20 * math.log10(math.sqrt(2))
    below = db < target
    first = np.argmax(below, axis=-1)
    found = below.any(axis=-1)
    i = np.maximum(first, 1)
    x = np.log10(T.FREQUENCY)
    d0 = np.take_along_axis(db, (i - 1)[..., None], -1)[..., 0]
    d1 = np.take_along_axis(db, i[..., None], -1)[..., 0]
    # Interpolate only where a point fell below; the other rows are NaN anyway
    with np.errstate(divide="ignore", invalid="ignore"):
        edge = 10 ** (x[i - 1] + (target[..., 0] - d0) * (x[i] - x[i - 1]) / (d1 - d0))
    edge = np.where(first == 0, T.FREQUENCY[0], edge)
    return np.where(found, edge, np.nan)


def s11s(v_pad, stop=T.S11_STOP):
    """The worst S11 in dB up to `stop` of each row of pad voltages; S11 = 2 v(pad) - 1 for 1 V behind Z0."""
    keep = T.FREQUENCY <= stop * (1 + T.FREQUENCY_TOL)
    i = int(np.nonzero(~keep)[0][0])
    share = math.log(stop / T.FREQUENCY[i - 1]) / math.log(T.FREQUENCY[i] / T.FREQUENCY[i - 1])
    end = v_pad[..., i - 1] + share * (v_pad[..., i] - v_pad[..., i - 1])
    kept = np.concatenate([v_pad[..., keep], end[..., None]], axis=-1)
    return 20 * np.log10(np.abs(2 * kept - 1)).max(axis=-1)


# Figures of one candidate

@dataclass
class Figures:
    """A candidate's rows at each Ls scale, and its self-resonance at the corner where it is lowest."""

    rows: dict  # scale -> T.Rows
    points: dict  # scale -> {corner: {level: T.Point}}
    srf: float
    srf_corner: str
    l_series: float = 0.0  # Ls + Llead

    def holds(self, limits):
        return (all(rows.holds(limits) for rows in self.rows.values())
                and self.srf >= SRF_FACTOR * self.rows[1.0].bw)

    def failed(self, limits):
        """The unmet rows, by the specification's names, and the self-resonance, at any scale."""
        names = []
        for rows in self.rows.values():
            names += [name for name in rows.failed(limits) if name not in names]
        if self.srf < SRF_FACTOR * self.rows[1.0].bw:
            names.append("self_resonance")
        return names

    @property
    def gain(self):
        return self.rows[1.0].gain

    @property
    def peaking(self):
        return self.rows[1.0].peaking

    def worst_s11(self):
        return max(rows.s11 for rows in self.rows.values())

    def worst_gain(self):
        return min(rows.gain for rows in self.rows.values())


def figures_from(points_by_scale, srf, srf_corner, l_series):
    rows = {}
    for scale, points in points_by_scale.items():
        by_corner = {corner: T.corner_figures(corner, levels) for corner, levels in points.items()}
        rows[scale] = T.rows(by_corner)
    return Figures(rows, points_by_scale, srf, srf_corner, l_series)


def lowest_resonance(pis):
    """The lowest self-resonance over the corners' pi models, and its corner."""
    srf, srf_corner = math.inf, ""
    for corner, pi in pis.items():
        found = pimodel.self_resonance(SRF_FREQUENCY, pi.y(SRF_FREQUENCY))
        if found is not None and found < srf:
            srf, srf_corner = found, corner
    return srf, srf_corner


def screen(spiral, pis, networks, joined, levels, scales=SCALES):
    """A candidate's Figures from the networks: {corner: pi model}, {corner: Network} and
    {corner: {level: (bw, s11)}} of the joined decks."""
    points = {scale: {} for scale in scales}
    for corner, pi in pis.items():
        v_pad, out = with_spiral(networks[corner], spiral_y(pi, scales))
        bw = bandwidths(out)
        if np.isnan(bw).any():
            raise SizeError(f"{describe(spiral)} at {corner}: the gain does not fall 3 dB by {T.SWEEP_STOP:g} Hz")
        db = 20 * np.log10(out)
        peaking = db.max(axis=-1) - db[..., 0]
        s11 = s11s(v_pad)
        gain_1m = out[..., 0] / np.abs(v_pad[:, :, 0, 0])
        z1 = Z0 * v_pad[:, :, 0, 0] / (1 - v_pad[:, :, 0, 0])
        for k, scale in enumerate(scales):
            for m, level in enumerate(levels):
                bw_joined, s11_joined = joined[corner][level]
                points[scale].setdefault(corner, {})[level] = T.Point(
                    float(bw[k, m]), float(peaking[k, m]), float(gain_1m[k, m]), float(s11[k, m, 0]),
                    float(s11[k, m, 1]), float(z1[k, m].real), bw_joined, s11_joined)
    return figures_from(points, *lowest_resonance(pis), next(iter(pis.values())).l_series)


def describe(spiral):
    return (f"d_out {spiral.d_out / UM:.1f} um, {spiral.n:g} turns, w {spiral.w / UM:g} um, "
            f"s {spiral.s / UM:.1f} um")


# The pick

def pick(evaluated, limits):
    """The kept shape of {Spiral: Figures}, and whether it holds every constraint.

    Among the shapes that hold every row at each Ls scale and the self-resonance, the largest
    worst gain at the nominal Ls; gains within GAIN_TIE go to the lesser peaking, then to the
    lesser area. Where none holds, the least S11 shortfall, then the largest gain, each at the
    worst of the three scales.
    """
    if not evaluated:
        raise SizeError("no candidates to choose from")
    held = [spiral for spiral, found in evaluated.items() if found.holds(limits)]
    if held:
        top = max(evaluated[spiral].gain for spiral in held)
        near = [spiral for spiral in held if evaluated[spiral].gain >= top - T.GAIN_TIE]
        return min(near, key=lambda spiral: (evaluated[spiral].peaking, area(spiral), _order(spiral))), True

    def shortfall(spiral):
        found = evaluated[spiral]
        return max(0.0, found.worst_s11() - limits.s11_db), -found.worst_gain(), area(spiral), _order(spiral)
    return min(evaluated, key=shortfall), False


def _order(spiral):
    """A last key, so that equal figures and area still give one pick whatever the order."""
    return spiral.n, spiral.s, spiral.d_out


def ranking(evaluated, limits, count):
    """The first `count` shapes by the pick's rule, each taken out before the next is picked."""
    left, ranked = dict(evaluated), []
    while left and len(ranked) < count:
        chosen, _ = pick(left, limits)
        ranked.append(chosen)
        del left[chosen]
    return ranked


# Running ngspice

# The topology study's settings: the run folder, the extraction (here a folder of both cells), the kit,
# the closed form and the workers
Settings = T.Settings


def run_ngspice(deck, count, data_file, columns):
    """Run one deck and read its data: (count, frequency, columns); the data file is removed once read."""
    T.run_ngspice(deck, count, "size_runs", SizeError)
    try:
        data = T.read_runs(deck.parent / data_file, count, columns)
    except T.TopologyError as error:
        raise SizeError(str(error)) from None
    (deck.parent / data_file).unlink()
    return data


def run_deck(folder, text, count, data_file, columns):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    (folder / data_file).unlink(missing_ok=True)
    return run_ngspice(deck, count, data_file, columns)


def network_job(corner, levels, settings):
    """The Network of one corner."""
    text = network_deck(corner, levels, settings.extracted, settings.pdk_root)
    data = run_deck(Path(settings.out) / "runs" / "network" / corner.name, text,
                    len(levels) * len(STATES) * 2, NETWORK_FILE, NETWORK_COLUMNS)
    return read_network(data, levels)


def joined_job(corner, levels, settings):
    """{level: (bw, s11)} of one corner with the spiral's ends joined."""
    text = joined_deck(corner, levels, settings.extracted, settings.pdk_root)
    data = run_deck(Path(settings.out) / "runs" / "joined" / corner.name, text, len(levels), JOINED_FILE,
                    JOINED_COLUMNS)
    return {level: T.joined_point(data[index], f"the joined deck at {corner.name}, level {level:g} V")
            for index, level in enumerate(levels)}


# The direct deck: each short-listed spiral in place, in two copies (the pad's channel selected and
# deselected), at every level

PI_ELEMENTS = ("l.{}.lsp", "r.{}.rsp", "c.{}.csp", "c.{}.coxa", "c.{}.csia", "r.{}.rsia", "c.{}.coxb", "c.{}.csib",
               "r.{}.rsib")


def pi_values(pi, scale):
    return (pi.l_series * scale, pi.r_dc, pi.cs, pi.cox[0], pi.csi[0], pi.rsi[0], pi.cox[1], pi.csi[1], pi.rsi[1])


def spiral_lines(skin5, skin4):
    """The pi model between pad and tt; every value is set by alter before a run."""
    return ["Lsp pad s1 1n", "Rsp s1 s2 1",
            f"Bsk s2 s3 V = i(Vsk) * (v(r5) * {skin5} + v(r4) * {skin4})", "Vsk s3 tt 0",
            "Csp pad tt 1f", "Coxa pad sa 1f", "Csia sa 0 1f", "Rsia sa 0 1k",
            "Coxb tt sb 1f", "Csib sb 0 1f", "Rsib sb 0 1k"]


def direct_deck(corner, levels, runs, extracted, pdk_root):
    """The deck of one corner: `runs` is a list of (pi model, Ls scale), each run at every level."""
    skin5, skin4 = T.skin_terms(corner)
    lines = _control([T.header(corner, pdk_root), cells_text(extracted),
                      ".subckt with_spiral lev sel vdd r5 r4", *block_lines("tt", True),
                      *spiral_lines(skin5, skin4), ".ends with_spiral",
                      *supply_lines(corner), "Vr5 r5 0 0", "Vr4 r4 0 0",
                      "xs lev sel vdd r5 r4 with_spiral", "xd lev 0 vdd r5 r4 with_spiral"])
    index = 0
    for level in levels:
        lines += [f"* level {level:g} V", f"alter vlev dc = {level:.9e}"]
        for pi, scale in runs:
            lines.append(f"* {describe(pi.spiral)}, Ls x{scale:g}")
            for copy in ("xs", "xd"):
                lines += [f"alter {element.format(copy)} = {value:.9e}"
                          for element, value in zip(PI_ELEMENTS, pi_values(pi, scale))]
            lines += [f"alter vr5 dc = {pi.r5_dc + pi.r5_lead:.9e}", f"alter vr4 dc = {pi.r4_dc + pi.r4_lead:.9e}",
                      *run_lines(index, DIRECT_FILE, DIRECT_VECTORS)]
            index += 1
    lines += [f"echo size_runs = {index}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def direct_job(corner, levels, runs, joined, settings):
    """{(Spiral, scale): {level: T.Point}} of one corner."""
    text = direct_deck(corner, levels, runs, settings.extracted, settings.pdk_root)
    data = run_deck(Path(settings.out) / "runs" / "direct" / corner.name, text, len(levels) * len(runs),
                    DIRECT_FILE, DIRECT_COLUMNS)
    found = {}
    for index, (level, (pi, scale)) in enumerate((level, run) for level in levels for run in runs):
        where = f"{describe(pi.spiral)} at {corner.name}, level {level:g} V, Ls x{scale:g}"
        point = T.spiral_point(data[index], where)
        bw_joined, s11_joined = joined[level]
        found.setdefault((pi.spiral, scale), {})[level] = replace(point, bw_joined=bw_joined, s11_joined=s11_joined)
    return found


# The whole sizing

@dataclass
class Result:
    grid: Grid
    model: str
    limits: T.Limits
    corners: tuple
    levels: tuple
    chosen: geometry.Spiral
    held: bool
    figures: Figures  # the chosen shape's, from the direct decks
    pis: dict  # corner -> the chosen shape's pi model
    count: Count
    screened: dict  # Spiral -> Figures of the screen
    direct: dict  # Spiral -> Figures of the direct decks
    agreement: dict  # (bw, gain, s11) -> the largest difference between screen and decks
    sensitivity: dict = field(default_factory=dict)  # rho_si -> Figures
    seconds: float = 0.0


def build_pis(spiral, corners, stack_values, model, rho_si=None):
    return {corner.name: pimodel.build(spiral, stack_values, corner.pi, model, rho_si=rho_si) for corner in corners}


# What each screening process holds: corners, stack, model, networks, joined figures, levels, window
_SHARED = {}


def _share(*values):
    _SHARED["values"] = values


def _screen_one(spiral):
    """(spiral, Figures), or (spiral, why not): "turns", "dropped" or "outside" the window."""
    corners, stack_values, model, networks, joined, levels, window = _SHARED["values"]
    try:
        if not turn_margin(spiral):
            return spiral, "turns"
        built = build_pis(spiral, corners, stack_values, model)
    except (pimodel.PiError, geometry.ShapeError):
        return spiral, "dropped"
    if not window[0] <= next(iter(built.values())).l_series <= window[1]:
        return spiral, "outside"
    return spiral, screen(spiral, built, networks, joined, levels)


def screen_all(shapes, shared, workers, count, evaluated):
    """Screen every new shape inside the window into `evaluated`, the shapes shared among processes."""
    new = [spiral for spiral in shapes if spiral not in evaluated]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, initializer=_share,
                                                initargs=shared) as pool:
        for spiral, found in pool.map(_screen_one, new, chunksize=max(1, len(new) // (8 * workers))):
            if found == "dropped":
                count.dropped += 1
            elif found == "turns":
                count.turns += 1
            elif found != "outside":
                evaluated[spiral] = found
    count.screened = len(evaluated)


def compare(screened, direct):
    """The largest difference between the screen's and the decks' rows over the short list and scales."""
    worst = {"bw": 0.0, "gain": 0.0, "s11": 0.0}
    for spiral, found in direct.items():
        for scale, rows in found.rows.items():
            other = screened[spiral].rows[scale]
            worst["bw"] = max(worst["bw"], abs(rows.bw / other.bw - 1))
            worst["gain"] = max(worst["gain"], abs(rows.gain - other.gain))
            worst["s11"] = max(worst["s11"], abs(rows.s11 - other.s11))
    for name, limit, unit in (("bw", AGREE_BW, ""), ("gain", AGREE_GAIN, "x"), ("s11", AGREE_S11_DB, " dB")):
        if worst[name] > limit:
            raise SizeError(f"the screen and the decks part on {name} by {worst[name]:.4g}{unit}, more than "
                            f"{limit:g}{unit}")
    return worst


def run(settings, grid, corners, limits, stack_values, levels=T.LEVELS_V, progress=print):
    start = time.monotonic()
    count = Count()
    by_name = {corner.name: corner for corner in corners}

    # Solve the cells once a corner, with the spiral's place open
    progress(f"size: the extracted padesd and tgmux2 at {len(corners)} corners and {len(levels)} levels")
    with concurrent.futures.ThreadPoolExecutor(max_workers=settings.workers) as pool:
        futures = {corner.name: (pool.submit(network_job, corner, levels, settings),
                                 pool.submit(joined_job, corner, levels, settings)) for corner in corners}
        networks = {name: network.result() for name, (network, _) in futures.items()}
        joined = {name: reference.result() for name, (_, reference) in futures.items()}

    # Screen the coarse grid, then every shape near its best
    evaluated = {}
    shared = (tuple(corners), stack_values, settings.model, networks, joined, tuple(levels), grid.l_window)
    coarse = coarse_shapes(grid, settings.model, count)
    progress(f"size: coarse pass, {len(coarse)} shapes near the window of {grid.l_window[0] / NH:g} to "
             f"{grid.l_window[1] / NH:g} nH")
    screen_all(coarse, shared, settings.workers, count, evaluated)
    if not evaluated:
        raise SizeError(f"no shape of the grid has Ls + Llead from {grid.l_window[0] / NH:g} to "
                        f"{grid.l_window[1] / NH:g} nH")
    fine = fine_shapes(grid, ranking(evaluated, limits, grid.fine_shapes))
    count.on_grid += len(fine)
    progress(f"size: fine pass, {len(fine)} shapes around the best {grid.fine_shapes} of the coarse pass")
    screen_all(fine, shared, settings.workers, count, evaluated)

    # Run the short list in ngspice with each spiral in the deck
    short = ranking(evaluated, limits, grid.short_list)
    short = [spiral for spiral in short if evaluated[spiral].gain >= evaluated[short[0]].gain - T.NEAR_BEST]
    count.simulated = len(short)
    pis = {spiral: build_pis(spiral, corners, stack_values, settings.model) for spiral in short}
    runs = {corner.name: [(pis[spiral][corner.name], scale) for spiral in short for scale in SCALES]
            for corner in corners}
    progress(f"size: {len(short)} shapes in ngspice at {len(SCALES)} Ls scales, one deck a corner")
    with concurrent.futures.ThreadPoolExecutor(max_workers=settings.workers) as pool:
        futures = {name: pool.submit(direct_job, by_name[name], levels, runs[name], joined[name], settings)
                   for name in runs}
        found = {name: future.result() for name, future in futures.items()}
    direct = {}
    for spiral in short:
        points = {scale: {name: found[name][(spiral, scale)] for name in found} for scale in SCALES}
        direct[spiral] = figures_from(points, evaluated[spiral].srf, evaluated[spiral].srf_corner,
                                      evaluated[spiral].l_series)
    agreement = compare(evaluated, direct)
    chosen, held = pick(direct, limits)

    # Move the substrate's resistivity to both ends of its stated range
    sensitivity = {}
    stated = stack.STATED["rho_si"]
    for rho in (stated.low, stated.high):
        built = build_pis(chosen, corners, stack_values, settings.model, rho)
        sensitivity[rho] = screen(chosen, built, networks, joined, levels, scales=(1.0,))
    return Result(grid, settings.model, limits, tuple(corners), tuple(levels), chosen, held, direct[chosen],
                  pis[chosen], count, evaluated, direct, agreement, sensitivity, time.monotonic() - start)


# The output

def _text(value):
    return f'"{value}"'


def _level(level):
    return f"{level:g}"


def rows_lines(rows):
    """The row figures of one Ls scale, with where each was found."""
    corner, level, state = rows.s11_at
    return [f"bandwidth_ghz = {rows.bw / 1e9:.3f}", f"bandwidth_corner = {_text(rows.bw_at[0])}",
            f"bandwidth_level_v = {_level(rows.bw_at[1])}",
            f"bandwidth_gain = {rows.gain:.3f}", f"bandwidth_gain_corner = {_text(rows.gain_corner)}",
            f"s11_db = {rows.s11:.2f}", f"s11_corner = {_text(corner)}", f"s11_level_v = {_level(level)}",
            f"s11_state = {_text(state)}",
            f"peaking_db = {rows.peaking:.2f}", f"peaking_corner = {_text(rows.peaking_at[0])}",
            f"peaking_level_v = {_level(rows.peaking_at[1])}"]


def toml_text(result):
    """build/size/spiral.toml: every figure rounded, so that two runs on the same extractions give one file."""
    spiral, found, pis = result.chosen, result.figures, result.pis
    typical = next(iter(pis.values()))
    resistances = {corner: pi.r_dc for corner, pi in pis.items()}
    low = min(resistances, key=resistances.get)
    high = max(resistances, key=resistances.get)
    unmet = found.failed(result.limits)
    lines = ["# The sized spiral, written by gibbon-coil size (make size) from the extracted padesd and tgmux2.",
             "# Generated: do not edit. design/spiral.toml is the committed copy, which signoff holds equal.",
             "", "[spiral]", f"d_out_um = {spiral.d_out / UM:.1f}", f"turns = {spiral.n:g}",
             f"width_um = {spiral.w / UM:g}", f"space_um = {spiral.s / UM:.1f}",
             f"centre_line_um = {geometry.centre_length(spiral) / UM:.1f}",
             f"area_um2 = {area(spiral) / UM ** 2:.0f}",
             "", "[model]", f"closed_form = {_text(result.model)}", f"ls_nh = {typical.ls / NH:.4f}",
             f"llead_nh = {typical.llead / NH:.4f}", f"greenhouse_nh = {typical.greenhouse / NH:.4f}",
             f"rs_dc_ohm = {resistances.get('tt', typical.r_dc):.3f}",
             f"rs_dc_least_ohm = {resistances[low]:.3f}", f"rs_dc_least_corner = {_text(low)}",
             f"rs_dc_most_ohm = {resistances[high]:.3f}", f"rs_dc_most_corner = {_text(high)}",
             f"self_resonance_ghz = {found.srf / 1e9:.2f}", f"self_resonance_corner = {_text(found.srf_corner)}",
             "", "[predicted]", f"holds = {'true' if result.held else 'false'}",
             "unmet = [" + ", ".join(_text(name) for name in unmet) + "]",
             *rows_lines(found.rows[1.0])]
    for scale in T.L_SCALES:
        lines += ["", f'[ls_scale."{scale:g}"]', *rows_lines(found.rows[scale])]
    stated = stack.STATED["rho_si"]
    lines += ["", "[sensitivity]", f"rho_si_ohm_m = {stated.value:g}",
              f"rho_si_low_ohm_m = {stated.low:g}",
              f"bandwidth_gain_low = {result.sensitivity[stated.low].gain:.3f}",
              f"rho_si_high_ohm_m = {stated.high:g}",
              f"bandwidth_gain_high = {result.sensitivity[stated.high].gain:.3f}",
              "", "[termination]", "# The pad's resistance at 1 MHz at each corner, least and most over the levels"]
    for corner in result.corners:
        values = [point.r_term for point in found.points[1.0][corner.name].values()]
        lines.append(f"{corner.name}_ohm = [{min(values):.2f}, {max(values):.2f}]")
    count = result.count
    lines += ["", "[candidates]", f"on_grid = {count.on_grid}", f"turn_margin = {count.turns}",
              f"greenhouse = {count.dropped}", f"screened = {count.screened}", f"simulated = {count.simulated}"]
    return "\n".join(lines) + "\n"


def summary_lines(result):
    """What the command prints: the chosen shape and its figures."""
    spiral, found = result.chosen, result.figures
    nominal = found.rows[1.0]
    count = result.count
    lines = [f"size: chosen {describe(spiral)}, Ls + Llead {found.l_series / NH:.3f} nH",
             f"size: {'every row holds' if result.held else 'unmet: ' + ', '.join(found.failed(result.limits))}"]
    for scale in SCALES:
        rows = found.rows[scale]
        corner, level, state = rows.s11_at
        lines.append(f"size: Ls x{scale:g}: bandwidth {rows.bw / 1e9:.3f} GHz ({rows.bw_at[0]}, "
                     f"{rows.bw_at[1]:g} V), gain {rows.gain:.3f} ({rows.gain_corner}), S11 {rows.s11:.2f} dB "
                     f"({corner}, {level:g} V, {state}), peaking {rows.peaking:.2f} dB")
    lines += [f"size: self-resonance {found.srf / 1e9:.2f} GHz ({found.srf_corner}), "
              f"{found.srf / nominal.bw:.2f} times the worst bandwidth",
              f"size: {count.on_grid} shapes on the coarse grid, {count.turns} refused for the turn margin, "
              f"{count.dropped} for the Greenhouse sum, {count.screened} screened, {count.simulated} simulated",
              "size: screen against decks, largest difference: bandwidth "
              f"{result.agreement['bw'] * 100:.3f} %, gain {result.agreement['gain']:.4f}, "
              f"S11 {result.agreement['s11']:.4f} dB"]
    for rho, figures in result.sensitivity.items():
        lines.append(f"size: substrate at {rho:g} ohm m: worst gain {figures.gain:.3f}")
    lines.append(f"size: {result.seconds:.0f} s")
    return lines
