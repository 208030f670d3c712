"""Document and plot of the sizing."""

import os
from pathlib import Path

from gibbon_coil import geometry, stack
from gibbon_coil import size as S
from gibbon_coil import topology as T
from gibbon_coil.markdown import reflow, table

UM, NH = S.UM, S.NH
PLOTTED_TURNS = 4
COUNT_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")

# A case on the built cells between the sizing's own levels, found outside the sizing's runs: the mux's Ron
# peaks near 2.1 V, which none of the levels samples (the open row coilpad:spec:bandwidth_gain).
BETWEEN_LEVELS = ("Between them, near 2.1 V at ss_hot, where the mux's Ron peaks, the bandwidth gain falls below "
                  "{gain:g}x, so the row is not met on these cells. At 0.9 times Ls, too, the shape holds only at "
                  "the five levels: near 2.1 V its gain falls further below {gain:g}x. This case comes from "
                  "outside this run and stays open as `coilpad:spec:bandwidth_gain`.")


def ghz(value):
    return f"{value / 1e9:.2f}"


def level_text(level):
    return f"{level:g} V"


def count_text(count):
    return COUNT_WORDS[count] if count < len(COUNT_WORDS) else f"{count}"


def held_text(result, limits):
    """What the chosen shape holds, and where between the levels it does not."""
    if not result.held:
        return f"No shape holds every constraint; the chosen one misses {', '.join(result.figures.failed(limits))}."
    text = f"It holds every row. It holds them at the {count_text(len(result.levels))} levels."
    if tuple(result.levels) == T.LEVELS_V and "ss_hot" in [corner.name for corner in result.corners]:
        text += " " + BETWEEN_LEVELS.format(gain=limits.gain)
    return text


def plotted(result):
    """{(turns, space): [Spiral]} of the plot: the chosen shape's turns, then the other turn counts whose best
    shape that holds has the largest worst gain. Each line takes the spacing with the most screened shapes
    of its turns, the one nearest its best shape's where two have as many, and is ordered by Ls."""
    chosen = result.chosen
    best = {}
    for spiral, found in result.screened.items():
        if spiral.n != chosen.n and found.holds(result.limits):
            if spiral.n not in best or found.gain > result.screened[best[spiral.n]].gain:
                best[spiral.n] = spiral
    others = sorted(best.values(), key=lambda spiral: -result.screened[spiral].gain)
    lines = {}
    for leader in [chosen, *others[:PLOTTED_TURNS - 1]]:
        shapes = [spiral for spiral in result.screened if spiral.n == leader.n]
        spaces = sorted({spiral.s for spiral in shapes},
                        key=lambda space: (-sum(spiral.s == space for spiral in shapes), abs(space - leader.s)))
        lines[(leader.n, spaces[0])] = sorted((spiral for spiral in shapes if spiral.s == spaces[0]),
                                               key=lambda spiral: result.screened[spiral].l_series)
    return lines


def write_plot(result, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 6.5))
    for (turns, space), shapes in plotted(result).items():
        found = [result.screened[spiral] for spiral in shapes]
        inductance = [figures.l_series / NH for figures in found]
        label = f"{turns:g} turns, s {space / UM:.1f} um"
        upper.plot(inductance, [figures.gain for figures in found], label=label)
        lower.plot(inductance, [figures.worst_s11() for figures in found], label=label)
    chosen = result.figures
    upper.plot([chosen.l_series / NH], [chosen.gain], "ko", label="chosen (decks)")
    lower.plot([chosen.l_series / NH], [chosen.worst_s11()], "ko")
    upper.axhline(result.limits.gain, color="grey", linestyle="--")
    lower.axhline(result.limits.s11_db, color="grey", linestyle="--")
    upper.set_ylabel("worst bandwidth gain")
    lower.set_ylabel("worst S11 over 0.9, 1.0, 1.1 Ls, dB")
    lower.set_xlabel("Ls + Llead at tt, nH")
    upper.legend(fontsize="small")
    upper.grid(True, alpha=0.3)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    pyplot.close(figure)


def worst_scale(found):
    return max(found.rows, key=lambda scale: found.rows[scale].s11)


def rows_cells(rows):
    corner, level, state = rows.s11_at
    return [f"{ghz(rows.bw)} ({rows.bw_at[0]}, {level_text(rows.bw_at[1])})",
            f"{rows.gain:.3f} ({rows.gain_corner})",
            f"{rows.s11:.2f} ({corner}, {level_text(level)}, {state})",
            f"{rows.peaking:.2f} ({rows.peaking_at[0]}, {level_text(rows.peaking_at[1])})"]


def grid_rows(result):
    grid = result.grid
    quarters = grid.quarters
    return [
        ["track width", f"{grid.width / UM:g} um, fixed by the topology study together with RT"],
        ["turns", f"{quarters[0] / 4:g} to {quarters[-1] / 4:g} in quarter turns"],
        ["spacing", f"from the met5 minimum, {geometry.MET5_MIN_SPACE / UM:g} um, in steps of 0.1 um"],
        ["outer diameter", f"up to {grid.d_out_max / UM:g} um in steps of 0.1 um"],
        ["inductance window", f"Ls + Llead from {grid.l_window[0] / NH:g} to {grid.l_window[1] / NH:g} nH"],
        ["coarse pass", f"spacings {', '.join(f'{s / 10:g}' for s in grid.coarse_spaces)} um, outer diameter "
                        f"in steps of {grid.d_out_step / 10:g} um"],
        ["fine pass", f"around the best {grid.fine_shapes} of the coarse pass: the same turns, the spacing "
                      f"within {grid.fine_space / 10:g} um and the outer diameter within "
                      f"{grid.fine_d_out / 10:g} um, in steps of 0.1 um"],
        ["short list", f"the best {grid.short_list} by the pick's rule, within {T.NEAR_BEST:g}x of the best "
                       "nominal gain, run in ngspice with the spiral in the deck"],
    ]


def doc_text(result, commit, plot_name):
    spiral, found, count = result.chosen, result.figures, result.count
    typical = result.pis.get("tt", next(iter(result.pis.values())))
    nominal = found.rows[1.0]
    limits = result.limits
    stated = stack.STATED["rho_si"]
    workers = os.cpu_count()
    lines = [
        "# Sizing", "",
        f"Generated by `gibbon-coil size --doc` (`make size-doc`) from commit {commit}; do not edit. Every "
        f"figure here comes from that run, which took {result.seconds:.0f} s on {workers} cores.", "",
        "The sizing picks the termination spiral's shape on the extracted `padesd` and `tgmux2`. The topology "
        "study chose the arrangement (PAD, spiral, RT, MT, VT, with the mux on PAD) and fixed the track width "
        "together with RT. The sizing varies the turns, the spacing and the outer diameter at that width, and "
        "ranks each shape by the specification's rows at every corner "
        f"({', '.join(corner.name for corner in result.corners)}), at the pad levels "
        f"{', '.join(f'{level:g}' for level in result.levels)} V, and in both mux states.", "",
        "## Running it", "",
        "`make size` writes `build/size/spiral.toml` and `build/size/spiral_pi.spice`, the chosen spiral's pi "
        "model at tt. `design/spiral.toml` is the committed copy, and signoff's `[[rebuilt]]` holds the two "
        "equal, so CI sizes the spiral again from the extractions it has just made. Two runs on the same "
        "extractions write the same file. `make size-doc` also rewrites this document and its plot.", "",
        "## How it works", "",
        "Each corner runs three ngspice decks, one thread each, the corners shared among the cores. All of "
        "them hold the same block:", "",
        table(["part", "in the decks"], [
            ["source", "1 V AC through 50 ohm into PAD, at the pad level"],
            ["pad cell", "the extracted `padesd`, TEN at VDD (termination on), VT at the level"],
            ["mux", "the extracted `tgmux2`, A on PAD, B held at the level through 50 ohm"],
            ["load", "0.5 pF on OUT"],
            ["spiral", "between PAD and TT: the pi model of `gibbon-coil pi` (Ls from the closed form "
                       f"{result.model} without factors, Llead, the DC resistance at the corner, the skin-effect "
                       "excess, Cs, and Cox, Csi and Rsi at each end)"],
        ]), "",
        "- The network deck leaves the spiral's place open and drives 1 A AC into PAD and into TT in turn, in "
        "both mux states. It gives the cells' impedance between the two nodes and their transfer to OUT.",
        "- The joined deck ties TT to PAD: the reference that the bandwidth gain divides by.",
        "- The direct deck holds the spiral's pi model in place, in two copies (the pad's channel selected "
        "and deselected), and runs each short-listed shape at every level.", "",
        "The screen joins each shape's pi model to the network deck's impedances in Python. A linear AC "
        "network and a two-port between two of its nodes combine exactly, so the screen ranks thousands of "
        "shapes from nine network decks. The short list then runs in the direct deck, and the pick is made "
        "on the direct figures. The command stops if the screen and the direct deck part by more than "
        f"{S.AGREE_BW * 100:g} % in bandwidth, {S.AGREE_GAIN:g} in gain or {S.AGREE_S11_DB:g} dB in S11; in "
        f"this run they parted by at most {result.agreement['bw'] * 100:.3f} %, "
        f"{result.agreement['gain']:.4f} and {result.agreement['s11']:.2g} dB.", "",
        "The grid and its pruning:", "",
        table(["what", "rule"], grid_rows(result)), "",
        "A shape is drawable only where a quarter turn more or less moves its centre line by more than "
        f"{S.TURN_MARGIN * 100:g} %, so that lvs, which compares the spiral resistor's length within 1 %, "
        "sees a wrong turn count. A shape whose Ls lies more than 5 % from the Greenhouse sum of track and "
        "underpass is dropped.", "",
        table(["count", "shapes"], [
            ["on the grid of the two passes", count.on_grid],
            ["refused for the turn margin", count.turns],
            ["dropped for the Greenhouse sum", count.dropped],
            ["screened, inside the window", count.screened],
            ["simulated in the direct deck", count.simulated],
        ]), "",
        "At each corner the bandwidth is the lowest over the levels, and the gain divides the lowest "
        "bandwidth with the spiral by the lowest with TT on PAD. S11 is the worst over the levels and both mux "
        "states up to 1 GHz. A row's value is the worst over the corners. A shape holds when bandwidth, gain "
        "and S11 hold at 0.9, 1.0 and 1.1 times its Ls + Llead, and its self-resonance is at least "
        f"{S.SRF_FACTOR:g} times its worst bandwidth. Among those that hold, the sizing keeps the largest "
        f"worst gain; gains within {T.GAIN_TIE:g}x go to the lesser peaking, then to the lesser area. Where "
        "none holds, it keeps the least S11 shortfall, then the largest gain, each at the worst of the three "
        "scales, writes the unmet rows in `spiral.toml` and exits zero.", "",
        "## The chosen spiral", "",
        table(["d_out, um", "turns", "w, um", "s, um", "centre line, um", "area, um^2"], [[
            f"{spiral.d_out / UM:.1f}", f"{spiral.n:g}", f"{spiral.w / UM:g}", f"{spiral.s / UM:.1f}",
            f"{geometry.centre_length(spiral) / UM:.1f}", f"{S.area(spiral) / UM ** 2:.0f}"]]), "",
        table(["Ls, nH", "Llead, nH", "Greenhouse sum, nH", "Rs at tt, ohm", "self-resonance, GHz"], [[
            f"{typical.ls / NH:.3f}", f"{typical.llead / NH:.3f}", f"{typical.greenhouse / NH:.3f}",
            f"{typical.r_dc:.2f}",
            f"{ghz(found.srf)} ({found.srf_corner}), {found.srf / nominal.bw:.2f}x the worst bandwidth"]]), "",
        held_text(result, limits), "",
        f"Each Ls scale's rows, worst over the {count_text(len(result.levels))} levels:", "",
        table(["Ls scale", "worst bandwidth, GHz", "worst gain", "worst S11, dB", "largest peaking, dB"],
              [[f"{scale:g}", *rows_cells(found.rows[scale])] for scale in S.SCALES]), "",
        f"The rows' limits: bandwidth at least {limits.bw_ghz:g} GHz, bandwidth gain at least "
        f"{limits.gain:g}x, S11 at most {limits.s11_db:g} dB.", "",
        "The pad's resistance at 1 MHz (the spiral, RT and MT), least and most over the levels:", "",
        table(["corner", "ohm"], [
            [corner.name, "{:.1f} to {:.1f}".format(
                min(point.r_term for point in found.points[1.0][corner.name].values()),
                max(point.r_term for point in found.points[1.0][corner.name].values()))]
            for corner in result.corners]), "",
        "## Gain and S11 against L", "",
        f"![worst gain and S11 against Ls + Llead]({plot_name})", "",
        "Each line is one turn count at one spacing, from the screen: the chosen shape's turns, and the turn "
        "counts whose best shape that holds every row has the largest worst gain, each at its most screened "
        "spacing. The dot is the chosen shape from the direct deck. Gain rises with L and S11 worsens. The chosen shape's worst S11 over the three "
        f"scales is {found.worst_s11():.2f} dB, at {worst_scale(found):g} times Ls.", "",
        "## Sensitivity to the substrate", "",
        f"The pi model takes the substrate's resistivity as {stated.value:g} ohm m, a stated value within "
        f"{stated.low:g} to {stated.high:g} ohm m. The chosen shape's worst gain at both ends of that range, "
        "from the screen:", "",
        table(["rho_si, ohm m", "worst gain", "worst S11, dB"], [
            [f"{rho:g}", f"{figures.gain:.3f} ({figures.rows[1.0].gain_corner})", f"{figures.rows[1.0].s11:.2f}"]
            for rho, figures in result.sensitivity.items()]), "",
        "## What the decks leave out", "",
        "- The top cell's route from the spiral's leads to PAD and TT, beyond the leads that `geometry` "
        "places. The `rf` bench on the extracted top judges it.",
        "- The spiral's inductance and substrate network come from the project's closed-form model, not from "
        "a field solver.",
        "- The gate pump's rails: MT's and the mux's gates sit on VDD and VSS.",
    ]
    return reflow("\n".join(lines), 105) + "\n"


def write_doc(result, path, commit):
    """Write the document and its plot beside it; the paths written."""
    path = Path(path)
    plot = path.with_suffix(".png")
    write_plot(result, plot)
    path.write_text(doc_text(result, commit, plot.name))
    return [path, plot]
