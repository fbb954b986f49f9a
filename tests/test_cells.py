"""Test cells against their schematics"""

import re

import klayout.db as db
import pytest

from conftest import ROOT, labels, load

draw_cells = load("cells/draw_cells.py")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def ports(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    assert match, f"cells/{name}.spice has no .subckt {name}"
    return match[1].split()


def test_every_test_cell_is_its_own_top_cell_with_its_ports_labelled(tmp_path):
    assert draw_cells.main(["--out", str(tmp_path)]) == 0
    for name in draw_cells.TEST_CELLS:
        print(f"reading {name}")
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]
        top = layout.top_cell()
        found = {}
        for metal in METALS:
            found |= labels(top, metal)
        assert sorted(found) == sorted(ports(name))


def test_unknown_cell_keeps_what_was_built(tmp_path, capsys):
    kept = tmp_path / "test_switch_hv_nmos.gds"
    kept.write_bytes(b"earlier build")
    with pytest.raises(SystemExit) as stop:
        draw_cells.main(["--out", str(tmp_path), "test_switch_hv_nmos", "test_switch_nokit"])
    assert stop.value.code == 2
    assert "no test cell test_switch_nokit" in capsys.readouterr().err
    assert kept.read_bytes() == b"earlier build"


def test_output_that_is_a_file_is_refused(tmp_path, capsys):
    blocker = tmp_path / "gds"
    blocker.write_text("not a folder")
    with pytest.raises(SystemExit):
        draw_cells.main(["--out", str(blocker)])
    assert "is a file" in capsys.readouterr().err
    assert blocker.read_text() == "not a folder"


def test_kit_error_is_one_line_and_keeps_what_was_built(tmp_path, monkeypatch, capsys, fresh_kit):
    kept = tmp_path / "test_switch_hv_nmos.gds"
    kept.write_bytes(b"earlier build")
    monkeypatch.delenv("PDK_ROOT")
    assert draw_cells.main(["--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip()
    assert error.count("\n") == 0 and "PDK_ROOT is not set" in error
    assert kept.read_bytes() == b"earlier build"
