#!/usr/bin/env python3
"""Via cut check"""

import argparse
import os
import sys

import klayout.db as db

# Take the GDS reader of the layout scripts, one folder up
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from common import (DIFF, LABEL, LI, LICON, MCON, MET1, MET2, MET3, POLY, POLY_RES, TAP, VIA1, VIA2,
                    LayoutError, read_gds, read_list)

CUTS = {"licon": LICON, "mcon": MCON, "via1": VIA1, "via2": VIA2}
LABELS = {"li": LABEL[LI], "met1": LABEL[MET1], "met2": LABEL[MET2], "met3": LABEL[MET3]}

# Layers that sit over a device's diffusion; the others leave it on bands
OVER_DIFFUSION = ("licon", "mcon", "via1")

# Current that one cut may carry during one HBM pulse of about 150 ns, A.
# A design value of this project: the kit's only via current figures
# (sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY AVERAGE at Tj 90 C: mcon
# 0.36 mA, via1 0.29 mA, via2 0.48 mA a cut, none for licon) are
# electromigration limits for a steady current over the chip's life, not a
# failure current for one short pulse, and no document on this machine gives
# one. 2 mA is 4 to 7 times those figures.
CUT_BUDGET = 2e-3
BUDGET_SOURCE = "a design value of this project (the kit's tlef gives DC electromigration limits only)"

STACK_KEYS = {"name", "net", "devices", "current", "cuts"}
ALL_NETS = "*"


class CheckError(Exception):
    """One line that names the problem; the check stops with exit status 2."""


# ---------------------------------------------------------------- inputs

def read_stacks(path):
    """The cell name and the stacks that the list states."""
    data = read_list(path)
    cell = data.get("cell")
    stacks = data.get("stack")
    if not isinstance(cell, str) or not isinstance(stacks, list) or not stacks:
        raise CheckError(f"{path}: needs a cell name and at least one [[stack]]")
    extra = set(data) - {"cell", "stack"}
    if extra:
        raise CheckError(f"{path}: unknown key {sorted(extra)[0]}")
    for i, stack in enumerate(stacks, 1):
        where = f"{path}: stack {i}"
        if not isinstance(stack, dict):
            raise CheckError(f"{where} is not a table")
        if set(stack) - STACK_KEYS:
            raise CheckError(f"{where}: unknown key {sorted(set(stack) - STACK_KEYS)[0]}")
        if not isinstance(stack.get("net"), str) or not stack["net"]:
            raise CheckError(f"{where}: no net")
        stack.setdefault("name", stack["net"])
        devices = stack.setdefault("devices", [])
        if not isinstance(devices, list) or not all(isinstance(d, str) for d in devices):
            raise CheckError(f"{where}: devices must be a list of instance names")
        if devices and stack["net"] == ALL_NETS:
            raise CheckError(f"{where}: devices need one net, not {ALL_NETS}")
        current = stack.get("current")
        if current is not None and (isinstance(current, bool) or not isinstance(current, (int, float))
                                    or not current > 0):
            raise CheckError(f"{where}: current must be a number of amperes above 0")
        cuts = stack.get("cuts")
        if not isinstance(cuts, dict) or not cuts:
            raise CheckError(f"{where}: no cuts")
        for layer, count in cuts.items():
            if layer not in CUTS:
                raise CheckError(f"{where}: unknown cut layer {layer}")
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise CheckError(f"{where}: {layer} must be a whole number of cuts above 0")
    return cell, stacks


# ---------------------------------------------------------------- connectivity

def extract(ly, top):
    """The cell's nets from the diffusion up to met3, named by the port labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    layer = {}
    for name, ld in [("diff", DIFF), ("tap", TAP), ("poly", POLY), ("poly_res", POLY_RES), ("li", LI),
                     ("met1", MET1), ("met2", MET2), ("met3", MET3)] + list(CUTS.items()):
        layer[name] = l2n.make_layer(ly.layer(*ld), name)

    # Split the diffusion at the gates and the poly at its resistors
    sd = layer["diff"] - layer["poly"]
    gate_poly = layer["poly"] - layer["poly_res"]
    l2n.register(sd, "sd")
    l2n.register(gate_poly, "gate_poly")

    # Join the stack
    stack = [sd, layer["licon"], layer["li"], layer["mcon"], layer["met1"], layer["via1"], layer["met2"],
             layer["via2"], layer["met3"]]
    for conductor in stack + [layer["tap"], gate_poly]:
        l2n.connect(conductor)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layer["tap"], layer["licon"])
    l2n.connect(gate_poly, layer["licon"])

    # Name the nets by the labels
    for name, ld in LABELS.items():
        texts = l2n.make_text_layer(ly.layer(*ld), f"{name}_label")
        l2n.connect(layer[name], texts)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = {}
    for net in circuit.each_net():
        for label in net.name.split(",") if net.name else []:
            if label in nets:
                raise CheckError(f"the label {label} names two nets of {top.name}")
            nets[label] = net
    return l2n, layer, nets


def device_area(ly, top, devices, cell):
    """The devices' diffusion and the row it spans, in the top cell's units."""
    diffusion = db.Region()
    found = set()
    diff_layer = ly.layer(*DIFF)
    for inst in top.each_inst():
        name = inst.cell.name
        for device in devices:
            if name == f"{cell}_{device}":
                found.add(device)
                diffusion += db.Region(inst.cell.begin_shapes_rec(diff_layer)).transformed(inst.cplx_trans)
    missing = [d for d in devices if d not in found]
    if missing:
        raise CheckError(f"no device {missing[0]} (cell {cell}_{missing[0]}) in {cell}")
    if diffusion.is_empty():
        raise CheckError(f"devices {' '.join(devices)} have no diffusion")
    box = diffusion.bbox()
    row = db.Region(db.Box(top.bbox().left, box.bottom, top.bbox().right, box.top))
    return diffusion.merged(), row


# ---------------------------------------------------------------- check

def count_cuts(ly, top, l2n, layer, nets, cell, stack):
    """{layer: cuts drawn} of one stack."""
    net = stack["net"]
    if net != ALL_NETS and net not in nets:
        raise CheckError(f"no net labelled {net} in {cell}")
    if stack["devices"]:
        diffusion, row = device_area(ly, top, stack["devices"], cell)
    counts = {}
    for name in stack["cuts"]:
        if net == ALL_NETS:
            cuts = db.Region(top.begin_shapes_rec(ly.layer(*CUTS[name])))
        else:
            cuts = l2n.shapes_of_net(nets[net], layer[name], True)
        cuts = cuts.merged()
        if stack["devices"]:
            cuts = cuts.inside(diffusion if name in OVER_DIFFUSION else row)
        counts[name] = cuts.count()
    return counts


def check(gds, listing):
    """The report lines and the shortfalls."""
    cell, stacks = read_stacks(listing)
    ly, top = read_gds(gds)
    if top.name != cell:
        raise CheckError(f"{gds} holds cell {top.name}, the list {listing} is for {cell}")
    l2n, layer, nets = extract(ly, top)
    lines = [f"vias: {gds} against {listing}"]
    shortfalls = []
    for stack in stacks:
        counts = count_cuts(ly, top, l2n, layer, nets, cell, stack)
        where = stack["name"] if stack["name"] == stack["net"] else f"{stack['name']} ({stack['net']})"
        for name, stated in stack["cuts"].items():
            drawn = counts[name]
            line = f"{where:<20} {name:<6} {drawn:>6} cuts, stated {stated:>6}"
            if drawn < stated:
                shortfalls.append(f"{stack['name']} {name} {drawn} cuts, stated {stated}")
            if stack.get("current") is not None:
                per_cut = stack["current"] / stated
                line += f"; {stack['current']:g} A: {per_cut * 1e3:.3f} mA a cut, budget {CUT_BUDGET * 1e3:g} mA"
                # Compare in nA, so that a count exactly on the budget passes
                if round(per_cut * 1e9) > round(CUT_BUDGET * 1e9):
                    shortfalls.append(f"{stack['name']} {name} {per_cut * 1e3:.3f} mA a cut, over "
                                      f"{CUT_BUDGET * 1e3:g} mA")
            lines.append(line)
    if any(stack.get("current") is not None for stack in stacks):
        lines.append(f"budget: {CUT_BUDGET * 1e3:g} mA a cut for one HBM pulse, {BUDGET_SOURCE}")
    return lines, shortfalls


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", help="the cell's GDS file")
    ap.add_argument("list", help="the cell's via list (TOML)")
    a = ap.parse_args(argv)
    try:
        lines, shortfalls = check(a.gds, a.list)
    except (CheckError, LayoutError) as err:
        print(f"vias.py: {err}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if shortfalls:
        print("vias: FAIL: " + "; ".join(shortfalls))
        return 1
    print("vias: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
