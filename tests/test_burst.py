# LE burst spectrum tests

import csv
import math

import numpy as np
import pytest

from fairload import burst
from fairload.burst import (
    LIMIT_2MHZ_DBM,
    LIMIT_3MHZ_DBM,
    amplify,
    band_powers,
    ble_packet_bits,
    burst_emf,
    burst_spectrum,
    gaussian_taps,
    gfsk_phase,
    plot_spectrum,
    spectrum_dbm,
    write_csv,
)

SPS = 32
RESOLUTION = 100e3


def instantaneous_hz(phase, samples_per_symbol=SPS):
    return np.diff(phase) * samples_per_symbol * 1e6 / (2 * np.pi)


def mean_dbm(v):
    return 10 * math.log10(np.mean(np.abs(v) ** 2) / (2 * 50) / 1e-3)


def total_dbm(psd):
    return 10 * math.log10(np.sum(10 ** (psd / 10)))


def packet_burst(ramp_us=2.0, guard_us=4.0):
    return burst_emf(ble_packet_bits(37, 1), 1.0, SPS, ramp_us, guard_us)


# GFSK modulation

@pytest.mark.parametrize("bit, expected_hz", [(1, 250e3), (0, -250e3)])
def test_gfsk_settles_at_deviation(bit, expected_hz):
    print(f"checking the frequency of a run of {bit}s")
    frequency = instantaneous_hz(gfsk_phase([bit] * 20, SPS))
    middle = frequency[8 * SPS:12 * SPS]
    assert middle == pytest.approx(expected_hz, abs=1.0)


def test_gfsk_index_scales_deviation():
    frequency = instantaneous_hz(gfsk_phase([1] * 20, SPS, index=0.3))
    assert frequency[10 * SPS] == pytest.approx(150e3, abs=1.0)


def test_gfsk_accepts_nrz_and_binary_alike():
    bits = ble_packet_bits(4, 2)
    assert np.array_equal(gfsk_phase(bits, SPS), gfsk_phase(2 * bits - 1, SPS))


def test_gaussian_taps_area_and_width():
    taps = gaussian_taps(SPS, bt=0.5)
    assert taps.sum() == pytest.approx(1.0, abs=1e-12)

    # Peak of the unit-area pulse is BT*sqrt(2*pi/ln 2) per symbol
    peak = 0.5 * math.sqrt(2 * math.pi / math.log(2))
    assert taps[taps.size // 2] * SPS == pytest.approx(peak, rel=1e-4)

    t_symbols = (np.arange(taps.size) - taps.size // 2) / SPS
    sigma = math.sqrt(np.sum(taps * t_symbols ** 2))
    assert sigma == pytest.approx(math.sqrt(math.log(2)) / (2 * math.pi * 0.5), rel=1e-3)


# Packet

def test_packet_length_and_header():
    bits = ble_packet_bits(37, 1)
    assert bits.size == 8 + 32 + 8 * 37 + 24
    assert bits[:8].tolist() == [0, 1, 0, 1, 0, 1, 0, 1]

    # 0x8E89BED6 sent LSB first
    address = sum(int(bit) << k for k, bit in enumerate(bits[8:40]))
    assert address == 0x8E89BED6
    assert set(np.unique(bits).tolist()) <= {0, 1}


def test_packet_seed():
    assert np.array_equal(ble_packet_bits(20, 5), ble_packet_bits(20, 5))
    assert not np.array_equal(ble_packet_bits(20, 5)[40:], ble_packet_bits(20, 6)[40:])


# Burst

def test_burst_envelope_and_timing():
    t, emf = burst_emf([1, 0, 1, 1], 0.8, SPS, 2.0, 3.0)
    assert emf.size == (3 + 2 + 4 + 2 + 3) * SPS
    assert t[1] - t[0] == pytest.approx(1e-6 / SPS)
    assert np.all(emf[:3 * SPS] == 0) and np.all(emf[-3 * SPS:] == 0)
    assert np.abs(emf[5 * SPS:9 * SPS]) == pytest.approx(0.8)

    # Ramps rise monotonically and hold the phase
    rise = emf[3 * SPS:5 * SPS]
    assert np.all(np.diff(np.abs(rise)) > 0)
    assert np.angle(rise) == pytest.approx(0.0, abs=1e-12)
    fall = emf[9 * SPS:11 * SPS]
    assert np.angle(fall) == pytest.approx(np.angle(fall[0]), abs=1e-12)


# Spectrum

def test_linear_gain_two():
    print("checking a gain of 2 against the bare burst")
    t, emf = packet_burst()
    freqs, psd = spectrum_dbm(t, amplify(lambda v: v, emf), RESOLUTION)
    _, psd_gain = spectrum_dbm(t, amplify(lambda v: 2 * v, emf), RESOLUTION)

    assert freqs[1] - freqs[0] == pytest.approx(RESOLUTION)
    assert psd_gain - psd == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert total_dbm(psd_gain) == pytest.approx(mean_dbm(2 * emf), abs=1e-9)
    assert total_dbm(psd) == pytest.approx(mean_dbm(emf), abs=1e-9)


def test_pure_carrier():
    print("checking a long unmodulated burst")
    t, emf = burst_emf(np.ones(400), 1.0, SPS, 2.0, 4.0)
    carrier = np.abs(emf)
    freqs, psd = spectrum_dbm(t, carrier, RESOLUTION)
    bands = band_powers(freqs, psd)

    assert bands["p0_dbm"] == pytest.approx(mean_dbm(carrier), abs=0.01)
    assert bands["p3_dbm"] - bands["p0_dbm"] < -60


def test_modulated_burst_is_centred():
    t, emf = packet_burst()
    freqs, psd = spectrum_dbm(t, emf, RESOLUTION)
    bands = band_powers(freqs, psd)
    assert bands["p0_dbm"] > bands["p2_dbm"] + 30
    assert bands["p2_dbm"] > bands["p3_dbm"]


@pytest.mark.parametrize("sign", [1, -1])
def test_band_powers_picks_higher_side(sign):
    print(f"checking the worst side with the high bands on the {'+' if sign > 0 else '-'} side")
    freqs = np.arange(-160, 160) * RESOLUTION
    power_mw = np.full(freqs.size, 1e-12)

    # Fill the 9 inner bins at 2 MHz and 7 MHz to 1 uW each, and their mirrors to 0.1 uW
    for centre in (2e6, 7e6):
        power_mw[np.abs(freqs - sign * centre) < 0.45e6] = 1e-3
        power_mw[np.abs(freqs + sign * centre) < 0.45e6] = 1e-4
    bands = band_powers(freqs, 10 * np.log10(power_mw))
    expected = 10 * math.log10(9e-3)

    assert bands["p2_dbm"] == pytest.approx(expected, abs=0.001)
    assert bands["p2_offset_mhz"] == 2 * sign
    assert bands["p3_dbm"] == pytest.approx(expected, abs=0.001)
    assert bands["p3_offset_mhz"] == 7 * sign
    assert bands["holds_2mhz"] and not bands["holds_3mhz"]


def test_band_powers_shares_edge_bins():
    freqs = np.arange(-160, 160) * RESOLUTION
    psd = np.full(freqs.size, -30.0)
    bands = band_powers(freqs, psd)

    # Ten bins per band, the two edge bins counted half
    assert bands["p0_dbm"] == pytest.approx(-20.0, abs=1e-9)
    assert bands["p2_dbm"] == pytest.approx(-20.0, abs=1e-9)
    assert bands["p3_dbm"] == pytest.approx(-20.0, abs=1e-9)


def test_limits():
    assert (LIMIT_2MHZ_DBM, LIMIT_3MHZ_DBM) == (-20.0, -30.0)


# Reports

def test_reports(tmp_path):
    print("writing the plot and table")
    results = {
        "linear": burst_spectrum(lambda v: 2 * v, 1.0),
        "clipped": burst_spectrum(lambda v: np.tanh(np.abs(v)) * np.exp(1j * np.angle(v)), 1.0),
    }
    plot_spectrum(results, tmp_path / "spectrum.png")
    write_csv(results, tmp_path / "bands.csv")

    with open(tmp_path / "spectrum.png", "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 600
    assert int.from_bytes(header[20:24], "big") == 350

    with open(tmp_path / "bands.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["name"] for row in rows] == ["linear", "clipped"]
    assert rows[0]["holds_2mhz"] in ("yes", "no")
    assert float(rows[0]["p2_dbm"]) == pytest.approx(results["linear"][2]["p2_dbm"], abs=0.01)


# Input checks

@pytest.mark.parametrize("call, message", [
    (lambda: gfsk_phase([], SPS), "non-empty"),
    (lambda: gfsk_phase([0, 2, 1], SPS), "0/1 or -1/\\+1"),
    (lambda: gfsk_phase([1, 0], 0), "samples_per_symbol"),
    (lambda: burst_emf([], 1.0, SPS, 2.0, 4.0), "non-empty"),
    (lambda: burst_emf([1, 0], 1.0, -4, 2.0, 4.0), "samples_per_symbol"),
    (lambda: burst_emf([1, 0], 1.0, SPS, -1.0, 4.0), "ramp_us"),
    (lambda: burst_emf([1, 0], 1.0, SPS, 2.0, float("nan")), "guard_us"),
    (lambda: burst_emf([1, 0], 0.0, SPS, 2.0, 4.0), "spot_emf"),
    (lambda: ble_packet_bits(-1, 1), "payload_bytes"),
    (lambda: spectrum_dbm(*packet_burst(), 0.0), "resolution_hz"),
    (lambda: spectrum_dbm(*packet_burst(), 1e3), "resolution_hz"),
])
def test_rejects_bad_input(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_rejects_nan_from_amplifier():
    t, emf = packet_burst()

    def broken(v):
        out = 2 * v
        out[100] = np.nan
        return out

    with pytest.raises(ValueError, match="non-finite"):
        amplify(broken, emf)
    with pytest.raises(ValueError, match="NaN"):
        spectrum_dbm(t, broken(emf), RESOLUTION)
    with pytest.raises(ValueError, match="shape"):
        amplify(lambda v: v[:-1], emf)


# Max hold and the command line's choices


def test_peak_hold_reads_a_steady_carrier():
    # 1 V peak into 50 ohm is 10 dBm
    t = np.arange(20000) / 32e6
    v = np.ones(t.size, dtype=complex)
    freqs, held = burst.peak_hold_dbm(t, v, 100e3)
    bands = burst.band_powers(freqs, held)
    assert bands["p0_dbm"] == pytest.approx(10.0, abs=0.05)
    assert bands["p3_dbm"] < -60


def test_peak_hold_is_never_below_the_average():
    t, emf = burst.burst_emf(burst.ble_packet_bits(10, 3), 0.5, 32, 2.0, 0.0)
    freqs, average = burst.spectrum_dbm(t, emf, 100e3)
    _, held = burst.peak_hold_dbm(t, emf, 100e3)
    for key in ("p0_dbm", "p2_dbm", "p3_dbm"):
        assert burst.band_powers(freqs, held)[key] >= burst.band_powers(freqs, average)[key] - 0.01


def test_peak_hold_rejects_nan():
    t = np.arange(4000) / 32e6
    v = np.ones(t.size, dtype=complex)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        burst.peak_hold_dbm(t, v, 100e3)


def bands(p2, p3):
    return {"p0_dbm": 8.0, "p2_dbm": p2, "p3_dbm": p3}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_entry_in_both_orders(order):
    # b is 2 dB from the 3 MHz limit, a is 5 dB from the 2 MHz limit
    entries = {"a": (None, None, bands(-25.0, -45.0)), "b": (None, None, bands(-40.0, -32.0))}
    results = {name: entries[name] for name in order}
    assert burst.worst_entry(results) == "b"
    assert burst.margin(results["b"][2]) == pytest.approx(2.0)


def test_spot_drive_must_be_recorded():
    class Stub:
        notes = {}

    with pytest.raises(ValueError, match="no spot drive"):
        burst.spot_emf_of(Stub(), "params.json")

    Stub.notes = {"spot_pavs_dbm": 10.0}
    # 10 dBm available from 50 ohm is an EMF of 2 V peak
    assert burst.spot_emf_of(Stub(), "params.json") == pytest.approx(2.0, rel=1e-9)
