"""Doubler layout: the pump core and the well bias"""

import re

import klayout.db as db
import pytest

from conftest import ROOT, load, region
from rampcell import kit

layout = load("design/doubler/layout.py")

SIZING = ROOT / "design" / "doubler" / "sizing.toml"
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


@pytest.fixture(scope="module")
def parts():
    print("drawing the parts from the committed sizing")
    return layout.build(SIZING)


def grown(tmp_path):
    """A copy of the sizing with one more column per array and one more finger per charge and output switch."""
    text = SIZING.read_text()

    def one_more(match):
        entry = match[0]
        name = re.search(r'name = "(\w+)"', entry)[1]
        if name in ("C1", "C2", "CO"):
            return re.sub(r"columns = (\d+)", lambda found: f"columns = {int(found[1]) + 1}", entry)
        if name in ("MN1", "MN2", "MP1", "MP2"):
            fingers = int(re.search(r"fingers = (\d+)", entry)[1])
            width = float(re.search(r"w_um = ([\d.]+)", entry)[1])
            entry = re.sub(r"w_um = [\d.]+", f"w_um = {width / fingers * (fingers + 1):g}", entry)
            return re.sub(r"fingers = \d+", f"fingers = {fingers + 1}", entry)
        return entry

    text = re.sub(r"\[\[cp_doubler\.device\]\]\n(?:[^\[\n][^\n]*\n)*", one_more, text)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def units(cell):
    """MIM units of each placed array instance, by the instance's cell name."""
    found = {}
    for instance in cell.each_inst():
        child = instance.cell
        if child.name.endswith("_array"):
            found.setdefault(child.name, []).append(draw_count(child, "MIM"))
    return found


def draw_count(cell, name):
    return region(cell, name).count()


def gates(cell, name):
    """Gates of each placed instance of one switch cell."""
    return [(region(instance.cell, "GatPoly") & region(instance.cell, "Activ")).count()
            for instance in cell.each_inst() if instance.cell.name == name]


def test_pump_core_follows_the_sizing(parts, tmp_path):
    core = parts["pump_core"]
    assert units(core) == {"flying_array": [4, 4], "output_array": [4]}
    assert gates(core, "charge_switch") == [10, 10] and gates(core, "output_switch") == [10, 10]

    # one more column of units and one more finger each, found in the GDS drawn from the copy
    path = grown(tmp_path)
    print(f"drawing the parts from {path}")
    written = tmp_path / "gds"
    assert layout.main(["--sizing", str(path), "--out", str(written)]) == 0
    read = db.Layout()
    read.read(str(written / "pump_core.gds"))
    core = read.cell("pump_core")
    assert units(core) == {"flying_array": [6, 6], "output_array": [6]}
    assert gates(core, "charge_switch") == [11, 11] and gates(core, "output_switch") == [11, 11]


def test_flying_arrays_are_mirror_images_either_side_of_the_spine(parts):
    core = parts["pump_core"]
    arrays = [instance.dbbox() for instance in core.each_inst() if instance.cell.name == "flying_array"]
    left, right = sorted(arrays, key=lambda found: found.left)
    assert left.right < 0 < right.left
    assert (left.left, left.bottom, left.right, left.top) == pytest.approx((-right.right, right.bottom, -right.left,
                                                                            right.top), abs=1e-6)


def test_switches_sit_in_the_spine_and_never_under_an_array(parts):
    core = parts["pump_core"]
    sheets = db.Region()
    for instance in core.each_inst():
        if instance.cell.name.endswith("_array"):
            sheets.insert(instance.bbox())
    for instance in core.each_inst():
        if instance.cell.name.endswith("_switch"):
            print(f"{instance.cell.name} at {instance.dbbox()}")
            assert sheets.interacting(db.Region(instance.bbox())).is_empty()


def test_no_cut_of_the_routing_lies_under_a_bottom_plate_sheet(parts):
    core = parts["pump_core"]
    sheets = db.Region()
    for instance in core.each_inst():
        if instance.cell.name == "flying_array":
            sheets.insert(instance.bbox())
    for name in CUTS:
        own = db.Region(core.shapes(core.layout().layer(*kit.layer(name))))
        assert (own & sheets).is_empty(), name


def test_plates_and_nodes_are_labelled_on_their_metals(parts):
    core = parts["pump_core"]
    found = {}
    for metal in ("Metal1", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        for shape in core.shapes(core.layout().layer(*kit.layer(f"{metal}.text"))).each():
            found[shape.text.string] = metal
    print(found)
    assert {found[name] for name in ("N1", "N2", "VOUT")} == {"TopMetal1"}
    assert {found[name] for name in ("B1", "B2")} == {"Metal5"}


def test_bottom_plate_pins_face_the_spine_beside_the_drivers(parts):
    core = parts["pump_core"]
    _, room = layout.pump_core(*layout.read_sizing(SIZING))
    arrays = sorted((instance.dbbox() for instance in core.each_inst() if instance.cell.name == "flying_array"),
                    key=lambda found: found.left)
    pins = {}
    for shape in core.shapes(core.layout().layer(*kit.layer("Metal5.text"))).each():
        pins[shape.text.string] = shape.text.trans.disp.x * kit.DBU, shape.text.trans.disp.y * kit.DBU
    for name, array, driver in (("B1", arrays[0], room.rooms["bottom_driver_1"]),
                                ("B2", arrays[1], room.rooms["bottom_driver_2"])):
        x, y = pins[name]
        edge = array.right if name == "B1" else array.left
        print(f"{name} at ({x:.2f}, {y:.2f}) um, inner edge {edge:.2f} um")
        assert abs(x - edge) < 0.6 and driver.bottom <= y <= driver.top


def test_rooms_of_the_later_parts_stay_empty(parts):
    core = parts["pump_core"]
    _, room = layout.pump_core(*layout.read_sizing(SIZING))
    assert set(room.rooms) == {"bottom_driver_1", "bottom_driver_2", "plate_share", "well_bias_1", "well_bias_2"}
    drawn = db.Region()
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "Activ"):
        drawn += region(core, name)
    for name, found in room.rooms.items():
        inside = drawn & db.Region(db.Box(*(kit.to_nm(value) for value in (found.left, found.bottom, found.right,
                                                                            found.top))))
        print(f"{name}: {found.width():.1f} x {found.height():.1f} um")
        # the flying arrays' sheets end at the spine's edges, which the driver rooms touch
        assert inside.area() == 0, name


@pytest.mark.parametrize("old, new, words", [
    ('name = "MN2"', 'name = "MNX"', "no device MN2"),
    ('name = "MP2"\npart = "pump core"\nkind = "hv_pmos"\nw_um = 20.0', 'name = "MP2"\npart = "pump core"\n'
     'kind = "hv_pmos"\nw_um = 30.0', "MP1 and MP2 differ"),
    ('kind = "hv_nmos"\nw_um = 80.0', 'kind = "lv_nmos"\nw_um = 80.0', "where the layout draws hv_nmos"),
    ('unit_w_um = 60.0\nunit_l_um = 60.0', 'unit_w_um = 80.0\nunit_l_um = 80.0', "MIM.g"),
    ('name = "CO"\npart = "pump core"\nkind = "cap_cmim"', 'name = "CO"\npart = "pump core"\nkind = "hv_nmos"',
     "where the layout draws cap_cmim"),
    ('name = "MSA"\npart = "plate sharing"\nkind = "lv_nmos"', 'name = "MSA"\npart = "plate sharing"\n'
     'kind = "cap_cmim"', "a room holds only MOS devices"),
    ('name = "MW1B"\npart = "well bias"\nkind = "hv_pmos"\nw_um = 2.0', 'name = "MW1B"\npart = "well bias"\n'
     'kind = "hv_pmos"\nw_um = "wide"', "not a positive length"),
])
def test_bad_sizing_fails_with_what_is_wrong_and_keeps_what_was_built(tmp_path, capsys, old, new, words):
    text = SIZING.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    # a change of both charge switches at once, else of the first match
    path.write_text(text.replace(old, new) if "hv_nmos" in old else text.replace(old, new, 1))
    written = tmp_path / "gds"
    written.mkdir()
    (written / "pump_core.gds").write_text("built before")
    assert layout.main(["--sizing", str(path), "--out", str(written)]) == 1
    err = capsys.readouterr().err
    print(err)
    assert words in err and err.count("\n") == 1
    assert (written / "pump_core.gds").read_text() == "built before"


def test_missing_or_garbled_sizing_fails(tmp_path, capsys):
    assert layout.main(["--sizing", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err
    path = tmp_path / "sizing.toml"
    path.write_text("[cp_doubler\n")
    assert layout.main(["--sizing", str(path), "--out", str(tmp_path)]) == 1
    assert "sizing.toml" in capsys.readouterr().err


def test_unknown_part_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit):
        layout.main(["level_shifter", "--out", str(tmp_path)])
    assert "no part level_shifter" in capsys.readouterr().err
