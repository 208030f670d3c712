"""gatepump schematic"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "xschem/gatepump.py"
SCHEMATIC = ROOT / "xschem/gatepump.sch"


def writer():
    spec = importlib.util.spec_from_file_location("gatepump_writer", WRITER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def mosfets():
    return [(name, kind, nodes) for kind, name, nodes, _ in writer().build() if kind in ("nfet", "pfet")]


def test_committed_schematic_is_the_writers_output():
    print(f"writing the schematic again from {WRITER.name}")
    module = writer()
    assert SCHEMATIC.read_text() == module.schematic(module.build()), \
        "xschem/gatepump.sch differs from its writer's output: run python3 xschem/gatepump.py"


def test_every_device_is_a_5v_device_or_a_kit_passive():
    kinds = {kind for kind, _, _, _ in writer().build()}
    assert kinds == {"nfet", "pfet", "cap", "res"}
    assert "model=nfet_g5v0d10v5" in SCHEMATIC.read_text() and "_01v8" not in SCHEMATIC.read_text()


@pytest.mark.parametrize("kind, supply, rail, flying", [("nfet", "VSS", "PN", "FN"), ("pfet", "VDD", "PP", "FP")],
                         ids=["nfets_below_vss", "pfets_above_vdd"])
def test_devices_beyond_a_supply_sit_in_that_rails_well(kind, supply, rail, flying):
    # PN and FN go below VSS, PP and FP above VDD: a device with a source or drain there has its body
    # on that pump's rail, and every other device of its kind has its body on the supply.
    for name, device_kind, (drain, gate, source, body) in mosfets():
        if device_kind != kind:
            continue
        if {rail, flying} & {drain, source}:
            assert body == rail, f"{name}: source or drain beyond {supply}, body on {body}"
        else:
            assert body == supply, f"{name}: body on {body}"


def test_targets_are_ratios_of_vdd():
    # VNEG's tap sits 7 units above PN and 5 below VDD, VPOS's 7 below PP and 5 above VSS, and both
    # meet REF, the middle of two units: PN = -VDD / 5 and PP = 6 VDD / 5.
    lengths = {name: sizes["L"] for kind, name, _, sizes in writer().build() if kind == "res"}
    unit = lengths["RREF1"] / 2
    assert lengths["RREF2"] == 2 * unit
    assert (lengths["RTN1"], lengths["RTN2"]) == (5 * unit, 7 * unit)
    assert (lengths["RTP1"], lengths["RTP2"]) == (7 * unit, 5 * unit)
    vdd = 3.3
    pn = (vdd / 2 - vdd * 7 / 12) / (1 - 7 / 12)
    pp = vdd / 2 * 12 / 5
    print(f"targets at 3.3 V: PN {pn:.3f} V, PP {pp:.3f} V")
    assert abs(pn + vdd / 5) < 1e-12 and abs(pp - 6 * vdd / 5) < 1e-12
