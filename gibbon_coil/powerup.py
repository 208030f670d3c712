"""Figures of the power-up bench."""

# Use the standard library only: signoff runs the post with whatever python3 is on PATH.
import os
import sys

from gibbon_coil import waveform

# padesd's instance in the deck
PREFIX = "x1"

# Cases in the deck's order: raw file, start and end of the supply's ramp in s
CASES = (
    ("ramp_100n", 0.0, 100e-9),
    ("ramp_1u", 0.0, 1e-6),
    ("ramp_10u", 0.0, 10e-6),
    ("ramp_1m", 0.0, 1e-3),
    ("pad_first", 10e-6, 10.1e-6),
)
OP_FILE = "op.raw"

# Settled current, 20 RC past the ramp
SETTLE_S = 20e-6

# The clamp counts as on above 1 mA, about three decades above its off current at the
# leakiest corner and three decades below its peak in a fast ramp.
ON_THRESHOLD_A = 1e-3

# Supply's source and return in the deck
SUPPLY = "v(src)"
SUPPLY_RETURN = "v(vss)"

# Rounding allowed on the supply's level and the time axis
LEVEL_TOL = 0.01
TIME_TOL = 1e-9


class PowerupError(waveform.WaveformError):
    """A run folder that cannot give a figure; str() is the one line to print."""


def time_above(times, values, threshold):
    """Total time that |values| stays above threshold, the crossings found by linear interpolation."""
    total = 0.0
    for k in range(1, len(times)):
        before, after = abs(values[k - 1]) - threshold, abs(values[k]) - threshold
        step = times[k] - times[k - 1]
        if before >= 0 and after >= 0:
            total += step
        elif before >= 0 or after >= 0:
            total += step * max(before, after) / abs(after - before)
    return total


def check_time(path, times, end):
    if len(times) < 2:
        raise PowerupError(f"{path}: {len(times)} time point, not a transient")
    if times[0] != 0.0:
        raise PowerupError(f"{path}: the transient starts at {times[0]!r} s, not 0")
    for before, after in zip(times, times[1:]):
        if after <= before:
            raise PowerupError(f"{path}: time not rising: {after!r} s after {before!r} s")
    if times[-1] < (end + SETTLE_S) * (1 - TIME_TOL):
        raise PowerupError(f"{path}: the transient ends at {times[-1]!r} s, before {end + SETTLE_S!r} s: cut short")


def check_supply(path, vectors, start, end):
    """The supply must ramp from 0 to its final level between the case's start and end."""
    for name in (SUPPLY, SUPPLY_RETURN):
        if name not in vectors:
            raise PowerupError(f"{path}: no vector {name}")
    times = vectors["time"]
    level = [high - low for high, low in zip(vectors[SUPPLY], vectors[SUPPLY_RETURN])]
    final = level[-1]
    if final <= 0:
        raise PowerupError(f"{path}: the supply ends at {final!r} V")
    at_start, at_end = waveform.interpolate(times, level, start), waveform.interpolate(times, level, end)
    if abs(at_start) > LEVEL_TOL * final or abs(at_end - final) > LEVEL_TOL * final:
        raise PowerupError(f"{path}: the supply reads {at_start:.4g} V at {start:g} s and {at_end:.4g} V at "
                           f"{end:g} s, not a ramp from 0 to {final:.4g} V between them")


def read(path):
    """The raw file's vectors. The file is deleted once read, because each one holds tens of megabytes."""
    vectors = waveform.read_raw(path)
    os.remove(path)
    return vectors


def off_current(folder, clamp):
    path = os.path.join(folder, OP_FILE)
    vectors = read(path)
    if "time" in vectors or len(vectors[next(iter(vectors))]) != 1:
        raise PowerupError(f"{path}: not an operating point of one point")
    current = waveform.role_current(vectors, PREFIX, clamp, path)[0]
    if current <= 0:
        raise PowerupError(f"{path}: the clamp's off current is {current!r} A, not positive")
    return current


def case_figures(folder, clamp, name, start, end):
    """(peak A, on-time s, current A at SETTLE_S past the ramp's end) of one case."""
    path = os.path.join(folder, name + ".raw")
    vectors = read(path)
    if "time" not in vectors:
        raise PowerupError(f"{path}: no time vector, not a transient")
    times = vectors["time"]
    check_time(path, times, end)
    check_supply(path, vectors, start, end)
    current = waveform.role_current(vectors, PREFIX, clamp, path)
    peak = max(current, key=abs)
    return peak, time_above(times, current, ON_THRESHOLD_A), waveform.interpolate(times, current, end + SETTLE_S)


def worst(values):
    """(index, value) of the largest value; on a tie the first case wins."""
    best = None
    for index, value in enumerate(values):
        if best is None or value > best[1]:
            best = (index, value)
    if best is None:
        raise PowerupError("no case to pick from")
    return best


def figures(folder, netlist):
    clamp = waveform.protection(netlist)["clamp"]
    off = off_current(folder, clamp)

    # Peak, on-time and settled current of each case
    out, peaks, ratios = [], [], []
    for name, start, end in CASES:
        peak, on_time, settled = case_figures(folder, clamp, name, start, end)
        out += [(f"{name}_peak_ma", peak * 1e3), (f"{name}_on_us", on_time * 1e6),
                (f"{name}_settled_na", settled * 1e9)]
        peaks.append(abs(peak))
        ratios.append(settled / off)

    # Worst over the cases
    peak_case, peak = worst(peaks)
    settle_case, ratio = worst(ratios)
    return out + [("clamp_peak_ma", peak * 1e3), ("peak_case", peak_case), ("clamp_off_na", off * 1e9),
                  ("settle_ratio", ratio), ("settle_case", settle_case)]


def main(argv=None):
    return waveform.post_main("powerup", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
