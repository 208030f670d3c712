"""padesd against hand calculations"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAK_DECK = ROOT / "build/benches/leak.spice"
PAD_DECK = ROOT / "build/benches/pad.spice"
NETLIST = ROOT / "build/netlist/padesd.spice"

BOLTZMANN_EV = 8.617333262e-5
EPSILON_OX = 3.9 * 8.854e-12


def run_deck(deck, folder, temp):
    """Run a bench deck outside signoff at tt and temp, one thread; return its output."""
    assert deck.is_file(), f"{deck} is missing: make test builds the benches before pytest"
    if shutil.which("ngspice") is None:
        pytest.fail("missing tool: ngspice")
    text = deck.read_text()
    assert ".param vdd=3.3" in text and ".control" in text, f"{deck}: not the bench that this test reads"
    text = text.replace(".param vdd=3.3", f".param vdd=3.3\n.temp {temp:g}", 1)
    text = text.replace(".control", ".control\nset num_threads=1", 1)
    (folder / "deck.sp").write_text(text)
    # Bin the kit's cards by finger width, as signoff's runs do
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "aborted" not in log, log[-2000:]
    return log


def instance(name):
    """{key: value} of one instance card of the padesd netlist."""
    for line in NETLIST.read_text().splitlines():
        if line.startswith(name + " "):
            return {k.lower(): v for k, v in re.findall(r"(\w+)=([^\s']+)", line)}
    raise AssertionError(f"{NETLIST}: no instance {name}")


# ---------------------------------------------------------------- leakage

def diode_reverse(area_um2, perimeter_um, temp_c):
    """Saturation current of the down-diode's card (diode_pw2nd_05v5) at temp_c, in A.

    The card: js 2.75e-15 and jsw 6e-16 (the netlist's area and perimeter taken as plain numbers),
    n 1.2928, eg 1.05 eV, xti 2, tref 30 C. ngspice scales the area part with n and the sidewall part
    with an emission coefficient of 1. At 125 C, area 100 and perimeter 202:
      area:     2.75e-13 * exp((398.15/303.15 - 1) * 1.05 / (1.2928 * 0.034310)) * 1.31338^(2/1.2928)
              = 2.75e-13 * 1667 * 1.5246 = 0.699 nA
      sidewall: 1.212e-13 * exp(0.31338 * 1.05 / 0.034310) * 1.31338^2 = 1.212e-13 * 14640 * 1.725 = 3.057 nA
    """
    t, t0 = temp_c + 273.15, 303.15
    vt = BOLTZMANN_EV * t
    area = 2.75e-15 * area_um2 * math.exp((t / t0 - 1) * 1.05 / (1.2928 * vt)) * (t / t0) ** (2 / 1.2928)
    side = 6e-16 * perimeter_um * math.exp((t / t0 - 1) * 1.05 / vt) * (t / t0) ** 2
    return area + side


def junction_reverse(ad_um2, pd_um, temp_c):
    """Saturation current of one nfet_g5v0d10v5 drain junction at temp_c, in A.

    The card (nhv_model, BSIM4, diomod 1): jss 3.75e-4 A/m2, jsws 5.84e-11 A/m, njs 1.0773,
    xtis 0.76, tnom 30 C, the band gap Eg(T) = 1.16 - 7.02e-4 T^2 / (T + 1108). At 125 C the
    factor over tnom is exp((Eg(303.15)/Vt(303.15) - Eg(398.15)/Vt(398.15) + 0.76 ln(1.31338)) / 1.0773)
    = exp((42.654 - 31.656 + 0.207) / 1.0773) = 32 900. For ad 29 um2 and pd 205.8 um:
    (3.75e-4 * 29e-12 + 5.84e-11 * 205.8e-6) * 32 900 = 0.754 nA.
    """
    t, t0 = temp_c + 273.15, 303.15

    def gap(temp):
        return 1.16 - 7.02e-4 * temp * temp / (temp + 1108)

    exponent = gap(t0) / (BOLTZMANN_EV * t0) - gap(t) / (BOLTZMANN_EV * t) + 0.76 * math.log(t / t0)
    return (3.75e-4 * ad_um2 * 1e-12 + 5.84e-11 * pd_um * 1e-6) * math.exp(exponent / 1.0773)


def drain_area(width, fingers):
    """ad and pd as the schematic gives them: int((nf+1)/2) drain stripes of 0.29 um."""
    stripes = (fingers + 1) // 2
    return stripes * width / fingers * 0.29, 2 * stripes * (width / fingers + 0.29)


def test_leakage_against_the_reverse_currents_of_the_cards(tmp_path):
    """The leak bench at tt and 125 C, at the point where no channel has a voltage across it.

    The pad, VT and INB at 3.3 V and SEL low: MT and the mux's channel A sit at 3.3 V on both sides,
    so the pad's current is the down-diode's reverse current and the reverse currents of the nfet
    drains on PAD's nodes (MTN1 and MTN2 on MID, MNA's input side on A); the pfets' junctions and the
    up-diode have no voltage across them.
    """
    print("leak: tt, 125 C, the point with only junctions in reverse")
    log = run_deck(LEAK_DECK, tmp_path, 125)
    points = {tuple(float(v) for v in line.split()[1:5]): float(line.split()[5])
              for line in log.splitlines() if line.startswith("leak_point")}
    measured = abs(points[(3.3, 3.3, 0.0, 1.0)])

    down = instance("XDDN")
    hand = diode_reverse(float(down["area"]), float(down["perim"]), 125)
    for name in ("XMTN1", "XMTN2"):
        card = instance(name)
        hand += junction_reverse(*drain_area(float(card["w"]), int(card["nf"])), 125)
    hand += junction_reverse(*drain_area(100, 10), 125)   # tgmux2's MNA, W 100 nf 10
    print(f"leak: bench {measured * 1e9:.3f} nA, cards {hand * 1e9:.3f} nA")
    assert 0.5 <= measured / hand <= 2.0


# ---------------------------------------------------------------- termination

def strong_inversion_ron(vth0, k1, k2, u0, ua, ub, uc, toxe, rdsw, lint, wint, width, length, fingers,
                         vgs, vsb):
    """On-resistance near zero Vds from a BSIM4 card's long-channel terms, in ohm.

    Threshold with body effect, Vth = vth0 + k1 (sqrt(phis + vsb) - sqrt(phis)) - k2 vsb, with
    phis = 0.4 + Vt ln(ndep / ni) = 0.8208 V for ndep 1.7e17; mobility of mobmod 0,
    u0 / (1 + (ua - uc vsb) (Vov + 2 Vth) / toxe + ub ((Vov + 2 Vth) / toxe)^2); the channel
    1 / (mu Cox Weff / Leff Vov) and rdsw / Weff in series. Short-channel threshold shifts and
    the moderate-inversion smoothing of the card are left out.
    """
    phis = 0.8208
    vth = vth0 + k1 * (math.sqrt(phis + vsb) - math.sqrt(phis)) - k2 * vsb
    overdrive = vgs - vth
    assert overdrive > 0, f"no strong inversion: Vgs {vgs} V, Vth {vth:.3f} V"
    field = (overdrive + 2 * vth) / toxe
    mobility = u0 / (1 + (ua - uc * vsb) * field + ub * field * field)
    w_eff = fingers * (width / fingers - 2 * wint)
    l_eff = length - 2 * lint
    channel = 1 / (mobility * EPSILON_OX / toxe * w_eff / l_eff * overdrive)
    return channel + rdsw * 1e-6 / w_eff


def nfet_ron(vgs, vsb):
    # nhv_model.21 (L 0.5 to 0.6 um, finger 7 to 15 um) of sky130_fd_pr__nfet_g5v0d10v5, tt
    return strong_inversion_ron(0.758815, 0.88325, 2.13933e-2, 2.12034e-2, -1.220513e-10, -2.169597e-18,
                                6.6204e-11, 1.16e-8, 724.62, 7.6507e-8, 2.1346e-8, 400e-6, 0.5e-6, 40, vgs, vsb)


def pfet_ron(vsg, vbs):
    # phv_model.21 (the same bin) of sky130_fd_pr__pfet_g5v0d10v5, tt, magnitudes
    return strong_inversion_ron(0.753132, 0.487482, 3.09905e-2, 1.10187e-2, 3.12154e-9, -3.876447e-18,
                                9.057452e-12, 1.175e-8, 788.47, 4.5375e-8, 1.2277e-8, 1000e-6, 0.5e-6, 100, vsg, vbs)


def rt_hand():
    """RT from the generic poly's sheet resistance at tt (48.2 ohm/sq) times its squares."""
    card = instance("XRT")
    return 48.2 * float(card["l"]) / float(card["w"])


@pytest.fixture(scope="module")
def termination(tmp_path_factory):
    log = run_deck(PAD_DECK, tmp_path_factory.mktemp("pad"), 27)
    return {k: float(v) for k, v in re.findall(r"^(rterm_level\d_ohm) = (\S+)$", log, re.MULTILINE)}


def test_termination_at_the_low_rail_against_sheet_resistance_and_hand_ron(termination):
    """At 0 V only MT's nfet conducts, with 3.3 V of gate drive and no body bias."""
    hand = rt_hand() + nfet_ron(3.3, 0.0)
    print(f"termination at 0 V, tt: bench {termination['rterm_level0_ohm']:.2f} ohm, hand {hand:.2f} ohm")
    assert termination["rterm_level0_ohm"] == pytest.approx(hand, rel=0.15)


def test_termination_at_mid_rail_against_sheet_resistance_and_hand_ron(termination):
    """At 1.65 V both of MT's devices conduct with 1.65 V of gate drive and 1.65 V of body bias."""
    ron = 1 / (1 / nfet_ron(1.65, 1.65) + 1 / pfet_ron(1.65, 1.65))
    hand = rt_hand() + ron
    print(f"termination at 1.65 V, tt: bench {termination['rterm_level2_ohm']:.2f} ohm, hand {hand:.2f} ohm")
    assert termination["rterm_level2_ohm"] == pytest.approx(hand, rel=0.15)
