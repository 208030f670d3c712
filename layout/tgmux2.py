#!/usr/bin/env python3
"""Place and route tgmux2, the 2:1 transmission-gate mux, from Magic-drawn devices.

    /opt/eda/bin/python3 layout/tgmux2.py --netlist build/netlist/tgmux2.spice \
        --devices build/devices --out build/gds/tgmux2.gds

The devices come from layout/devices.tcl (the kit's generators, sizes from the
netlist); this script reads their GDS, places them and draws the wiring:

    top row      MPA | MPB          mirrored, gate rows facing down, either
                                    side of the centre line x = 0
    bottom row   MNI MPI MNA | MNB  gate rows facing up, all on one line;
                                    MPI under MPA, its n-well joined to MPA's

Source/drain stripes are the generator's met1, joined by met2 bands (input at
both edges of the fingers, OUT in the middle, with a met3 strap); met3 spines
join the bands: OUT on the centre line, A over MNA, B over MNB, so each
switch's two devices meet OUT in the middle. Gate rows are met1 bars
under met2 tracks; SEL and SELB cross in the channel between the rows on two
short met2 tracks with met3 jumpers. Rails: VDD (met2) over the p-rings' top
sides, VSS (met2) over the n-rings' bottom sides.

Every size comes from the device GDS, so a new W, L or nf in the schematic
moves the layout. Units are nm (the GDS database unit) throughout.
"""

import argparse
import json
import os
import re
import sys

import klayout.db as db

# sky130 GDS layers (layer, datatype).
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
BOUNDARY = (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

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
GRID = 5

PAD_HALF = 130        # met1 under a via1 on a 0.23 um stripe: 0.26 um wide (via.4a)
RAIL_M1_HALF = 160    # ring met1 under a rail's via1 row
# met2 bands over each switch's fingers: the input at both edges, OUT in the
# middle (away from the rails and gate tracks). They cover only part of the
# finger: a band over the other net's stripes is coupling from the input to
# OUT, which the deselected channel feeds through (off isolation). Measured
# with Magic on this cell: A-OUT 63 fF with four full-height bands, 47 fF so.
BAND_IN = 1200
BAND_OUT = 2400
SPINE_W = 2000        # met3 spines: 5 via2 columns
JUMPER_W = 400        # met3 jumper: one via2 column
TRACK_W = 400         # channel met2 tracks: one via2 row
RAIL_IN, RAIL_OUT = 300, 500   # met2 rail extent inward/outward of the ring line

PORTS = ["A", "B", "SEL", "OUT", "VDD", "VSS"]


class LayoutError(Exception):
    """One line that names the problem; the script exits non-zero with it."""


def snap(v):
    return int(round(v / GRID)) * GRID


# ---------------------------------------------------------------- netlist

def read_netlist(path):
    """Return (cell name, ports, {inst: (d, g, s, b, model, W, L, nf)})."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as err:
        raise LayoutError(f"cannot read netlist {path}: {err.strerror}")
    cards = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not cards:
                raise LayoutError(f"{path}: continuation line before any card")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    name, ports, devs = None, None, {}
    for card in cards:
        # xschem comments out the .subckt line of a cell netlisted as top.
        m = re.match(r"^\**\s*\.subckt\s+(\S+)\s+(.*)$", card, re.I)
        if m and name is None:
            name = m.group(1)
            ports = [w for w in m.group(2).split() if "=" not in w]
            continue
        if not re.match(r"^[xm]", card, re.I):
            continue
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
        devs[words[0]] = tuple(pos[:4]) + (pos[4], W, L, nf)
    if name is None:
        raise LayoutError(f"{path}: no .subckt line")
    if not devs:
        raise LayoutError(f"{path}: no MOSFET instance")
    return name, ports, devs


def assign_roles(devs):
    """Map each device to its job in the mux, by connectivity alone.

    Returns ({role: inst}, {net role: net name}) with roles nA pA nB pB nI pI.
    """
    roles = {}
    for inst, (d, g, s, b, model, W, L, nf) in devs.items():
        kind = "p" if "pfet" in model else "n"
        if "OUT" in (d, s):
            other = s if d == "OUT" else d
            if other not in ("A", "B"):
                raise LayoutError(f"{inst}: joins OUT to {other}, not to A or B")
            role = kind + other
        elif {"VDD", "VSS"} & {d, s}:
            role = kind + "I"
        else:
            raise LayoutError(f"{inst}: neither a switch on OUT nor the select inverter")
        if role in roles:
            raise LayoutError(f"{inst} and {roles[role]} both act as {role}")
        roles[role] = inst
    missing = {"nA", "pA", "nB", "pB", "nI", "pI"} - set(roles)
    if missing:
        raise LayoutError(f"no device acts as {', '.join(sorted(missing))}")

    def term(role, t):
        return devs[roles[role]]["dgsb".index(t)]

    sel = term("nA", "g")
    selb = term("pA", "g")
    ni_out = ({term("nI", "d"), term("nI", "s")} - {"VSS"})
    # The routing below is drawn for this one topology; say so if it changes.
    checks = [
        (term("pB", "g") == sel, "MPB's gate is not MNA's"),
        (term("nB", "g") == selb, "MNB's gate is not MPA's"),
        (term("nI", "g") == sel and term("pI", "g") == sel, "the inverter's input is not SEL"),
        (ni_out == {selb}, "the inverter does not drive SELB"),
        ({term("pI", "d"), term("pI", "s")} == {"VDD", selb}, "MPI is not between VDD and SELB"),
        (all(term(r, "b") == "VSS" for r in ("nA", "nB", "nI")), "an nfet body is not VSS"),
        (all(term(r, "b") == "VDD" for r in ("pA", "pB", "pI")), "a pfet body is not VDD"),
        (sel == "SEL", "MNA's gate is not the port SEL"),
    ]
    for ok, why in checks:
        if not ok:
            raise LayoutError(f"netlist topology: {why}")
    return roles, {"SEL": sel, "SELB": selb}


# ---------------------------------------------------------------- devices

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
        taps = db.Region(self.cell.begin_shapes_rec(idx[TAP])).merged()
        self.ring = taps.bbox()
        hole = (db.Region(self.ring) - taps).bbox()
        self.tw = hole.left - self.ring.left          # tap ring width
        m1 = boxes(self.cell, idx[MET1])
        d = self.diff
        self.strips = sorted((b for b in m1 if b.bottom == d.bottom and b.top == d.top),
                             key=lambda b: b.center().x)
        if len(self.strips) != entry["nf"] + 1:
            raise LayoutError(f"{self.inst}: {len(self.strips)} S/D stripes for nf={entry['nf']}")
        gates = [b for b in m1 if b.bottom > d.top and b.top < self.ring.top - self.tw]
        if len(gates) != entry["nf"]:
            raise LayoutError(f"{self.inst}: {len(gates)} gate contacts for nf={entry['nf']}")
        self.gates = db.Box(min(b.left for b in gates), min(b.bottom for b in gates),
                            max(b.right for b in gates), max(b.top for b in gates))
        # met1 on the ring's top side: ring line +- half its width
        line = self.ring.top - self.tw // 2
        ringm1 = [b for b in m1 if b.width() > d.width() and b.center().y == line]
        if len(ringm1) != 1:
            raise LayoutError(f"{self.inst}: its guard ring has no met1 on its top side")
        self.rm_half = ringm1[0].top - line
        self.hvi = db.Region(self.cell.begin_shapes_rec(idx[HVI])).bbox()
        self.nwell = (db.Region(self.cell.begin_shapes_rec(idx[NWELL])).bbox()
                      if idx[NWELL] is not None else db.Box())
        self.bbox = self.cell.bbox()
        self.t = db.Trans()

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


def bands(y0, y1, inp):
    """met2 bands over a switch's S/D height, [(net, box)]: inp, OUT, inp.

    A finger too short for three bands gets two, OUT above inp.
    """
    hd = y1 - y0
    v1 = V1_CUT + 2 * V1_ENC
    if hd >= 2 * BAND_IN + 2 * M2_SPACE + v1:
        ho = min(BAND_OUT, hd - 2 * BAND_IN - 2 * M2_SPACE)
        ym = snap((y0 + y1) / 2)
        return [(inp, db.Box(0, y1 - BAND_IN, 0, y1)),
                ("OUT", db.Box(0, ym - ho // 2, 0, ym - ho // 2 + ho)),
                (inp, db.Box(0, y0, 0, y0 + BAND_IN))]
    h = snap((hd - M2_SPACE) / 2 - GRID / 2)
    if h < v1:
        raise LayoutError(f"a finger of {hd / 1000:.2f} um is too short for two met2 bands")
    return [("OUT", db.Box(0, y1 - h, 0, y1)), (inp, db.Box(0, y0, 0, y0 + h))]


def build(netlist, devdir, outpath):
    cellname, ports, devs = read_netlist(netlist)
    if sorted(ports) != sorted(PORTS):
        raise LayoutError(f"{netlist}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    roles, nets = assign_roles(devs)
    SEL, SELB = nets["SEL"], nets["SELB"]

    meta_path = os.path.join(devdir, f"{cellname}.json")
    try:
        with open(meta_path) as fh:
            meta = json.load(fh)
    except (OSError, ValueError) as err:
        raise LayoutError(f"cannot read {meta_path}: {err}")
    entries = {e["inst"]: e for e in meta.get("devices", [])}
    ly = db.Layout()
    ly.dbu = 0.001
    for inst, (d, g, s, b, model, W, L, nf) in devs.items():
        e = entries.get(inst)
        if e is None:
            raise LayoutError(f"{meta_path}: no device {inst}; run make devices")
        # devices.tcl snaps to the 5 nm grid and refuses more than 0.5% off.
        same = (e["model"] == model and int(e["nf"]) == nf
                and abs(float(e["W"]) - W) <= 0.005 * W and abs(float(e["L"]) - L) <= 0.005 * L)
        if not same:
            raise LayoutError(f"{inst}: drawn as {e['model']} W={e['W']} L={e['L']} nf={e['nf']}, "
                              f"the netlist says {model} W={W} L={L} nf={nf}; run make devices")
        if not os.path.exists(e["gds"]):
            raise LayoutError(f"missing device GDS {e['gds']}")
        ly.read(e["gds"])
    extra = set(entries) - set(devs)
    if extra:
        raise LayoutError(f"{meta_path}: devices {' '.join(sorted(extra))} are not in the netlist; run make devices")

    dv = {r: Device(ly, entries[i], devs[i][:4]) for r, i in roles.items()}
    # One boundary for the whole cell, drawn below; the devices' own go.
    bl = ly.find_layer(*BOUNDARY)
    if bl is not None:
        for d in dv.values():
            d.cell.shapes(bl).clear()

    top = ly.create_cell(cellname)
    dr = Drawer(ly, top)

    # ------------------------------------------------------------ placement
    pA, pB, nA, nB, nI, pI = (dv[r] for r in ("pA", "pB", "nA", "nB", "nI", "pI"))
    # p row: mirrored, MPA and MPB either side of x = 0.
    pA.place(True, -RING_GAP // 2 - pA.ring.right, 0)
    pB.place(True, RING_GAP // 2 - pB.ring.left, 0)

    # n row: gate rows on one line (gate contacts' bottom at y = 0 for now).
    def place_n(d, right_edge):
        d.place(False, right_edge - d.ring.right, -d.gates.bottom)
    nA.place(False, -RING_GAP // 2 - nA.ring.right, -nA.gates.bottom)
    nB.place(False, RING_GAP // 2 - nB.ring.left, -nB.gates.bottom)
    place_n(pI, nA.g(nA.ring).left - TAP_N_TO_P)
    place_n(nI, pI.g(pI.ring).left - TAP_N_TO_P)

    # Vertical: the p row sits above the n row with the channel between.
    row_n = [nA, nB, nI, pI]
    t2_top = min(d.gate_bar().top for d in row_n)
    t2_bot = max(d.gate_bar().bottom for d in row_n)
    p_bar = pA.gate_bar()                     # with the p row at y offset 0
    # Channel: two met2 tracks between the gate bars, and the tap rule.
    need_bars = 3 * M2_SPACE + 2 * TRACK_W
    dy_bars = t2_top + need_bars - p_bar.bottom
    n_tap_top = max(d.g(d.ring).top for d in (nA, nB, nI))
    dy_taps = n_tap_top + TAP_N_TO_P - pA.g(pA.ring).bottom
    dy = snap(max(dy_bars, dy_taps) + GRID)
    for d in (pA, pB):
        d.t = db.Trans(db.Trans.M0, d.t.disp.x, d.t.disp.y + dy)
    p_bar = pA.gate_bar()

    for d in dv.values():
        top.insert(db.CellInstArray(d.cell.cell_index(), d.t))

    # ------------------------------------------------------------ S/D stripes and bands
    def sd_nets(d, out_net, other):
        """Net of each stripe; the lighter parity (or the one nearer x = 0) gets out_net."""
        strips = d.stripes()
        even = [b for i, b in strips if i % 2 == 0]
        odd = [b for i, b in strips if i % 2 == 1]
        if len(even) != len(odd):
            out_parity = 0 if len(even) < len(odd) else 1
        else:
            nearest = min(strips, key=lambda ib: abs(ib[1].center().x))
            out_parity = nearest[0] % 2
        return [(out_net if i % 2 == out_parity else other, b) for i, b in strips]

    def draw_switch(d, inp):
        strips = sd_nets(d, "OUT", inp)
        dd = d.g(d.diff)
        out = []
        for net, band in bands(dd.bottom, dd.top, inp):
            mine = [b for n, b in strips if n == net]
            x0 = min(b.center().x for b in mine) - PAD_HALF
            x1 = max(b.center().x for b in mine) + PAD_HALF
            if net == "OUT":           # reach the centre spine
                x0, x1 = min(x0, 0), max(x1, 0)
            bb = db.Box(x0, band.bottom, x1, band.top)
            dr.rect(MET2, bb)
            for b in mine:
                dr.stripe_via1(b, bb, f"{d.inst} stripe")
            out.append((net, bb, d.inst))
        return out

    band_list = []
    for d, inp in ((pA, "A"), (pB, "B"), (nA, "A"), (nB, "B")):
        band_list += draw_switch(d, inp)

    def spine(net, xc, devs_):
        """A met3 spine at x = xc over the bands of net; it must meet each of devs_."""
        # Bands of one net that meet end to end (OUT across x = 0) count as one.
        col = db.Box(xc - SPINE_W // 2, -10 ** 9, xc + SPINE_W // 2, 10 ** 9)
        reg = db.Region()
        met = set()
        for n, b, inst in band_list:
            if n == net and (b & col).width() >= V2_CUT + 2 * V2_ENC:
                reg.insert(b)
                met.add(inst)
        missing = [d.inst for d in devs_ if d.inst not in met]
        if missing:
            raise LayoutError(f"the {net} spine at x={xc / 1000:.3f} um meets no {net} band of {', '.join(missing)}")
        mine = [p.bbox() & col for p in reg.merged().each()]
        sp = db.Box(xc - SPINE_W // 2, min(b.bottom for b in mine), xc + SPINE_W // 2, max(b.top for b in mine))
        dr.rect(MET3, sp)
        for b in mine:
            dr.via2(b, f"{net} spine")
        return sp

    # Select jumpers in the channel sit between the OUT spine and the A and B
    # spines; each input spine goes over its n device's middle, or further out.
    b_x = SPINE_W // 2 + M3_SPACE + JUMPER_W // 2
    a_x = b_x + JUMPER_W + M3_SPACE
    x_in = a_x + JUMPER_W // 2 + M3_SPACE + SPINE_W // 2
    xa = -max(snap(-nA.g(nA.diff).center().x), x_in)
    xb = max(snap(nB.g(nB.diff).center().x), x_in)
    sp_out = spine("OUT", 0, [pA, pB, nA, nB])
    sp_a = spine("A", xa, [pA, nA])
    sp_b = spine("B", xb, [pB, nB])
    # met3 over each OUT band: OUT's current runs up to 20 um along it to the
    # centre spine; the strap stops short of the A and B spines it would cross.
    reg = db.Region()
    for n, b, _ in band_list:
        if n == "OUT":
            reg.insert(b)
    keep_out = db.Region()
    for s_ in (sp_a, sp_b):
        keep_out.insert(s_.enlarged(M3_SPACE, M3_SPACE))
    # Where the strap runs into the centre spine, the spine's own cuts serve.
    spine_cuts = db.Region(sp_out.enlarged(V2_SPACE, 0))
    for p in reg.merged().each():
        for q in (db.Region(p.bbox()) - keep_out).each():
            qb = q.bbox()
            if qb.width() < V2_CUT + 2 * V2_ENC:
                continue
            dr.rect(MET3, qb)
            for r in (db.Region(qb) - spine_cuts).each():
                if r.bbox().width() >= V2_CUT + 2 * V2_ENC:
                    dr.via2(r.bbox(), "OUT strap")

    # ------------------------------------------------------------ gates
    bars = {r: dv[r].gate_bar() for r in dv}
    for b in bars.values():
        dr.rect(MET1, b)
    # T1: met2 on each p-row gate bar. T2: one met2 track over the n row's
    # SEL gates (MPI, MNI, MNA) from the cell's left edge; one over MNB.
    cell_left = min(d.g(d.bbox).left for d in dv.values())
    cell_right = max(d.g(d.bbox).right for d in dv.values())
    # MPA's track runs on to the cell's left edge, over the inverter's jumper.
    t1a = db.Box(min(bars["pA"].left, cell_left), bars["pA"].bottom, bars["pA"].right, bars["pA"].top)
    t1b = bars["pB"]
    t2a = db.Box(cell_left, t2_bot, bars["nA"].right, t2_top)
    t2b = db.Box(bars["nB"].left, t2_bot, bars["nB"].right, t2_top)
    if t2a.height() < V1_CUT + 2 * V1_ENC:
        raise LayoutError("the n-row gate bars do not line up for one met2 track")
    for t in (t1a, t1b, t2a, t2b):
        dr.rect(MET2, t)
    for r in dv:
        track = {"pA": t1a, "pB": t1b, "nB": t2b}.get(r, t2a)
        dr.via1(bars[r] & track, f"{dv[r].inst} gate bar")

    # Channel tracks: T3a (SELB, upper) and T3b (SEL, lower), met3 jumpers.
    if a_x + JUMPER_W // 2 + M3_SPACE > min(-sp_a.right, sp_b.left):
        raise LayoutError("no room for the select jumpers between the spines")
    gap_bot, gap_top = t2_top, p_bar.bottom
    sp = snap(((gap_top - gap_bot) - 2 * TRACK_W) / 3 - GRID / 2)
    if sp < M2_SPACE:
        raise LayoutError("the channel is too narrow for the select tracks")
    y3b = gap_bot + sp
    y3a = y3b + TRACK_W + sp
    half_enc = V2_CUT // 2 + V2_ENC
    t3a = db.Box(-a_x - half_enc, y3a, a_x + half_enc, y3a + TRACK_W)
    t3b = db.Box(-b_x - half_enc, y3b, b_x + half_enc, y3b + TRACK_W)
    dr.rect(MET2, t3a)
    dr.rect(MET2, t3b)

    def jumper(x, upper, lower):
        j = db.Box(x - JUMPER_W // 2, lower.bottom, x + JUMPER_W // 2, upper.top)
        dr.rect(MET3, j)
        for t in (upper, lower):
            dr.via2(j & t, f"jumper at x={x / 1000:.3f} um")

    for x, upper, lower, what in ((-a_x, t1a, t3a, "SELB"), (a_x, t3a, t2b, "SELB"),
                                  (b_x, t1b, t3b, "SEL"), (-b_x, t3b, t2a, "SEL")):
        if not (upper.left + half_enc <= x <= upper.right - half_enc
                and lower.left + half_enc <= x <= lower.right - half_enc):
            raise LayoutError(f"the {what} jumper at x={x / 1000:.3f} um misses its tracks")
        jumper(x, upper, lower)

    # ------------------------------------------------------------ inverter
    # Sources: met1 stripes run down to the ring's met1 (VSS for MNI, VDD for MPI).
    # Drains (SELB): one met2 band over both devices, a met3 jumper up to MPA's bar.
    selb_strips = []
    for d, rail in ((nI, "VSS"), (pI, "VDD")):
        src = d.nodes[2] if d.nodes[0] == SELB else d.nodes[0]
        if src != rail:
            raise LayoutError(f"{d.inst}: source on {src}, expected {rail}")
        strips = sd_nets(d, SELB, rail)
        ring_m1_top = d.ring_line("far") + d.rm_half
        for net, b in strips:
            if net == rail:
                dr.rect(MET1, db.Box(b.left, ring_m1_top - d.rm_half, b.right, b.top))
            else:
                selb_strips.append(b)
    yb0 = max(nI.g(nI.diff).bottom, pI.g(pI.diff).bottom)
    # Under 3 um tall, and 0.3 um from the SEL track: met2.3b for wide metal.
    yb1 = min(nI.g(nI.diff).top, pI.g(pI.diff).top, t2_bot - M2_SPACE)
    yb0 = max(yb0, yb1 - 2990)
    if yb1 - yb0 < V1_CUT + 2 * V1_ENC:
        raise LayoutError("MNI and MPI diffusions do not share a height")
    inv_band = db.Box(min(b.center().x for b in selb_strips) - PAD_HALF, yb0,
                      max(b.center().x for b in selb_strips) + PAD_HALF, yb1)
    dr.rect(MET2, inv_band)
    for b in selb_strips:
        dr.stripe_via1(b, inv_band, "inverter drain")
    xj = snap((nI.g(nI.ring).left + pI.g(pI.ring).right) / 2)
    if not (t1a.left + half_enc <= xj <= t1a.right - half_enc):
        raise LayoutError("the SELB jumper from the inverter misses MPA's gate track")
    jumper(xj, t1a, inv_band)

    # ------------------------------------------------------------ supplies
    # Rails on the far ring sides; met1 there widened for a via1 row.
    def rail(devs_, outward, net):
        line = devs_[0].ring_line("far")
        for d in devs_[1:]:
            if d.ring_line("far") != line:
                raise LayoutError(f"{net} ring sides are not on one line")
        # From corner to corner of the rings: the side rows stop short of them.
        m1 = db.Box(min(d.ring_line("left") for d in devs_) - devs_[0].rm_half, line - RAIL_M1_HALF,
                    max(d.ring_line("right") for d in devs_) + devs_[0].rm_half, line + RAIL_M1_HALF)
        dr.rect(MET1, m1)
        lo, hi = (line - RAIL_IN, line + RAIL_OUT) if outward > 0 else (line - RAIL_OUT, line + RAIL_IN)
        r = db.Box(cell_left, lo, cell_right, hi)
        dr.rect(MET2, r)
        dr.via1(m1 & r, f"{net} rail")
        return r

    vdd_rail = rail([pA, pB], +1, "VDD")
    vss_rail = rail([nA, nB], -1, "VSS")

    # met1 from MPI's ring up to MPA's ring (VDD), from MNI's ring down to the
    # VSS rail: each source has a metal path, not one through a well.
    nw_pI, nw_pA = pI.g(pI.nwell), pA.g(pA.nwell)
    if not (nw_pA.left <= nw_pI.left and nw_pI.right <= nw_pA.right):
        raise LayoutError("MPI is not under MPA: MPA is too narrow for MNA and MPI beside it")
    xm = snap(pI.g(pI.ring).center().x)
    dr.rect(MET1, db.Box(xm - 500, pI.ring_line("gate") - pI.rm_half, xm + 500, pA.ring_line("gate") + pA.rm_half))
    xn = snap(nI.g(nI.ring).center().x)
    tie = db.Box(xn - 500, vss_rail.bottom, xn + 500, nI.ring_line("far") + nI.rm_half)
    dr.rect(MET1, tie)
    dr.via1(tie & vss_rail, "MNI's tie to VSS")

    # ------------------------------------------------------------ wells and implants
    # MPI's n-well joins MPA's (HV n-wells apart must be 2 um: nwell.8).
    if nw_pI.top < nw_pA.bottom:
        dr.rect(NWELL, db.Box(nw_pI.left, nw_pI.top - GRID * 2, nw_pI.right, nw_pA.bottom + GRID * 2))
    # Same-type implants closer than their spacing rule are joined.
    for ld, d_close in ((NSDM, 190), (PSDM, 190)):
        li = ly.find_layer(*ld)
        if li is None:
            continue
        reg = db.Region(top.begin_shapes_rec(li)).merged()
        fill = reg.sized(d_close).sized(-d_close) - reg
        if not fill.is_empty():
            top.shapes(dr.layer(ld)).insert(fill)
    # One thick-oxide area over the whole cell: every device is 5 V.
    hvi = db.Box()
    for d in dv.values():
        hvi += d.g(d.hvi)
    dr.rect(HVI, hvi)

    bbox = top.bbox()
    dr.rect(BOUNDARY, bbox)

    # ------------------------------------------------------------ labels
    dr.label(MET3, "A", sp_a)
    dr.label(MET3, "B", sp_b)
    dr.label(MET3, "OUT", sp_out)
    dr.label(MET2, "SEL", db.Box(t2a.left, t2a.bottom, t2a.left + 2 * t2a.height(), t2a.top))
    dr.label(MET2, "VDD", vdd_rail)
    dr.label(MET2, "VSS", vss_rail)

    # Keep only this cell's tree in the file.
    keep = set(top.called_cells()) | {top.cell_index()}
    for ci in [c.cell_index() for c in ly.each_cell()]:
        if ci not in keep:
            ly.delete_cell(ci)
    os.makedirs(os.path.dirname(os.path.abspath(outpath)), exist_ok=True)
    ly.write(outpath)
    w, h = bbox.width() / 1000, bbox.height() / 1000
    print(f"{cellname}: {w:.3f} x {h:.3f} um = {w * h:.1f} um2, written to {outpath}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--devices", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        build(a.netlist, a.devices, a.out)
    except LayoutError as err:
        print(f"tgmux2.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
