# Model fit and agreement at one corner
import csv
import math
import os
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from fairload import measure, model

F0 = 2.44e9
CYCLES = 10
START_NS = 2.0
EDGE_NS = 0.5

# Staircase levels of the block runs, against each stage's reference amplitude. The output
# stage's reference is the G2 amplitude that gives 8 dBm at its small-signal gain, and the
# driver's is the EMF that gives that G2 amplitude, so the block runs need nothing from
# the top level.
VOUT_REF = math.sqrt(2 * 50 * 10 ** (8 / 10) * 1e-3)
DRIVER_LEVELS_DB = (-20.0, -6.0, -3.0, 0.0, 2.0, 4.0, 6.0, 8.0)
OUTPUT_LEVELS_DB = (-20.0, -6.0, -3.0, 0.0, 2.0, 4.0, 6.0, 8.0, 10.0)
FIRST_NS = 35.0
STEP_NS = 25.0

# The spot drive is held as long as in the drive bench. The levels after it are
# the transistor points of make p1db, run only when the points parameter is set.
SPOT_NS = 60.0
POINT_LEVELS_DB = (-10.0, 2.0, 4.0, 6.0)
POINT_NS = 40.0


def staircase(levels, first_ns, step_ns):
    """PWL corners of an amplitude staircase and the end of each level, in ns."""
    corners = [(0.0, 0.0), (START_NS, 0.0)]
    ends = []
    now = START_NS
    for i, level in enumerate(levels):
        corners.append((now + EDGE_NS, level))
        now += first_ns if i == 0 else step_ns
        corners.append((now, level))
        ends.append(now)
    return corners, ends


def write_levels(folder, corners, stop_ns, **values):
    points = " ".join(f"{t:.4f}n {v:.6g}" for t, v in corners)
    with open(os.path.join(folder, "model_levels.spice"), "w") as handle:
        handle.write(f".param model_f0={F0:g}\n")
        handle.write(f".csparam model_f0={F0:g}\n")
        handle.write(f".csparam model_tstop={stop_ns * 1e-9:.6g}\n")
        for name, value in values.items():
            handle.write(f".csparam {name}={value:.9g}\n")
        handle.write(f"venvelope envelope 0 pwl({points})\n")


def run_deck(folder, root, name):
    """Copy a deck into the run folder and simulate it there."""
    deck = os.path.join(folder, name)
    shutil.copyfile(os.path.join(root, "benches", name), deck)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    print(f"model: running {name}", flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = measure.read_text(log)
    failed = [line for line in text.splitlines() if line.lower().lstrip().startswith("error")]
    if status.returncode != 0 or failed:
        tail = "\n".join(text.splitlines()[-15:])
        raise model.ModelError(f"{name} failed (exit {status.returncode}), log ends:\n{tail}")


def read_reference(path):
    (value,) = measure.read_numbers(path, ("reference amplitude",))
    if value <= 0:
        raise model.ModelError(f"{path}: reference amplitude {value!r} is not positive")
    return value


def read_phasor(path):
    return complex(*measure.read_numbers(path, ("real part", "imaginary part")))


def level_fits(vectors, names, ends_ns, currents=()):
    """Fundamental phasors and mean supply currents over the last cycles of each level."""
    t = vectors["time"]
    phasors = {name: [] for name in names}
    means = {name: [] for name in currents}
    for end in ends_ns:
        inside = t <= end * 1e-9 + 1e-15
        for name in names:
            fit = measure.fit_harmonics(t[inside], vectors[name][inside], F0, cycles=CYCLES, harmonics=3)
            phasors[name].append(fit.phasors[1])
        window = inside & (t >= end * 1e-9 - CYCLES / F0)
        for name in currents:
            means[name].append(-float(np.trapezoid(vectors[name][window], t[window]) / (t[window][-1] - t[window][0])))
    return {k: np.array(v) for k, v in phasors.items()}, {k: np.array(v) for k, v in means.items()}


def run_block(folder, root, deck, levels_db, names, currents, **values):
    """Run a block deck's staircase and read back its AC phasor, reference and levels."""
    corners, ends = staircase([10 ** (db / 20) for db in levels_db], FIRST_NS, STEP_NS)
    write_levels(folder, corners, ends[-1], **values)
    run_deck(folder, root, deck)
    stem = os.path.join(folder, deck.replace(".sp", ""))
    small = read_phasor(stem + "_ac.txt")
    reference = read_reference(stem + "_ref.txt")
    vectors, _ = measure.read_raw(stem + ".raw")
    phasors, means = level_fits(vectors, names, ends, currents)
    return small, reference, phasors, means


def source_phasor(amplitude):
    """The staircase source is a sine, which is -j times its amplitude as a phasor."""
    return -1j * np.asarray(amplitude, dtype=float)


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with_points = float(os.environ.get("SIGNOFF_POINTS", "0") or 0) > 0

    # Links to the corner's models and cells, and the top level
    with open(os.path.join(folder, "model_inputs.spice"), "w") as handle:
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")
    with open(os.path.join(folder, "model_top.spice"), "w") as handle:
        handle.write(f".include {os.path.join(root, 'circuits', 'fairload.sp')}\n")

    # Whole amplifier at the spot drive
    spot_levels = (0.0,) + (POINT_LEVELS_DB if with_points else ())
    corners, spot_ends = staircase([10 ** (db / 20) for db in spot_levels], SPOT_NS, POINT_NS)
    write_levels(folder, corners, spot_ends[-1])
    run_deck(folder, root, "model_spot.sp")
    s21_db, pavs_spot, emf_spot = measure.read_drive_record(os.path.join(folder, "model_spot.txt"))
    vectors, _ = measure.read_raw(os.path.join(folder, "model_spot.raw"))
    phasors, currents = level_fits(vectors, ["v(rfout)"], spot_ends, ["i(vdd)", "i(virefsup)"])
    transistor_points = []
    for i, db in enumerate(spot_levels):
        emf = emf_spot * 10 ** (db / 20)
        pavs = measure.available_power_dbm(emf)
        out = phasors["v(rfout)"][i]
        pout = measure.power_dbm(out, model.R_LOAD)
        pdc = vdd * (currents["i(vdd)"][i] + currents["i(virefsup)"][i])
        transistor_points.append({
            "level_db": db,
            "pavs_dbm": pavs,
            "pout_dbm": pout,
            "gain_db": pout - pavs,
            "pae_pct": 100 * (10 ** (pout / 10) - 10 ** (pavs / 10)) * 1e-3 / pdc,
            "phase_deg": math.degrees(np.angle(out / source_phasor(emf))),
            "pdc_mw": pdc * 1e3,
        })
    gain_transistors = transistor_points[0]["gain_db"]

    # Output stage, G2 to RFOUT, fed through the interstage
    small, g2_ref, phasors, currents = run_block(folder, root, "model_output.sp", OUTPUT_LEVELS_DB,
                                                 ["v(g2)", "v(rfout)"], ["i(voutput)"], model_vout_ref=VOUT_REF)
    a2 = np.abs(phasors["v(g2)"])
    order = np.argsort(a2)
    b2 = phasors["v(rfout)"] * np.exp(-1j * np.angle(phasors["v(g2)"]))
    output, output_errors = model.fit_stage(a2[order], b2[order], small, currents["i(voutput)"][order])

    # Driver stage, source EMF to G2, loaded by the output stage
    small, emf_ref, phasors, currents = run_block(folder, root, "model_driver.sp", DRIVER_LEVELS_DB, ["v(g2)"],
                                                  ["i(vdriver)", "i(vbias)", "i(virefsup)"], model_g2_ref=g2_ref)
    a1 = emf_ref * 10 ** (np.array(DRIVER_LEVELS_DB) / 20)
    b1 = a1 * phasors["v(g2)"] / source_phasor(a1)
    driver, driver_errors = model.fit_stage(a1, b1, small, currents["i(vdriver)"])
    i_bias = float(currents["i(vbias)"][0] + currents["i(virefsup)"][0])

    # Cascade and compare at the spot drive
    amplifier = model.Amplifier(driver=driver, output=output, vdd=vdd, i_bias=i_bias, corner=corner, f0=F0,
                                notes={"spot_pavs_dbm": pavs_spot, "s21_db": s21_db, "g2_ref_v": g2_ref,
                                       "emf_ref_v": emf_ref, "fit_range_pavs_dbm": [
                                           measure.available_power_dbm(a1[0]), measure.available_power_dbm(a1[-1])],
                                       "fit_driver": driver_errors, "fit_output": output_errors})
    model.save(amplifier, os.path.join(folder, "model_params.json"))
    gain_model = amplifier.gain_db(pavs_spot)
    with open(os.path.join(folder, "model_points.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(transistor_points[0]))
        writer.writeheader()
        writer.writerows(transistor_points)

    print(f"model: S21 {s21_db:.3f} dB, spot Pavs {pavs_spot:.3f} dBm, EMF {emf_spot:.4g} V")
    print(f"model: driver levels from {a1[0]:.4g} to {a1[-1]:.4g} V EMF, output stage from"
          f" {a2.min():.4g} to {a2.max():.4g} V at G2")
    for name, stage, errors in (("driver", driver, driver_errors), ("output", output, output_errors)):
        for key, value in stage.as_dict().items():
            print(f"{name}_{key} = {value:.6g}")
        print(f"{name}_fit_amam_db = {errors['amam_db']:.4f}")
        print(f"{name}_fit_ampm_deg = {errors['ampm_deg']:.4f}")
    print(f"model_small_signal_db = {amplifier.small_signal_gain_db():.4f}")
    print(f"transistor_gain_db = {gain_transistors:.4f}")
    print(f"model_gain_db = {gain_model:.4f}")
    print(f"gain_error_db = {abs(gain_model - gain_transistors):.4f}")
    if with_points:
        for point in transistor_points:
            predicted = amplifier.gain_db(point["pavs_dbm"])
            print(f"model: point {point['level_db']:+.0f} dB, transistors {point['gain_db']:.3f} dB,"
                  f" model {predicted:.3f} dB")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ModelError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
