"""Inverter generator and its test cell"""

import re

import klayout.db as db
import pytest

from conftest import gates, labels, load, region, spice_devices
from rampcell import inverter, kit
from rampcell.check import rings
from rampcell.inverter import HEIGHT, PINS, RAIL

draw_cells = load("cells/draw_cells.py")


@pytest.mark.parametrize("args, rule", [
    ((0.145, 0.3, 2.0), "nmos_minW"),
    ((0.15, 0.145, 2.0), "pmos_minW"),
    ((0.15, 0.3, 0.125), "nmos_minL"),
    ((0.15, 0.3, 2.002), "grid: length 2.002"),
    ((0.15, 0.3, 2.0, 0), "fingers 0"),
    ((0.15, 0.3, 2.0, 1, 1.5), "fingers 1.5"),
    ((0.15, "0.3", 2.0), "width '0.3'"),
    ((2.005, 0.3, 0.13), "row height: the NMOS finger of 2.005 um"),
    ((0.15, 4.01, 0.13, 1, 2), "row height: the PMOS finger of 2.005 um"),
])
def test_wrong_input_names_the_broken_rule_and_draws_nothing(args, rule):
    print(f"refusing {args}")
    for rings_drawn in (True, False):
        layout = kit.new_layout()
        with pytest.raises(ValueError, match=re.escape(rule)):
            inverter(*args, layout=layout, rings=rings_drawn)
        assert layout.cells() == 0


@pytest.mark.parametrize("args, count", [((0.15, 0.15, 0.13), 2), ((2.0, 4.0, 0.13, 1, 2), 3), ((0.3, 0.5, 0.19), 2),
                                         ((0.3, 0.5, 0.185), 2)])
def test_inputs_at_each_limit_are_drawn(args, count):
    print(f"drawing {args}")
    assert gates(inverter(*args)).count() == count


def test_pins_are_labelled_on_metal2_in_the_cell():
    cell = inverter(0.5, 1.0, 0.13)
    assert set(labels(cell, "Metal2")) == set(PINS)
    assert not labels(cell, "Metal1")
    metal, pins = region(cell, "Metal2"), region(cell, "Metal2.pin")
    for name, where in labels(cell, "Metal2").items():
        print(f"pin {name} at {where}")
        pin = [polygon for polygon in pins.each() if polygon.inside(where)]
        assert pin and (db.Region(pin[0]) - metal).is_empty(), name


def device_gates(cell):
    """Gate areas of the NMOS (lower half of the row) and of the PMOS, as two regions."""
    found, middle = gates(cell), kit.to_nm(HEIGHT) // 2
    return ([db.Region([p for p in found.each() if p.bbox().center().y < middle]),
             db.Region([p for p in found.each() if p.bbox().center().y > middle])])


@pytest.mark.parametrize("args", [(0.15, 0.4, 2.0), (2.0, 4.0, 0.13, 1, 2), (4.5, 8.0, 0.5, 3, 4)])
def test_input_and_output_run_on_opposite_sides_of_the_devices(args):
    # A enters left of both devices, and Y leaves at the far end of the drains, so the two lines
    # are at least the narrower device apart
    cell = inverter(*args)
    metal = region(cell, "Metal2.pin")
    found = {name: next(box.bbox() for box in metal.each() if box.bbox().contains(where))
             for name, where in labels(cell, "Metal2").items()}
    nmos, pmos = (part.bbox() for part in device_gates(cell))
    print(f"{args}: A {found['A']}, Y {found['Y']}, NMOS {nmos}, PMOS {pmos}")
    assert found["A"].right < min(nmos.left, pmos.left)
    assert found["Y"].left - found["A"].right > min(nmos.width(), pmos.width())


def test_gates_are_contacted_under_the_source_buses_only():
    # no gate metal runs beside a drain: the NMOS is contacted below its gate, the mirrored PMOS above
    cell = inverter(0.15, 0.4, 2.0)
    contacts = region(cell, "Cont") & region(cell, "GatPoly")
    middle = kit.to_nm(HEIGHT) // 2
    nmos, pmos = (part.bbox() for part in device_gates(cell))
    low = [box.bbox() for box in contacts.each() if box.bbox().center().y < middle]
    high = [box.bbox() for box in contacts.each() if box.bbox().center().y > middle]
    print(f"{len(low)} gate contacts on the NMOS, {len(high)} on the PMOS")
    assert low and high
    assert all(box.top < nmos.bottom for box in low) and all(box.bottom > pmos.top for box in high)


def test_long_channel_gates_are_drawn_at_their_length():
    cell = inverter(0.15, 0.4, 2.0)
    found = sorted((box.bbox().width(), box.bbox().height()) for box in gates(cell).each())
    print(f"gates {found} nm")
    assert found == [(2000, 150), (2000, 400)]


def test_fingers_of_each_device_are_drawn():
    cell = inverter(4.0, 8.0, 0.13, 2, 4)
    found = gates(cell)
    assert found.count() == 6
    assert sum(box.bbox().height() for box in found.each()) == 12000


@pytest.mark.parametrize("args", [(0.15, 0.3, 2.0), (2.0, 2.0, 0.13), (4.5, 8.0, 0.5, 3, 4)])
def test_row_form_has_its_rails_at_the_fixed_height(args):
    cell = inverter(*args, rings=False)
    box = cell.bbox()
    print(f"{args}: {box.width() * kit.DBU:g} x {box.height() * kit.DBU:g} um")
    assert (box.bottom, box.top) == (0, kit.to_nm(HEIGHT))
    found = labels(cell, "Metal2")
    assert (found["VSS"].y, found["VDD"].y) == (kit.to_nm(RAIL) // 2, kit.to_nm(HEIGHT - RAIL / 2))
    assert region(cell, "Activ").count() == 2
    assert all(polygon.holes() == 0 for polygon in region(cell, "Activ").each())


def test_row_form_refuses_a_finger_over_the_row():
    layout = kit.new_layout()
    with pytest.raises(ValueError, match="row height"):
        inverter(0.15, 2.5, 0.13, rings=False, layout=layout)
    assert layout.cells() == 0


def test_schematic_sizes_are_the_doublers():
    found = spice_devices("test_inverter")
    print(f"schematic devices {found}")
    assert found == draw_cells.doubler_devices(["DL1_02_N", "DL1_02_P"])


def test_built_test_cell_passes_the_ring_check(tmp_path):
    assert draw_cells.main(["--out", str(tmp_path), "test_inverter"]) == 0
    result = rings.check(tmp_path / "test_inverter.gds", "test_inverter")
    assert result.passed and [device.kind for device in result.devices] == ["lv_nmos", "lv_pmos"]


@pytest.mark.parametrize("text, words", [
    (None, "cannot read the sizing"),
    ("[cp_doubler\n", "is no valid TOML"),
    ("[other]\n", "has no [[cp_doubler.device]] entries"),
    ('[[cp_doubler.device]]\nname = "DL1_02_N"\nkind = "lv_nmos"\nw_um = 0.15\nl_um = 2.0\nfingers = 1\n',
     "has no device DL1_02_P"),
    ('[[cp_doubler.device]]\nname = "DL1_02_N"\nkind = "lv_nmos"\nw_um = 0.15\nfingers = 1\n', "has no l_um"),
    ('[[cp_doubler.device]]\nname = "DL1_02_N"\nkind = "lv_nmos"\nw_um = "wide"\nl_um = 2.0\nfingers = 1\n',
     "w_um = 'wide', not a number"),
])
def test_broken_sizing_gives_one_error_naming_it(tmp_path, monkeypatch, capsys, text, words):
    sizing = tmp_path / "sizing.toml"
    if text is not None:
        sizing.write_text(text)
    monkeypatch.setattr(draw_cells, "SIZING", sizing)
    assert draw_cells.main(["--out", str(tmp_path), "test_inverter"]) == 1
    error = capsys.readouterr().err.strip()
    print(error)
    assert error.count("\n") == 0 and error.startswith("error: test_inverter: ") and words in error
    assert not (tmp_path / "test_inverter.gds").exists()
