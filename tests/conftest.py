# Shared fixtures

import importlib.util
from pathlib import Path

import pytest

LAYOUT = Path(__file__).parent.parent / "layout"


@pytest.fixture(scope="module")
def draw_core():
    # Load the drawing script afresh for each test module, which may change its globals
    spec = importlib.util.spec_from_file_location("draw_core", LAYOUT / "draw_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
