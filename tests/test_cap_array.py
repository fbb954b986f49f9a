"""Cap array generator and its bench"""

import re
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, labels, load, region
from rampcell import cap_array, kit
from rampcell.cap_array import PINS, nominal_pf

bench = load("benches/cap_array.py")


def test_units_share_one_bottom_sheet_and_one_top_sheet():
    print("drawing a 2 x 3 array of 20 x 30 um units")
    cell = cap_array(2, 3, 20, 30)
    mim = region(cell, "MIM")
    assert mim.count() == 6
    assert all(polygon.bbox().width() == 20000 and polygon.bbox().height() == 30000 for polygon in mim.each())

    # units apart by MIM.b, Metal5 around them by MIM.c
    assert mim.space_check(kit.to_nm(kit.rule("Mim_b"))).is_empty()
    bottom, top = region(cell, "Metal5"), region(cell, "TopMetal1")
    assert bottom.count() == 1 and bottom.bbox() == mim.bbox().enlarged(600, 600)
    # top sheet over Metal5 only, so it sees no substrate
    assert top.count() == 1 and (top - bottom).is_empty()

    # every top plate via under the TopMetal1 sheet
    vias = region(cell, "Vmim")
    assert vias.count() > 0 and (vias - top).is_empty()

    # pins on their plates
    assert set(labels(cell, "TopMetal1")) | set(labels(cell, "Metal5")) == set(PINS)
    assert set(labels(cell, "TopMetal1")) == {"PLUS"}
    for metal, pin in (("TopMetal1", top), ("Metal5", bottom)):
        assert (region(cell, f"{metal}.pin") - pin).is_empty()


def test_nominal_capacitance_is_the_kits_hand_value():
    # 1.5 fF/um2 and 40 aF/um of perimeter: 4 x (3750 + 8) fF
    assert nominal_pf(2, 2, 50, 50) == pytest.approx(15.032, rel=1e-6)
    assert nominal_pf(1, 1, 10, 20) == pytest.approx(0.3 + 0.0024, rel=1e-6)


@pytest.mark.parametrize("rows, columns, w, l", [(1, 1, 75, 75), (1, 1, 2.4, 2.4), (1, 2, 100, 56.25)])
def test_units_at_each_limit_are_drawn(rows, columns, w, l):
    assert region(cap_array(rows, columns, w, l), "MIM").count() == rows * columns


@pytest.mark.parametrize("rows, columns, w, l, rule", [
    (1, 1, 75.005, 75, "MIM.g"),
    (2, 2, 80, 75, "MIM.g"),
    (1, 1, 2.395, 5, "TM1.a: unit width 2.395"),
    (1, 1, 5, 2.395, "TM1.a: unit length 2.395"),
    (1, 1, 1.14, 1.14, "TM1.a: unit width 1.14"),
    (1, 1, 50.002, 50, "grid: unit width 50.002"),
    (1, 1, 50, 49.999, "grid: unit length 49.999"),
    (0, 2, 50, 50, "rows 0"),
    (2, 0, 50, 50, "columns 0"),
    (-1, 2, 50, 50, "rows -1"),
    (1.5, 2, 50, 50, "rows 1.5"),
    (True, 2, 50, 50, "rows True"),
    (2, 2, "50", 50, "unit width '50'"),
    (2, 2, 50, float("nan"), "unit length nan"),
    (2, 2, -50, 50, "unit width -50"),
])
def test_wrong_input_names_the_broken_rule(rows, columns, w, l, rule):
    layout = kit.new_layout()
    with pytest.raises(ValueError, match=re.escape(rule)):
        cap_array(rows, columns, w, l, layout=layout)
    assert layout.cells() == 0


def test_built_test_cell_has_four_units_inside_its_ptap_ring():
    path = ROOT / "build" / "gds" / "test_cap_array.gds"
    assert path.is_file(), f"{path} is missing: run make first"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    assert cell.name == "test_cap_array"
    ring = region(cell, "Activ")
    assert ring.count() == 1 and next(ring.each()).holes() == 1
    assert region(cell, "MIM").count() == 4
    assert (region(cell, "Metal5") - db.Region(ring.bbox())).is_empty()
    assert set(labels(cell, "Metal1")) == {"VSS"}


def run_bench(folder, stub):
    """Figures and output of the bench on a stub of the test cell."""
    (folder / "bench.sp").write_text(bench.DECK.replace(".control", f".param vdd=1.2\n{stub}.control"))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", done.stdout)}
    return values, done.stdout


def test_bench_reads_known_capacitors(tmp_path):
    # Unequal plate parasitics show a swapped plate: 10 pF, 100 fF at MINUS, 50 fF at PLUS.
    print("running the cap_array bench on known capacitors")
    values, _ = run_bench(tmp_path, ".subckt test_cap_array PLUS MINUS VSS\n"
                                    "C1 PLUS MINUS 10p\nC2 MINUS VSS 100f\nC3 PLUS VSS 50f\n.ends\n")
    assert values == pytest.approx({"c_pf": 10, "bottom_parasitic_pct": 1.0, "top_parasitic_pct": 0.5}, rel=1e-4)


def test_netlist_without_plate_parasitics_prints_past_the_rows(tmp_path):
    print("running the cap_array bench on a capacitor with no substrate coupling")
    values, output = run_bench(tmp_path, ".subckt test_cap_array PLUS MINUS VSS\nC1 PLUS MINUS 10p\n.ends\n")
    assert values == pytest.approx({"c_pf": 10, "bottom_parasitic_pct": bench.PAST, "top_parasitic_pct": bench.PAST})
    assert "no capacitance from MINUS to the substrate" in output
    assert "no capacitance from PLUS to the substrate" in output


def test_bench_deck_has_a_title_and_the_test_cells_ports():
    lines = bench.DECK.splitlines()
    assert lines[0].startswith("* cap_array: ")
    text = (ROOT / "cells" / "test_cap_array.spice").read_text()
    ports = re.search(r"(?im)^\.subckt\s+test_cap_array\s+(.*)$", text)[1].split()
    assert ports == ["PLUS", "MINUS", "VSS"]
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) == 2 and all(len(words) == 5 and words[-1] == "test_cap_array" for words in instances)
