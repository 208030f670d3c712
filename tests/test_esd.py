"""ESD sizing rule."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gibbon_coil import cli, esd

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "esd"
BUILT = ROOT / "build" / "netlist" / "padesd.spice"
SPEC = ROOT / "signoff" / "coilpad.limits.toml"
SPEC_12V = CASES / "limits_12v.toml"
PDK_ROOT = os.environ.get("PDK_ROOT", esd.PDK_ROOT)
KIT = Path(PDK_ROOT) / "sky130A"

# ngbehavior=hsa as in the kit's spinit and in signoff's runs: ngspice then bins a device by W/nf
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
CLAMP_TOLERANCE = 0.20


def need_built():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing: run make build/netlist/padesd.spice", pytrace=False)


def run(capsys, netlist, *options, spec=SPEC):
    """The command's exit status, printed lines and error lines."""
    code = cli.main(["esd-check", str(netlist), "--spec", str(spec), *options])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


# The built cell

def test_the_built_netlist_passes(capsys):
    need_built()
    code, out, err = run(capsys, BUILT)
    print("\n".join(out))
    assert (code, err) == (0, [])
    assert out[-1] == "esd-check: PASS"
    report = esd.check(BUILT, pdk_root=PDK_ROOT, spec=SPEC)
    assert report.diodes["down"].names == ("XDDN",) and report.diodes["up"].names == ("XDUP",)
    assert report.clamp.names == ("XMC1", "XMC2", "XMC3", "XMC4")
    assert report.clamp.width == pytest.approx(2000)
    assert [path.name for path in report.paths] == [name for name, _, _ in esd.PATHS]


# Limits and budgets, each just inside and just past

EDGES = [
    ("perimeter_inside", SPEC, None),
    ("perimeter_past", SPEC, "up-diode perimeter carries 10.025 mA/um, over 10 mA/um"),
    ("width_inside", SPEC, None),
    ("width_past", SPEC, "clamp width carries 1.003 mA/um, over 1 mA/um"),
    ("limit_inside", SPEC, None),
    ("limit_past", SPEC, "PAD to VSS, positive at 9.034 V, not under 9.000 V (hbm_peak)"),
    ("breakdown_inside", SPEC_12V, None),
    ("breakdown_past", SPEC_12V, "PAD to VSS, positive at 9.662 V, not under 9.631 V (down-diode bv 9.63 V at fs)"),
]


@pytest.mark.parametrize("case, spec, shortfall", EDGES, ids=[edge[0] for edge in EDGES])
def test_a_case_past_a_limit_fails_and_one_inside_passes(capsys, case, spec, shortfall):
    code, out, err = run(capsys, CASES / f"{case}.spice", spec=spec)
    report = esd.check(CASES / f"{case}.spice", pdk_root=PDK_ROOT, spec=spec)
    print(f"{case}: worst {report.worst.name} at {report.worst.voltage:.3f} V; {out[-1]}")
    assert err == []
    if shortfall is None:
        assert (code, out[-1], report.shortfalls) == (0, "esd-check: PASS", ())
    else:
        assert (code, out[-1], report.shortfalls) == (1, f"esd-check: FAIL: {shortfall}", (shortfall,))


def test_the_breakdown_limit_takes_the_worst_corner():
    report = esd.check(CASES / "breakdown_inside.spice", pdk_root=PDK_ROOT, spec=SPEC_12V)
    limits = {path.name: (round(path.limit, 2), path.set_by) for path in report.paths}
    assert limits["PAD to VSS, positive"] == (9.63, "down-diode bv 9.63 V at fs")
    assert limits["PAD to VDD, negative"] == (11.59, "up-diode bv 11.59 V at sf")


# The worst path follows the sizes

@pytest.mark.parametrize("sizes, worst", [("down_small", "PAD to VDD, negative"), ("up_small", "PAD to VSS, positive")])
def test_the_worst_path_follows_the_sizes_not_the_order(capsys, sizes, worst):
    reports = {}
    for order in ("ddn_first", "dup_first"):
        case = CASES / f"{sizes}_{order}.spice"
        code, out, _ = run(capsys, case)
        assert code == 0
        assert f"worst path: {worst}" in "\n".join(out)
        reports[order] = esd.check(case, pdk_root=PDK_ROOT, spec=SPEC)
    first, second = reports["ddn_first"], reports["dup_first"]
    for order, report in reports.items():
        print(f"{sizes}_{order}: worst {report.worst.name}, margin {report.worst.margin:.3f} V")
    assert first.worst.name == second.worst.name == worst
    assert [path.voltage for path in first.paths] == [path.voltage for path in second.paths]

    # Sum the large diode's two instances
    large = first.diodes["up" if sizes == "down_small" else "down"]
    assert (len(large.names), large.area, large.perimeter) == (2, 400, 1600)


# Refusals: one line and a non-zero exit

def test_missing_device_garble_and_unknown_kit_each_fail_with_one_line(capsys):
    refusals = [
        (CASES / "no_clamp.spice", (), "no rail clamp (sky130_fd_pr__nfet_g5v0d10v5 between VDD and VSS"),
        (CASES / "no_up_diode.spice", (), "no up-diode (sky130_fd_pr__diode_pd2nw_05v5 from PAD to VDD)"),
        (CASES / "garbled.spice", (), "garbled.spice: line 4: cannot read the value of area"),
        (CASES / "width_inside.spice", ("--kit", "nokit"), "unknown kit 'nokit'"),
        (CASES / "no_such_case.spice", (), "missing netlist"),
    ]
    seen = []
    for netlist, options, text in refusals:
        code, out, err = run(capsys, netlist, *options)
        assert (code, out, len(err)) == (2, [], 1), (netlist.name, code, err)
        assert err[0].startswith("gibbon-coil esd-check: ") and text in err[0]
        seen.append(f"{netlist.name} {' '.join(options)}: exit {code}: {err[0]}")
    print("\n".join(seen))


def copied_kit(folder, leave_out=None):
    relatives = [esd.LIBRARY, esd.GLOBAL_MODELS, esd.DIODE_MODELS, esd.FET_MODELS]
    relatives += [esd.FET_PARAMETERS.format(corner=corner) for corner in esd.BREAKDOWN_CORNERS]
    for relative in relatives:
        if relative != leave_out:
            target = folder / "sky130A" / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(KIT / relative, target)
    return folder


def test_a_missing_or_garbled_kit_file_fails_with_one_line(capsys, tmp_path, monkeypatch):
    fs_file = esd.FET_PARAMETERS.format(corner="fs")
    monkeypatch.setenv("PDK_ROOT", str(copied_kit(tmp_path / "short", leave_out=fs_file)))
    code, out, err = run(capsys, CASES / "width_inside.spice")
    assert (code, out, len(err)) == (2, [], 1) and f"missing kit file: {tmp_path}/short/sky130A/{fs_file}" in err[0]
    missing = err[0]

    # Leave the down-diode's bv without its closing brace
    garbled = copied_kit(tmp_path / "garbled")
    diodes = garbled / "sky130A" / esd.DIODE_MODELS
    head, marker, tail = diodes.read_text().partition(f".subckt  {esd.DOWN_DIODE} a c ")
    assert marker and tail.count("bv = {11.7/sw_func_nsd_pw_cj}") == 1
    diodes.write_text(head + marker + tail.replace("bv = {11.7/sw_func_nsd_pw_cj}", "bv = {11.7/sw_func_nsd_pw_cj"))
    monkeypatch.setenv("PDK_ROOT", str(garbled))
    code, out, err = run(capsys, CASES / "width_inside.spice")
    assert (code, out, len(err)) == (2, [], 1) and f"{esd.DOWN_DIODE}: cannot read the value of bv" in err[0]
    print(f"kit without {fs_file}: {missing}\nkit with an open brace in bv: {err[0]}")


# The kit's numbers

def test_breakdowns_from_the_corner_files():
    kit = esd.read_kit(str(KIT))
    down = {corner: round(esd.breakdown(kit, esd.DOWN_DIODE, corner), 2) for corner in ("fs", "ss", "ff", "sf")}
    up = {corner: round(esd.breakdown(kit, esd.UP_DIODE, corner), 2) for corner in ("sf", "ss")}
    print(f"down-diode bv {down}, up-diode bv {up}")
    assert down == {"fs": 9.63, "ss": 10.19, "ff": 13.98, "sf": 15.19}
    assert up == {"sf": 11.59, "ss": 11.90}


def test_the_diode_drop_by_hand():
    # pd2nw_05v5, area 100 um^2, perimeter 202 um, 2000 V / 1500 ohm = 1.33333 A, 27 C, card at tref = 30 C:
    #   T = 300.15 K, Tnom = 303.15 K, T / Tnom = 0.990104, Vt = k T / q = 0.0258649 V, n = 1.3632
    #   area term: js area = 2.1483e-17 * 100 = 2.1483e-15 A, scaled by
    #     exp((T/Tnom - 1) eg / (n Vt) + xti / n ln(T/Tnom)) = exp(-0.009896 * 1.05 / 0.0352591 - 5.2 / 1.3632 * 0.009945)
    #     = 0.717029
    #   sidewall term: jsw pj = 8.04e-16 * 202 = 1.62408e-13 A, scaled as above with ns = 1 in place of n:
    #     exp(-0.009896 * 1.05 / 0.0258649 - 5.2 * 0.009945) = 0.635430
    #   Is = 2.1483e-15 * 0.717029 + 1.62408e-13 * 0.635430 = 1.04739e-13 A
    #   knee ik area = 4.76e4 * 100 = 4.76e6 A; the junction current I (1 + sqrt(Id / 4.76e6)) = 1.334039 A
    #   V = n Vt ln(1 + 1.334039 / 1.04739e-13) = 0.0352591 * 30.17551 = 1.063960 V, with rs / area = 6e-12 ohm
    kit = esd.read_kit(str(KIT))
    drop = esd.forward_drop(kit, esd.UP_DIODE, 100, 202, 2000 / 1500)
    print(f"up-diode drop: rule {drop:.6f} V, by hand 1.063960 V")
    assert drop == pytest.approx(1.063960, abs=2e-6)


# Against ngspice

def instance_card(instance, nodes):
    return " ".join([instance.name, *nodes, instance.device] + [f"{name}={text}" for name, text in instance.entries.items()])


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """One DC run at tt and 27 C: each diode and the whole clamp, gate on drain, carrying the zap."""
    need_built()
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH", pytrace=False)
    found = esd.find_devices(esd.read_netlist(BUILT), BUILT)
    cards = [instance_card(instance, ("kdn", "0")) for instance in found["down"]]
    cards += [instance_card(instance, ("aup", "0")) for instance in found["up"]]
    cards += [instance_card(instance, ("dcl", "dcl", "0", "0")) for instance in found["clamp"]]
    deck = "\n".join([
        "* ESD rule's elements carrying the zap",
        f".lib {KIT}/{esd.LIBRARY} tt",
        f".temp {esd.TEMP:g}",
        f"idn 0 kdn {esd.ZAP!r}", f"iup 0 aup {esd.ZAP!r}", f"icl 0 dcl {esd.ZAP!r}",
        *cards,
        ".control", "set num_threads=1", "op",
        "let down_drop_v = v(kdn)", "let up_drop_v = v(aup)", "let clamp_v = v(dcl)",
        "print down_drop_v up_drop_v clamp_v", ".endc", ".end", ""])
    folder = tmp_path_factory.mktemp("esd_ngspice")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice failed in {folder}: {(errors or ['exit %d' % result.returncode])[0]}", pytrace=False)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)}
    if set(values) != {"down_drop_v", "up_drop_v", "clamp_v"}:
        pytest.fail(f"ngspice in {folder} printed {sorted(values)}", pytrace=False)
    return values, esd.check(BUILT, pdk_root=PDK_ROOT, spec=SPEC)


def test_the_diode_drops_match_ngspice(simulated):
    values, report = simulated
    for role in ("down", "up"):
        rule, spice = report.diodes[role].drop, values[f"{role}_drop_v"]
        print(f"{role}-diode at {esd.ZAP:.4f} A: rule {rule:.6f} V, ngspice {spice:.6f} V")
        assert rule == pytest.approx(spice, abs=1e-5)


def test_the_clamp_voltage_is_within_20_percent_of_ngspice(simulated):
    values, report = simulated
    rule, spice = report.clamp.voltage, values["clamp_v"]
    print(f"clamp at {esd.ZAP:.4f} A: rule {rule:.3f} V, ngspice {spice:.3f} V, {rule / spice - 1:+.1%}")
    assert abs(rule / spice - 1) <= CLAMP_TOLERANCE
