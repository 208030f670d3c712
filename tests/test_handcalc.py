"""Hand calculations of tgmux2 against ngspice."""

import cmath
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from gibbon_coil import measure

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIB = KIT / "sky130.lib.spice"
MODELS = KIT / "continuous" / "models_fet.spice"
TT_PARAMETERS = KIT / "continuous" / "parameters_fet_tt.spice"
EXTRACTED = ROOT / "build" / "extracted" / "tgmux2.spice"
ISO_DECK = ROOT / "build" / "benches" / "iso.spice"

VDD = 3.3
MID = VDD / 2
DV = 0.01  # volts across the switch for Ron, as in the ron bench
CL = 0.5e-12  # the specification's load on OUT
RS = 50.0  # source and hold resistance of the iso bench
FREQ = 1e9
# ngbehavior=hsa as in the kit's spinit and in signoff's runs: ngspice then bins a device by
# its finger width W/nf, which is what the model card's wmin/wmax mean.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
DEVICES = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
CARDS = {"n": "nhv_model", "p": "phv_model"}


# --- running ngspice -----------------------------------------------------------------------------

def need(path, how):
    if not path.is_file():
        pytest.fail(f"{path} is missing: {how}", pytrace=False)


def ngspice(folder, deck, spiceinit=SPICEINIT):
    """Run deck in folder; return every `name = number` that it prints. Any error fails the test.

    With spiceinit None the deck runs as the topology study runs its own, with no .spiceinit.
    """
    folder.mkdir(parents=True, exist_ok=True)
    if spiceinit is not None:
        (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice failed in {folder}: {(errors or ['exit %d' % result.returncode])[0]}", pytrace=False)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)}


def with_cell(netlist):
    return f".lib {LIB} tt\n.include {netlist}\n"


def ron_sim(folder, netlist, channel, level):
    """Ron of one channel (0 = A, 1 = B) at an input level, both inputs at that level, OUT 10 mV
    towards mid-rail: the ron bench's condition at one point."""
    offset = DV if level < MID else -DV
    source = "va" if channel == 0 else "vb"
    deck = f"""* Ron of tgmux2 channel {channel} at {level} V
{with_cell(netlist)}x1 A B SEL OUT VDD 0 tgmux2
Vdd VDD 0 {VDD}
Vsel SEL 0 {VDD if channel == 0 else 0}
Va A 0 {level}
Vb B 0 {level}
Vo OUT 0 {level + offset}
.control
op
let ron_ohm = {offset} / i({source})
print ron_ohm
.endc
.end
"""
    return ngspice(folder, deck)["ron_ohm"]


# --- the kit's model card ------------------------------------------------------------------------

def joined_lines(path):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def tt_parameters():
    """The tt corner's .params that the card's braced values use. Each is {expression} followed by a
    Monte Carlo term that MC_PR_SWITCH = 0 in the tt section switches off; only the braces count."""
    names = {"corner_factor": 1.0}
    for line in joined_lines(TT_PARAMETERS):
        match = re.match(r"\.param\s+(\w+)\s*=\s*\{([^}]*)\}", line)
        if match:
            names[match[1]] = kit_value(match[2], names)
    return names


def kit_value(text, names):
    """A number or a braced arithmetic expression over known names."""
    text = text.strip().strip("{}")
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise ValueError(f"not plain arithmetic: {text!r}")
    for name in re.findall(r"(?<![\w.])[A-Za-z_]\w*", text):  # names, not the E of 1.7E17
        if name not in names:
            raise ValueError(f"{name} is not a known parameter in {text!r}")
    return float(eval(text, {"__builtins__": {}}, dict(names)))


def model_bins(base):
    """{bin name: {parameter: text}} for every .model BASE.N in the kit's FET file."""
    bins = {}
    for line in joined_lines(MODELS):
        match = re.match(rf"\.model\s+({re.escape(base)}\.\d+)\s+[np]mos\b(.*)", line, re.I)
        if match:
            bins[match[1]] = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match[2])}
    return bins


def card_for(kind, length_um, finger_um):
    """The one bin of the card whose lmin <= L < lmax and wmin <= W/nf < wmax (SI units in the card)."""
    found = [card for card in model_bins(CARDS[kind]).values()
             if float(card["lmin"]) <= length_um * 1e-6 * (1 + 1e-9) and length_um * 1e-6 < float(card["lmax"])
             and float(card["wmin"]) <= finger_um * 1e-6 * (1 + 1e-9) and finger_um * 1e-6 < float(card["wmax"])]
    assert len(found) == 1, f"{len(found)} bins of {CARDS[kind]} for L = {length_um} um, W/nf = {finger_um} um"
    return found[0]


# --- the mux's devices ---------------------------------------------------------------------------

def size_um(text):
    """A W or L as the netlist gives it: plain numbers are um (the kit sets scale = 1u); a 'u' suffix too."""
    text = text.strip("'\"")
    if text.lower().endswith("u"):
        return float(text[:-1])
    value = float(text)
    assert value > 1e-3, f"a size of {text} reads as metres, which this parser does not expect"
    return value


def channel_devices(netlist, pin_a, pin_b):
    """[(kind, W um, L um, nf)] of every n or p g5v0d10v5 device between two nets of the cell."""
    found = []
    for line in joined_lines(netlist):
        fields = line.split()
        models = [index for index, field in enumerate(fields) if field in DEVICES.values()]
        if not fields or fields[0][0] not in "XxMm" or not models:
            continue
        drain, _, source, _ = fields[models[0] - 4:models[0]]
        if {drain, source} != {pin_a, pin_b}:
            continue
        values = dict(re.findall(r"(\w+)=('[^']*'|\S+)", " ".join(fields[models[0] + 1:])))
        values = {key.lower(): value for key, value in values.items()}
        count = float(values.get("m", "1")) * float(values.get("mult", "1"))
        kind = "n" if fields[models[0]] == DEVICES["n"] else "p"
        for _ in range(round(count)):
            found.append((kind, size_um(values["w"]), size_um(values["l"]), int(float(values.get("nf", "1")))))
    return found


def square_law_conductance(kind, width_um, length_um, nf, vgs, vsb, names):
    """G = u0 * Cox * (Weff / Leff) * (Vgs - Vt), Vt with body effect, from the card's own numbers.

    Leff = L - 2 LINT, Weff = nf (W/nf - 2 WINT). VTH0, K2 and U0 are binned as the card asks:
    P = P0 + PL / Leff + PW / Weff + PP / (Leff Weff) (binunit 2: metres). The body effect is
    gamma (sqrt(Phis + Vsb) - sqrt(Phis)) + K2 Vsb with gamma = K1 sqrt(1 + LPEB / Leff), BSIM4's
    first-order form; Phis = 0.4 + Vtm0 ln(NDEP / ni) + PHIN at TNOM, as BSIM4 computes it.
    At tt the subcircuit's delvto is zero (no corner shift, MC_MM_SWITCH = 0).
    """
    card = card_for(kind, length_um, width_um / nf)
    number = lambda key, default=None: kit_value(card[key], names) if key in card else default
    for key in ("ll", "lw", "lwl", "wl", "ww", "wwl"):
        assert number(key, 0.0) == 0.0, f"the card has {key}; Leff and Weff here would omit it"
    scale = 1e-6 if number("binunit", 0) == 1 else 1.0
    leff = length_um * 1e-6 - 2 * number("lint")
    weff = width_um / nf * 1e-6 - 2 * number("wint")

    def binned(key):
        return (number(key) + number("l" + key, 0.0) * scale / leff + number("w" + key, 0.0) * scale / weff
                + number("p" + key, 0.0) * scale * scale / (leff * weff))

    def binned_or_plain(key):
        return binned(key) if any("lwp"[i] + key in card for i in range(3)) else number(key)

    tnom = number("tnom") + 273.15
    vtm0 = 1.380649e-23 * tnom / 1.602176634e-19
    eg0 = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108.0)
    ni = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - eg0 / (2 * vtm0))
    phis = 0.4 + vtm0 * math.log(number("ndep") / ni) + number("phin", 0.0)
    gamma = binned_or_plain("k1") * math.sqrt(1 + number("lpeb", 0.0) / leff)
    vt = abs(binned_or_plain("vth0")) + gamma * (math.sqrt(phis + vsb) - math.sqrt(phis)) + binned_or_plain("k2") * vsb
    u0 = binned_or_plain("u0")
    u0 = u0 * 1e-4 if u0 > 1 else u0  # BSIM4 reads U0 > 1 as cm^2/Vs
    cox = number("epsrox") * 8.8541878128e-12 / number("toxe")
    assert vgs > vt, f"{kind}fet is off in the square law: Vgs {vgs} V, Vt {vt:.3f} V"
    return u0 * cox * (nf * weff / leff) * (vgs - vt), vt


def square_law_ron(devices, level):
    """1 / (Gn + Gp) of a selected channel with both ends at level: n gate at VDD, body at 0;
    p gate at 0, body at VDD."""
    names = tt_parameters()
    total, parts = 0.0, {}
    for kind, width, length, nf in devices:
        if kind == "n":
            g, vt = square_law_conductance("n", width, length, nf, VDD - level, level, names)
        else:
            g, vt = square_law_conductance("p", width, length, nf, level, VDD - level, names)
        total += g
        parts.setdefault(kind, [0.0, vt])[0] += g
    return 1.0 / total, parts


# --- (a) Ron at tt and mid-rail ------------------------------------------------------------------
#
# Worked at 1.65 V on channel A (W = 100 um, nf = 10 and W = 250 um, nf = 25, L = 0.5 um; each
# finger 10 um, so the bins nhv_model.21 and phv_model.21, as ngspice picks them under hsa):
#   Cox  = 3.9 e0 / TOXE:   n 2.98 mF/m^2 (11.6 nm),  p 2.94 mF/m^2 (11.75 nm)
#   Leff = 0.347 um (n), 0.409 um (p); Weff = 9.957 um and 9.975 um a finger
#   n: VTH0 0.806 V binned, gamma 0.88325 sqrt(1 - 0.2182/0.347) = 0.538, Phis 0.819 V, K2 -0.0335:
#      Vt = 0.806 + 0.538 (sqrt(2.469) - sqrt(0.819)) - 0.0335 * 1.65 = 1.110 V (ngspice: 1.140 V)
#      U0 0.0494 m^2/Vs binned: Gn = 0.0494 * 2.98e-3 * (99.57 / 0.347) * (1.65 - 1.110) = 22.8 mS
#   p: |VTH0| 1.010 V binned, gamma 0.598, K2 0.0385: |Vt| = 1.472 V (ngspice: 1.31 V)
#      U0 0.0200: Gp = 0.0200 * 2.94e-3 * (249.4 / 0.409) * (1.65 - 1.472) = 6.4 mS
#   Ron = 1 / (22.8 + 6.4) mS = 34 ohm; ngspice on the schematic gives 45.1 ohm (ratio 0.76).
# The square law reads low because it leaves out: the series resistance (RDSW = 725 ohm um
# over 100 um, about 7 ohm, and the diffusion sheet RSH NRS, about 2.6 ohm, on the n device
# alone); mobility degradation, U0 / (1 + (UA + UC Vbs) E + UB E^2) with E = (Vgsteff + 2 Vth) / TOXE,
# about 14% on the n device at this bias; and the smoothing of Vgs - Vt (Vgsteff), which matters
# here since the p device has only 0.18 V of overdrive, so its narrow-width and short-channel
# threshold terms (0.16 V in ngspice's favour) move Gp by more than half.

def test_ron_extracted_tt_midrail_against_square_law(tmp_path):
    need(EXTRACTED, "run `signoff extract signoff/coilpad.toml tgmux2` once the layout exists")
    devices = channel_devices(EXTRACTED, "A", "OUT")
    assert {kind for kind, *_ in devices} == {"n", "p"}, f"channel A of {EXTRACTED} has {devices}"
    simulated = ron_sim(tmp_path, EXTRACTED, channel=0, level=MID)
    estimate, parts = square_law_ron(devices, MID)
    print(f"Ron at tt, {MID} V: ngspice on the extraction {simulated:.2f} ohm, square law {estimate:.2f} ohm "
          f"(Gn {parts['n'][0] * 1e3:.2f} mS at Vt {parts['n'][1]:.3f} V, Gp {parts['p'][0] * 1e3:.2f} mS "
          f"at |Vt| {parts['p'][1]:.3f} V), ratio {estimate / simulated:.3f}")
    # The square law reads about 0.77 of ngspice (comment above); the band holds that and
    # leaves a factor of 2 either way outside it (0.39 and 1.55 both fail).
    assert 0.6 <= estimate / simulated <= 1.3


# --- (b) off isolation against a divider ---------------------------------------------------------
#
# The deselected input X couples into the output by two paths. One is the off devices' overlap
# capacitance. The other is larger: X moves the deselected pfet's gate SELB (or, for B, the nfet's)
# through its overlap, the inverter's on-resistance holds SELB only loosely, and SELB drives the
# selected channel's gate, whose channel capacitance (about W L Cox = 0.1 pF) couples into OUT and
# into the selected input S. That path is an RC one, so the coupling is not a pure capacitance:
# at tt, 1.65 V, A deselected, the schematic gives Y(OUT) = (-52 + 40j) uS and Y(S) = (-32 + 25j) uS
# for 1 V on X with OUT and S shorted. Im(Y)/w alone (6.3 fF) into 0.5 pF and 95 ohm gives
# -48.8 dB against the bench's -43.3 dB: 5.5 dB short, which is why both parts of Y are kept.
#
# The divider, with the two short-circuit currents fed into the bench's output network
# (S held by RS to ground, Ron from S to OUT, CL on OUT; Zc = 1 / (j w CL)):
#   v(OUT) / v(X) = (Y_out (RS + Ron) + Y_s RS) Zc / (RS + Ron + Zc)
# At the schematic's worst point (A deselected, 1.65 V): Ron 45.1 ohm, Zc = -318j ohm,
#   Y_out (RS + Ron) + Y_s RS = (-52.2 + 39.8j) uS * 95.1 + (-31.8 + 24.6j) uS * 50
#                             = (-6.55 + 5.01j) mV per volt, magnitude 8.25e-3;
#   |Zc / (RS + Ron + Zc)| = 318 / |95.1 - 318j| = 0.958;
#   8.25e-3 * 0.958 = 7.90e-3 -> -42.0 dB against the bench's -43.3 dB (1.2 dB high).
# It leaves out OUT's own capacitance to ground (the junctions and the channel of the selected
# switch, which load OUT beyond 0.5 pF and lower the bench's figure) and takes Ron at DC; on the
# schematic it stays within 1.4 dB of the bench at all six points (two inputs, three levels).

def iso_bench_deck(netlist):
    """The iso bench as netlisted, with the given cell in place of the schematic's copy and the
    kit's tt models in place of the deck's model line."""
    text = ISO_DECK.read_text()
    kept, inside = [], False
    for line in text.splitlines():
        if re.match(r"\.subckt\s+tgmux2\b", line, re.I):
            inside = True
        if not inside and not re.match(r"\.lib\b", line, re.I):
            kept.append(line)
        if inside and re.match(r"\.ends\b", line, re.I):
            inside = False
    assert kept[0].startswith("*"), "the deck's first line must be its title"
    return "\n".join([kept[0], with_cell(netlist).rstrip()] + kept[1:]) + "\n"


def coupling(folder, netlist, deselected, level):
    """Short-circuit currents (complex, A) into OUT and into the selected input for 1 V at 1 GHz on
    the deselected input, everything at the DC level."""
    selected = "vb" if deselected == 0 else "va"
    deck = f"""* coupling of tgmux2 from input {deselected} at {level} V
{with_cell(netlist)}x1 A B SEL OUT VDD 0 tgmux2
Vdd VDD 0 {VDD}
Vsel SEL 0 {0 if deselected == 0 else VDD}
Va A 0 dc {level} ac {1 if deselected == 0 else 0}
Vb B 0 dc {level} ac {1 if deselected == 1 else 0}
Vo OUT 0 dc {level}
.control
ac lin 1 {FREQ} {FREQ}
let yo_re = real(i(vo))
let yo_im = imag(i(vo))
let ys_re = real(i({selected}))
let ys_im = imag(i({selected}))
print yo_re yo_im ys_re ys_im
.endc
.end
"""
    got = ngspice(folder, deck)
    return complex(got["yo_re"], got["yo_im"]), complex(got["ys_re"], got["ys_im"])


def divider_db(y_out, y_sel, ron):
    zc = 1 / (1j * 2 * math.pi * FREQ * CL)
    return 20 * math.log10(abs((y_out * (RS + ron) + y_sel * RS) * zc / (RS + ron + zc)))


def test_divider_formula_on_a_pure_capacitance():
    # 10 fF into OUT only, Ron = 0: |jwC| / |1/RS + jwCL|, worked out here: 62.8 uS / |20 + 3.14j| mS = 3.10e-3, -50.2 dB.
    w = 2 * math.pi * FREQ
    y = 1j * w * 10e-15
    by_hand = 20 * math.log10(abs(y) / abs(1 / RS + 1j * w * CL))
    assert divider_db(y, 0, 0.0) == pytest.approx(by_hand, abs=1e-9)
    assert by_hand == pytest.approx(-50.2, abs=0.05)


def test_isolation_extracted_tt_against_divider(tmp_path):
    need(EXTRACTED, "run `signoff extract signoff/coilpad.toml tgmux2` once the layout exists")
    need(ISO_DECK, "run `make netlist`")
    bench = tmp_path / "bench"
    ngspice(bench, iso_bench_deck(EXTRACTED))
    table = bench / measure.ISO_FILE
    bench_db, level, deselected = measure.worst_iso(measure.iso_points(table, measure.read_table(table, measure.ISO_COLUMNS)))
    y_out, y_sel = coupling(tmp_path / "coupling", EXTRACTED, deselected, level)
    ron = ron_sim(tmp_path / "ron", EXTRACTED, channel=1 - deselected, level=level)
    estimate = divider_db(y_out, y_sel, ron)
    w = 2 * math.pi * FREQ
    print(f"iso at tt: bench {bench_db:.2f} dB (input {deselected} deselected, {level} V); "
          f"Y(OUT) {y_out * 1e6:.2f} uS ({abs(y_out) / w * 1e15:.2f} fF), Y(S) {y_sel * 1e6:.2f} uS, "
          f"Ron {ron:.1f} ohm; divider {estimate:.2f} dB, {estimate - bench_db:+.2f} dB off; "
          f"phase of Y(OUT) {math.degrees(cmath.phase(y_out)):.0f} deg")
    # 2x is 6 dB; 3 dB catches it.
    assert abs(estimate - bench_db) <= 3.0
