# First-cut sizing of the matching networks

import math
import numbers

F0 = 2.44e9
INDUCTOR_Q = 10.0

# Knee of the M2-M3 stack at ss and VDD 1.7 V, where the 50 mA peak falls to
# 97 %, from `make knee` (benches/knee.sp, ngspice 45 with ngbehavior=hsa). The hot
# corner gives the larger knee, not the cold one, so the load line is drawn at 85 C.
VKNEE_SS_M40C = 0.734274
VKNEE_SS_27C = 0.837328
VKNEE_SS_85C = 0.929164

# Operating point at the spot drive
VDD_MIN = 1.7
IDC_SPOT = 18e-3
POPT_DBM = 10.5
L_CHOKE_NOMINAL = 2.3e-9
L_OUT_NOMINAL = 15e-9

# Device figures are hand estimates for first sizing only. Replace them with
# the values from the operating-point and AC runs once those are in.

# Output capacitance at the M3 drain
C_DRAIN_OUT = 0.35e-12

# Output-stage gate, Rg2 plus 5 ohm in series with 0.6 pF
R_GATE_OUT = 15.0 + 5.0
C_GATE_OUT = 0.6e-12

# Driver gate, Rg1 plus 3 ohm in series with 0.2 pF
R_GATE_DRIVER = 20.0 + 3.0
C_GATE_DRIVER = 0.2e-12

# Driver load resistance at D1
R_DRIVER_LOAD = 100.0


class SizingError(ValueError):
    """Input that no network or load line can be built from."""


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizingError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SizingError(f"{name} must be finite, got {value!r}")
    if value <= 0.0:
        raise SizingError(f"{name} must be positive, got {value!r}")
    return value


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizingError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SizingError(f"{name} must be finite, got {value!r}")
    return value


def _virtual_resistance(r_virtual, r_a, r_b):
    if r_virtual is None:
        return 1.2 * max(r_a, r_b)
    r_virtual = _positive("r_virtual", r_virtual)
    if r_virtual < max(r_a, r_b):
        raise SizingError(
            f"r_virtual {r_virtual:g} ohm is below an end of the T "
            f"({r_a:g} ohm, {r_b:g} ohm)")
    return r_virtual


def _block_capacitor(c_block, r_reference, omega):
    if c_block is None:
        return 1.0 / (omega * r_reference / 10.0)
    return _positive("c_block", c_block)


def choke_resistance(l, f0=F0, q=INDUCTOR_Q):
    """Series loss resistance of an inductor of quality factor q at f0."""
    l = _positive("l", l)
    f0 = _positive("f0", f0)
    q = _positive("q", q)
    return 2.0 * math.pi * f0 * l / q


def dbm_to_w(p_dbm):
    p_dbm = _finite("p_dbm", p_dbm)
    return 1e-3 * 10.0 ** (p_dbm / 10.0)


def w_to_dbm(p_w):
    p_w = _positive("p_w", p_w)
    return 10.0 * math.log10(p_w / 1e-3)


def ropt(vdd, vknee, rchoke, idc, popt_w):
    """Optimum load line resistance at the drain.

    Cripps' load line with the choke's DC drop taken off the swing, as in
    "A 2GHz Power Amplifier Realized in IBM SiGe BiCMOS Technology 5PAe",
    section 3, equation 4:

        Ropt = (VDD - Vknee - Rchoke*Idc)^2 / (2*Popt)
    """
    vdd = _positive("vdd", vdd)
    vknee = _finite("vknee", vknee)
    if vknee < 0.0:
        raise SizingError(f"vknee must not be negative, got {vknee!r}")
    rchoke = _finite("rchoke", rchoke)
    if rchoke < 0.0:
        raise SizingError(f"rchoke must not be negative, got {rchoke!r}")
    idc = _finite("idc", idc)
    if idc < 0.0:
        raise SizingError(f"idc must not be negative, got {idc!r}")
    popt_w = _positive("popt_w", popt_w)
    if vknee >= vdd:
        raise SizingError(f"vknee {vknee:g} V is not below vdd {vdd:g} V")

    swing = vdd - vknee - rchoke * idc
    if swing <= 0.0:
        raise SizingError(
            f"no swing left: vdd - vknee - rchoke*idc = {swing:g} V")
    return swing ** 2 / (2.0 * popt_w)


def trap_equivalent_capacitance(l_trap, c_trap, f0):
    """Capacitance that a series L-C trap resonant above f0 looks like at f0."""
    omega = 2.0 * math.pi * f0
    reactance = omega * l_trap - 1.0 / (omega * c_trap)
    if reactance >= 0.0:
        raise SizingError("trap must be capacitive at f0")
    return -1.0 / (omega * reactance)


def output_network(r_opt, c_drain, f0, r_load=50.0, l_trap=1e-9,
                   l_out=L_OUT_NOMINAL):
    """Drain choke, second-harmonic trap and series-L, shunt-C, series-C match.

    The load is r_load in parallel with l_out. The series C and the shunt C
    form a tapped capacitor across l_out, and the series L cancels the
    reactance left at the tap. One of the three elements is free. It is
    chosen so that the drain resistance does not move to first order when
    both capacitors scale together, as they do over the MIM corners.

    Let x be the load's Q (r_load / (w*l_out)), qa the Q of the load and
    series C in series (capacitive taken as positive) and qn the Q of the
    series L at the drain (w*l_series / r_opt). Setting the derivative of the
    drain resistance with respect to the common scale to zero gives

        atan(qn) = atan(x) + atan(qa)

    and with the match itself, for m = sqrt(r_opt / r_load),

        c_series = 1 / (w^2 * l_out * (1 - m))
        c_shunt = 1 / (w^2 * l_out * m)
        l_series = m * (1 - m) * l_out

    The two capacitors in series resonate l_out at f0 and divide in the ratio
    m, which sets the transformation. A common scale leaves the ratio alone and
    only detunes the tank, which moves the resistance at second order.

    Returns element values in H, F and ohm, with the tap fraction m and the
    series L's Q at the drain.
    """
    r_opt = _positive("r_opt", r_opt)
    c_drain = _positive("c_drain", c_drain)
    f0 = _positive("f0", f0)
    r_load = _positive("r_load", r_load)
    l_trap = _positive("l_trap", l_trap)
    l_out = _positive("l_out", l_out)
    if r_opt >= r_load:
        raise SizingError(
            f"r_opt {r_opt:g} ohm is not below r_load {r_load:g} ohm, so the "
            f"tapped capacitor cannot reach it")
    omega = 2.0 * math.pi * f0

    # Tune the trap to 2*f0 and resonate the drain with the choke
    c_trap = 1.0 / ((2.0 * omega) ** 2 * l_trap)
    c_trap_eq = trap_equivalent_capacitance(l_trap, c_trap, f0)
    l_choke = 1.0 / (omega ** 2 * (c_drain + c_trap_eq))

    # Split the tank capacitance in the ratio of the tap
    tap = math.sqrt(r_opt / r_load)
    c_series = 1.0 / (omega ** 2 * l_out * (1.0 - tap))
    c_shunt = 1.0 / (omega ** 2 * l_out * tap)

    # Cancel the reactance left at the tap
    l_series = tap * (1.0 - tap) * l_out
    q_series = omega * l_series / r_opt

    return {
        "l_choke": l_choke,
        "l_trap": l_trap,
        "c_trap": c_trap,
        "l_series": l_series,
        "c_shunt": c_shunt,
        "c_series": c_series,
        "l_out": l_out,
        "tap_fraction": tap,
        "q_series": q_series,
    }


def interstage_t(r_source, r_gate, c_gate, f0, r_virtual=None, c_block=None):
    """Low-pass T from the driver drain (D1) to the output-stage gate.

    The gate is r_gate in series with c_gate. Arm 1 is the block cap in
    series with l1, arm 2 is l2, which also resonates c_gate.
    """
    r_source = _positive("r_source", r_source)
    r_gate = _positive("r_gate", r_gate)
    c_gate = _positive("c_gate", c_gate)
    f0 = _positive("f0", f0)
    omega = 2.0 * math.pi * f0
    r_virtual = _virtual_resistance(r_virtual, r_source, r_gate)
    c_block = _block_capacitor(c_block, r_source, omega)

    # Size the T through the virtual resistance
    q1 = math.sqrt(r_virtual / r_source - 1.0)
    q2 = math.sqrt(r_virtual / r_gate - 1.0)
    c_shunt = (q1 + q2) / r_virtual / omega

    # Absorb the block cap and the gate cap in the series arms
    l1 = (q1 * r_source + 1.0 / (omega * c_block)) / omega
    l2 = (q2 * r_gate + 1.0 / (omega * c_gate)) / omega

    return {
        "l1": l1,
        "c_shunt": c_shunt,
        "l2": l2,
        "c_block": c_block,
        "r_virtual": r_virtual,
        "q1": q1,
        "q2": q2,
    }


def input_match(r_gate, c_gate, f0, r_source=50.0):
    """High-pass L-match, series cap from the source and shunt L at G1.

    The loss figure treats the shunt inductor as Q = 10 and puts its parallel
    loss resistance against the gate's parallel resistance.
    """
    r_gate = _positive("r_gate", r_gate)
    c_gate = _positive("c_gate", c_gate)
    f0 = _positive("f0", f0)
    r_source = _positive("r_source", r_source)
    omega = 2.0 * math.pi * f0

    # Convert the gate to its parallel form
    q_gate = 1.0 / (omega * r_gate * c_gate)
    r_parallel = r_gate * (1.0 + q_gate ** 2)
    c_parallel = c_gate * q_gate ** 2 / (1.0 + q_gate ** 2)
    if r_parallel <= r_source:
        raise SizingError(
            f"gate parallel resistance {r_parallel:g} ohm is not above the "
            f"source {r_source:g} ohm, so a high-pass L-match cannot reach it")

    # Size the L-match
    q_match = math.sqrt(r_parallel / r_source - 1.0)
    c_series = 1.0 / (omega * q_match * r_source)
    l_resonate = 1.0 / (omega ** 2 * c_parallel)
    l_match = r_parallel / (q_match * omega)
    l_shunt = l_resonate * l_match / (l_resonate + l_match)

    # Estimate the loss of a Q = 10 shunt inductor
    r_loss = INDUCTOR_Q * omega * l_shunt
    loss_fraction = r_parallel / (r_parallel + r_loss)
    loss_db = -10.0 * math.log10(1.0 - loss_fraction)

    return {
        "c_series": c_series,
        "l_shunt": l_shunt,
        "r_parallel": r_parallel,
        "c_parallel": c_parallel,
        "q_match": q_match,
        "r_loss": r_loss,
        "loss_fraction": loss_fraction,
        "loss_db": loss_db,
    }


def size_all(f0=F0, vdd=VDD_MIN, vknee=VKNEE_SS_85C, l_choke=L_CHOKE_NOMINAL,
             idc=IDC_SPOT, popt_dbm=POPT_DBM, report=None):
    """Load line and all three networks from the recorded device figures."""
    if report is None:
        report = lambda line: None

    report("sizing load line")
    rchoke = choke_resistance(l_choke, f0)
    popt_w = dbm_to_w(popt_dbm)
    r_opt = ropt(vdd, vknee, rchoke, idc, popt_w)
    r_opt_cold = ropt(vdd, VKNEE_SS_M40C, rchoke, idc, popt_w)

    report("sizing output network")
    output = output_network(r_opt, C_DRAIN_OUT, f0)

    report("sizing interstage T")
    interstage = interstage_t(R_DRIVER_LOAD, R_GATE_OUT, C_GATE_OUT, f0)

    report("sizing input match")
    match = input_match(R_GATE_DRIVER, C_GATE_DRIVER, f0)

    return {
        "rchoke": rchoke,
        "popt_w": popt_w,
        "ropt": r_opt,
        "ropt_m40c": r_opt_cold,
        "output": output,
        "interstage": interstage,
        "input": match,
    }


def _unit(name):
    if name.endswith("_db"):
        return 1.0, "dB"
    if name.startswith("q") or name.endswith("_fraction"):
        return 1.0, ""
    prefix = name[0]
    if prefix == "l":
        return 1e-9, "nH"
    if prefix == "c":
        return 1e-12, "pF"
    if prefix == "r":
        return 1.0, "ohm"
    raise KeyError(f"no unit for {name}")


def _print_value(name, value):
    scale, unit = _unit(name.rsplit(".", 1)[-1])
    print(f"{name} = {value / scale:.4g} {unit}".rstrip())


def main():
    print(f"fairload sizing at {F0 / 1e9:g} GHz")
    result = size_all(report=lambda line: print(f"-- {line}"))

    # Print the load line
    print(f"vknee = {VKNEE_SS_85C:g} V")
    _print_value("rchoke", result["rchoke"])
    print(f"idc = {IDC_SPOT * 1e3:g} mA")
    print(f"popt = {POPT_DBM:g} dBm")
    _print_value("ropt", result["ropt"])
    _print_value("ropt_m40c", result["ropt_m40c"])

    # Print the networks
    for group in ("output", "interstage", "input"):
        for name, value in result[group].items():
            _print_value(f"{group}.{name}", value)


if __name__ == "__main__":
    main()
