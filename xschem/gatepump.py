#!/usr/bin/env python3
"""Write the gatepump schematic"""

import argparse
import sys
from pathlib import Path

# Sizes in um: W, L of the 5 V devices, sides of the MIM squares, lengths of the 0.35 um xhigh_po strips
RING = dict(stages=5, wn=0.5, wp=1.0, l=8, cap=7)
FLY = 27
RESERVOIR = 122
MIDDLE_NEG, OUT_NEG, FILTER_NEG = 70, 100, 7.5
MIDDLE_POS, OUT_POS, FILTER_POS = 100, 141, 3.75
DIVIDER_UNIT = 176
AMP_SHUNT = 1050
BIAS = 500
POR, POR_CAP = 500, 15

HEADER = """v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
"""

TITLE = """gatepump: VNEG and VPOS for the pad's off switches, regulated to ratios of VDD.
Written by xschem/gatepump.py from its device list; change the list there and run it again."""

MOS_SIZES = ("ad=\\\"'int((nf+1)/2) * W/nf * 0.29'\\\"\n"
             "pd=\\\"'2*int((nf+1)/2) * (W/nf + 0.29)'\\\"\n"
             "as=\\\"'int((nf+2)/2) * W/nf * 0.29'\\\"\n"
             "ps=\\\"'2*int((nf+2)/2) * (W/nf + 0.29)'\\\"\n"
             "nrd=\\\"'0.29 / W'\\\" nrs=\\\"'0.29 / W'\\\"\n"
             "sa=0 sb=0 sd=0")

# Pin offsets of the kit's symbols, in the order of their nodes
PINS = {
    "nfet": ((20, -30), (-20, 0), (20, 30), (20, 0)),
    "pfet": ((20, 30), (-20, 0), (20, -30), (20, 0)),
    "cap": ((0, -30), (0, 30)),
    "res": ((0, -30), (0, 30), (-20, 0)),
}
PORTS = (("VDD", "iopin"), ("VSS", "iopin"), ("VNEG", "opin"), ("VPOS", "opin"))


class Cell:
    """The device list: (kind, name, nodes, sizes)."""

    def __init__(self):
        self.devices = []

    def nfet(self, name, d, g, s, b, w, l=0.5, nf=1):
        self.devices.append(("nfet", "M" + name, (d, g, s, b), dict(W=w, L=l, nf=nf)))

    def pfet(self, name, d, g, s, b, w, l=0.5, nf=1):
        self.devices.append(("pfet", "M" + name, (d, g, s, b), dict(W=w, L=l, nf=nf)))

    def cap(self, name, top, bottom, side):
        self.devices.append(("cap", "C" + name, (top, bottom), dict(W=side, L=side)))

    def res(self, name, a, b, length):
        self.devices.append(("res", "R" + name, (a, b, "VSS"), dict(L=length)))

    # Gates

    def inv(self, name, a, y, wn=1, wp=2, l=0.5, hi="VDD", lo="VSS"):
        self.nfet(name + "N", y, a, lo, lo, wn, l)
        self.pfet(name + "P", y, a, hi, hi, wp, l)

    def nand(self, name, inputs, y, wn=1, wp=1, l=0.5):
        below = "VSS"
        for k, a in enumerate(inputs):
            above = y if k == len(inputs) - 1 else f"{name}_S{k}"
            self.nfet(f"{name}N{k}", above, a, below, "VSS", wn, l)
            self.pfet(f"{name}P{k}", y, a, "VDD", "VDD", wp, l)
            below = above

    def nor(self, name, a, b, y, wn=1, wp=2):
        self.nfet(name + "NA", y, a, "VSS", "VSS", wn)
        self.nfet(name + "NB", y, b, "VSS", "VSS", wn)
        self.pfet(name + "PA", name + "_S", a, "VDD", "VDD", wp)
        self.pfet(name + "PB", y, b, name + "_S", "VDD", wp)

    def shift_down(self, name, x, out, rail, follow=True):
        """A level shifter whose output swings from rail (VNEG's side) to VDD, following x or its inverse.

        Each latch node carries an inverter's gate, the unused one a dummy, so that a device turning
        off cannot kick the node past its rail.
        """
        xb, a, ab = name + "_XB", name + "_A", name + "_AB"
        self.inv(name + "I", x, xb, wn=0.5, wp=1)
        self.pfet(name + "P1", ab, x, "VDD", "VDD", 1)
        self.pfet(name + "P2", a, xb, "VDD", "VDD", 1)
        self.nfet(name + "N1", ab, a, rail, rail, 0.42, 1)
        self.nfet(name + "N2", a, ab, rail, rail, 0.42, 1)
        self.inv(name + "O", ab if follow else a, out, 2, 4, lo=rail)
        self.inv(name + "D", a if follow else ab, name + "_LOAD", 2, 4, lo=rail)

    def shift_up(self, name, x, out, rail, follow=True):
        """A level shifter whose output swings from VSS to rail (VPOS's side), following x or its inverse."""
        xb, a, ab = name + "_XB", name + "_A", name + "_AB"
        self.inv(name + "I", x, xb, wn=0.5, wp=1)
        self.nfet(name + "N1", ab, x, "VSS", "VSS", 0.5)
        self.nfet(name + "N2", a, xb, "VSS", "VSS", 0.5)
        self.pfet(name + "P1", ab, a, rail, rail, 0.42, 1)
        self.pfet(name + "P2", a, ab, rail, rail, 0.42, 1)
        self.inv(name + "O", ab if follow else a, out, 2, 4, hi=rail)
        self.inv(name + "D", a if follow else ab, name + "_LOAD", 2, 4, hi=rail)

    def amplifier(self, name, plus, minus, out):
        """A differential pair on a mirror; the shunt across the mirror sets the gain."""
        tail, mirror = name + "_T", name + "_M"
        self.nfet(name + "T", tail, "BIAS", "VSS", "VSS", 4, 4)
        self.nfet(name + "P", mirror, plus, tail, "VSS", 20, 2, 4)
        self.nfet(name + "M", out, minus, tail, "VSS", 20, 2, 4)
        self.pfet(name + "LM", mirror, mirror, "VDD", "VDD", 2, 2)
        self.pfet(name + "LO", out, mirror, "VDD", "VDD", 2, 2)
        self.res(name + "S", out, mirror, AMP_SHUNT)


def build():
    """The gate pump's device list."""
    cell = Cell()

    # Ring oscillator, held still until READY
    stages = RING["stages"]
    cell.nand("R0", [f"RING{stages - 1}", "READY"], "RING0", wn=RING["wn"], wp=RING["wp"], l=RING["l"])
    cell.cap("R0", "RING0", "VSS", RING["cap"])
    for k in range(1, stages):
        cell.inv(f"R{k}", f"RING{k - 1}", f"RING{k}", RING["wn"], RING["wp"], RING["l"])
        cell.cap(f"R{k}", f"RING{k}", "VSS", RING["cap"])

    # Phases: CK, and CK one and three stages later
    cell.inv("CKB", "RING1", "CKN")
    cell.inv("CK", "CKN", "CK")
    cell.inv("CKD1", "RING2", "CKD1")
    cell.inv("CKD3", "RING4", "CKD3")
    cell.nor("REST", "CK", "CKD1", "REST")
    cell.nand("XFER", ["CK", "CKD1"], "XFERN")
    cell.nand("MOVE", ["CK", "CKD3"], "MOVEN")
    cell.inv("MOVE", "MOVEN", "MOVE")

    # Power-on delay
    cell.res("POR", "VDD", "POR", POR)
    cell.cap("POR", "POR", "VSS", POR_CAP)
    cell.inv("POR1", "POR", "PORN", wn=0.5, wp=1, l=2)
    cell.inv("POR2", "PORN", "READY")

    # Bias, targets and error amplifiers
    cell.res("BIAS", "VDD", "BIAS", BIAS)
    cell.nfet("BIAS", "BIAS", "BIAS", "VSS", "VSS", 2, 4)
    cell.res("REF1", "VDD", "REF", 2 * DIVIDER_UNIT)
    cell.res("REF2", "REF", "VSS", 2 * DIVIDER_UNIT)
    cell.res("TN1", "VDD", "TN", 5 * DIVIDER_UNIT)
    cell.res("TN2", "TN", "PN", 7 * DIVIDER_UNIT)
    cell.res("TP1", "PP", "TP", 7 * DIVIDER_UNIT)
    cell.res("TP2", "TP", "VSS", 5 * DIVIDER_UNIT)
    cell.amplifier("AN", "TN", "REF", "CTLN")
    cell.amplifier("AP", "REF", "TP", "CTLP")

    # Hold switches: VNEG at VSS and VPOS at VDD until READY
    cell.shift_down("LHN", "PORN", "HOLDN", "PN")
    cell.nfet("HN", "PN", "HOLDN", "VSS", "PN", 4)
    cell.shift_up("LHP", "READY", "HOLDP", "PP")
    cell.pfet("HP", "PP", "HOLDP", "VDD", "PP", 4)

    # Negative pump: the plate rises while S1 holds F at VSS and falls while S2 holds F at PN
    cell.shift_down("LN1", "REST", "GN1", "PN")
    cell.shift_down("LN2", "XFERN", "GN2", "PN", follow=False)
    cell.nfet("NT1", "CTLN", "MOVEN", "UN", "VSS", 1)
    cell.pfet("NT2", "CTLN", "MOVE", "UN", "VDD", 1)
    cell.nfet("NT3", "UN", "MOVE", "VSS", "VSS", 1)
    cell.nfet("NU", "VDD", "UN", "BN", "VSS", 1)
    cell.nfet("ND", "BN", "MOVE", "VSS", "VSS", 1, 1)
    cell.cap("FN", "FN", "BN", FLY)
    cell.nfet("S1", "FN", "GN1", "VSS", "PN", 2)
    cell.nfet("S2", "FN", "GN2", "PN", "PN", 6)

    # Positive pump: the plate rises while S4 holds F at PP and falls while S3 holds F at VDD
    cell.shift_up("LP3", "REST", "GP3", "PP", follow=False)
    cell.shift_up("LP4", "XFERN", "GP4", "PP")
    cell.nfet("PT1", "CTLP", "MOVE", "UP", "VSS", 1)
    cell.pfet("PT2", "CTLP", "MOVEN", "UP", "VDD", 1)
    cell.nfet("PT3", "UP", "MOVEN", "VSS", "VSS", 1)
    cell.nfet("PU", "VDD", "UP", "BP", "VSS", 1)
    cell.nfet("PD", "BP", "MOVEN", "VSS", "VSS", 1, 1)
    cell.cap("FP", "FP", "BP", FLY)
    cell.pfet("S3", "FP", "GP3", "VDD", "PP", 4)
    cell.pfet("S4", "FP", "GP4", "PP", "PP", 16)

    # Reservoirs and two-stage filters
    cell.cap("RN", "PN", "VSS", RESERVOIR)
    cell.res("FN1", "PN", "MN", FILTER_NEG)
    cell.cap("MN", "MN", "VSS", MIDDLE_NEG)
    cell.res("FN2", "MN", "VNEG", FILTER_NEG)
    cell.cap("ON", "VNEG", "VSS", OUT_NEG)
    cell.cap("RP", "PP", "VDD", RESERVOIR)
    cell.res("FP1", "PP", "MP", FILTER_POS)
    cell.cap("MP", "MP", "VDD", MIDDLE_POS)
    cell.res("FP2", "MP", "VPOS", FILTER_POS)
    cell.cap("OP", "VPOS", "VDD", OUT_POS)
    return cell.devices


def symbol_text(kind, name, sizes):
    """The attributes of one kit device's instance."""
    if kind in ("nfet", "pfet"):
        return (f"name={name}\nW={sizes['W']:g}\nL={sizes['L']:g}\nnf={sizes['nf']}\nmult=1\n{MOS_SIZES}\n"
                f"model={kind}_g5v0d10v5\nspiceprefix=X\n")
    if kind == "cap":
        return f"name={name}\nmodel=cap_mim_m3_1\nW={sizes['W']:g}\nL={sizes['L']:g}\nMF=1\nspiceprefix=X\n"
    return f"name={name}\nL={sizes['L']:g}\nmodel=res_xhigh_po_0p35\nspiceprefix=X\nmult=1"


SYMBOLS = {"nfet": "sky130_fd_pr/nfet_g5v0d10v5.sym", "pfet": "sky130_fd_pr/pfet_g5v0d10v5.sym",
           "cap": "sky130_fd_pr/cap_mim_m3_1.sym", "res": "sky130_fd_pr/res_xhigh_po_0p35.sym"}


def schematic(devices, columns=10, pitch=160):
    """The .sch text: each device with a label on every pin, then the ports."""
    lines = [HEADER.rstrip("\n"), f"T {{{TITLE}}} 60 -1400 0 0 0.3 0.3 {{}}"]
    label = 0
    for k, (kind, name, nodes, sizes) in enumerate(devices):
        x, y = 100 + pitch * (k % columns), -1200 + pitch * (k // columns)
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{symbol_text(kind, name, sizes)}}}")
        for (dx, dy), node in zip(PINS[kind], nodes):
            label += 1
            side = 2 if dx >= 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} {side} 0 {{name=l{label} sig_type=std_logic lab={node}}}")
    for k, (port, kind) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} {100 + pitch * columns} {-1200 + 30 * k} 0 0 {{name=p{k + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write xschem/gatepump.sch from the device list")
    parser.add_argument("--out", default=str(Path(__file__).with_name("gatepump.sch")))
    args = parser.parse_args(argv)
    text = schematic(build())
    Path(args.out).write_text(text)
    print(f"gatepump: {len(build())} devices written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
