"""Via stacks, wires and straps"""

import re

import klayout.db as db
import pytest

from conftest import ROOT, labels, region
from rampcell import kit, route

LAYERS = route.METALS + route.CUTS


def fresh():
    return kit.new_cell("host")


def drawn(cell):
    """Layers of the cell that hold shapes."""
    return [name for name in LAYERS if not own(cell, name).is_empty()]


def own(cell, name):
    """Shapes of one layer in the cell itself."""
    return db.Region(cell.shapes(cell.layout().layer(*kit.layer(name))))


def um(*edges):
    return db.Box(*(kit.to_nm(edge) for edge in edges))


# Cuts in a 2 x 2 um box, worked out from the kit's rules. Via1 to Via4 are
# 0.19 um cuts kept 0.05 um inside the metal, so 1.9 um is left. At the plain 0.22 um space,
# (1.9 + 0.22) / 0.41 gives 5 x 5, over the 3 x 3 of V1.b1 and Vn.b1, so the 0.29 um
# array space applies: (1.9 + 0.29) / 0.48 gives 4 x 4. TopVia1 is 0.42 um with
# 0.42 um of TopMetal1 round it: (1.16 + 0.42) / 0.84 gives 1. TopVia2 is 0.9 um
# with 0.5 um of metal round it: (1.0 + 1.06) / 1.96 gives 1.
HAND_COUNTS = {"Via1": 16, "Via2": 16, "Via3": 16, "Via4": 16, "TopVia1": 1, "TopVia2": 1}


@pytest.mark.parametrize("bottom, top", [
    ("Metal1", "Metal2"), ("Metal2", "Metal3"), ("Metal3", "Metal4"), ("Metal4", "Metal5"),
    ("Metal5", "TopMetal1"), ("TopMetal1", "TopMetal2"), ("Metal1", "TopMetal1")])
def test_stack_spans_its_metals_with_the_hand_counted_cuts(bottom, top):
    cell = fresh()
    counts = route.via_stack(cell, (0, 0, 2, 2), bottom, top)
    metals = route.METALS[route.METALS.index(bottom):route.METALS.index(top) + 1]
    cuts = route.CUTS[route.METALS.index(bottom):route.METALS.index(top)]
    print(f"{bottom} to {top} over 2 x 2 um: {counts}")
    assert counts == {name: HAND_COUNTS[name] for name in cuts}
    assert drawn(cell) == list(metals) + list(cuts)
    for name in metals:
        assert (own(cell, name) ^ db.Region(um(0, 0, 2, 2))).is_empty()
    for name in cuts:
        assert own(cell, name).count() == counts[name]


def test_plan_gives_columns_and_rows():
    plan = route.plan((0, 0, 4, 2), "Metal1", "TopMetal1")
    print(f"plan of a 4 x 2 um stack: {plan}")
    # Via1 to Via4 leave 3.9 x 1.9 um, 10 x 5 cuts at the plain pitch and 8 x 4 at the
    # array pitch; TopVia1 leaves 3.16 x 1.16 um, 4 x 1 cuts at 0.84 um
    assert plan == {"Via1": (8, 4), "Via2": (8, 4), "Via3": (8, 4), "Via4": (8, 4), "TopVia1": (4, 1)}

    # a box 1 um high holds 2 rows, so the plain pitch stays
    assert route.plan((0, 0, 4, 1), "Metal1", "Metal5") == {name: (10, 2) for name in route.CUTS[:4]}


# The Via1 array space applies where the plain space fits more than 3 x 3 cuts.
# A 1.52 um side leaves 1.42 um, which holds 4 cuts at the plain 0.41 um pitch
# but 3 at the 0.48 um array pitch. A 1.515 um side holds 3 at the plain pitch.
@pytest.mark.parametrize("width, height, expected", [
    (1.515, 1.515, (3, 3)),
    (1.52, 1.515, (4, 3)),
    (1.515, 1.52, (3, 4)),
    (1.52, 1.52, (3, 3)),
    (2.0, 2.0, (4, 4)),
])
def test_via1_array_space_only_over_three_by_three(width, height, expected):
    cell = fresh()
    counts = route.via_stack(cell, (0, 0, width, height), "Metal1", "Metal2")
    print(f"Via1 in {width:g} x {height:g} um: {counts['Via1']} cuts")
    assert route.plan((0, 0, width, height), "Metal1", "Metal2") == {"Via1": expected}
    assert counts == {"Via1": expected[0] * expected[1]}


BOX = (0, 0, 2, 2)
ROW = [(0, 0, 1, 1), (2, 0, 3, 1)]
REFUSED = [
    ("stack from Metal9", "unknown metal 'Metal9'", route.via_stack, BOX, "Metal9", "Metal2"),
    ("stack to Metal9", "unknown metal 'Metal9'", route.via_stack, BOX, "Metal1", "Metal9"),
    ("wire on Metal9", "unknown metal 'Metal9'", route.wire, "Metal9", (0, 0), (1, 0), 0.3),
    ("strap on Metal9", "unknown metal 'Metal9'", route.strap, "Metal9", ROW, 0.4, 2.5),
    ("Metal2 wire 0.1 um", "Mn.a", route.wire, "Metal2", (0, 0), (1, 0), 0.1),
    ("Metal1 wire 0.1 um", "M1.a", route.wire, "Metal1", (0, 0), (1, 0), 0.1),
    ("TopMetal2 wire 1.64 um", "TM2.a", route.wire, "TopMetal2", (0, 0), (5, 0), 1.64),
    ("Metal2 strap 0.1 um", "Mn.a", route.strap, "Metal2", ROW, 0.1, 2.5),
    ("TopMetal1 strap 1 um", "TM1.a", route.strap, "TopMetal1", [(0, 0, 2, 2), (4, 0, 6, 2)], 1.0, 4.0),
    ("Metal2 pin 0.1 um", "Mn.a", route.strap, "Metal2", [(0, 0, 1, 1), (2, 0, 2.1, 1)], 0.4, 2.5),
    ("Via1 in 0.25 um", "V1.a", route.via_stack, (0, 0, 0.25, 0.25), "Metal1", "Metal2"),
    ("Via2 in 0.25 um", "Vn.a", route.via_stack, (0, 0, 0.25, 0.25), "Metal2", "Metal3"),
    ("Via1 under a tall stack", "V1.a", route.via_stack, (0, 0, 0.25, 0.25), "Metal1", "Metal5"),
    # TopVia1 needs 1.26 um and TopVia2 1.9 um, both under their top metal's least width,
    # so the metal's width rule refuses such a box first
    ("TopVia1 in 1.2 um", "TM1.a", route.via_stack, (0, 0, 1.2, 1.2), "Metal5", "TopMetal1"),
    ("TopVia2 in 1.8 um", "TM2.a", route.via_stack, (0, 0, 1.8, 1.8), "TopMetal1", "TopMetal2"),
    # every metal but the last would fit, and none of them may be drawn
    ("TopMetal1 atop a tall stack", "TM1.a", route.via_stack, (0, 0, 1, 1), "Metal1", "TopMetal1"),
    ("falling stack", "must rise", route.via_stack, BOX, "Metal3", "Metal2"),
    ("wire of no length", "no length", route.wire, "Metal2", (0, 0), (0, 0), 0.3),
    ("wire off the grid's centre", "even number of grid steps", route.wire, "Metal2", (0, 0), (1, 0), 0.305),
    ("strap of one pin", "two or more pins", route.strap, "Metal2", ROW[:1], 0.4, 2.5),
]


@pytest.mark.parametrize("rule, function, arguments", [
    pytest.param(rule, function, arguments, id=name) for name, rule, function, *arguments in REFUSED])
def test_bad_input_is_refused_with_its_rule_before_drawing(rule, function, arguments):
    cell = fresh()
    with pytest.raises(ValueError, match=re.escape(rule)) as refusal:
        function(cell, *arguments)
    print(f"refused: {refusal.value}")
    assert cell.is_empty()


def test_straight_wire_is_one_box_with_square_ends():
    cell = fresh()
    found = route.wire(cell, "Metal2", (0, 0), (5, 0), 0.3)
    print(f"straight wire: {found}")
    assert (found ^ db.Region(um(-0.15, -0.15, 5.15, 0.15))).is_empty()
    assert (own(cell, "Metal2") ^ found).is_empty()
    assert drawn(cell) == ["Metal2"]


def test_wire_with_a_corner_runs_along_x_first():
    cell = fresh()
    found = route.wire(cell, "Metal3", (0, 0), (3, 2), 0.4)
    print(f"wire with a corner: {found}")
    expected = (db.Region(um(-0.2, -0.2, 3.2, 0.2)) + db.Region(um(2.8, -0.2, 3.2, 2.2))).merged()
    assert found.count() == 1
    assert (found ^ expected).is_empty()
    assert (own(cell, "Metal3").merged() ^ expected).is_empty()
    assert drawn(cell) == ["Metal3"]


def test_strap_joins_a_row_along_x():
    cell = fresh()
    pins = [(0, 0, 1, 1), (2, 0, 3, 1), (4, 0, 5, 1)]
    found = route.strap(cell, "Metal2", pins, 0.4, 2.5)
    print(f"strap along x: {found}")
    expected = db.Region(um(0, 2.3, 5, 2.7))
    for left, bottom, right, _ in pins:
        expected.insert(um(left, bottom, right, 2.7))
    expected.merge()
    assert found.count() == 1
    assert (found ^ expected).is_empty()
    assert (own(cell, "Metal2").merged() ^ expected).is_empty()
    assert drawn(cell) == ["Metal2"]


def test_strap_joins_a_row_along_y():
    cell = fresh()
    pins = [(0, 0, 0.5, 1), (0, 2, 0.5, 3), (0, 4, 0.5, 5)]
    found = route.strap(cell, "Metal2", pins, 0.5, 0.25)
    print(f"strap along y: {found}")
    expected = db.Region(um(0, 0, 0.5, 5))
    assert (found ^ expected).is_empty()
    assert (own(cell, "Metal2").merged() ^ expected).is_empty()


def test_built_test_cell_stacks_every_pair_and_labels_its_pins_on_top_metal1():
    path = ROOT / "build" / "gds" / "test_route.gds"
    assert path.is_file(), f"{path} is missing: run make first"
    print(f"reading {path.name}")
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["test_route"]
    cell = layout.top_cell()

    # cuts of every pair in the top cell, with both metals over them
    for index, name in enumerate(route.CUTS):
        cuts = own(cell, name)
        covered = cuts.inside(region(cell, route.METALS[index]) & region(cell, route.METALS[index + 1]))
        print(f"{name}: {cuts.count()} cuts, {covered.count()} under both metals")
        assert covered.count() > 0

    # the four terminals on TopMetal1, the guard ring on Metal1
    assert sorted(labels(cell, "TopMetal1")) == ["B", "D", "G", "S"]
    assert sorted(labels(cell, "Metal1")) == ["GR"]
