"""Test layouts of the ring check"""

import argparse
import sys
from functools import partial
from pathlib import Path

import klayout.db as db

from rampcell import draw, kit, switch, tap_ring
from rampcell.switch import KINDS
from rampcell.tap_ring import well_margin

SWITCHES = {"hv_nmos": (60, 0.6, 10), "hv_pmos": (20, 0.5, 10), "lv_nmos": (20, 0.13, 10), "lv_pmos": (40, 0.13, 20)}
RING = 0.5  # um
SPACE = 1000  # nm between a device, its rings and their wells
STEP = kit.to_nm(0.005)


def ring_kinds(channel):
    """Kinds of the body ring and the guard ring of a channel."""
    return ("ptap", "ntap") if channel == "n" else ("ntap", "ptap")


def closed_rings(cell):
    """Closed Activ loops of a cell, inner first."""
    loops = [polygon for polygon in draw.region(cell, "Activ").merged().each() if polygon.holes() == 1]
    return sorted(loops, key=lambda polygon: polygon.area())


def hole_box(polygon):
    return db.Polygon(list(polygon.each_point_hole(0))).bbox()


def erase(cell, name, area):
    """Take an area out of a cell's own shapes on one layer; a cut that touches it goes whole."""
    shapes = draw.shapes(cell, name)
    kept = db.Region(shapes)
    kept = kept - kept.interacting(area) if name == "Cont" else kept - area
    shapes.clear()
    shapes.insert(kept)


def around(cell, inner, kinds, fill=True):
    """Draw tap rings of the given kinds, inner first, around a box in nm; the first is labelled B, the next GR."""
    band = kit.to_nm(RING)
    for index, kind in enumerate(kinds):
        box = tuple(value * kit.DBU for value in (inner.left, inner.bottom, inner.right, inner.top))
        tap_ring(kind, box, RING, cell=cell, pin="B" if index == 0 else "GR")
        outer = inner.enlarged(band)

        # fill the body well up to the device's own
        if fill and index == 0 and kind == "ntap":
            draw.rect(cell, "NWell", outer.enlarged(well_margin("ntap")))
        following = kinds[index + 1] if index + 1 < len(kinds) else kind
        inner = outer.enlarged(well_margin(kind) + SPACE + well_margin(following))


def mos(cell, pcell, x, kinds, fingers=1, fill=True):
    """Place a small SG13_dev device at x um inside tap rings of the given kinds; returns its Activ box in nm."""
    layout = cell.layout()
    kit.library()
    length = "0.6u" if pcell.endswith("HV") else "0.13u"
    device = layout.create_cell(pcell, kit.LIBRARY, {"w": "1u", "l": length, "ng": fingers})
    shift = kit.to_nm(x)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(shift, 0)))
    active = draw.region(device, "Activ").bbox().moved(shift, 0)
    around(cell, active.enlarged(SPACE), kinds, fill)
    return active


def whole_switch(kind, name):
    """A switch as drawn, which must pass."""
    return switch(kind, *SWITCHES[kind], name=name)


def segment_left_out(kind, role, name):
    """A switch with the left side of its body or guard ring left out."""
    cell = whole_switch(kind, name)
    body_kind, guard_kind = ring_kinds(KINDS[kind].channel)
    body, guard = closed_rings(cell)
    ring, ring_kind = (body, body_kind) if role == "body" else (guard, guard_kind)
    outer, hole = ring.bbox(), hole_box(ring)
    side = db.Box(outer.left, outer.bottom, hole.left, outer.top)

    # cut the side's diffusion, contacts and metal
    for layer in ("Activ", "Cont", "Metal1"):
        erase(cell, layer, db.Region(side))

    # cut the ring's implant or well band
    # A PMOS keeps its body well, which is one with the device's own.
    if not (role == "body" and ring_kind == "ntap"):
        erase(cell, "NWell" if ring_kind == "ntap" else "pSD", db.Region(side.enlarged(well_margin(ring_kind))))
    return cell


def gap(kind, role, layer, name):
    """A switch with a gap of one grid step across a ring's Activ, implant or well."""
    cell = whole_switch(kind, name)
    body, guard = closed_rings(cell)
    ring = body if role == "body" else guard
    outer, hole = ring.bbox(), hole_box(ring)
    middle = draw.snap(hole.center().y)
    strip = db.Box(hole.right, middle, outer.right, middle + STEP)

    # drop the contacts a diffusion gap crosses, or reach past an implant or well margin
    if layer == "Activ":
        erase(cell, "Cont", db.Region(strip))
    else:
        strip = strip.enlarged(SPACE, 0)
    erase(cell, layer, db.Region(strip))
    return cell


def wrong_kind(name):
    """An NMOS inside a ptap body ring and a ptap guard ring."""
    cell = kit.new_cell(name)
    mos(cell, "nmos", 0, ("ptap", "ptap"))
    return cell


def body_well_apart(name):
    """A PMOS whose body ring lies in an n-well apart from the device's."""
    cell = kit.new_cell(name)
    mos(cell, "pmos", 0, ring_kinds("p"), fill=False)
    return cell


def uncontacted(name):
    """A switch whose guard ring has no contacts."""
    cell = whole_switch("hv_pmos", name)
    erase(cell, "Cont", db.Region(closed_rings(cell)[1]))
    return cell


def pair(first, second, name):
    """Two devices left to right, each as (PCell, how many rings)."""
    cell = kit.new_cell(name)
    for x, (pcell, rings) in zip((0, 20), (first, second)):
        kinds = ring_kinds("p" if pcell.startswith("p") else "n")
        mos(cell, pcell, x, kinds[:rings])
    return cell


def shared(pcells, name):
    """Small devices 3 um apart inside one pair of rings of the first device's kinds.

    A PMOS among NMOS gets an n-well of its own, as if it had been dropped
    into the NMOS rings."""
    cell = kit.new_cell(name)
    layout = cell.layout()
    kit.library()
    box = db.Box()
    for index, pcell in enumerate(pcells):
        device = layout.create_cell(pcell, kit.LIBRARY, {"w": "1u", "l": "0.13u", "ng": 1})
        shift = kit.to_nm(3 * index)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(shift, 0)))
        active = draw.region(device, "Activ").bbox().moved(shift, 0)
        box += active
        if pcell.startswith("p") and not pcells[0].startswith("p"):
            draw.rect(cell, "NWell", active.enlarged(SPACE // 2))
    around(cell, box.enlarged(SPACE), ring_kinds("p" if pcells[0].startswith("p") else "n"))
    return cell


def unlabelled(name):
    """A switch in a wrapper cell that labels every pin but the guard ring's."""
    layout = kit.new_layout()
    inner = switch("lv_nmos", *SWITCHES["lv_nmos"], layout=layout, name=f"{name}_switch")
    cell = kit.new_cell(name, layout)
    cell.own_layout = layout
    cell.insert(db.CellInstArray(inner.cell_index(), db.Trans()))

    # copy the switch's labels but GR to the wrapper
    for metal in ("Metal1", "Metal2"):
        for shape in draw.shapes(inner, f"{metal}.text").each(db.Shapes.STexts):
            if shape.text.string != "GR":
                draw.shapes(cell, f"{metal}.text").insert(shape.text)
    return cell


def inner_body_net(labelled, name, trans=None):
    """A PMOS switch in a wrapper cell whose body ring is the inner net W1, labelled in the wrapper or not,
    placed as given (default: where it was drawn)."""
    layout = kit.new_layout()
    inner = switch("hv_pmos", *SWITCHES["hv_pmos"], layout=layout, name=f"{name}_switch")
    cell = kit.new_cell(name, layout)
    cell.own_layout = layout
    trans = trans or db.Trans()
    cell.insert(db.CellInstArray(inner.cell_index(), trans))

    # copy the switch's labels to the wrapper, B renamed to W1 or left out
    # Draw W1 as a bare label with no pin shape, because it is an inner net and no port of the cell.
    for metal in ("Metal1", "Metal2"):
        for shape in draw.shapes(inner, f"{metal}.text").each(db.Shapes.STexts):
            text = db.Text(shape.text)
            if text.string == "B":
                if not labelled:
                    continue
                text.string = "W1"
            draw.shapes(cell, f"{metal}.text").insert(text.transformed(trans))
    return cell


def beside(name):
    """An NMOS beside closed rings rather than inside them."""
    cell = kit.new_cell(name)
    active = mos(cell, "nmos", 0, ())
    around(cell, active.moved(kit.to_nm(10), 0).enlarged(SPACE), ring_kinds("n"))
    return cell


def no_device(name):
    """A tap ring with no MOS device."""
    return tap_ring("ptap", (0, 0, 10, 10), RING, name=name)


def split(layer, name):
    """An NMOS of two gates with one of them in an n-well or under thick oxide."""
    cell = kit.new_cell(name)
    active = mos(cell, "nmos", 0, ring_kinds("n"), fingers=2)
    draw.rect(cell, layer, db.Box(active.left - 500, active.bottom - 500, active.center().x, active.top + 500))
    return cell


CASES = {f"pass_{kind}": partial(whole_switch, kind) for kind in SWITCHES}
CASES |= {
    "pass_pair": partial(pair, ("nmos", 2), ("pmos", 2)),
    "pass_shared_nmos": partial(shared, ("nmos", "nmos")),
    "pass_shared_pmos": partial(shared, ("pmos", "pmos")),
    "shared_mixed": partial(shared, ("nmos", "pmos")),
    "guard_missing_first": partial(pair, ("pmos", 1), ("nmos", 2)),
    "guard_missing_second": partial(pair, ("nmos", 2), ("pmos", 1)),
    "wrong_kind": wrong_kind,
    "unlabelled": unlabelled,
    "pass_inner_body_net": partial(inner_body_net, True),
    "inner_body_net_unlabelled": partial(inner_body_net, False),
    # mirrored and moved, as the pump core places its output switches
    "pass_inner_body_net_placed": partial(inner_body_net, True, trans=db.Trans(db.Trans.M0, 40000, 25000)),
    "beside": beside,
    "no_device": no_device,
    "empty": kit.new_cell,
    "body_well_apart": body_well_apart,
    "uncontacted": uncontacted,
    "straddles_well": partial(split, "NWell"),
    "part_thick_oxide": partial(split, "ThickGateOx"),
    "gap_guard_activ": partial(gap, "hv_nmos", "guard", "Activ"),
    "gap_body_activ": partial(gap, "lv_pmos", "body", "Activ"),
    "gap_body_implant": partial(gap, "lv_nmos", "body", "pSD"),
    "gap_guard_well": partial(gap, "hv_nmos", "guard", "NWell"),
}
for kind in SWITCHES:
    CASES[f"guard_segment_{kind}"] = partial(segment_left_out, kind, "guard")
    CASES[f"body_segment_{kind}"] = partial(segment_left_out, kind, "body")


def draw_cases(folder, names=None):
    """Write each case into folder/NAME.gds with its top cell NAME; returns {name: path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for name in names or CASES:
        cell = CASES[name](name)
        path = folder / f"{name}.gds"
        cell.layout().write(str(path))
        print(f"drew {name} into {path}")
        written[name] = path
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the ring check's test layouts.")
    parser.add_argument("cases", nargs="*", help="cases to draw (default: all)")
    parser.add_argument("--out", default="build/ring_cases", help="folder of the GDS files")
    options = parser.parse_args(argv)
    unknown = [name for name in options.cases if name not in CASES]
    if unknown:
        parser.error(f"no case {', '.join(unknown)}; the cases are {', '.join(CASES)}")
    draw_cases(options.out, options.cases)
    return 0


if __name__ == "__main__":
    sys.exit(main())
