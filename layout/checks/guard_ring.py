#!/usr/bin/env python3
"""Guard-ring check of a placed cell"""

import argparse
import os
import sys

import klayout.db as db

# Take the GDS reader of the layout scripts, one folder up
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from common import DIFF, NSDM, NWELL, PSDM, TAP, LayoutError, read_gds, read_list

TAP_TYPES = ("p+", "n+")


class RingError(Exception):
    """One line that names the problem; the check stops with status 2."""


def read_rings(path):
    """{device: [tap type of each ring, inner first]} from the list's [rings] table."""
    data = read_list(path)
    if set(data) != {"rings"} or not isinstance(data["rings"], dict):
        raise RingError(f"{path} must hold one table [rings] and nothing else")
    rings = data["rings"]
    if not rings:
        raise RingError(f"{path}: [rings] lists no device")
    for device, types in rings.items():
        if (not isinstance(types, list) or not types or len(set(types)) != len(types)
                or any(t not in TAP_TYPES for t in types)):
            raise RingError(f"{path}: {device} must list its tap types once each, from {' '.join(TAP_TYPES)}")
    return rings


def flat(ly, top, ld):
    """The merged shapes of one layer over the whole hierarchy."""
    li = ly.find_layer(*ld)
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()


def tap_regions(ly, top):
    """{type: ring material}, each with the same type drawn anywhere in n-well or not."""
    tap, nwell = flat(ly, top, TAP), flat(ly, top, NWELL)
    ptap, ntap = tap & flat(ly, top, PSDM), tap & flat(ly, top, NSDM)
    # Merge with touching corners kept apart: a ring closed only at a point is open.
    return {
        "p+": ((ptap - nwell).merged(True, 0), ptap.merged(True, 0)),
        "n+": ((ntap & nwell).merged(True, 0), ntap.merged(True, 0)),
    }


def device_diffusion(ly, top, device):
    """The diffusion of the one instance of cell TOP_DEVICE in the top cell, in top-cell units."""
    name = f"{top.name}_{device}"
    placed = [inst for inst in top.each_inst() if ly.cell(inst.cell_index).name == name]
    count = sum(inst.cell_inst.size() for inst in placed)
    if count != 1:
        raise RingError(f"{device}: cell {name} is placed {count} times in {top.name}, expected once")
    li = ly.find_layer(*DIFF)
    cell = ly.cell(placed[0].cell_index)
    diff = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
    if diff.is_empty():
        raise RingError(f"{device}: cell {name} has no diffusion ({DIFF[0]}/{DIFF[1]})")
    return diff.transformed(placed[0].cplx_trans)


def ring_around(region, diff):
    """Outline of the first polygon of region with a hole that holds all of diff, or None."""
    for poly in region.each():
        for h in range(poly.holes()):
            hole = db.Region(db.Polygon(list(poly.each_point_hole(h))))
            if (diff - hole).is_empty():
                return poly.bbox()
    return None


def judge(device, types, diff, regions, dbu):
    """(passed, line) of one device."""
    found, missing = [], []
    for kind in types:
        in_place, anywhere = regions[kind]
        ring = ring_around(in_place, diff)
        if ring is not None:
            found.append(f"{kind} ring of {ring.width() * dbu:.3f} x {ring.height() * dbu:.3f} um")
            continue
        other = "n+" if kind == "p+" else "p+"
        if ring_around(anywhere, diff) is not None:
            well = "is not all inside n-well" if kind == "n+" else "reaches into n-well"
            missing.append(f"its {kind} tap ring {well}")
        elif ring_around(regions[other][1], diff) is not None and other not in types:
            missing.append(f"no closed {kind} tap ring around its diffusion, only one of {other} tap")
        else:
            missing.append(f"no closed {kind} tap ring around its diffusion")
    if missing:
        return False, f"{device}: FAIL, {'; '.join(missing)}"
    return True, f"{device}: PASS, {', '.join(found)}"


def check(gds, listing):
    """Print a line per device and the verdict; return the number of devices that fail."""
    rings = read_rings(listing)
    ly, top = read_gds(gds)
    diffs = {device: device_diffusion(ly, top, device) for device in rings}
    print(f"guard_ring: {gds} (top cell {top.name}) against {listing}, devices listed: {len(rings)}")
    regions = tap_regions(ly, top)
    failed = []
    for device, types in rings.items():
        passed, line = judge(device, types, diffs[device], regions, ly.dbu)
        print(line, flush=True)
        if not passed:
            failed.append(device)
    if failed:
        print(f"guard_ring: FAIL, {len(failed)} of {len(rings)} devices without a closed ring: {' '.join(failed)}")
    else:
        print(f"guard_ring: PASS, {len(rings)} of {len(rings)} devices ringed")
    return len(failed)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", help="the placed cell's GDS")
    ap.add_argument("list", help="the devices and the tap type of each ring, TOML")
    a = ap.parse_args(argv)
    try:
        failed = check(a.gds, a.list)
    except (RingError, LayoutError) as err:
        print(f"guard_ring.py: {err}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
