# Measurement library tests

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fairload.measure import (
    MeasureError,
    available_power_dbm,
    compression_db,
    dc_power_w,
    fit_harmonics,
    gain_db,
    harmonic_dbc,
    pae_pct,
    peak_stress,
    pout_dbm,
    power_dbm,
    read_drive_record,
    read_raw,
    source_peak_for_pavs,
)
from fairload.netlist import mos_devices

CASES = Path(__file__).parent / "cases" / "measure"
F0 = 2.44e9
PERIOD = 1 / F0


def uneven_grid(start, stop, step, seed=7):
    """Time grid with steps spread between 0.3 and 1.7 times step."""
    rng = np.random.default_rng(seed)
    count = int((stop - start) / step * 1.2) + 10
    steps = step * rng.uniform(0.3, 1.7, count)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def tone(t, phasors, dc=0.0, f0=F0):
    v = np.full_like(t, dc)
    for k, phasor in phasors.items():
        v += np.real(phasor * np.exp(2j * np.pi * k * f0 * t))
    return v


def reference_phasors(seed=3):
    """0.5 V peak fundamental, H2 at -25 dBc and H3 at -40 dBc, random phases."""
    rng = np.random.default_rng(seed)
    levels = {1: 0.5, 2: 0.5 * 10 ** (-25 / 20), 3: 0.5 * 10 ** (-40 / 20)}
    return {k: level * np.exp(1j * rng.uniform(-np.pi, np.pi)) for k, level in levels.items()}


# Harmonic fit


def test_fit_recovers_dc_and_harmonics():
    phasors = reference_phasors()
    t = uneven_grid(0.0, 12 * PERIOD, 1e-12)
    fit = fit_harmonics(t, tone(t, phasors, dc=1.1), F0, cycles=10, harmonics=3)

    assert fit.dc == pytest.approx(1.1, abs=1e-4)
    assert fit["dc"] == fit.dc
    for k, phasor in phasors.items():
        assert abs(fit.phasors[k] - phasor) < 1e-4
    assert abs(fit.phasors[1]) == pytest.approx(0.5, abs=1e-4)
    assert harmonic_dbc(fit, 2) == pytest.approx(-25.0, abs=0.01)
    assert harmonic_dbc(fit, 3) == pytest.approx(-40.0, abs=0.01)


def test_fit_phase_refers_to_absolute_time():
    # Start and stop away from cycle boundaries
    phasors = reference_phasors(seed=11)
    t = uneven_grid(0.37 * PERIOD, 13.81 * PERIOD, 1e-12, seed=5)
    fit = fit_harmonics(t, tone(t, phasors, dc=-0.2), F0, cycles=10)

    assert fit.dc == pytest.approx(-0.2, abs=1e-4)
    for k, phasor in phasors.items():
        assert abs(fit.phasors[k] - phasor) < 1e-4

    # A pure sine has phasor -j times its peak
    sine = fit_harmonics(t, 0.3 * np.sin(2 * np.pi * F0 * t), F0, cycles=10)
    assert abs(sine.phasors[1] - (-0.3j)) < 1e-4


def test_fit_uses_only_last_cycles():
    t = uneven_grid(0.0, 14 * PERIOD, 1e-12)
    stop = t[-1]

    # Settle from 0.3 V to 0.5 V peak half a cycle before the window
    amplitude = np.where(t < stop - 10.5 * PERIOD, 0.3, 0.5)
    v = 0.9 + amplitude * np.cos(2 * np.pi * F0 * t)
    fit = fit_harmonics(t, v, F0, cycles=10)
    assert abs(fit.phasors[1]) == pytest.approx(0.5, abs=1e-4)
    assert fit.dc == pytest.approx(0.9, abs=1e-4)


def test_fit_tolerates_unrelated_spur():
    phasors = reference_phasors()
    t = uneven_grid(0.0, 11 * PERIOD, 1e-12)
    spur = 1e-3 * np.cos(2 * np.pi * 1.37 * F0 * t + 0.4)
    fit = fit_harmonics(t, tone(t, phasors, dc=1.1) + spur, F0, cycles=10)

    # Leakage of a 1 mV spur 0.37 f0 off over 10 cycles stays under 0.2 mV
    assert fit.dc == pytest.approx(1.1, abs=2e-4)
    for k, phasor in phasors.items():
        assert abs(fit.phasors[k] - phasor) < 2e-4


@pytest.mark.parametrize(
    "case",
    ["short", "not increasing", "length", "nan in signal", "nan in time"],
)
def test_fit_rejects_bad_records(case):
    t = uneven_grid(0.0, 12 * PERIOD, 2e-12)
    v = np.cos(2 * np.pi * F0 * t)
    if case == "short":
        t, v = t[t < 9.5 * PERIOD], v[t < 9.5 * PERIOD]
    elif case == "not increasing":
        t = t.copy()
        t[50], t[51] = t[51], t[50]
    elif case == "length":
        v = v[:-1]
    elif case == "nan in signal":
        v = v.copy()
        v[100] = np.nan
    else:
        t = t.copy()
        t[100] = np.nan
    with pytest.raises(MeasureError):
        fit_harmonics(t, v, F0, cycles=10)


# Power figures


def test_power_of_peak_phasor():
    # 0.5 V peak into 50 ohm is 0.25 / 100 = 2.5 mW, or 3.9794 dBm
    assert power_dbm(0.5, 50) == pytest.approx(3.97940, abs=1e-4)
    assert power_dbm(0.5j, 50) == pytest.approx(3.97940, abs=1e-4)

    t = uneven_grid(0.0, 11 * PERIOD, 1e-12)
    v = tone(t, reference_phasors(), dc=1.1)
    assert pout_dbm(t, v, F0, r_load=50, cycles=10) == pytest.approx(3.97940, abs=0.01)


def test_available_power():
    # 0.5 V peak EMF from 50 ohm is 0.25 / 400 = 0.625 mW, or -2.0412 dBm
    assert available_power_dbm(0.5, 50) == pytest.approx(-2.04120, abs=1e-4)
    assert source_peak_for_pavs(-2.04120, 50) == pytest.approx(0.5, rel=1e-5)
    for pavs in (-20.0, -5.0, 0.0, 7.5):
        assert available_power_dbm(source_peak_for_pavs(pavs, 50), 50) == pytest.approx(pavs, abs=1e-9)


def test_gain_and_compression_sign():
    assert gain_db(8.0, -5.0) == pytest.approx(13.0)

    # Gain 1.5 dB under S21 compresses, 0.3 dB over it expands
    assert compression_db(20.0, 18.5) == pytest.approx(1.5, abs=1e-12)
    assert compression_db(20.0, 20.3) == pytest.approx(-0.3, abs=1e-12)
    assert compression_db(s21_db=14.0, gain_db=13.0) == pytest.approx(1.0, abs=1e-12)


def test_pae():
    # Pout 8 dBm = 6.30957 mW, Pavs -5 dBm = 0.31623 mW, PDC 30 mW
    # PAE = (6.30957 - 0.31623) / 30 = 19.978 %
    assert pae_pct(8.0, -5.0, 30e-3) == pytest.approx(19.978, abs=1e-3)
    with pytest.raises(MeasureError):
        pae_pct(8.0, -5.0, 0.0)
    with pytest.raises(MeasureError):
        pae_pct(8.0, -5.0, -30e-3)


def test_dc_power_sign_convention():
    t = uneven_grid(0.0, 11 * PERIOD, 2e-12)
    ripple = np.cos(2 * np.pi * F0 * t + 0.3)

    # A delivering supply shows a negative ngspice current, 1.8 V x 10 mA = 18 mW
    delivering = -(10e-3 + 3e-3 * ripple)
    assert dc_power_w(t, {"vdd": delivering}, {"vdd": 1.8}, F0, 10) == pytest.approx(18e-3, rel=1e-4)

    # A current with the sign flipped gives negative power and must raise
    with pytest.raises(MeasureError, match="sign|negative"):
        dc_power_w(t, {"vdd": -delivering}, {"vdd": 1.8}, F0, 10)


def test_dc_power_two_supplies_and_moving_voltage():
    t = uneven_grid(0.0, 11 * PERIOD, 2e-12)
    wave = np.cos(2 * np.pi * F0 * t)

    # Mean of V I is 1.8 x 10 mA + 0.1 x 4 mA / 2 = 18.2 mW
    currents = {"vdd": -(10e-3 + 4e-3 * wave), "vdd_drv": np.full_like(t, -2e-3)}
    volts = {"vdd": 1.8 + 0.1 * wave, "vdd_drv": 1.5}
    assert dc_power_w(t, currents, volts, F0, 10) == pytest.approx(18.2e-3 + 3e-3, rel=1e-4)

    with pytest.raises(MeasureError):
        dc_power_w(t, currents, {"vdd": 1.8}, F0, 10)


# Device stress


def stress_waveforms():
    return {
        # Drain-source worst, 3.0 V
        "d_vds": np.array([0.1, 3.0]),
        "g_vds": np.array([0.8, 0.8]),
        # Gate-drain worst, 3.0 V
        "d_vgd": np.array([0.2, 2.6]),
        "g_vgd": np.array([1.0, -0.4]),
        "s_vgd": np.array([0.0, 0.5]),
        # Gate-source worst, 3.0 V, from the supply rail
        "v(d_vgs)": np.array([1.8, 0.5]),
        "g_vgs": np.array([1.8, -1.2]),
        "vdd": np.array([1.8, 1.8]),
        # Mild device, peak 1.0 V
        "d_mild": np.array([0.1, 1.0]),
        "g_mild": np.array([0.5, 0.9]),
    }


STRESSED = {
    "vds": ("xm_vds", "d_vds", "g_vds", "0"),
    "vgd": ("xm_vgd", "d_vgd", "g_vgd", "s_vgd"),
    "vgs": ("xm_vgs", "d_vgs", "g_vgs", "vdd"),
}
MILD = ("xm_mild", "d_mild", "g_mild", "vss")


@pytest.mark.parametrize("kind", ["vds", "vgd", "vgs"])
@pytest.mark.parametrize("worst_first", [True, False])
def test_peak_stress_finds_worst(kind, worst_first):
    stressed = STRESSED[kind]
    devices = [stressed, MILD] if worst_first else [MILD, stressed]
    result = peak_stress(stress_waveforms(), devices, ground=("0", "vss"))

    value, device, worst_kind, table = result
    assert value == pytest.approx(3.0)
    assert device == stressed[0]
    assert worst_kind == kind
    assert table["xm_mild"] == pytest.approx({"vds": 1.0, "vgd": 0.4, "vgs": 0.9})


def test_peak_stress_table():
    devices = list(STRESSED.values()) + [MILD]
    result = peak_stress(stress_waveforms(), devices, ground=("0", "vss"))
    assert result.table["xm_vds"] == pytest.approx({"vds": 3.0, "vgd": 2.2, "vgs": 0.8})
    assert result.table["xm_vgd"] == pytest.approx({"vds": 2.1, "vgd": 3.0, "vgs": 1.0})
    assert result.table["xm_vgs"] == pytest.approx({"vds": 1.3, "vgd": 1.7, "vgs": 3.0})
    assert (result.value, result.device, result.kind) == (pytest.approx(3.0), "xm_vds", "vds")


def test_peak_stress_missing_node():
    # Without vss declared as ground it is a missing node
    with pytest.raises(MeasureError, match="vss"):
        peak_stress(stress_waveforms(), [MILD])
    with pytest.raises(MeasureError, match="d_absent"):
        peak_stress(stress_waveforms(), [("xm1", "d_absent", "g_mild", "0")])


# Netlist flattening

NETLIST = """\
* two-level driver test netlist
.subckt cell_top in out vdd vss
xstage1 in mid vdd vss stage wn=2
+ wp=4 $ first stage
xstage2 mid out vdd vss
* comment between continuation lines
+ stage wn={2 * wf}
rfb out in 10k ; feedback
.ends cell_top

.SUBCKT Stage a y vdd vss params: wn=1 wp=2
XMN y a tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w = 2 l = 0.15
mtail tail bias vss vss nshort w=1u l=0.15u
xr1 bias gnd sky130_fd_pr__res_high_po_0p35 l=10
.ends
"""


def test_mos_devices_flattened_like_ngspice():
    ports = {"in": "rfin", "out": "rfout", "vdd": "vdd", "vss": "0"}
    devices = mos_devices(NETLIST, "cell_top", prefix="xdut", port_map=ports)
    assert devices == [
        ("xdut.xstage1.xmn", "xdut.mid", "rfin", "xdut.xstage1.tail", "0"),
        ("xdut.xstage1.xmp", "xdut.mid", "rfin", "vdd", "vdd"),
        ("m.xdut.xstage1.mtail", "xdut.xstage1.tail", "xdut.xstage1.bias", "0", "0"),
        ("xdut.xstage2.xmn", "rfout", "xdut.mid", "xdut.xstage2.tail", "0"),
        ("xdut.xstage2.xmp", "rfout", "xdut.mid", "vdd", "vdd"),
        ("m.xdut.xstage2.mtail", "xdut.xstage2.tail", "xdut.xstage2.bias", "0", "0"),
    ]


def test_mos_devices_without_prefix():
    devices = mos_devices(NETLIST, "STAGE")
    assert devices == [
        ("xmn", "y", "a", "tail", "vss"),
        ("xmp", "y", "a", "vdd", "vdd"),
        ("mtail", "tail", "bias", "vss", "vss"),
    ]


def test_mos_devices_errors():
    with pytest.raises(MeasureError, match="missing_top"):
        mos_devices(NETLIST, "missing_top")

    wrong_count = NETLIST.replace("xstage2 mid out vdd vss", "xstage2 mid out vdd")
    with pytest.raises(MeasureError, match="xstage2"):
        mos_devices(wrong_count, "cell_top")

    recursive = NETLIST.replace("mtail tail", "xloop a y vdd vss cell_top\nmtail tail")
    with pytest.raises(MeasureError, match="recursive"):
        mos_devices(recursive, "cell_top")

    with pytest.raises(MeasureError, match="port map"):
        mos_devices(NETLIST, "cell_top", port_map={"in": "rfin"})


def test_mos_devices_unknown_subckt():
    # A standard cell or kit macro the netlist does not define must not be skipped
    unknown = NETLIST.replace("xr1 bias gnd", "xinv bias tail vdd vss nokit_inv_1\nxr1 bias gnd")
    with pytest.raises(MeasureError, match="nokit_inv_1"):
        mos_devices(unknown, "cell_top")

    undefined_stage = NETLIST.replace(".SUBCKT Stage", ".SUBCKT stage_renamed")
    with pytest.raises(MeasureError, match="xdut.xstage1.*calls stage"):
        mos_devices(undefined_stage, "cell_top", prefix="xdut")


def test_mos_devices_kit_passives_are_leaves():
    # The kit's resistors and MIM capacitors add no device and raise nothing
    passives = NETLIST.replace(
        "xr1 bias gnd", "xc1 bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nxr2 a y vss sky130_fd_pr__res_high_po w=0.35 l=2\nxr1 bias gnd"
    )
    assert mos_devices(passives, "STAGE") == mos_devices(NETLIST, "STAGE")


# Raw files

RAW_NAMES = ["time", "v(a)", "v(xdiv.mid)", "i(vin)"]


@pytest.fixture(scope="module")
def divider_raw(tmp_path_factory):
    """Folder holding divider_ascii.raw and divider_binary.raw, written by ngspice from divider.sp."""
    folder = tmp_path_factory.mktemp("divider")
    shutil.copy(CASES / "divider.sp", folder)
    print("running ngspice on divider.sp")
    result = subprocess.run(
        ["ngspice", "-b", "divider.sp"], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, f"ngspice failed on divider.sp:\n{result.stdout}\n{result.stderr}"
    for name in ("divider_ascii.raw", "divider_binary.raw"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}"
    return folder


@pytest.mark.parametrize("name", ["divider_ascii.raw", "divider_binary.raw"])
def test_read_raw_ngspice_files(divider_raw, name):
    vectors, plot = read_raw(divider_raw / name)
    assert plot == "Transient Analysis"
    assert list(vectors) == RAW_NAMES
    t = vectors["time"]
    assert t.size == 108 and t[-1] == pytest.approx(2e-9)

    # Source is 0.5 + 0.4 sin(2 pi 1 GHz t) into two 1 kohm resistors
    source = 0.5 + 0.4 * np.sin(2 * np.pi * 1e9 * t)
    assert np.max(np.abs(vectors["v(a)"] - source)) < 1e-12
    assert np.max(np.abs(vectors["v(xdiv.mid)"] - source / 2)) < 1e-12
    assert np.max(np.abs(vectors["i(vin)"] + source / 2000)) < 1e-15

    # Linear resampling of the 20 ps steps costs about 0.13 % of amplitude
    fit = fit_harmonics(t, vectors["v(a)"], 1e9, cycles=2)
    assert fit.dc == pytest.approx(0.5, abs=1e-4)
    assert abs(fit.phasors[1] - (-0.4j)) < 1e-3


def test_read_raw_formats_agree(divider_raw):
    ascii_vectors, _ = read_raw(divider_raw / "divider_ascii.raw")
    binary_vectors, _ = read_raw(str(divider_raw / "divider_binary.raw"))
    for name in RAW_NAMES:
        np.testing.assert_allclose(ascii_vectors[name], binary_vectors[name], rtol=1e-14, atol=1e-24)


ASCII_HEADER = """\
Title: test
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tv(a)\tvoltage
Values:
 0\t1.0e9,0.0
\t0.5,0.1
"""


def damaged_files(folder, source):
    binary = (source / "divider_binary.raw").read_bytes()
    ascii_text = (source / "divider_ascii.raw").read_text()
    contents = {
        "empty.raw": b"",
        "garbled.raw": b"this is no raw file\nreally not\n",
        "truncated_binary.raw": binary[:-100],
        "truncated_ascii.raw": ascii_text[: len(ascii_text) // 2].encode(),
        "no_variables.raw": ascii_text.replace("Variables:", "Vectors:").encode(),
        "no_values.raw": ascii_text.replace("Values:", "").encode(),
        "complex.raw": ASCII_HEADER.encode(),
    }
    for name, content in contents.items():
        (folder / name).write_bytes(content)
    return sorted(contents)


def test_read_raw_rejects_damaged_files(tmp_path, divider_raw):
    for name in damaged_files(tmp_path, divider_raw) + ["absent.raw"]:
        print(f"reading {name}")
        with pytest.raises(MeasureError) as caught:
            read_raw(tmp_path / name)
        assert name in str(caught.value)


def test_measure_error_is_value_error(tmp_path, divider_raw):
    copy = tmp_path / "copy.raw"
    shutil.copy(divider_raw / "divider_binary.raw", copy)
    assert read_raw(copy)[1] == "Transient Analysis"
    with pytest.raises(ValueError):
        read_raw(tmp_path / "absent.raw")


# Drive records written by the drive and stress decks


def test_drive_record_round_trip(tmp_path):
    path = tmp_path / "drive_spot.txt"
    path.write_text("25.8 -17.8 0.0813\n")
    assert read_drive_record(path) == (25.8, -17.8, 0.0813)


@pytest.mark.parametrize("text", ["", "25.8 -17.8", "25.8 -17.8 abc", "25.8 nan 0.08", "1 2 3 4"])
def test_drive_record_garbled(tmp_path, text):
    path = tmp_path / "drive_spot.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="drive_spot.txt"):
        read_drive_record(path)


def test_drive_record_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_drive_record(tmp_path / "absent.txt")
