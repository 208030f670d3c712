"""The reference paper's tables."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from gibbon_coil import paper

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "paper"


def test_the_committed_data_file_loads_in_si_units():
    print(f"loading {paper.DATA.relative_to(ROOT)}")
    tables = paper.load()
    assert [inductor.number for inductor in tables.inductors] == [1, 2, 3, 4]
    assert tables.inductors[0].d_out == 1.45e-4
    assert tables.inductors[2].n == 6.5
    assert tuple(tables.table2) == paper.MODELS == tuple(paper.MODEL_NAMES)


def test_a_sound_excerpt_round_trips(tmp_path):
    out = tmp_path / "tables.toml"
    paper.write(paper.extract((CASES / "sound.txt").read_text(encoding="utf-8")), out)
    text = out.read_text(encoding="utf-8")
    print(f"sound.txt gives {len(text.splitlines())} lines of TOML")
    assert text.splitlines()[0] == paper.HEADER
    assert '["MW", 1.2092, 7.2173, 0.0770, 0.7609],' in text

    # Compare a number of each table
    tables = paper.load(out)
    assert tables.source == paper.SOURCE
    assert tables.inductors[3] == paper.Inductor(4, 3e-6, 1e-5, 2e-4, 3.0)
    assert tables.measured[2] == 11.5e-9 and tables.table2["MC"][3] == 2.69e-9
    assert tables.table3["J"][2] == 46.64 and tables.table4["MW"][2] == 6.06
    assert tables.table5["A"] == (-1.2247, 1.1708, 0.5534, 0.9646)


@pytest.mark.parametrize("case, says", [
    ("no_table4.txt", "Table 4: no caption 'Table 4.' in the text"),
    ("garbled_field.txt", "Table 2, line 17: MC_nH '1.8B' is not a finite number"),
    ("short_row.txt", "Table 3, line 27: 4 fields, expected 5"),
    ("no_inductor.txt", "Table 1: no row for inductor 3"),
    ("duplicate_row.txt", "Table 5, line 45: model MC twice"),
    ("wrong_header.txt", "Table 2, line 15: header 'Inductor | L_{W} | "),
])
def test_a_faulty_excerpt_fails(case, says):
    print(f"extracting {case}")
    with pytest.raises(paper.PaperError, match=re.escape(says)):
        paper.extract((CASES / case).read_text(encoding="utf-8"))


@pytest.mark.parametrize("case, says", [
    ("missing_row.toml", "missing_row.toml: [table3]: no row for inductor 2"),
    ("garbled_number.toml", "garbled_number.toml: [table2] row 3: MC_nH '7.O6' is not a finite number"),
    ("wrong_columns.toml", "wrong_columns.toml: [table4] columns ['inductor', 'MW', 'MC', 'J', 'A'], expected"),
    ("syntax_error.toml", "syntax_error.toml: not TOML: Unclosed array (at line 14"),
    ("negative_size.toml", "negative_size.toml: [table1] row 2: w_um -5.0 is not positive"),
    ("absent.toml", "absent.toml: missing file"),
])
def test_a_faulty_data_file_fails(case, says):
    print(f"loading {case}")
    with pytest.raises(paper.PaperError, match=re.escape(says)):
        paper.load(CASES / case)


def test_the_command_fails_in_one_line_on_a_missing_paper(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gibbon_coil.paper", str(tmp_path / "absent.txt"),
                             "--out", str(tmp_path / "tables.toml")], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    print(f"stderr: {result.stderr.strip()}")
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"paper: {tmp_path / 'absent.txt'}: missing file"]
    assert not (tmp_path / "tables.toml").exists()
