# Bus budget of the drawn output stage

import pytest


def test_kit_resistance_at_res_high_and_85c(draw_core):
    # Kit via1 at res high: 11.85 ohm, tc1 1.081e-3, tc2 -1.903e-7, about 30 C
    expected = 11.85 * (1 + 1.081e-3 * 55 - 1.903e-7 * 55 ** 2)
    ohms = draw_core.kit_resistances("high", 85.0)
    assert ohms["via1"] == pytest.approx(expected, rel=1e-9)
    assert ohms["mcon"] == pytest.approx(18.61 * (1 + 1.067e-3 * 55 - 5.324e-6 * 55 ** 2), rel=1e-9)


def test_kit_resistance_follows_corner_and_temperature(draw_core):
    # At the kit's own 30 C reference the typical file's values come back unchanged
    typical = draw_core.kit_resistances("typical", 30.0)
    assert typical["mcon"] == pytest.approx(9.3)
    assert typical["licon"] == pytest.approx(182.0)
    assert draw_core.kit_resistances("low", 30.0)["via1"] == pytest.approx(2.75)
    assert draw_core.kit_resistances("high", -40.0)["m3"] < draw_core.kit_resistances("high", 85.0)["m3"]


def test_kit_resistance_missing_parameter_fails(draw_core, tmp_path, monkeypatch):
    kit = tmp_path / "ngspice"
    (kit / "r+c").mkdir(parents=True)
    source = draw_core.KIT_RC
    corner = (source / "r+c" / "res_typical__cap_typical.spice").read_text()
    (kit / "r+c" / "res_typical__cap_typical.spice").write_text(corner.replace("rcvia=", "rcvia_gone="))
    model = (source / "sky130_fd_pr__model__r+c.model.spice").read_text()
    (kit / "sky130_fd_pr__model__r+c.model.spice").write_text(model)
    monkeypatch.setattr(draw_core, "KIT_RC", kit)
    with pytest.raises(SystemExit, match="rcvia"):
        draw_core.kit_resistances()


def test_model_contact_of_a_4um_finger(draw_core):
    # rsh = 89.1/4 + 443.5 = 465.775 ohm/sq, nrd = 0.14/4 = 0.035 sq
    assert draw_core.model_contact(4.0) == pytest.approx(16.302125)


def test_bus_resistance_hand_case(draw_core):
    # One band across a 10 um by 2 um plane, two strips of one licon, mcon and via1 each
    ohms = {"m3": 0.05, "m4": 0.05, "via2": 4.0, "via3": 4.0, "licon": 100.0,
            "mcon": 10.0, "via1": 5.0, "li": 10.0, "m1": 0.1}
    positions = {"li_width": 0.17, "m1_width": 0.26, "licon": [1.0], "mcon": [1.0], "via1": [1.0]}
    bus = {"plane": (0.0, 0.0, 10.0, 2.0), "bands": [(0.0, 0.5, 10.0, 1.5)],
           "cuts": {"via2": 8, "via3": 16}, "strips": [(2, 4, positions)]}
    parts = draw_core.bus_resistance(bus, ohms)
    assert parts["planes"] == pytest.approx(0.025 * 1.0 / 10.0)
    assert parts["via2"] == pytest.approx(0.5)
    assert parts["via3"] == pytest.approx(0.25)
    assert parts["mcon"] == pytest.approx(5.0)
    assert parts["via1"] == pytest.approx(2.5)
    assert parts["drawn"] == pytest.approx(8.2525)
    assert parts["licon"] == pytest.approx(50.0)
    assert parts["licon_left"] == pytest.approx(50.0 - 16.302125 / 4)
    assert parts["total"] == pytest.approx(8.2525 + 50.0 - 16.302125 / 4)


def test_bus_resistance_counts_columns(draw_core):
    # Two columns halve the cuts of each row and the licons
    ohms = {"m3": 0.05, "m4": 0.05, "via2": 4.0, "via3": 4.0, "licon": 100.0,
            "mcon": 10.0, "via1": 5.0, "li": 10.0, "m1": 0.1}
    positions = {"li_width": 0.17, "m1_width": 0.26, "licon": [1.0], "mcon": [1.0], "via1": [1.0],
                 "columns": {"licon": 2, "mcon": 2, "via1": 2}}
    bus = {"plane": (0.0, 0.0, 10.0, 2.0), "bands": [(0.0, 0.5, 10.0, 1.5)],
           "cuts": {"via2": 8, "via3": 16}, "strips": [(1, 2, positions)]}
    parts = draw_core.bus_resistance(bus, ohms)
    assert parts["mcon"] == pytest.approx(5.0)
    assert parts["via1"] == pytest.approx(2.5)
    assert parts["licon"] == pytest.approx(50.0)
