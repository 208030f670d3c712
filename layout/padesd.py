#!/usr/bin/env python3
"""Place and route padesd"""

import json
import os
import re
import sys

import klayout.db as db

from common import (BOUNDARY, DIFF, HVI, MET1, MET2, MET3, PAD_HALF, RAIL_M1_HALF, TAP, V1_CUT, V1_ENC, VIA1,
                    Device, Drawer, LayoutError, join_continuations, main, read_text, snap, write_cell)

MET4 = (71, 20)
MET5 = (72, 20)
VIA2 = (69, 44)
VIA3 = (70, 44)
VIA4 = (71, 44)
GLASS = (76, 20)
LABEL5 = (72, 5)

# Via arrays (nm): cut, spacing, enclosure by the metal below and above
V2 = (200, 200, 85)
V3 = (200, 200, 90)
V4 = (800, 800, 320)

PORTS = ["PAD", "TT", "VT", "TEN", "VDD", "VSS"]

# Channel lines, left to right, with their met3 widths. PAD, VDD and VSS
# carry the zap (1.33 A), the others signal or bias current only.
LINES = [("PAD", 4000), ("VDD", 8000), ("VSS", 8000), ("GATE", 2000), ("TRIG", 2000), ("TT", 3000),
         ("MID", 3000), ("VT", 3000), ("TEN", 2000), ("TENB", 2000)]
LINE_SPACE = 1200
LINE_OVERHANG = 1000  # past the line's last via array
CHANNEL_GAP = 3000    # column to the first line
DEVICE_GAP = 3500     # between devices of one row: keeps HV n-wells 2 um apart (nwell.8)
ROW_GAP = 4000        # between rows
BAND_MAX = 3000       # met2 bands stay under 3 um, below the wide-metal spacing rule
BAND_SPACE = 500
BAND_REACH = 300      # met2 past the first landing, enclosing its via1 pad
RING_BAND_IN, RING_BAND_OUT = 300, 500   # met2 over a ring's bottom side, inward and outward
PAD_SIZE = 60000      # bond pad, met5
PAD_OPENING_INSET = 3000
MIM_GAP = 3000

# Rows of the column, top to bottom; devices of one row share every net.
ROWS = [["XDDN"], ["XDUP"], ["XMC1", "XMC2", "XMC3", "XMC4"], ["XMIP"], ["XMIN"], ["XRTRIG"], ["XRT"],
        ["XMTN1", "XMTN2"], ["XMTP1"], ["XMTP2"], ["XMEP"], ["XMEN"]]
MIMS = ["XCTRIG1", "XCTRIG2"]


def region(cell, ly, ld):
    li = ly.find_layer(*ld)
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


# ---------------------------------------------------------------- netlist

def read_netlist(path):
    """(ports, {inst: (model, nodes)}) of the cell's xschem netlist."""
    text = read_text(path)
    ports, devs = None, {}
    for card in join_continuations(path, text):
        words = card.replace("'", " ").split()
        if not words:
            continue
        if words[0].lower() in ("**.subckt", ".subckt") and ports is None:
            ports = [w for w in words[2:] if "=" not in w]
        elif card[0] in "xX":
            pos = [w for w in re.sub(r"'[^']*'", "''", card).split() if "=" not in w]
            devs[pos[0]] = (pos[-1], pos[1:-1])
    if ports is None:
        raise LayoutError(f"{path}: no .subckt line")
    return ports, devs


def read_entries(ly, devdir, cell, devs):
    meta_path = os.path.join(devdir, f"{cell}.json")
    try:
        with open(meta_path) as fh:
            entries = {e["inst"]: e for e in json.load(fh)["devices"]}
    except (OSError, ValueError, KeyError) as err:
        raise LayoutError(f"cannot read {meta_path}: {err}")
    if set(entries) != set(devs):
        raise LayoutError(f"{meta_path} and the netlist list other devices; run make devices")
    for inst, e in entries.items():
        if e["model"] != devs[inst][0] or e["nodes"] != devs[inst][1]:
            raise LayoutError(f"{inst}: drawn as {e['model']} on {e['nodes']}, the netlist says "
                              f"{devs[inst][0]} on {devs[inst][1]}; run make devices")
        ly.read(e["gds"])
    return entries


# ---------------------------------------------------------------- parts

class Part:
    """One device in the column: its landings, each (net, met1 box, kind), in local units."""

    def __init__(self, ly, entry):
        self.inst = entry["inst"]
        self.entry = entry
        self.cell = ly.cell(entry["top"])
        if self.cell is None:
            raise LayoutError(f"{entry['gds']}: no cell {entry['top']}")
        self.bbox = self.cell.bbox()
        self.t = db.Trans()
        self.landings = []

    def g(self, box):
        return box.transformed(self.t)

    def ring_side_band(self, tap_box, net):
        """A widened met1 row on the ring's bottom side, landed on by a met2 band."""
        line = tap_box.bottom + (self.tw // 2)
        m1 = db.Box(tap_box.left, line - RAIL_M1_HALF, tap_box.right, line + RAIL_M1_HALF)
        self.extra_m1.append(m1)
        self.landings.append((net, m1, "row"))


class MosPart(Part):
    def __init__(self, ly, entry):
        super().__init__(ly, entry)
        self.dev = Device(ly, entry, tuple(entry["nodes"]))
        d, g, s, b = entry["nodes"]
        self.tw = self.dev.tw
        self.extra_m1 = [self.dev.gate_bar()]
        strips = self.dev.stripes()
        # Drain on the odd stripes, source on the even (outer) ones
        for i, box in strips:
            self.landings.append((d if i % 2 else s, box, "stripe"))
        self.landings.append((g, self.dev.gate_bar(), "bar"))
        self.ring_side_band(self.dev.ring, b)
        self.diff = self.dev.diff
        self.nets_sd = (d, s)


class DiodePart(Part):
    """A stripe diode: the stripe's met1 and one or two rings (inner first)."""

    def __init__(self, ly, entry):
        super().__init__(ly, entry)
        anode, cathode = entry["nodes"]
        m1 = region(self.cell, ly, MET1)
        taps = region(self.cell, ly, TAP)
        diff = region(self.cell, ly, DIFF).bbox()
        stripe = [p.bbox() for p in m1.each() if p.bbox().contains(diff.center())]
        rings = sorted((p.bbox() for p in taps.each()), key=lambda b: b.width())
        if len(stripe) != 1 or not rings:
            raise LayoutError(f"{self.inst}: expected one met1 stripe and its rings")
        self.stripe = stripe[0]
        self.rings = rings
        self.tw = (db.Region(rings[0]) - taps).bbox().left - rings[0].left
        model = entry["model"]
        if "pw2nd" in model:
            # n+ stripe in the p substrate: one p+ ring, the anode
            self.stripe_net, self.ring_nets = cathode, [anode]
        else:
            # p+ stripe in an n-well: the n+ ring is the cathode, the outer p+ ring the substrate
            self.stripe_net, self.ring_nets = anode, [cathode, "VSS"]
        if len(self.rings) != len(self.ring_nets):
            raise LayoutError(f"{self.inst}: {len(self.rings)} rings, expected {len(self.ring_nets)}")
        self.extra_m1 = []


class ResistorPart(Part):
    """A poly resistor drawn along y: a met1 terminal at each end and a p+ ring."""

    def __init__(self, ly, entry):
        super().__init__(ly, entry)
        nodes = entry["nodes"]
        m1 = region(self.cell, ly, MET1)
        taps = region(self.cell, ly, TAP)
        ring = taps.bbox()
        self.tw = (db.Region(ring) - taps).bbox().left - ring.left
        hole = ring.enlarged(-self.tw - 100, -self.tw - 100)
        ends = sorted((p.bbox() for p in m1.each() if hole.contains(p.bbox().p1) and hole.contains(p.bbox().p2)),
                      key=lambda b: b.center().y)
        if len(ends) != 2:
            raise LayoutError(f"{self.inst}: {len(ends)} terminals, expected 2")
        body_net = nodes[2] if len(nodes) == 3 else "VSS"
        self.extra_m1 = []
        self.landings = [(nodes[0], ends[1], "end"), (nodes[1], ends[0], "end")]
        self.ring_side_band(ring, body_net)


def make_part(ly, entry):
    kind = {"mos": MosPart, "diode": DiodePart, "resistor": ResistorPart}.get(entry.get("class"))
    if kind is None:
        raise LayoutError(f"{entry['inst']}: no column part for class {entry.get('class')}")
    return kind(ly, entry)


# ---------------------------------------------------------------- bands

def stripe_via(dr, stripe, band, what):
    """via1 where a met2 band crosses a met1 stripe: a column in the stripe's middle."""
    cx = stripe.center().x
    half = max(PAD_HALF, min(stripe.width() // 2, 2000))
    area = db.Box(cx - half, max(band.bottom, stripe.bottom), cx + half, min(band.top, stripe.top))
    if area.height() < V1_CUT + 2 * V1_ENC:
        return
    dr.rect(MET1, area)
    if half == PAD_HALF:
        dr.cuts(VIA1, area, V1_CUT, 170, PAD_HALF - V1_CUT // 2, what, enc_y=V1_ENC)
    else:
        dr.via1(area, what)


def split_bands(y0, y1, nets):
    """Bands over [y0, y1], nets cycling, each at most BAND_MAX tall."""
    count = len(nets)
    height = y1 - y0
    n = -(-(height + BAND_SPACE) // (BAND_MAX + BAND_SPACE))
    n = max(count, -(-n // count) * count)
    while n > count and (height - (n - 1) * BAND_SPACE) // n < V1_CUT + 2 * V1_ENC:
        n -= count
    h = snap((height - (n - 1) * BAND_SPACE) / n - 5)
    if h < V1_CUT + 2 * V1_ENC:
        raise LayoutError(f"{height / 1000:.2f} um is too short for {count} met2 bands")
    return [(nets[i % count], db.Box(0, y1 - (i + 1) * h - i * BAND_SPACE, 0, y1 - i * BAND_SPACE - i * h))
            for i in range(n)]


def row_bands(parts):
    """[(net, y0, y1, [(kind, global met1 box)])] of one row of parts."""
    first = parts[0]
    out = []
    if isinstance(first, MosPart):
        d, s = first.nets_sd
        dd = first.g(first.diff)
        stripes = [(n, p.g(b)) for p in parts for n, b, k in p.landings if k == "stripe"]
        for net, band in split_bands(dd.bottom, dd.top, [d, s] if d != s else [d]):
            out.append((net, band.bottom, band.top, [("stripe", b) for n, b in stripes if n == net]))
    elif isinstance(first, DiodePart):
        st = first.g(first.stripe)
        nets = [first.stripe_net] + first.ring_nets
        for net, band in split_bands(st.bottom, st.top, nets):
            boxes = []
            for p in parts:
                if net == p.stripe_net:
                    boxes.append(("stripe", p.g(p.stripe)))
                for ring, rn in zip(p.rings, p.ring_nets):
                    if rn == net:
                        r = p.g(ring)
                        half = p.tw // 2
                        for x in (r.left + half, r.right - half):
                            boxes.append(("stripe", db.Box(x - PAD_HALF, r.bottom, x + PAD_HALF, r.top)))
            out.append((net, band.bottom, band.top, boxes))
    for p in parts:
        for net, box, kind in p.landings:
            if kind in ("bar", "row", "end"):
                b = p.g(box)
                if kind == "row":
                    line = b.center().y
                    out.append((net, line - RING_BAND_OUT, line + RING_BAND_IN, [("row", b)]))
                elif kind == "bar":
                    out.append((net, b.bottom, b.top, [("row", b)]))
                else:
                    out.append((net, b.bottom, b.top, [("end", b)]))
    # One band per net and height: merge the same band across the row
    merged = {}
    for net, y0, y1, boxes in out:
        merged.setdefault((net, y0, y1), []).extend(boxes)
    return [(net, y0, y1, boxes) for (net, y0, y1), boxes in merged.items()]


# ---------------------------------------------------------------- cell

class Layout:
    def __init__(self, netlist, devdir):
        ports, devs = read_netlist(netlist)
        if sorted(ports) != sorted(PORTS):
            raise LayoutError(f"{netlist}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")
        listed = {i for row in ROWS for i in row} | set(MIMS)
        if listed != set(devs):
            raise LayoutError(f"{netlist}: devices {' '.join(sorted(set(devs) ^ listed))} differ from the floorplan")
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.entries = read_entries(self.ly, devdir, "padesd", devs)
        # Clear the devices' own boundaries first: the diodes' is twice their height
        bl = self.ly.find_layer(*BOUNDARY)
        if bl is not None:
            for e in self.entries.values():
                self.ly.cell(e["top"]).shapes(bl).clear()
        self.top = self.ly.create_cell("padesd")
        self.dr = Drawer(self.ly, self.top)

    def place_rows(self):
        """Stack the rows from y = 0 down, each row right-aligned on the channel side."""
        rows = [[make_part(self.ly, self.entries[n]) for n in names] for names in ROWS]
        widths = [sum(p.bbox.width() for p in parts) + DEVICE_GAP * (len(parts) - 1) for parts in rows]
        right = max(widths)
        self.rows = []
        y = 0
        for parts, width in zip(rows, widths):
            height = max(p.bbox.height() for p in parts)
            x = right - width
            for p in parts:
                p.t = db.Trans(x - p.bbox.left, y - height - p.bbox.bottom + (height - p.bbox.height()) // 2)
                x += p.bbox.width() + DEVICE_GAP
            self.rows.append(parts)
            y -= height + ROW_GAP
        for row in self.rows:
            for p in row:
                self.top.insert(db.CellInstArray(p.cell.cell_index(), p.t))
        self.column = db.Box()
        for row in self.rows:
            for p in row:
                self.column += p.g(p.bbox)

    def place_lines(self):
        """The channel's met3 lines, {net: x range}."""
        self.lines = {}
        self.extent = {}
        x = self.column.right + CHANNEL_GAP
        for net, width in LINES:
            self.lines[net] = (x, x + width)
            x += width + LINE_SPACE
        self.channel_right = x - LINE_SPACE

    def draw_bands(self):
        """met2 bands from each row to its nets' lines, with their via1 and via2."""
        for row in self.rows:
            for p in row:
                for m1 in p.extra_m1:
                    self.dr.rect(MET1, p.g(m1))
            for net, y0, y1, boxes in row_bands(row):
                if net not in self.lines:
                    raise LayoutError(f"{row[0].inst}: net {net} has no channel line")
                x0 = min(b.left for _, b in boxes) - BAND_REACH
                lx0, lx1 = self.lines[net]
                band = db.Box(x0, y0, lx1, y1)
                self.dr.rect(MET2, band)
                for kind, b in boxes:
                    if kind in ("stripe", "end"):
                        stripe_via(self.dr, b, band, f"{row[0].inst} {net}")
                    else:
                        self.dr.via1(b & band, f"{row[0].inst} {net}")
                self.dr.cuts(VIA2, db.Box(lx0, y0, lx1, y1), *V2[:2], V2[2], f"{net} line")
                self.reach(net, y0, y1)

    def reach(self, net, y0, y1):
        """Grow a line's y extent to take a landing."""
        lo, hi = self.extent.get(net, (y0, y1))
        self.extent[net] = (min(lo, y0), max(hi, y1))

    def place_mims(self):
        """MIMs right of the channel, turned so that the bottom plate's met4 strip faces up."""
        x = self.channel_right + MIM_GAP
        y = 0
        self.mims = []
        for name in MIMS:
            e = self.entries[name]
            cell = self.ly.cell(e["top"])
            rot = db.Trans(db.Trans.R90, 0, 0)
            bb = cell.bbox().transformed(rot)
            t = db.Trans(db.Trans.R90, x - bb.left, y - bb.top)
            self.top.insert(db.CellInstArray(cell.cell_index(), t))
            self.mims.append((e, cell, t))
            y -= bb.height() + MIM_GAP
        self.mim_bottom = y

    def draw_mim_straps(self):
        """met4 straps from each MIM's plates west to the lines, via3 down onto them."""
        for e, cell, t in self.mims:
            top_net, bottom_net = e["nodes"]
            m4 = [p.bbox().transformed(t) for p in region(cell, self.ly, MET4).each()]
            if len(m4) != 2:
                raise LayoutError(f"{e['inst']}: {len(m4)} met4 shapes, expected the top plate and the strip")
            plate, strip = sorted(m4, key=lambda b: b.area(), reverse=True)
            for net, src, y0, y1 in ((top_net, plate, plate.bottom + 2000, plate.bottom + 6000),
                                     (bottom_net, strip, strip.bottom, strip.top)):
                lx0, lx1 = self.lines[net]
                strap = db.Box(lx0, y0, src.left + 1000, y1)
                self.dr.rect(MET4, strap)
                self.dr.cuts(VIA3, db.Box(lx0, y0, lx1, y1), *V3[:2], V3[2], f"{e['inst']} {net}")
                self.reach(net, y0, y1)

    def draw_lines(self):
        """Each line from its highest landing to its lowest, and PAD on up to the pad."""
        self.line_top = self.column.top
        self.reach("PAD", self.line_top, self.line_top)
        for net, (x0, x1) in self.lines.items():
            if net not in self.extent:
                raise LayoutError(f"the {net} line has no landing")
            lo, hi = self.extent[net]
            self.dr.rect(MET3, db.Box(x0, lo - LINE_OVERHANG, x1, hi + LINE_OVERHANG))

    def draw_pad(self):
        """The bond pad above the column, over the PAD line's top end, and its via stack."""
        x0, x1 = self.lines["PAD"]
        pad = db.Box(x1 - PAD_SIZE, self.line_top + 2000, x1, self.line_top + 2000 + PAD_SIZE)
        self.dr.rect(MET5, pad)
        self.dr.rect(GLASS, pad.enlarged(-PAD_OPENING_INSET, -PAD_OPENING_INSET))
        stack = db.Box(x0, self.line_top - 6000, x1, pad.bottom + 8000)
        self.dr.rect(MET3, stack)
        self.dr.rect(MET4, stack)
        self.dr.cuts(VIA3, stack, *V3[:2], V3[2], "PAD stack")
        self.dr.cuts(VIA4, db.Box(x0, pad.bottom, x1, stack.top), *V4[:2], V4[2], "PAD stack")
        self.pad = pad

    def finish(self):
        # One HVI area over each row of 5 V transistors
        for row in self.rows:
            if isinstance(row[0], MosPart):
                hvi = db.Box()
                for p in row:
                    hvi += p.g(p.dev.hvi)
                self.dr.rect(HVI, hvi)
        self.dr.join_implants()
        self.dr.rect(BOUNDARY, self.top.bbox())
        self.dr.top.shapes(self.dr.layer(LABEL5)).insert(db.Text("PAD", db.Trans(self.pad.center().x, self.pad.center().y)))
        for net in PORTS:
            if net == "PAD":
                continue
            x0, x1 = self.lines[net]
            hi = self.extent[net][1]
            self.dr.label(MET3, net, db.Box(x0, hi - 1000, x1, hi))


def build(netlist, devdir, outpath):
    lay = Layout(netlist, devdir)
    lay.place_rows()
    lay.place_lines()
    lay.draw_bands()
    lay.place_mims()
    lay.draw_mim_straps()
    lay.draw_lines()
    lay.draw_pad()
    lay.finish()
    write_cell(lay.ly, lay.top, outpath)


if __name__ == "__main__":
    sys.exit(main(build, "padesd.py", __doc__.splitlines()[0]))
