"""ESD sizing rule."""

import ast
import functools
import math
import re
from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path

from gibbon_coil import stack

PDK_ROOT = "/opt/pdk"
SPEC = "signoff/coilpad.limits.toml"
SPEC_ROW = "hbm_peak"

# The specification's zap, peak into a short
HBM_VOLTAGE = 2000.0
HBM_RESISTANCE = 1500.0
ZAP = HBM_VOLTAGE / HBM_RESISTANCE

# Forward elements at one corner and temperature
FORWARD_CORNER = "tt"
TEMP = 27.0
BREAKDOWN_CORNERS = ("tt", "ss", "ff", "sf", "fs")

# A design budget of this project: the metal of one path, pad to rail and along the rails
# through its elements, vias and contacts included. The layout must hold every path under it.
BUS_RESISTANCE = 0.5

# Design values of this project. No document on this machine gives a failure current for
# the kit's 5 V diodes or for its nfet_g5v0d10v5, so these are not taken from one.
DIODE_PERIMETER_BUDGET = 10e-3  # A per um of junction perimeter
CLAMP_WIDTH_BUDGET = 1e-3  # A per um of drawn channel width
BUDGET_SOURCE = ("a design value of this project: no document on this machine gives a failure current "
                 "for the kit's 5 V diodes or nfet_g5v0d10v5")

PAD, VDD, VSS = "PAD", "VDD", "VSS"
DOWN_DIODE = "sky130_fd_pr__diode_pw2nd_05v5"
UP_DIODE = "sky130_fd_pr__diode_pd2nw_05v5"
CLAMP = "sky130_fd_pr__nfet_g5v0d10v5"

LIBRARY = "libs.tech/combined/sky130.lib.spice"
DIODE_MODELS = "libs.tech/combined/continuous/models_diodes.spice"
FET_MODELS = "libs.tech/combined/continuous/models_fet.spice"
GLOBAL_MODELS = "libs.tech/combined/continuous/models_global.spice"
FET_PARAMETERS = "libs.tech/combined/continuous/parameters_fet_{corner}.spice"

# ngspice's physical constants
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
KELVIN = 273.15
EPS0 = 8.8541878128e-12

# ngspice scales a diode's sidewall saturation current over temperature with ns,
# which defaults to 1, even where the card's jsw shares n's forward law
SIDEWALL_EMISSION = 1.0
# Diode card entries that would change the forward current and that this rule does not apply
DIODE_REFUSED = ("ns", "isr", "jtun", "jtunsw")
# The entries of the nfet's M card that this rule knows; any other would move its current
FET_ENTRIES = ("l", "w", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "nf", "delvto")
FET_BINNED = ("vth0", "u0", "ua", "ub", "vsat", "rdsw", "prwg", "wr", "kt1", "kt1l", "ute", "at", "ua1",
              "ub1", "prt")

CLAMP_METHOD = ("Clamp method, not a SPICE run: the BSIM4 parameters of the bin that L and the finger width "
                "select, at tt and 27 C, in a velocity-saturated square law with mobility degradation and "
                "Vgs = Vds. Half the card's rdsw sits on each side of the channel, and the diffusion's rsh "
                "times nrs and nrd outside it. Body effect, DIBL, channel-length modulation and impact "
                "ionisation are left out.")


class EsdError(Exception):
    """The rule cannot run; str() is one line that names the file, card or device."""


# Expressions

def _mean(*args):
    return args[0]


# Take a statistical draw at its mean: every one in the kit is multiplied by a
# switch that the corner sections set to 0.
FUNCTIONS = {"int": math.trunc, "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs,
             "agauss": _mean, "gauss": _mean}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def evaluate(text, lookup, where):
    """A SPICE value: a number with an optional suffix, or arithmetic in braces or quotes over named values."""
    body = text.strip()
    if body[:1] in ("{", "'", '"'):
        closing = {"{": "}", "'": "'", '"': '"'}[body[0]]
        if len(body) < 2 or body[-1] != closing:
            raise EsdError(f"{where}: {text!r} is not closed")
        body = body[1:-1].strip()
    try:
        return stack._number(body, where)
    except stack.StackError:
        pass
    try:
        tree = ast.parse(body, mode="eval")
    except SyntaxError:
        raise EsdError(f"{where}: {text!r} is not arithmetic that this rule reads") from None

    def walk(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id.lower())
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords
                and node.func.id.lower() in FUNCTIONS):
            return FUNCTIONS[node.func.id.lower()](*[walk(arg) for arg in node.args])
        raise EsdError(f"{where}: {text!r} holds {ast.unparse(node)!r}, which this rule does not read")

    try:
        return float(walk(tree.body))
    except (ZeroDivisionError, ValueError, OverflowError, TypeError) as error:
        raise EsdError(f"{where}: {text!r} cannot be worked out ({error})") from None


# Cards

TOKEN = re.compile(r"""(\w+)\s*=\s*('[^']*'|"[^"]*"|\{[^{}]*\}|[^\s'"{}=]+)|([^\s'"{}=]+)""")


def tokens(text, where):
    """The names and nodes of a card, then its `name = value` entries (names in lower case)."""
    positional, entries = [], {}
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = TOKEN.match(text, position)
        if not match:
            raise EsdError(f"{where}: cannot read {text[position:position + 40]!r}")
        after = text[match.end():].lstrip()
        if match.group(1):
            entries[match.group(1).lower()] = match.group(2)
        elif after.startswith("="):
            raise EsdError(f"{where}: cannot read the value of {match.group(3)}: {after[1:].strip()[:40]!r}")
        elif entries:
            raise EsdError(f"{where}: {match.group(3)!r} follows the card's parameters")
        else:
            positional.append(match.group(3))
        position = match.end()
    return positional, entries


def kit_cards(lines):
    """The kit's cards with their '+' continuations joined; comments and blank lines between them drop out."""
    cards = []
    for line in lines:
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and cards:
            cards[-1] += " " + text[1:]
        else:
            cards.append(text)
    return cards


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    defaults: dict  # name -> text, from the .subckt line and the .param cards
    elements: tuple  # (positional, entries) of each element card
    models: dict  # model name -> (type, entries)
    where: str


def subcircuit(kit_file, name):
    """One subcircuit of a kit file, read from its .subckt card to its .ends."""
    start = end = None
    for number, line in enumerate(kit_file.lines):
        words = line.split()
        if start is None and words[:2] and words[0].lower() == ".subckt" and words[1:2] == [name]:
            start = number
        elif start is not None and words[:1] and words[0].lower() == ".ends":
            end = number
            break
    where = kit_file.where(f".subckt {name}")
    if start is None or end is None:
        raise EsdError(f"{where}: no such subcircuit, or no .ends after it")
    cards = kit_cards(kit_file.lines[start:end])
    head, defaults = tokens(cards[0], where)
    elements, models = [], {}
    for card in cards[1:]:
        positional, entries = tokens(card, where)
        if positional[0].lower() == ".param":
            defaults.update(entries)
        elif positional[0].lower() == ".model":
            if len(positional) != 3:
                raise EsdError(f"{where}: {card[:60]!r} is not '.model NAME TYPE'")
            models[positional[1].lower()] = (positional[2].lower(), entries)
        else:
            elements.append((positional, entries))
    return Subcircuit(name, tuple(port.lower() for port in head[2:]), defaults, tuple(elements), models, where)


@dataclass
class Kit:
    """The cards and parameters that the rule reads, under one kit folder."""

    root: str
    scale: float  # metres per netlist unit of W and L
    sections: dict  # corner -> the .lib section's .param values, as text
    global_values: dict  # name -> text, the .param values of the global models file
    corner_files: dict  # corner -> stack.KitFile
    devices: dict  # subcircuit name -> Subcircuit

    def names(self, corner, local, where):
        """A lookup of named values: `local` first, then the corner's section, the globals and its parameter file."""
        known, active = {}, set()
        corner_file = self.corner_files[corner]

        def lookup(name):
            if name in known:
                return known[name]
            if name in active:
                raise EsdError(f"{where}: {name} is defined through itself")
            active.add(name)
            if name in local:
                value = evaluate(local[name], lookup, f"{where}: {name}")
            elif name in self.sections[corner]:
                value = evaluate(self.sections[corner][name], lookup, f"{LIBRARY}: .lib {corner} {name}")
            elif name in self.global_values:
                value = evaluate(self.global_values[name], lookup, f"{GLOBAL_MODELS}: {name}")
            elif any(re.search(rf"(?i)(?:^|\s){re.escape(name)}\s*=", line) for line in corner_file.lines):
                value = stack._spice_param(corner_file, name).value
            else:
                raise EsdError(f"{where}: {name} is not a parameter of the card, the netlist or the kit")
            active.discard(name)
            known[name] = value
            return value

        return lookup


def _section(library, corner):
    """The .param values of one .lib section of the kit's library."""
    cards = kit_cards(library.lines)
    starts = [i for i, card in enumerate(cards) if card.split()[:2] == [".lib", corner]]
    if len(starts) != 1:
        raise EsdError(f"{library.where(f'.lib {corner}')}: {'no' if not starts else len(starts)} sections")
    values = {}
    for card in cards[starts[0] + 1:]:
        if card.split()[0].lower() == ".endl":
            return values
        positional, entries = tokens(card, library.where(f".lib {corner}"))
        if positional and positional[0].lower() == ".param":
            values.update(entries)
    raise EsdError(f"{library.where(f'.lib {corner}')}: no .endl")


@functools.lru_cache(maxsize=4)
def read_kit(root):
    """The kit's ESD devices and parameters under `root`; EsdError or StackError names what is missing."""
    library = stack.KitFile(root, LIBRARY)
    diode_file = stack.KitFile(root, DIODE_MODELS)
    global_file = stack.KitFile(root, GLOBAL_MODELS)
    scales = []
    parameters = {}
    for card in kit_cards(global_file.lines):
        positional, entries = tokens(card, global_file.where(card.split()[0]))
        if positional[0].lower() == ".option" and "scale" in entries:
            scales.append(entries["scale"])
        elif positional[0].lower() == ".param":
            parameters.update(entries)
    if len(scales) != 1:
        raise EsdError(f"{global_file.where('.option scale')}: {len(scales)} cards give it, where one should")
    return Kit(root, stack._number(scales[0], global_file.where(".option scale")),
               {corner: _section(library, corner) for corner in BREAKDOWN_CORNERS}, parameters,
               {corner: stack.KitFile(root, FET_PARAMETERS.format(corner=corner)) for corner in BREAKDOWN_CORNERS},
               {DOWN_DIODE: subcircuit(diode_file, DOWN_DIODE), UP_DIODE: subcircuit(diode_file, UP_DIODE),
                CLAMP: subcircuit(stack.KitFile(root, FET_MODELS), CLAMP)})


# Netlist

@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple  # upper case
    device: str  # lower case
    entries: dict  # name (lower case) -> text
    where: str


def read_netlist(path):
    """The subcircuit instances of an xschem netlist; dot cards and other elements are passed over."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        raise EsdError(f"missing netlist: {path}") from None
    cards = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise EsdError(f"{path}: line {number}: a continuation with no card before it")
            cards[-1][1] += " " + text[1:]
        else:
            cards.append([number, text])
    instances = []
    for number, text in cards:
        if text[0] not in "xX":
            continue
        where = f"{path}: line {number}"
        positional, entries = tokens(text, where)
        if len(positional) < 2:
            raise EsdError(f"{where}: {positional[0]} names no subcircuit")
        instances.append(Instance(positional[0], tuple(node.upper() for node in positional[1:-1]),
                                  positional[-1].lower(), entries, where))
    return instances


def _nodes(instance, count):
    if len(instance.nodes) != count:
        raise EsdError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, where "
                       f"{instance.device} has {count}")
    return instance.nodes


def _copies(instance):
    """ngspice multiplies an X instance by m; the kit's mult moves only the mismatch term."""
    copies = evaluate(instance.entries.get("m", "1"), _no_names(instance), f"{instance.where}: m")
    if copies <= 0:
        raise EsdError(f"{instance.where}: {instance.name} has m = {copies:g}")
    return copies


def _no_names(instance):
    def lookup(name):
        raise EsdError(f"{instance.where}: {name} is not a value that m can take")
    return lookup


def _scope(device, instance):
    """The subcircuit's defaults under the instance's own entries, which win."""
    scope = dict(device.defaults)
    scope.update({name: text for name, text in instance.entries.items() if name != "m"})
    return scope


# Diodes

@dataclass(frozen=True)
class Diode:
    role: str  # "down-diode" or "up-diode"
    device: str
    names: tuple
    area: float  # um^2, summed over parallel instances
    perimeter: float  # um
    drop: float  # V at ZAP, FORWARD_CORNER and TEMP
    breakdown: dict  # process corner -> V, from the card's bv

    def worst_breakdown(self):
        corner = min(self.breakdown, key=self.breakdown.get)
        return corner, self.breakdown[corner]


def _diode_model(kit, device, scope, where):
    """The diode's D element and .model entries, with `scope` for its area and pj."""
    subckt = kit.devices[device]
    diodes = [(positional, entries) for positional, entries in subckt.elements if positional[0][0] in "dD"]
    if len(diodes) != 1 or len(subckt.elements) != 1 or len(diodes[0][0]) != 4:
        raise EsdError(f"{subckt.where}: not one D element, which this rule reads")
    positional, entries = diodes[0]
    if tuple(node.lower() for node in positional[1:3]) != subckt.ports[:2]:
        raise EsdError(f"{subckt.where}: the D element does not run from {subckt.ports[0]} to {subckt.ports[1]}")
    kind, model = subckt.models.get(positional[3].lower(), (None, None))
    if kind != "d":
        raise EsdError(f"{subckt.where}: no .model {positional[3]} d")
    lookup = kit.names(FORWARD_CORNER, scope, where)
    area = evaluate(entries.get("area", "1"), lookup, f"{subckt.where}: D area")
    pj = evaluate(entries.get("pj", "0"), lookup, f"{subckt.where}: D pj")
    return model, area, pj


def forward_drop(kit, device, area, perimeter, current, temp=TEMP, where=""):
    """The diode's voltage at `current`, forward, as ngspice's diode works the card.

    The saturation current is js area + jsw pj, each scaled from the card's tref to
    `temp` with eg and xti; the high-injection knee ik area divides the current by
    1 + sqrt(I / (ik area)), and rs / area sits in series. ngspice does not apply the
    kit's scale to a diode's area and perimeter, so they are plain numbers (um^2, um).
    """
    scope = dict(kit.devices[device].defaults)
    scope.update({"area": repr(area), "perim": repr(perimeter)})
    model, area, pj = _diode_model(kit, device, scope, where)
    place = f"{kit.devices[device].where}: .model"
    lookup = kit.names(FORWARD_CORNER, scope, place)

    def entry(*names, default=None):
        for name in names:
            if name in model:
                return evaluate(model[name], lookup, f"{place} {name}")
        if default is None:
            raise EsdError(f"{place}: no {' or '.join(names)}")
        return default

    level = entry("level", default=1.0)
    if level != 3:
        raise EsdError(f"{place} level: {level:g}, where this rule reads level 3")
    refused = [name for name in DIODE_REFUSED if name in model]
    if refused:
        raise EsdError(f"{place}: gives {', '.join(refused)}, which this rule does not apply")
    emission = entry("n", default=1.0)
    t, t_nominal = temp + KELVIN, entry("tnom", "tref", default=27.0) + KELVIN
    vt = BOLTZMANN * t / CHARGE
    ratio = t / t_nominal
    gap, exponent = entry("eg", default=1.11), entry("xti", default=3.0)

    def scaled(n):
        return math.exp((ratio - 1) * gap / (n * vt) + exponent / n * math.log(ratio))

    saturation = (entry("js", "is") * area * scaled(emission)
                  + entry("jsw", default=0.0) * pj * scaled(SIDEWALL_EMISSION))
    knee = entry("ik", "ikf", default=0.0) * area
    junction = current
    if knee > 0:
        root = (current + math.sqrt(current ** 2 + 4 * knee * current)) / (2 * knee)
        junction = knee * root ** 2
    delta = t - t_nominal
    series = entry("rs", default=0.0) / area * (1 + entry("trs", "trs1", default=0.0) * delta
                                                + entry("trs2", default=0.0) * delta ** 2)
    return emission * vt * math.log1p(junction / saturation) + current * series


def breakdown(kit, device, corner):
    """The card's bv at a process corner, with the corner's parameters."""
    model, _, _ = _diode_model(kit, device, dict(kit.devices[device].defaults), kit.devices[device].where)
    place = f"{kit.devices[device].where}: .model bv"
    if "bv" not in model:
        raise EsdError(f"{place}: not given")
    return evaluate(model["bv"], kit.names(corner, dict(kit.devices[device].defaults), place), place)


def _diode(kit, role, device, instances):
    area = perimeter = 0.0
    for instance in instances:
        scope = _scope(kit.devices[device], instance)
        lookup = kit.names(FORWARD_CORNER, scope, instance.where)
        copies = _copies(instance)
        area += evaluate(scope.get("area", "1"), lookup, f"{instance.where}: area") * copies
        perimeter += evaluate(scope.get("perim", "1"), lookup, f"{instance.where}: perim") * copies
    if area <= 0 or perimeter < 0:
        raise EsdError(f"{instances[0].where}: the {role} has area {area:g} and perimeter {perimeter:g}")
    return Diode(role, device, tuple(instance.name for instance in instances), area, perimeter,
                 forward_drop(kit, device, area, perimeter, ZAP, where=instances[0].where),
                 {corner: breakdown(kit, device, corner) for corner in BREAKDOWN_CORNERS})


# Clamp

@dataclass(frozen=True)
class Channel:
    """One clamp instance at FORWARD_CORNER and TEMP, SI units; resistances are the instance's whole."""

    name: str
    model: str
    length: float  # drawn L, um
    width: float  # drawn W of all fingers and copies, um
    leff: float
    weff: float  # one finger
    fingers: float  # nf times m
    vth: float
    mobility: float
    ua: float
    ub: float
    vsat: float
    toxe: float
    cox: float
    rdsw: float  # ohm um^wr
    rdswmin: float
    prwg: float
    wr: float
    source: float  # rsh nrs outside the channel
    drain: float  # rsh nrd


def _channel(kit, instance):
    """The clamp instance's bin and the parameters that the square law takes."""
    subckt = kit.devices[CLAMP]
    scope = _scope(subckt, instance)
    lookup = kit.names(FORWARD_CORNER, scope, instance.where)
    fets = [(positional, entries) for positional, entries in subckt.elements if positional[0][0] in "mM"]
    if len(fets) != 1 or len(fets[0][0]) != 6:
        raise EsdError(f"{subckt.where}: not one M element, which this rule reads")
    positional, entries = fets[0]
    if tuple(node.lower() for node in positional[1:5]) != subckt.ports[:4]:
        raise EsdError(f"{subckt.where}: the M element's nodes are not {' '.join(subckt.ports[:4])}")
    unknown = sorted(set(entries) - set(FET_ENTRIES))
    if unknown:
        raise EsdError(f"{subckt.where}: the M element gives {', '.join(unknown)}, which this rule does not apply")

    def value(name, default):
        return evaluate(entries[name], lookup, f"{subckt.where}: M {name}") if name in entries else default

    length, width, nf = value("l", None), value("w", None), value("nf", 1.0)
    if None in (length, width) or min(length, width, nf) <= 0:
        raise EsdError(f"{instance.where}: {instance.name} has no positive L, W and nf")
    if value("sa", 0.0) > 0 and value("sb", 0.0) > 0:
        raise EsdError(f"{instance.where}: {instance.name} gives sa and sb, whose stress effect this rule leaves out")

    # Select the bin by L and the finger width. ngspice does so only with ngbehavior=hsa, as the
    # kit's spinit and signoff's runs set it; without it, ngspice bins by the whole W.
    base = positional[5].lower()
    l_drawn, w_finger = length * kit.scale, width / nf * kit.scale
    tolerance = 1e-12
    chosen = []
    for name, (kind, model) in subckt.models.items():
        if kind != "nmos" or not name.startswith(base + "."):
            continue
        limits = [evaluate(model[key], lookup, f"{subckt.where}: .model {name} {key}")
                  for key in ("lmin", "lmax", "wmin", "wmax")]
        if (limits[0] - tolerance <= l_drawn < limits[1] - tolerance
                and limits[2] - tolerance <= w_finger < limits[3] - tolerance):
            chosen.append(name)
    if len(chosen) != 1:
        raise EsdError(f"{instance.where}: {instance.name}, L {length:g} um and finger width {width / nf:g} um, "
                       f"falls in {len(chosen) or 'no'} bins of {base}")
    name = chosen[0]
    model = subckt.models[name][1]
    place = f"{subckt.where}: .model {name}"

    def card(key, default=None):
        if key in model:
            return evaluate(model[key], lookup, f"{place} {key}")
        if default is None:
            raise EsdError(f"{place}: no {key}")
        return default

    for key, wanted in (("level", 54), ("mobmod", 0), ("rdsmod", 0), ("tempmod", 0)):
        if card(key, 0.0) != wanted:
            raise EsdError(f"{place} {key}: {card(key, 0.0):g}, where this rule reads {wanted}")

    # Take the effective sizes and the binned parameters
    l_new, w_new = l_drawn + card("xl", 0.0), w_finger + card("xw", 0.0)
    dl = (card("lint") + card("ll", 0.0) / l_new ** card("lln", 1.0) + card("lw", 0.0) / w_new ** card("lwn", 1.0)
          + card("lwl", 0.0) / (l_new ** card("lln", 1.0) * w_new ** card("lwn", 1.0)))
    dw = (card("wint") + card("wl", 0.0) / l_new ** card("wln", 1.0) + card("ww", 0.0) / w_new ** card("wwn", 1.0)
          + card("wwl", 0.0) / (l_new ** card("wln", 1.0) * w_new ** card("wwn", 1.0)))
    leff, weff = l_new - 2 * dl, w_new - 2 * dw
    if leff <= 0 or weff <= 0:
        raise EsdError(f"{place}: no channel is left of L {length:g} um, finger width {width / nf:g} um")
    unit = 1e-6 if card("binunit", 1.0) == 1 else 1.0
    inverse_l, inverse_w = unit / leff, unit / weff

    def binned(key):
        return (card(key, 0.0 if key in ("kt1l", "prt") else None) + card("l" + key, 0.0) * inverse_l
                + card("w" + key, 0.0) * inverse_w + card("p" + key, 0.0) * inverse_l * inverse_w)

    bin_value = {key: binned(key) for key in FET_BINNED}

    # Move the parameters from the card's tnom to TEMP
    ratio = (TEMP + KELVIN) / (card("tnom") + KELVIN)
    # Read u0 in cm^2/Vs where it is above 1, as BSIM4 does
    u0 = bin_value["u0"] / 1e4 if bin_value["u0"] > 1 else bin_value["u0"]
    mobility = u0 * ratio ** bin_value["ute"]
    toxe = card("toxe")
    copies = _copies(instance)
    rsh = card("rsh", 0.0)
    return Channel(
        instance.name, name, length, width * copies, leff, weff, nf * copies,
        bin_value["vth0"] + (bin_value["kt1"] + bin_value["kt1l"] / leff) * (ratio - 1) + value("delvto", 0.0),
        mobility, bin_value["ua"] + bin_value["ua1"] * (ratio - 1), bin_value["ub"] + bin_value["ub1"] * (ratio - 1),
        bin_value["vsat"] - bin_value["at"] * (ratio - 1), toxe, card("epsrox") * EPS0 / toxe,
        bin_value["rdsw"] + bin_value["prt"] * (ratio - 1), card("rdswmin", 0.0), bin_value["prwg"], bin_value["wr"],
        rsh * value("nrs", 0.0) / copies, rsh * value("nrd", 0.0) / copies)


def _internal_resistance(channel, vgs):
    """BSIM4's rdsmod = 0 source-drain resistance at the channel's overdrive, all fingers."""
    overdrive = max(vgs - channel.vth, 0.0)
    per_finger = (channel.rdswmin + channel.rdsw / (1 + channel.prwg * overdrive)) / (channel.weff * 1e6) ** channel.wr
    return per_finger / channel.fingers


def channel_current(channel, vgs, vds):
    """Drain current at the channel's own nodes: a velocity-saturated square law with mobility degradation."""
    overdrive = vgs - channel.vth
    if overdrive <= 0 or vds <= 0:
        return 0.0
    field = (overdrive + 2 * channel.vth) / channel.toxe
    degradation = 1 + channel.ua * field + channel.ub * field ** 2
    if degradation <= 0:
        raise EsdError(f"{channel.name}: {channel.model} gives no mobility at Vgs {vgs:.2f} V")
    mobility = channel.mobility / degradation
    saturation_drop = 2 * channel.vsat / mobility * channel.leff
    vdsat = saturation_drop * overdrive / (saturation_drop + overdrive)
    vds = min(vds, vdsat)
    return (channel.fingers * channel.weff * mobility * channel.cox / channel.leff
            * (overdrive - vds / 2) * vds / (1 + vds / saturation_drop))


def _root(function, low, high, tolerance):
    """A point within `tolerance` of where `function` changes sign between low and high, by bisection."""
    below = function(low) < 0
    while high - low > tolerance:
        middle = (low + high) / 2
        if (function(middle) < 0) == below:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def instance_current(channel, voltage):
    """Current of one clamp instance with its gate and drain at `voltage` and its source at 0 V."""
    ceiling = channel_current(channel, voltage, voltage)
    if ceiling <= 0:
        return 0.0

    def internal_gate(current):
        low = voltage - current * (channel.source + _internal_resistance(channel, channel.vth) / 2)
        high = voltage - current * channel.source

        def excess(vgs):
            return vgs + current * (channel.source + _internal_resistance(channel, vgs) / 2) - voltage

        return high if excess(high) <= 0 else _root(excess, low, high, 1e-9)

    def shortfall(current):
        vgs = internal_gate(current)
        vds = voltage - current * (channel.source + channel.drain + _internal_resistance(channel, vgs))
        return channel_current(channel, vgs, vds) - current

    return _root(shortfall, 0.0, ceiling, ceiling * 1e-9)


def clamp_voltage(channels, current):
    """The clamp's voltage carrying `current` with each gate held at its drain, worked from the cards.

    Each instance takes the BSIM4 parameters of its bin at FORWARD_CORNER and TEMP: vth0
    with kt1, u0 with ute, ua and ub with ua1 and ub1, vsat with at. Its channel follows a
    velocity-saturated square law, I = W u Cox / L (Vgst - V/2) V / (1 + V / (Esat L)) with
    V the smaller of Vds and Vdsat, u = u0 / (1 + ua E + ub E^2), E = (Vgst + 2 Vth) / toxe
    and Esat = 2 vsat / u. Half of rdsw / (1 + prwg Vgst) over the width sits on each side of
    the channel, and rsh nrs and rsh nrd outside it. Body effect (Vbs = 0), DIBL,
    channel-length modulation and impact ionisation are left out. This is not a SPICE run.
    """
    # Work out each distinct instance once
    kinds = Counter(replace(channel, name="") for channel in channels)

    def excess(voltage):
        return sum(count * instance_current(kind, voltage) for kind, count in kinds.items()) - current

    high = 1.0
    while excess(high) < 0:
        high *= 2
        if high > 1e4:
            raise EsdError(f"the clamp {' '.join(channel.name for channel in channels)} does not carry "
                           f"{current:.2f} A below 10 kV")
    return _root(excess, 0.0, high, 1e-6)


@dataclass(frozen=True)
class Clamp:
    names: tuple
    channels: tuple
    width: float  # drawn, um, summed
    voltage: float  # V at ZAP


# The rule

@dataclass(frozen=True)
class PathResult:
    name: str
    elements: tuple  # (label, V) in the order of the path
    voltage: float
    limit: float
    set_by: str
    margin: float


@dataclass(frozen=True)
class Budget:
    name: str
    size: str  # the perimeter or width that carries the zap
    density: float  # A/um
    budget: float
    margin: float


@dataclass(frozen=True)
class Report:
    netlist: str
    root: str
    diodes: dict  # "down" / "up" -> Diode
    clamp: Clamp
    paths: tuple
    budgets: tuple
    shortfalls: tuple

    @property
    def passed(self):
        return not self.shortfalls

    @property
    def worst(self):
        return min(self.paths, key=lambda path: path.margin)


# (name, forward elements in order, the diode that the pad voltage reverse-biases)
PATHS = (
    ("PAD to VSS, positive", ("up", "bus", "clamp"), "down"),
    ("PAD to VSS, negative", ("down", "bus"), "up"),
    ("PAD to VDD, positive", ("up", "bus"), "down"),
    ("PAD to VDD, negative", ("clamp", "bus", "down"), "up"),
)


def spec_limit(path):
    """The specification's largest pad voltage under a zap, in V."""
    spec = stack.read_specification(path, EsdError)
    rows = [row for row in spec.get("spec", []) if row.get("name") == SPEC_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or rows[0].get("unit") != "V":
        raise EsdError(f"{path}: not one [[spec]] row {SPEC_ROW} with a max in V")
    return float(rows[0]["max"])


def find_devices(instances, path):
    """The down-diodes, up-diodes and clamp devices of the netlist, by model and connectivity."""
    found = {"down": [], "up": [], "clamp": []}
    for instance in instances:
        if instance.device == DOWN_DIODE.lower() and _nodes(instance, 2) == (VSS, PAD):
            found["down"].append(instance)
        elif instance.device == UP_DIODE.lower() and _nodes(instance, 2) == (PAD, VDD):
            found["up"].append(instance)
        elif instance.device == CLAMP.lower():
            drain, gate, source, _ = _nodes(instance, 4)
            if {drain, source} == {VDD, VSS} and gate != VSS:
                found["clamp"].append(instance)
    missing = {"down": f"no down-diode ({DOWN_DIODE} from {VSS} to {PAD})",
               "up": f"no up-diode ({UP_DIODE} from {PAD} to {VDD})",
               "clamp": f"no rail clamp ({CLAMP} between {VDD} and {VSS} with its gate off {VSS})"}
    for role, instances_found in found.items():
        if not instances_found:
            raise EsdError(f"{path}: {missing[role]}")
    return found


def check(netlist, kit="sky130", pdk_root=PDK_ROOT, spec=SPEC):
    """The rule on one netlist; EsdError or StackError where it cannot run."""
    limit = spec_limit(spec)
    kit_data = read_kit(stack.kit_root(kit, pdk_root, "the ESD devices' cards are"))
    found = find_devices(read_netlist(netlist), netlist)
    diodes = {"down": _diode(kit_data, "down-diode", DOWN_DIODE, found["down"]),
              "up": _diode(kit_data, "up-diode", UP_DIODE, found["up"])}
    channels = tuple(_channel(kit_data, instance) for instance in found["clamp"])
    clamp = Clamp(tuple(channel.name for channel in channels), channels,
                  sum(channel.width for channel in channels), clamp_voltage(channels, ZAP))

    # Sum each path and hold it to its limit
    drops = {"down": diodes["down"].drop, "up": diodes["up"].drop, "bus": ZAP * BUS_RESISTANCE,
             "clamp": clamp.voltage}
    labels = {"down": "down-diode", "up": "up-diode", "bus": "bus", "clamp": "clamp"}
    paths, shortfalls = [], []
    for name, elements, reverse in PATHS:
        voltage = sum(drops[element] for element in elements)
        corner, breakdown_voltage = diodes[reverse].worst_breakdown()
        reverse_text = f"{labels[reverse]} bv {breakdown_voltage:.2f} V at {corner}"
        if breakdown_voltage < limit:
            path_limit, set_by = breakdown_voltage, reverse_text
        else:
            path_limit, set_by = limit, f"{SPEC_ROW}; {reverse_text}"
        paths.append(PathResult(name, tuple((labels[element], drops[element]) for element in elements), voltage,
                                path_limit, set_by, path_limit - voltage))
        if voltage >= path_limit:
            shortfalls.append(f"{name} at {voltage:.3f} V, not under {path_limit:.3f} V ({set_by.split(';')[0]})")

    # Hold the current densities to their budgets
    budgets = []
    for role in ("down", "up"):
        density = ZAP / diodes[role].perimeter
        budgets.append(Budget(f"{labels[role]} perimeter", f"{diodes[role].perimeter:g} um", density,
                              DIODE_PERIMETER_BUDGET, DIODE_PERIMETER_BUDGET - density))
    density = ZAP / clamp.width
    budgets.append(Budget("clamp width", f"{clamp.width:g} um", density, CLAMP_WIDTH_BUDGET,
                          CLAMP_WIDTH_BUDGET - density))
    for budget in budgets:
        if budget.margin < 0:
            shortfalls.append(f"{budget.name} carries {budget.density * 1e3:.3f} mA/um, over "
                              f"{budget.budget * 1e3:g} mA/um")
    return Report(str(netlist), kit_data.root, diodes, clamp, tuple(paths), tuple(budgets), tuple(shortfalls))


# Output

def _columns(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def report_lines(report):
    """What the command prints, ending with the verdict."""
    lines = [f"esd-check: {report.netlist} with the cards under {report.root}; a {HBM_VOLTAGE / 1e3:g} kV "
             f"human-body-model zap through {HBM_RESISTANCE / 1e3:g} kohm peaks at {ZAP:.2f} A; forward elements "
             f"at {FORWARD_CORNER} and {TEMP:g} C", ""]
    rows = [("element", "instances", "device", "size", f"V at {ZAP:.2f} A")]
    for diode in report.diodes.values():
        rows.append((diode.role, " ".join(diode.names), diode.device,
                     f"area {diode.area:g} um^2, perimeter {diode.perimeter:g} um", f"{diode.drop:.3f}"))
    clamp = report.clamp
    lengths = sorted({channel.length for channel in clamp.channels})
    bins = sorted({channel.model for channel in clamp.channels})
    rows.append(("clamp", " ".join(clamp.names), CLAMP,
                 f"W {clamp.width:g} um, L {', '.join(f'{length:g}' for length in lengths)} um, {', '.join(bins)}",
                 f"{clamp.voltage:.3f}"))
    rows.append(("bus", "", "", f"{BUS_RESISTANCE:g} ohm a path, a design budget", f"{ZAP * BUS_RESISTANCE:.3f}"))
    lines += _columns(rows)
    lines += ["", CLAMP_METHOD, ""]

    rows = [("path", "elements, V", "|pad|, V", "limit, V", "set by", "margin, V")]
    for path in report.paths:
        rows.append((path.name, " + ".join(f"{label} {volts:.3f}" for label, volts in path.elements),
                     f"{path.voltage:.3f}", f"{path.limit:.3f}", path.set_by, f"{path.margin:.3f}"))
    lines += _columns(rows)
    lines.append(f"worst path: {report.worst.name}, margin {report.worst.margin:.3f} V")
    lines.append("")

    diode_budgets = [budget for budget in report.budgets if budget.name.endswith("perimeter")]
    worst = min(diode_budgets, key=lambda budget: budget.margin)
    lines.append("diode perimeter: " + ", ".join(f"{budget.name.split()[0]} {budget.density * 1e3:.2f} mA/um "
                                                  f"over {budget.size}" for budget in diode_budgets)
                 + f" at {ZAP:.2f} A; budget {DIODE_PERIMETER_BUDGET * 1e3:g} mA/um, margin "
                 f"{worst.margin * 1e3:.2f} mA/um in the {worst.name.split()[0]}; {BUDGET_SOURCE}")
    width = report.budgets[-1]
    lines.append(f"clamp width: {width.density * 1e3:.3f} mA/um over {width.size} at {ZAP:.2f} A; budget "
                 f"{CLAMP_WIDTH_BUDGET * 1e3:g} mA/um, margin {width.margin * 1e3:.3f} mA/um; {BUDGET_SOURCE}")
    lines.append("esd-check: PASS" if report.passed else "esd-check: FAIL: " + "; ".join(report.shortfalls))
    return lines
