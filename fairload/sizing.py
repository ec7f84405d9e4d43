# First-cut sizing of the matching networks

import math
import numbers

F0 = 2.44e9
INDUCTOR_Q = 10.0

# Knee of the M2-M3 stack at ss and VDD 1.7 V, where the 50 mA peak falls to
# 97 %, from `make knee` (benches/knee.sp, ngspice 45 with ngbehavior=hsa). The hot
# corner gives the larger knee, not the cold one, so the load line is drawn at 85 C.
VKNEE_SS_M40C = 0.697241
VKNEE_SS_27C = 0.775145
VKNEE_SS_85C = 0.848842

# Operating point at the spot drive
VDD_MIN = 1.7
IDC_SPOT = 18e-3
POPT_DBM = 10.5
L_CHOKE_NOMINAL = 2.3e-9
L_OUT_NOMINAL = 15e-9

# Drain load of the output network, above the 22.3 ohm load line. A lower load
# loses PAE at 1.9 V and 85 C with high passives, and a higher one breaks M3's
# stress limit at ss and -40 C with low passives.
R_DRAIN = 26.2

# Keep the drain slightly capacitive, because at the low MIM corner an inductive
# drain raises M3's peak Vds at full drive
X_DRAIN = -1.2

# Tune the trap below 2f0, because the low MIM corner lifts it to 5.05 GHz and
# leaves H2 worst there
F_TRAP = 4.73e9

# Second inductor of the T, which filters H2 to H5 at the cost of its own
# loss (0.33 dB at 3.1 nH)
L_SECOND_NOMINAL = 3.1e-9

# Estimated wire loads at the drain (circuits/fairload.sp) and at the T's shunt MIM
C_WIRE_DRAIN = 60e-15
C_WIRE_TAP = 20e-15

# Newton solve of the T
NEWTON_STEPS = 60
NEWTON_HALVINGS = 30
NEWTON_DELTA = 1e-6
NEWTON_TOLERANCE = 1e-12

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


def _inductor(l, omega, q):
    # Series loss of ind_q10, fixed by its Q at f0
    return complex(omega * l / q, omega * l)


def _capacitor(c, omega):
    return complex(0.0, -1.0 / (omega * c))


def _parallel(a, b):
    return a * b / (a + b)


class _Section:
    """Shunt MIM, second inductor and series MIM ahead of the load."""

    def __init__(self, l_second, load, c_wire, omega, q):
        self.l_second = l_second
        self.load = load
        self.c_wire = c_wire
        self.omega = omega
        self.q = q

    def node(self, c_shunt, c_series, scale=1.0):
        """Impedance at the shunt MIM and its derivative over a common MIM scale."""
        omega = self.omega
        arm = (_inductor(self.l_second, omega, self.q)
               + _capacitor(scale * c_series, omega) + self.load)
        admittance = 1j * omega * (scale * c_shunt + self.c_wire) + 1.0 / arm
        node = 1.0 / admittance
        slope = 1j * omega * c_shunt + 1.0 / (1j * omega * scale ** 2 * c_series * arm ** 2)
        return node, -node ** 2 * slope

    def residuals(self, c_shunt, c_series, z_match):
        # Take the first inductor from the reactance left over, then match the
        # resistance with its loss and hold the resistance over the MIM scale
        node, slope = self.node(c_shunt, c_series)
        x_first = z_match.imag - node.imag
        mismatch = node.real + x_first / self.q - z_match.real
        return mismatch / z_match.real, slope.real / z_match.real


def _residuals_at(section, logs, z_match):
    # A step that leaves the float range counts as no better
    try:
        return section.residuals(math.exp(logs[0]), math.exp(logs[1]), z_match)
    except (ZeroDivisionError, OverflowError):
        return math.inf, math.inf


def _solve_section(section, z_match, c_shunt, c_series):
    """Newton on the log of both MIMs, halving any step that does not help."""
    guess = [math.log(c_shunt), math.log(c_series)]
    residual = _residuals_at(section, guess, z_match)
    for _ in range(NEWTON_STEPS):
        size = math.hypot(*residual)
        if size < NEWTON_TOLERANCE:
            return math.exp(guess[0]), math.exp(guess[1])

        # Take the Jacobian from central differences
        columns = []
        for k in range(2):
            up, down = list(guess), list(guess)
            up[k] += NEWTON_DELTA
            down[k] -= NEWTON_DELTA
            high = _residuals_at(section, up, z_match)
            low = _residuals_at(section, down, z_match)
            columns.append([(h - l) / (2.0 * NEWTON_DELTA) for h, l in zip(high, low)])
        (a, c), (b, d) = columns
        det = a * d - b * c
        if det == 0.0 or not math.isfinite(det):
            break
        step = [(d * residual[0] - b * residual[1]) / det,
                (a * residual[1] - c * residual[0]) / det]

        # Halve the step until the residual falls
        factor = 1.0
        for _ in range(NEWTON_HALVINGS):
            trial = [g - factor * s for g, s in zip(guess, step)]
            trial_residual = _residuals_at(section, trial, z_match)
            if math.hypot(*trial_residual) < size:
                guess, residual = trial, trial_residual
                break
            factor /= 2.0
        else:
            break
    raise SizingError(
        f"the T found no shunt and series MIM that present {z_match:.4g} ohm "
        f"with a null over the MIM corner")


def _network_loss_db(z_first, node, arm, load, z_drain, r_load):
    # Power into r_load against power into the drain, for 1 V at the drain
    v_node = node / (z_first + node)
    v_out = v_node * load / arm
    p_load = abs(v_out) ** 2 / r_load
    p_drain = (1.0 / z_drain).real
    return -10.0 * math.log10(p_load / p_drain)


def output_network(r_drain, c_drain, f0, x_drain=0.0, r_load=50.0,
                   l_choke=L_CHOKE_NOMINAL, l_trap=1e-9, f_trap=None,
                   l_second=L_SECOND_NOMINAL, l_out=L_OUT_NOMINAL, c_wire=0.0,
                   q=INDUCTOR_Q):
    """Drain choke, second-harmonic trap and low-pass T into the load.

    The T is a series L from the drain, a shunt MIM, a second series L and a
    series MIM that is also the DC block. The load is r_load in parallel with
    l_out, and every inductor has the series loss of a Q = q part at f0, as
    ind_q10 has. c_wire is the estimated wire load at the shunt MIM.

    The drain sees the choke, the trap (tuned to f_trap, 2*f0 by default),
    c_drain and the T, and the function sizes the first inductor, the shunt
    MIM and the series MIM so that all of them together present
    r_drain + j*x_drain. The third condition holds the T's own resistance to
    second order when both of its MIMs scale together, as they do over the
    MIM corners. l_second is free: it sets the filtering of the harmonics
    against its loss.

    Returns element values in H, F and ohm, with the trap frequency in Hz, the
    impedance that the T presents and the loss of the whole network, choke and
    trap included, from the drain to r_load in dB.
    """
    r_drain = _positive("r_drain", r_drain)
    c_drain = _positive("c_drain", c_drain)
    f0 = _positive("f0", f0)
    x_drain = _finite("x_drain", x_drain)
    r_load = _positive("r_load", r_load)
    l_choke = _positive("l_choke", l_choke)
    l_trap = _positive("l_trap", l_trap)
    f_trap = 2.0 * f0 if f_trap is None else _positive("f_trap", f_trap)
    l_second = _positive("l_second", l_second)
    l_out = _positive("l_out", l_out)
    c_wire = _finite("c_wire", c_wire)
    if c_wire < 0.0:
        raise SizingError(f"c_wire must not be negative, got {c_wire!r}")
    q = _positive("q", q)
    if r_drain >= r_load:
        raise SizingError(
            f"r_drain {r_drain:g} ohm is not below r_load {r_load:g} ohm, so the "
            f"low-pass T cannot reach it")
    if f_trap <= f0:
        raise SizingError(f"f_trap {f_trap:g} Hz must lie above f0 {f0:g} Hz")
    omega = 2.0 * math.pi * f0

    # Tune the trap
    c_trap = 1.0 / ((2.0 * math.pi * f_trap) ** 2 * l_trap)

    # Take the choke, trap and drain capacitance off the drain target
    trap = _inductor(l_trap, omega, q) + _capacitor(c_trap, omega)
    shunt = 1j * omega * c_drain + 1.0 / _inductor(l_choke, omega, q) + 1.0 / trap
    z_drain = complex(r_drain, x_drain)
    y_match = 1.0 / z_drain - shunt
    if y_match.real <= 0.0:
        raise SizingError(
            f"the choke and trap losses alone load the drain below {r_drain:g} ohm")
    z_match = 1.0 / y_match

    # Start from a resonant second arm and an L-match into it
    load = _parallel(complex(r_load, 0.0), _inductor(l_out, omega, q))
    x_arm = omega * l_second + load.imag
    r_arm = load.real + omega * l_second / q
    if x_arm <= 0.0 or r_arm <= z_match.real:
        raise SizingError(
            f"the T cannot step {r_arm:.4g} ohm down to {z_match.real:.4g} ohm "
            f"through l_second {l_second:g} H")
    q_match = math.sqrt(r_arm / z_match.real - 1.0)
    section = _Section(l_second, load, c_wire, omega, q)
    c_shunt, c_series = _solve_section(
        section, z_match, q_match / (omega * r_arm), 1.0 / (omega * x_arm))

    # Take the first inductor from what is left
    node, _ = section.node(c_shunt, c_series)
    l_series = (z_match.imag - node.imag) / omega
    if l_series <= 0.0:
        raise SizingError(
            f"the T needs a first inductor of {l_series:g} H at this drain target")
    arm = (_inductor(l_second, omega, q) + _capacitor(c_series, omega) + load)
    loss_db = _network_loss_db(_inductor(l_series, omega, q), node, arm, load,
                               z_drain, r_load)

    return {
        "l_choke": l_choke,
        "l_trap": l_trap,
        "c_trap": c_trap,
        "f_trap": f_trap,
        "l_series": l_series,
        "c_shunt": c_shunt,
        "l_second": l_second,
        "c_series": c_series,
        "l_out": l_out,
        "r_match": z_match.real,
        "x_match": z_match.imag,
        "loss_db": loss_db,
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
    output = output_network(R_DRAIN, C_DRAIN_OUT + C_WIRE_DRAIN, f0, x_drain=X_DRAIN,
                            l_choke=l_choke, f_trap=F_TRAP, l_second=L_SECOND_NOMINAL,
                            c_wire=C_WIRE_TAP)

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
    if prefix == "f":
        return 1e9, "GHz"
    if prefix == "l":
        return 1e-9, "nH"
    if prefix == "c":
        return 1e-12, "pF"
    if prefix in "rx":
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
