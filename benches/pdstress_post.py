# Peak device voltages with PD high and after its release
import os
import sys

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

import numpy as np

from fairload import measure
from stress_post import devices, report

# Power-down window after the start-up edge, and the release window
WINDOWS = {"pd_peak_v": (100e-9, 299e-9), "release_peak_v": (300e-9, 600e-9)}


def window(vectors, start, stop):
    """Every vector cut to the points from start to stop seconds, both included."""
    time = np.asarray(vectors["time"], dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    return {name: np.asarray(values)[inside] for name, values in vectors.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    mos = devices(folder)
    vectors, _ = measure.read_raw(os.path.join(folder, "pdstress.raw"))
    peaks = []
    for figure, (start, stop) in WINDOWS.items():
        peaks.append(report(figure.removesuffix("_peak_v"), window(vectors, start, stop), mos, figure))

    # Judge both states together
    print(f"peak_v = {max(peaks):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"pdstress_post: {error}", file=sys.stderr)
        sys.exit(1)
