"""Termination switch options."""

import concurrent.futures
import csv
import functools
import os
import re
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

from gibbon_coil import geometry, greenhouse, stack, study
from gibbon_coil import topology as T
from gibbon_coil import topology_report as R
from gibbon_coil.markdown import table

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "signoff" / "coilpad.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "tgmux2.spice"
OUT = ROOT / "build" / "probes" / "termination_switch"
WORKERS = 4

# Kept spiral and RT grid
SPIRAL = geometry.square_spiral(214 * T.UM, 4, 12 * T.UM, geometry.MET5_MIN_SPACE)
CPAD = 0.45 * T.PF
RT_GRID = tuple(15 + 2.5 * step for step in range(9))

# Off currents at every process
HOT = 125.0
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Pad cell diodes, um^2 and um
DIODE_AREA, DIODE_PERIMETER = 100, 202

# Options: name, gates, one gate
OPTIONS = (
    ("a", 4, T.UNIT),
    ("b", 2, T.UNIT),
    ("c", 4, T.Switch(136, 10, 0.7, 340, 25, 0.7)),
    ("d", 4, T.Switch(200, 10, 1.0, 500, 25, 1.0)),
    ("e", 4, T.Switch(200, 10, 1.0, 250, 25, 0.5)),
    ("f", 4, T.Switch(94, 10, 2.0, 119, 12, 0.5)),
    ("g", 4, T.Switch(275, 20, 3.0, 406, 30, 0.7)),
    ("h", 4, T.Switch(544, 40, 4.0, 1000, 75, 1.0)),
    ("i", 4, T.Switch(544, 40, 4.0, 500, 38, 1.0)),
)

# Run every option with its gates on the rails, as the study does, and through 10 kohm a gate, so that each
# gate follows its channel at rf as it would behind a weak driver. On ideal rails the gate of a long switch,
# tens of pF, bypasses its on-resistance from some 100 MHz up. The gain then droops to a shelf near -3 dB,
# and the bandwidth jumps between the shelf and the roll-off from one RT to the next.
GATES = (("rails", 0.0), ("10 kohm", 10e3))

progress = functools.partial(print, flush=True)


def commit():
    """The commit that the figures come from, and whether the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise T.TopologyError("git cannot name the commit")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def hot_corners(corners):
    """One corner a process at HOT, with the specification's supply and resistor corner."""
    found = []
    for process in PROCESSES:
        same = [corner for corner in corners if corner.process == process]
        if not same:
            raise T.TopologyError(f"{SPEC}: no corner of process {process}")
        found.append(replace(same[0], name=process, temp=HOT))
    return found


def switch_text(units, switch):
    return (f"{units} x (n {switch.n_w:g}/{switch.n_l:g}, {switch.n_nf} fingers; "
            f"p {switch.p_w:g}/{switch.p_l:g}, {switch.p_nf} fingers)")


# Off currents

def diode_current(corner, folder, pdk_root):
    """The diodes' current into PAD with PAD at 0 V and at VDD, in A."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Pass rs_int = 0, because the kit's series node of about 1e-11 ohm here loses a few nA in rounding
    size = f"area={DIODE_AREA} perim={DIODE_PERIMETER} rs_int=0"
    deck = folder / "diodes.sp"
    deck.write_text("\n".join([
        T.header(corner, pdk_root), f"Vdd vdd 0 {corner.vdd:g}",
        "Vlow low 0 0", f"Xuplow low vdd sky130_fd_pr__diode_pd2nw_05v5 {size}",
        f"Xdownlow 0 low sky130_fd_pr__diode_pw2nd_05v5 {size}",
        f"Vhigh high 0 {corner.vdd:g}", f"Xuphigh high vdd sky130_fd_pr__diode_pd2nw_05v5 {size}",
        f"Xdownhigh 0 high sky130_fd_pr__diode_pw2nd_05v5 {size}",
        ".control", "set num_threads=1", "op", "let pad_low = abs(i(vlow))", "let pad_high = abs(i(vhigh))",
        "print pad_low pad_high", ".endc", ".end"]) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise T.TopologyError("missing tool: ngspice") from None
    log = done.stdout + done.stderr
    (folder / "diodes.log").write_text(log)
    found = dict(re.findall(r"^(pad_low|pad_high) = (\S+)$", log, re.MULTILINE))
    if done.returncode != 0 or set(found) != {"pad_low", "pad_high"}:
        raise T.TopologyError(f"ngspice did not print both diode currents for {deck} (exit status {done.returncode})")
    return float(found["pad_low"]), float(found["pad_high"])


def off_currents(corners, pdk_root):
    """{option: {corner: switch off current}} and {corner: (diodes at 0 V, at VDD)}, in A."""
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for corner in corners:
            jobs[("diodes", corner.name)] = pool.submit(diode_current, corner,
                                                        OUT / "leakage" / f"diodes_{corner.name}", pdk_root)
            for name, units, switch in OPTIONS:
                jobs[(name, corner.name)] = pool.submit(T.switch_leakage, corner, units,
                                                        OUT / "leakage" / f"{name}_{corner.name}", pdk_root, switch)
    switches = {name: {corner.name: jobs[(name, corner.name)].result() for corner in corners}
                for name, _, _ in OPTIONS}
    diodes = {corner.name: jobs[("diodes", corner.name)].result() for corner in corners}
    return switches, diodes


# The rf rows

def circuits():
    """{(option, gates): Circuit} of every option with each gate drive."""
    return {(name, gates): T.Circuit("termination", mt_units=units, switch=replace(switch, gate_r=resistance))
            for name, units, switch in OPTIONS for gates, resistance in GATES}


def rows_of(points):
    return T.rows({corner: T.corner_figures(corner, levels) for corner, levels in points.items()})


def rf_rows(corners, limits, settings, materials):
    """{(option, gates): (Pick, points of the kept candidate)} by the study's rule, the Ls margin included, and
    {(option, gates): {(candidate, Ls scale): Rows}} of every run."""
    candidates = [T.Candidate("termination", SPIRAL, rt, CPAD) for rt in RT_GRID]
    # Run every switch at every RT
    variants = circuits()
    jobs = [job for circuit in variants.values() for job in T.jobs_for(circuit, candidates, corners)]
    progress(f"termination_switch: pass 1, {len(variants)} switches of {len(candidates)} RT values, {len(jobs)} decks")
    found = T.run_jobs(jobs, settings, materials, progress)
    points = {key: T.assemble(found, circuit, candidates) for key, circuit in variants.items()}
    rows = {key: {c: rows_of(by_corner) for c, by_corner in points[key].items()} for key in variants}

    # Hold the near-best at 0.9 and 1.1 times Ls, down the ranking until one holds at every scale
    scaled = {key: {} for key in variants}
    tried = {key: set() for key in variants}
    for round_number in range(1, len(candidates) + 1):
        margin = {}
        for key in variants:
            if any(all((c, s) in scaled[key] and scaled[key][(c, s)].holds(limits) for s in T.L_SCALES)
                   for c in tried[key]):
                continue
            near = R.near_best({c: r for c, r in rows[key].items() if c not in tried[key]}, limits)
            tried[key].update(near)
            if near:
                margin[key] = [replace(c, l_scale=s) for c in near for s in T.L_SCALES]
        if not margin:
            break
        # Run the spiral decks only, since the references of pass 1 serve the scaled candidates too
        jobs = [T.Job(variants[key], corner, level, items) for key, items in margin.items()
                for corner in corners for level in T.LEVELS_V]
        progress(f"termination_switch: pass 2, round {round_number}: the Ls margin of "
                 f"{sum(len(items) for items in margin.values()) // len(T.L_SCALES)} candidates, {len(jobs)} decks")
        found.update(T.run_jobs(jobs, settings, materials, progress))
        for key, items in margin.items():
            for c, by_corner in T.assemble(found, variants[key], items).items():
                scaled[key][(replace(c, l_scale=1.0), c.l_scale)] = rows_of(by_corner)
    # Pick each switch's RT
    picks, every = {}, {}
    for key in variants:
        kept = R.pick(rows[key], scaled[key], limits)
        picks[key] = (kept, points[key][kept.candidate])
        every[key] = {(c, 1.0): r for c, r in rows[key].items()} | scaled[key]
    return picks, every


def termination_range(points):
    """The lowest and highest resistance of the termination at 1 MHz, each with its corner and level."""
    found = [(point.r_term, corner, level) for corner, levels in points.items() for level, point in levels.items()]
    return min(found), max(found)


# Report

def at(entry):
    value, corner, level = entry
    return f"{value:.1f} ({corner}, {level:g} V)"


def leakage_table(switches, diodes):
    header = ("option", "switch", "gate area n and p, um^2") + PROCESSES + ("worst", "pad current, nA")
    lines = []
    for name, units, switch in OPTIONS:
        off = switches[name]
        area_n, area_p = switch.area()
        worst = max((current, corner) for corner, current in off.items())
        pad = max(current + max(diodes[corner]) for corner, current in off.items())
        lines.append([name, switch_text(units, switch), f"{units * area_n:g} and {units * area_p:g}",
                      *(f"{off[process] * 1e9:.2f}" for process in PROCESSES),
                      f"{worst[0] * 1e9:.2f} ({worst[1]})", f"{pad * 1e9:.2f}"])
    return header, lines


def rf_table(picks, limits):
    header = ("option", "gates", "kept RT, ohm", "worst bandwidth, GHz", "worst gain", "worst S11, dB", "rows",
              "Ls margin", "margins", "termination at 1 MHz, ohm")
    lines = []
    for (name, gates), (kept, points) in picks.items():
        rows = kept.rows
        low, high = termination_range(points)
        lines.append([
            name, gates, f"{kept.candidate.rt:g}", f"{R.ghz(rows.bw)} ({rows.bw_at[0]}, {rows.bw_at[1]:g} V)",
            f"{rows.gain:.3f} ({rows.gain_corner})",
            f"{rows.s11:.2f} ({rows.s11_at[0]}, {rows.s11_at[1]:g} V, {rows.s11_at[2]})",
            "every row" if rows.holds(limits) else "fails " + ", ".join(rows.failed(limits)),
            "holds" if kept.held else ("fails" if kept.scaled else "not run"),
            R.margins_text(rows, limits), f"{at(low)} to {at(high)}"])
    return header, lines


def candidates_table(every, limits):
    header = ("option", "gates", "RT, ohm", "Ls scale", "worst bandwidth, GHz", "worst gain", "worst S11, dB",
              "rows")
    lines = []
    for (name, gates), runs in every.items():
        for (candidate, scale), rows in sorted(runs.items(), key=lambda entry: (entry[0][0].rt, entry[0][1])):
            lines.append([name, gates, f"{candidate.rt:g}", f"{scale:g}", R.ghz(rows.bw), f"{rows.gain:.3f}",
                          f"{rows.s11:.2f}", "every row" if rows.holds(limits) else "fails " + ", ".join(
                              rows.failed(limits))])
    return header, lines


def write_csv(path, revision, header, lines):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("commit",) + header)
        writer.writerows([revision] + line for line in lines)


def report(picks, every, switches, diodes, limits, revision, seconds):
    progress(f"\ntermination_switch: from commit {revision}, {seconds / 60:.0f} minutes\n")
    progress(table(("corner", "diodes, PAD at 0 V, nA", "diodes, PAD at VDD, nA"),
                   [[corner, f"{low * 1e9:.2f}", f"{high * 1e9:.2f}"] for corner, (low, high) in diodes.items()]))
    # Print and write the tables
    written = []
    for title, (header, lines) in (("off currents", leakage_table(switches, diodes)),
                                   ("rf rows", rf_table(picks, limits))):
        progress(f"\ntermination_switch: {title}\n\n{table(header, lines)}")
        written.append(OUT / f"{title.replace(' ', '_')}.csv")
        write_csv(written[-1], revision, header, lines)
    written.append(OUT / "candidates.csv")
    write_csv(written[-1], revision, *candidates_table(every, limits))
    progress(f"\ntermination_switch: wrote {', '.join(str(path) for path in written)}")


def main():
    start = time.monotonic()
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise T.TopologyError("PDK_ROOT is not set: the decks include the kit's models under it")
        if not EXTRACTED.is_file():
            raise T.TopologyError(f"missing extraction: {EXTRACTED} (run make extract)")
        # Read the specification and the kit
        revision = commit()
        corners = T.spec_corners(SPEC)
        limits = T.spec_limits(SPEC)
        materials = stack.resistor_materials()
        model = study.chosen_closed_form(study.range_agreement(greenhouse.layers(stack.read())))
        settings = T.Settings(OUT, EXTRACTED, pdk_root, model, WORKERS)
        T.clean(OUT)

        # Take the off currents, then the rf rows
        progress(f"termination_switch: the off currents of {len(OPTIONS)} options at {HOT:g} C, from commit {revision}")
        switches, diodes = off_currents(hot_corners(corners), pdk_root)
        picks, every = rf_rows(corners, limits, settings, materials)
    except (T.TopologyError, stack.StackError, study.StudyError, geometry.ShapeError) as error:
        print(f"termination_switch: {error}", file=sys.stderr)
        return 1
    report(picks, every, switches, diodes, limits, revision, time.monotonic() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
