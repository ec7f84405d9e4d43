# Sizing checks

import math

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


# Output network, Ropt 24.5 ohm, RL 50 ohm, Lout 10 nH, w0 = 1e10, Cd = 1 pF

def output_round():
    return sizing.output_network(24.5, 1e-12, F_ROUND, r_load=50.0,
                                 l_trap=1e-9, l_out=10e-9)


def test_output_network_elements():
    # m = sqrt(24.5 / 50) = 0.7, w^2 * Lout = 1e20 * 10e-9 = 1e12
    # Cseries = 1 / (1e12 * 0.3) = 3.333333 pF, reactance -30 ohm
    # Cshunt = 1 / (1e12 * 0.7) = 1.4285714 pF, reactance -70 ohm
    # Lseries = 0.7 * 0.3 * 10 nH = 2.1 nH, reactance 21 ohm, Q = 21 / 24.5
    # 50 || j100 = j5000 / (50 + j100) = 40 + j20, then Cseries gives 40 - j10
    # -j70 || (40 - j10) = (-700 - j2800) / (40 - j80) = 24.5 - j21
    net = output_round()
    assert net["tap_fraction"] == rel(0.7)
    assert net["c_series"] == rel(3.3333333e-12)
    assert net["c_shunt"] == rel(1.4285714e-12)
    assert net["l_series"] == rel(2.1e-9)
    assert net["q_series"] == rel(0.8571429)
    assert net["l_out"] == 10e-9


def test_output_network_meets_insensitivity_condition():
    # x = 50 / 100 = 0.5, qa = 10 / 40 = 0.25
    # tan(atan 0.5 + atan 0.25) = 0.75 / (1 - 0.125) = 0.8571429 = Q
    net = output_round()
    load = parallel(50.0, inductor(10e-9, OMEGA))
    arm = load + capacitor(net["c_series"], OMEGA)
    x = load.imag / load.real
    qa = -arm.imag / arm.real
    assert x == rel(0.5)
    assert qa == rel(0.25)
    assert math.atan(net["q_series"]) == rel(math.atan(x) + math.atan(qa))


def test_output_trap_and_choke():
    # Ct = 1 / ((2e10)^2 * 1e-9) = 2.5 pF
    # Xt = 1e10 * 1e-9 - 1 / (1e10 * 2.5e-12) = 10 - 40 = -30 ohm
    # Ceq = -1 / (1e10 * -30) = 3.333333 pF
    # Lchoke = 1 / (1e20 * (1 + 3.333333) pF) = 2.3076923 nH
    net = output_round()
    assert net["l_trap"] == 1e-9
    assert net["c_trap"] == rel(2.5e-12)
    f_trap = 1.0 / (2.0 * math.pi * math.sqrt(net["l_trap"] * net["c_trap"]))
    assert f_trap == rel(2.0 * F_ROUND)
    assert net["l_choke"] == rel(2.3076923e-9)


def test_output_choke_cancels_drain_susceptance():
    net = output_round()
    trap = inductor(net["l_trap"], OMEGA) + capacitor(net["c_trap"], OMEGA)
    admittance = (1j * OMEGA * 1e-12
                  + 1.0 / inductor(net["l_choke"], OMEGA)
                  + 1.0 / trap)
    # Compare with the drain capacitor's own susceptance of 0.01 S
    assert abs(admittance.imag) < 1e-9 * 0.01


def match_impedance(net, r_load, l_out, omega, scale=1.0):
    load = parallel(r_load, inductor(l_out, omega))
    arm = capacitor(scale * net["c_series"], omega) + load
    tap = parallel(capacitor(scale * net["c_shunt"], omega), arm)
    return inductor(net["l_series"], omega) + tap


def drain_impedance(net, c_drain, r_load, l_out, omega):
    trap = inductor(net["l_trap"], omega) + capacitor(net["c_trap"], omega)
    return parallel(capacitor(c_drain, omega), inductor(net["l_choke"], omega),
                    trap, match_impedance(net, r_load, l_out, omega))


def test_output_network_presents_ropt():
    print("checking drain impedance of the round case")
    z = drain_impedance(output_round(), 1e-12, 50.0, 10e-9, OMEGA)
    assert z.real == rel(24.5)
    assert abs(z.imag) < 1e-6 * 24.5


def test_output_network_default_case():
    print("checking drain impedance with the default 15 nH output inductor")
    omega = 2.0 * math.pi * 2.44e9
    net = sizing.output_network(22.3, 0.35e-12, 2.44e9)
    # m = sqrt(22.3 / 50) = 0.6678323, Lseries = m * (1 - m) * 15 nH
    assert net["tap_fraction"] == rel(0.6678323)
    assert net["l_series"] == rel(3.3275422e-9)
    z = drain_impedance(net, 0.35e-12, 50.0, 15e-9, omega)
    assert z.real == rel(22.3)
    assert abs(z.imag) < 1e-6 * 22.3


# Both MIMs scaled by 1.1 and 0.9, as between the MIM corners. The match moves
# at second order only (24.439 ohm either way), while the old low-pass T of
# Ropt 25 ohm through Rv 60 ohm (L1 2.9580399 nH, C 2.7173826 pF,
# L2 2.7360680 nH, block 20 pF) moves to 21.41 and 29.19 ohm.
MIM_SHIFT_BOUND = 0.1


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_output_network_holds_over_mim_scale(scale):
    print(f"checking match resistance with both MIMs scaled by {scale:g}")
    z = match_impedance(output_round(), 50.0, 10e-9, OMEGA, scale)
    assert abs(z.real - 24.5) < MIM_SHIFT_BOUND

    omega = 2.0 * math.pi * 2.44e9
    net = sizing.output_network(22.3, 0.35e-12, 2.44e9)
    z = match_impedance(net, 50.0, 15e-9, omega, scale)
    assert abs(z.real - 22.3) < MIM_SHIFT_BOUND


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_old_output_t_follows_mim_scale(scale):
    print(f"checking the old T's resistance with both caps scaled by {scale:g}")
    arm2 = (inductor(2.7360680e-9, OMEGA) + capacitor(scale * 20e-12, OMEGA)
            + 50.0)
    node = parallel(capacitor(scale * 2.7173826e-12, OMEGA), arm2)
    z = inductor(2.9580399e-9, OMEGA) + node
    assert abs(z.real - 25.0) > 30 * MIM_SHIFT_BOUND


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
    assert values["output.tap_fraction"] == "0.6678"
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
