# Tests of the P1dB sweep
from pathlib import Path

import pytest

from fairload import model, p1db
from fairload.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "p1db"


def stage(**changes):
    values = dict(gain=4.0, expansion=1.0, a_expansion=0.1, b_saturation=1.2, smoothness=2.0,
                  phase_deg=-30.0, pm_deg=6.0, a_pm=0.15, pm_order=2.0,
                  i_idle=4e-3, i_drive=10e-3, b_current=0.8)
    values.update(changes)
    return model.Stage(**values)


def amplifier():
    return model.Amplifier(driver=stage(), output=stage(gain=2.5, b_saturation=2.0, phase_deg=80.0),
                           vdd=1.8, i_bias=0.5e-3)


def test_reads_points():
    points = p1db.read_points(CASES / "points.csv")
    assert [point["level_db"] for point in points] == [0.0, -10.0, 2.0]
    assert points[2]["gain_db"] == 23.9


def test_garbled_points_fail():
    with pytest.raises(MeasureError, match="line 3 is not a full point"):
        p1db.read_points(CASES / "garbled.csv")


def test_missing_points_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        p1db.read_points(tmp_path / "model_points.csv")


def test_too_few_points_fail(tmp_path):
    lines = (CASES / "points.csv").read_text().splitlines()
    path = tmp_path / "model_points.csv"
    path.write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(MeasureError, match="at least 3"):
        p1db.read_points(path)


def test_sweep_reaches_past_p1db():
    amp = amplifier()
    sweep, pin1, pout1, _ = p1db.corner_sweep(amp)
    assert sweep["pavs_dbm"][0] == pytest.approx(pin1 - 25.0)
    assert sweep["pavs_dbm"][-1] == pytest.approx(pin1 + 3.0)
    assert amp.small_signal_gain_db() - amp.gain_db(pin1) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("offset, miss", [(0.4, False), (-0.4, False), (0.6, True), (-0.6, True)])
def test_miss_past_half_a_db(offset, miss):
    amp = amplifier()
    pavs = -30.0
    point = {"level_db": 0.0, "pavs_dbm": pavs, "pout_dbm": 0.0, "gain_db": amp.gain_db(pavs) + offset,
             "pae_pct": 1.0, "phase_deg": 0.0, "pdc_mw": 20.0}
    rows = p1db.compare(amp, [point], 0.0)
    assert rows[0]["miss"] is miss
    assert rows[0]["error_db"] == pytest.approx(-offset, abs=1e-9)


def test_run_folder_must_be_unique(tmp_path):
    base = tmp_path / "spec" / "model"
    with pytest.raises(MeasureError, match="found 0"):
        p1db.run_folder(tmp_path, "tt")
    (base / "tt_points_1.0").mkdir(parents=True)
    assert p1db.run_folder(tmp_path, "tt").name == "tt_points_1.0"
    (base / "tt_points_2.0").mkdir()
    with pytest.raises(MeasureError, match="found 2"):
        p1db.run_folder(tmp_path, "tt")
