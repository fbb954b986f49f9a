"""Shared test helpers"""

import importlib.util
import re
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


MODELS = {"sg13_lv_nmos": "lv_nmos", "sg13_lv_pmos": "lv_pmos"}


def spice_devices(name):
    """{instance name without X: (kind, w, l, ng)} of a test cell's schematic."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    found = {}
    for match in re.finditer(r"(?im)^X(\w+)\s.*?\s(sg13_\w+)\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)\s*$", text):
        found[match[1]] = (MODELS[match[2]], float(match[3]), float(match[4]), int(match[5]))
    return found


def gates(cell):
    """Gate areas of a cell, poly over active."""
    return region(cell, "GatPoly") & region(cell, "Activ")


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
