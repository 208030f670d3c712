"""The kit's metal stack."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

EPS0 = 8.8541878128e-12
UM = 1e-6
# Magic's extraction units: aF/um^2 for area capacitance, aF/um for perimeter capacitance
AF_PER_UM2 = 1e-18 / 1e-12
AF_PER_UM = 1e-18 / 1e-6
SPICE_SUFFIX = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3, "meg": 1e6}

KITS = {"sky130": "sky130A"}
LAYERS = ("met5", "met4")
MAGIC_LAYER = {"met5": "allm5 metal5", "met4": "allm4 metal4"}
SPICE_LAYER = {"met5": "m5", "met4": "m4"}

# The specification's words for a resistor or capacitor corner; a corner that names none is typical
CORNERS = ("typical", "high", "low")

# Read resistance from the combined set, which the simulations include; the
# older r+c set is read beside it because the plan's met5 range came from it.
MAGIC_TECH = "libs.tech/magic/{pdk}.tech"
COMBINED_PARAMETERS = {"typical": "libs.tech/combined/continuous/parameters_res_nom.spice",
                       "high": "libs.tech/combined/continuous/parameters_res_high.spice",
                       "low": "libs.tech/combined/continuous/parameters_res_low.spice"}
COMBINED_MODELS = "libs.tech/combined/continuous/models_resistors.spice"
RC_MODEL = "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice"
RC_CORNER = "libs.tech/ngspice/r+c/res_{res}__cap_{cap}.spice"
# The (res, cap) pairs that the r+c set has a file for
RC_PAIRS = (("typical", "typical"), ("high", "high"), ("high", "low"), ("low", "high"), ("low", "low"))

# Magic's extraction variants that hold each capacitance corner
CAP_VARIANTS = {"typical": "(),(orig),(si)", "low": "(hrlc),(lrlc)", "high": "(hrhc),(lrhc)"}

# The kit's combined set scales each corner's offset by corner_factor, and adds a
# Monte Carlo term that MC_PR_SWITCH = 0 turns off; a corner run sets both so.
CORNER_FACTOR = 1.0

# ngspice's nominal temperature. The combined set's resistor models name their
# reference as `tref = 30`, which ngspice does not take (on this machine it
# warns "unrecognized parameter (tref) - ignored" and a res_generic_m5 at 27 C
# gives the bare sheet resistance), so 27 C, its default, is the reference; the
# r+c set names `tnom`, which it takes.
NGSPICE_TNOM = 27.0


class StackError(Exception):
    """The kit cannot give a stack value; str() is one line that names the file or kit."""


@dataclass(frozen=True)
class Value:
    """A constant in SI units and where it came from: 'FILE: KEYWORD' under PDK_ROOT, or a stated source."""

    value: float
    source: str


@dataclass(frozen=True)
class Stated:
    """A constant that the kit does not hold, with its range and the source of both."""

    value: float
    low: float
    high: float
    unit: str
    source: str


STATED = {
    "eps_ox": Stated(
        3.9, 3.5, 4.2, "",
        "Silicon dioxide's relative permittivity, as S. M. Sze and K. K. Ng, 'Physics of Semiconductor Devices', "
        "give it in the appendix 'Properties of SiO2 and Si3N4'. The range covers the deposited inter-metal "
        "oxides, which the kit does not name. It is used only to check Magic's capacitances against the "
        "heights, not in the pi model."),
    "eps_si": Stated(
        11.9, 11.7, 11.9, "",
        "Silicon's relative permittivity, as S. M. Sze and K. K. Ng, 'Physics of Semiconductor Devices', give "
        "it in the appendix 'Properties of Si and GaAs'. 11.7 is the other value in common use."),
    "rho_si": Stated(
        0.10, 0.01, 0.20, "ohm m",
        "This project's assumption of a lightly doped p-type bulk substrate, 10 ohm cm within 1 to 20 ohm cm. "
        "The kit holds no substrate resistivity, and Magic's 4.4 kohm/sq for pwell is a sheet with no depth."),
    "t_si": Stated(
        100e-6, 30e-6, 300e-6, "m",
        "This project's assumption of the depth over which the substrate's conductance and capacitance "
        "spread under the spiral, of the order of the spiral's size. A deeper spread raises Rsi and lowers "
        "Csi together, and Rsi Csi = rho_si eps_si at any depth."),
}


def _number(text, where, suffix=True):
    """A number, with a SPICE suffix where `suffix` allows one (never in Magic's tech file)."""
    units = r"(meg|[unpfmk]?)" if suffix else r"()"
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)" + units, text.strip(), re.IGNORECASE)
    if not match:
        raise StackError(f"{where}: {text.strip()!r} is not a number")
    return float(match.group(1)) * SPICE_SUFFIX[match.group(2).lower()]


class KitFile:
    """One kit file's lines, read once; `where` names it under PDK_ROOT."""

    def __init__(self, root, relative):
        self.relative = f"{Path(root).name}/{relative}"
        path = Path(root) / relative
        try:
            self.lines = path.read_text(errors="replace").splitlines()
        except OSError:
            raise StackError(f"missing kit file: {path}") from None

    def where(self, keyword):
        return f"{self.relative}: {keyword}"


def _spice_param(kit_file, name):
    """The value of a `.param` or `+` continuation entry `name = VALUE`, exactly one in the file.

    VALUE is a number with an optional SPICE suffix, or the combined set's
    `{A+corner_factor*B}` with its Monte Carlo term, taken at CORNER_FACTOR.
    """
    pattern = re.compile(rf"(?:^|\s){re.escape(name)}\s*=\s*(.*)$")
    found = []
    for line in kit_file.lines:
        if not line.lstrip().startswith((".param", "+")):
            continue
        match = pattern.search(line)
        if match:
            found.append(match.group(1))
    where = kit_file.where(name)
    if len(found) != 1:
        raise StackError(f"{where}: {'no' if not found else len(found)} lines give it, where one should")
    text = found[0].strip()
    corner = re.fullmatch(r"\{([^{}]+?)\+corner_factor\*([^{}]+)\}"
                          r"(?:\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*A?GAUSS\([^()]*\))?", text)
    if corner:
        return Value(_number(corner.group(1), where) + CORNER_FACTOR * _number(corner.group(2), where), where)
    return Value(_number(text.split(";")[0], where), where)


def _model_entry(kit_file, model, key, pattern=r"([^\s]+)"):
    """One `key = value` of a `.model` line, as text."""
    lines = [line for line in kit_file.lines if re.match(rf"\.model\s+{re.escape(model)}\s", line.strip())]
    where = kit_file.where(f".model {model} {key}")
    if len(lines) != 1:
        raise StackError(f"{where}: {'no' if not lines else len(lines)} model lines, where one should be")
    match = re.search(rf"\b{re.escape(key)}\s*=\s*{pattern}", lines[0])
    if not match:
        raise StackError(f"{where}: the model line has no {key} of the expected form")
    return match.group(1), where


@dataclass(frozen=True)
class Resistance:
    """A metal's sheet resistance in one model set, and how it follows corner and temperature.

    R = sheet(T) * l / (w - 2 dw), with sheet(T) = sheet * (1 + tc1 (T - tnom) + tc2 (T - tnom)^2).
    """

    sheet: dict  # corner (or r+c pair) -> Value, ohm per square
    dw: dict  # corner (or r+c pair) -> Value, the narrowing of each edge, m
    tc1: Value
    tc2: Value
    tnom: Value

    def sheet_at(self, corner, temp):
        d_t = temp - self.tnom.value
        return self.sheet[corner].value * (1 + self.tc1.value * d_t + self.tc2.value * d_t ** 2)

    def resistance(self, corner, temp, length, width):
        w_eff = width - 2 * self.dw[corner].value
        if w_eff <= 0:
            raise StackError(f"a track {width / UM:g} um wide has no width left after the kit's narrowing")
        return self.sheet_at(corner, temp) * length / w_eff


@dataclass(frozen=True)
class Metal:
    name: str
    height: Value  # bottom above the substrate, m
    thickness: Value  # m
    resistance: Resistance  # the combined set, which the simulations use
    resistance_rc: Resistance  # the r+c set, whose corners are (res, cap) pairs
    area_cap: dict  # cap corner -> Value, F/m^2 to substrate
    fringe_cap: dict  # cap corner -> Value, F/m of edge to substrate


@dataclass(frozen=True)
class Stack:
    kit: str
    root: str
    metals: dict  # name -> Metal
    overlap_cap: dict  # cap corner -> Value, F/m^2 between met5 and met4
    overlap_fringe: dict  # cap corner -> (met5 edge onto met4, met4 edge under met5), Values in F/m

    def __getitem__(self, name):
        return self.metals[name]


def _heights(tech, layer):
    key = f"height {MAGIC_LAYER[layer].split()[0]}"
    rows = [line.split() for line in tech.lines if line.split()[:2] == key.split()]
    where = tech.where(key)
    if len(rows) != 1:
        raise StackError(f"{where}: {'no' if not rows else len(rows)} lines, where one should be")
    if len(rows[0]) != 4:
        raise StackError(f"{where}: {' '.join(rows[0])!r} is not 'height LAYER BOTTOM THICKNESS'")
    return (Value(_number(rows[0][2], where, suffix=False) * UM, where),
            Value(_number(rows[0][3], where, suffix=False) * UM, where))


def _extract_section(tech):
    """Lines of Magic's extraction section, each with the variants in force."""
    starts = [i for i, line in enumerate(tech.lines) if line.strip() == "extract"]
    if len(starts) != 1:
        raise StackError(f"{tech.where('extract')}: {'no' if not starts else len(starts)} extraction sections")
    rows, variants = [], "*"
    for line in tech.lines[starts[0] + 1:]:
        words = line.split()
        if words == ["end"]:
            return rows
        if words[:1] == ["variants"]:
            variants = "".join(words[1:])
        elif words and not words[0].startswith("#"):
            rows.append((variants, words))
    raise StackError(f"{tech.where('extract')}: the extraction section has no end")


def _extract_value(tech, section, key, cap, scale):
    """The number after `key` under the variants of a capacitance corner (or under all variants)."""
    words = key.split()
    wanted = CAP_VARIANTS[cap]
    rows = [row for variants, row in section if row[:len(words)] == words and variants in (wanted, "*")]
    where = tech.where(f"{key} under variants {wanted}")
    if len(rows) != 1:
        raise StackError(f"{where}: {'no' if not rows else len(rows)} lines, where one should be")
    if len(rows[0]) != len(words) + 1:
        raise StackError(f"{where}: {' '.join(rows[0])!r} has not one number after its layers")
    return Value(_number(rows[0][-1], where, suffix=False) * scale, where)


def _combined_resistance(root, layer):
    short = SPICE_LAYER[layer]
    models = KitFile(root, COMBINED_MODELS)
    device = f"sky130_fd_pr__res_generic_{short}"
    expression, _ = _model_entry(models, device, "dw", r'\{"([^"]*)"\}')
    if expression != f"-sw_{short}_dw/2-{short}_dw/2":
        raise StackError(f"{models.where(f'.model {device} dw')}: {expression!r} is not the width correction "
                         f"-sw_{short}_dw/2-{short}_dw/2 that this reader takes")
    tref_text, tref_where = _model_entry(models, device, "tref")
    _number(tref_text, tref_where)
    layer_dw = _spice_param(models, f"{short}_dw")
    sheet, dw = {}, {}
    for corner in CORNERS:
        parameters = KitFile(root, COMBINED_PARAMETERS[corner])
        sheet[corner] = _spice_param(parameters, f"sw_{device}_rs")
        corner_dw = _spice_param(parameters, f"sw_{short}_dw")
        dw[corner] = Value(-corner_dw.value / 2 - layer_dw.value / 2, f"{corner_dw.source} and {layer_dw.source}")
    tnom = Value(NGSPICE_TNOM, f"ngspice's default, since it does not take {tref_where} = {tref_text}")
    return Resistance(sheet, dw, _spice_param(models, f"tc1{device}"), _spice_param(models, f"tc2{device}"), tnom)


def _rc_resistance(root, layer):
    short = SPICE_LAYER[layer]
    model = KitFile(root, RC_MODEL)
    device = f"sky130_fd_pr__res_generic_{short}"
    tnom_text, tnom_where = _model_entry(model, device, "tnom")
    layer_dw = _spice_param(model, f"{short}_dw")
    sheet, dw = {}, {}
    for pair in RC_PAIRS:
        corner_file = KitFile(root, RC_CORNER.format(res=pair[0], cap=pair[1]))
        sheet[pair] = _spice_param(corner_file, f"r{short}")
        tol = _spice_param(corner_file, f"tol_{short}")
        dw[pair] = Value(-tol.value / 2 - layer_dw.value / 2, f"{tol.source} and {layer_dw.source}")
    return Resistance(sheet, dw, _spice_param(model, f"tc1r{short}"), _spice_param(model, f"tc2r{short}"),
                      Value(_number(tnom_text, tnom_where), tnom_where))


def kit_root(kit, pdk_root, what):
    """The kit's folder under PDK_ROOT; StackError for an unknown kit or a missing folder."""
    if kit not in KITS:
        raise StackError(f"unknown kit {kit!r}: this reader knows {', '.join(sorted(KITS))}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StackError(f"PDK_ROOT is not set: {what} read from the kit's files under it")
    root = str(Path(pdk_root) / KITS[kit])
    if not Path(root).is_dir():
        raise StackError(f"missing kit folder: {root}")
    return root


def read(kit="sky130", pdk_root=None):
    """The stack of `kit` from its files under PDK_ROOT; StackError names what is missing or garbled."""
    root = kit_root(kit, pdk_root, "the stack is")
    tech = KitFile(root, MAGIC_TECH.format(pdk=KITS[kit]))
    section = _extract_section(tech)
    metals = {}
    for layer in LAYERS:
        height, thickness = _heights(tech, layer)
        metals[layer] = Metal(
            layer, height, thickness, _combined_resistance(root, layer),
            _rc_resistance(root, layer),
            {cap: _extract_value(tech, section, f"defaultareacap {MAGIC_LAYER[layer]}", cap, AF_PER_UM2)
             for cap in CORNERS},
            {cap: _extract_value(tech, section, f"defaultperimeter {MAGIC_LAYER[layer]}", cap, AF_PER_UM)
             for cap in CORNERS})
    over, under = MAGIC_LAYER["met5"], MAGIC_LAYER["met4"]
    overlap = {cap: _extract_value(tech, section, f"defaultoverlap {over} {under}", cap, AF_PER_UM2)
               for cap in CORNERS}
    overlap_fringe = {cap: (_extract_value(tech, section, f"defaultsideoverlap {over} {under}", cap, AF_PER_UM),
                            _extract_value(tech, section, f"defaultsideoverlap {under} {over}", cap, AF_PER_UM))
                      for cap in CORNERS}
    return Stack(kit, root, metals, overlap, overlap_fringe)


# The termination's resistor materials in the combined set: the kit device, the text that its
# element or model must hold, its sheet-resistance parameter and its temperature coefficients
RESISTOR_MATERIALS = {
    "poly": ("sky130_fd_pr__res_generic_po", "tc1 = {tc1rsgpu} tc2 = {tc2rsgpu}", "sw_rp1", "tc1rsgpu", "tc2rsgpu"),
    "ndiff": ("sky130_fd_pr__res_generic_nd", ".model rndiff r tc1 = {tc1rsn} tc2 = {tc2rsn} rsh = {sw_rdn}",
              "sw_rdn", "tc1rsn", "tc2rsn"),
    "pdiff": ("sky130_fd_pr__res_generic_pd", ".model rpdiff r tc1 = {tc1rsp} tc2 = {tc2rsp} rsh = {sw_rdp}",
              "sw_rdp", "tc1rsp", "tc2rsp"),
}


@dataclass(frozen=True)
class Material:
    """A resistor material: the kit device and its sheet resistance (no width correction is taken)."""

    name: str
    device: str
    resistance: Resistance

    def factor(self, corner, temp):
        """A resistor's value at a corner and temperature over its value at the typical corner and 27 C."""
        return self.resistance.sheet_at(corner, temp) / self.resistance.sheet_at("typical", NGSPICE_TNOM)


def resistor_materials(kit="sky130", pdk_root=None):
    """The termination's materials from the combined set under PDK_ROOT, by name; StackError names a gap."""
    root = kit_root(kit, pdk_root, "the resistors are")
    models = KitFile(root, COMBINED_MODELS)
    text = " ".join(" ".join(line.split()) for line in models.lines)
    materials = {}
    for name, (device, form, sheet_name, tc1_name, tc2_name) in RESISTOR_MATERIALS.items():
        # Take the coefficients only where the device's own lines name them
        if form not in text:
            raise StackError(f"{models.where(device)}: no line holds {form!r}, the form that this reader takes")
        sheet = {corner: _spice_param(KitFile(root, COMBINED_PARAMETERS[corner]), sheet_name) for corner in CORNERS}
        tnom = Value(NGSPICE_TNOM, "ngspice's default, since the device names no reference that ngspice takes")
        materials[name] = Material(name, device, Resistance(sheet, {}, _spice_param(models, tc1_name),
                                                            _spice_param(models, tc2_name), tnom))
    return materials


def read_specification(path, error):
    """A specification file as a dict; error(message) is raised for a missing or garbled file."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError:
        raise error(f"missing specification: {path}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not TOML ({problem})") from None
