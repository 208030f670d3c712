"""Kit stack reader."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gibbon_coil import stack

UM = 1e-6
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A"

# The plan's corrected range of met5's sheet resistance over the corners (design review DR3)
PLAN_LOW, PLAN_HIGH = 0.0176, 0.0446


@pytest.fixture(scope="module")
def kit():
    return stack.read("sky130", str(PDK_ROOT))


def kit_files():
    files = [stack.MAGIC_TECH.format(pdk="sky130A"), stack.COMBINED_MODELS, stack.RC_MODEL]
    files += list(stack.COMBINED_PARAMETERS.values())
    files += [stack.RC_CORNER.format(res=res, cap=cap) for res, cap in stack.RC_PAIRS]
    return files


@pytest.fixture
def copied_kit(tmp_path):
    """A PDK_ROOT in tmp_path holding copies of the kit files that the reader opens."""
    for relative in kit_files():
        target = tmp_path / "sky130A" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / relative, target)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {path}"
    path.write_text(text.replace(old, new))


def test_copied_kit_reads_as_the_kit(copied_kit, kit):
    assert stack.read("sky130", str(copied_kit)).metals == kit.metals


def test_heights_and_thicknesses_from_magic(kit):
    # sky130A.tech: "height allm5 5.3711 1.26" and "height allm4 4.0211 0.845"
    assert (kit["met5"].height.value, kit["met5"].thickness.value) == pytest.approx((5.3711 * UM, 1.26 * UM))
    assert (kit["met4"].height.value, kit["met4"].thickness.value) == pytest.approx((4.0211 * UM, 0.845 * UM))
    assert kit["met5"].height.source == "sky130A/libs.tech/magic/sky130A.tech: height allm5"


def test_capacitances_from_magic_at_each_cap_corner(kit):
    area = {cap: v.value / stack.AF_PER_UM2 for cap, v in kit["met5"].area_cap.items()}
    fringe = {cap: v.value / stack.AF_PER_UM for cap, v in kit["met5"].fringe_cap.items()}
    overlap = {cap: v.value / stack.AF_PER_UM2 for cap, v in kit.overlap_cap.items()}
    assert area == pytest.approx({"typical": 6.32, "high": 7.76, "low": 5.56})
    # defaultperimeter, not defaultsidewall (155 aF/um at typical)
    assert fringe == pytest.approx({"typical": 38.85, "high": 44.91, "low": 34.65})
    assert overlap == pytest.approx({"typical": 68.33, "high": 115.0, "low": 48.7})
    assert kit["met4"].area_cap["typical"].value / stack.AF_PER_UM2 == pytest.approx(8.42)
    onto, under = kit.overlap_fringe["typical"]
    assert (onto.value / stack.AF_PER_UM, under.value / stack.AF_PER_UM) == pytest.approx((82.82, 46.98))
    assert kit["met5"].fringe_cap["high"].source.endswith("defaultperimeter allm5 metal5 under variants (hrhc),(lrhc)")


def test_sheet_resistance_from_the_combined_set(kit):
    met5 = kit["met5"].resistance
    assert {c: v.value for c, v in met5.sheet.items()} == pytest.approx({"typical": 0.0275, "high": 0.032, "low": 0.022})
    assert (met5.tc1.value, met5.tc2.value, met5.tnom.value) == pytest.approx((3.5e-3, -7.5e-7, 27.0))
    # dw = -sw_m5_dw/2 - m5_dw/2: high 0.085 + 0.045 um, low -0.085 + 0.045 um
    assert {c: v.value / UM for c, v in met5.dw.items()} == pytest.approx({"typical": 0.045, "high": 0.13, "low": -0.04})
    assert met5.sheet["high"].source == \
        "sky130A/libs.tech/combined/continuous/parameters_res_high.spice: sw_sky130_fd_pr__res_generic_m5_rs"
    assert "does not take" in met5.tnom.source and "tref = 30" in met5.tnom.source


def test_temperature_follows_tc1_and_tc2(kit):
    # 0.032 * (1 + 3.5e-3 * 98 - 7.5e-7 * 98^2) = 0.032 * 1.335797 = 0.0427455 at 125 C
    assert kit["met5"].resistance.sheet_at("high", 125) == pytest.approx(0.0427455, rel=1e-5)
    # and at -40 C, 0.022 * (1 - 0.2345 - 0.00336675) = 0.0167669
    assert kit["met5"].resistance.sheet_at("low", -40) == pytest.approx(0.0167669, rel=1e-5)


def spread(resistance, key):
    return resistance.sheet_at(key("low", "low"), -40), resistance.sheet_at(key("high", "high"), 125)


def test_rc_set_gives_the_plans_range(kit):
    # The plan's range came from the r+c set: rm5 0.02339 (res_low__cap_low) and 0.03361
    # (res_high__cap_high), tnom 30, at ff_cold (-40 C) and ss_hot (125 C)
    low, high = spread(kit["met5"].resistance_rc, lambda res, cap: (res, cap))
    print(f"r+c set: {low:.5f} to {high:.5f} ohm/sq against the plan's {PLAN_LOW} to {PLAN_HIGH}")
    assert low == pytest.approx(PLAN_LOW, rel=0.02)
    assert high == pytest.approx(PLAN_HIGH, rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: the model follows the combined set, which the project's "
                   "simulations use; it gives 0.0168 to 0.0427 ohm/sq, 4.7 % and 4.2 % under the plan's range, "
                   "which was worked from the r+c set")
def test_model_set_gives_the_plans_range(kit):
    low, high = spread(kit["met5"].resistance, lambda res, cap: res)
    print(f"combined set: {low:.5f} to {high:.5f} ohm/sq")
    assert low == pytest.approx(PLAN_LOW, rel=0.02)
    assert high == pytest.approx(PLAN_HIGH, rel=0.02)


RESISTOR_DECK = """* the kit's res_generic_m5 and res_generic_m4 beside the stack's DC resistance
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/libs.tech/combined/continuous/parameters_res_{res}.spice
.include {kit}/libs.tech/combined/continuous/models_resistors.spice
.temp {temp}
R5 a 0 sky130_fd_pr__res_generic_m5 w=8e-6 l=2000e-6
R4 b 0 sky130_fd_pr__res_generic_m4 w=8e-6 l=30e-6
V5 a 0 1
V4 b 0 1
.control
op
let r5 = -1/i(V5)
let r4 = -1/i(V4)
print r5
print r4
.endc
.end
"""


@pytest.mark.parametrize("res, temp", [("high", 125), ("low", -40), ("nom", 27)])
def test_dc_resistance_against_ngspice_on_the_kit_resistor(kit, tmp_path, res, temp):
    # A second simulation: ngspice's own kit resistors, 2000 um and 30 um of 8 um track
    deck = tmp_path / "res.sp"
    deck.write_text(RESISTOR_DECK.format(kit=KIT, res=res, temp=temp))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = dict(re.findall(r"^(r[45]) = ([-+0-9.e]+)$", run.stdout, re.MULTILINE))
    assert set(found) == {"r5", "r4"}, run.stdout + run.stderr
    corner = {"nom": "typical"}.get(res, res)
    ours = (kit["met5"].resistance.resistance(corner, temp, 2000 * UM, 8 * UM),
            kit["met4"].resistance.resistance(corner, temp, 30 * UM, 8 * UM))
    print(f"{res} {temp} C: ngspice {found['r5']}, {found['r4']} ohm; stack {ours[0]:.5f}, {ours[1]:.5f} ohm")
    assert float(found["r5"]) == pytest.approx(ours[0], rel=0.005)
    assert float(found["r4"]) == pytest.approx(ours[1], rel=0.005)


def test_magic_capacitance_against_a_parallel_plate(kit):
    # 3.9 * 8.854e-12 / 5.3711e-6 = 6.43 aF/um^2 beside Magic's 6.32 (-1.7 %); met5 to met4 across
    # the 0.505 um from met4's top (4.0211 + 0.845) to met5's bottom: 68.38 aF/um^2 beside 68.33
    eps_ox = stack.STATED["eps_ox"].value * stack.EPS0
    assert kit["met5"].area_cap["typical"].value == pytest.approx(eps_ox / kit["met5"].height.value, rel=0.03)
    gap = kit["met5"].height.value - kit["met4"].height.value - kit["met4"].thickness.value
    assert kit.overlap_cap["typical"].value == pytest.approx(eps_ox / gap, rel=0.03)


def test_unknown_kit_fails():
    with pytest.raises(stack.StackError, match="unknown kit 'nokit'"):
        stack.read("nokit", str(PDK_ROOT))


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(stack.StackError, match="PDK_ROOT is not set"):
        stack.read("sky130")


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(stack.StackError, match="missing kit folder"):
        stack.read("sky130", str(tmp_path))


@pytest.mark.parametrize("relative", [stack.COMBINED_PARAMETERS["high"], stack.MAGIC_TECH.format(pdk="sky130A"),
                                      stack.RC_CORNER.format(res="low", cap="low")])
def test_missing_file_fails_naming_it(copied_kit, relative):
    (copied_kit / "sky130A" / relative).unlink()
    with pytest.raises(stack.StackError, match=f"missing kit file: .*{re.escape(relative)}"):
        stack.read("sky130", str(copied_kit))


@pytest.mark.parametrize("relative, old, new, says", [
    (stack.MAGIC_TECH.format(pdk="sky130A"), "height allm5	     5.3711 1.26", "height allm5	     5.3711 thick",
     "height allm5: 'thick' is not a number"),
    (stack.MAGIC_TECH.format(pdk="sky130A"), "height allm5	     5.3711 1.26", "height allm5	     5.3711 1.26u",
     "height allm5: '1.26u' is not a number"),
    (stack.MAGIC_TECH.format(pdk="sky130A"), "defaultperimeter   allm5 metal5 38.85", "defaultperimeter   allm5 metal5",
     "defaultperimeter allm5 metal5 under variants"),
    (stack.MAGIC_TECH.format(pdk="sky130A"), "defaultsideoverlap allm5 metal5 allm4 metal4 82.82",
     "defaultsideoverlap allm5 metal5 allm4 metal4 82.82m", "'82.82m' is not a number"),
    (stack.COMBINED_PARAMETERS["low"], "{0.0275+corner_factor*-0.005500000000000001}", "{0.0275-0.0055}",
     "sw_sky130_fd_pr__res_generic_m5_rs: '{0.0275-0.0055}' is not a number"),
    (stack.COMBINED_MODELS, 'dw = {"-sw_m5_dw/2-m5_dw/2"}', 'dw = {"-sw_m5_dw-m5_dw/2"}',
     "is not the width correction"),
    (stack.RC_CORNER.format(res="high", cap="high"), "rm5=0.03361", "rm5=0.0336x1", "rm5: '0.0336x1' is not a number"),
    (stack.COMBINED_MODELS, ".param   tc1sky130_fd_pr__res_generic_m5=   3.500e-3",
     ".param   tc1sky130_fd_pr__res_generic_m5=   3.500e-3\n.param   tc1sky130_fd_pr__res_generic_m5=   3.6e-3",
     "tc1sky130_fd_pr__res_generic_m5: 2 lines give it"),
])
def test_garbled_line_fails_naming_it(copied_kit, relative, old, new, says):
    edit(copied_kit / "sky130A" / relative, old, new)
    with pytest.raises(stack.StackError, match=re.escape(says)):
        stack.read("sky130", str(copied_kit))


def test_stated_values_name_a_source_and_hold_their_value_in_range():
    for name, value in stack.STATED.items():
        assert value.low <= value.value <= value.high, name
        assert len(value.source) > 40, name


MATERIAL_DECK = """* the kit's poly and diffusion resistors beside the termination's factors
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/libs.tech/combined/continuous/parameters_res_{res}.spice
.include {kit}/libs.tech/combined/continuous/parameters_fet_tt.spice
.include {kit}/libs.tech/combined/continuous/models_diodes.spice
.include {kit}/libs.tech/combined/continuous/models_resistors.spice
.include {kit}/libs.tech/combined/continuous/models_global.spice
.temp {temp}
Xpo a 0 sky130_fd_pr__res_generic_po w=10 l=7.3
Xnd b 0 0 sky130_fd_pr__res_generic_nd w=10 l=3
Xpd c 0 w sky130_fd_pr__res_generic_pd w=10 l=2
Vpo a 0 1
Vnd b 0 1
Vpd c 0 1
Vw w 0 3.3
.control
op
let poly = -1/i(Vpo)
let ndiff = -1/i(Vnd)
let pdiff = -1/i(Vpd)
print poly
print ndiff
print pdiff
.endc
.end
"""


def material_resistances(tmp_path, res, temp):
    deck = tmp_path / f"materials_{res}_{temp}.sp"
    deck.write_text(MATERIAL_DECK.format(kit=KIT, res=res, temp=temp))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = dict(re.findall(r"^(poly|ndiff|pdiff) = ([-+0-9.e]+)$", run.stdout, re.MULTILINE))
    assert set(found) == {"poly", "ndiff", "pdiff"}, run.stdout + run.stderr
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("res, temp", [("high", 125), ("low", -40), ("high", -40), ("low", 125)])
def test_termination_materials_against_ngspice_on_the_kit_resistors(tmp_path, res, temp):
    # A second simulation: each kit resistor at the corner over itself at the typical corner and 27 C
    materials = stack.resistor_materials("sky130", str(PDK_ROOT))
    nominal = material_resistances(tmp_path, "nom", 27)
    corner = material_resistances(tmp_path, res, temp)
    for name, value in corner.items():
        ours = materials[name].factor(res, temp)
        print(f"{name} at res {res}, {temp} C: ngspice {value:.4f} / {nominal[name]:.4f} ohm = "
              f"{value / nominal[name]:.5f}; stack {ours:.5f}")
        assert value / nominal[name] == pytest.approx(ours, rel=0.002)


def test_a_material_whose_coefficients_moved_stops(copied_kit):
    edit(copied_kit / "sky130A" / stack.COMBINED_MODELS, "tc1 = {tc1rsn} tc2 = {tc2rsn}", "tc1 = {tc1rsp} tc2 = {tc2rsn}")
    with pytest.raises(stack.StackError, match="res_generic_nd: no line holds"):
        stack.resistor_materials("sky130", str(copied_kit))


def test_a_garbled_sheet_resistance_stops(copied_kit):
    edit(copied_kit / "sky130A" / stack.COMBINED_PARAMETERS["high"], "sw_rp1 = {48.2+corner_factor*7.399999999999999}",
         "sw_rp1 = {48.2+corner_factor*seven}")
    with pytest.raises(stack.StackError, match="sw_rp1"):
        stack.resistor_materials("sky130", str(copied_kit))
