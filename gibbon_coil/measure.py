"""Figures of the mux and pad benches."""

# Use the standard library only: signoff runs the post with whatever python3 is on PATH.
import argparse
import math
import os
import sys

# The specification's sweep for mux_ron: the input from 0 to 3.3 V.
SWEEP_LO_V = 0.0
SWEEP_HI_V = 3.3
SWEEP_MAX_STEP_V = 0.010
# wrdata prints 9 significant digits; this only absorbs that rounding.
LEVEL_TOL_V = 1e-6

RON_FILES = (("ron_a.dat", 0), ("ron_b.dat", 1))  # (file, channel: 0 = A, 1 = B)
RON_COLUMNS = ("v-sweep", "vsw_pos", "isw_pos")

ISO_FILE = "iso.dat"
ISO_COLUMNS = ("frequency", "level", "input", "vout", "vpin")
ISO_FREQ_HZ = 1e9
# The iso bench's DC levels: 0, vdd/2 and vdd, at the specification's 3.3 V.
ISO_LEVELS_V = (0.0, 1.65, 3.3)
ISO_INPUTS = (0, 1)  # 0 = A deselected, 1 = B deselected

# The leak bench prints one leak_point line for each point into its log:
# pad level, VT level, SEL, INB (0 or 1), pad current, supply current.
LEAK_LOG = "run.log"
LEAK_TAG = "leak_point"
LEAK_LEVELS_V = (0.0, 3.3)


class MeasureError(Exception):
    """A data file that cannot give a figure; str() is the one line to print."""


def fail(path, problem):
    raise MeasureError(f"{path}: {problem}")


def read_lines(path):
    """The lines of a text file; a missing or unreadable file is an error."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        fail(path, "missing file")
    except OSError as error:
        fail(path, f"cannot read: {error.strerror}")


def read_table(path, columns):
    """Rows of floats from an ngspice wrdata file with wr_singlescale and wr_vecnames.

    The first line must name exactly `columns`; every later line must hold one
    finite number for each. Blank lines, missing fields and NaN are errors.
    """
    lines = read_lines(path)
    if not lines:
        fail(path, "empty file")
    header = tuple(lines[0].split())
    if header != tuple(columns):
        fail(path, f"line 1: header {' '.join(header) or '(blank)'!r}, expected {' '.join(columns)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            fail(path, f"line {number}: empty line")
        if len(fields) != len(columns):
            fail(path, f"line {number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            fail(path, f"line {number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            fail(path, f"line {number}: not finite in {line.strip()!r}")
        rows.append(values)
    if not rows:
        fail(path, "no data rows")
    return rows


def ron_sweep(path, rows):
    """[(level V, Ron ohm)] of one channel, from rows (level, volts across, amps through).

    The sweep must rise from 0 to 3.3 V in steps of 10 mV at most, and the
    voltage and current must both be positive (the deck orients them so).
    """
    points = []
    for level, volts, amps in rows:
        if amps <= 0:
            fail(path, f"non-positive current {amps!r} A at level {level!r} V")
        if volts <= 0:
            fail(path, f"non-positive voltage {volts!r} V across the switch at level {level!r} V")
        points.append((level, volts / amps))
    levels = [level for level, _ in points]
    for before, after in zip(levels, levels[1:]):
        if after <= before:
            fail(path, f"sweep not rising: {after!r} V after {before!r} V")
        if after - before > SWEEP_MAX_STEP_V + LEVEL_TOL_V:
            fail(path, f"sweep step of {after - before:.6g} V after {before!r} V (at most {SWEEP_MAX_STEP_V} V)")
    if levels[0] > SWEEP_LO_V + LEVEL_TOL_V or levels[-1] < SWEEP_HI_V - LEVEL_TOL_V:
        fail(path, f"sweep covers {levels[0]!r} to {levels[-1]!r} V, not {SWEEP_LO_V} to {SWEEP_HI_V} V")
    return points


def worst_ron(sweeps):
    """(ohm, level V, channel) of the largest Ron; sweeps maps channel to [(level, ohm)].

    On a tie the first channel and the lowest level win, so the pick is repeatable.
    """
    best = None
    for channel in sorted(sweeps):
        for level, ohm in sweeps[channel]:
            if best is None or ohm > best[0]:
                best = (ohm, level, channel)
    if best is None:
        raise MeasureError("no Ron sweep to pick from")
    return best


def iso_points(path, rows):
    """[(gain dB, level V, input)] from rows (frequency, level, input, |v(OUT)|, |v(pin)|).

    Each input must appear once at each of the bench's three levels, at 1 GHz.
    """
    points, seen = [], set()
    for number, (frequency, level, which, vout, vpin) in enumerate(rows, start=2):
        if not math.isclose(frequency, ISO_FREQ_HZ, rel_tol=1e-6):
            fail(path, f"line {number}: frequency {frequency!r} Hz, expected {ISO_FREQ_HZ:g}")
        if which not in ISO_INPUTS:
            fail(path, f"line {number}: input {which!r}, expected 0 (A) or 1 (B)")
        if vpin <= 0:
            fail(path, f"line {number}: non-positive |v(pin)| {vpin!r}")
        if vout <= 0:
            fail(path, f"line {number}: non-positive |v(OUT)| {vout!r}, no gain in dB")
        known = [nominal for nominal in ISO_LEVELS_V if abs(level - nominal) <= LEVEL_TOL_V]
        if not known:
            fail(path, f"line {number}: level {level!r} V is none of {ISO_LEVELS_V}")
        key = (int(which), known[0])
        if key in seen:
            fail(path, f"line {number}: input {int(which)} at {known[0]} V twice")
        seen.add(key)
        points.append((20.0 * math.log10(vout / vpin), level, int(which)))
    missing = [(which, level) for which in ISO_INPUTS for level in ISO_LEVELS_V if (which, level) not in seen]
    if missing:
        which, level = missing[0]
        fail(path, f"no row for input {which} at {level} V ({len(missing)} of {len(ISO_INPUTS) * len(ISO_LEVELS_V)} missing)")
    return points


def worst_iso(points):
    """(dB, level V, input) of the largest gain, the worst isolation; on a tie the first row wins."""
    best = None
    for point in points:
        if best is None or point[0] > best[0]:
            best = point
    if best is None:
        raise MeasureError("no isolation point to pick from")
    return best


def leak_points(path):
    """[(pad level, VT level, SEL, INB, pad current, supply current)]: each of the 16 points once."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = [line.split() for line in handle if line.startswith(LEAK_TAG)]
    except FileNotFoundError:
        fail(path, "missing file")
    except OSError as error:
        fail(path, f"cannot read: {error.strerror}")
    points = []
    for fields in lines:
        if len(fields) != 7:
            fail(path, f"a {LEAK_TAG} line of {len(fields) - 1} fields, expected 6: {' '.join(fields)}")
        try:
            pad, vt, sel, inb, ipad, idd = (float(f) for f in fields[1:])
        except ValueError:
            fail(path, f"a {LEAK_TAG} line that is not numbers: {' '.join(fields)}")
        if not all(math.isfinite(v) for v in (ipad, idd)):
            fail(path, f"a current that is not finite: {' '.join(fields)}")
        levels = []
        for value in (pad, vt):
            near = [v for v in LEAK_LEVELS_V if abs(value - v) <= LEVEL_TOL_V]
            if not near:
                fail(path, f"a level of {value!r} V, not one of {LEAK_LEVELS_V}")
            levels.append(near[0])
        if sel not in (0, 1) or inb not in (0, 1):
            fail(path, f"SEL or INB not 0 or 1: {' '.join(fields)}")
        points.append((levels[0], levels[1], int(sel), int(inb), ipad, idd))
    keys = sorted(p[:4] for p in points)
    wanted = sorted((a, b, s, i) for a in LEAK_LEVELS_V for b in LEAK_LEVELS_V for s in (0, 1) for i in (0, 1))
    if keys != wanted:
        fail(path, f"{len(points)} {LEAK_TAG} lines, expected each of the {len(wanted)} points once")
    return points


def worst_leak(points):
    """The point of largest pad current magnitude; the first of equals."""
    return max(points, key=lambda p: abs(p[4]))


def rails_supply(points):
    """Supply current with every port at the top rail and SEL low: the clamp's off current and the wells'."""
    top = LEAK_LEVELS_V[-1]
    return [p for p in points if p[0] == top and p[1] == top and p[2] == 0 and p[3] == 1][0][5]


def figures_leak(folder):
    points = leak_points(os.path.join(folder, LEAK_LOG))
    pad, vt, sel, inb, ipad, _ = worst_leak(points)
    return [("leak_na", abs(ipad) * 1e9), ("leak_pad_v", pad), ("leak_vt_v", vt), ("leak_sel", sel),
            ("leak_inb", inb), ("idd_off_na", abs(rails_supply(points)) * 1e9)]


def figures_ron(folder):
    sweeps = {}
    for name, channel in RON_FILES:
        path = os.path.join(folder, name)
        sweeps[channel] = ron_sweep(path, read_table(path, RON_COLUMNS))
    ohm, level, channel = worst_ron(sweeps)
    return [("ron_ohm", ohm), ("ron_level_v", level), ("ron_channel", channel)]


def figures_iso(folder):
    path = os.path.join(folder, ISO_FILE)
    decibel, level, which = worst_iso(iso_points(path, read_table(path, ISO_COLUMNS)))
    return [("iso_db", decibel), ("iso_level_v", level), ("iso_input", which)]


def run_folder(given):
    """The run folder: `given`, else signoff's $SIGNOFF_DIR; MeasureError where there is none."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: not a folder")
    return folder


def print_figures(figures):
    """Print each figure as `name = value`.

    repr gives the shortest text that reads back as the same float: no rounding hides a limit.
    """
    for name, value in figures:
        print(f"{name} = {value!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gibbon_coil.measure", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("ron", "iso", "leak"))
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args.dir)
        figures = {"ron": figures_ron, "iso": figures_iso, "leak": figures_leak}[args.bench](folder)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
