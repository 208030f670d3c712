"""Waveforms of the pad benches"""

# Use the standard library only, as the other post scripts do.
import argparse
import array
import bisect
import math
import os
import re
import sys

from gibbon_coil.measure import MeasureError as WaveformError
from gibbon_coil.measure import fail, print_figures, read_lines, run_folder

CLAMP = "sky130_fd_pr__nfet_g5v0d10v5"
UP_DIODE = "sky130_fd_pr__diode_pd2nw_05v5"
DOWN_DIODE = "sky130_fd_pr__diode_pw2nd_05v5"


def read_raw(path):
    """{vector name: array of floats} of the one real plot in an ngspice binary raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        fail(path, "missing file")
    except OSError as error:
        fail(path, f"cannot read: {error.strerror}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        fail(path, "no 'Binary:' line: not an ngspice binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                fail(path, f"garbled variable line {line.strip()!r}")
            names.append(parts[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            fail(path, f"garbled header line {line.strip()!r}")
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()
    if fields.get("Flags", "").split()[:1] != ["real"]:
        fail(path, f"flags {fields.get('Flags')!r}: only a real plot can be read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        fail(path, "no readable variable and point counts")
    if count != len(names) or count == 0 or points == 0:
        fail(path, f"{len(names)} variables listed, {count} declared, {points} points")
    values = array.array("d")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        fail(path, f"{len(body)} bytes of data, expected {8 * count * points}: the run stopped early")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    vectors = {name: values[i::count] for i, name in enumerate(names)}
    for name, vector in vectors.items():
        if not all(math.isfinite(v) for v in vector):
            fail(path, f"vector {name} is not finite")
    return vectors


def interpolate(times, values, at):
    """values at time `at`, linear between the two points around it; the end values outside the run."""
    k = bisect.bisect_left(times, at)
    if k == len(times):
        return values[-1]
    if times[k] == at or k == 0:
        return values[k]
    return values[k] + (values[k - 1] - values[k]) * (times[k] - at) / (times[k] - times[k - 1])


def subcircuit_cards(path, cell):
    """[(line number, card)] of the subcircuit `cell` in a netlist, continuation lines joined."""
    lines = read_lines(path)
    cards, inside, found = [], False, False
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        head = text.lower().split()
        if head[:1] == [".subckt"] and len(head) > 1:
            inside = head[1] == cell.lower() and not found
            found = found or inside
        elif head[:1] == [".ends"]:
            inside = False
        elif inside and text.startswith("+") and cards:
            cards[-1][1] += " " + text[1:]
        elif inside and text and not text.startswith("*"):
            cards.append([number, text])
    if not found:
        fail(path, f"no subcircuit {cell}")
    return cards


def protection(path, cell="padesd"):
    """{role: [(instance, model)]} of the pad's clamp and diodes in `cell` of a netlist.

    The clamp's fingers are the nfets between VDD and VSS, drawn either way round.
    """
    roles = {"clamp": [], "up": [], "down": []}
    for number, card in subcircuit_cards(path, cell):
        if card[0] not in "xX":
            continue
        words = [w for w in re.sub(r"'[^']*'", "''", card).split() if "=" not in w]
        name, nodes, model = words[0].lower(), [n.upper() for n in words[1:-1]], words[-1].lower()
        if model == CLAMP and len(nodes) == 4 and {nodes[0], nodes[2]} == {"VDD", "VSS"}:
            roles["clamp"].append((name, model))
        elif model == UP_DIODE:
            roles["up"].append((name, model))
        elif model == DOWN_DIODE:
            roles["down"].append((name, model))
    for role, found in roles.items():
        if not found:
            fail(path, f"no {role} device in subcircuit {cell}")
    return roles


def vector_name(prefix, instance, model):
    """The name that ngspice's savecurrents gives the current of a kit device under prefix.

    ngspice 45 fills only [id] of a BSIM4 device, in the sense of its channel current whichever
    terminal the netlist names the drain, so the clamp's fingers add up whatever way round they lie.
    A diode's [id] runs from anode to cathode.
    """
    kind = "m" if "fet" in model else "d"
    return f"i(@{kind}.{prefix}.{instance}.{kind}{model}[id])"


def role_current(vectors, prefix, devices, where):
    """The summed current of one role's devices, a list of floats over the plot's points."""
    total = None
    for instance, model in devices:
        name = vector_name(prefix, instance, model)
        if name not in vectors:
            fail(where, f"no vector {name}: was the run made with savecurrents?")
        vector = vectors[name]
        total = list(vector) if total is None else [a + b for a, b in zip(total, vector)]
    return total


def post_main(name, figures, argv=None):
    """The command line of a post script that reads raw files: figures(folder, netlist) -> [(name, value)].

    The folder and netlist default to signoff's $SIGNOFF_DIR and $SIGNOFF_NETLIST, else the folder's
    cells.spice. A WaveformError stops it with one line and status 1.
    """
    parser = argparse.ArgumentParser(prog=f"python3 -m gibbon_coil.{name}", description=f"Figures of the {name} bench")
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="the cells of the run (default: $SIGNOFF_NETLIST, else cells.spice in the run folder)")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.dir)
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST") or os.path.join(folder, "cells.spice")
        values = figures(folder, netlist)
    except WaveformError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0
