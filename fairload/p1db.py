# P1dB sweep from the model with transistor points
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from fairload import model
from fairload.curves import read_corners
from fairload.measure import MeasureError, read_text

BENCH = "model"
PARAMS_FILE = "model_params.json"
POINTS_FILE = "model_points.csv"
POINT_FIELDS = ("level_db", "pavs_dbm", "pout_dbm", "gain_db", "pae_pct", "phase_deg", "pdc_mw")

# Sweep from deep back-off to 3 dB past P1dB, and the bound on a transistor point
BACKOFF_DB = 25.0
PAST_DB = 3.0
STEP_DB = 0.5
POINT_BOUND_DB = 0.5


def run_folder(runs, corner):
    """The model run of one corner, made with the transistor points switched on."""
    base = Path(runs) / "spec" / BENCH
    found = sorted(base.glob(f"{corner}_points_*"))
    if len(found) != 1:
        raise MeasureError(f"{base}: expected one run of {corner} with points, found {len(found)}")
    return found[0]


def read_points(path):
    """Transistor points that the model bench wrote, as a list of dicts of floats."""
    text = read_text(path)
    rows = list(csv.DictReader(text.splitlines()))
    if not rows:
        raise MeasureError(f"{path}: no transistor points")
    points = []
    for number, row in enumerate(rows, start=2):
        try:
            point = {name: float(row[name]) for name in POINT_FIELDS}
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: line {number} is not a full point ({row})") from None
        if not all(math.isfinite(value) for value in point.values()):
            raise MeasureError(f"{path}: line {number} has a value that is not finite")
        points.append(point)
    if len(points) < 3:
        raise MeasureError(f"{path}: {len(points)} transistor points, at least 3 needed")
    return points


def corner_sweep(amplifier):
    """The model's sweep of one corner, and its P1dB."""
    pin1, pout1 = amplifier.p1db()
    pavs = np.arange(pin1 - BACKOFF_DB, pin1 + PAST_DB + STEP_DB / 2, STEP_DB)
    sweep = amplifier.sweep(pavs)
    small_phase = float(amplifier.sweep([pin1 - 40.0])["phase_deg"][0])
    sweep["am_pm_deg"] = model.wrap_deg(sweep["phase_deg"] - small_phase)
    return sweep, pin1, pout1, small_phase


def compare(amplifier, points, small_phase):
    """Model against each transistor point, with a miss past the bound."""
    rows = []
    for point in points:
        predicted = amplifier.sweep([point["pavs_dbm"]])
        gain = float(predicted["gain_db"][0])
        rows.append({
            "pavs_dbm": point["pavs_dbm"],
            "gain_transistors_db": point["gain_db"],
            "gain_model_db": gain,
            "error_db": gain - point["gain_db"],
            "pae_transistors_pct": point["pae_pct"],
            "pae_model_pct": float(predicted["pae_pct"][0]),
            "am_pm_transistors_deg": float(model.wrap_deg(point["phase_deg"] - small_phase)),
            "miss": abs(gain - point["gain_db"]) > POINT_BOUND_DB,
        })
    return rows


def write_sweep(results, path, runs):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Made by make p1db (fairload/p1db.py) from the model runs in {runs}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "pavs_dbm", "pout_dbm", "gain_db", "pae_pct", "am_pm_deg"])
        for corner, result in results.items():
            sweep = result["sweep"]
            for i in range(sweep["pavs_dbm"].size):
                writer.writerow([corner] + [f"{sweep[key][i]:.3f}" for key in
                                            ("pavs_dbm", "pout_dbm", "gain_db", "pae_pct", "am_pm_deg")])


def write_points(results, path, runs):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Made by make p1db (fairload/p1db.py) from the model runs in {runs}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "p1db_in_dbm", "p1db_out_dbm", "pavs_dbm", "gain_transistors_db",
                         "gain_model_db", "error_db", "pae_transistors_pct", "pae_model_pct", "miss"])
        for corner, result in results.items():
            for row in result["points"]:
                writer.writerow([corner, f"{result['p1db_in']:.2f}", f"{result['p1db_out']:.2f}"]
                                + [f"{row[key]:.3f}" for key in ("pavs_dbm", "gain_transistors_db", "gain_model_db",
                                                                  "error_db", "pae_transistors_pct", "pae_model_pct")]
                                + ["yes" if row["miss"] else "no"])


def draw(results, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.2), dpi=85, sharex=True)
    panels = (
        ("pout_dbm", "pout_dbm", "Output power (dBm)"),
        ("gain_db", "gain_transistors_db", "Gain (dB)"),
        ("pae_pct", "pae_transistors_pct", "PAE (%)"),
        ("am_pm_deg", "am_pm_transistors_deg", "AM-PM (degrees)"),
    )

    # Draw the model as lines and the transistors as dots
    for number, (corner, result) in enumerate(results.items()):
        color = f"C{number}"
        width = 2.0 if number == 0 else 0.9
        sweep = result["sweep"]
        for axis, (key, point_key, label) in zip(axes.flat, panels):
            axis.plot(sweep["pavs_dbm"], sweep[key], color=color, linewidth=width, label=corner)
            x = [row["pavs_dbm"] for row in result["points"]]
            if point_key == "pout_dbm":
                y = [row["pavs_dbm"] + row["gain_transistors_db"] for row in result["points"]]
            else:
                y = [row[point_key] for row in result["points"]]
            axis.plot(x, y, "o", color=color, markersize=3.5, markerfacecolor="none")
            axis.set_ylabel(label)
            axis.grid(True, linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("Available input power (dBm)")
    axes[0, 0].legend(fontsize=6.5, ncol=2, title="lines: model, dots: transistors", title_fontsize=6.5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="P1dB sweep of the model at every corner")
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--csv", required=True, help="the model's sweep")
    parser.add_argument("--points", required=True, help="transistor points against the model")
    parser.add_argument("--png", required=True)
    args = parser.parse_args(argv)

    results = {}
    for corner in read_corners(args.config):
        folder = run_folder(args.runs, corner)
        amplifier = model.load(folder / PARAMS_FILE)
        sweep, pin1, pout1, small_phase = corner_sweep(amplifier)
        points = compare(amplifier, read_points(folder / POINTS_FILE), small_phase)
        results[corner] = {"sweep": sweep, "p1db_in": pin1, "p1db_out": pout1, "points": points}
        misses = sum(row["miss"] for row in points)
        worst = max(abs(row["error_db"]) for row in points)
        print(f"p1db: {corner:13s} P1dB {pout1:6.2f} dBm out at {pin1:6.2f} dBm in,"
              f" small-signal gain {amplifier.small_signal_gain_db():5.2f} dB,"
              f" {len(points)} transistor points, worst {worst:.3f} dB, {misses} over {POINT_BOUND_DB} dB")

    write_sweep(results, args.csv, args.runs)
    write_points(results, args.points, args.runs)
    draw(results, args.png)
    misses = [(corner, row["pavs_dbm"], row["error_db"]) for corner, result in results.items()
              for row in result["points"] if row["miss"]]
    for corner, pavs, error in misses:
        print(f"p1db: miss at {corner}, {pavs:.2f} dBm in, model off by {error:+.3f} dB")
    print(f"p1db: {len(misses)} transistor points miss by more than {POINT_BOUND_DB} dB,"
          f" wrote {args.csv}, {args.points} and {args.png}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model.ModelError) as error:
        print(f"p1db: {error}", file=sys.stderr)
        sys.exit(1)
