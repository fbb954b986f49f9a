"""Switch generator"""

import klayout.db as db
import pytest

from conftest import labels, region
from rampcell import kit, switch
from rampcell.switch import KINDS, PINS


@pytest.mark.parametrize("kind, w, l, fingers", [
    ("hv_nmos", 60, 0.6, 10), ("hv_pmos", 20, 0.5, 10), ("lv_nmos", 20, 0.13, 10), ("lv_pmos", 40, 0.13, 20)])
def test_switch_draws_its_device_pins_and_rings(kind, w, l, fingers):
    print(f"drawing {kind} {w}/{l} um in {fingers} fingers")
    cell = switch(kind, w, l, fingers, name=f"probe_{kind}")
    gates = region(cell, "GatPoly") & region(cell, "Activ")
    assert gates.count() == fingers
    assert sum(box.bbox().height() for box in gates.each()) == round(w * 1000)

    # pins on metal in the switch's own cell
    found = labels(cell, "Metal1") | labels(cell, "Metal2")
    assert set(found) == set(PINS)
    assert set(labels(cell, "Metal2")) == {"D", "S"}

    # two closed rings of Activ around the device's own
    active = region(cell, "Activ")
    holes = sorted(polygon.holes() for polygon in active.each())
    assert holes == [0, 1, 1]

    # thick oxide on hv devices only
    assert region(cell, "ThickGateOx").is_empty() != KINDS[kind].hv


def rings(cell):
    """The body tap ring and the guard ring, inner first, as Activ regions."""
    closed = [polygon for polygon in region(cell, "Activ").each() if polygon.holes() == 1]
    inner, outer = sorted(closed, key=lambda polygon: polygon.area())
    return db.Region(inner), db.Region(outer)





@pytest.mark.parametrize("kind", ["hv_pmos", "lv_pmos"])
def test_pmos_has_ntap_body_in_its_well_and_ptap_guard_outside(kind):
    cell = switch(kind, 20, 0.5 if kind == "hv_pmos" else 0.13, 10)
    well, implant = region(cell, "NWell"), region(cell, "pSD")
    body, guard = rings(cell)
    assert well.count() == 1
    assert (region(cell, "GatPoly") & region(cell, "Activ")).inside(well).count() == 10
    assert (body - well).is_empty() and (body & implant).is_empty()
    assert (guard & well).is_empty() and (guard - implant).is_empty()


@pytest.mark.parametrize("kind", ["hv_nmos", "lv_nmos"])
def test_nmos_has_ptap_body_and_ntap_guard_in_its_own_well(kind):
    cell = switch(kind, 20, 0.6 if kind == "hv_nmos" else 0.13, 10)
    well, implant = region(cell, "NWell"), region(cell, "pSD")
    body, guard = rings(cell)
    assert well.count() == 1 and next(well.each()).holes() == 1
    assert (region(cell, "GatPoly") & region(cell, "Activ")).interacting(well).is_empty()
    assert (body & well).is_empty() and (body - implant).is_empty()
    assert (guard - well).is_empty() and (guard & implant).is_empty()


def test_faulted_output_switch_keeps_its_finger_width():
    # The tenfold cut of the output switch keeps 2 um fingers, which the kit allows.
    cell = switch("hv_pmos", 2, 0.5, 1)
    assert (region(cell, "GatPoly") & region(cell, "Activ")).count() == 1


@pytest.mark.parametrize("kind, w, l, fingers, rule", [
    ("hv_nfet", 60, 0.6, 10, "device kind 'hv_nfet'"),
    ("", 60, 0.6, 10, "device kind"),
    ("hv_nmos", 60, 0.6, 0, "fingers 0"),
    ("hv_nmos", 60, 0.6, -2, "fingers -2"),
    ("hv_nmos", 60, 0.6, 2.5, "fingers 2.5"),
    ("hv_nmos", 60, 0.6, True, "fingers True"),
    ("hv_nmos", 60, 0.6012, 10, "grid: length 0.6012"),
    ("hv_nmos", 60, 0.595, 10, "section HV-NMOS"),
    ("hv_pmos", 20, 0.495, 10, "section HV-PMOS"),
    ("hv_nmos", 60, 0.445, 10, "nmosHV_minL"),
    ("lv_nmos", 20, 0.125, 10, "nmos_minL"),
    ("lv_pmos", 40, 0.125, 20, "pmos_minL"),
    ("hv_pmos", 2.95, 0.5, 10, "pmosHV_minW"),
    ("hv_nmos", 2.95, 0.6, 10, "nmosHV_minW"),
    ("lv_nmos", 1.45, 0.13, 10, "nmos_minW"),
    ("lv_nmos", 1.75, 0.13, 10, "multiple of 10 nm"),
    ("lv_nmos", 20.002, 0.13, 10, "grid: width 20.002"),
    ("lv_nmos", 20, 0.13, 3, "does not divide into 3 fingers"),
    ("lv_nmos", 0, 0.13, 3, "width 0"),
    ("lv_nmos", 20, -0.13, 10, "length -0.13"),
    ("lv_nmos", "20", 0.13, 10, "width '20'"),
    ("lv_nmos", None, 0.13, 10, "width None"),
    ("lv_nmos", float("nan"), 0.13, 10, "width nan"),
])
def test_wrong_input_names_the_broken_rule(kind, w, l, fingers, rule):
    layout = kit.new_layout()
    with pytest.raises(ValueError, match=rule.replace(".", r"\.").replace("(", r"\(")):
        switch(kind, w, l, fingers, layout=layout)
    assert layout.cells() == 0


@pytest.mark.parametrize("kind, w, l, fingers", [
    ("hv_nmos", 60, 0.6, 10), ("hv_pmos", 20, 0.5, 10), ("hv_pmos", 3, 0.5, 10),
    ("lv_nmos", 1.5, 0.13, 10), ("lv_nmos", 1.8, 0.13, 10)])
def test_inputs_at_each_limit_are_drawn(kind, w, l, fingers):
    assert switch(kind, w, l, fingers).bbox().width() > 0


@pytest.mark.parametrize("option, value, rule", [
    ("strap", 0.5012, "grid: strap"), ("strap", 0.195, "Mn.a: strap 0.195"),
    ("gap", 0, "gap 0"), ("gap", 0.295, "TGO.b: gap 0.295"),
    ("ring_width", 0.295, "Cnt.c: ring width 0.295"), ("ring_width", 0.502, "grid: ring width 0.502"),
    ("ring_width", "wide", "ring width 'wide'")])
def test_wrong_layout_options_draw_nothing(option, value, rule):
    layout = kit.new_layout()
    with pytest.raises(ValueError, match=rule):
        switch("lv_nmos", 20, 0.13, 10, layout=layout, **{option: value})
    assert layout.cells() == 0


@pytest.mark.parametrize("kind, l", [("hv_nmos", 0.6), ("hv_pmos", 0.5), ("lv_nmos", 0.13), ("lv_pmos", 0.13)])
def test_least_options_are_drawn(kind, l):
    assert switch(kind, 4, l, 2, strap=0.2, gap=0.3, ring_width=0.3).bbox().width() > 0


@pytest.mark.parametrize("kind", ["lv_nmos", "lv_pmos"])
def test_single_short_finger_has_its_gate_contacted(kind):
    # the gate strips are as long as the gate itself, which at 0.13 um holds no contact
    cell = switch(kind, 1.0, 0.13, 1, rings=False)
    contacts = region(cell, "Cont") & region(cell, "GatPoly")
    assert contacts.count() == 2
    assert sorted(labels(cell, "Metal1")) == ["G"] and sorted(labels(cell, "Metal2")) == ["D", "S"]
    assert region(cell, "Activ").count() == 1


@pytest.mark.parametrize("kind, finger, l", [
    ("lv_nmos", 0.15, 0.13), ("lv_pmos", 0.15, 0.13), ("hv_nmos", 0.3, 0.6), ("hv_pmos", 0.3, 0.5),
    ("lv_pmos", 0.42, 0.13), ("hv_nmos", 0.425, 0.6), ("hv_nmos", 0.44, 0.6), ("lv_nmos", 2.0, 0.13)])
def test_every_metal1_shape_meets_the_least_area_at_any_finger(kind, finger, l):
    # under about 0.43 um a source or drain column is lengthened past its finger for M1.d
    cell = switch(kind, round(4 * finger, 3), l, 4, rings=False)
    least = round(kit.rule("M1_d") / kit.DBU ** 2)
    areas = sorted(polygon.area() for polygon in region(cell, "Metal1").each())
    print(f"{kind} fingers of {finger} um: Metal1 areas from {areas[0]} to {areas[-1]} nm2, least {least}")
    assert areas[0] >= least


def test_a_column_just_under_the_least_area_is_lengthened_and_one_over_it_is_not():
    def column_heights(finger):
        cell = switch("lv_nmos", round(2 * finger, 3), 0.13, 2, rings=False)
        strips = [polygon.bbox() for polygon in region(cell, "Metal1").each() if polygon.bbox().width() < 300]
        return sorted({box.height() for box in strips})
    assert column_heights(0.42) == [430]
    assert column_heights(0.44) == [440]


def test_gate_contacted_at_the_source_end_has_no_metal_beside_the_drain():
    both = switch("lv_nmos", 0.15, 2.0, 1, rings=False)
    one = switch("lv_nmos", 0.15, 2.0, 1, rings=False, gate="source")
    for cell in (both, one):
        drain = next(polygon.bbox() for polygon in region(cell, "Metal2.pin").each()
                     if polygon.bbox().contains(labels(cell, "Metal2")["D"]))
        gate = region(cell, "Metal1") - region(cell, "Metal1").interacting(region(cell, "Via1"))
        beside = gate.interacting(db.Region(drain.enlarged(0, 600)))
        print(f"{'one end' if cell is one else 'both ends'}: {beside.count()} gate shapes by the drain bus")
        assert beside.is_empty() == (cell is one)
    contacts = region(one, "Cont") & region(one, "GatPoly")
    assert contacts.count() > 0 and contacts.bbox().top < (region(one, "GatPoly") & region(one, "Activ")).bbox().bottom


def test_unknown_gate_contact_is_refused():
    layout = kit.new_layout()
    with pytest.raises(ValueError, match="gate 'drain' is not one of 'both', 'source'"):
        switch("lv_nmos", 1.0, 0.13, 1, layout=layout, gate="drain")
    assert layout.cells() == 0


@pytest.mark.parametrize("kind, w, l, fingers", [("hv_nmos", 80, 0.6, 10), ("hv_pmos", 2, 0.5, 1)])
def test_gate_pads_bring_the_gate_to_metal2_on_both_sides(kind, w, l, fingers):
    print(f"drawing {kind} {w}/{l} um with gate pads")
    cell = switch(kind, w, l, fingers, gate_pads="both", name=f"pads_{kind}")
    plain = switch(kind, w, l, fingers, name=f"plain_{kind}")
    layout = cell.layout()

    # two Metal2 pins G, one each side of the buses, each over Via1 on the gate's Metal1
    texts = [shape.text for shape in cell.shapes(layout.layer(*kit.layer("Metal2.text"))).each()
             if shape.text.string == "G"]
    pads = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.layer("Metal2.pin"))).each()
            if any(shape.bbox().contains(db.Point() + text.trans.disp) for text in texts)]
    assert len(pads) == 2
    buses = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.layer("Metal2.pin"))).each()
             if shape.bbox() not in pads]
    assert pads[0].right < min(bus.left for bus in buses) and pads[1].left > max(bus.right for bus in buses)
    cuts = region(cell, "Via1")
    metal = region(cell, "Metal1")
    for pad in pads:
        under = cuts & db.Region(pad)
        assert under.count() >= 1 and (under - metal).is_empty()

    # without pads the gate stays a Metal1 pin and the cell keeps its size
    assert "G" not in labels(plain, "Metal2") and "G" in labels(plain, "Metal1")
    assert cell.bbox().height() == plain.bbox().height()


def test_one_gate_pad_on_the_side_asked_for():
    right = switch("hv_nmos", 80, 0.6, 10, gate_pads="right", name="pad_right")
    left = switch("hv_nmos", 80, 0.6, 10, gate_pads="left", name="pad_left")
    boxes = {}
    for name, cell in (("right", right), ("left", left)):
        layout = cell.layout()
        texts = [shape.text for shape in cell.shapes(layout.layer(*kit.layer("Metal2.text"))).each()
                 if shape.text.string == "G"]
        assert len(texts) == 1
        boxes[name] = texts[0].trans.disp.x
    print(boxes)
    assert boxes["left"] < boxes["right"]
    with pytest.raises(ValueError, match="left bar only"):
        switch("lv_nmos", 1, 0.13, 1, gate="source", gate_pads="right")
    with pytest.raises(ValueError, match="gate_pads 'top'"):
        switch("lv_nmos", 1, 0.13, 1, gate_pads="top")
