"""Shared layout steps"""

import argparse
import json
import os
import re
import sys
import tomllib

import klayout.db as db

# sky130 GDS layers (layer, datatype).
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
BOUNDARY = (235, 4)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# Rules used for the drawn wiring (nm), from the sky130 rule tables.
V1_CUT, V1_SPACE, V1_ENC = 150, 170, 85      # via.1a, via.2, via.5a
V2_CUT, V2_SPACE, V2_ENC = 200, 200, 85      # via2.1a, via2.2, via2.4a
M2_SPACE = 300        # band gap; met2.3b asks 280 beside metal over 3 um wide
M3_SPACE = 300        # met3.2
M1_SPACE = 150        # met1.2 is 140; 10 nm of margin
TAP_N_TO_P = 760      # MV n-tap in n-well to p-tap (diff/tap.20 + .17/.19)
RING_GAP = 400        # between two rings of one tap type: hvntm.2, psdm.2 and
                      # mcon.2 hold (a shared side would put the two rings'
                      # end contacts 0.17 um apart)
IMPLANT_JOIN = 190    # half the 0.38 um nsdm and psdm spacing
GRID = 5

# Every GDSII stream opens with a HEADER record: length 6, type 0x00, data type 0x02.
GDS_HEADER = b"\x00\x06\x00\x02"

PAD_HALF = 130        # met1 under a via1 on a 0.23 um stripe: 0.26 um wide (via.4a)
RAIL_M1_HALF = 160    # ring met1 under a rail's via1 row


class LayoutError(Exception):
    """One line that names the problem; the script exits non-zero with it."""


def snap(v):
    return int(round(v / GRID)) * GRID


def read_list(path):
    """The TOML table of a check's list file."""
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except OSError as err:
        raise LayoutError(f"cannot read list {path}: {err.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise LayoutError(f"{path} is not TOML: {err}")


def read_gds(path):
    """Return the layout in path and its one top cell."""
    if not os.path.isfile(path):
        raise LayoutError(f"no GDS file {path}")
    with open(path, "rb") as fh:
        head = fh.read(len(GDS_HEADER))
    # Check the header first: KLayout would also read OASIS, DXF or CIF here.
    if head != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDS file (no GDSII header record)")
    ly = db.Layout()
    # Silence the reader's warnings, which come before the error on a broken file.
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        ly.read(path, options)
    except RuntimeError as err:
        raise LayoutError(f"cannot read {path}: {str(err).splitlines()[0]}")
    tops = ly.top_cells()
    if len(tops) != 1:
        names = " ".join(sorted(c.name for c in tops)) or "none"
        raise LayoutError(f"{path} has {len(tops)} top cells, expected 1: {names}")
    return ly, tops[0]


# ---------------------------------------------------------------- netlist

def join_continuations(path, text):
    """The netlist's cards, each with its '+' lines joined on."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not cards:
                raise LayoutError(f"{path}: continuation line before any card")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def read_device_card(path, card):
    """(inst, (d, g, s, b, model, W, L, nf)) of one MOSFET card."""
    card = re.sub(r"'[^']*'", "''", card)
    words = card.split()
    pos = [w for w in words[1:] if "=" not in w]
    params = {}
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            params[k.lower()] = v
    if len(pos) != 5:
        raise LayoutError(f"{path}: {words[0]} has {len(pos) - 1} nodes, expected 4")
    try:
        W, L, nf = float(params["w"]), float(params["l"]), int(params["nf"])
    except (KeyError, ValueError):
        raise LayoutError(f"{path}: {words[0]} lacks a numeric W, L or nf")
    return words[0], tuple(pos[:4]) + (pos[4], W, L, nf)


def read_text(path):
    """The netlist's text; LayoutError names a file that cannot be read."""
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as err:
        raise LayoutError(f"cannot read netlist {path}: {err.strerror}")


def read_netlist(path):
    """Return (cell name, ports, {inst: (d, g, s, b, model, W, L, nf)})."""
    text = read_text(path)
    name, ports, devs = None, None, {}
    for card in join_continuations(path, text):
        # xschem comments out the .subckt line of a cell netlisted as top.
        m = re.match(r"^\**\s*\.subckt\s+(\S+)\s+(.*)$", card, re.I)
        if m and name is None:
            name = m.group(1)
            ports = [w for w in m.group(2).split() if "=" not in w]
            continue
        if re.match(r"^[xm]", card, re.I):
            inst, dev = read_device_card(path, card)
            devs[inst] = dev
    if name is None:
        raise LayoutError(f"{path}: no .subckt line")
    if not devs:
        raise LayoutError(f"{path}: no MOSFET instance")
    return name, ports, devs


# ---------------------------------------------------------------- devices

def check_drawn_size(inst, entry, dev):
    """Refuse a device drawn at other sizes than the netlist's."""
    model, W, L, nf = dev[4:]
    # devices.tcl snaps to the 5 nm grid and refuses more than 0.5% off.
    same = (entry["model"] == model and int(entry["nf"]) == nf
            and abs(float(entry["W"]) - W) <= 0.005 * W and abs(float(entry["L"]) - L) <= 0.005 * L)
    if not same:
        raise LayoutError(f"{inst}: drawn as {entry['model']} W={entry['W']} L={entry['L']} nf={entry['nf']}, "
                          f"the netlist says {model} W={W} L={L} nf={nf}; run make devices")


def read_devices(ly, devdir, cellname, devs):
    """Read the device GDS that devices.tcl drew for the netlist's devs into ly.

    Returns {inst: entry of devdir/cellname.json}.
    """
    meta_path = os.path.join(devdir, f"{cellname}.json")
    try:
        with open(meta_path) as fh:
            meta = json.load(fh)
    except (OSError, ValueError) as err:
        raise LayoutError(f"cannot read {meta_path}: {err}")
    entries = {e["inst"]: e for e in meta.get("devices", [])}
    for inst, dev in devs.items():
        e = entries.get(inst)
        if e is None:
            raise LayoutError(f"{meta_path}: no device {inst}; run make devices")
        check_drawn_size(inst, e, dev)
        if not os.path.exists(e["gds"]):
            raise LayoutError(f"missing device GDS {e['gds']}")
        ly.read(e["gds"])
    extra = set(entries) - set(devs)
    if extra:
        raise LayoutError(f"{meta_path}: devices {' '.join(sorted(extra))} are not in the netlist; run make devices")
    return entries


def drop_boundaries(ly, devices):
    """Clear the devices' own boundaries: the cell draws one for itself."""
    bl = ly.find_layer(*BOUNDARY)
    if bl is not None:
        for d in devices:
            d.cell.shapes(bl).clear()


def boxes(cell, layer_index):
    return [p.bbox() for p in db.Region(cell.begin_shapes_rec(layer_index)).merged().each()]


class Device:
    """One Magic-drawn device: its local geometry and its placement."""

    def __init__(self, ly, entry, nodes):
        self.inst = entry["inst"]
        self.nodes = nodes            # (d, g, s, b) from the netlist
        self.cell = ly.cell(entry["top"])
        if self.cell is None:
            raise LayoutError(f"{entry['gds']}: no cell {entry['top']}")
        if entry.get("topc") != 1 or entry.get("botc") != 0:
            raise LayoutError(f"{self.inst}: drawn without its gate contacts on top only")
        idx = {k: ly.find_layer(*k) for k in (DIFF, TAP, MET1, NWELL, HVI)}
        for k in (DIFF, TAP, MET1, HVI):
            if idx[k] is None:
                raise LayoutError(f"{self.inst}: layer {k[0]}/{k[1]} missing in its GDS")
        diffs = boxes(self.cell, idx[DIFF])
        if len(diffs) != 1:
            raise LayoutError(f"{self.inst}: {len(diffs)} diffusions, expected 1")
        self.diff = diffs[0]
        m1 = boxes(self.cell, idx[MET1])
        self.read_ring(idx[TAP], m1)
        self.read_fingers(m1, entry["nf"])
        self.hvi = db.Region(self.cell.begin_shapes_rec(idx[HVI])).bbox()
        self.nwell = (db.Region(self.cell.begin_shapes_rec(idx[NWELL])).bbox()
                      if idx[NWELL] is not None else db.Box())
        self.bbox = self.cell.bbox()
        self.t = db.Trans()

    def read_ring(self, tap_index, m1):
        """The generator's tap ring: its outline, width and the met1 on it."""
        taps = db.Region(self.cell.begin_shapes_rec(tap_index)).merged()
        self.ring = taps.bbox()
        hole = (db.Region(self.ring) - taps).bbox()
        self.tw = hole.left - self.ring.left          # tap ring width
        # met1 on the ring's top side: ring line +- half its width
        line = self.ring.top - self.tw // 2
        ringm1 = [b for b in m1 if b.width() > self.diff.width() and b.center().y == line]
        if len(ringm1) != 1:
            raise LayoutError(f"{self.inst}: its guard ring has no met1 on its top side")
        self.rm_half = ringm1[0].top - line

    def read_fingers(self, m1, nf):
        """The S/D met1 stripes and the box around the gate contacts."""
        d = self.diff
        self.strips = sorted((b for b in m1 if b.bottom == d.bottom and b.top == d.top),
                             key=lambda b: b.center().x)
        if len(self.strips) != nf + 1:
            raise LayoutError(f"{self.inst}: {len(self.strips)} S/D stripes for nf={nf}")
        gates = [b for b in m1 if b.bottom > d.top and b.top < self.ring.top - self.tw]
        if len(gates) != nf:
            raise LayoutError(f"{self.inst}: {len(gates)} gate contacts for nf={nf}")
        self.gates = db.Box(min(b.left for b in gates), min(b.bottom for b in gates),
                            max(b.right for b in gates), max(b.top for b in gates))

    # -- placement: mirror about the x axis (gates down) and move
    def place(self, mirror, dx, dy):
        self.t = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, dx, dy)

    def g(self, box):
        return box.transformed(self.t)

    def ring_line(self, side):
        """Centre line of a guard-ring side, 'gate' side or 'far' side, 'left', 'right'."""
        r = self.g(self.ring)
        h = self.tw // 2
        mirrored = self.t.is_mirror()
        if side == "left":
            return r.left + h
        if side == "right":
            return r.right - h
        top_is_gate = not mirrored
        if (side == "gate") == top_is_gate:
            return r.top - h
        return r.bottom + h

    def gate_bar(self):
        """The met1 bar joining every gate contact, stopped short of the ring's met1."""
        gb = self.gates
        top = self.ring.top - self.tw // 2 - self.rm_half - M1_SPACE
        bar = db.Box(gb.left, gb.bottom, gb.right, top)
        if bar.height() < V1_CUT + 2 * V1_ENC:
            raise LayoutError(f"{self.inst}: no room for a via1 row on the gate bar")
        return self.g(bar)

    def stripes(self):
        """[(index as drawn, global box)] of the S/D met1 stripes, left to right."""
        return sorted(((i, self.g(s)) for i, s in enumerate(self.strips)),
                      key=lambda ib: ib[1].center().x)


# ---------------------------------------------------------------- drawing

class Drawer:
    def __init__(self, ly, top):
        self.ly, self.top = ly, top
        self.idx = {}

    def layer(self, ld):
        if ld not in self.idx:
            self.idx[ld] = self.ly.layer(*ld)
        return self.idx[ld]

    def rect(self, ld, box):
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {ld[0]}/{ld[1]} rectangle {box}")
        self.top.shapes(self.layer(ld)).insert(box)

    def cuts(self, ld, area, cut, space, enc, what, enc_y=None):
        """An array of via cuts centred in area, enclosed by enc (x) and enc_y (y)."""
        inner = area.enlarged(-enc, -(enc if enc_y is None else enc_y))
        if inner.width() < cut or inner.height() < cut:
            raise LayoutError(f"no room for a {ld[0]}/{ld[1]} cut at {what}")
        pitch = cut + space
        nx = (inner.width() - cut) // pitch + 1
        ny = (inner.height() - cut) // pitch + 1
        x0 = inner.left + snap((inner.width() - (nx - 1) * pitch - cut) / 2)
        y0 = inner.bottom + snap((inner.height() - (ny - 1) * pitch - cut) / 2)
        for ix in range(nx):
            for iy in range(ny):
                x, y = x0 + ix * pitch, y0 + iy * pitch
                self.rect(ld, db.Box(x, y, x + cut, y + cut))
        return nx * ny

    def via1(self, area, what):
        return self.cuts(VIA1, area, V1_CUT, V1_SPACE, V1_ENC, what)

    def via2(self, area, what):
        return self.cuts(VIA2, area, V2_CUT, V2_SPACE, V2_ENC, what)

    def stripe_via1(self, stripe, band, what):
        """A 0.26 um met1 pad on a stripe where a band crosses it, and its via1 column."""
        cx = stripe.center().x
        pad = db.Box(cx - PAD_HALF, band.bottom, cx + PAD_HALF, band.top)
        self.rect(MET1, pad)
        return self.cuts(VIA1, pad, V1_CUT, V1_SPACE, PAD_HALF - V1_CUT // 2, what, enc_y=V1_ENC)

    def label(self, ld, text, box):
        c = box.center()
        self.top.shapes(self.layer(LABEL[ld])).insert(db.Text(text, db.Trans(c.x, c.y)))

    def join_implants(self):
        """Join same-type implants closer than their spacing rule."""
        for ld in (NSDM, PSDM):
            li = self.ly.find_layer(*ld)
            if li is None:
                continue
            reg = db.Region(self.top.begin_shapes_rec(li)).merged()
            fill = reg.sized(IMPLANT_JOIN).sized(-IMPLANT_JOIN) - reg
            if not fill.is_empty():
                self.top.shapes(self.layer(ld)).insert(fill)


# ---------------------------------------------------------------- output

def write_cell(ly, top, outpath):
    """Write top and the cells it calls to outpath, and say its size."""
    keep = set(top.called_cells()) | {top.cell_index()}
    for ci in [c.cell_index() for c in ly.each_cell()]:
        if ci not in keep:
            ly.delete_cell(ci)
    os.makedirs(os.path.dirname(os.path.abspath(outpath)), exist_ok=True)
    ly.write(outpath)
    bbox = top.bbox()
    w, h = bbox.width() / 1000, bbox.height() / 1000
    print(f"{top.name}: {w:.3f} x {h:.3f} um = {w * h:.1f} um2, written to {outpath}")


def main(build, script, description, argv=None):
    """The command line of a cell's layout script: build(netlist, devices, out), one line on a LayoutError."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--devices", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        build(a.netlist, a.devices, a.out)
    except LayoutError as err:
        print(f"{script}: {err}", file=sys.stderr)
        return 1
    return 0
