# Datasheet characteristics from the sign-off run folders
import argparse
import sys
from pathlib import Path

from fairload.curves import read_corners, read_figures
from fairload.measure import MeasureError

TYPICAL = "tt"

# Parameter, bench, run folder suffix, log, figure, unit, digits
ROWS = (
    ("Small-signal gain S21 at 2.44 GHz", "sparam", "", "run.log", "s21_db", "dB", 2),
    ("Highest S11, 2.40 to 2.48 GHz", "sparam", "", "run.log", "s11_max_db", "dB", 2),
    ("Output power at the spot drive", "drive", "", "post.log", "pout_dbm", "dBm", 2),
    ("Gain at the spot drive", "drive", "", "post.log", "gain_db", "dB", 2),
    ("Gain compression at the spot drive", "drive", "", "post.log", "compression_db", "dB", 2),
    ("PAE at the spot drive", "drive", "", "post.log", "pae_pct", "%", 2),
    ("Second harmonic at the spot drive", "drive", "", "post.log", "h2_dbc", "dBc", 1),
    ("Third harmonic at the spot drive", "drive", "", "post.log", "h3_dbc", "dBc", 1),
    ("Fourth harmonic at the spot drive", "drive", "", "post.log", "h4_dbc", "dBc", 1),
    ("Fifth harmonic at the spot drive", "drive", "", "post.log", "h5_dbc", "dBc", 1),
    ("Lowest Rollett K, 0.1 to 10 GHz", "sparam", "", "run.log", "k_min", "", 1),
    ("Highest abs(delta), 0.1 to 10 GHz", "sparam", "", "run.log", "delta_max", "", 3),
    ("Peak device voltage at 1.9 V, 3 dB above the spot drive", "stress", "_vdd_1.9", "post.log", "peak_v", "V", 3),
    ("DC power, no drive, IREF included", "wakeup", "", "run.log", "pdc_mw", "mW", 2),
    ("Output-stage idle current", "wakeup", "", "run.log", "iout_ma", "mA", 2),
    ("Driver idle current", "wakeup", "", "run.log", "idrv_ma", "mA", 2),
    ("Wake-up time to 5 % of the final output-stage current", "wakeup", "", "run.log", "settle_ns", "ns", 1),
    ("Supply current, PD high at VDD - 0.2 V", "wakeup", "", "run.log", "ipd_ua", "uA", 3),
    ("PD pin current, PD high at VDD - 0.2 V", "wakeup", "", "run.log", "pdpin_pd_ua", "uA", 3),
    ("Supply and PD pin currents by magnitude, PD high at VDD - 0.2 V", "wakeup", "", "run.log", "ipins_ua", "uA", 3),
    ("Peak device voltage at 1.9 V, PD asserted from the running state, parked and released", "pdstress", "_vdd_1.9", "post.log", "peak_v", "V", 3),
    ("Model gain error at the spot drive", "model", "", "command.log", "gain_error_db", "dB", 3),
)


def collect(runs, corners):
    """Per-corner values of every row, failing on a missing run or figure."""
    table = []
    for label, bench, suffix, log, figure, unit, digits in ROWS:
        values = {}
        for corner in corners:
            path = Path(runs) / "spec" / bench / f"{corner}{suffix}" / log
            if not path.is_file():
                raise MeasureError(f"{path}: missing, no {bench} run at {corner}")
            values[corner] = read_figures(path, [figure])[figure]
        table.append((label, values, unit, digits, "model" if bench == "model" else "extracted core"))
    return table


def render(table, runs):
    """An RST list-table of least, typical and greatest over the corners."""
    lines = [
        f".. Made by make datasheet-tables (fairload/datasheet.py) from the run folders in {runs}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 44 10 10 10 8 18",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - From",
    ]
    for label, values, unit, digits, source in table:
        least = min(values.values())
        greatest = max(values.values())
        lines += [
            f"   * - {label}",
            f"     - {least:.{digits}f}",
            f"     - {values[TYPICAL]:.{digits}f}",
            f"     - {greatest:.{digits}f}",
            f"     - {unit}",
            f"     - {source}",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet characteristics over the corners")
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.config)
        table = collect(args.runs, corners)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.out).write_text(render(table, args.runs))
    print(f"datasheet: {len(table)} rows over {len(corners)} corners written to {args.out}")


if __name__ == "__main__":
    main()
