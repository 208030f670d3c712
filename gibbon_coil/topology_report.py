"""Passes, tables and document of the topology study."""

import csv
import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from gibbon_coil import topology as T
from gibbon_coil.markdown import reflow, table as markdown

UM, NH, PF = T.UM, T.NH, T.PF


@dataclass(frozen=True)
class Grid:
    """What a form of the study runs; widths in um, Ls in nH, resistances in ohm, capacitances in pF."""

    name: str
    arrangements: tuple
    widths: dict  # arrangement -> widths
    inductances: dict  # arrangement -> Ls targets
    rt: dict  # arrangement -> RT values
    rto: tuple = ()
    taps: tuple = ()
    cpad: float = 0.45
    cpad_sweep: tuple = ()
    rt_sweep: tuple = ()
    materials: tuple = ()
    variants: tuple = ()  # Circuits of the chosen arrangement beside the default one
    variant_inductances: tuple = ()
    variant_rt: tuple = ()


def _steps(start, stop, step):
    count = int(round((stop - start) / step))
    return tuple(round(start + index * step, 6) for index in range(count + 1))


FULL = Grid(
    "full", T.ARRANGEMENTS,
    widths={"termination": (4, 6, 8, 12), "series_pad": (6, 15), "series_behind": (6, 15), "split": (15,)},
    inductances={"termination": (3, 4, 5, 6, 7), "series_pad": (1, 2, 3, 4), "series_behind": (1, 2, 3, 4),
                 "split": (1, 2, 3)},
    rt={"termination": _steps(20, 37.5, 2.5), "series_pad": (40, 45, 50), "series_behind": (40, 45, 50),
        "split": (50, 60), "tcoil": (35, 40, 45)},
    rto=(90, 110, 130), taps=(0.45, 0.6, 0.75),
    cpad_sweep=_steps(0.1, 0.9, 0.05), rt_sweep=_steps(10, 80, 2.5), materials=("ndiff", "pdiff"),
    variants=(T.Circuit("termination", mux="wide"), T.Circuit("termination", mux="narrow"),
              T.Circuit("termination", mt_units=2), T.Circuit("termination", mt_units=6),
              T.Circuit("termination", mt_units=8)),
    variant_inductances=(3, 4, 5, 6, 7), variant_rt=_steps(20, 40, 5))

SHORT = Grid("short", ("termination",), widths={"termination": (12,)}, inductances={"termination": (4, 5, 6)},
             rt={"termination": (25, 27.5, 30, 32.5)})
FORMS = {"full": FULL, "short": SHORT}


@dataclass
class Pick:
    """An arrangement's kept candidate with its rows at each Ls scale run."""

    candidate: T.Candidate
    held: bool  # every row at 1.0 and, where run, at each Ls scale
    rows: T.Rows
    scaled: dict = field(default_factory=dict)  # scale -> Rows
    top_gain: T.Candidate = None  # the largest worst gain of any candidate, held or not


@dataclass
class Results:
    form: str
    model: str
    limits: T.Limits
    corners: tuple
    circuits: dict  # arrangement -> default Circuit
    evaluated: dict  # (Circuit, Candidate) -> (points, Rows)
    picks: dict  # arrangement -> Pick
    chosen: str
    pad_window: dict = field(default_factory=dict)  # arrangement -> [(cpad, Rows)]
    termination_window: list = field(default_factory=list)  # [(Candidate, points, Rows)]
    materials: dict = field(default_factory=dict)  # material -> (Candidate, held, Rows)
    variants: dict = field(default_factory=dict)  # Circuit -> (Candidate, held, Rows)
    leakage: dict = field(default_factory=dict)  # switch units -> (off current A, corner) at the worst hot corner
    decks: int = 0
    seconds: float = 0.0


def candidates(grid, arrangement, model):
    """The grid's candidates of one arrangement at its nominal pad capacitance."""
    cpad = grid.cpad * PF
    if arrangement == "tcoil":
        return [T.Candidate("tcoil", None, rt, cpad, tap=tap * PF) for tap in grid.taps for rt in grid.rt["tcoil"]]
    found = []
    for width in grid.widths[arrangement]:
        for target in grid.inductances[arrangement]:
            spiral = T.shortest_shape(target * NH, width * UM, model)
            for rt in grid.rt[arrangement]:
                if arrangement == "split":
                    found += [T.Candidate("split", spiral, rt, cpad, rto=rto) for rto in grid.rto]
                else:
                    found.append(T.Candidate(arrangement, spiral, rt, cpad))
    return found


def evaluate(batches, settings, materials, corners, progress):
    """{(Circuit, Candidate): (points, Rows)} of every batch {Circuit: [Candidate]}, all decks in one pool."""
    jobs = [job for circuit, items in batches.items() for job in T.jobs_for(circuit, items, corners)]
    progress(f"topology: {len(jobs)} decks of {sum(len(items) for items in batches.values())} candidates")
    found = T.run_jobs(jobs, settings, materials, progress)
    out = {}
    for circuit, items in batches.items():
        for candidate, points in T.assemble(found, circuit, items).items():
            by_corner = {corner: T.corner_figures(corner, levels) for corner, levels in points.items()}
            out[(circuit, candidate)] = (points, T.rows(by_corner))
    return out, len(jobs)


def _rows_of(evaluated, circuit):
    return {candidate: rows for (c, candidate), (_, rows) in evaluated.items()
            if c == circuit and candidate.l_scale == 1.0}


def scaled_holds(evaluated, circuit, candidate, scale, limits):
    found = evaluated.get((circuit, replace(candidate, l_scale=scale)))
    return found is not None and found[1].holds(limits)


def near_best(rows, limits):
    """The held candidates within NEAR_BEST of the best held gain, which the Ls margin runs take."""
    held = {c: r for c, r in rows.items() if r.holds(limits)}
    if not held:
        return []
    top = max(r.gain for r in held.values())
    return [c for c, r in held.items() if r.gain >= top - T.NEAR_BEST]


def pick(rows, scaled, limits):
    """The kept candidate from nominal rows and {(candidate, scale): Rows} of the margin runs.

    A candidate holds only where it was run at every scale and holds at each; where none
    does, the nominal choice stands and is marked as not held.
    """
    held = {c: r for c, r in rows.items()
            if r.holds(limits) and all((c, s) in scaled and scaled[(c, s)].holds(limits) for s in T.L_SCALES)}
    top = max(rows, key=lambda c: rows[c].gain)
    if held:
        chosen, _ = T.best(held, limits)
        return Pick(chosen, True, rows[chosen], {s: scaled[(chosen, s)] for s in T.L_SCALES}, top)
    chosen, _ = T.best(rows, limits)
    return Pick(chosen, False, rows[chosen], {s: scaled[(chosen, s)] for s in T.L_SCALES if (chosen, s) in scaled},
                top)


def choose_arrangement(picks, limits):
    """The arrangement whose kept candidate holds with the largest worst gain; else the best by T.best's rule."""
    held = {name: p for name, p in picks.items() if p.held}
    pool = held or picks
    chosen, _ = T.best({p.candidate: p.rows for p in pool.values()}, limits)
    return chosen.arrangement


def run(grid, settings, materials, corners, limits, progress=print):
    start = time.monotonic()
    circuits = {name: T.Circuit(name) for name in grid.arrangements}
    batches = {circuits[name]: candidates(grid, name, settings.model) for name in grid.arrangements}
    progress(f"topology: pass 1, the {grid.name} grid of {', '.join(grid.arrangements)}")
    evaluated, decks = evaluate(batches, settings, materials, corners, progress)

    # Hold the near-best at 0.9 and 1.1 times Ls, down the ranking until one holds at every scale
    tried = {name: set() for name in grid.arrangements if name != "tcoil"}
    for round_number in range(1, len(evaluated) + 1):
        margin = {}
        for name, done in tried.items():
            rows = _rows_of(evaluated, circuits[name])
            if any(all(scaled_holds(evaluated, circuits[name], c, s, limits) for s in T.L_SCALES) for c in done):
                continue
            near = near_best({c: r for c, r in rows.items() if c not in done}, limits)
            done.update(near)
            if near:
                margin[circuits[name]] = [replace(c, l_scale=s) for c in near for s in T.L_SCALES]
        if not margin:
            break
        progress(f"topology: pass 2, round {round_number}: the Ls margin of "
                 f"{sum(len(v) for v in margin.values()) // len(T.L_SCALES)} candidates")
        found, count = evaluate(margin, settings, materials, corners, progress)
        evaluated.update(found)
        decks += count
    picks = {}
    for name in grid.arrangements:
        circuit = circuits[name]
        scaled = {(replace(c, l_scale=1.0), c.l_scale): r for (k, c), (_, r) in evaluated.items()
                  if k == circuit and c.l_scale != 1.0}
        picks[name] = pick(_rows_of(evaluated, circuit), scaled, limits)
    chosen = choose_arrangement(picks, limits)
    results = Results(grid.name, settings.model, limits, corners, circuits, evaluated, picks, chosen)

    # Sweep the windows, the materials and the circuit variants
    extra = {}
    if grid.cpad_sweep:
        for name, found_pick in picks.items():
            extra.setdefault(circuits[name], []).extend(
                replace(found_pick.candidate, cpad=c * PF) for c in grid.cpad_sweep)
    base = picks[chosen].candidate
    if grid.rt_sweep:
        extra.setdefault(circuits[chosen], []).extend(replace(base, rt=rt) for rt in grid.rt_sweep)
    for material in grid.materials:
        extra.setdefault(circuits[chosen], []).extend(
            replace(base, material=material, rt=rt) for rt in grid.rt[chosen])
    for circuit in grid.variants:
        if circuit.arrangement != chosen:
            continue
        extra[circuit] = [replace(base, spiral=T.shortest_shape(target * NH, base.spiral.w, settings.model), rt=rt)
                          for target in grid.variant_inductances for rt in grid.variant_rt]
    if extra:
        for circuit in extra:
            extra[circuit] = list(dict.fromkeys(extra[circuit]))
        progress("topology: pass 3, the pad and termination windows, the materials and the circuit variants")
        found, count = evaluate(extra, settings, materials, corners, progress)
        decks += count
        if grid.cpad_sweep:
            for name, found_pick in picks.items():
                results.pad_window[name] = [
                    (c * PF, found[(circuits[name], replace(found_pick.candidate, cpad=c * PF))][1])
                    for c in grid.cpad_sweep]
        results.termination_window = [(replace(base, rt=rt),) + found[(circuits[chosen], replace(base, rt=rt))]
                                      for rt in grid.rt_sweep]
        for material in grid.materials:
            rows = {c: found[(circuits[chosen], c)][1] for c in extra[circuits[chosen]] if c.material == material}
            candidate, held = T.best(rows, limits)
            results.materials[material] = (candidate, held, rows[candidate])
        for circuit in grid.variants:
            if circuit in extra:
                rows = {c: found[(circuit, c)][1] for c in extra[circuit]}
                candidate, held = T.best(rows, limits)
                results.variants[circuit] = (candidate, held, rows[candidate])
        evaluated.update(found)

    # Take the switches' off current at the hottest corners, the pad's leakage with the termination off
    units = sorted({circuit.mt_units for circuit in (*circuits.values(), *grid.variants)})
    hot = [corner for corner in corners if corner.temp == max(c.temp for c in corners)]
    for count in units:
        results.leakage[count] = max(
            (T.switch_leakage(corner, count, Path(settings.out) / "leakage" / f"mt{count}_{corner.name}",
                              settings.pdk_root), corner.name) for corner in hot)
    results.decks = decks
    results.seconds = time.monotonic() - start
    return results


# Windows

def window(pairs, test):
    """The longest contiguous run of swept values where `test(rows)` holds, as (low, high), or None.

    `pairs` is a sorted list of (value, Rows).
    """
    best_run, current = [], []
    for value, rows in pairs:
        if test(rows):
            current.append(value)
            if len(current) > len(best_run):
                best_run = list(current)
        else:
            current = []
    return (best_run[0], best_run[-1]) if best_run else None


def s11_window(r_terms, s11s, limit):
    """The range of the termination's resistance over which S11 holds, from a sweep, or None.

    `r_terms` rise with the sweep; each end is placed by linear interpolation between the
    last point that holds and the first that does not. An end that the sweep does not
    reach is the sweep's own end, flagged open: (low, high, low open, high open).
    """
    holds = [s <= limit for s in s11s]
    if not any(holds):
        return None
    first = holds.index(True)
    last = len(holds) - 1 - holds[::-1].index(True)

    def edge(inside, outside):
        r0, r1, s0, s1 = r_terms[inside], r_terms[outside], s11s[inside], s11s[outside]
        return r0 + (limit - s0) * (r1 - r0) / (s1 - s0)

    low = edge(first, first - 1) if first > 0 else r_terms[0]
    high = edge(last, last + 1) if last < len(holds) - 1 else r_terms[-1]
    return low, high, first == 0, last == len(holds) - 1


# Text

def ghz(value):
    return f"{value / 1e9:.2f}"


def describe(candidate):
    if candidate.arrangement == "tcoil":
        l_half, bridge = T.tcoil_values(candidate.tap)
        return (f"tap {candidate.tap / PF:g} pF: L1 = L2 {l_half / NH:.3f} nH, k {T.TCOIL_K:.3f}, "
                f"Cb {bridge / 1e-15:.1f} fF, RT {candidate.rt:g} ohm")
    s = candidate.spiral
    text = f"d_out {s.d_out / UM:g} um, {s.n:g} turns, w {s.w / UM:g} um, s {s.s / UM:g} um, RT {candidate.rt:g} ohm"
    if candidate.material != "poly":
        text += f" {candidate.material}"
    if candidate.arrangement == "split":
        text += f", RTO {candidate.rto:g} ohm"
    return text


def ls_text(candidate, corners, model):
    if candidate.spiral is None:
        return "-"
    typical = next((c for c in corners if c.name == "tt"), corners[0])
    return f"{T._pi(candidate.spiral, typical.pi, model).l_series / NH:.2f}"


def level_text(level):
    return f"{level:g} V"


def rows_cells(rows):
    return [f"{ghz(rows.bw)} ({rows.bw_at[0]}, {level_text(rows.bw_at[1])})",
            f"{rows.gain:.3f} ({rows.gain_corner})",
            f"{rows.s11:.2f} ({rows.s11_at[0]}, {level_text(rows.s11_at[1])}, {rows.s11_at[2]})",
            f"{rows.peaking:.2f} ({rows.peaking_at[0]}, {level_text(rows.peaking_at[1])})"]


def margins_text(rows, limits):
    return (f"{rows.bw / 1e9 - limits.bw_ghz:+.2f} GHz, {rows.gain - limits.gain:+.3f}x, "
            f"{limits.s11_db - rows.s11:+.2f} dB")


def print_results(results, out=print):
    limits = results.limits
    out(f"\ntopology ({results.form} form): {results.decks} decks in {results.seconds:.0f} s")
    for name, found in results.picks.items():
        rows = found.rows
        out(f"  {name}: {describe(found.candidate)}: bw {ghz(rows.bw)} GHz at {rows.bw_at[0]}, "
            f"gain {rows.gain:.3f} at {rows.gain_corner}, S11 {rows.s11:.2f} dB at {rows.s11_at[0]} "
            f"({rows.s11_at[2]}), peaking {rows.peaking:.2f} dB; "
            + ("holds every row" + (" at 0.9, 1.0 and 1.1 times Ls" if found.scaled else "")
               if found.held else f"fails {', '.join(rows.failed(limits)) or 'the Ls margin'}"))
    out(f"  chosen: {results.chosen}")
    for units, (current, corner) in sorted(results.leakage.items()):
        out(f"  MT of {units} units, off: {current * 1e9:.1f} nA at {corner}")


def _sorted(evaluated):
    return sorted(evaluated.items(), key=lambda item: (item[0][0].label(), item[0][1].label()))


def write_csv(results, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "candidates.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["circuit", "candidate", "ls_scale", "bw_ghz", "bw_corner", "bw_level_v", "gain",
                         "gain_corner", "s11_db", "s11_corner", "s11_level_v", "s11_state", "peaking_db", "holds"])
        for (circuit, candidate), (_, rows) in _sorted(results.evaluated):
            writer.writerow([circuit.label(), candidate.label(), candidate.l_scale, f"{rows.bw / 1e9:.4f}",
                             rows.bw_at[0], rows.bw_at[1], f"{rows.gain:.4f}", rows.gain_corner, f"{rows.s11:.3f}",
                             rows.s11_at[0], rows.s11_at[1], rows.s11_at[2], f"{rows.peaking:.3f}",
                             int(rows.holds(results.limits))])
    with open(folder / "points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["circuit", "candidate", "corner", "level_v", "bw_ghz", "bw_joined_ghz", "peaking_db",
                         "gain_1m", "s11_selected_db", "s11_deselected_db", "s11_joined_db", "r_term_ohm"])
        for (circuit, candidate), (points, _) in _sorted(results.evaluated):
            for corner, levels in points.items():
                for level, found in sorted(levels.items()):
                    writer.writerow([circuit.label(), candidate.label(), corner, level, f"{found.bw / 1e9:.4f}",
                                     f"{found.bw_joined / 1e9:.4f}", f"{found.peaking:.3f}", f"{found.gain_1m:.4f}",
                                     f"{found.s11_selected:.3f}", f"{found.s11_deselected:.3f}",
                                     f"{found.s11_joined:.3f}", f"{found.r_term:.2f}"])
    return [folder / "candidates.csv", folder / "points.csv"]


# The document

DOC_WIDTH = 104


def arrangement_rows(results):
    limits = results.limits
    out = []
    for name, found in results.picks.items():
        rows = found.rows
        state = "every row" if found.held else "fails " + (", ".join(rows.failed(limits)) or "the Ls margin")
        out.append([name, describe(found.candidate), ls_text(found.candidate, results.corners, results.model),
                    *rows_cells(rows), state, margins_text(rows, limits)])
    return out


def top_gain_rows(results):
    out = []
    for name, found in results.picks.items():
        top = found.top_gain
        _, rows = results.evaluated[(results.circuits[name], top)]
        out.append([name, describe(top), ls_text(top, results.corners, results.model), f"{rows.gain:.3f}",
                    f"{rows.s11:.2f} ({rows.s11_at[0]}, {rows.s11_at[2]})", f"{ghz(rows.bw)}"])
    return out


def margin_rows(results):
    found = results.picks[results.chosen]
    out = []
    for scale in (T.L_SCALES[0], 1.0, T.L_SCALES[1]):
        rows = found.rows if scale == 1.0 else found.scaled.get(scale)
        if rows is not None:
            out.append([f"{scale:g}", *rows_cells(rows)[:3], "yes" if rows.holds(results.limits) else "no"])
    return out


def pad_window_rows(results):
    if not results.pad_window:
        return [["-", "not run in this form", "-", "-", "-"]]
    out = []
    for name, pairs in results.pad_window.items():
        held = window(pairs, lambda rows: rows.holds(results.limits))
        s11 = window(pairs, lambda rows: rows.s11 <= results.limits.s11_db)
        out.append([name, describe(results.picks[name].candidate), f"{pairs[0][0] / PF:g} to {pairs[-1][0] / PF:g}",
                    f"{held[0] / PF:g} to {held[1] / PF:g}" if held else "none",
                    f"{s11[0] / PF:g} to {s11[1] / PF:g}" if s11 else "none"])
    return out


def termination_windows(results):
    """{corner: (low, high, level, the pick's resistance, margin, low open, high open)} at each corner's level
    of least margin, from the RT sweep of the pick."""
    sweep = results.termination_window
    points, _ = results.evaluated[(results.circuits[results.chosen], results.picks[results.chosen].candidate)]
    out = {}
    for corner in results.corners:
        worst = None
        for level in T.LEVELS_V:
            r_terms = [found[corner.name][level].r_term for _, found, _ in sweep]
            s11s = [found[corner.name][level].s11 for _, found, _ in sweep]
            inside = s11_window(r_terms, s11s, results.limits.s11_db)
            r_pick = points[corner.name][level].r_term
            if inside is None:
                entry = (None, None, level, r_pick, -math.inf, False, False)
            else:
                low, high, open_low, open_high = inside
                entry = (low, high, level, r_pick, min(r_pick - low, high - r_pick), open_low, open_high)
            if worst is None or entry[4] < worst[4]:
                worst = entry
        out[corner.name] = worst
    return out


def termination_rows(results):
    if not results.termination_window:
        return [["-", "-", "not run in this form", "-", "-"]]
    rows = []
    for name, (low, high, level, r_pick, margin, open_low, open_high) in termination_windows(results).items():
        if low is None:
            rows.append([name, level_text(level), "none", f"{r_pick:.1f}", "-"])
            continue

        def edge(value, is_open):
            return f"{value:.1f}" + (" (sweep end)" if is_open else "")
        rows.append([name, level_text(level), f"{edge(low, open_low)} to {edge(high, open_high)}", f"{r_pick:.1f}",
                     f"{margin:+.1f}"])
    return rows


def rt_window(results):
    """The nominal RT values of the sweep at which S11, and every row, hold over all corners, levels and states."""
    pairs = [(candidate.rt, rows) for candidate, _, rows in results.termination_window]
    return (window(pairs, lambda rows: rows.s11 <= results.limits.s11_db),
            window(pairs, lambda rows: rows.holds(results.limits)))


def material_rows(results, materials):
    if not results.materials:
        return [["-", "-", "not run in this form", "-", "-", "-"]]
    chosen = results.picks[results.chosen]

    def spread(material):
        factors = [materials[material].factor(c.res, c.temp) for c in results.corners]
        return f"{min(factors):.3f} to {max(factors):.3f}"
    out = [["poly", spread("poly"), describe(chosen.candidate), *rows_cells(chosen.rows)[1:3],
            "yes" if chosen.rows.holds(results.limits) else "no"]]
    for material, (candidate, held, rows) in results.materials.items():
        out.append([material, spread(material), describe(candidate), *rows_cells(rows)[1:3], "yes" if held else "no"])
    return out


def variant_rows(results):
    if not results.variants:
        return [["-", "-", "not run in this form", "-", "-", "-", "-"]]
    chosen = results.picks[results.chosen]
    out = [[T.MUX_TEXT["extracted"], f"{results.circuits[results.chosen].mt_units}", describe(chosen.candidate),
            *rows_cells(chosen.rows)[:3], "yes" if chosen.held else "no"]]
    for circuit, (candidate, held, rows) in results.variants.items():
        out.append([T.MUX_TEXT[circuit.mux], f"{circuit.mt_units}", describe(candidate), *rows_cells(rows)[:3],
                    "yes" if held else "no"])
    return out


def switch_text(results):
    """Which switch sizes hold every row, beside the one that the passes ran, and why that one stays."""
    default = results.circuits[results.chosen].mt_units
    sizes = {circuit.mt_units: rows for circuit, (_, ok, rows) in results.variants.items()
             if ok and circuit.mux == "extracted"}
    if results.picks[results.chosen].held:
        sizes[default] = results.picks[results.chosen].rows
    if not sizes:
        return "No switch size of the grid holds every row."
    margins = ", ".join(f"{units} units {rows.gain - results.limits.gain:+.3f}x" for units, rows in sorted(sizes.items()))
    leaking = all(current * 1e9 > results.limits.leakage_na for current, _ in results.leakage.values())
    text = (f"The sizes that hold every row, with their gain margins: {margins}. The passes above ran MT at "
            f"{default} units, and this run keeps that size.")
    if leaking:
        text += (" Every size leaks more than the pad_leakage row allows (next section), so the switch's size "
                 "does not settle the leakage: the pad cell must stop that current by other means, and the size "
                 "is set by the gain margin against the off current, which grows in proportion.")
    return text


def leakage_rows(results):
    return [[f"{units}", f"{units * T.UNIT_N_W:g} and {units * T.UNIT_P_W:g}", f"{current * 1e9:.1f}", corner,
             f"{current * 1e9 / results.limits.leakage_na:.1f}x"]
            for units, (current, corner) in sorted(results.leakage.items())]


def gain_1m_rows(results):
    out = []
    for name, found in results.picks.items():
        points, _ = results.evaluated[(results.circuits[name], found.candidate)]
        gains = [(p.gain_1m, corner, level) for corner, levels in points.items() for level, p in levels.items()]
        low, high = min(gains), max(gains)
        out.append([name, f"{low[0]:.4f} ({low[1]}, {level_text(low[2])})",
                    f"{high[0]:.4f} ({high[1]}, {level_text(high[2])})",
                    f"{20 * math.log10(high[0] / low[0]):.3f}"])
    return out


def why_text(results):
    chosen = results.picks[results.chosen]
    held = [name for name, found in results.picks.items() if found.held]
    if chosen.held:
        others = [name for name in held if name != results.chosen]
        text = (f"The study keeps the {results.chosen} arrangement: {T.ARRANGEMENT_TEXT[results.chosen]}. It holds "
                f"bandwidth, bandwidth gain and S11 at every corner, at the study's pad levels and in both mux "
                f"states, at 0.9, 1.0 and 1.1 times its Ls, with the largest worst gain of the arrangements that "
                f"hold ({chosen.rows.gain:.3f}x at "
                f"{chosen.rows.gain_corner}).")
        if others:
            text += f" {', '.join(others)} also hold{'s' if len(others) == 1 else ''}, with less gain."
        else:
            text += " No other arrangement holds every row."
        return text
    return (f"No arrangement holds every row. The best by the stated rule (the least S11 shortfall, then the least "
            f"bandwidth shortfall, then the largest gain) is {results.chosen}, which fails "
            f"{', '.join(chosen.rows.failed(results.limits)) or 'the Ls margin'}. This run is the first recorded "
            f"attempt for those rows, which stay on signoff/pending with the figures above.")


def _listed(values):
    return ", ".join(f"{v:g}" for v in values)


def grid_text(grid, arrangement):
    if arrangement == "tcoil":
        return f"tap capacitance {_listed(grid.taps)} pF; RT {_listed(grid.rt['tcoil'])} ohm"
    text = (f"w {_listed(grid.widths[arrangement])} um; Ls {_listed(grid.inductances[arrangement])} nH; "
            f"RT {_listed(grid.rt[arrangement])} ohm")
    if arrangement == "split":
        text += f"; RTO {_listed(grid.rto)} ohm"
    return text


def doc_text(results, commit, grid, materials):
    limits = results.limits
    chosen = results.picks[results.chosen]
    rt_s11, rt_all = rt_window(results) if results.termination_window else (None, None)
    sweep = grid.rt_sweep or (0, 0)
    text = DOC.format(
        commit=commit, form=results.form, decks=results.decks, minutes=results.seconds / 60,
        model=results.model, cpad=grid.cpad,
        grids=markdown(("arrangement", "grid"), [[name, grid_text(grid, name)] for name in grid.arrangements]),
        short=markdown(("arrangement", "grid"), [[name, grid_text(SHORT, name)] for name in SHORT.arrangements]),
        bw=limits.bw_ghz, gain=limits.gain, s11=limits.s11_db, leak=limits.leakage_na,
        levels=", ".join(f"{level:g}" for level in T.LEVELS_V),
        corners=", ".join(corner.name for corner in results.corners),
        unit_n=T.UNIT_N_W, unit_p=T.UNIT_P_W, units=T.Circuit("termination").mt_units,
        units_o=T.Circuit("split").mto_units,
        arrangements=markdown(("arrangement", "kept candidate", "Ls + Llead at tt, nH", "worst bandwidth, GHz",
                               "worst gain", "worst S11, dB", "largest peaking, dB", "rows", "margins"),
                              arrangement_rows(results)),
        top_gain=markdown(("arrangement", "candidate", "Ls + Llead at tt, nH", "worst gain", "worst S11, dB",
                           "worst bandwidth, GHz"), top_gain_rows(results)),
        why=why_text(results),
        margin=markdown(("Ls scale", "worst bandwidth, GHz", "worst gain", "worst S11, dB", "holds"),
                        margin_rows(results)),
        pad_window=markdown(("arrangement", "kept candidate", "swept, pF", "every row holds, pF", "S11 holds, pF"),
                            pad_window_rows(results)),
        termination=markdown(("corner", "level of least margin", "window, ohm", "the pick there, ohm", "margin, ohm"),
                             termination_rows(results)),
        rt_s11=f"{rt_s11[0]:g} to {rt_s11[1]:g} ohm" if rt_s11 else "no value of the sweep",
        rt_all=f"{rt_all[0]:g} to {rt_all[1]:g} ohm" if rt_all else "no value of the sweep",
        rt_sweep=f"{sweep[0]:g} to {sweep[-1]:g} ohm in steps of {sweep[1] - sweep[0]:g}",
        chosen_shape=describe(chosen.candidate),
        materials=markdown(("material", "factor over the corners", "kept candidate", "worst gain", "worst S11, dB",
                            "holds"), material_rows(results, materials)),
        variant_grid=(f"Ls {_listed(grid.variant_inductances)} nH and RT {_listed(grid.variant_rt)} ohm"
                      if grid.variants else "no grid"),
        variants=markdown(("mux", "MT units", "kept candidate", "worst bandwidth, GHz", "worst gain",
                           "worst S11, dB", "holds"), variant_rows(results)),
        switch=switch_text(results),
        leakage=markdown(("MT units", "n and p width, um", "off current, nA", "corner", "over the pad_leakage limit"),
                         leakage_rows(results)),
        gain_1m=markdown(("arrangement", "lowest", "highest", "spread, dB"), gain_1m_rows(results)),
        tcoil_k=T.TCOIL_K,
    )
    return reflow(text.strip(), DOC_WIDTH) + "\n"


DOC = """
# Topology study

Generated by `gibbon-coil topology --form {form}` (`make topology`) from commit {commit}; do not edit. Every figure
here comes from that run: {decks} ngspice decks in {minutes:.0f} minutes.

The study decides where the spiral and the 50 ohm termination sit before the pad cell is drawn. It scores each
arrangement on the extracted mux with the project's own pi model of each candidate spiral, at every corner of
the specification ({corners}), at the pad levels {levels} V with VT at the level, and in both mux states. The
rows are the specification's: bandwidth at least {bw:g} GHz, bandwidth gain at least {gain:g}x and S11 at most
{s11:g} dB.

## Running it

`make topology` runs the full form and writes this document and the tables in `build/topology/`
(`candidates.csv`, a line for each candidate with its row figures, and `points.csv`, a line for each candidate,
corner and level). CI runs the short form (`make topology-short`), which scores the termination spiral on the
coarse grid below at every corner and level and prints its kept candidate; its figures are printed by CI and are
not in this document.

{short}

## What each deck holds

One deck holds one arrangement at one corner and one pad level; its `.control` block runs an AC sweep from 1 MHz
to 20 GHz, 50 points a decade, for each candidate in turn. ngspice runs with one thread, and the decks are shared
among the machine's cores.

| part | model |
|---|---|
| source | 1 V AC through 50 ohm, at the pad level |
| pad | the bond pad and both ESD diodes as one capacitance to ground, {cpad:g} pF unless swept; this stands in for the pad cell until it exists |
| spiral | the pi model of `gibbon-coil pi`: Ls from {model} without factors, Llead, the DC resistance of track, underpass and leads at the corner, the skin-effect excess, Cs, and Cox, Csi and Rsi at each end |
| RT, RTO | the kit's generic poly resistor at its corner's sheet resistance and temperature coefficient; each value is named at the typical corner and 27 C |
| MT | {units} transmission gates in parallel, each an nfet_g5v0d10v5 of {unit_n} um and a pfet_g5v0d10v5 of {unit_p} um at L 0.5 um, gates on, from RT to VT |
| RTO's switch | {units_o} such gates from RTO to VT |
| mux | the extracted `tgmux2`, PAD's channel on input A, INB held at the level through 50 ohm |
| load | 0.5 pF on OUT |

Each candidate runs twice: with the pad's channel selected and deselected. Its reference, the same circuit with
the spiral's ends joined, runs in a deck of its own. At each corner the bandwidth is the lowest over the levels,
and the gain divides the lowest bandwidth with the spiral by the lowest with its ends joined. S11 is the worst
over the levels and both mux states up to 1 GHz, from the pad voltage through scikit-rf. Each level's -3 dB point
is taken against its own gain at 1 MHz. A row's value is the worst over the corners.

A candidate holds when all three rows hold. Among those that hold, the study keeps the largest worst gain, and
gains within 0.02x go to the lesser peaking. Those within 0.05x of the best are run again at 0.9 and 1.1 times
their Ls + Llead, and a candidate holds only where all three scales hold. Where nothing holds, the least S11
shortfall wins, then the least bandwidth shortfall, then the largest gain.

Each spiral is the drawable one with the shortest centre line whose Ls lies within 2 % of the target, at the
track width of the grid and the met5 minimum spacing of 1.6 um, and whose pi model can be built (Ls within 5 %
of the Greenhouse sum). The targets hold Ls alone; the tables give Ls + Llead, which the decks carry. The grids:

{grids}

## The arrangements side by side

{arrangements}

The margins are the worst bandwidth over the limit, the worst gain over the limit and the S11 limit over the
worst S11. The T-coil is a reference: a bridged T-coil with k {tcoil_k:.3f}, ideal coupled halves sized for the
tap capacitance named, no substrate capacitance, not built in this project.

The largest worst gain that each arrangement reached on its grid, whether or not the other rows held:

{top_gain}

## The chosen arrangement

{why}

The kept candidate at 0.9, 1.0 and 1.1 times its Ls + Llead:

{margin}

## The pad capacitance window

The kept candidate of each arrangement with the pad's capacitance swept. This range is the capacitance budget
of the pad cell: its bond pad, its diodes and its switch's own capacitance at PAD must lie inside it.

{pad_window}

## The termination window

The kept candidate ({chosen_shape}) with RT swept from {rt_sweep}. The termination's resistance is the pad's
resistance at 1 MHz: the spiral's, RT's and MT's. At each corner the table gives the level where the kept
candidate sits nearest an edge of the window in which S11 holds in both mux states.

{termination}

Over every corner, the study's pad levels and both mux states, S11 holds for RT from {rt_s11}, and every row
holds for RT from {rt_all} (nominal values, at the typical corner and 27 C).

## Resistor material

The kept spiral with RT of each material on the same RT grid. The factor is the material's resistance at each
corner and temperature over its typical value at 27 C, from the kit's files. The diffusion resistors' junction
capacitance is not in the decks.

{materials}

## Mux width and switch size

The chosen arrangement at the kept track width, with {variant_grid}, for each mux and switch. The Ls margin was
not run on these variants.

{variants}

{switch}

## The switch's off current

With the termination off, MT's off current flows between VT and PAD, so it is pad current, and the pad_leakage
row allows {leak:g} nA at 125 C. Each size was run with its gates off and 3.3 V across it; the table gives the
larger of the two directions at the worst of the hottest corners.

{leakage}

## Gain from PAD to the output at 1 MHz

Over every corner and level, for each arrangement's kept candidate. With a termination at the mux output this
gain follows Ron.

{gain_1m}

## What the decks leave out

- The pad cell: its diodes, bond pad and switch are a capacitance and MT until the cell is drawn and extracted.
- MT's gates are tied on; the cell's own inverter is not in the decks.
- The narrow mux is an estimate: the extracted mux with every other finger of each channel device left out and
  half its wiring capacitance.
- The T-coil's halves are ideal inductors.
"""
