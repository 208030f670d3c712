"""Figures of the hbm bench"""

# Use the standard library only, as the other post scripts do.
import os
import sys

from gibbon_coil.waveform import WaveformError, post_main, protection, read_raw, role_current

# The deck's four runs, each written to hbm_PATH.raw, and its instance of padesd.
PATHS = ("pos_vss", "neg_vss", "pos_vdd", "neg_vdd")
INSTANCE = "x1"
# The deck's transient ends here; a raw file that stops short is a run that failed.
TRAN_STOP_S = 500e-9
TIME_TOL_S = 1e-12
ROLES = (("iclamp", "clamp"), ("iup", "up"), ("idn", "down"))


def peak(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def path_figures(raw, devices, path):
    """[(name, amps)]: the peak current of the clamp and of each diode in one run."""
    vectors = read_raw(raw)
    time = vectors.get("time")
    if time is None:
        raise WaveformError(f"{raw}: no time vector: not a transient")
    if abs(time[-1] - TRAN_STOP_S) > TIME_TOL_S:
        raise WaveformError(f"{raw}: the run ends at {time[-1]:.6g} s, not {TRAN_STOP_S:g} s")
    return [(f"{path}_{name}_peak_a", peak(role_current(vectors, INSTANCE, devices[role], raw)))
            for name, role in ROLES]


def figures(folder, netlist):
    devices = protection(netlist)
    raws = [os.path.join(folder, f"hbm_{path}.raw") for path in PATHS]
    out = []
    for raw, path in zip(raws, PATHS):
        out += path_figures(raw, devices, path)

    # Drop the waveforms once read: each holds every device current, tens of MB a corner.
    for raw in raws:
        os.remove(raw)
    return out


def main(argv=None):
    return post_main("hbm", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
