"""Two-input NOR generator and its test cell"""

import re

import klayout.db as db
import pytest

from conftest import gates, labels, load, region, spice_devices
from rampcell import kit, nor2
from rampcell.check import rings
from rampcell.inverter import HEIGHT, RAIL
from rampcell.nor2 import PINS

draw_cells = load("cells/draw_cells.py")
NO1 = ["NO1_NA", "NO1_NB", "NO1_PA", "NO1_PB"]


@pytest.mark.parametrize("args, rule", [
    ((0.145, 2.0, 0.13), "nmos_minW"),
    ((0.5, 0.145, 0.13), "pmos_minW"),
    ((0.5, 2.0, 0.125), "nmos_minL"),
    ((0.5, 2.0, 0.1302), "grid: length 0.1302"),
    ((0.5, 2.0, 0.13, 1, 0), "fingers 0"),
    ((0.5, 2.005, 0.13), "row height: the PMOS finger of 2.005 um"),
])
def test_wrong_input_names_the_broken_rule_and_draws_nothing(args, rule):
    print(f"refusing {args}")
    for rings_drawn in (True, False):
        layout = kit.new_layout()
        with pytest.raises(ValueError, match=re.escape(rule)):
            nor2(*args, layout=layout, rings=rings_drawn)
        assert layout.cells() == 0


@pytest.mark.parametrize("args", [(0.15, 0.15, 0.13), (0.5, 2.0, 0.13), (0.3, 2.0, 0.19), (0.3, 2.0, 0.185)])
def test_inputs_at_each_limit_are_drawn(args):
    print(f"drawing {args}")
    assert gates(nor2(*args)).count() == 4


def test_pins_are_labelled_on_metal2_in_the_cell():
    cell = nor2(0.5, 2.0, 0.13)
    assert set(labels(cell, "Metal2")) == set(PINS)
    metal, pins = region(cell, "Metal2"), region(cell, "Metal2.pin")
    for name, where in labels(cell, "Metal2").items():
        print(f"pin {name} at {where}")
        pin = [polygon for polygon in pins.each() if polygon.inside(where)]
        assert pin and (db.Region(pin[0]) - metal).is_empty(), name


def test_long_channel_and_fingers_are_drawn():
    cell = nor2(0.3, 4.0, 2.0, 1, 2)
    found = sorted((box.bbox().width(), box.bbox().height()) for box in gates(cell).each())
    print(f"gates {found} nm")
    assert found == [(2000, 300)] * 2 + [(2000, 2000)] * 4


def test_every_nmos_shares_one_pair_of_rings_and_every_pmos_another():
    cell = nor2(0.5, 2.0, 0.13)
    closed = [polygon for polygon in region(cell, "Activ").each() if polygon.holes()]
    assert len(closed) == 4
    for polygon in closed:
        inside = gates(cell).inside(db.Region(db.Polygon(list(polygon.each_point_hole(0)))))
        assert inside.count() == 2


@pytest.mark.parametrize("args", [(0.15, 0.3, 2.0), (0.5, 2.0, 0.13), (4.0, 6.0, 0.5, 2, 3)])
def test_row_form_has_its_rails_at_the_fixed_height(args):
    cell = nor2(*args, rings=False)
    box = cell.bbox()
    print(f"{args}: {box.width() * kit.DBU:g} x {box.height() * kit.DBU:g} um")
    assert (box.bottom, box.top) == (0, kit.to_nm(HEIGHT))
    found = labels(cell, "Metal2")
    assert (found["VSS"].y, found["VDD"].y) == (kit.to_nm(RAIL) // 2, kit.to_nm(HEIGHT - RAIL / 2))
    assert all(polygon.holes() == 0 for polygon in region(cell, "Activ").each())


def test_row_form_refuses_a_finger_over_the_row():
    layout = kit.new_layout()
    with pytest.raises(ValueError, match="row height: the NMOS finger"):
        nor2(2.5, 2.0, 0.13, rings=False, layout=layout)
    assert layout.cells() == 0


def test_schematic_sizes_are_the_doublers():
    found = spice_devices("test_nor2")
    print(f"schematic devices {found}")
    assert found == draw_cells.doubler_devices(NO1)


def test_built_test_cell_passes_the_ring_check(tmp_path):
    assert draw_cells.main(["--out", str(tmp_path), "test_nor2"]) == 0
    result = rings.check(tmp_path / "test_nor2.gds", "test_nor2")
    assert result.passed and len(result.devices) == 4


def test_unlike_devices_in_the_sizing_are_refused(tmp_path):
    entries = [("NO1_NA", "lv_nmos", 0.5), ("NO1_NB", "lv_nmos", 0.6), ("NO1_PA", "lv_pmos", 2.0),
               ("NO1_PB", "lv_pmos", 2.0)]
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("".join(f'[[cp_doubler.device]]\nname = "{name}"\nkind = "{kind}"\nw_um = {width}\n'
                              "l_um = 0.13\nfingers = 1\n" for name, kind, width in entries))
    with pytest.raises(ValueError, match="devices NO1_NA and NO1_NB differ"):
        draw_cells.gate_sizes(NO1[:2], NO1[2:], sizing)
