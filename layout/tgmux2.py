#!/usr/bin/env python3
"""Place and route tgmux2"""

import sys

import klayout.db as db

from common import (BOUNDARY, GRID, HVI, M2_SPACE, M3_SPACE, MET1, MET2, MET3, NWELL, PAD_HALF,
                    RAIL_M1_HALF, RING_GAP, TAP_N_TO_P, V1_CUT, V1_ENC, V2_CUT, V2_ENC, V2_SPACE,
                    Device, Drawer, LayoutError, drop_boundaries, main, read_devices, read_netlist, snap,
                    write_cell)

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
V2_REACH = V2_CUT // 2 + V2_ENC   # from a via2 column's centre to its metal's edge

# Select jumpers in the channel sit between the OUT spine and the A and B
# spines; each input spine goes over its n device's middle, or further out.
JUMPER_X_SEL = SPINE_W // 2 + M3_SPACE + JUMPER_W // 2
JUMPER_X_SELB = JUMPER_X_SEL + JUMPER_W + M3_SPACE
INPUT_SPINE_X = JUMPER_X_SELB + JUMPER_W // 2 + M3_SPACE + SPINE_W // 2

PORTS = ["A", "B", "SEL", "OUT", "VDD", "VSS"]
ROLES = ("pA", "pB", "nA", "nB", "nI", "pI")


# ---------------------------------------------------------------- roles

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
    missing = set(ROLES) - set(roles)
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


# ---------------------------------------------------------------- placement

def place_gates_up(d, right_edge):
    """Place d unmirrored, its ring's right side at right_edge, gate contacts at y = 0."""
    d.place(False, right_edge - d.ring.right, -d.gates.bottom)


def n_bar_span(dv):
    """Bottom and top of the band that every n-row gate bar covers."""
    bars = [dv[r].gate_bar() for r in ("nA", "nB", "nI", "pI")]
    return max(b.bottom for b in bars), min(b.top for b in bars)


def cell_span(dv):
    """Left and right edge of the placed devices."""
    return (min(d.g(d.bbox).left for d in dv.values()),
            max(d.g(d.bbox).right for d in dv.values()))


def place_rows(dv):
    """Place the p row above the n row, with the select channel between."""
    pA, pB, nA, nB, nI, pI = (dv[r] for r in ROLES)
    # p row: mirrored, MPA and MPB either side of x = 0.
    pA.place(True, -RING_GAP // 2 - pA.ring.right, 0)
    pB.place(True, RING_GAP // 2 - pB.ring.left, 0)

    # n row: gate rows on one line (gate contacts' bottom at y = 0 for now).
    place_gates_up(nA, -RING_GAP // 2)
    nB.place(False, RING_GAP // 2 - nB.ring.left, -nB.gates.bottom)
    place_gates_up(pI, nA.g(nA.ring).left - TAP_N_TO_P)
    place_gates_up(nI, pI.g(pI.ring).left - TAP_N_TO_P)

    # Raise the p row over two met2 tracks and the tap rule
    t2_bot, t2_top = n_bar_span(dv)
    p_bar = pA.gate_bar()                     # with the p row at y offset 0
    need_bars = 3 * M2_SPACE + 2 * TRACK_W
    dy_bars = t2_top + need_bars - p_bar.bottom
    n_tap_top = max(d.g(d.ring).top for d in (nA, nB, nI))
    dy_taps = n_tap_top + TAP_N_TO_P - pA.g(pA.ring).bottom
    dy = snap(max(dy_bars, dy_taps) + GRID)
    for d in (pA, pB):
        d.place(True, d.t.disp.x, d.t.disp.y + dy)


# ---------------------------------------------------------------- switches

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


def draw_switch(dr, d, inp):
    """The met2 bands over one switch and their via1 columns, [(net, band, inst)]."""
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


def draw_switches(dr, dv):
    band_list = []
    for r, inp in (("pA", "A"), ("pB", "B"), ("nA", "A"), ("nB", "B")):
        band_list += draw_switch(dr, dv[r], inp)
    return band_list


def spine(dr, band_list, net, xc, devs_):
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


def draw_spines(dr, dv, band_list):
    """The OUT, A and B spines, {net: spine}."""
    pA, pB, nA, nB = (dv[r] for r in ("pA", "pB", "nA", "nB"))
    xa = -max(snap(-nA.g(nA.diff).center().x), INPUT_SPINE_X)
    xb = max(snap(nB.g(nB.diff).center().x), INPUT_SPINE_X)
    return {"OUT": spine(dr, band_list, "OUT", 0, [pA, pB, nA, nB]),
            "A": spine(dr, band_list, "A", xa, [pA, nA]),
            "B": spine(dr, band_list, "B", xb, [pB, nB])}


def draw_out_straps(dr, band_list, spines):
    """met3 over each OUT band, stopped short of the A and B spines it would cross.

    OUT's current runs up to 20 um along a band to the centre spine.
    """
    reg = db.Region()
    for n, b, _ in band_list:
        if n == "OUT":
            reg.insert(b)
    keep_out = db.Region()
    for s_ in (spines["A"], spines["B"]):
        keep_out.insert(s_.enlarged(M3_SPACE, M3_SPACE))
    # Where the strap runs into the centre spine, the spine's own cuts serve.
    spine_cuts = db.Region(spines["OUT"].enlarged(V2_SPACE, 0))
    for p in reg.merged().each():
        for q in (db.Region(p.bbox()) - keep_out).each():
            qb = q.bbox()
            if qb.width() < V2_CUT + 2 * V2_ENC:
                continue
            dr.rect(MET3, qb)
            for r in (db.Region(qb) - spine_cuts).each():
                if r.bbox().width() >= V2_CUT + 2 * V2_ENC:
                    dr.via2(r.bbox(), "OUT strap")


# ---------------------------------------------------------------- gates

def draw_gate_tracks(dr, dv):
    """Gate bars under met2 tracks T1 (p row) and T2 (n row), {name: track}."""
    bars = {r: dv[r].gate_bar() for r in dv}
    for b in bars.values():
        dr.rect(MET1, b)
    # T1: met2 on each p-row gate bar. T2: one met2 track over the n row's
    # SEL gates (MPI, MNI, MNA) from the cell's left edge; one over MNB.
    cell_left, _ = cell_span(dv)
    t2_bot, t2_top = n_bar_span(dv)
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
    return {"t1a": t1a, "t1b": t1b, "t2a": t2a, "t2b": t2b}


def jumper(dr, x, upper, lower):
    """A met3 jumper at x from the upper met2 track down to the lower one."""
    j = db.Box(x - JUMPER_W // 2, lower.bottom, x + JUMPER_W // 2, upper.top)
    dr.rect(MET3, j)
    for t in (upper, lower):
        dr.via2(j & t, f"jumper at x={x / 1000:.3f} um")


def draw_select_crossing(dr, dv, tracks, spines):
    """Channel tracks T3a (SELB, upper) and T3b (SEL, lower), with met3 jumpers."""
    if JUMPER_X_SELB + JUMPER_W // 2 + M3_SPACE > min(-spines["A"].right, spines["B"].left):
        raise LayoutError("no room for the select jumpers between the spines")
    gap_bot, gap_top = n_bar_span(dv)[1], dv["pA"].gate_bar().bottom
    sp = snap(((gap_top - gap_bot) - 2 * TRACK_W) / 3 - GRID / 2)
    if sp < M2_SPACE:
        raise LayoutError("the channel is too narrow for the select tracks")
    y3b = gap_bot + sp
    y3a = y3b + TRACK_W + sp
    t3a = db.Box(-JUMPER_X_SELB - V2_REACH, y3a, JUMPER_X_SELB + V2_REACH, y3a + TRACK_W)
    t3b = db.Box(-JUMPER_X_SEL - V2_REACH, y3b, JUMPER_X_SEL + V2_REACH, y3b + TRACK_W)
    dr.rect(MET2, t3a)
    dr.rect(MET2, t3b)

    # Join each select net across the channel
    t1a, t1b, t2a, t2b = (tracks[k] for k in ("t1a", "t1b", "t2a", "t2b"))
    for x, upper, lower, what in ((-JUMPER_X_SELB, t1a, t3a, "SELB"), (JUMPER_X_SELB, t3a, t2b, "SELB"),
                                  (JUMPER_X_SEL, t1b, t3b, "SEL"), (-JUMPER_X_SEL, t3b, t2a, "SEL")):
        if not (upper.left + V2_REACH <= x <= upper.right - V2_REACH
                and lower.left + V2_REACH <= x <= lower.right - V2_REACH):
            raise LayoutError(f"the {what} jumper at x={x / 1000:.3f} um misses its tracks")
        jumper(dr, x, upper, lower)


# ---------------------------------------------------------------- inverter

def inverter_drains(dr, dv, selb):
    """Run the inverter's source stripes down to its ring's met1; return its drain stripes.

    The ring's met1 is VSS for MNI and VDD for MPI.
    """
    selb_strips = []
    for d, rail in ((dv["nI"], "VSS"), (dv["pI"], "VDD")):
        src = d.nodes[2] if d.nodes[0] == selb else d.nodes[0]
        if src != rail:
            raise LayoutError(f"{d.inst}: source on {src}, expected {rail}")
        strips = sd_nets(d, selb, rail)
        ring_m1_top = d.ring_line("far") + d.rm_half
        for net, b in strips:
            if net == rail:
                dr.rect(MET1, db.Box(b.left, ring_m1_top - d.rm_half, b.right, b.top))
            else:
                selb_strips.append(b)
    return selb_strips


def draw_inverter(dr, dv, selb, t1a):
    """SELB: one met2 band over both inverter drains, a met3 jumper up to MPA's track."""
    nI, pI = dv["nI"], dv["pI"]
    selb_strips = inverter_drains(dr, dv, selb)
    yb0 = max(nI.g(nI.diff).bottom, pI.g(pI.diff).bottom)
    # Under 3 um tall, and 0.3 um from the SEL track: met2.3b for wide metal.
    yb1 = min(nI.g(nI.diff).top, pI.g(pI.diff).top, n_bar_span(dv)[0] - M2_SPACE)
    yb0 = max(yb0, yb1 - 2990)
    if yb1 - yb0 < V1_CUT + 2 * V1_ENC:
        raise LayoutError("MNI and MPI diffusions do not share a height")
    inv_band = db.Box(min(b.center().x for b in selb_strips) - PAD_HALF, yb0,
                      max(b.center().x for b in selb_strips) + PAD_HALF, yb1)
    dr.rect(MET2, inv_band)
    for b in selb_strips:
        dr.stripe_via1(b, inv_band, "inverter drain")
    xj = snap((nI.g(nI.ring).left + pI.g(pI.ring).right) / 2)
    if not (t1a.left + V2_REACH <= xj <= t1a.right - V2_REACH):
        raise LayoutError("the SELB jumper from the inverter misses MPA's gate track")
    jumper(dr, xj, t1a, inv_band)


# ---------------------------------------------------------------- supplies

def draw_rail(dr, dv, roles, outward, net):
    """A met2 rail on the far ring sides of roles; their met1 there widened for a via1 row."""
    devs_ = [dv[r] for r in roles]
    line = devs_[0].ring_line("far")
    for d in devs_[1:]:
        if d.ring_line("far") != line:
            raise LayoutError(f"{net} ring sides are not on one line")
    # From corner to corner of the rings: the side rows stop short of them.
    m1 = db.Box(min(d.ring_line("left") for d in devs_) - devs_[0].rm_half, line - RAIL_M1_HALF,
                max(d.ring_line("right") for d in devs_) + devs_[0].rm_half, line + RAIL_M1_HALF)
    dr.rect(MET1, m1)
    lo, hi = (line - RAIL_IN, line + RAIL_OUT) if outward > 0 else (line - RAIL_OUT, line + RAIL_IN)
    cell_left, cell_right = cell_span(dv)
    r = db.Box(cell_left, lo, cell_right, hi)
    dr.rect(MET2, r)
    dr.via1(m1 & r, f"{net} rail")
    return r


def draw_ties(dr, dv, vss_rail):
    """met1 from MPI's ring up to MPA's ring (VDD), from MNI's ring down to the VSS rail.

    Each source then has a metal path to its rail, not one through a well.
    """
    pA, nI, pI = dv["pA"], dv["nI"], dv["pI"]
    nw_pI, nw_pA = pI.g(pI.nwell), pA.g(pA.nwell)
    if not (nw_pA.left <= nw_pI.left and nw_pI.right <= nw_pA.right):
        raise LayoutError("MPI is not under MPA: MPA is too narrow for MNA and MPI beside it")
    xm = snap(pI.g(pI.ring).center().x)
    dr.rect(MET1, db.Box(xm - 500, pI.ring_line("gate") - pI.rm_half, xm + 500, pA.ring_line("gate") + pA.rm_half))
    xn = snap(nI.g(nI.ring).center().x)
    tie = db.Box(xn - 500, vss_rail.bottom, xn + 500, nI.ring_line("far") + nI.rm_half)
    dr.rect(MET1, tie)
    dr.via1(tie & vss_rail, "MNI's tie to VSS")


def draw_wells(dr, dv):
    """Join MPI's n-well to MPA's, close implant gaps, one thick-oxide area."""
    nw_pI, nw_pA = dv["pI"].g(dv["pI"].nwell), dv["pA"].g(dv["pA"].nwell)
    # Join the n-wells: HV n-wells apart must be 2 um (nwell.8).
    if nw_pI.top < nw_pA.bottom:
        dr.rect(NWELL, db.Box(nw_pI.left, nw_pI.top - GRID * 2, nw_pI.right, nw_pA.bottom + GRID * 2))
    dr.join_implants()
    # Cover the whole cell with HVI: every device is 5 V.
    hvi = db.Box()
    for d in dv.values():
        hvi += d.g(d.hvi)
    dr.rect(HVI, hvi)


def draw_labels(dr, spines, t2a, rails):
    for net in ("A", "B", "OUT"):
        dr.label(MET3, net, spines[net])
    dr.label(MET2, "SEL", db.Box(t2a.left, t2a.bottom, t2a.left + 2 * t2a.height(), t2a.top))
    for net in ("VDD", "VSS"):
        dr.label(MET2, net, rails[net])


# ---------------------------------------------------------------- cell

def build(netlist, devdir, outpath):
    # Read the netlist and the devices
    cellname, ports, devs = read_netlist(netlist)
    if sorted(ports) != sorted(PORTS):
        raise LayoutError(f"{netlist}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    roles, nets = assign_roles(devs)
    ly = db.Layout()
    ly.dbu = 0.001
    entries = read_devices(ly, devdir, cellname, devs)
    dv = {r: Device(ly, entries[i], devs[i][:4]) for r, i in roles.items()}
    drop_boundaries(ly, dv.values())

    # Place the devices
    top = ly.create_cell(cellname)
    dr = Drawer(ly, top)
    place_rows(dv)
    for d in dv.values():
        top.insert(db.CellInstArray(d.cell.cell_index(), d.t))

    # Route the switches, the select lines and the supplies
    band_list = draw_switches(dr, dv)
    spines = draw_spines(dr, dv, band_list)
    draw_out_straps(dr, band_list, spines)
    tracks = draw_gate_tracks(dr, dv)
    draw_select_crossing(dr, dv, tracks, spines)
    draw_inverter(dr, dv, nets["SELB"], tracks["t1a"])
    rails = {"VDD": draw_rail(dr, dv, ("pA", "pB"), +1, "VDD"),
             "VSS": draw_rail(dr, dv, ("nA", "nB"), -1, "VSS")}
    draw_ties(dr, dv, rails["VSS"])

    # Finish the cell
    draw_wells(dr, dv)
    dr.rect(BOUNDARY, top.bbox())
    draw_labels(dr, spines, tracks["t2a"], rails)
    write_cell(ly, top, outpath)


if __name__ == "__main__":
    sys.exit(main(build, "tgmux2.py", __doc__.splitlines()[0]))
