# Peak device voltages through power-down entered from the running state
import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

import numpy as np

from fairload import measure
from stress_post import devices, report

# PD rises at 38 ns and falls at 638 ns (benches/pdstress.sp)
ASSERT_S = 38e-9
RELEASE_S = 638e-9

# Windows of each transient, from 2 ns before each edge
WINDOWS = {
    "pdstress_carrier.raw": {"assert_carrier_peak_v": (ASSERT_S - 2e-9, 90e-9)},
    "pdstress_idle.raw": {
        "assert_peak_v": (ASSERT_S - 2e-9, 150e-9),
        "park_peak_v": (150e-9, RELEASE_S - 2e-9),
        "release_peak_v": (RELEASE_S - 2e-9, 1000e-9),
    },
}

# Nodes of the power-down sequence, printed for the design notes
WATCHED = ["v(xdut.xout.mid)", "v(xdut.vcas)", "v(xdut.g2)", "v(xdut.vb2)", "v(xdut.drn)", "v(xdut.xbias.hsrc)"]


def window(vectors, start, stop):
    """Every vector cut to the points from start to stop seconds, both included."""
    time = np.asarray(vectors["time"], dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    return {name: np.asarray(values)[inside] for name, values in vectors.items()}


def watch(tag, vectors):
    """Print the range of each watched node that the raw file holds."""
    for name in WATCHED:
        if name in vectors:
            values = np.asarray(vectors[name], dtype=float)
            print(f"{tag}: {name} from {values.min():.4f} to {values.max():.4f} V")


def crossing(vectors, name, level, after):
    """First time after the given one that a falling node is under level, in seconds."""
    time = np.asarray(vectors["time"], dtype=float)
    below = (time > after) & (np.asarray(vectors[name], dtype=float) < level)
    if not below.any():
        raise measure.MeasureError(f"{name} never falls under {level:g} V after {after:g} s")
    return time[below][0]


def sequence(vectors):
    """Print when G2 has fallen after the assertion and where VCAS stands then."""
    g2 = crossing(vectors, "v(xdut.g2)", 0.1, ASSERT_S)
    time = np.asarray(vectors["time"], dtype=float)
    vcas = np.interp(g2, time, np.asarray(vectors["v(xdut.vcas)"], dtype=float))
    print(f"sequence: G2 under 0.1 V {(g2 - ASSERT_S) * 1e9:.1f} ns after PD, VCAS then {vcas:.3f} V")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    mos = devices(folder)
    s21_db, pavs_dbm, emf = measure.read_drive_record(os.path.join(folder, "pdstress_drive.txt"))
    print(f"pdstress: S21 {s21_db:.3f} dB, carrier Pavs {pavs_dbm:.3f} dBm, EMF {emf:.4g} V")

    # Judge each window of both transients
    peaks = {}
    for raw, windows in WINDOWS.items():
        vectors, _ = measure.read_raw(os.path.join(folder, raw))
        if raw == "pdstress_idle.raw":
            sequence(vectors)
        for figure, (start, stop) in windows.items():
            cut = window(vectors, start, stop)
            tag = figure.removesuffix("_peak_v")
            watch(tag, cut)
            peaks[figure] = report(tag, cut, mos, figure)

    print(f"peak_v = {max(peaks.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"pdstress_post: {error}", file=sys.stderr)
        sys.exit(1)
