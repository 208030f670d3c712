"""Sizing of the termination spiral."""

import functools
import math
import os
import shutil
import stat
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from gibbon_coil import cli, geometry, stack
from gibbon_coil import size as S
from gibbon_coil import size_report as R
from gibbon_coil import topology as T

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "size"
SPEC = ROOT / "signoff" / "coilpad.limits.toml"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIMITS = T.Limits(1.0, 1.3, -10.0)

# The shape that the stand-in cells were written for: d_out 214 um, 4 turns, w 12 um, s 1.6 um
CASE_SHAPE = (2140, 16, 12e-6, 16)


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)


@functools.cache
def typical():
    return next(corner for corner in T.spec_corners(SPEC) if corner.name == "tt")


@functools.cache
def stack_values():
    return stack.read()


def pis_of(spiral):
    return S.build_pis(spiral, (typical(),), stack_values(), "MC")


# Figures for the pick, without a simulation

def rows(gain=1.5, peaking=2.0, s11=-12.0, bw=2e9):
    return T.Rows(bw, ("tt", 1.65), gain, "tt", s11, ("tt", 0.0, "selected"), peaking, ("tt", 0.0), ())


def figures(gain=1.5, peaking=2.0, s11=-12.0, bw=2e9, srf=8e9, scaled=None):
    found = {scale: rows(gain, peaking, s11, bw) for scale in S.SCALES}
    found.update(scaled or {})
    return S.Figures(found, {}, srf, "tt", 4e-9)


def spiral(d_out_um=200.0, turns=4.0):
    return geometry.square_spiral(d_out_um * 1e-6, turns, 12e-6, 1.6e-6)


def both_orders(first, second):
    return [dict([first, second]), dict([second, first])]


@pytest.mark.parametrize("order", [0, 1])
def test_a_near_tie_goes_to_the_lesser_peaking(order):
    higher, flatter = spiral(200), spiral(210)
    evaluated = both_orders((higher, figures(gain=1.50, peaking=3.0)), (flatter, figures(gain=1.49, peaking=2.0)))
    assert S.pick(evaluated[order], LIMITS) == (flatter, True)


@pytest.mark.parametrize("order", [0, 1])
def test_a_gain_just_past_the_tie_wins_over_peaking(order):
    higher, flatter = spiral(200), spiral(210)
    evaluated = both_orders((higher, figures(gain=1.50, peaking=3.0)), (flatter, figures(gain=1.479, peaking=2.0)))
    assert S.pick(evaluated[order], LIMITS) == (higher, True)


@pytest.mark.parametrize("order", [0, 1])
def test_an_exact_tie_goes_to_the_lesser_area(order):
    small, large = spiral(200), spiral(201)
    evaluated = both_orders((large, figures()), (small, figures()))
    assert S.pick(evaluated[order], LIMITS) == (small, True)


@pytest.mark.parametrize("srf, held", [(1.49 * 2e9, False), (1.51 * 2e9, True)])
def test_the_self_resonance_must_reach_one_and_a_half_times_the_bandwidth(srf, held):
    found = figures(srf=srf)
    assert found.holds(LIMITS) is held
    assert ("self_resonance" in found.failed(LIMITS)) is not held


@pytest.mark.parametrize("s11, held", [(-9.99, False), (-10.0, True)])
def test_the_ls_margin_refuses_s11_just_past_the_row_at_1_1(s11, held):
    found = figures(scaled={1.1: rows(s11=s11)})
    assert found.holds(LIMITS) is held


@pytest.mark.parametrize("order", [0, 1])
def test_with_none_held_the_least_s11_shortfall_wins_then_the_gain(order):
    # Take each shortfall at the worst of the three scales
    nearer = spiral(200), figures(gain=1.2, scaled={0.9: rows(gain=1.1, s11=-9.8)})
    farther = spiral(210), figures(gain=1.6, s11=-9.5)
    assert S.pick(both_orders(nearer, farther)[order], LIMITS) == (nearer[0], False)
    lower = spiral(220), figures(gain=1.1, s11=-9.8)
    assert S.pick(both_orders(nearer, lower)[order], LIMITS) == (nearer[0], False)


def test_no_candidates_stop():
    with pytest.raises(S.SizeError, match="no candidates"):
        S.pick({}, LIMITS)


# The turn margin that lvs needs

@pytest.mark.parametrize("d_out_tenths, kept", [(2062, False), (2063, True)])
def test_a_quarter_turn_must_move_the_centre_line_by_more_than_2_percent(d_out_tenths, kept):
    found = S.shape(d_out_tenths, 22, 12e-6, 16)
    moved = abs(geometry.centre_length(geometry.square_spiral(found.d_out, found.n - 0.25, found.w, found.s))
                / geometry.centre_length(found) - 1)
    print(f"d_out {d_out_tenths / 10} um, 5.5 turns: a quarter turn less moves l by {moved * 100:.4f} %")
    assert S.turn_margin(found) is kept


# The network algebra against a hand calculation

def lumped_network(r_term, c_pad, tau, levels=1):
    """A Network by hand at each level: PAD with 50 ohm and c_pad to ground, TT with r_term to ground, OUT a
    buffer of PAD with one pole at tau; 1 A into either node."""
    omega = 2 * np.pi * T.FREQUENCY
    z_pad = 1 / (1 / T.Z0 + 1j * omega * c_pad)
    z = np.zeros((levels, 2, len(T.FREQUENCY), 2, 2), dtype=complex)
    z[..., 0, 0] = z_pad
    z[..., 1, 1] = r_term
    out = np.zeros((levels, len(T.FREQUENCY), 2), dtype=complex)
    out[:, :, 0] = z_pad / (1 + 1j * omega * tau)
    return S.Network(z, out)


def test_a_series_resistor_between_pad_and_tt_by_hand():
    network = lumped_network(40.0, 0.0, 0.0)
    g = 1 / 10.0
    y = np.broadcast_to(np.array([[g, -g], [-g, g]], dtype=complex), (1, len(T.FREQUENCY), 2, 2))
    v_pad, out = S.with_spiral(network, y)

    # Divide 1 V between the source's 50 ohm and 10 + 40 ohm
    assert np.allclose(v_pad, 0.5)
    assert np.allclose(out, 0.5)


def test_the_vector_figures_match_the_topology_functions():
    omega = 2 * np.pi * T.FREQUENCY
    magnitude = np.abs(np.stack([1 / (1 + 1j * omega / (2 * np.pi * 1.7e9)),
                                 1 / (1 - (omega / 2e10) ** 2 + 0.4j * omega / 2e10), np.ones_like(omega)]))
    found = S.bandwidths(magnitude)
    assert found[0] == pytest.approx(T.bandwidth(T.FREQUENCY, magnitude[0]), rel=1e-12)
    assert found[1] == pytest.approx(T.bandwidth(T.FREQUENCY, magnitude[1]), rel=1e-12)
    assert math.isnan(found[2])
    z = 60 / (1 + 1j * omega * 60 * 0.9e-12)
    v_pad = z / (z + T.Z0)
    assert S.s11s(v_pad[None])[0] == pytest.approx(T.s11_db(T.FREQUENCY, v_pad), abs=1e-9)


def joined_reference(levels):
    return {"tt": {level: (1.5e9, -20.0) for level in levels}}


@pytest.mark.parametrize("order", [0, 1])
def test_two_shapes_of_equal_l_rank_by_their_resistance(order):
    levels = (0.0, 1.65)
    network = lumped_network(30.0, 0.45e-12, 1 / (2 * np.pi * 3e9), len(levels))
    base = S.shape(*CASE_SHAPE)
    pis = pis_of(base)
    lossy = {"tt": replace(pis["tt"], r5_dc=pis["tt"].r5_dc * 2)}
    other = S.shape(2141, 16, 12e-6, 16)
    found = {base: S.screen(base, pis, {"tt": network}, joined_reference(levels), levels),
             other: S.screen(other, lossy, {"tt": network}, joined_reference(levels), levels)}
    print(f"gain: {found[base].gain:.4f} at {pis['tt'].r_dc:.2f} ohm, "
          f"{found[other].gain:.4f} at {lossy['tt'].r_dc:.2f} ohm")
    assert found[base].l_series == found[other].l_series
    assert found[base].gain > found[other].gain
    ordered = dict(list(found.items())[::1 if order == 0 else -1])
    assert S.pick(ordered, T.Limits(1.0, 1.0, 0.0))[0] == base


# The whole sizing on stand-in cells

TINY = S.Grid(quarters=(16,), coarse_spaces=(16,), d_out_step=1, l_window=(3.97e-9, 3.99e-9), fine_shapes=1,
              fine_space=0, fine_d_out=0, short_list=1, d_out_max=214.2e-6)


def run_case(case, out, monkeypatch, capsys, doc=()):
    """Run gibbon-coil size on a case's cells with the tiny grid; (exit status, spiral.toml, stdout)."""
    need_ngspice()
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    monkeypatch.setattr(S, "Grid", lambda: TINY)
    status = cli.main(["size", "--extracted", str(CASES / case), "--spec", str(CASES / "tt.toml"),
                       "--out", str(out), "--workers", "2", *doc])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    written = out / "spiral.toml"
    return status, written.read_text() if written.is_file() else None, printed.out


def test_the_case_shape_is_the_one_the_cells_were_written_for():
    pi = pis_of(S.shape(*CASE_SHAPE))["tt"]
    assert pi.r_dc == pytest.approx(95 - 88.76, abs=0.05)
    assert pi.l_series / 95 ** 2 == pytest.approx(0.4412e-12, rel=0.002)


def test_a_97_ohm_termination_writes_the_best_and_exits_zero(tmp_path, monkeypatch, capsys):
    status, text, printed = run_case("r97", tmp_path / "size", monkeypatch, capsys)
    assert status == 0
    assert text is not None
    assert "holds = false" in text
    unmet = next(line for line in text.splitlines() if line.startswith("unmet"))
    assert '"s11"' in unmet
    s11 = float(next(line for line in text.splitlines() if line.startswith("s11_db")).split("=")[1])
    assert -10.0 < s11 < -9.8


def test_a_95_ohm_termination_keeps_s11(tmp_path, monkeypatch, capsys):
    status, text, _ = run_case("r95", tmp_path / "first", monkeypatch, capsys)
    assert status == 0
    unmet = next(line for line in text.splitlines() if line.startswith("unmet"))
    assert '"s11"' not in unmet
    s11 = float(next(line for line in text.splitlines() if line.startswith("s11_db")).split("=")[1])
    assert -10.3 < s11 <= -10.0

    # Run again with the document: the same cells give the same file
    doc = tmp_path / "sizing.md"
    _, again, _ = run_case("r95", tmp_path / "second", monkeypatch, capsys, ["--doc", str(doc), "--commit", "abc"])
    assert again == text
    written = doc.read_text()
    assert "from commit abc" in written
    assert "| 214.2 | 4 | 12 | 1.6 |" in written
    # The case between the levels is written only for the sizing's own levels and corners, which hold ss_hot
    assert "Each Ls scale's rows, worst over the five levels:" in written
    assert "Ron peaks" not in written
    assert "![worst gain and S11 against Ls + Llead](sizing.png)" in written
    assert (tmp_path / "sizing.png").stat().st_size > 0


def test_the_case_between_the_levels_is_written_only_for_the_sizings_levels_and_corners():
    limits = SimpleNamespace(gain=1.3)
    corner = SimpleNamespace
    own = SimpleNamespace(held=True, levels=T.LEVELS_V, corners=(corner(name="tt"), corner(name="ss_hot")))
    text = R.held_text(own, limits)
    assert text.startswith("It holds every row. It holds them at the five levels. Between them, near 2.1 V")
    assert "falls below 1.3x" in text
    assert "Ron peaks" not in R.held_text(replace_ns(own, levels=(0.0, 1.65)), limits)
    assert "Ron peaks" not in R.held_text(replace_ns(own, corners=(corner(name="tt"),)), limits)
    missed = replace_ns(own, held=False, figures=SimpleNamespace(failed=lambda limits: ("s11",)))
    assert R.held_text(missed, limits) == "No shape holds every constraint; the chosen one misses s11."


def replace_ns(namespace, **changes):
    return SimpleNamespace(**{**vars(namespace), **changes})


# What must stop

def test_a_missing_extraction_stops_with_its_name(tmp_path, capsys):
    (tmp_path / "tgmux2.spice").write_text((CASES / "r95" / "tgmux2.spice").read_text())
    status = cli.main(["size", "--extracted", str(tmp_path), "--out", str(tmp_path / "size")])
    err = capsys.readouterr().err
    print(err)
    assert status == 1
    assert f"missing extraction: {tmp_path / 'padesd.spice'}" in err
    assert err.count("\n") == 1
    assert not (tmp_path / "size" / "spiral.toml").exists()


def fake_ngspice(folder, body):
    """An ngspice on PATH that writes what `body` says in its run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return folder


def sound_lines(count):
    lines = [" ".join(S.NETWORK_COLUMNS)]
    for _ in range(count):
        lines += [f"{f:.8e} " + " ".join(["1.0e-01"] * 6) for f in T.FREQUENCY]
    return lines


@pytest.mark.parametrize("change, log, message", [
    (lambda lines: lines[:7] + ["1.0e+07 1.0e-01 1.0e-01 garbled 1.0e-01 1.0e-01 1.0e-01"] + lines[8:],
     "size_runs = 20", "line 8: not a number in"),
    (lambda lines: lines[:len(lines) // 2], "", "ngspice did not finish"),
    (lambda lines: lines[:len(lines) // 2], "size_runs = 20", "data lines, expected 4320"),
])
def test_a_garbled_or_stopped_run_fails_with_its_line(tmp_path, monkeypatch, change, log, message):
    data = tmp_path / "network.txt"
    data.write_text("\n".join(change(sound_lines(20))) + "\n")
    tools = fake_ngspice(tmp_path / "bin", f"cp {data} {S.NETWORK_FILE}\necho '{log}'\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    settings = S.Settings(tmp_path / "size", CASES / "r95", PDK_ROOT, "MC", 1)
    with pytest.raises(S.SizeError, match=message) as caught:
        S.network_job(typical(), T.LEVELS_V, settings)
    print(caught.value)
    assert "\n" not in str(caught.value)


def test_a_sound_run_of_the_fake_reads(tmp_path, monkeypatch):
    data = tmp_path / "network.txt"
    data.write_text("\n".join(sound_lines(20)) + "\n")
    tools = fake_ngspice(tmp_path / "bin", f"cp {data} {S.NETWORK_FILE}\necho 'size_runs = 20'\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    settings = S.Settings(tmp_path / "size", CASES / "r95", PDK_ROOT, "MC", 1)
    network = S.network_job(typical(), T.LEVELS_V, settings)
    assert network.z.shape == (5, 2, len(T.FREQUENCY), 2, 2)


@pytest.mark.parametrize("text, message", [
    ("size_runs = 30\n", "no line 'size_runs = 3'"),
    ("size_runs = 3\nError: unknown subckt: tgmux3\n", "Error: unknown subckt: tgmux3"),
])
def test_a_log_that_does_not_end_its_runs_stops(text, message):
    with pytest.raises(S.SizeError, match=message):
        T.check_log(0, text, "deck.sp", 3, "size_runs", S.SizeError)


# The screen against the direct decks

@pytest.mark.parametrize("direct_rows, parts", [
    (rows(bw=2e9 * 1.0099), False), (rows(bw=2e9 * 1.0101), True), (rows(bw=2e9 * 0.9899), True),
    (rows(gain=1.5099), False), (rows(gain=1.5101), True), (rows(gain=1.4899), True),
    (rows(s11=-12.099), False), (rows(s11=-12.101), True), (rows(s11=-11.899), True),
])
@pytest.mark.parametrize("order", [0, 1])
def test_the_screen_and_the_decks_must_agree(direct_rows, parts, order):
    shape_a, shape_b = spiral(200), spiral(210)
    screened = {shape_a: figures(), shape_b: figures()}
    direct = both_orders((shape_a, figures()), (shape_b, figures(scaled={1.1: direct_rows})))[order]
    if parts:
        with pytest.raises(S.SizeError, match="the screen and the decks part on"):
            S.compare(screened, direct)
    else:
        assert max(S.compare(screened, direct).values()) < 0.1
