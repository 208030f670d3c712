"""Datasheet from a signoff run."""

import argparse
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"

# The powerup bench's VDD ramps, shortest first, and the clamp current that this datasheet
# calls safe at power-up: a stated value, about 1/50 of what the fast ramps draw.
RAMPS = (("ramp_100n", "100 ns"), ("ramp_1u", "1 us"), ("ramp_10u", "10 us"), ("ramp_1m", "1 ms"))
SAFE_PEAK_MA = 10.0
PAD_FIRST = ("pad_first", "pad driven first from 50 ohm, then VDD in 100 ns")


class DatasheetError(Exception):
    pass


def spec_rows(limits_text):
    """[(name, about, figure, stretch)] of the specification's rows, in its order."""
    try:
        rows = tomllib.loads(limits_text).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"the limits file is not TOML: {error}") from None
    return [(row["name"], row.get("about") or row["name"], row["figure"], bool(row.get("stretch"))) for row in rows]


def parse_table(text):
    """signoff's spec/table.md as [{column: cell}]; a table without its header or with a short line is garbled."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].strip() != HEADER:
        raise DatasheetError("spec/table.md does not start with signoff's header")
    names = [cell.strip() for cell in HEADER.strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").replace(r"\|", "\x00").split("|")]
        if len(cells) != len(names):
            raise DatasheetError(f"spec/table.md has a line of {len(cells)} cells: {line[:60]}")
        rows.append({name: cell.replace("\x00", "|") for name, cell in zip(names, cells)})
    return rows


def name_rows(table, spec):
    """Give each table line its row name; a line that matches no row of the specification is an error."""
    by_about = {about: (name, figure, stretch) for name, about, figure, stretch in spec}
    named = []
    for line in table:
        if line["Row"] not in by_about:
            raise DatasheetError(f"spec/table.md has a row that the specification does not: {line['Row'][:60]}")
        name, figure, stretch = by_about[line["Row"]]
        named.append({"name": name, "bench": figure.split(".")[0], "stretch": stretch, **line})
    return named


def benches(config_text):
    """{name: has a post script} of the configuration's benches."""
    try:
        listed = tomllib.loads(config_text).get("bench", [])
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"the configuration is not TOML: {error}") from None
    return {bench["name"]: bool(bench.get("post")) for bench in listed}


def worst_detail(folder, row, posted):
    """The other figures that the bench printed at the row's worst point, as 'name = value' text.

    A bench with a post script prints its figures in post.log; a deck without one, in run.log.
    """
    name = "post.log" if row["bench"] in posted else "run.log"
    log = folder / "spec" / row["bench"] / re.sub(r"[^\w.+-]", "_", row["Where"]) / name
    if not log.is_file():
        raise DatasheetError(f"{log} is missing: the worst point of {row['name']} has no {name}")
    pairs = re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())
    if not pairs:
        raise DatasheetError(f"{log} holds no figure")
    return ", ".join(f"{name} = {float(value):.4g}" for name, value in pairs)


def powerup_peaks(folder):
    """{ramp: (worst peak mA, its corner, on-time us there)} over the corners of the powerup bench."""
    corners = sorted(path for path in (folder / "spec" / "powerup").glob("*") if path.is_dir())
    if not corners:
        raise DatasheetError(f"{folder}/spec/powerup holds no corner: the run made no powerup bench")
    worst = {}
    for corner in corners:
        log = corner / "post.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing")
        values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}
        for ramp, _ in (*RAMPS, PAD_FIRST):
            if f"{ramp}_peak_ma" not in values or f"{ramp}_on_us" not in values:
                raise DatasheetError(f"{log} has no {ramp}_peak_ma or {ramp}_on_us")
            peak = values[f"{ramp}_peak_ma"]
            if ramp not in worst or peak > worst[ramp][0]:
                worst[ramp] = (peak, corner.name, values[f"{ramp}_on_us"])
    return worst


def powerup_section(worst):
    """The clamp's peak at each VDD ramp, and the shortest ramp that keeps it under SAFE_PEAK_MA."""
    out = ["", "## Power-up", "",
           "The rail clamp conducts while VDD rises faster than its RC trigger follows. The table gives "
           "the clamp's peak current for each VDD ramp of the powerup bench, the largest over the corners, "
           "with its on-time (the time above 1 mA) at that corner.", "",
           "| VDD ramp, 0 to 3.3 V | peak, mA | corner | on-time, us |", "|---|---|---|---|"]
    out += [f"| {label} | {worst[ramp][0]:.4g} | {worst[ramp][1]} | {worst[ramp][2]:.3g} |"
            for ramp, label in (*RAMPS, PAD_FIRST)]
    safe = [index for index in range(len(RAMPS)) if all(worst[ramp][0] < SAFE_PEAK_MA for ramp, _ in RAMPS[index:])]
    out.append("")
    if not safe:
        out.append(f"Even the slowest VDD ramp of the bench draws {SAFE_PEAK_MA:g} mA or more at some corner.")
        return out
    ramp, label = RAMPS[safe[0]]
    text = (f"The shortest VDD rise time that keeps the clamp's peak current under {SAFE_PEAK_MA:g} mA at every "
            f"corner is {label} (at most {worst[ramp][0]:.3g} mA, at {worst[ramp][1]}).")
    if safe[0]:
        text += f" The bench runs no ramp between {RAMPS[safe[0] - 1][1]} and {label}."
    out.append(text)
    return out


def render(cells, rows, figures, run, details, layouts, powerup=None):
    measured = [row for row in rows if row["Worst"]]
    unmeasured = [row for row in rows if not row["Worst"]]
    out = [f"# {', '.join(cells)}: datasheet", "",
           "Generated by `python3 -m gibbon_coil.datasheet` (gibbon_coil/datasheet.py) from signoff's "
           "spec/table.md and report.json; regenerate it (make datasheet) rather than edit it.", "",
           f"Run: `signoff run signoff/coilpad.toml` on commit {run['commit']}, {run['date']}; verdict {run['verdict']}.",
           "Every figure below is from that run, on the extracted netlist unless the table says otherwise.", "",
           "## Cells", "", "| figure | value |", "|---|---|"]
    for name in sorted(figures):
        if any(name.startswith(cell + ".") for cell in cells):
            out.append(f"| {name} | {figures[name]:.5g} |")
    for cell, layout in zip(cells, layouts):
        out += ["", f"## Layout of {cell}", "", layout["text"].strip(), "",
                f"This section is copied from `{layout['path']}`, which describes what `layout/{cell}.py` draws."]
    out += ["", "## Rows measured", "", "| row | limit | worst | unit | where | least | greatest | status |", "|---" * 8 + "|"]
    for row in measured:
        out.append("| " + " | ".join([row["name"], row["Limit"], row["Worst"], row["Unit"], row["Where"],
                                      row["Least"], row["Greatest"], row["Status"]]) + " |")
    out += ["", "What the bench printed at each worst point (a channel or input 0 is A, 1 is B; a level is "
            "that input's DC level in volts):", ""]
    out += [f"- {row['name']} at {row['Where']}: {details[row['name']]}" for row in measured]
    if powerup is not None:
        out += powerup_section(powerup)
    out += ["", "## Rows not measured in this run", ""]
    for row in unmeasured:
        why = ("a stretch row: it gates nothing and is not on signoff/pending; its bench is not built yet"
               if row["stretch"] else "its bench or cell is not built yet; a row of signoff/pending")
        out.append(f"- {row['name']} ({row['Limit']} {row['Unit']}): {row['Status']}; {why}")
    return "\n".join(out) + "\n"


def run_info(folder):
    report = folder / "report.json"
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{report} is missing: run signoff first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report} is not JSON: {error}") from None
    if "verdict" not in data or "figures" not in data:
        raise DatasheetError(f"{report} has no verdict or figures")
    # make signoff writes the commit beside the run folder just before signoff starts.
    stamp = folder.parent / f"{folder.name}.commit"
    try:
        commit = stamp.read_text().strip()
    except FileNotFoundError:
        raise DatasheetError(f"{stamp} is missing: run make signoff, which writes the run's commit") from None
    if not commit:
        raise DatasheetError(f"{stamp} is empty")
    when = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    return {"commit": commit, "date": when.strftime("%Y-%m-%d %H:%M UTC"),
            "verdict": data["verdict"], "figures": data["figures"]}


def layout_notes(path):
    """The cell's floorplan notes, written beside its layout script; missing or empty notes are an error."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing: the datasheet's layout section comes from it") from None
    if not text.strip():
        raise DatasheetError(f"{path} is empty")
    return {"path": str(path), "text": text}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gibbon_coil.datasheet")
    parser.add_argument("--run", default="build/signoff/coilpad", help="signoff's run folder")
    parser.add_argument("--limits", default="signoff/coilpad.limits.toml")
    parser.add_argument("--config", default="signoff/coilpad.toml", help="the configuration, for its own rows")
    parser.add_argument("--cell", action="append", help="a cell of the datasheet; give it once for each (default tgmux2)")
    parser.add_argument("--layout", action="append", help="the floorplan notes of each --cell, in order "
                        "(default layout/CELL.md)")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.run)
        table_path = folder / "spec" / "table.md"
        if not table_path.is_file():
            raise DatasheetError(f"{table_path} is missing: run signoff first")
        spec = []
        for source in (Path(args.limits), Path(args.config)):
            if not source.is_file():
                raise DatasheetError(f"{source} is missing")
            spec += spec_rows(source.read_text())
        listed = benches(Path(args.config).read_text())
        posted = {name for name, post in listed.items() if post}
        cells = args.cell or ["tgmux2"]
        notes = args.layout or [f"layout/{cell}.md" for cell in cells]
        if len(notes) != len(cells):
            raise DatasheetError(f"{len(cells)} cells and {len(notes)} floorplan notes: give one --layout for each --cell")
        run = run_info(folder)
        rows = name_rows(parse_table(table_path.read_text()), spec)
        details = {row["name"]: worst_detail(folder, row, posted) for row in rows if row["Worst"]}
        layouts = [layout_notes(Path(path)) for path in notes]
        powerup = powerup_peaks(folder) if "powerup" in listed else None
        Path(args.out).write_text(render(cells, rows, run["figures"], run, details, layouts, powerup))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
