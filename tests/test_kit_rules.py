# Poly contact rules of the kit's sky130A.lydrc

import os
import re
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
RULES = ("licon.8", "licon.15")
SWITCHES = {r"^FEOL\s*=\s*false": "FEOL = true", r"^BEOL\s*=\s*true": "BEOL = false",
            r"^OFFGRID\s*=\s*true": "OFFGRID = false", r"^threads\(4\)": "threads(1)"}


@pytest.fixture(scope="module")
def drawn(draw_core, tmp_path_factory):
    # Draw both cells into a folder of their own
    draw_core.OUTPUT = tmp_path_factory.mktemp("gds")
    paths = {}
    for name, draw in draw_core.CELLS.items():
        layout = draw_core.db.Layout()
        layout.dbu = 0.001
        cell, _ = draw(layout)
        paths[name] = draw_core.write(cell)
    return paths


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    # Switch the front-end rules on in a copy, because the kit ships them off
    text = DECK.read_text()
    for pattern, line in SWITCHES.items():
        text, count = re.subn(pattern, line, text, count=1, flags=re.MULTILINE)
        assert count == 1, f"{DECK} has no line matching {pattern}"
    path = tmp_path_factory.mktemp("deck") / "sky130A_feol.lydrc"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell", ["output_stage", "bias_gen"])
def test_poly_contacts_meet_licon_8_and_15(drawn, deck, cell, tmp_path):
    report = tmp_path / f"{cell}.lyrdb"
    result = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={drawn[cell]}",
                             "-rd", f"report={report}"], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]

    # Count only the two rules, and only from a report that holds them
    root = ET.parse(report).getroot()
    assert root.findtext("top-cell") == cell
    categories = {item.findtext("name") for item in root.find("categories")}
    for rule in RULES:
        assert rule in categories, f"the deck ran no {rule}"
    counts = {rule: 0 for rule in RULES}
    for item in root.find("items"):
        rule = item.findtext("category").strip("'")
        if rule in counts:
            counts[rule] += 1
    assert counts == {rule: 0 for rule in RULES}
