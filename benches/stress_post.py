# Peak device voltages over the full-drive transient
import os
import sys

sys.path.insert(0, os.getcwd())

from fairload import measure, netlist

PORTS = {"rfin": "rfin", "rfout": "rfout", "vdd": "vdd", "vss": "0", "pd": "pd", "iref": "iref"}


def devices(folder):
    """Every MOS of the amplifier, bias generator included, as (name, d, g, s)."""
    text = measure.read_text(os.path.join(folder, "cells.spice")) + measure.read_text("circuits/fairload.sp")
    found = netlist.mos_devices(text, "fairload", prefix="xdut", port_map=PORTS)
    return [device[:4] for device in found]


def report(tag, vectors, mos, figure):
    """Print the five most stressed devices and the worst value under figure."""
    stress = measure.peak_stress(vectors, mos)
    ranked = sorted(stress.table.items(), key=lambda item: -max(item[1].values()))
    for name, peaks in ranked[:5]:
        print(f"{tag}: {name} vds {peaks['vds']:.3f} vgd {peaks['vgd']:.3f} vgs {peaks['vgs']:.3f}")
    print(f"{tag}: worst device {stress.device} ({stress.kind})")
    print(f"{figure} = {stress.value:.4f}")
    return stress.value


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    mos = devices(folder)
    print(f"stress: {len(mos)} MOS devices")

    s21_db, pavs_dbm, emf = measure.read_drive_record(os.path.join(folder, "stress_drive.txt"))
    print(f"stress: S21 {s21_db:.3f} dB, full drive Pavs {pavs_dbm:.3f} dBm, EMF {emf:.4g} V")

    # Judge drain, gate and source of each device
    vectors, _ = measure.read_raw(os.path.join(folder, "stress.raw"))
    report("stress", vectors, mos, "peak_v")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"stress_post: {error}", file=sys.stderr)
        sys.exit(1)
