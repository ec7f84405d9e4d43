# Tests of the datasheet's characteristics table
import pytest

from fairload import datasheet
from fairload.measure import MeasureError

ROW = ("Small-signal gain S21 at 2.44 GHz", "sparam", "", "run.log", "s21_db", "dB", 2)


def write_run(root, corner, text):
    folder = root / "spec" / "sparam" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


@pytest.fixture
def one_row(monkeypatch):
    monkeypatch.setattr(datasheet, "ROWS", (ROW,))


@pytest.mark.parametrize("values", [(19.5, 24.4, 29.9), (29.9, 24.4, 19.5)])
def test_least_typical_greatest(tmp_path, one_row, values):
    # The typical corner sits between the two others, in either order
    for corner, value in zip(("ss_hot", "tt", "ff_cold"), values):
        write_run(tmp_path, corner, f"Doing analysis\ns21_db = {value}\n")
    table = datasheet.collect(tmp_path, ["tt", "ss_hot", "ff_cold"])
    text = datasheet.render(table, "runs")
    assert "     - 19.50\n     - 24.40\n     - 29.90\n     - dB\n     - extracted core" in text


def test_last_value_printed_wins(tmp_path, one_row):
    write_run(tmp_path, "tt", "s21_db = 10\ns21_db = 24.4\n")
    table = datasheet.collect(tmp_path, ["tt"])
    assert table[0][1]["tt"] == 24.4


def test_missing_corner_fails(tmp_path, one_row):
    write_run(tmp_path, "tt", "s21_db = 24.4\n")
    with pytest.raises(MeasureError, match="no sparam run at ss_hot"):
        datasheet.collect(tmp_path, ["tt", "ss_hot"])


def test_garbled_figure_fails(tmp_path, one_row):
    write_run(tmp_path, "tt", "s21_db = twenty\n")
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.collect(tmp_path, ["tt"])


def test_unprinted_figure_fails(tmp_path, one_row):
    write_run(tmp_path, "tt", "k_min = 12\n")
    with pytest.raises(MeasureError, match="was not printed"):
        datasheet.collect(tmp_path, ["tt"])


def test_model_rows_say_so(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROWS", (("Model gain error", "model", "", "command.log", "gain_error_db", "dB", 3),))
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gain_error_db = 0.0401\n")
    table = datasheet.collect(tmp_path, ["tt"])
    assert table[0][4] == "model"
