"""Tap ring generator and its test cells"""

import klayout.db as db
import pytest

from conftest import ROOT, labels, region
from rampcell import kit, tap_ring


def nets(cell):
    """{net name: count of Activ and Metal1 shapes on it}, joined through Cont."""
    layout = cell.layout()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    active, contact, metal = (extractor.make_layer(layout.layer(*kit.layer(name)), name)
                              for name in ("Activ", "Cont", "Metal1"))
    text = extractor.make_text_layer(layout.layer(*kit.layer("Metal1.text")), "text")
    for conductor in (active, metal):
        extractor.connect(conductor)
    extractor.connect(active, contact)
    extractor.connect(contact, metal)
    extractor.connect(metal, text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    found = {}
    for net in circuit.each_net():
        shapes = sum(extractor.shapes_of_net(net, layer, True).count() for layer in (active, metal))
        found[net.expanded_name()] = shapes
    return found


def built(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make first"
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [name]
    cell = layout.top_cell()
    cell.own_layout = layout
    return cell


@pytest.mark.parametrize("name, well, implant", [
    ("test_tap_ring_p", "pSD", "NWell"), ("test_tap_ring_n", "NWell", "pSD")])
def test_built_tap_ring_is_one_closed_net_named_b(name, well, implant):
    print(f"reading {name}")
    cell = built(name)
    assert "B" in nets(cell)
    # the outermost closed shape is the ring; the gate's Metal1 also closes round the device
    outer = {}
    for layer in ("Activ", "Metal1"):
        closed = [polygon for polygon in region(cell, layer).each() if polygon.holes()]
        assert closed, f"{layer} has no closed ring"
        outer[layer] = max(closed, key=lambda polygon: polygon.bbox().area())
        assert outer[layer].holes() == 1 and outer[layer].bbox() == region(cell, layer).bbox()

    # the device lies inside the ring's hole
    ring = db.Region(outer["Activ"])
    hole = db.Region(db.Polygon(list(next(ring.each()).each_point_hole(0))))
    device = region(cell, "Activ") - ring
    assert device.count() == 1 and (device - hole).is_empty()

    # contacts on every side, implant or well over the whole ring, nothing of the other kind on it
    frame = ring.bbox()
    contacts = region(cell, "Cont") & ring
    assert contacts.count() > 0
    for side in (db.Box(frame.left, frame.bottom, frame.right, frame.bottom + 500),
                 db.Box(frame.left, frame.top - 500, frame.right, frame.top),
                 db.Box(frame.left, frame.bottom + 500, frame.left + 500, frame.top - 500),
                 db.Box(frame.right - 500, frame.bottom + 500, frame.right, frame.top - 500)):
        assert contacts.inside(db.Region(side)).count() >= 4
    assert (ring - region(cell, well)).is_empty()
    assert (ring & region(cell, implant)).is_empty()
    assert sorted(labels(cell, "Metal1")) == ["B", "G"] and sorted(labels(cell, "Metal2")) == ["D", "S"]


def test_tap_ring_encloses_its_box():
    cell = tap_ring("ntap", (1, 2, 6, 4), width=0.4)
    ring = next(region(cell, "Activ").each())
    assert db.Polygon(list(ring.each_point_hole(0))).bbox() == db.Box(1000, 2000, 6000, 4000)
    assert region(cell, "Activ").bbox() == db.Box(600, 1600, 6400, 4400)


def test_ring_of_least_width_is_drawn():
    cell = tap_ring("ptap", (0, 0, 3, 3), width=0.30)
    assert region(cell, "Cont").count() > 0


def test_labels_another_pin_into_a_given_cell():
    layout = kit.new_layout()
    cell = layout.create_cell("host")
    assert tap_ring("ptap", (0, 0, 3, 3), cell=cell, pin="GR") is cell
    assert list(labels(cell, "Metal1")) == ["GR"]


@pytest.mark.parametrize("kind, box, width, rule", [
    ("ptapp", (0, 0, 10, 10), 0.5, "kind 'ptapp'"),
    ("ptap", (0, 0, 10, 10), 0.295, "Cnt.c: ring width 0.295"),
    ("ntap", (0, 0, 10.002, 10), 0.5, "grid: 10.002"),
    ("ntap", (0, 0, 10, 10), 0.502, "grid: ring width 0.502"),
    ("ptap", (0, 0, 0, 10), 0.5, "no area"),
    ("ptap", (5, 5, 0, 0), 0.5, "no area"),
    ("ptap", "abc", 0.5, "not \\(left, bottom, right, top\\)"),
    ("ptap", None, 0.5, "not \\(left, bottom, right, top\\)"),
    ("ptap", (0, 0, 10), 0.5, "not \\(left, bottom, right, top\\)"),
])
def test_wrong_input_names_the_broken_rule(kind, box, width, rule):
    layout = kit.new_layout()
    cell = layout.create_cell("host")
    with pytest.raises(ValueError, match=rule):
        tap_ring(kind, box, width, cell=cell)
    assert cell.is_empty()
