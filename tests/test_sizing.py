# Sizing checks

import math
import os
import pathlib
import re

import pytest

from fairload import sizing
from fairload.sizing import SizingError

# Pick f0 so that w0 = 1e10 rad/s, which keeps the hand arithmetic short
OMEGA = 1e10
F_ROUND = OMEGA / (2.0 * math.pi)


def rel(expected):
    return pytest.approx(expected, rel=1e-6)


def parallel(*impedances):
    return 1.0 / sum(1.0 / z for z in impedances)


def inductor(l, omega):
    return 1j * omega * l


def capacitor(c, omega):
    return 1.0 / (1j * omega * c)


# Load line

def test_choke_resistance():
    # 2*pi * 2.44e9 * 2.5e-9 / 10 = 2*pi * 6.1 / 10 = 3.832743 ohm
    assert sizing.choke_resistance(2.5e-9) == rel(3.832743)


def test_dbm_round_trip():
    # 10.5 dBm = 10^1.05 mW = 11.220185 mW
    assert sizing.dbm_to_w(10.5) == rel(11.220185e-3)
    assert sizing.w_to_dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert sizing.w_to_dbm(sizing.dbm_to_w(10.5)) == rel(10.5)


def test_ropt_with_choke_drop():
    # swing = 1.7 - 0.8 - 4 * 0.018 = 0.828 V, swing^2 = 0.685584 V^2
    # 2 * Popt = 2 * 11.220185 mW = 22.440369 mW
    # Ropt = 0.685584 / 0.022440369 = 30.551369 ohm
    popt = sizing.dbm_to_w(10.5)
    assert sizing.ropt(1.7, 0.8, 4.0, 0.018, popt) == rel(30.551369)


def test_ropt_without_choke_drop():
    # swing = 1.7 - 0.8 = 0.9 V, Ropt = 0.81 / 0.022440369 = 36.095663 ohm
    popt = sizing.dbm_to_w(10.5)
    assert sizing.ropt(1.7, 0.8, 0.0, 0.018, popt) == rel(36.095663)
    assert sizing.ropt(1.7, 0.8, 4.0, 0.0, popt) == rel(36.095663)


def test_choke_drop_changes_ropt_by_expected_amount():
    # (0.81 - 0.685584) / 0.022440369 = 0.124416 / 0.022440369 = 5.544294 ohm
    # ratio (0.9 / 0.828)^2 = 1.181474
    popt = sizing.dbm_to_w(10.5)
    with_drop = sizing.ropt(1.7, 0.8, 4.0, 0.018, popt)
    without_drop = sizing.ropt(1.7, 0.8, 0.0, 0.018, popt)
    assert without_drop - with_drop == rel(5.544294)
    assert without_drop / with_drop == rel(1.181474)


# Output network, drain 24.5 ohm, RL 50 ohm, Lout 10 nH, w0 = 1e10, Cd = 1 pF

Q = 10.0


def lossy(l, omega):
    # Series loss of ind_q10, omega * l / Q at f0
    return complex(omega * l / Q, omega * l)


def output_round():
    return sizing.output_network(24.5, 1e-12, F_ROUND, r_load=50.0, l_choke=2.3e-9,
                                 l_trap=1e-9, l_second=3e-9, l_out=10e-9)


def output_default():
    return sizing.size_all()["output"]


def match_impedance(net, r_load, l_out, omega, scale=1.0, c_wire=0.0):
    load = parallel(r_load, lossy(l_out, omega))
    arm = lossy(net["l_second"], omega) + capacitor(scale * net["c_series"], omega) + load
    node = parallel(capacitor(scale * net["c_shunt"] + c_wire, omega), arm)
    return lossy(net["l_series"], omega) + node


def drain_impedance(net, c_drain, r_load, l_out, omega, c_wire=0.0):
    trap = lossy(net["l_trap"], omega) + capacitor(net["c_trap"], omega)
    return parallel(capacitor(c_drain, omega), lossy(net["l_choke"], omega), trap,
                    match_impedance(net, r_load, l_out, omega, c_wire=c_wire))


DEFAULT_CASE = (sizing.C_DRAIN_OUT + sizing.C_WIRE_DRAIN, 50.0, 15e-9,
                2.0 * math.pi * 2.44e9, sizing.C_WIRE_TAP)


def test_output_network_presents_drain_target():
    print("checking drain impedance of the round case")
    z = drain_impedance(output_round(), 1e-12, 50.0, 10e-9, OMEGA)
    assert z.real == rel(24.5)
    assert abs(z.imag) < 1e-6 * 24.5


def test_output_network_default_case():
    print("checking drain impedance of the default case, Q = 10 inductors")
    z = drain_impedance(output_default(), *DEFAULT_CASE)
    assert z.real == rel(sizing.R_DRAIN)
    assert z.imag == pytest.approx(sizing.X_DRAIN, abs=1e-6 * sizing.R_DRAIN)


def test_output_network_counts_inductor_loss():
    # The T sized for lossless inductors gives 22.3 ohm, not 24.5 ohm, once the
    # inductors have their Q = 10 loss
    print("checking that the Q = 10 loss changes the sized T")
    lossless = sizing.output_network(24.5, 1e-12, F_ROUND, l_choke=2.3e-9,
                                     l_second=3e-9, l_out=10e-9, q=1e9)
    z = drain_impedance(lossless, 1e-12, 50.0, 10e-9, OMEGA)
    assert abs(z.real - 24.5) > 0.05 * 24.5


def test_output_trap():
    # Ct = 1 / ((2e10)^2 * 1e-9) = 2.5 pF
    net = output_round()
    assert net["l_trap"] == 1e-9
    assert net["f_trap"] == rel(2.0 * F_ROUND)
    assert net["c_trap"] == rel(2.5e-12)

    net = output_default()
    f_trap = 1.0 / (2.0 * math.pi * math.sqrt(net["l_trap"] * net["c_trap"]))
    assert f_trap == rel(sizing.F_TRAP)


def test_output_network_reports_its_match_and_loss():
    print("checking the T's own impedance and its loss")
    c_drain, r_load, l_out, omega, c_wire = DEFAULT_CASE
    net = output_default()
    z = match_impedance(net, r_load, l_out, omega, c_wire=c_wire)
    assert z.real == rel(net["r_match"])
    assert z.imag == pytest.approx(net["x_match"], abs=1e-6 * net["r_match"])

    # Follow 1 V at the drain to the load
    load = parallel(r_load, lossy(l_out, omega))
    arm = lossy(net["l_second"], omega) + capacitor(net["c_series"], omega) + load
    node = parallel(capacitor(net["c_shunt"] + c_wire, omega), arm)
    v_out = node / z * load / arm
    z_drain = drain_impedance(net, *DEFAULT_CASE)
    loss = (abs(v_out) ** 2 / r_load) / (1.0 / z_drain).real
    assert net["loss_db"] == rel(-10.0 * math.log10(loss))


# Both MIMs of the T scaled by 1.1 and 0.9, as between the MIM corners. The T
# moves at second order only (1.1 % to 1.2 % down either way), while the old
# low-pass T of Ropt 25 ohm through Rv 60 ohm (L1 2.9580399 nH, C 2.7173826 pF,
# L2 2.7360680 nH, block 20 pF), lossless, moves to 21.41 and 29.19 ohm.
MIM_SHIFT_BOUND = 0.015


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_output_network_holds_over_mim_scale(scale):
    print(f"checking the T's resistance with both MIMs scaled by {scale:g}")
    net = output_round()
    nominal = match_impedance(net, 50.0, 10e-9, OMEGA).real
    z = match_impedance(net, 50.0, 10e-9, OMEGA, scale)
    assert abs(z.real / nominal - 1.0) < MIM_SHIFT_BOUND

    c_drain, r_load, l_out, omega, c_wire = DEFAULT_CASE
    net = output_default()
    z = match_impedance(net, r_load, l_out, omega, scale, c_wire)
    assert abs(z.real / net["r_match"] - 1.0) < MIM_SHIFT_BOUND


def test_output_network_null_over_mim_scale():
    print("checking the first-order change of the T's resistance")
    c_drain, r_load, l_out, omega, c_wire = DEFAULT_CASE
    net = output_default()
    step = 1e-4
    up = match_impedance(net, r_load, l_out, omega, 1.0 + step, c_wire).real
    down = match_impedance(net, r_load, l_out, omega, 1.0 - step, c_wire).real
    assert abs((up - down) / (2.0 * step)) < 1e-6 * net["r_match"]


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_old_output_t_follows_mim_scale(scale):
    print(f"checking the old T's resistance with both caps scaled by {scale:g}")
    arm2 = (inductor(2.7360680e-9, OMEGA) + capacitor(scale * 20e-12, OMEGA)
            + 50.0)
    node = parallel(capacitor(scale * 2.7173826e-12, OMEGA), arm2)
    z = inductor(2.9580399e-9, OMEGA) + node
    assert abs(z.real / 25.0 - 1.0) > 5 * MIM_SHIFT_BOUND


# Drawn output network against the sizing script

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_NGSPICE = KIT / "libs.tech/ngspice"
NETLIST = pathlib.Path(__file__).resolve().parent.parent / "circuits/output_match.sp"
DRAWN_TOLERANCE = 0.05

# Instances of output_match and the sizing values that they draw
DRAWN_NAMES = {
    "xlch": "l_choke",
    "xltrap": "l_trap",
    "xctrap": "c_trap",
    "xl1": "l_series",
    "xcsh": "c_shunt",
    "xl2": "l_second",
    "xcblk": "c_series",
    "xlout": "l_out",
    "cw_n1": "c_wire",
}

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def kit_parameters(path, names):
    """Values of .param names in one kit file, in the file's own units."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\+?\s*(\w+)\s*=\s*([^\s;]+)", line)
        if match and match.group(1) in names:
            found[match.group(1)] = spice_number(match.group(2))
    missing = set(names) - set(found)
    if missing:
        raise AssertionError(f"{path} has no {sorted(missing)}")
    return found


def mim_formula():
    """The kit's typical MIM capacitance, in F, as a function of w and l in um."""
    # Follow the capacitor library to the model of cap_mim_m3_1
    library = KIT_NGSPICE / "capacitors/sky130_fd_pr__model__cap_mim.model.spice"
    included = re.search(r'\.include\s+"([^"]*sky130_fd_pr__cap_mim_m3_1\.model\.spice)"',
                         library.read_text())
    assert included, f"{library} does not include the cap_mim_m3_1 model"
    model = " ".join((library.parent / included.group(1)).resolve().read_text().split())

    # Check the area and perimeter terms that the conversion below assumes
    for term in ("wc = 'w+m3_dw*1e6+tol_m3*1e6'", "lc = 'l+m3_dw*1e6+tol_m3*1e6'",
                 "carea = 'camimc*(wc)*(lc)'", "cperim = 'cpmimc*((wc)+(lc))*2'",
                 "czero = 'carea + cperim+MC_MM_SWITCH"):
        assert term in model, f"the cap_mim_m3_1 model no longer has {term}"

    # Read the typical corner's coefficients
    caps = kit_parameters(KIT_NGSPICE / "r+c/res_typical__cap_typical__lin.spice",
                          ["camimc", "cpmimc"])
    widths = kit_parameters(KIT_NGSPICE / "sky130_fd_pr__model__r+c.model.spice", ["m3_dw"])
    tolerance = kit_parameters(KIT_NGSPICE / "r+c/res_typical__cap_typical.spice", ["tol_m3"])
    shrink = (widths["m3_dw"] + tolerance["tol_m3"]) * 1e6

    def capacitance(w, l):
        wc, lc = w + shrink, l + shrink
        return caps["camimc"] * wc * lc + caps["cpmimc"] * (wc + lc) * 2.0
    return capacitance


def drawn_values():
    """Element values of output_match as drawn, MIMs converted to F."""
    capacitance = mim_formula()
    lines = NETLIST.read_text().splitlines()
    begin = lines.index(".subckt output_match drn rfout vdd vss")
    end = lines.index(".ends output_match")
    values = {}
    for line in lines[begin + 1:end]:
        words = line.split("*", 1)[0].split()
        if not words:
            continue
        name = words[0].lower()
        assert name in DRAWN_NAMES, f"output_match has an unknown element: {line}"
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if words[3] == "ind_q10" and set(params) == {"l"}:
            value = spice_number(params["l"])
        elif words[3] == "sky130_fd_pr__cap_mim_m3_1" and set(params) == {"w", "l"}:
            value = capacitance(spice_number(params["w"]), spice_number(params["l"]))
        elif name.startswith("c") and len(words) == 4:
            value = spice_number(words[3])
        else:
            raise AssertionError(f"output_match has an unparsed line: {line}")
        assert DRAWN_NAMES[name] not in values, f"output_match draws {name} twice"
        values[DRAWN_NAMES[name]] = value
    missing = set(DRAWN_NAMES.values()) - set(values)
    assert not missing, f"output_match draws no {sorted(missing)}"
    return values


def test_mim_formula_against_hand_values():
    # 25 um square: wc = 24.975 um, 2 fF/um2 * 623.75 + 0.19 fF/um * 99.9 = 1.266482 pF
    capacitance = mim_formula()
    assert capacitance(25.0, 25.0) == rel(1.26648225e-12)


def test_drawn_output_network_matches_sizing():
    drawn = drawn_values()
    sized = dict(output_default(), c_wire=sizing.C_WIRE_TAP)
    for key, value in sorted(drawn.items()):
        print(f"checking {key}: drawn {value:.4g}, sized {sized[key]:.4g}")
        assert value == pytest.approx(sized[key], rel=DRAWN_TOLERANCE), key


# Interstage T, Rs 100 ohm, gate 25 ohm + 1 pF, Rv 125 ohm, w0 = 1e10

def interstage_round():
    return sizing.interstage_t(100.0, 25.0, 1e-12, F_ROUND, r_virtual=125.0)


def test_interstage_elements():
    # Q1 = sqrt(125/100 - 1) = 0.5, Q2 = sqrt(125/25 - 1) = 2
    # Cblock = 10 / (1e10 * 100) = 10 pF, reactance 10 ohm
    # L1 = (0.5 * 100 + 10) / 1e10 = 6 nH
    # gate cap reactance 1 / (1e10 * 1e-12) = 100 ohm
    # L2 = (2 * 25 + 100) / 1e10 = 15 nH
    # BC = (0.5 + 2) / 125 = 0.02 S, C = 2 pF
    net = interstage_round()
    assert net["q1"] == rel(0.5)
    assert net["q2"] == rel(2.0)
    assert net["c_block"] == rel(10e-12)
    assert net["l1"] == rel(6e-9)
    assert net["l2"] == rel(15e-9)
    assert net["c_shunt"] == rel(2e-12)


def source_impedance(net, r_gate, c_gate, omega):
    gate = inductor(net["l2"], omega) + r_gate + capacitor(c_gate, omega)
    node = parallel(capacitor(net["c_shunt"], omega), gate)
    return capacitor(net["c_block"], omega) + inductor(net["l1"], omega) + node


def test_interstage_presents_source_resistance():
    print("checking D1 impedance of the round case and the default case")
    z = source_impedance(interstage_round(), 25.0, 1e-12, OMEGA)
    assert z.real == rel(100.0)
    assert abs(z.imag) < 1e-6 * 100.0

    omega = 2.0 * math.pi * 2.44e9
    net = sizing.interstage_t(100.0, 20.0, 0.6e-12, 2.44e9)
    assert net["r_virtual"] == rel(120.0)
    z = source_impedance(net, 20.0, 0.6e-12, omega)
    assert z.real == rel(100.0)
    assert abs(z.imag) < 1e-6 * 100.0


# Input match, gate 10 ohm + 1 pF, source 101 ohm, w0 = 1e10

def test_input_match_elements():
    # Q = 1 / (1e10 * 10 * 1e-12) = 10
    # Rp = 10 * (1 + 100) = 1010 ohm, Cp = 1 pF * 100 / 101 = 0.990099 pF
    # Qm = sqrt(1010 / 101 - 1) = 3
    # series C reactance 3 * 101 = 303 ohm, C = 1 / 3.03e12 = 0.330033 pF
    # L to resonate Cp = 1 / (1e20 * 0.990099e-12) = 10.1 nH
    # L-match shunt = 1010 / (3 * 1e10) = 33.666667 nH
    # 1 / L = 10/101 + 3/101 = 13/101 per nH, L = 7.7692308 nH
    # loss R = 10 * 1e10 * 7.7692308e-9 = 776.92308 ohm, Rp / loss R = 1.3
    # fraction lost = 1.3 / 2.3 = 0.5652174, loss = 10 log10(2.3) = 3.6172784 dB
    net = sizing.input_match(10.0, 1e-12, F_ROUND, r_source=101.0)
    assert net["r_parallel"] == rel(1010.0)
    assert net["c_parallel"] == rel(0.990099e-12)
    assert net["q_match"] == rel(3.0)
    assert net["c_series"] == rel(0.330033e-12)
    assert net["l_shunt"] == rel(7.7692308e-9)
    assert net["r_loss"] == rel(776.92308)
    assert net["loss_fraction"] == rel(0.5652174)
    assert net["loss_db"] == rel(3.6172784)


def input_impedance(net, r_gate, c_gate, omega):
    gate = r_gate + capacitor(c_gate, omega)
    node = parallel(inductor(net["l_shunt"], omega), gate)
    return capacitor(net["c_series"], omega) + node


@pytest.mark.parametrize("r_gate, c_gate, f0, r_source", [
    (10.0, 1e-12, F_ROUND, 101.0),
    (23.0, 0.2e-12, 2.44e9, 50.0),
])
def test_input_match_presents_source_resistance(r_gate, c_gate, f0, r_source):
    print(f"checking RFIN impedance for a {r_gate:g} ohm gate")
    net = sizing.input_match(r_gate, c_gate, f0, r_source=r_source)
    z = input_impedance(net, r_gate, c_gate, 2.0 * math.pi * f0)
    assert z.real == rel(r_source)
    assert abs(z.imag) < 1e-6 * r_source


# Whole run

def test_main_prints_every_value(capsys):
    sizing.main()
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ", 1) for line in lines if " = " in line)
    assert values["ropt"].endswith(" ohm")
    assert values["output.l_choke"].endswith(" nH")
    assert values["output.c_series"].endswith(" pF")
    assert values["output.f_trap"] == "4.73 GHz"
    assert values["output.l_second"].endswith(" nH")
    assert values["output.loss_db"].endswith(" dB")
    assert values["input.loss_db"].endswith(" dB")
    assert "interstage.c_shunt" in values


# Impossible and garbled input

POPT = 0.011220185


@pytest.mark.parametrize("args", [
    (1.7, 1.8, 4.0, 0.018, POPT),
    (1.7, 1.7, 4.0, 0.018, POPT),
], ids=["above", "equal"])
def test_ropt_rejects_knee_at_or_above_vdd(args):
    with pytest.raises(SizingError, match="vknee"):
        sizing.ropt(*args)


def test_ropt_rejects_headroom_eaten_by_choke():
    # 1.7 - 0.8 - 50 * 0.018 = 0 V, 1.7 - 0.8 - 60 * 0.018 = -0.18 V
    with pytest.raises(SizingError, match="no swing"):
        sizing.ropt(1.7, 0.8, 50.0, 0.018, POPT)
    with pytest.raises(SizingError, match="no swing"):
        sizing.ropt(1.7, 0.8, 60.0, 0.018, POPT)


@pytest.mark.parametrize("call", [
    lambda: sizing.ropt(1.7, 0.8, 4.0, 0.018, -0.01),
    lambda: sizing.ropt(1.7, 0.8, 4.0, 0.018, 0.0),
    lambda: sizing.w_to_dbm(-1e-3),
    lambda: sizing.ropt(1.7, 0.8, -4.0, 0.018, POPT),
    lambda: sizing.choke_resistance(2.5e-9, f0=-2.44e9),
    lambda: sizing.output_network(-25.0, 1e-12, F_ROUND),
    lambda: sizing.output_network(25.0, 1e-12, F_ROUND, l_out=0.0),
    lambda: sizing.output_network(25.0, 1e-12, F_ROUND, l_out=-15e-9),
], ids=["negative power", "zero power", "negative watts", "negative rchoke",
        "negative frequency", "negative ropt", "zero lout", "negative lout"])
def test_rejects_non_positive(call):
    with pytest.raises(SizingError, match="positive|negative"):
        call()


@pytest.mark.parametrize("call", [
    lambda: sizing.ropt(math.nan, 0.8, 4.0, 0.018, POPT),
    lambda: sizing.ropt(1.7, 0.8, 4.0, 0.018, math.inf),
    lambda: sizing.dbm_to_w(math.nan),
    lambda: sizing.output_network(25.0, math.nan, F_ROUND),
    lambda: sizing.output_network(25.0, 1e-12, F_ROUND, l_out=math.inf),
    lambda: sizing.input_match(10.0, 1e-12, math.nan),
], ids=["nan vdd", "inf power", "nan dbm", "nan drain cap", "inf lout", "nan f0"])
def test_rejects_non_finite(call):
    with pytest.raises(SizingError, match="finite"):
        call()


@pytest.mark.parametrize("call", [
    lambda: sizing.ropt("1.7", 0.8, 4.0, 0.018, POPT),
    lambda: sizing.choke_resistance("2.5n"),
    lambda: sizing.interstage_t(100.0, 25.0, 1e-12, "2.44e9"),
    lambda: sizing.input_match(None, 1e-12, F_ROUND),
    lambda: sizing.output_network(25.0, 1e-12, F_ROUND, r_load=True),
    lambda: sizing.output_network(25.0, 1e-12, F_ROUND, r_load=50 + 0j),
    lambda: sizing.output_network(25.0, 1e-12, F_ROUND, l_out="15n"),
], ids=["string vdd", "string inductance", "string f0", "none", "bool", "complex",
        "string lout"])
def test_rejects_non_numbers(call):
    with pytest.raises(SizingError, match="real number"):
        call()


def test_input_match_rejects_low_parallel_resistance():
    # Q = 1 / (1e10 * 20 * 10e-12) = 0.5, Rp = 20 * 1.25 = 25 ohm < 50 ohm
    with pytest.raises(SizingError, match="L-match"):
        sizing.input_match(20.0, 10e-12, F_ROUND)


def test_input_match_rejects_parallel_resistance_equal_to_source():
    # Q = 1 / (1e10 * 25 * 4e-12) = 1, Rp = 25 * 2 = 50 ohm
    with pytest.raises(SizingError, match="L-match"):
        sizing.input_match(25.0, 4e-12, F_ROUND)


@pytest.mark.parametrize("call", [
    lambda: sizing.interstage_t(100.0, 25.0, 1e-12, F_ROUND, r_virtual=90.0),
    lambda: sizing.interstage_t(20.0, 25.0, 1e-12, F_ROUND, r_virtual=22.0),
], ids=["below source", "below gate"])
def test_rejects_virtual_resistance_below_an_end(call):
    with pytest.raises(SizingError, match="r_virtual"):
        call()


@pytest.mark.parametrize("call", [
    lambda: sizing.output_network(50.0, 1e-12, F_ROUND),
    lambda: sizing.output_network(60.0, 1e-12, F_ROUND),
    lambda: sizing.output_network(30.0, 1e-12, F_ROUND, r_load=25.0),
], ids=["equal", "above", "small load"])
def test_output_network_rejects_ropt_at_or_above_load(call):
    with pytest.raises(SizingError, match="r_load"):
        call()


@pytest.mark.parametrize("kwargs, message", [
    ({"f_trap": 0.9 * F_ROUND}, "f_trap"),
    ({"x_drain": -30.0}, "first inductor"),
    ({"r_drain": 45.0}, "cannot step"),
    ({"q": 1.0}, "found no"),
], ids=["trap below f0", "negative first inductor", "no step down", "no solution"])
def test_output_network_rejects_unreachable_targets(kwargs, message):
    args = {"r_drain": 24.5, "c_drain": 1e-12, "f0": F_ROUND, "l_choke": 2.3e-9,
            "l_second": 3e-9, "l_out": 10e-9}
    args.update(kwargs)
    with pytest.raises(SizingError, match=message):
        sizing.output_network(**args)
