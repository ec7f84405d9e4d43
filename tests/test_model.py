# Tests of the behavioural model
import json
import math

import numpy as np
import pytest

from fairload import model
from stages import amplifier, stage


def levels(top=0.6):
    return np.geomspace(top / 20, top, 9)


def gain_db(s, a):
    return 20 * np.log10(s.amplitude(a) / a)


# AM-AM


def test_rapp_limit_keeps_small_signal_gain():
    s = stage()
    assert s.amplitude(1e-6) / 1e-6 == pytest.approx(4.0, rel=1e-9)
    assert s.amplitude(100.0) == pytest.approx(1.2, rel=1e-6)


def test_one_db_point_of_rapp_limiter():
    # Rapp: the gain is 1 dB down where (x/b_sat)^(2p) = 10^(2p/20) - 1
    s = stage(smoothness=1.5)
    x = 1.2 * (10 ** (2 * 1.5 / 20) - 1) ** (1 / 3.0)
    a = x / 4.0
    assert gain_db(s, a) - 20 * math.log10(4.0) == pytest.approx(-1.0, abs=1e-9)


def test_expansion_rises_before_compression():
    s = stage(expansion=1.1, a_expansion=0.05, b_saturation=2.0, smoothness=3.0)
    a = np.geomspace(1e-4, 0.6, 400)
    g = gain_db(s, a)
    assert g[0] == pytest.approx(20 * math.log10(4.0), abs=1e-4)
    assert g.max() - g[0] > 0.5
    assert g[-1] < g.max() - 1.0


@pytest.mark.parametrize("changes", [
    dict(expansion=1.08, a_expansion=0.08, b_saturation=1.5, smoothness=2.5),
    dict(expansion=1.0, a_expansion=0.1, b_saturation=1.2, smoothness=1.5),
    dict(expansion=0.95, a_expansion=0.2, b_saturation=1.4, smoothness=4.0),
])
def test_fit_recovers_known_curve(changes):
    truth = stage(**changes)
    a = levels()
    fitted, worst = model.fit_amam(a, truth.amplitude(a), truth.gain)
    grid = np.geomspace(a[0], a[-1], 200)
    assert worst < 0.01
    assert np.max(np.abs(gain_db(fitted, grid) - gain_db(truth, grid))) < 0.03
    assert fitted.gain == truth.gain


def test_fit_holds_the_given_small_signal_gain():
    truth = stage(expansion=1.05)
    a = levels()
    fitted, _ = model.fit_amam(a, truth.amplitude(a), truth.gain)
    assert fitted.amplitude(1e-6) / 1e-6 == pytest.approx(truth.gain, rel=1e-6)


def test_doubled_gain_shows_as_six_db():
    truth = stage()
    a = levels()
    fitted, worst = model.fit_amam(a, 2 * truth.amplitude(a), truth.gain)
    assert worst > 3.0


# AM-PM


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_phase_fit_keeps_its_sign(sign):
    truth = stage(pm_deg=sign * 8.0)
    a = levels()
    (dphi, aphi, q), worst = model.fit_ampm(a, truth.phase_deg_at(a), truth.phase_deg)
    assert worst < 0.05
    assert math.copysign(1.0, dphi) == sign
    grid = np.geomspace(a[0], a[-1], 50)
    refit = stage(pm_deg=dphi, a_pm=aphi, pm_order=q)
    assert np.max(np.abs(refit.phase_deg_at(grid) - truth.phase_deg_at(grid))) < 0.1


def test_phase_fit_across_the_wrap():
    truth = stage(phase_deg=175.0, pm_deg=10.0)
    a = levels()
    (dphi, _, _), worst = model.fit_ampm(a, model.wrap_deg(truth.phase_deg_at(a)), truth.phase_deg)
    assert dphi == pytest.approx(10.0, abs=0.5)
    assert worst < 0.05


# Supply current


def test_current_fit_recovers_known_curve():
    truth = stage(i_idle=5e-3, i_drive=20e-3, b_current=0.6)
    a = levels()
    (idle, drive, bi), worst = model.fit_current(truth.amplitude(a), truth.current(a))
    refit = stage(i_idle=idle, i_drive=drive, b_current=bi)
    grid = np.geomspace(a[0], a[-1], 50)
    assert np.max(np.abs(refit.current(grid) - truth.current(grid))) < 20e-6
    assert worst < 10e-6


# Cascade


def test_small_signal_gain_by_hand():
    # Voltage gain 4 x 2.5 from the EMF, with equal 50 ohm ports, is 20 log10(2 x 10) = 26.02 dB
    amp = amplifier()
    assert amp.small_signal_gain_db() == pytest.approx(26.0206, abs=1e-4)
    assert amp.gain_db(-50.0) == pytest.approx(26.0206, abs=1e-3)


def test_output_power_by_hand():
    # -50 dBm available is an EMF of 2 mV, so the output is 20 mV peak into 50 ohm
    amp = amplifier()
    sweep = amp.sweep([-50.0])
    emf = math.sqrt(8 * 50 * 1e-8)
    pout = (10 * emf) ** 2 / 100 / 1e-3
    assert sweep["pout_dbm"][0] == pytest.approx(10 * math.log10(pout), abs=1e-3)


def test_stage_phases_add():
    amp = amplifier()
    out = amp.output_phasor(np.array([1e-5 + 0j, 1e-5j]))
    assert math.degrees(np.angle(out[0])) == pytest.approx(50.0, abs=1e-3)
    assert math.degrees(np.angle(out[1])) == pytest.approx(140.0, abs=1e-3)


def test_pae_by_hand():
    amp = amplifier()
    sweep = amp.sweep([-50.0])
    pout = 10 ** (sweep["pout_dbm"][0] / 10) * 1e-3
    # EMF 2 mV gives 8 mV at G2 (y = 0.01) and 20 mV at the output (y = 0.025)
    drive = 10e-3 * (0.01 ** 2 / math.sqrt(1 + 0.01 ** 2) + 0.025 ** 2 / math.sqrt(1 + 0.025 ** 2))
    pdc = 1.8 * (0.5e-3 + 4e-3 + 4e-3 + drive)
    assert sweep["pae_pct"][0] == pytest.approx(100 * (pout - 1e-8) / pdc, rel=1e-3)


def test_p1db_of_cascade():
    amp = amplifier()
    pin, pout = amp.p1db()
    assert amp.small_signal_gain_db() - amp.gain_db(pin) == pytest.approx(1.0, abs=0.01)
    assert pout == pytest.approx(pin + amp.gain_db(pin), abs=0.01)


def test_p1db_fails_when_never_reached():
    amp = amplifier(b_saturation=1e6)
    amp.output = stage(b_saturation=1e6)
    with pytest.raises(model.ModelError, match="does not fall 1 dB"):
        amp.p1db(stop_dbm=-10)


# Parameter files


def test_round_trip(tmp_path):
    amp = amplifier(expansion=1.07)
    path = tmp_path / "params.json"
    model.save(amp, path)
    back = model.load(path)
    assert back.driver == amp.driver
    assert back.output == amp.output
    assert back.gain_db(0.0) == pytest.approx(amp.gain_db(0.0), abs=1e-12)


def test_missing_file(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read the model parameters"):
        model.load(tmp_path / "absent.json")


def test_garbled_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"stages": {"driver": ')
    with pytest.raises(model.ModelError, match="not a parameter file"):
        model.load(path)


@pytest.mark.parametrize("stage_name, key, value, message", [
    ("driver", "gain", None, "driver has no gain"),
    ("output", "smoothness", "fast", "output.smoothness is not a finite number"),
    ("output", "b_saturation", -1.0, "output.b_saturation must be positive"),
    ("driver", "pm_deg", float("nan"), "driver.pm_deg is not a finite number"),
])
def test_bad_parameter(tmp_path, stage_name, key, value, message):
    record = amplifier().as_dict()
    if value is None:
        del record["stages"][stage_name][key]
    else:
        record["stages"][stage_name][key] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(record))
    with pytest.raises(model.ModelError, match=message):
        model.load(path)


def test_too_few_levels():
    with pytest.raises(model.ModelError, match="at least 5"):
        model.fit_amam(np.array([0.1, 0.2, 0.3]), np.array([0.4, 0.8, 1.1]), 4.0)


def test_levels_must_rise():
    a = levels()[::-1]
    with pytest.raises(model.ModelError, match="must rise"):
        model.fit_amam(a, stage().amplitude(a), 4.0)
