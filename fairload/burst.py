# LE burst spectrum

import csv
import math
import os

import numpy as np
from scipy import signal

R_LOAD = 50.0
SYMBOL_RATE = 1e6

# 32 samples per symbol at 1 Mb/s gives a 32 MHz record, so offsets reach +-16 MHz
SAMPLES_PER_SYMBOL = 32

# Gaussian filter truncated at 4 symbols (+-2 symbols, about 7.5 sigma at BT 0.5)
GAUSSIAN_SPAN_SYMBOLS = 4

# Advertising access address, sent LSB first
ACCESS_ADDRESS = 0x8E89BED6

# Bluetooth Core Specification, Vol 6, Part A, 3.2.2 "In-band emission"
LIMIT_2MHZ_DBM = -20.0
LIMIT_3MHZ_DBM = -30.0

BAND_HZ = 1e6


def _dbm(power_w):
    return 10 * np.log10(power_w / 1e-3)


def _positive_int(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value <= 0:
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def _non_negative(value, name):
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be finite and not negative, got {value!r}")
    return float(value)


def _nrz(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty one-dimensional sequence")
    values = set(np.unique(bits).tolist())
    if values <= {0, 1}:
        return np.where(bits > 0, 1.0, -1.0)
    if values <= {-1, 1}:
        return bits.astype(float)
    raise ValueError(f"bits must be 0/1 or -1/+1, got values {sorted(values)}")


# GFSK modulation

def gaussian_taps(samples_per_symbol, bt=0.5, span_symbols=GAUSSIAN_SPAN_SYMBOLS):
    """Gaussian pulse of bandwidth-time product bt, sampled over span_symbols symbols.

    The taps sum to one, so a long run of equal NRZ symbols passes through at
    its full value.
    """
    samples_per_symbol = _positive_int(samples_per_symbol, "samples_per_symbol")
    if not math.isfinite(bt) or bt <= 0:
        raise ValueError(f"bt must be positive, got {bt!r}")
    half = span_symbols * samples_per_symbol // 2
    t_symbols = np.arange(-half, half + 1) / samples_per_symbol
    sigma = math.sqrt(math.log(2)) / (2 * math.pi * bt)
    taps = np.exp(-0.5 * (t_symbols / sigma) ** 2) / (math.sqrt(2 * math.pi) * sigma)
    taps /= samples_per_symbol

    # Renormalise away the truncated tails
    return taps / taps.sum()


def gfsk_phase(bits, samples_per_symbol, bt=0.5, index=0.5):
    """Phase in radians of GFSK, one value per sample, starting at zero.

    Bits may be 0/1 or -1/+1, and a 1 raises the frequency by index/2 times the
    symbol rate. The filter output is cut to the bits' own span, so the
    frequency falls to half its deviation at the first and last sample.
    """
    nrz = _nrz(bits)
    samples_per_symbol = _positive_int(samples_per_symbol, "samples_per_symbol")
    if not math.isfinite(index):
        raise ValueError(f"index must be finite, got {index!r}")

    # Shape the NRZ stream, keeping the centred part of the full convolution
    # because mode "same" returns the kernel's length when the packet is shorter.
    taps = gaussian_taps(samples_per_symbol, bt)
    stream = np.repeat(nrz, samples_per_symbol)
    half = taps.size // 2
    frequency = np.convolve(stream, taps)[half:half + stream.size]

    # Integrate frequency to phase
    step = math.pi * index / samples_per_symbol * frequency
    return np.concatenate(([0.0], np.cumsum(step[:-1])))


# Packet and burst

def ble_packet_bits(payload_bytes, seed):
    """Bits of an LE 1M packet in air order as 0/1 integers.

    The packet is an 8-bit preamble, the advertising access address and
    8*payload_bytes + 24 bits for the PDU and CRC.
    """
    if isinstance(payload_bytes, bool) or not isinstance(payload_bytes, (int, np.integer)) \
            or payload_bytes < 0:
        raise ValueError(f"payload_bytes must be a non-negative integer, got {payload_bytes!r}")

    address = np.array([(ACCESS_ADDRESS >> k) & 1 for k in range(32)], dtype=np.int8)

    # Alternate the preamble so its last bit differs from the address's first
    preamble = (np.arange(8) + address[0]) % 2

    # The PDU and CRC fields are random bits, not a coded PDU and CRC, because
    # only the spectrum is wanted.
    rng = np.random.default_rng(seed)
    body = rng.integers(0, 2, 8 * int(payload_bytes) + 24)

    return np.concatenate((preamble, address, body)).astype(np.int8)


def burst_emf(bits, spot_emf, samples_per_symbol, ramp_us, guard_us):
    """Time in seconds and source EMF phasors of a ramped GFSK burst at 1 Mb/s.

    The carrier is held at the first and last phase of the packet during the
    raised-cosine ramps, and the guard time is zero.
    """
    nrz = _nrz(bits)
    samples_per_symbol = _positive_int(samples_per_symbol, "samples_per_symbol")
    if not math.isfinite(spot_emf) or spot_emf <= 0:
        raise ValueError(f"spot_emf must be a positive peak voltage, got {spot_emf!r}")
    ramp = round(_non_negative(ramp_us, "ramp_us") * samples_per_symbol)
    guard = round(_non_negative(guard_us, "guard_us") * samples_per_symbol)

    phase = gfsk_phase(nrz, samples_per_symbol)

    # Build the envelope
    rise = 0.5 * (1 - np.cos(np.pi * (np.arange(ramp) + 0.5) / ramp)) if ramp else np.empty(0)
    envelope = np.concatenate((np.zeros(guard), rise, np.ones(phase.size),
                               rise[::-1], np.zeros(guard)))

    # Hold the phase through ramps and guards
    phase = np.concatenate((np.full(guard + ramp, phase[0]), phase,
                            np.full(ramp + guard, phase[-1])))

    t = np.arange(envelope.size) / (samples_per_symbol * SYMBOL_RATE)
    return t, spot_emf * envelope * np.exp(1j * phase)


def amplify(amplifier, emf):
    """Output phasors of amplifier(emf), checked for shape and finite values."""
    emf = np.asarray(emf, dtype=complex)
    v_out = np.asarray(amplifier(emf), dtype=complex)
    if v_out.shape != emf.shape:
        raise ValueError(f"amplifier returned shape {v_out.shape} for input shape {emf.shape}")
    bad = np.count_nonzero(~np.isfinite(v_out))
    if bad:
        raise ValueError(f"amplifier returned {bad} non-finite output phasors (NaN or inf)")
    return v_out


# Spectrum

def _segments(t, v_out, resolution_hz):
    """Checked output phasors, sample rate and segment length for a resolution."""
    t = np.asarray(t, dtype=float)
    v_out = np.asarray(v_out, dtype=complex)
    if t.ndim != 1 or t.shape != v_out.shape or t.size < 2:
        raise ValueError(f"t and v_out must be matching 1-D arrays, got {t.shape} and {v_out.shape}")
    if not np.all(np.isfinite(v_out)):
        raise ValueError("v_out contains NaN or inf")
    dt = np.diff(t)
    if not np.all(dt > 0) or np.ptp(dt) > 1e-6 * dt.mean():
        raise ValueError("t must be uniformly spaced and increasing")
    if not math.isfinite(resolution_hz) or resolution_hz <= 0:
        raise ValueError(f"resolution_hz must be positive, got {resolution_hz!r}")
    fs = 1 / dt.mean()
    segment = round(fs / resolution_hz)
    if segment < 8 or segment > v_out.size:
        raise ValueError(f"resolution_hz {resolution_hz:g} needs {segment} samples per segment, "
                         f"outside 8 to {v_out.size} for this record")
    return v_out, fs, segment


def spectrum_dbm(t, v_out, resolution_hz):
    """Offset frequencies in Hz and power in dBm per bin of the output phasors.

    The power is the average over the whole record, ramps and guard time
    included, and the bins sum to exactly that mean power. A longer guard
    therefore lowers every bin by the same amount. Bins are
    fs/round(fs/resolution_hz) wide.
    """
    v_out, fs, segment = _segments(t, v_out, resolution_hz)

    # Hann-windowed Welch estimate, half-overlapped. Detrending must stay off
    # because the carrier sits at DC in baseband and would be removed.
    freqs, density = signal.welch(v_out, fs=fs, window="hann", nperseg=segment,
                                  noverlap=segment // 2, detrend=False,
                                  return_onesided=False, scaling="density")
    freqs = np.fft.fftshift(freqs)
    density = np.fft.fftshift(density)

    # Scale bins to the record's mean power
    mean_w = np.mean(np.abs(v_out) ** 2) / (2 * R_LOAD)
    total = density.sum()
    bins_w = density * (mean_w / total) if total > 0 else density

    # Floor empty bins so they plot
    return freqs, _dbm(np.maximum(bins_w, 1e-33))


def peak_hold_dbm(t, v_out, resolution_hz):
    """Offset frequencies in Hz and the peak over the burst of the power in dBm per bin.

    The record is cut into half-overlapped Hann segments of 1/resolution_hz, and
    each bin keeps its highest power over the segments, as a spectrum analyser's
    max hold does. Bins are scaled by their noise bandwidth, so that the bins of
    one segment add up to that segment's mean power.
    """
    v_out, fs, segment = _segments(t, v_out, resolution_hz)

    # Density of each segment, in watts per bin
    freqs, _, density = signal.spectrogram(v_out, fs=fs, window="hann", nperseg=segment,
                                           noverlap=segment // 2, detrend=False,
                                           return_onesided=False, scaling="density", mode="psd")
    bins_w = density * (fs / segment) / (2 * R_LOAD)

    # Hold the peak of each bin
    held = np.fft.fftshift(bins_w.max(axis=1))
    return np.fft.fftshift(freqs), _dbm(np.maximum(held, 1e-33))


def band_powers(freqs, psd, band_hz=BAND_HZ):
    """Power in dBm of 1 MHz bands at 0, +-2 MHz and the worst band from +-3 MHz out.

    Every figure is an average over the burst record, whereas the Bluetooth
    in-band emission test holds the peak of each channel over the packet. Bins
    straddling a band edge are shared in proportion to their overlap.
    """
    freqs = np.asarray(freqs, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freqs.ndim != 1 or freqs.shape != psd.shape or freqs.size < 2:
        raise ValueError(f"freqs and psd must be matching 1-D arrays, got {freqs.shape} and {psd.shape}")
    if not np.all(np.isfinite(freqs)) or np.any(np.isnan(psd)):
        raise ValueError("freqs or psd contains NaN")
    step = np.diff(freqs)
    if not np.all(step > 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("freqs must be uniformly spaced and increasing")
    df = step.mean()
    low_edge = freqs[0] - df / 2
    high_edge = freqs[-1] + df / 2
    bins_w = 1e-3 * 10 ** (psd / 10)

    def band_dbm(centre):
        low = np.maximum(freqs - df / 2, centre - band_hz / 2)
        high = np.minimum(freqs + df / 2, centre + band_hz / 2)
        share = np.clip(high - low, 0, None) / df
        return float(_dbm(np.sum(bins_w * share)))

    # List the far bands that fit inside the record
    reach = min(-low_edge, high_edge) - band_hz / 2
    count = int(math.floor(reach / band_hz + 1e-9))
    if count < 3:
        raise ValueError(f"record spans {low_edge / 1e6:g} to {high_edge / 1e6:g} MHz, "
                         f"too narrow for the 3 MHz bands")
    far = [sign * k for k in range(3, count + 1) for sign in (1, -1)]

    # Measure each band
    p2 = {offset: band_dbm(offset * band_hz) for offset in (2, -2)}
    p3 = {offset: band_dbm(offset * band_hz) for offset in far}
    p2_offset = max(p2, key=p2.get)
    p3_offset = max(p3, key=p3.get)

    return {
        "p0_dbm": band_dbm(0.0),
        "p2_dbm": p2[p2_offset],
        "p2_offset_mhz": p2_offset * band_hz / 1e6,
        "p3_dbm": p3[p3_offset],
        "p3_offset_mhz": p3_offset * band_hz / 1e6,
        "holds_2mhz": p2[p2_offset] <= LIMIT_2MHZ_DBM,
        "holds_3mhz": p3[p3_offset] <= LIMIT_3MHZ_DBM,
    }


def burst_spectrum(amplifier, spot_emf, payload_bytes=37, seed=1,
                   samples_per_symbol=SAMPLES_PER_SYMBOL, ramp_us=2.0, guard_us=4.0,
                   resolution_hz=100e3, peak_hold=False):
    """(freqs, psd_dbm, band powers) of one packet through the amplifier."""
    bits = ble_packet_bits(payload_bytes, seed)
    t, emf = burst_emf(bits, spot_emf, samples_per_symbol, ramp_us, guard_us)
    estimate = peak_hold_dbm if peak_hold else spectrum_dbm
    freqs, psd = estimate(t, amplify(amplifier, emf), resolution_hz)
    return freqs, psd, band_powers(freqs, psd)


# Reports

def _limit_steps(edge_mhz):
    x = [1.5, 2.5, 2.5, edge_mhz]
    y = [LIMIT_2MHZ_DBM, LIMIT_2MHZ_DBM, LIMIT_3MHZ_DBM, LIMIT_3MHZ_DBM]
    return x, y


def plot_spectrum(results, path):
    """Draw the output spectra of results (name -> (freqs, psd_dbm, bands)) to a PNG."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    if not results:
        raise ValueError("results is empty, nothing to plot")
    figure = Figure(figsize=(6, 3.5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()

    # Draw each spectrum with its worst bands
    edge_mhz = 0.0
    floor = 0.0
    for name, (freqs, psd, bands) in results.items():
        offset_mhz = np.asarray(freqs) / 1e6
        line, = axes.plot(offset_mhz, psd, linewidth=0.8, label=name)
        axes.plot([bands["p2_offset_mhz"], bands["p3_offset_mhz"]],
                  [bands["p2_dbm"], bands["p3_dbm"]], "o", color=line.get_color(),
                  markersize=4)
        edge_mhz = max(edge_mhz, np.max(np.abs(offset_mhz)))
        floor = min(floor, np.percentile(psd, 5))

    # Draw the limits on both sides
    x, y = _limit_steps(edge_mhz)
    axes.plot(x, y, "k--", linewidth=1, label="limit (1 MHz band)")
    axes.plot([-value for value in x], y, "k--", linewidth=1)

    resolution_khz = np.mean(np.diff(next(iter(results.values()))[0])) / 1e3
    axes.set_xlim(-edge_mhz, edge_mhz)
    axes.set_ylim(max(floor - 10, -160), None)
    axes.set_xlabel("offset from carrier (MHz)")
    axes.set_ylabel(f"dBm per {resolution_khz:g} kHz")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(os.fspath(path))


def write_csv(results, path, note=None):
    """Write one row of band powers and limit checks per entry of results."""
    with open(path, "w", newline="") as handle:
        if note:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(["name", "p0_dbm", "p2_dbm", "p3_dbm", "p3_offset_mhz",
                         "holds_2mhz", "holds_3mhz"])
        for name, (_, _, bands) in results.items():
            writer.writerow([
                name,
                f"{bands['p0_dbm']:.2f}",
                f"{bands['p2_dbm']:.2f}",
                f"{bands['p3_dbm']:.2f}",
                f"{bands['p3_offset_mhz']:g}",
                "yes" if bands["p2_dbm"] <= LIMIT_2MHZ_DBM else "no",
                "yes" if bands["p3_dbm"] <= LIMIT_3MHZ_DBM else "no",
            ])


# Command line

def margin(bands):
    """Least margin in dB to the two in-band emission limits."""
    return min(LIMIT_2MHZ_DBM - bands["p2_dbm"], LIMIT_3MHZ_DBM - bands["p3_dbm"])


def worst_entry(results):
    """Name of the entry of results with the least margin to the limits."""
    if not results:
        raise ValueError("no results to choose a worst entry from")
    return min(results, key=lambda name: margin(results[name][2]))


def spot_emf_of(amplifier, path):
    """Source EMF of the spot drive that the model run recorded."""
    pavs = amplifier.notes.get("spot_pavs_dbm") if isinstance(amplifier.notes, dict) else None
    if isinstance(pavs, bool) or not isinstance(pavs, (int, float)) or not math.isfinite(pavs):
        raise ValueError(f"{path}: no spot drive (notes.spot_pavs_dbm) in the parameter file")
    return math.sqrt(8 * R_LOAD * 1e-3 * 10 ** (pavs / 10))


def main(argv=None):
    import argparse
    import sys

    from fairload import model
    from fairload.curves import read_corners
    from fairload.measure import MeasureError
    from fairload.p1db import PARAMS_FILE, run_folder

    parser = argparse.ArgumentParser(description="LE burst spectrum through the model")
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--csv", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--payload-bytes", type=int, default=37)
    parser.add_argument("--ramp-us", type=float, default=2.0)
    args = parser.parse_args(argv)

    try:
        # Burst at each corner's spot drive
        held = {}
        average = {}
        for corner in read_corners(args.config):
            path = run_folder(args.runs, corner) / PARAMS_FILE
            amplifier = model.load(path)
            emf = spot_emf_of(amplifier, path)
            settings = dict(payload_bytes=args.payload_bytes, seed=args.seed, ramp_us=args.ramp_us)
            held[corner] = burst_spectrum(amplifier, emf, peak_hold=True, **settings)
            average[corner] = burst_spectrum(amplifier, emf, **settings)
            bands = held[corner][2]
            print(f"burst: {corner:13s} carrier {average[corner][2]['p0_dbm']:6.2f} dBm (average),"
                  f" max hold at 2 MHz {bands['p2_dbm']:7.2f} dBm, at 3 MHz and beyond {bands['p3_dbm']:7.2f} dBm"
                  f" ({bands['p3_offset_mhz']:+g} MHz)")
    except (MeasureError, model.ModelError, ValueError) as error:
        print(f"burst: {error}", file=sys.stderr)
        sys.exit(1)

    worst = worst_entry(held)
    rows = {f"{corner} max hold": held[corner] for corner in held}
    rows.update({f"{corner} average": average[corner] for corner in average})
    write_csv(rows, args.csv, note=f"Made by make burst (fairload/burst.py) from the model runs in {args.runs},"
              f" seed {args.seed}, {args.payload_bytes} byte PDU, {args.ramp_us:g} us raised-cosine ramps")
    shown = {"tt, max hold": held["tt"], f"{worst} (worst), max hold": held[worst]}
    plot_spectrum(shown, args.png)
    holds = all(margin(held[corner][2]) >= 0 for corner in held)
    print(f"burst: worst corner {worst}, margin {margin(held[worst][2]):.1f} dB;"
          f" the limits {'hold' if holds else 'do not hold'} at every corner;"
          f" wrote {args.csv} and {args.png}")


if __name__ == "__main__":
    main()
