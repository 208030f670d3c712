"""Figures of the pump bench."""

# Use the standard library only, as the other post scripts do.
import bisect
import math
import os
import re
import sys

from gibbon_coil.measure import read_lines
from gibbon_coil.waveform import WaveformError, interpolate, post_main, read_raw, subcircuit_cards

# The deck's cell, its instance, its raw file and the two files it touches around its transient.
CELL = "gatepump"
INSTANCE = "x1"
RAW_FILE = "pump.raw"
START_FILE, END_FILE = "pump_start.txt", "pump_end.txt"

# The deck's vectors: the rails, the event's control, the supply source's current and the pump's clock.
TIME, VNEG, VPOS, EVENT, SUPPLY = "time", "v(vneg)", "v(vpos)", "v(ev)", "i(vsup)"
CLOCK = "v(x1.ck)"
EVENT_LEVEL = 0.5
# The figures before the event stop this long before it: the charge reaches the rails as the
# control crosses its level.
GUARD_S = 10e-9
# ngspice's first point of a transient from initial conditions lies a few tens of ps after 0.
START_TOL_S = 1e-9

# The ripple window: this long just before the event; the settled window starts with it.
WINDOW_S = 10e-6
# A rail is settled while it lies within this of its mean over the ripple window.
BAND_V = 0.010
# After the event, a rail must stay in its band this long before the run ends.
HOLD_S = 5e-6

KIT = "sky130_fd_pr__"
NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
# The 5 V devices' limits: gate oxide across any terminal, forward bias of a source or drain junction.
OXIDE_LIMIT_V, FORWARD_LIMIT_V = 5.0, 0.3


def subcircuit_ports(path, cell):
    """The port names of the first subcircuit `cell` in a netlist, as written."""
    lines = read_lines(path)
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            return ports
    raise WaveformError(f"{path}: no subcircuit {cell}")


def node_vector(node, ports, instance=INSTANCE):
    """The raw file's vector of a node of the cell: a port's top-level net, else the instance's node."""
    if node.upper() in (port.upper() for port in ports):
        return f"v({node.lower()})"
    return f"v({instance}.{node.lower()})"


def device_list(path, cell=CELL):
    """[(name, model, (drain, gate, source, body) vectors)] of the cell's MOSFETs.

    Other kit devices are skipped; a card of any other model, or a kit MOSFET other than the
    5 V pair, is one the script cannot judge and fails.
    """
    cards = subcircuit_cards(path, cell)
    ports = subcircuit_ports(path, cell)
    devices = []
    for number, card in cards:
        text = re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'", "''", card))
        words = [w for w in text.split() if "=" not in w]
        name, nodes, model = words[0].lower(), words[1:-1], words[-1].lower()
        if not model.startswith(KIT):
            raise WaveformError(f"{path}: line {number}: {name}'s model {words[-1]} is not a {KIT} device: "
                                f"the post cannot judge it")
        if model not in (NFET, PFET):
            if "fet" in model:
                raise WaveformError(f"{path}: line {number}: {name} is a {model}, not a {NFET} or {PFET}: "
                                    f"its limits are not the post's")
            continue
        if name[0] not in "xm" or len(nodes) != 4:
            raise WaveformError(f"{path}: line {number}: {name} has {len(nodes)} nodes, expected drain, "
                                f"gate, source and body")
        devices.append((name, model, tuple(node_vector(node, ports) for node in nodes)))
    if not devices:
        raise WaveformError(f"{path}: no MOSFET in subcircuit {cell}")
    return devices


def stress(vectors, devices, where):
    """(oxide V, forward V), the largest over the devices and the time points.

    The oxide is |Vg - Vd|, |Vg - Vs| or |Vg - Vb|; the forward bias is that of a source or drain
    junction, V(b) - V(d or s) for an nfet and V(d or s) - V(b) for a pfet, negative where none conducts.
    """
    oxide = forward = -math.inf
    for name, model, nodes in devices:
        for node in nodes:
            if node not in vectors:
                raise WaveformError(f"{where}: device {name}: no vector {node}")
        drain, gate, source, body = (vectors[node] for node in nodes)
        oxide = max(oxide, max(max(abs(g - d), abs(g - s), abs(g - b))
                               for d, g, s, b in zip(drain, gate, source, body)))
        if model == NFET:
            junctions = (max(b - d, b - s) for d, s, b in zip(drain, source, body))
        else:
            junctions = (max(d - b, s - b) for d, s, b in zip(drain, source, body))
        forward = max(forward, max(junctions))
    return oxide, forward


def check_time(where, vectors):
    """The time vector: from 0, rising at every point; the rails, the event and the supply beside it."""
    for name in (TIME, VNEG, VPOS, EVENT, SUPPLY):
        if name not in vectors:
            raise WaveformError(f"{where}: no vector {name}")
    times = vectors[TIME]
    if len(times) < 2:
        raise WaveformError(f"{where}: {len(times)} time point, not a transient")
    if not 0.0 <= times[0] <= START_TOL_S:
        raise WaveformError(f"{where}: the transient starts at {times[0]!r} s, not at 0")
    for before, after in zip(times, times[1:]):
        if after <= before:
            raise WaveformError(f"{where}: time not rising: {after!r} s after {before!r} s")
    return times


def window(times, values, start, end):
    """(times, values) from start to end, the two ends interpolated."""
    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, end)
    return ([start, *times[first:last], end],
            [interpolate(times, values, start), *values[first:last], interpolate(times, values, end)])


def mean(times, values):
    """The time-weighted mean of a waveform, trapezoidal."""
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))
    return area / (times[-1] - times[0])


def event_time(times, control, where):
    """The time at which the event's control first crosses EVENT_LEVEL, linear between points."""
    for k, value in enumerate(control):
        if value >= EVENT_LEVEL:
            if k == 0:
                raise WaveformError(f"{where}: {EVENT} starts at {value!r}, not below {EVENT_LEVEL}")
            before = control[k - 1]
            return times[k] - (times[k] - times[k - 1]) * (value - EVENT_LEVEL) / (value - before)
    raise WaveformError(f"{where}: no event: {EVENT} never crosses {EVENT_LEVEL}")


def back_in_band(times, values, low, high):
    """The time at which the waveform last comes back inside [low, high], linear between points.

    It is the waveform's end if it ends outside, and None if it never leaves.
    """
    for k in range(len(values) - 1, -1, -1):
        if not low <= values[k] <= high:
            if k == len(values) - 1:
                return times[k]
            edge = high if values[k] > high else low
            return times[k] + (times[k + 1] - times[k]) * (values[k] - edge) / (values[k] - values[k + 1])
    return None


def ripple_window(vectors, where):
    """(times, event time, ripple window's start): the event must leave a whole window before it."""
    times = check_time(where, vectors)
    event = event_time(times, vectors[EVENT], where)
    if event < WINDOW_S + GUARD_S:
        raise WaveformError(f"{where}: the event at {event * 1e6:.6g} us comes before the ripple window's "
                            f"{WINDOW_S * 1e6:g} us")
    return times, event, event - GUARD_S - WINDOW_S


def level_figures(times, vneg, vpos, start, event):
    """[(name, value)] of the rails' levels over the run and the settled window, and their ripple."""
    neg_settled, pos_settled = window(times, vneg, start, times[-1])[1], window(times, vpos, start, times[-1])[1]
    quiet = start + WINDOW_S
    neg_ripple, pos_ripple = window(times, vneg, start, quiet)[1], window(times, vpos, start, quiet)[1]
    return [("vneg", max(neg_settled)), ("vneg_low", min(vneg)), ("vpos", min(pos_settled)),
            ("vpos_high", max(vpos)), ("rail_span", max(vpos) - min(vneg)),
            ("rail_ripple", max(max(neg_ripple) - min(neg_ripple), max(pos_ripple) - min(pos_ripple)) * 1e3)]


def settling_figures(times, vneg, vpos, start, event, where):
    """[(name, value)] of the start-up, and of each rail's dip and recovery at the event.

    Each rail's band is BAND_V either side of its mean over the ripple window.
    """
    rails, end = {"vneg": vneg, "vpos": vpos}, times[-1]
    quiet = start + WINDOW_S
    means = {rail: mean(*window(times, values, start, quiet)) for rail, values in rails.items()}

    # Start-up: the last time before the event at which either rail lies outside its band
    settled = {}
    for rail, values in rails.items():
        back = back_in_band(*window(times, values, 0.0, quiet), means[rail] - BAND_V, means[rail] + BAND_V)
        if back is not None:
            settled[rail] = back
    if not settled:
        raise WaveformError(f"{where}: both rails lie within {BAND_V * 1e3:g} mV of their means from t = 0: "
                            f"no start-up seen")
    rail, startup = max(settled.items(), key=lambda item: item[1])
    if startup > start:
        raise WaveformError(f"{where}: the rails did not settle: {rail} lies outside {BAND_V * 1e3:g} mV of "
                            f"its mean until {startup * 1e6:.6g} us, after the ripple window's start at "
                            f"{start * 1e6:.6g} us")

    # The event: each rail must be back in its band for a whole window before the run ends
    recovery = {}
    for rail, values in rails.items():
        back = back_in_band(*window(times, values, event, end), means[rail] - BAND_V, means[rail] + BAND_V)
        back = event if back is None else back
        if end - back < HOLD_S:
            raise WaveformError(f"{where}: {rail} did not recover: back within {BAND_V * 1e3:g} mV of its mean "
                                f"at {back * 1e6:.6g} us, {(end - back) * 1e6:.6g} us before the run's end "
                                f"(at least {HOLD_S * 1e6:g} us)")
        recovery[rail] = back - event
    neg_after, pos_after = window(times, vneg, event, end)[1], window(times, vpos, event, end)[1]
    return [("startup_us", startup * 1e6),
            ("vneg_dip_mv", (max(neg_after) - means["vneg"]) * 1e3),
            ("vpos_dip_mv", (means["vpos"] - min(pos_after)) * 1e3),
            ("vneg_recovery_us", recovery["vneg"] * 1e6), ("vpos_recovery_us", recovery["vpos"] * 1e6)]


def stamp(path):
    """The modification time of a file that the deck touches, in ns since the epoch."""
    try:
        return os.stat(path).st_mtime_ns
    except FileNotFoundError:
        raise WaveformError(f"{path}: missing file: the deck touches it around its transient") from None


def run_time(folder):
    """The simulation's run time in s, between the deck's stamps before and after its transient."""
    start, end = (stamp(os.path.join(folder, name)) for name in (START_FILE, END_FILE))
    if end <= start:
        raise WaveformError(f"{os.path.join(folder, END_FILE)}: touched {(start - end) / 1e9:g} s before the "
                            f"start, not after the start")
    return (end - start) / 1e9


def clock_mhz(times, clock, start, end, where):
    """The clock's frequency in MHz from its rising crossings of half its swing between start and end."""
    low, high = min(clock), max(clock)
    middle = (low + high) / 2
    rises = [times[k] for k in range(1, len(times))
             if start <= times[k] <= end and clock[k - 1] < middle <= clock[k]]
    if len(rises) < 3:
        raise WaveformError(f"{where}: {len(rises)} rising edges of {CLOCK} in the ripple window: "
                            f"no clock to measure")
    return (len(rises) - 1) / (rises[-1] - rises[0]) / 1e6


def figures(folder, netlist):
    """[(name, value)] of a run folder, in the order they are printed."""
    devices = device_list(netlist)
    raw = os.path.join(folder, RAW_FILE)
    vectors = read_raw(raw)
    # Drop the waveforms once read: they hold every node, tens of MB a corner.
    os.remove(raw)

    times, event, start = ripple_window(vectors, raw)
    vneg, vpos = vectors[VNEG], vectors[VPOS]
    oxide, forward = stress(vectors, devices, raw)
    supply = -mean(*window(times, vectors[SUPPLY], start, start + WINDOW_S))
    if CLOCK not in vectors:
        raise WaveformError(f"{raw}: no vector {CLOCK}")
    clock = clock_mhz(times, vectors[CLOCK], start, start + WINDOW_S, raw)
    return (level_figures(times, vneg, vpos, start, event)
            + [("pump_oxide", oxide), ("pump_forward", forward),
               ("pump_stress", max(oxide / OXIDE_LIMIT_V, forward / FORWARD_LIMIT_V))]
            + settling_figures(times, vneg, vpos, start, event, raw)
            + [("clock_mhz", clock), ("supply_ua", supply * 1e6), ("pump_run_s", run_time(folder))])


def main(argv=None):
    return post_main("pump", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
