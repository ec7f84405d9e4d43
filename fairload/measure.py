# Transient waveform measurements

import math
import os
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """A waveform, raw file or netlist cannot be measured."""


# Text records

def read_text(path):
    """Read a whole text file, failing with the file's name."""
    path = os.fspath(path)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def read_numbers(path, names):
    """Read exactly one finite number for each of names from a text file a deck wrote."""
    fields = read_text(path).split()
    if len(fields) != len(names):
        raise MeasureError(f"{os.fspath(path)}: expected {', '.join(names)}, got {fields!r}")
    try:
        values = tuple(float(field) for field in fields)
    except ValueError:
        raise MeasureError(f"{os.fspath(path)}: unparsed values {fields!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{os.fspath(path)}: values are not finite {fields!r}")
    return values


def read_drive_record(path):
    """Read the S21 in dB, Pavs in dBm and source EMF in volts that a drive deck wrote."""
    return read_numbers(path, ("S21", "Pavs", "EMF"))


# Raw files

def read_raw(path):
    """Read the first plot of an ngspice raw file, binary or ASCII.

    Returns a dict of lower-case vector name to float array and the plot
    name. Only real plots (transient, DC sweep, operating point) are read.
    """
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data:
        raise MeasureError(f"{path}: raw file is empty")

    # Parse header lines up to the data marker
    header = {}
    names = []
    position = 0
    marker = None
    in_variables = False
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered in ("binary:", "values:"):
            marker = lowered[:-1]
            break
        if lowered == "variables:":
            in_variables = True
            continue
        if in_variables and line[:1] in (" ", "\t") and stripped:
            fields = stripped.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise MeasureError(f"{path}: bad variable line {stripped!r}")
            names.append(fields[1].lower())
            continue
        in_variables = False
        if not stripped:
            continue
        key, colon, value = stripped.partition(":")
        if not colon or not key or not key[0].isalpha():
            raise MeasureError(
                f"{path}: not an ngspice raw file, header line {stripped[:60]!r} comes before "
                "a 'Variables:' block and a 'Binary:' or 'Values:' line"
            )
        header.setdefault(key.lower(), value.strip())

    # Check the header is complete and real
    if marker is None:
        raise MeasureError(f"{path}: header has no 'Binary:' or 'Values:' line")
    if not names:
        raise MeasureError(f"{path}: header has no 'Variables:' block")
    flags = header.get("flags", "").lower().split()
    if "complex" in flags:
        raise MeasureError(f"{path}: complex plot ({header.get('plotname', '?')}) is not supported")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks a valid 'No. Variables' or 'No. Points'") from None
    if count != len(names):
        raise MeasureError(f"{path}: header lists {len(names)} variables but declares {count}")
    if points < 1:
        raise MeasureError(f"{path}: plot has no points")

    # Read the data block
    if marker == "binary":
        size = count * points * 8
        if len(data) - position < size:
            raise MeasureError(
                f"{path}: truncated binary data ({len(data) - position} bytes, {size} expected)"
            )
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
        table = table.reshape(points, count)
    else:
        table = _ascii_values(path, data[position:], count, points)

    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, np.array(table[:, index], dtype=float))
    return vectors, header.get("plotname", "")


def _ascii_values(path, block, count, points):
    tokens = block.decode("latin-1").split()
    needed = points * (count + 1)
    if len(tokens) < needed:
        raise MeasureError(f"{path}: truncated ASCII data ({len(tokens)} fields, {needed} expected)")

    # Each point is its index followed by one value per variable
    rows = np.empty((points, count))
    for point in range(points):
        start = point * (count + 1)
        if tokens[start] != str(point):
            raise MeasureError(f"{path}: ASCII data out of step at point {point}")
        try:
            rows[point] = [float(token) for token in tokens[start + 1 : start + 1 + count]]
        except ValueError:
            raise MeasureError(f"{path}: bad ASCII value at point {point}") from None
    return rows


# Harmonic fit


@dataclass
class HarmonicFit:
    """DC term and peak phasors, v(t) ~ dc + sum Re(A_k exp(j 2 pi k f0 t))."""

    f0: float
    dc: float
    phasors: dict

    def amplitude(self, k):
        return abs(self.phasors[k])

    def __getitem__(self, key):
        return getattr(self, key)


def _check_record(t, signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time must be a 1-D array of at least two points")
    if np.isnan(t).any():
        raise MeasureError("time contains NaN")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time is not strictly increasing")
    arrays = []
    for name, signal in signals.items():
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasureError(f"{name} has {signal.size} points but time has {t.size}")
        if np.isnan(signal).any():
            raise MeasureError(f"{name} contains NaN")
        arrays.append(signal)
    return t, arrays


def _window(t, f0, cycles):
    if f0 <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"need f0 > 0 and a whole number of cycles (got f0={f0}, cycles={cycles})")
    period = 1.0 / f0
    span = cycles * period
    start = t[-1] - span

    # Allow rounding in the stop time of the simulation
    if start < t[0] - 1e-9 * span:
        raise MeasureError(
            f"record covers {(t[-1] - t[0]) / period:.3f} periods, {cycles} needed at f0={f0:g} Hz"
        )
    start = max(start, t[0])

    # Keep at least the density of the simulator grid
    inside = np.count_nonzero(t >= start)
    per_period = min(max(64, math.ceil(inside / cycles)), 8192)
    samples = int(cycles) * per_period
    grid = start + np.arange(samples) * (span / samples)
    return grid


def fit_harmonics(t, v, f0, cycles=10, harmonics=3):
    """Least-squares fit of DC and the first harmonics of f0 (peak volts).

    Uses exactly the last `cycles` periods ending at t[-1], linearly
    resampled onto a uniform grid. Phases refer to absolute time t.
    """
    t, (v,) = _check_record(t, {"signal": v})
    if harmonics < 1:
        raise MeasureError("need at least one harmonic")
    grid = _window(t, f0, cycles)
    samples = np.interp(grid, t, v)

    # Build the DC, cos and sin columns
    columns = [np.ones_like(grid)]
    for k in range(1, harmonics + 1):
        phase = 2 * np.pi * k * f0 * grid
        columns += [np.cos(phase), np.sin(phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]

    # Convert a cos + b sin into the phasor a - jb
    phasors = {}
    for k in range(1, harmonics + 1):
        phasors[k] = complex(solution[2 * k - 1], -solution[2 * k])
    return HarmonicFit(f0=float(f0), dc=float(solution[0]), phasors=phasors)


# Power figures


def _watts_to_dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts:g} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


def _dbm_to_watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def power_dbm(phasor_peak_volts, r_load):
    """Power of a peak phasor into a resistor, |A|^2 / (2 R), in dBm."""
    if r_load <= 0:
        raise MeasureError(f"load resistance must be positive (got {r_load})")
    return _watts_to_dbm(abs(phasor_peak_volts) ** 2 / (2 * r_load))


def pout_dbm(t, v_out, f0, r_load=50, cycles=10):
    """Fundamental output power into r_load ohm, in dBm."""
    fit = fit_harmonics(t, v_out, f0, cycles=cycles, harmonics=3)
    return power_dbm(fit.phasors[1], r_load)


def available_power_dbm(v_source_peak, r_source=50):
    """Available power of a source with open-circuit peak EMF Vs, Vs^2 / (8 R), in dBm."""
    if r_source <= 0:
        raise MeasureError(f"source resistance must be positive (got {r_source})")
    return _watts_to_dbm(abs(v_source_peak) ** 2 / (8 * r_source))


def source_peak_for_pavs(pavs_dbm, r_source=50):
    """Open-circuit peak EMF in volts that gives pavs_dbm from r_source ohm."""
    if r_source <= 0:
        raise MeasureError(f"source resistance must be positive (got {r_source})")
    return math.sqrt(8 * r_source * _dbm_to_watts(pavs_dbm))


def gain_db(pout_dbm, pavs_dbm):
    """Transducer gain, Pout over available source power, in dB."""
    return pout_dbm - pavs_dbm


def compression_db(s21_db, gain_db):
    """Gain compression against small-signal S21 in dB, negative on expansion."""
    return s21_db - gain_db


def dc_power_w(t, currents_by_supply, volts_by_supply, f0, cycles=10):
    """Power in watts delivered by the supplies over the last whole cycles.

    Currents are taken as ngspice reports them for a voltage source,
    flowing into its + terminal, so a supply that delivers power shows a
    negative current. The result is positive for a supply that delivers
    power. A supply voltage can be a number or a waveform.
    """
    if set(currents_by_supply) != set(volts_by_supply):
        raise MeasureError(
            f"supplies differ between currents {sorted(currents_by_supply)} and voltages {sorted(volts_by_supply)}"
        )
    if not currents_by_supply:
        raise MeasureError("no supplies given")

    total = 0.0
    for supply, current in currents_by_supply.items():
        volts = volts_by_supply[supply]
        current = np.asarray(current, dtype=float)

        # Average the product when the supply voltage moves
        if np.ndim(volts) == 0:
            mean = float(volts) * fit_harmonics(t, current, f0, cycles=cycles, harmonics=1).dc
        else:
            _check_record(t, {f"voltage of {supply}": volts, f"current of {supply}": current})
            product = np.asarray(volts, dtype=float) * current
            mean = fit_harmonics(t, product, f0, cycles=cycles, harmonics=1).dc
        total -= mean

    if total <= 0:
        raise MeasureError(
            f"supplies deliver {total:g} W; pass source currents as ngspice reports them "
            "(into the + terminal, negative for a supply delivering power)"
        )
    return total


def pae_pct(pout_dbm, pavs_dbm, pdc_w):
    """Power-added efficiency 100 (Pout - Pavs) / PDC in percent."""
    if pdc_w <= 0:
        raise MeasureError(f"DC power must be positive (got {pdc_w:g} W)")
    return 100 * (_dbm_to_watts(pout_dbm) - _dbm_to_watts(pavs_dbm)) / pdc_w


def harmonic_dbc(fit, k):
    """Level of harmonic k relative to the fundamental, in dBc."""
    fundamental = abs(fit.phasors[1])
    if fundamental == 0:
        raise MeasureError("fundamental is zero, so dBc is undefined")
    level = abs(fit.phasors[k])
    if level == 0:
        return -math.inf
    return 20 * math.log10(level / fundamental)


# Device stress


class Stress(NamedTuple):
    value: float
    device: str
    kind: str
    table: dict


_STRESS_KINDS = ("vds", "vgd", "vgs")


def peak_stress(waveforms, devices, ground=("0",)):
    """Largest terminal voltage magnitude over time across MOS devices.

    devices holds (name, drain, gate, source) tuples. Nodes are looked up
    as given or as v(node), and nodes listed in ground are 0 V. Returns
    the worst value in volts, its device and kind (vds, vgd or vgs) and a
    table of device name to the peak of each kind.
    """
    lookup = {str(name).lower(): value for name, value in waveforms.items()}
    grounded = {str(node).lower() for node in ground}

    def voltage(node):
        node = str(node).lower()
        if node in grounded:
            return 0.0
        for key in (node, f"v({node})"):
            if key in lookup:
                return np.asarray(lookup[key], dtype=float)
        raise MeasureError(f"no waveform for node {node}")

    if not devices:
        raise MeasureError("no devices given")

    table = {}
    worst = None
    for name, drain, gate, source in devices:
        vd, vg, vs = voltage(drain), voltage(gate), voltage(source)
        peaks = {
            "vds": float(np.max(np.abs(vd - vs))),
            "vgd": float(np.max(np.abs(vg - vd))),
            "vgs": float(np.max(np.abs(vg - vs))),
        }
        table[name] = peaks
        for kind in _STRESS_KINDS:
            if worst is None or peaks[kind] > worst[0]:
                worst = (peaks[kind], name, kind)
    return Stress(worst[0], worst[1], worst[2], table)
