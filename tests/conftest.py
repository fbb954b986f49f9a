"""Shared test helpers"""

import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rampcell import kit

ROOT = Path(__file__).resolve().parents[1]


def load(relative):
    """Import one of the project's scripts as a module."""
    path = ROOT / relative
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[path.stem] = module
    spec.loader.exec_module(module)
    return module


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.layer(name)))).merged()


def labels(cell, metal):
    """{text: position} of the labels on a metal's text layer in the cell itself."""
    found = {}
    for shape in cell.shapes(cell.layout().layer(*kit.layer(f"{metal}.text"))).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


@pytest.fixture
def fresh_kit():
    """Forget what was read from the kit, before and after a test that moves PDK_ROOT."""
    kit.layers.cache_clear()
    kit._tech_params.cache_clear()
    yield
    kit.layers.cache_clear()
    kit._tech_params.cache_clear()
