# Behavioural model of the amplifier

import json
import math
import os
from dataclasses import dataclass, field

import numpy as np

R_SOURCE = 50.0
R_LOAD = 50.0
STAGES = ("driver", "output")

# Stage parameters as written to a parameter file
AMAM_KEYS = ("gain", "expansion", "a_expansion", "b_saturation", "smoothness")
AMPM_KEYS = ("phase_deg", "pm_deg", "a_pm", "pm_order")
SUPPLY_KEYS = ("i_idle", "i_drive", "b_current")
STAGE_KEYS = AMAM_KEYS + AMPM_KEYS + SUPPLY_KEYS
POSITIVE_KEYS = ("gain", "expansion", "a_expansion", "b_saturation", "smoothness",
                 "a_pm", "pm_order", "i_idle", "b_current", "vdd")


class ModelError(ValueError):
    """A parameter file or a fit cannot be used."""


@dataclass
class Stage:
    """One stage, from its input amplitude a to its output phasor b (peak volts).

    |b|    = R(g s(a) a)
    s(a)   = (1 + k u) / (1 + u),            u = (a / a_e)^2
    R(x)   = x / (1 + (x / b_sat)^(2p))^(1/(2p))
    arg b  = theta + dphi v / (1 + v),       v = (a / a_phi)^q
    I(a)   = I_idle + I_drive y^2 / sqrt(1 + y^2),   y = |b| / b_i

    s(a) holds the small-signal gain g at low drive and moves it to k g as the
    class-AB stage conducts longer, so k > 1 is gain expansion. R is Rapp's
    limiter, which compresses toward b_sat with knee sharpness p. I(a) is the
    stage's supply current. It follows the output swing, quadratic at low drive
    and linear in class B, so it levels off as the output compresses.
    """

    gain: float
    expansion: float
    a_expansion: float
    b_saturation: float
    smoothness: float
    phase_deg: float
    pm_deg: float
    a_pm: float
    pm_order: float
    i_idle: float
    i_drive: float
    b_current: float

    def shaping(self, a):
        u = (np.asarray(a, dtype=float) / self.a_expansion) ** 2
        return (1 + self.expansion * u) / (1 + u)

    def amplitude(self, a):
        a = np.asarray(a, dtype=float)
        x = self.gain * self.shaping(a) * a
        p = self.smoothness
        return x / (1 + (x / self.b_saturation) ** (2 * p)) ** (1 / (2 * p))

    def phase_deg_at(self, a):
        v = (np.asarray(a, dtype=float) / self.a_pm) ** self.pm_order
        return self.phase_deg + self.pm_deg * v / (1 + v)

    def output(self, a):
        """Complex output phasor for a real input amplitude."""
        return self.amplitude(a) * np.exp(1j * np.radians(self.phase_deg_at(a)))

    def current(self, a):
        y = self.amplitude(a) / self.b_current
        return self.i_idle + self.i_drive * y ** 2 / np.sqrt(1 + y ** 2)

    def as_dict(self):
        return {key: float(getattr(self, key)) for key in STAGE_KEYS}


@dataclass
class Amplifier:
    """The driver stage (source EMF to G2) followed by the output stage (G2 to RFOUT)."""

    driver: Stage
    output: Stage
    vdd: float
    i_bias: float
    corner: str = ""
    f0: float = 2.44e9
    notes: dict = field(default_factory=dict)

    def _cascade(self, emf):
        """G2 and output phasors for complex source EMF phasors."""
        emf = np.asarray(emf, dtype=complex)
        g2 = self.driver.output(np.abs(emf)) * np.exp(1j * np.angle(emf))
        return g2, self.output.output(np.abs(g2)) * np.exp(1j * np.angle(g2))

    def output_phasor(self, emf):
        """Output phasors for complex source EMF phasors, as a memoryless envelope model."""
        return self._cascade(emf)[1]

    __call__ = output_phasor

    def small_signal_gain_db(self):
        voltage = self.driver.gain * self.output.gain
        return 20 * math.log10(voltage * math.sqrt(4 * R_SOURCE / R_LOAD))

    def sweep(self, pavs_dbm):
        """Output power, gain, PAE and phase against available input power."""
        pavs_dbm = np.atleast_1d(np.asarray(pavs_dbm, dtype=float))
        pavs_w = 1e-3 * 10 ** (pavs_dbm / 10)
        emf = np.sqrt(8 * R_SOURCE * pavs_w)
        g2, out = self._cascade(emf)
        pout_w = np.abs(out) ** 2 / (2 * R_LOAD)
        pdc_w = self.vdd * (self.i_bias + self.driver.current(emf) + self.output.current(np.abs(g2)))
        return {
            "pavs_dbm": pavs_dbm,
            "pout_dbm": 10 * np.log10(pout_w / 1e-3),
            "gain_db": 10 * np.log10(pout_w / pavs_w),
            "pae_pct": 100 * (pout_w - pavs_w) / pdc_w,
            "phase_deg": np.degrees(np.angle(out)),
            "pdc_mw": pdc_w * 1e3,
        }

    def gain_db(self, pavs_dbm):
        return float(self.sweep([pavs_dbm])["gain_db"][0])

    def p1db(self, start_dbm=-40.0, stop_dbm=20.0, step_db=0.01):
        """Input and output power where the gain first falls 1 dB below its small-signal value."""
        pavs = np.arange(start_dbm, stop_dbm + step_db / 2, step_db)
        result = self.sweep(pavs)
        drop = self.small_signal_gain_db() - result["gain_db"]
        beyond = np.nonzero(drop >= 1.0)[0]
        if beyond.size == 0:
            raise ModelError(f"gain does not fall 1 dB below its small-signal value by {stop_dbm} dBm")
        i = beyond[0]
        if i == 0:
            raise ModelError(f"gain is already 1 dB down at {start_dbm} dBm")
        share = (1.0 - drop[i - 1]) / (drop[i] - drop[i - 1])
        pin = pavs[i - 1] + share * (pavs[i] - pavs[i - 1])
        pout = np.interp(pin, pavs, result["pout_dbm"])
        return float(pin), float(pout)

    def as_dict(self):
        return {
            "corner": self.corner,
            "f0_hz": self.f0,
            "vdd": self.vdd,
            "i_bias": self.i_bias,
            "stages": {"driver": self.driver.as_dict(), "output": self.output.as_dict()},
            "notes": self.notes,
        }


# Fitting


def _rapp_start(a, b, gain):
    """Starting saturation: a little above the largest output seen."""
    return max(float(np.max(b)) * 1.2, float(np.min(a)) * gain * 1.01)


def fit_amam(a, b, gain):
    """Fit k, a_e, b_sat and p to amplitudes b(a), holding the small-signal gain g.

    The error is taken in dB of gain, since the model is judged in dB.
    """
    from scipy.optimize import least_squares

    a, b = _check_curve(a, b, "AM-AM")
    target = 20 * np.log10(b / a)
    span = (float(a.min()), float(a.max()))

    def residual(x):
        stage = _amam_stage(gain, x)
        return 20 * np.log10(stage.amplitude(a) / a) - target

    # Expansion is held within 3 dB and starts no lower than the lowest level, so that
    # the lowest level stays near the small-signal gain and a wrong g cannot be absorbed
    lower = [math.log(0.7), math.log(span[0]), math.log(float(b.max()) * 0.5), math.log(0.3)]
    upper = [math.log(1.4), math.log(span[1] * 10), math.log(float(b.max()) * 20), math.log(20)]
    best = None
    for k0 in (1.0, 1.1, 0.9):
        for ae0 in (span[0] * 3, math.sqrt(span[0] * span[1]), span[1]):
            for p0 in (1.0, 2.5):
                start = [math.log(k0), math.log(ae0), math.log(_rapp_start(a, b, gain)), math.log(p0)]
                start = np.clip(start, np.add(lower, 1e-9), np.subtract(upper, 1e-9))
                fit = least_squares(residual, start, bounds=(lower, upper), method="trf", max_nfev=2000)
                if best is None or fit.cost < best.cost:
                    best = fit
    stage = _amam_stage(gain, best.x)
    return stage, float(np.max(np.abs(residual(best.x))))


def _amam_stage(gain, x):
    k, ae, bsat, p = np.exp(x)
    return Stage(gain, k, ae, bsat, p, 0.0, 0.0, 1.0, 2.0, 0.0, 0.0, 1.0)


def fit_ampm(a, phase_deg, theta_deg):
    """Fit dphi, a_phi and q to the phase against input amplitude, holding theta."""
    from scipy.optimize import least_squares

    a, phase_deg = _check_curve(a, phase_deg, "AM-PM", positive=False)
    span = (float(a.min()), float(a.max()))
    shift = wrap_deg(phase_deg - theta_deg)

    def residual(x):
        v = (a / math.exp(x[1])) ** math.exp(x[2])
        return x[0] * v / (1 + v) - shift

    lower = [-180.0, math.log(span[0] / 10), math.log(0.5)]
    upper = [180.0, math.log(span[1] * 10), math.log(8.0)]
    best = None
    for aphi0 in (span[0] * 3, math.sqrt(span[0] * span[1]), span[1]):
        for q0 in (1.0, 2.0, 4.0):
            step0 = float(shift[-1]) if abs(shift[-1]) > 0.01 else 1.0
            start = np.clip([step0, math.log(aphi0), math.log(q0)], np.add(lower, 1e-9), np.subtract(upper, 1e-9))
            fit = least_squares(residual, start, bounds=(lower, upper), method="trf", max_nfev=2000)
            if best is None or fit.cost < best.cost:
                best = fit
    dphi, log_aphi, log_q = best.x
    return (float(dphi), math.exp(log_aphi), math.exp(log_q)), float(np.max(np.abs(residual(best.x))))


def fit_current(b, current):
    """Fit I_idle, I_drive and b_i to the stage's supply current against its output amplitude."""
    from scipy.optimize import least_squares

    b, current = _check_curve(b, current, "supply current")
    span = (float(b.min()), float(b.max()))
    scale = float(np.max(np.abs(current)))

    def residual(x):
        y = b / math.exp(x[2])
        return (x[0] + x[1] * y ** 2 / np.sqrt(1 + y ** 2) - current) / scale

    lower = [0.0, -10 * scale, math.log(span[0] / 10)]
    upper = [10 * scale, 10 * scale, math.log(span[1] * 10)]
    best = None
    for bi0 in (span[0] * 3, math.sqrt(span[0] * span[1]), span[1]):
        start = np.clip([float(current[0]), float(current[-1] - current[0]), math.log(bi0)],
                        np.add(lower, 1e-12), np.subtract(upper, 1e-12))
        fit = least_squares(residual, start, bounds=(lower, upper), method="trf", max_nfev=2000)
        if best is None or fit.cost < best.cost:
            best = fit
    idle, drive, log_bi = best.x
    return (float(idle), float(drive), math.exp(log_bi)), float(np.max(np.abs(residual(best.x)))) * scale


def fit_stage(a, b_phasor, small_signal, current):
    """A whole stage from its levels: input amplitudes, output phasors and supply currents.

    The small-signal phasor comes from the stage's own AC run and sets g and theta.
    """
    b_phasor = np.asarray(b_phasor, dtype=complex)
    small_signal = complex(small_signal)
    if not (math.isfinite(abs(small_signal)) and abs(small_signal) > 0):
        raise ModelError(f"small-signal gain {small_signal} is not usable")
    gain = abs(small_signal)
    theta = math.degrees(np.angle(small_signal))
    amam, amam_error = fit_amam(a, np.abs(b_phasor), gain)
    (dphi, aphi, q), ampm_error = fit_ampm(a, np.degrees(np.angle(b_phasor)), theta)
    (idle, drive, bi), current_error = fit_current(amam.amplitude(a), current)
    stage = Stage(gain, amam.expansion, amam.a_expansion, amam.b_saturation, amam.smoothness,
                  theta, dphi, aphi, q, idle, drive, bi)
    return stage, {"amam_db": amam_error, "ampm_deg": ampm_error, "current_a": current_error}


def wrap_deg(angle):
    """Angle in degrees folded into -180 to 180."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def _check_curve(a, y, what, positive=True):
    a = np.asarray(a, dtype=float)
    y = np.asarray(y, dtype=float)
    if a.ndim != 1 or a.shape != y.shape:
        raise ModelError(f"{what}: amplitudes and values differ in shape ({a.shape} and {y.shape})")
    if a.size < 5:
        raise ModelError(f"{what}: {a.size} levels, at least 5 needed for the fit")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(y))):
        raise ModelError(f"{what}: levels are not finite")
    if np.any(a <= 0) or (positive and np.any(y <= 0)):
        raise ModelError(f"{what}: levels must be positive")
    if np.any(np.diff(a) <= 0):
        raise ModelError(f"{what}: input amplitudes must rise")
    return a, y


# Parameter files


def save(amplifier, path):
    with open(path, "w") as handle:
        json.dump(amplifier.as_dict(), handle, indent=2)
        handle.write("\n")


def load(path):
    """Read a parameter file, failing with its name and the key at fault."""
    path = os.fspath(path)
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: cannot read the model parameters ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file ({error.msg} at line {error.lineno})") from None
    if not isinstance(record, dict):
        raise ModelError(f"{path}: not a parameter file (top level is not a table)")

    def number(table, key, where):
        if key not in table:
            raise ModelError(f"{path}: {where} has no {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {where}.{key} is not a finite number ({value!r})")
        if key in POSITIVE_KEYS and value <= 0:
            raise ModelError(f"{path}: {where}.{key} must be positive ({value!r})")
        return float(value)

    stages = record.get("stages")
    if not isinstance(stages, dict):
        raise ModelError(f"{path}: no stages table")
    built = {}
    for name in STAGES:
        table = stages.get(name)
        if not isinstance(table, dict):
            raise ModelError(f"{path}: no {name} stage")
        built[name] = Stage(**{key: number(table, key, name) for key in STAGE_KEYS})
    return Amplifier(
        driver=built["driver"],
        output=built["output"],
        vdd=number(record, "vdd", "file"),
        i_bias=number(record, "i_bias", "file"),
        corner=str(record.get("corner", "")),
        f0=number(record, "f0_hz", "file"),
        notes=record.get("notes", {}) if isinstance(record.get("notes", {}), dict) else {},
    )
