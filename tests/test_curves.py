# Datasheet curve reader tests

import csv
import shutil
from pathlib import Path

import numpy as np
import pytest

from fairload import curves
from fairload.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "curves"


def write_wakeup_raw(path, stop=800e-9):
    # Output stage steps to 5 mA and the driver to 4 mA at 300 ns
    time = np.linspace(0, stop, 9)
    on = time > 300e-9
    columns = [time, 5e-3 * on, 4e-3 * on, 9e-3 * on, 1.8 * ~on]
    names = [("time", "time"), ("iout", "current"), ("i(idrv)", "current"),
             ("i(ivdd)", "current"), ("v(pd)", "voltage")]
    lines = ["Title: wake-up case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for point in range(len(time)):
        lines.append(f" {point}\t{columns[0][point]:.6e}")
        lines += [f"\t{float(column[point]):.6e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_pdlevel_log(path, vdd=1.9, rising=False):
    # PD falls by 0.1 V a step and the supply current doubles, as the deck prints them
    lines = ["Doing analysis at TEMP = 85.000000 and TNOM = 27.000000"]
    for step in range(curves.PDLEVEL_STEPS):
        level = vdd - 0.1 * step if not rising else 0.1 * step
        lines.append(f"vpd_avg             =  {level:.6e} from=  1.5e-07 to=  1.99e-07")
        lines += [f"pd_v_{step} = {level:.4g}", f"ivdd_ua_{step} = {1.5 * 2 ** step:.6g}", f"ipd_ua_{step} = {-0.48 * step:.6g}"]
    path.write_text("\n".join(lines) + "\n")


def make_runs(root, corners):
    # One run folder a bench and corner, as signoff sim leaves them
    for corner in corners:
        sparam = root / "spec" / curves.SPARAM_BENCH / corner
        wakeup = root / "spec" / curves.WAKEUP_BENCH / corner
        sparam.mkdir(parents=True)
        wakeup.mkdir(parents=True)
        shutil.copy(CASES / "sparam_curve.txt", sparam / curves.SPARAM_FILE)
        shutil.copy(CASES / "run.log", wakeup / "run.log")
        write_wakeup_raw(wakeup / curves.WAKEUP_FILE)
        pdlevel = root / "spec" / curves.PDLEVEL_BENCH / corner
        pdlevel.mkdir(parents=True)
        write_pdlevel_log(pdlevel / "run.log")
    return root


def test_sparams_pair_columns_into_complex_vectors():
    sparams = curves.read_sparams(CASES / "sparam_curve.txt")
    assert list(sparams["frequency"]) == [1e9, 2e9, 3e9]
    assert sparams["s21"][1] == 10j
    assert sparams["s11"][1] == -0.1j
    assert sparams["s22"][0] == 0.5j
    assert not np.iscomplexobj(sparams["k"])


def test_s21_is_interpolated_in_decibels():
    sparams = curves.read_sparams(CASES / "sparam_curve.txt")
    assert curves.s21_db_at(sparams, 2e9) == pytest.approx(20.0)
    assert curves.s21_db_at(sparams, 2.44e9) == pytest.approx(20.88, abs=1e-6)
    assert curves.k_min(sparams) == pytest.approx(2.5)


def test_s21_outside_the_sweep_fails():
    sparams = curves.read_sparams(CASES / "sparam_curve.txt")
    with pytest.raises(MeasureError, match="outside the sweep"):
        curves.s21_db_at(sparams, 5e9)


def test_garbled_sparam_line_fails_with_its_line_number():
    with pytest.raises(MeasureError, match=r"garbled.txt:3: unparsed value"):
        curves.read_sparams(CASES / "garbled.txt")


def test_short_or_headless_sparam_file_fails(tmp_path):
    lines = (CASES / "sparam_curve.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:2] + [lines[3][:40]]) + "\n")
    with pytest.raises(MeasureError, match=r"short.txt:3: \d+ fields"):
        curves.read_sparams(short)
    headless = tmp_path / "headless.txt"
    headless.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="does not start with 'frequency'"):
        curves.read_sparams(headless)


def test_sparam_file_without_rollett_fails(tmp_path):
    lines = (CASES / "sparam_curve.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(line.rsplit(maxsplit=1)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError, match="header lacks rollett"):
        curves.read_sparams(cut)


def test_missing_sparam_file_fails_with_its_name(tmp_path):
    with pytest.raises(MeasureError, match="nothing.txt: cannot read"):
        curves.read_sparams(tmp_path / "nothing.txt")


def test_printed_figures_are_read_and_meas_lines_ignored():
    figures = curves.read_figures(CASES / "run.log", curves.PIN_FIGURES)
    assert figures["ipd_pin_pd_ua"] == pytest.approx(4.11789)
    assert figures["ipd_pin_on_ua"] == pytest.approx(-8.3838)
    assert figures["ivdd_on_ma"] == pytest.approx(9.87548)


def test_unprinted_or_empty_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="figure ipd_pin_pd was not printed"):
        curves.read_figures(CASES / "run.log", ["ipd_pin_pd"])
    log = tmp_path / "run.log"
    log.write_text("ivdd_on_ma = 9.9\nivdd_on_ma = \n")
    with pytest.raises(MeasureError, match="figure ivdd_on_ma is '', not a number"):
        curves.read_figures(log, ["ivdd_on_ma"])
    log.write_text("ivdd_on_ma = nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        curves.read_figures(log, ["ivdd_on_ma"])


def test_corners_follow_includes_with_typical_first():
    corners = curves.read_corners(CASES / "corners.toml", root=CASES)
    assert corners == ["tt", "ss_cold", "ff_hot"]


def test_wakeup_raw_is_read_and_checked(tmp_path):
    write_wakeup_raw(tmp_path / "full.raw")
    wakeup = curves.read_wakeup(tmp_path / "full.raw")
    assert wakeup["iout"][-1] == pytest.approx(5e-3)
    assert wakeup["idrv"][-1] == pytest.approx(4e-3)
    write_wakeup_raw(tmp_path / "short.raw", stop=400e-9)
    with pytest.raises(MeasureError, match="ends at"):
        curves.read_wakeup(tmp_path / "short.raw")


def test_pdlevel_steps_are_read_in_order(tmp_path):
    write_pdlevel_log(tmp_path / "run.log")
    table = curves.read_pdlevels(tmp_path / "run.log")
    assert table.shape == (curves.PDLEVEL_STEPS, 3)
    assert table[2] == pytest.approx([1.7, 6.0, -0.96])


def test_pdlevel_steps_that_do_not_fall_fail(tmp_path):
    write_pdlevel_log(tmp_path / "run.log", rising=True)
    with pytest.raises(MeasureError, match="do not fall"):
        curves.read_pdlevels(tmp_path / "run.log")
    (tmp_path / "short.log").write_text("pd_v_0 = 1.9\nivdd_ua_0 = 1.5\nipd_ua_0 = 0\n")
    with pytest.raises(MeasureError, match="pd_v_1 was not printed"):
        curves.read_pdlevels(tmp_path / "short.log")


def test_missing_corner_run_fails(tmp_path):
    runs = make_runs(tmp_path / "runs", ["tt"])
    with pytest.raises(MeasureError, match="no sparam_curve run at corner ss_cold"):
        curves.collect(runs, ["tt", "ss_cold"])
    (runs / "spec" / curves.WAKEUP_BENCH / "tt" / curves.WAKEUP_FILE).unlink()
    with pytest.raises(MeasureError, match="wakeup_curve.raw: missing"):
        curves.collect(runs, ["tt"])


def test_whole_run_writes_tables_and_plots(tmp_path, monkeypatch):
    runs = make_runs(tmp_path / "runs", ["tt", "ss_cold", "ff_hot"])
    monkeypatch.chdir(CASES)
    curves.main(["--config", "corners.toml", "--runs", str(runs),
                 "--out", str(tmp_path / "doc"), "--tables", str(tmp_path / "tables")])

    with open(tmp_path / "tables" / "pins.csv") as handle:
        pins = list(csv.DictReader(handle))
    assert [row["corner"] for row in pins] == ["tt", "ss_cold", "ff_hot"]
    assert float(pins[0]["iref_pin_on_ua"]) == pytest.approx(50.7777)

    with open(tmp_path / "tables" / "curves.csv") as handle:
        summary = list(csv.DictReader(handle))
    assert float(summary[1]["s21_db"]) == pytest.approx(20.88)
    assert float(summary[1]["k_min"]) == pytest.approx(2.5)

    with open(tmp_path / "tables" / "pdlevel.csv") as handle:
        levels = list(csv.DictReader(handle))
    assert len(levels) == 3 * curves.PDLEVEL_STEPS
    assert float(levels[2]["below_vdd_v"]) == pytest.approx(0.2)
    assert float(levels[2]["pins_ua"]) == pytest.approx(6.96)

    for name in ("sparams.png", "wakeup.png", "pdlevel.png"):
        picture = tmp_path / "doc" / name
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert picture.stat().st_size < 100_000
