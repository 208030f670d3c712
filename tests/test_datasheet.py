"""Datasheet generator."""

import json
import shutil
from pathlib import Path

import pytest

from gibbon_coil import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def _args(folder, out, layout=CASES / "layout.md"):
    return ["--run", str(folder), "--limits", str(CASES / "limits.toml"), "--config", str(CASES / "config.toml"),
            "--layout", str(layout), "--out", str(out)]


def _run_folder(tmp_path, table=None, report=None, post="ron_ohm = 68.8\nron_level_v = 2.115\nron_channel = 1\n",
                commit="0123456789ab\n"):
    folder = tmp_path / "run"
    if commit is not None:
        (tmp_path / "run.commit").write_text(commit)
    (folder / "spec" / "ron" / "ss_hot").mkdir(parents=True)
    if post is not None:
        (folder / "spec" / "ron" / "ss_hot" / "post.log").write_text(post)
    if table is not None:
        (folder / "spec" / "table.md").write_text(table)
    if report is not None:
        (folder / "report.json").write_text(report)
    return folder


def test_rows_are_named_and_split_into_measured_and_not(tmp_path):
    folder = _run_folder(tmp_path, (CASES / "table.md").read_text(),
                         json.dumps({"verdict": "OPEN", "figures": {"tgmux2.area_um2": 1234.5, "other.area_um2": 1}}))
    out = tmp_path / "sheet.md"
    assert datasheet.main(_args(folder, out)) == 0
    text = out.read_text()
    assert "| mux_ron | <= 120 | 68.8 | ohm | ss_hot | 44 | 68.8 | pass |" in text
    assert "- bandwidth (>= 1 GHz): open" in text
    assert "| mux_ron_corners | <= 120 | 68.8 | ohm | ss_hot | 44 | 68.8 | met |" in text
    assert "| tgmux2.area_um2 | 1234.5 |" in text and "other.area_um2" not in text
    assert "verdict OPEN" in text and "on commit 0123456789ab," in text
    assert "- mux_ron at ss_hot: ron_ohm = 68.8, ron_level_v = 2.115, ron_channel = 1" in text
    assert "## Layout of tgmux2\n\nThe mux sits in two rows." in text


OK = json.dumps({"verdict": "OPEN", "figures": {}})


@pytest.mark.parametrize("post, commit, says", [
    (None, "0123456789ab\n", "post.log is missing"), ("garbled\n", "0123456789ab\n", "holds no figure"),
    ("ron_ohm = 1\n", None, "run.commit is missing"), ("ron_ohm = 1\n", "\n", "run.commit is empty"),
])
def test_missing_or_garbled_worst_point_or_commit_fails(tmp_path, capsys, post, commit, says):
    folder = _run_folder(tmp_path, (CASES / "table.md").read_text(), OK, post, commit)
    code = datasheet.main(_args(folder, tmp_path / "x.md"))
    assert code == 1 and says in capsys.readouterr().err


@pytest.mark.parametrize("table, report, says", [
    (None, "{}", "table.md is missing"),
    ((CASES / "table.md").read_text(), json.dumps({"verdict": "OPEN", "figures": {}}), None),
    ("| Row | Limit |\n|---|---|\n", json.dumps({"verdict": "OPEN", "figures": {}}), "header"),
    ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| a | b |\n",
     json.dumps({"verdict": "OPEN", "figures": {}}), "line of 2 cells"),
    ((CASES / "table.md").read_text(), None, "report.json is missing"),
    ((CASES / "table.md").read_text(), "{not json", "not JSON"),
    ((CASES / "table.md").read_text().replace("largest on-resistance", "smallest"),
     json.dumps({"verdict": "OPEN", "figures": {}}), "does not"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, table, report, says):
    folder = _run_folder(tmp_path, table, report)
    code = datasheet.main(_args(folder, tmp_path / "x.md"))
    if says is None:  # the sound case of this set, so that each refusal below is the input's doing
        assert code == 0
        return
    assert code == 1
    assert says in capsys.readouterr().err
    assert not (tmp_path / "x.md").exists()


@pytest.mark.parametrize("text, says", [(None, "layout.md is missing"), ("\n  \n", "layout.md is empty")])
def test_missing_or_empty_layout_notes_fail(tmp_path, capsys, text, says):
    folder = _run_folder(tmp_path, (CASES / "table.md").read_text(), OK)
    notes = tmp_path / "layout.md"
    if text is not None:
        notes.write_text(text)
    assert datasheet.main(_args(folder, tmp_path / "x.md", notes)) == 1
    assert says in capsys.readouterr().err
    assert not (tmp_path / "x.md").exists()


def test_a_deck_without_a_post_gives_its_worst_point_from_its_run_log(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((CASES / "config.toml").read_text().replace('post = "python3 -m gibbon_coil.measure ron"\n', ""))
    folder = _run_folder(tmp_path, table=(CASES / "table.md").read_text(), post=None,
                         report=json.dumps({"verdict": "OPEN", "figures": {}}))
    (folder / "spec" / "ron" / "ss_hot" / "run.log").write_text("Circuit: ron\nron_ohm = 68.8\n")
    args = _args(folder, tmp_path / "out.md")
    args[args.index("--config") + 1] = str(config)
    assert datasheet.main(args) == 0
    assert "- mux_ron at ss_hot: ron_ohm = 68.8" in (tmp_path / "out.md").read_text()


def test_two_cells_each_give_their_layout_section(tmp_path):
    folder = _run_folder(tmp_path, table=(CASES / "table.md").read_text(),
                         report=json.dumps({"verdict": "OPEN", "figures": {"tgmux2.area_um2": 1213.8,
                                                                           "padesd.area_um2": 71419.0}}))
    second = tmp_path / "pad.md"
    second.write_text("The pad cell sits in one column.\n")
    args = _args(folder, tmp_path / "out.md") + ["--cell", "tgmux2", "--cell", "padesd", "--layout", str(second)]
    assert datasheet.main(args) == 0
    text = (tmp_path / "out.md").read_text()
    assert "## Layout of padesd\n\nThe pad cell sits in one column." in text
    assert "| padesd.area_um2 | 71419 |" in text and "| tgmux2.area_um2 | 1213.8 |" in text


def test_cells_and_floorplan_notes_must_pair(tmp_path, capsys):
    folder = _run_folder(tmp_path, table=(CASES / "table.md").read_text(),
                         report=json.dumps({"verdict": "OPEN", "figures": {}}))
    args = _args(folder, tmp_path / "out.md") + ["--cell", "tgmux2", "--cell", "padesd"]
    assert datasheet.main(args) == 1
    assert "2 cells and 1 floorplan notes" in capsys.readouterr().err


# --- the power-up section ---------------------------------------------------------------------------

def _powerup_logs(folder, peaks):
    """A powerup post.log at each corner: peaks maps corner to (100 ns, 1 us, 10 us, 1 ms, pad first) in mA."""
    for corner, values in peaks.items():
        log = folder / "spec" / "powerup" / corner / "post.log"
        log.parent.mkdir(parents=True)
        names = [ramp for ramp, _ in datasheet.RAMPS] + [datasheet.PAD_FIRST[0]]
        log.write_text("".join(f"{name}_peak_ma = {value}\n{name}_on_us = {value / 500}\n"
                               for name, value in zip(names, values)))


@pytest.mark.parametrize("peaks, worst_10us, shortest", [
    ({"ff_cold": (700, 690, 0.006, 1e-6, 40), "sf_hot": (600, 580, 0.009, 1e-3, 45)}, "| 10 us | 0.009 | sf_hot |", "10 us"),
    ({"ff_cold": (700, 690, 0.009, 1e-6, 40), "sf_hot": (600, 580, 0.006, 1e-3, 45)}, "| 10 us | 0.009 | ff_cold |", "10 us"),
    ({"ff_cold": (700, 9.99, 0.006, 1e-6, 40), "sf_hot": (600, 5, 0.009, 1e-3, 45)}, "| 10 us | 0.009 | sf_hot |", "1 us"),
    ({"ff_cold": (700, 10.01, 0.006, 1e-6, 40), "sf_hot": (600, 5, 0.009, 1e-3, 45)}, "| 10 us | 0.009 | sf_hot |", "10 us"),
])
def test_the_powerup_section_takes_the_worst_corner_and_the_shortest_safe_ramp(tmp_path, peaks, worst_10us, shortest):
    folder = tmp_path / "run"
    _powerup_logs(folder, peaks)
    text = "\n".join(datasheet.powerup_section(datasheet.powerup_peaks(folder)))
    print(text)
    assert worst_10us in text
    assert f"under {datasheet.SAFE_PEAK_MA:g} mA at every corner is {shortest} " in text


def test_a_ramp_past_the_safe_peak_after_a_safe_one_moves_the_shortest_safe_ramp(tmp_path):
    folder = tmp_path / "run"
    _powerup_logs(folder, {"tt": (700, 5, 12, 1, 40)})
    text = "\n".join(datasheet.powerup_section(datasheet.powerup_peaks(folder)))
    assert "corner is 1 ms " in text and "between 10 us and 1 ms" in text


@pytest.mark.parametrize("spoil, says", [("missing", "post.log is missing"), ("garbled", "has no ramp_100n_peak_ma"),
                                         ("none", "holds no corner")])
def test_a_missing_or_garbled_powerup_log_fails(tmp_path, spoil, says):
    folder = tmp_path / "run"
    _powerup_logs(folder, {"tt": (700, 600, 0.01, 1e-6, 40)})
    log = folder / "spec" / "powerup" / "tt" / "post.log"
    if spoil == "missing":
        log.unlink()
    elif spoil == "garbled":
        log.write_text("not figures\n")
    else:
        shutil.rmtree(folder / "spec" / "powerup" / "tt")
    with pytest.raises(datasheet.DatasheetError, match=says):
        datasheet.powerup_peaks(folder)
