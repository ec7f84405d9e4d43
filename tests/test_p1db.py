# Tests of the P1dB sweep
from pathlib import Path

import pytest

from fairload import p1db
from fairload.measure import MeasureError
from stages import amplifier, stage

CASES = Path(__file__).parent / "cases" / "p1db"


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
