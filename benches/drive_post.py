# Spot-drive figures from the drive transient
import os
import sys

sys.path.insert(0, os.getcwd())

from fairload import measure

F0 = 2.44e9
CYCLES = 10
HARMONICS = 5
R_LOAD = 50.0


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    s21_db, pavs_dbm, emf = measure.read_drive_record(os.path.join(folder, "drive_spot.txt"))
    vectors, _ = measure.read_raw(os.path.join(folder, "drive.raw"))
    print(f"drive: S21 {s21_db:.3f} dB, Pavs {pavs_dbm:.3f} dBm, EMF {emf:.4g} V")

    # Fit the output over the last whole cycles
    t = vectors["time"]
    fit = measure.fit_harmonics(t, vectors["v(rfout)"], F0, cycles=CYCLES, harmonics=HARMONICS)
    pout = measure.power_dbm(fit.phasors[1], R_LOAD)
    gain = measure.gain_db(pout, pavs_dbm)

    # Count the host reference's supply with VDD
    pdc = measure.dc_power_w(
        t,
        {"vdd": vectors["i(vdd)"], "iref": vectors["i(virefsup)"]},
        {"vdd": vectors["v(vdd)"], "iref": vectors["v(irefsup)"]},
        F0,
        cycles=CYCLES,
    )
    print(f"drive: DC power {pdc * 1e3:.3f} mW over the last {CYCLES} cycles")

    print(f"pout_dbm = {pout:.4f}")
    print(f"gain_db = {gain:.4f}")
    print(f"compression_db = {measure.compression_db(s21_db, gain):.4f}")
    print(f"pae_pct = {measure.pae_pct(pout, pavs_dbm, pdc):.4f}")
    for k in range(2, HARMONICS + 1):
        print(f"h{k}_dbc = {measure.harmonic_dbc(fit, k):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"drive_post: {error}", file=sys.stderr)
        sys.exit(1)
