"""Substrate and n-well tap rings"""

import klayout.db as db

from . import draw, kit, rules

KINDS = ("ptap", "ntap")
DEFAULT_WIDTH = 0.50


def _as_box(box):
    if isinstance(box, db.DBox):
        box = (box.left, box.bottom, box.right, box.top)
    try:
        left, bottom, right, top = (float(value) for value in box)
    except (TypeError, ValueError):
        raise ValueError(f"box {box!r} is not (left, bottom, right, top) in um") from None
    if right <= left or top <= bottom:
        raise ValueError(f"box {box!r} has no area inside the ring")
    return db.DBox(left, bottom, right, top)


def check(kind, box, width=DEFAULT_WIDTH):
    """The ring's inner box in nm, or ValueError naming the broken rule."""
    if kind not in KINDS:
        raise ValueError(f"tap ring kind {kind!r} is not one of {', '.join(KINDS)}")
    inner = _as_box(box)
    for value in (inner.left, inner.bottom, inner.right, inner.top):
        if not rules.on_grid(value):
            raise ValueError(f"grid: {value:g} um is not on the {rules.grid() * 1000:g} nm grid")
    check_width(width)
    return db.Box(*(kit.to_nm(value) for value in (inner.left, inner.bottom, inner.right, inner.top)))


def check_width(width):
    """ValueError naming the broken rule where a ring width can't be drawn."""
    if isinstance(width, bool) or not isinstance(width, (int, float)):
        raise ValueError(f"ring width {width!r} is not a length in um")
    if not rules.on_grid(width):
        raise ValueError(f"grid: ring width {width:g} um is not on the {rules.grid() * 1000:g} nm grid")
    least = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    if width < least - 1e-9:
        raise ValueError(f"Cnt.c: ring width {width:g} um is under {least:g} um, a contact with its Activ enclosure")


def well_margin(kind):
    """How far the ring's implant or well reaches past its Activ, in nm."""
    return kit.to_nm(kit.rule("NW_e") if kind == "ntap" else kit.rule("pSD_c1"))


def draw_ring(cell, kind, inner, width, pin):
    """Draw a ring around an inner box in nm into a cell; returns its Activ outline."""
    band = kit.to_nm(width)
    outer = inner.enlarged(band)
    ring = db.Region(outer) - db.Region(inner)

    # diffusion, metal and implant or well
    draw.shapes(cell, "Activ").insert(ring)
    draw.shapes(cell, "Metal1").insert(ring)
    margin = well_margin(kind)
    implant = db.Region(outer.enlarged(margin)) - db.Region(inner.enlarged(-margin))
    draw.shapes(cell, "NWell" if kind == "ntap" else "pSD").insert(implant)

    # contact rows along the bottom and top, columns between them
    size, space, enclosure = (kit.to_nm(kit.rule(name)) for name in ("Cnt_a", "Cnt_b1", "Cnt_c"))
    for side in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.Box(outer.left, inner.top, outer.right, outer.top),
                 db.Box(outer.left, inner.bottom + space, inner.left, inner.top - space),
                 db.Box(inner.right, inner.bottom + space, outer.right, inner.top - space)):
        draw.cut_array(cell, "Cont", side, size, space, enclosure)

    # pin on the bottom side
    if pin:
        length = min(inner.width(), kit.to_nm(2.0))
        middle = draw.snap(inner.center().x)
        draw.pin(cell, "Metal1", db.Box(middle - length // 2, outer.bottom, middle + length // 2, inner.bottom), pin)
    return outer


def tap_ring(kind, box, width=DEFAULT_WIDTH, *, cell=None, pin="B", name=None):
    """A closed ptap or ntap ring around a box given in um, contacted to Metal1 all round.

    With no cell, the ring is drawn into a new cell of a new layout. The ring's
    Metal1 carries the label `pin`."""
    inner = check(kind, box, width)
    if cell is None:
        cell = kit.new_cell(name or f"tap_ring_{kind}")
    draw_ring(cell, kind, inner, width, pin)
    return cell
