# Datasheet S-parameter and wake-up curves

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from fairload.measure import MeasureError, read_raw, read_text

TYPICAL = "tt"
F0 = 2.44e9

SPARAM_BENCH = "sparam_curve"
SPARAM_FILE = "sparam_curve.txt"
SPARAM_NAMES = {"s_1_1": "s11", "s_2_1": "s21", "s_1_2": "s12", "s_2_2": "s22", "rollett": "k"}

WAKEUP_BENCH = "wakeup_curve"
WAKEUP_FILE = "wakeup_curve.raw"
WAKEUP_VECTORS = {"time": "time", "iout": "iout", "idrv": "i(idrv)", "ivdd": "i(ivdd)", "pd": "v(pd)"}
WAKEUP_WINDOW = (250e-9, 600e-9)
RELEASE = 300e-9

PDLEVEL_BENCH = "pdlevel_curve"
PDLEVEL_STEPS = 20
PDLEVEL_NAMES = ("pd_v", "ivdd_ua", "ipd_ua")

PIN_FIGURES = (
    "ipd_pin_pd_ua",
    "ipd_pin_on_ua",
    "iref_pin_pd_ua",
    "iref_pin_on_ua",
    "viref_pd_v",
    "viref_on_v",
    "ivdd_pd_ua",
    "ivdd_on_ma",
)


# Configuration

def read_corners(config, root="."):
    """Corner names of a configuration and the files it includes, typical first."""
    names = []
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        try:
            table = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: not valid TOML ({error})") from None
        names += [corner["name"] for corner in table.get("corner", [])]
        pending += [Path(root) / include for include in table.get("include", [])]

    if not names:
        raise MeasureError(f"{config}: no corners in the configuration or its includes")
    if TYPICAL not in names:
        raise MeasureError(f"{config}: no {TYPICAL} corner")
    names.remove(TYPICAL)
    return [TYPICAL] + names


def run_file(runs, bench, corner, name):
    """Path of a file in one corner's run folder, failing if the folder or file is missing."""
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no {bench} run at corner {corner}")
    path = folder / name
    if not path.is_file():
        raise MeasureError(f"{path}: missing, the {bench} run at {corner} did not write it")
    return path


# S-parameter file

def read_sparams(path):
    """Read the wrdata table of an S-parameter deck.

    Returns frequency in Hz, complex s11, s21, s12, s22 and the real Rollett K.
    A complex vector takes two columns under the same name.
    """
    lines = read_text(path).splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")

    # Group the header's columns into vectors
    header = lines[0].split()
    if not header or header[0] != "frequency":
        raise MeasureError(f"{path}: header does not start with 'frequency'")
    vectors = []
    column = 1
    while column < len(header):
        name = header[column]
        width = 2 if column + 1 < len(header) and header[column + 1] == name else 1
        vectors.append((name, column, width))
        column += width
    found = {name for name, _, _ in vectors}
    missing = [name for name in SPARAM_NAMES if name not in found]
    if missing:
        raise MeasureError(f"{path}: header lacks {', '.join(missing)}")

    # Read the numbers
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed value in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two frequencies")
    table = np.array(rows)

    # Build the vectors
    curves = {"frequency": table[:, 0]}
    if np.any(np.diff(curves["frequency"]) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    for name, column, width in vectors:
        if name not in SPARAM_NAMES:
            continue
        if width == 2:
            curves[SPARAM_NAMES[name]] = table[:, column] + 1j * table[:, column + 1]
        else:
            curves[SPARAM_NAMES[name]] = table[:, column]
    for name in ("s11", "s21", "s12", "s22"):
        if not np.iscomplexobj(curves[name]):
            raise MeasureError(f"{path}: {name} has one column, a complex pair is expected")
    if np.iscomplexobj(curves["k"]):
        raise MeasureError(f"{path}: Rollett K has two columns, one real column is expected")
    return curves


def decibels(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-30))


def s21_db_at(curves, frequency=F0):
    """S21 in dB at one frequency, interpolated linearly between sweep points."""
    sweep = curves["frequency"]
    if not sweep[0] <= frequency <= sweep[-1]:
        raise MeasureError(f"{frequency:g} Hz is outside the sweep ({sweep[0]:g} to {sweep[-1]:g} Hz)")
    return float(np.interp(frequency, sweep, decibels(curves["s21"])))


def k_min(curves):
    return float(np.min(curves["k"]))


# Wake-up file and printed figures

def read_wakeup(path):
    """Time, output-stage, driver and supply currents and v(pd) of a wake-up run."""
    vectors, plot = read_raw(path)
    if not plot.lower().startswith("transient"):
        raise MeasureError(f"{path}: plot is {plot!r}, a transient is expected")
    curves = {}
    for key, name in WAKEUP_VECTORS.items():
        if name not in vectors:
            raise MeasureError(f"{path}: no vector {name}")
        curves[key] = vectors[name]
    if curves["time"][-1] < WAKEUP_WINDOW[1]:
        raise MeasureError(f"{path}: ends at {curves['time'][-1]:g} s, before {WAKEUP_WINDOW[1]:g} s")
    return curves


def read_figures(path, names):
    """Values of figures that a deck printed as 'name = number', the last of each."""
    text = read_text(path)
    figures = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} =(.*)$", text, flags=re.MULTILINE)
        if not matches:
            raise MeasureError(f"{path}: figure {name} was not printed")
        try:
            value = float(matches[-1].strip())
        except ValueError:
            raise MeasureError(f"{path}: figure {name} is {matches[-1].strip()!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: figure {name} is not finite")
        figures[name] = value
    return figures


def read_pdlevels(path):
    """PD level, VDD pin current and PD pin current at each step of the PD sweep."""
    names = [f"{name}_{step}" for step in range(PDLEVEL_STEPS) for name in PDLEVEL_NAMES]
    figures = read_figures(path, names)
    table = np.array([[figures[f"{name}_{step}"] for name in PDLEVEL_NAMES] for step in range(PDLEVEL_STEPS)])
    if np.any(np.diff(table[:, 0]) >= 0):
        raise MeasureError(f"{path}: the PD levels do not fall step by step")
    return table


# Collection

def collect(runs, corners):
    """Every corner's S-parameters, wake-up curves and pin figures."""
    results = {}
    for corner in corners:
        print(f"curves: reading {corner}")
        results[corner] = {
            "sparams": read_sparams(run_file(runs, SPARAM_BENCH, corner, SPARAM_FILE)),
            "wakeup": read_wakeup(run_file(runs, WAKEUP_BENCH, corner, WAKEUP_FILE)),
            "pins": read_figures(run_file(runs, WAKEUP_BENCH, corner, "run.log"), PIN_FIGURES),
            "pdlevels": read_pdlevels(run_file(runs, PDLEVEL_BENCH, corner, "run.log")),
        }
    return results


# Tables

def write_tables(results, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Write pin currents and voltages, positive into the pin
    pins = folder / "pins.csv"
    with open(pins, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", *PIN_FIGURES])
        for corner, result in results.items():
            writer.writerow([corner, *(f"{result['pins'][name]:.6g}" for name in PIN_FIGURES)])
    print(f"curves: wrote {pins}")

    # Write the pin currents against the PD level, positive into the pin
    levels = folder / "pdlevel.csv"
    with open(levels, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "pd_v", "below_vdd_v", "ivdd_ua", "ipd_ua", "pins_ua"])
        for corner, result in results.items():
            table = result["pdlevels"]
            for pd_v, ivdd_ua, ipd_ua in table:
                writer.writerow([corner, f"{pd_v:.3f}", f"{table[0, 0] - pd_v:.3f}", f"{ivdd_ua:.4g}", f"{ipd_ua:.4g}",
                                 f"{abs(ivdd_ua) + abs(ipd_ua):.4g}"])
    print(f"curves: wrote {levels}")

    # Write gain at the carrier and lowest K
    summary = folder / "curves.csv"
    with open(summary, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "s21_db", "k_min"])
        for corner, result in results.items():
            sparams = result["sparams"]
            writer.writerow([corner, f"{s21_db_at(sparams):.3f}", f"{k_min(sparams):.4g}"])
    print(f"curves: wrote {summary}")


# Plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def draw_sparams(results, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    colours = {"s11": "tab:blue", "s21": "tab:red", "s22": "tab:green"}
    labels = {"s11": "|S11|", "s21": "|S21|", "s22": "|S22|"}

    # Draw other corners thin, typical on top
    for corner, result in results.items():
        if corner == TYPICAL:
            continue
        sparams = result["sparams"]
        for name, colour in colours.items():
            axes.semilogx(sparams["frequency"], decibels(sparams[name]), color=colour,
                          linewidth=0.6, alpha=0.5)
    sparams = results[TYPICAL]["sparams"]
    for name, colour in colours.items():
        axes.semilogx(sparams["frequency"], decibels(sparams[name]), color=colour,
                      linewidth=1.8, label=f"{labels[name]}, {TYPICAL}")
    axes.plot([], [], color="grey", linewidth=0.6, label="other corners")

    axes.axvline(F0, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlim(1e8, 1e10)
    axes.set_xticks([1e8, 3e8, 1e9, 3e9, 1e10], ["0.1", "0.3", "1", "3", "10"])
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Magnitude (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"curves: wrote {path}")


def draw_wakeup(results, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    start, stop = WAKEUP_WINDOW

    # Draw one colour a corner, output stage solid and driver dashed
    for index, (corner, result) in enumerate(results.items()):
        wakeup = result["wakeup"]
        inside = (wakeup["time"] >= start) & (wakeup["time"] <= stop)
        time_ns = wakeup["time"][inside] * 1e9
        width = 1.6 if corner == TYPICAL else 0.9
        colour = f"C{index}"
        axes.plot(time_ns, wakeup["iout"][inside] * 1e3, color=colour, linewidth=width, label=corner)
        axes.plot(time_ns, wakeup["idrv"][inside] * 1e3, color=colour, linewidth=width, linestyle="--")
    axes.plot([], [], color="grey", label="output stage")
    axes.plot([], [], color="grey", linestyle="--", label="driver")

    axes.axvline(RELEASE * 1e9, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlim(start * 1e9, stop * 1e9)
    axes.set_xlabel("Time (ns), PD released at 300 ns")
    axes.set_ylabel("Current (mA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"curves: wrote {path}")


def draw_pdlevels(results, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)

    # Draw the VDD pin's current against how far PD sits under VDD
    for index, (corner, result) in enumerate(results.items()):
        table = result["pdlevels"]
        below = table[0, 0] - table[:, 0]
        width = 1.6 if corner == TYPICAL else 0.9
        axes.semilogy(below, np.maximum(table[:, 1], 1e-4), color=f"C{index}", linewidth=width, marker=".", label=corner)

    axes.axvline(0.2, color="black", linestyle=":", linewidth=0.8)
    axes.axhline(10, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 1.0)
    axes.set_ylim(1e-3, 1e5)
    axes.set_xlabel("PD level under VDD (V), PD high is at most 0.2 V under")
    axes.set_ylabel("VDD pin current (uA)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"curves: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fairload.curves",
        description="Draw the datasheet's S-parameter and wake-up curves from signoff runs.",
    )
    parser.add_argument("--config", default="build/curves/fairload.toml")
    parser.add_argument("--runs", default="build/curves/report")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--tables", default="build/curves", help="folder for the CSV tables")
    args = parser.parse_args(argv)

    corners = read_corners(args.config)
    print(f"curves: {len(corners)} corners in {args.config}")
    results = collect(args.runs, corners)
    write_tables(results, args.tables)

    os.makedirs(args.out, exist_ok=True)
    draw_sparams(results, os.path.join(args.out, "sparams.png"))
    draw_wakeup(results, os.path.join(args.out, "wakeup.png"))
    draw_pdlevels(results, os.path.join(args.out, "pdlevel.png"))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)
