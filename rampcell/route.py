"""Via stacks, wires and straps"""

import dataclasses
import math
import numbers

import klayout.db as db

from . import draw, kit, rules

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


@dataclasses.dataclass(frozen=True)
class Metal:
    name: str
    width: float  # least width, um
    space: float  # least space, um
    width_rule: str


@dataclasses.dataclass(frozen=True)
class Cut:
    name: str
    size: float  # um, exact
    space: float  # um
    array_space: float  # um, in an array of more than array_count rows and columns
    array_count: int
    below: float  # enclosure by the lower metal, um
    above: float  # enclosure by the upper metal, um
    rule: str


def metal(name):
    """The kit's least width and space of one metal; ValueError for a name that is no metal."""
    if name not in METALS:
        raise ValueError(f"unknown metal {name!r}; the metals are {', '.join(METALS)}")
    if name == "Metal1":
        return Metal(name, kit.rule("M1_a"), kit.rule("M1_b"), "M1.a")
    if name.startswith("Metal"):
        return Metal(name, kit.rule("Mn_a"), kit.rule("Mn_b"), "Mn.a")
    short = "TM" + name[-1]
    return Metal(name, kit.rule(f"{short}_a"), kit.rule(f"{short}_b"), f"{short}.a")


def cut(lower):
    """The cut from one metal to the next above it, with both metals' enclosures on every side.

    Where the kit asks for a larger enclosure on two opposite sides only (V1.c1, Mn.c1), the
    larger one is kept all round."""
    index = METALS.index(lower)
    name = CUTS[index]
    if name.startswith("TopVia"):
        short = "TV" + name[-1]
        size, space = kit.rule(f"{short}_a"), kit.rule(f"{short}_b")
        return Cut(name, size, space, space, 0, kit.rule(f"{short}_c"), kit.rule(f"{short}_d"), short)
    short = "V1" if name == "Via1" else "Vn"
    below = max(kit.rule(f"{short}_c"), kit.rule(f"{short}_c1"))
    above = max(kit.rule("Mn_c"), kit.rule("Mn_c1"))
    return Cut(name, kit.rule(f"{short}_a"), kit.rule(f"{short}_b"), kit.rule(f"{short}_b1"),
               int(kit.rule(f"{short}_b1_nr")), below, above, short)


def _length(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} {value!r} is not a positive length in um")
    if not rules.on_grid(value):
        raise ValueError(f"grid: {name} {value:g} um is not on the {rules.grid() * 1000:g} nm grid")
    return float(value)


def _point(name, value):
    try:
        x, y = (value.x, value.y) if isinstance(value, db.DPoint) else (float(part) for part in value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {value!r} is not an (x, y) point in um") from None
    for part in (x, y):
        if not math.isfinite(part) or not rules.on_grid(part):
            raise ValueError(f"grid: {name} ({x:g}, {y:g}) um is not on the {rules.grid() * 1000:g} nm grid")
    return db.DPoint(x, y)


def _width(name, kind, value):
    """A width of a metal that centres on a line on the grid; ValueError naming the rule."""
    least = metal(name)
    value = _length("width", value)
    if value < least.width - 1e-9:
        raise ValueError(f"{least.width_rule}: a {name} {kind} of {value:g} um is under the kit's {least.width:g} um")
    if kit.to_nm(value) % (2 * kit.to_nm(rules.grid())):
        raise ValueError(f"grid: a {kind} of {value:g} um does not centre on a line of the "
                         f"{rules.grid() * 1000:g} nm grid; give an even number of grid steps")
    return value


def _box(value):
    if isinstance(value, db.DBox):
        edges = (value.left, value.bottom, value.right, value.top)
    else:
        try:
            edges = tuple(float(part) for part in value)
        except (TypeError, ValueError):
            raise ValueError(f"box {value!r} is not (left, bottom, right, top) in um") from None
    if len(edges) != 4 or not all(math.isfinite(edge) for edge in edges):
        raise ValueError(f"box {value!r} is not (left, bottom, right, top) in um")
    left, bottom, right, top = edges
    if right <= left or top <= bottom:
        raise ValueError(f"box {value!r} has no area")
    for edge in edges:
        if not rules.on_grid(edge):
            raise ValueError(f"grid: box edge {edge:g} um is not on the {rules.grid() * 1000:g} nm grid")
    return db.DBox(left, bottom, right, top)


def _span(bottom, top):
    low, high = metal(bottom), metal(top)
    first, last = METALS.index(low.name), METALS.index(high.name)
    if first >= last:
        raise ValueError(f"a via stack must rise: {bottom} is not below {top}")
    return METALS[first:last + 1]


def _cuts_across(length, cut, space):
    """How many cuts fit across a length of um, each at its enclosure from the edges."""
    inner = kit.to_nm(length) - 2 * kit.to_nm(max(cut.below, cut.above))
    pitch = kit.to_nm(cut.size) + kit.to_nm(space)
    return max(0, (inner + kit.to_nm(space)) // pitch)


def _spacing(cut, across, along):
    """The cut space for a box: the array space where the plain one gives a large array."""
    columns, rows = _cuts_across(across, cut, cut.space), _cuts_across(along, cut, cut.space)
    if cut.array_count and columns > cut.array_count and rows > cut.array_count:
        return cut.array_space
    return cut.space


def plan(box, bottom, top):
    """{cut layer: (columns, rows)} of a stack over a box in um; ValueError naming the rule that
    the box breaks. Nothing is drawn."""
    metals = _span(bottom, top)
    box = _box(box)
    for name in metals:
        least = metal(name)
        side = min(box.width(), box.height())
        if side < least.width - 1e-9:
            raise ValueError(f"{least.width_rule}: a {name} box of {box.width():g} x {box.height():g} um is "
                             f"narrower than the kit's {least.width:g} um")
    found = {}
    for name in metals[:-1]:
        step = cut(name)
        space = _spacing(step, box.width(), box.height())
        columns, rows = _cuts_across(box.width(), step, space), _cuts_across(box.height(), step, space)
        if not columns or not rows:
            least = step.size + 2 * max(step.below, step.above)
            raise ValueError(f"{step.rule}.a: a box of {box.width():g} x {box.height():g} um is too small for one "
                             f"{step.name} cut of {step.size:g} um with its enclosures, at least {least:g} um a side")
        found[step.name] = (columns, rows)
    return found


def via_stack(cell, box, bottom, top):
    """Metal on every layer from bottom to top over a box in um, and the most cuts that fit between
    each pair; returns {cut layer: count}."""
    found = plan(box, bottom, top)
    box = _box(box)
    area = db.Box(*(kit.to_nm(edge) for edge in (box.left, box.bottom, box.right, box.top)))
    metals = _span(bottom, top)
    for name in metals:
        draw.rect(cell, name, area)
    counts = {}
    for name in metals[:-1]:
        step = cut(name)
        space = _spacing(step, box.width(), box.height())
        enclosure = kit.to_nm(max(step.below, step.above))
        counts[step.name] = draw.cut_array(cell, step.name, area, kit.to_nm(step.size), kit.to_nm(space), enclosure)
        columns, rows = found[step.name]
        if counts[step.name] != columns * rows:
            raise kit.KitError(f"{step.name}: drew {counts[step.name]} cuts where {columns} x {rows} were planned")
    return counts


def wire(cell, name, start, end, width):
    """A wire of one metal and width in um from start to end, straight or with one corner (first along
    x, then along y), its ends square and centred on the points; returns its region in nm."""
    width = _width(name, "wire", width)
    start, end = _point("start", start), _point("end", end)
    if start == end:
        raise ValueError(f"wire from ({start.x:g}, {start.y:g}) um to itself has no length")
    half = kit.to_nm(width) // 2
    corner = db.DPoint(end.x, start.y)
    found = db.Region()
    for first, second in ((start, corner), (corner, end)):
        if first == second:
            continue
        a, b = db.Point(kit.to_nm(first.x), kit.to_nm(first.y)), db.Point(kit.to_nm(second.x), kit.to_nm(second.y))
        found.insert(db.Box(min(a.x, b.x) - half, min(a.y, b.y) - half, max(a.x, b.x) + half, max(a.y, b.y) + half))
    found.merge()
    draw.shapes(cell, name).insert(found)
    return found


def strap(cell, name, pins, width, at):
    """A bar of one metal and width in um across a row of pin boxes in um, centred on the line at, with
    each pin reached by its own width; the row runs along x where the pins spread further in x than
    in y. Returns the bar in nm."""
    least = metal(name)
    width = _width(name, "strap", width)
    boxes = [_box(pin) for pin in pins]
    if len(boxes) < 2:
        raise ValueError(f"a strap joins two or more pins, not {len(boxes)}")
    if isinstance(at, bool) or not isinstance(at, numbers.Real) or not rules.on_grid(at):
        raise ValueError(f"grid: strap line {at!r} is not a coordinate on the {rules.grid() * 1000:g} nm grid")
    for box in boxes:
        if min(box.width(), box.height()) < least.width - 1e-9:
            raise ValueError(f"{least.width_rule}: a {name} pin of {box.width():g} x {box.height():g} um is "
                             f"narrower than the kit's {least.width:g} um")

    # the bar along the row, then a reach from each pin to it
    spread_x = max(box.right for box in boxes) - min(box.left for box in boxes)
    spread_y = max(box.top for box in boxes) - min(box.bottom for box in boxes)
    along_x = spread_x >= spread_y
    low, high = at - width / 2, at + width / 2
    if along_x:
        bar = db.DBox(min(box.left for box in boxes), low, max(box.right for box in boxes), high)
        reaches = [db.DBox(box.left, min(box.bottom, low), box.right, max(box.top, high)) for box in boxes]
    else:
        bar = db.DBox(low, min(box.bottom for box in boxes), high, max(box.top for box in boxes))
        reaches = [db.DBox(min(box.left, low), box.bottom, max(box.right, high), box.top) for box in boxes]
    found = db.Region()
    for piece in [bar] + reaches:
        found.insert(db.Box(*(kit.to_nm(edge) for edge in (piece.left, piece.bottom, piece.right, piece.top))))
    found.merge()
    draw.shapes(cell, name).insert(found)
    return found
