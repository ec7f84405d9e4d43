# Power-down stress window tests

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from fairload.measure import MeasureError, peak_stress

BENCHES = Path(__file__).parent.parent / "benches"


def load_post():
    sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location("pdstress_post", BENCHES / "pdstress_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def spiked_record():
    # Drain at 1.5 V with a 2.4 V spike at 50 ns, gate and source grounded
    time = np.linspace(0, 400e-9, 401)
    drain = np.full_like(time, 1.5)
    drain[50] = 2.4
    return {"time": time, "v(d)": drain, "v(g)": np.zeros_like(time)}


def test_window_keeps_only_its_span():
    post = load_post()
    cut = post.window(spiked_record(), 99.5e-9, 299.5e-9)
    assert cut["time"][0] == pytest.approx(100e-9)
    assert cut["time"][-1] == pytest.approx(299e-9)
    assert len(cut["v(d)"]) == len(cut["time"]) == 200


def test_spike_outside_the_window_is_not_counted():
    post = load_post()
    devices = [("xm1", "d", "g", "0")]
    whole = peak_stress(spiked_record(), devices)
    inside = peak_stress(post.window(spiked_record(), 99.5e-9, 299.5e-9), devices)
    assert whole.value == pytest.approx(2.4)
    assert inside.value == pytest.approx(1.5)
    assert (inside.device, inside.kind) == ("xm1", "vds")


def test_window_with_too_few_points_fails():
    post = load_post()
    with pytest.raises(MeasureError, match="fewer than two points"):
        post.window(spiked_record(), 500e-9, 600e-9)
    with pytest.raises(KeyError):
        post.window({"v(d)": np.zeros(3)}, 0, 1)


def test_sequence_reads_vcas_where_g2_has_fallen(capsys):
    post = load_post()
    time = np.linspace(0, 100e-9, 101)
    g2 = np.where(time < 49.5e-9, 0.8, 0.05)
    vcas = 1.7 - 0.01 * time * 1e9
    post.sequence({"time": time, "v(xdut.g2)": g2, "v(xdut.vcas)": vcas})
    assert "G2 under 0.1 V 12.0 ns after PD, VCAS then 1.200 V" in capsys.readouterr().out


def test_node_that_never_falls_fails():
    post = load_post()
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError, match="never falls under 0.1 V"):
        post.crossing({"time": time, "v(xdut.g2)": np.full_like(time, 0.8)}, "v(xdut.g2)", 0.1, 38e-9)
