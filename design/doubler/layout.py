"""Doubler layout: the pump core and the well bias"""

import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from rampcell import KitError, cap_array, draw, kit, route, switch
from rampcell.cap_array import check as check_array
from rampcell.switch import KINDS as SWITCH_KINDS
from rampcell.switch import check as check_switch
from rampcell.output import folder, replace

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "design" / "doubler" / "sizing.toml"
BLOCK = "cp_doubler"
PARTS = ("pump_core", "well_bias")

# spacing of the floorplan, um
GAP = 2.0  # between the switches' rings, and from a stack to other metal of its layers
STACK = 2.0  # side of a via stack that reaches TopMetal1
RAIL = 2.0  # width of the VDD rail and the VSS trunks
WIRE = 0.5  # width of a gate wire
CO_GAP = 4.0  # from the flying arrays' top edge to the output array


class LayoutError(ValueError):
    """A sizing file that the layout cannot be drawn from."""


# sizes

def read_sizing(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"sizing file {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: {error}") from None
    devices = table.get(BLOCK, {}).get("device") if isinstance(table.get(BLOCK), dict) else None
    if not isinstance(devices, list) or not devices:
        raise LayoutError(f"{path}: no [[{BLOCK}.device]] entries")
    return {entry.get("name"): entry for entry in devices if isinstance(entry, dict)}, path


def sized(devices, path, name, kind):
    """The sizes of one device of the kind that the layout draws it as, a switch's (kind, w, l, fingers)
    or an array's (rows, columns, unit_w, unit_l), checked before anything is drawn."""
    entry = devices.get(name)
    if entry is None:
        raise LayoutError(f"{path}: no device {name} in [[{BLOCK}.device]]")
    if entry.get("kind") != kind:
        raise LayoutError(f"{path}: device {name} is {entry.get('kind')!r}, where the layout draws {kind}")
    keys = ("rows", "columns", "unit_w_um", "unit_l_um") if kind == "cap_cmim" else ("kind", "w_um", "l_um", "fingers")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise LayoutError(f"{path}: device {name} has no {', '.join(missing)}")
    values = tuple(entry[key] for key in keys)
    try:
        (check_array if kind == "cap_cmim" else check_switch)(*values)
    except ValueError as error:
        raise LayoutError(f"{path}: device {name}: {error}") from None
    return values


def twins(devices, path, first, second, kind):
    """The sizes of a device drawn twice, once for each phase, which must agree."""
    one, other = sized(devices, path, first, kind), sized(devices, path, second, kind)
    if one != other:
        raise LayoutError(f"{path}: {first} and {second} differ, where the layout draws them as mirror images")
    return one


# placed parts

def box(left, bottom, right, top):
    """A box in um from edges in any order, snapped to the grid."""
    step = kit.to_nm(kit.rule("grid"))
    edges = [round(kit.to_nm(value) / step) * step * kit.DBU for value in (left, bottom, right, top)]
    return db.DBox(min(edges[0], edges[2]), min(edges[1], edges[3]), max(edges[0], edges[2]), max(edges[1], edges[3]))


def edges(found):
    return (found.left, found.bottom, found.right, found.top)


@dataclasses.dataclass
class Placed:
    """An instance of a part with its pins and rings in the parent's um."""
    cell: db.Cell
    trans: db.DTrans

    def pins(self, name):
        found = [(metal, self.trans * pin.to_dtype(kit.DBU)) for metal, label, pin in draw.pins(self.cell, route.METALS)
                 if label == name]
        if not found:
            raise KitError(f"{self.cell.name} has no pin {name}")
        return found

    def pin(self, name, metal=None):
        found = [shape for layer, shape in self.pins(name) if metal in (None, layer)]
        if len(found) != 1:
            raise KitError(f"{self.cell.name} has {len(found)} pins {name}{' on ' + metal if metal else ''}, not one")
        return found[0]

    def rings(self):
        """(body, guard), each (outer, inner) box of its Activ ring."""
        closed = []
        for polygon in draw.region(self.cell, "Activ").merged().each():
            if polygon.holes() == 1:
                hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
                closed.append((polygon.bbox().area(), polygon.bbox(), hole))
        if len(closed) != 2:
            raise KitError(f"{self.cell.name} holds {len(closed)} closed rings, not a body ring and a guard ring")
        closed.sort(key=lambda entry: entry[0])
        return tuple((self.trans * outer.to_dtype(kit.DBU), self.trans * inner.to_dtype(kit.DBU))
                     for _, outer, inner in closed)

    @property
    def bbox(self):
        return self.trans * self.cell.dbbox()


def place(parent, child, trans):
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return Placed(child, trans)


def side_of(ring, side):
    """One side of a ring, (outer, inner): 'left', 'right', 'bottom' or 'top'."""
    outer, inner = ring
    return {"left": box(outer.left, inner.bottom, inner.left, inner.top),
            "right": box(inner.right, inner.bottom, outer.right, inner.top),
            "bottom": box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": box(outer.left, inner.top, outer.right, outer.top)}[side]


def label(cell, metal, where, name):
    """A port's pin shape and label in the part's own cell."""
    draw.pin(cell, metal, nm(where), name)


def flipped(found, mirror):
    """A box mirrored about x = 0 when mirror is set."""
    return box(-found.right, found.bottom, -found.left, found.top) if mirror else found


def stack(cell, where, bottom, top):
    try:
        route.via_stack(cell, edges(where), bottom, top)
    except ValueError as error:
        raise KitError(f"{cell.name}: a stack from {bottom} to {top} at {where}: {error}") from None
    return where


# rooms in the spine for the parts that are drawn later

def alone_area(devices, path, names):
    """um2 of the devices drawn alone by switch with their rings, as their test cells are. Compact rows
    that share rings will need less."""
    layout = kit.new_layout()
    total = 0.0
    for name in names:
        kind = devices[name].get("kind")
        if kind not in SWITCH_KINDS:
            raise LayoutError(f"{path}: device {name} is {kind!r}, where a room holds only MOS devices")
        kind, w, l, fingers = sized(devices, path, name, kind)
        total += switch(kind, w, l, fingers, layout=layout, name=f"alone_{name}").dbbox().area()
    return total


def room_areas(devices, path):
    """(one bottom-plate driver's, the plate sharing's) room in um2 from their devices in the sizing."""
    driver = [name for name, entry in devices.items()
              if entry.get("part") == "bottom-plate driver" and name.startswith(("DRU1", "DRD1", "DRV1"))]
    share = [name for name, entry in devices.items() if entry.get("part") == "plate sharing"]
    if not driver or not share:
        raise LayoutError(f"{path}: no bottom-plate driver or plate sharing devices to leave room for")
    return alone_area(devices, path, driver), alone_area(devices, path, share)


def pad(placed):
    """The Metal2 gate pad of a switch drawn with one."""
    return placed.pin("G", "Metal2")


def middle(found, height):
    """A box of a given height centred on another's centre."""
    centre = found.center().y
    return box(found.left, centre - height / 2, found.right, centre + height / 2)


# well bias

def well_bias(devices, path, index=1, layout=None):
    """One well switch pair MW<index>A and MW<index>B with its capacitor CW<index>."""
    pump = sized(devices, path, f"MW{index}A", "hv_pmos")
    out = sized(devices, path, f"MW{index}B", "hv_pmos")
    capacitor = sized(devices, path, f"CW{index}", "cap_cmim")
    cell = kit.new_cell("well_bias", layout)
    layout = cell.layout()

    # the pump-side switch, the VOUT-side switch and the capacitor in a row
    first = switch(*pump, layout=layout, name=f"well_pump_{index}", gate_pads="left")
    second = switch(*out, layout=layout, name=f"well_out_{index}", gate_pads="right")
    array = cap_array(*capacitor, layout=layout, name=f"well_capacitor_{index}")
    pa = place(cell, first, db.DTrans(-first.dbbox().left, -first.dbbox().bottom))
    pb = place(cell, second, db.DTrans(pa.bbox.right + GAP - second.dbbox().left, -second.dbbox().bottom))
    body_a, guard_a = pa.rings()
    body_b, guard_b = pb.rings()

    # W: both drains, both bodies and the capacitor's top plate on a Metal3 rail above
    rail_w = box(pa.bbox.left, body_a[1].top, pb.bbox.right, pa.bbox.top + 1.0)
    for placed, body in ((pa, body_a), (pb, body_b)):
        drain = placed.pin("D", "Metal2")
        stack(cell, box(drain.left, drain.bottom, drain.right, rail_w.bottom + 1.0), "Metal2", "Metal3")
        corner = side_of(body, "top")
        stack(cell, box(corner.left, corner.bottom, corner.left + 0.6, corner.top), "Metal1", "Metal3")
    draw.rect(cell, "Metal3", nm(rail_w))

    # the capacitor above the rail, its top plate reached from a stack at the rail's end
    landing = box(rail_w.right - STACK, rail_w.top - STACK, rail_w.right, rail_w.top)
    stack(cell, landing, "Metal3", "TopMetal1")
    cw_sheet = array.dbbox()
    pc = place(cell, array, db.DTrans(landing.left - GAP - cw_sheet.right, rail_w.top + 0.5 - cw_sheet.bottom))
    plate = pc.trans * draw.region(array, "TopMetal1").bbox().to_dtype(kit.DBU)
    draw.rect(cell, "TopMetal1", nm(box(plate.left, landing.bottom, landing.right, plate.top)))

    # VOUT: the pump-side switch's gate and the VOUT-side switch's source on a Metal4 rail below
    bottom = min(pa.bbox.bottom, pb.bbox.bottom)
    rail_out = box(pa.bbox.left - 1.5, bottom - 1.5, pb.bbox.right, bottom - 0.5)
    source = pb.pin("S", "Metal2")
    stack(cell, box(source.left, rail_out.bottom, source.right, source.top), "Metal2", "Metal4")
    gate = pad(pa)
    stack(cell, gate, "Metal2", "Metal4")
    x = rail_out.left + 0.5
    route.wire(cell, "Metal4", (gate.center().x, gate.center().y), (x, gate.center().y), 0.5)
    route.wire(cell, "Metal4", (x, gate.center().y), (x, rail_out.center().y), 0.5)
    draw.rect(cell, "Metal4", nm(rail_out))

    # N: the pump-side switch's source and the VOUT-side switch's gate on a Metal3 rail below that
    rail_n = box(pa.bbox.left, rail_out.bottom - 2.0, pb.bbox.right + 1.5, rail_out.bottom - 1.0)
    source = pa.pin("S", "Metal2")
    stack(cell, box(source.left, rail_n.bottom, source.right, source.top), "Metal2", "Metal3")
    gate = pad(pb)
    stack(cell, gate, "Metal2", "Metal3")
    x = rail_n.right - 0.5
    route.wire(cell, "Metal3", (gate.center().x, gate.center().y), (x, gate.center().y), 0.5)
    route.wire(cell, "Metal3", (x, gate.center().y), (x, rail_n.center().y), 0.5)
    draw.rect(cell, "Metal3", nm(rail_n))

    # VSS: the guard rings joined on Metal1
    left, right = side_of(guard_a, "right"), side_of(guard_b, "left")
    draw.rect(cell, "Metal1", nm(box(left.left, left.center().y - 0.5, right.right, left.center().y + 0.5)))

    # ports
    label(cell, "Metal3", box(rail_n.left, rail_n.bottom, rail_n.left + 1.0, rail_n.top), "N")
    label(cell, "Metal4", box(rail_out.right - 1.0, rail_out.bottom, rail_out.right, rail_out.top), "VOUT")
    label(cell, "Metal3", box(rail_w.left, rail_w.bottom, rail_w.left + 1.0, rail_w.top), "W")
    sheet = pc.trans * cw_sheet
    label(cell, "Metal5", box(sheet.left, sheet.bottom, sheet.right, sheet.bottom + 0.6), "VDD")
    label(cell, "Metal1", side_of(guard_a, "bottom"), "VSS")
    return cell


def nm(found):
    return db.Box(*(kit.to_nm(value) for value in edges(found)))


# pump core

@dataclasses.dataclass
class Spine:
    """The spine's half width and the rooms left in it, in um."""
    half: float
    rooms: dict  # {name: DBox}


def spine(devices, path, switches, well, height):
    """The spine's width from its widest row, and the rooms of the parts drawn later at its foot:
    each bottom-plate driver against its array's inner edge with the plate sharing between them,
    and the two well biases above."""
    driver, share = room_areas(devices, path)
    rows = max(switches) + GAP / 2 + GAP + RAIL + 1.0
    half = max(rows, well.width() + GAP / 2 + GAP)
    while True:
        across = 2 * half - 2 * GAP
        tall = (2 * driver + share) / across
        wide = math.ceil(driver / tall)
        width = 2 * half
        rooms = {"bottom_driver_1": box(-half, 0.0, -half + wide, tall),
                 "bottom_driver_2": box(half - wide, 0.0, half, tall),
                 "plate_share": box(-half + wide + GAP, 0.0, half - wide - GAP, tall)}
        top = tall + GAP + well.height()
        rooms["well_bias_1"] = box(-GAP / 2 - well.width(), tall + GAP, -GAP / 2, top)
        rooms["well_bias_2"] = box(GAP / 2, tall + GAP, GAP / 2 + well.width(), top)
        if top + GAP <= height:
            return Spine(half, rooms)
        half += 1.0
        if width > 400:
            raise LayoutError("the spine cannot hold the switches and the rooms of the drivers and plate sharing "
                              "within 400 um")


def pump_core(devices, path, layout=None, well=None):
    """The pump core and the rooms that it leaves in its spine; well is the well bias's box in um."""
    fly = twins(devices, path, "C1", "C2", "cap_cmim")
    out = sized(devices, path, "CO", "cap_cmim")
    charge = twins(devices, path, "MN1", "MN2", "hv_nmos")
    output = twins(devices, path, "MP1", "MP2", "hv_pmos")
    cell = kit.new_cell("pump_core", layout)
    layout = cell.layout()
    flying = cap_array(*fly, layout=layout, name="flying_array")
    holding = cap_array(*out, layout=layout, name="output_array")
    # each charge switch's gate is reached from the centre line, each output switch's from outside
    mn = switch(*charge, layout=layout, name="charge_switch", gate_pads="right")
    mp = switch(*output, layout=layout, name="output_switch", gate_pads="left")
    well = well or well_bias(devices, path).dbbox()

    # rows of the spine from the top: output switches, charge switches, the VDD rail, then the rooms
    array = flying.dbbox()
    top = array.top
    mp_box, mn_box = mp.dbbox(), mn.dbbox()
    mp_top = top - 1.0
    mn_top = mp_top - mp_box.height() - GAP
    used = top - (mn_top - mn_box.height()) + 1.0 + RAIL + GAP
    room = spine(devices, path, (mp_box.width(), mn_box.width()), well, array.height() - used)
    half = room.half

    # the flying arrays, mirror images either side of the spine
    c1 = place(cell, flying, db.DTrans(-half - array.right, 0.0))
    c2 = place(cell, flying, db.DTrans(db.DTrans.M90, half + array.right, 0.0))
    out_box = holding.dbbox()
    co = place(cell, holding, db.DTrans(-out_box.center().x, top + CO_GAP - out_box.bottom))

    # each phase's switches against the centre line, the right phase mirrored
    ports = {}
    for index, mirror in ((1, False), (2, True)):
        flip = db.DTrans(db.DTrans.M90) if mirror else db.DTrans()
        pn = place(cell, mn, flip * db.DTrans(-GAP / 2 - mn_box.right, mn_top - mn_box.top))
        pp = place(cell, mp, flip * db.DTrans(db.DTrans.M0, -GAP / 2 - mp_box.right, mp_top + mp_box.bottom))
        ports[index] = phase(cell, index, mirror, pn, pp, c1 if index == 1 else c2, half, room, top)

    # VDD on a Metal3 rail across both charge switches' guard rings
    guards = [ports[index]["mn_guard"] for index in (1, 2)]
    rail = box(guards[0][0].left, guards[0][0].bottom - RAIL + 0.5, guards[1][0].right, guards[0][1].bottom)
    draw.rect(cell, "Metal3", nm(rail))
    for index in (1, 2):
        source = ports[index]["mn"].pin("S", "Metal2")
        stack(cell, box(source.left, rail.top - 0.5, source.right, source.top), "Metal2", "Metal3")
        side = side_of(ports[index]["mn_guard"], "bottom")
        for x in (side.left + 0.5, side.right - 2.5):
            stack(cell, box(x, side.bottom, x + 2.0, side.top), "Metal1", "Metal3")

    # VOUT on TopMetal1 from each output switch's source straight up into the output array's top plate
    plate = co.trans * draw.region(holding, "TopMetal1").bbox().to_dtype(kit.DBU)
    straps = [box(found.left, found.bottom, found.right, plate.bottom + STACK)
              for found in (ports[index]["vout"] for index in (1, 2))]
    for strap in straps:
        draw.rect(cell, "TopMetal1", nm(strap))
    band = straps[0]

    # ports
    label(cell, "Metal3", box(rail.left, rail.bottom, rail.left + 2.0, rail.top), "VDD")
    trunk = ports[1]["trunk"]
    label(cell, "Metal4", box(trunk.left, trunk.bottom, trunk.right, trunk.bottom + 2.0), "VSS")
    label(cell, "TopMetal1", box(band.left, band.top - STACK - 2.0, band.left + 2.0, band.top - STACK), "VOUT")
    for index in (1, 2):
        for name, (metal, where) in ports[index]["labels"].items():
            label(cell, metal, where, f"{name}{index}")
    return cell, room


def phase(cell, index, mirror, pn, pp, array, half, room, top):
    """The wiring of one phase in the left half's coordinates, mirrored for phase 2."""
    def m(found):
        return flipped(found, mirror)

    outer = "right" if mirror else "left"
    mn_body, mn_guard = pn.rings()
    mp_body, mp_guard = pp.rings()

    # N: both drains up to TopMetal1, over a sheet joined to the array's top plate
    drain_p, drain_n = pp.pin("D", "Metal2"), pn.pin("D", "Metal2")
    stacks = [stack(cell, box(drain_p.left, drain_p.top - STACK, drain_p.right, drain_p.top), "Metal2", "TopMetal1"),
              stack(cell, box(drain_n.left, drain_n.bottom, drain_n.right, drain_n.bottom + STACK), "Metal2",
                    "TopMetal1")]

    # the charge switch's gate to the other phase's node, landing just across the centre line
    # The two phases' wires cross the centre line 3 um apart, so each leaves its pad along the bar first.
    inner = stack(cell, pad(pn), "Metal2", "Metal3")
    centre = pn.bbox.center().y + (1.5 if index == 1 else -1.5)
    across = (GAP / 2 + STACK / 2) * (-1 if mirror else 1)
    if abs(inner.center().y - centre) > 0.01:
        route.wire(cell, "Metal3", (inner.center().x, inner.center().y), (inner.center().x, centre), 0.3)
    route.wire(cell, "Metal3", (inner.center().x, centre), (across, centre), WIRE)
    stack(cell, box(across - STACK / 2, centre - STACK / 2, across + STACK / 2, centre + STACK / 2), "Metal3",
          "TopMetal1")

    # the node from the array's top plate across both drains to the centre line, and down to the
    # other phase's landing there; it keeps off the switches' fingers, whose sources it would load
    sheet = array.trans * draw.region(array.cell, "TopMetal1").bbox().to_dtype(kit.DBU)
    reach = sheet.right if not mirror else sheet.left
    node = m(box(-abs(reach) - 1.0, stacks[1].bottom, -GAP / 2, stacks[0].top))
    draw.rect(cell, "TopMetal1", nm(node))
    other = pn.bbox.center().y + (-1.5 if index == 1 else 1.5)
    draw.rect(cell, "TopMetal1", nm(m(box(-GAP / 2 - STACK, other - STACK / 2, -GAP / 2, node.top))))

    # VOUT stack on the output switch's source
    source = pp.pin("S", "Metal2")
    vout = stack(cell, box(source.left, source.bottom, source.right, source.bottom + STACK), "Metal2", "TopMetal1")

    # VSS trunk on Metal4 by the array's edge, up into the output array's bottom plate
    body_side = side_of(mn_body, outer)
    trunk = m(box(-half + 1.0, pn.bbox.center().y - 1.0, -half + 1.0 + RAIL, top + CO_GAP + 1.0))
    draw.rect(cell, "Metal4", nm(trunk))
    stack(cell, box(trunk.left, trunk.top - 2.0, trunk.right, trunk.top), "Metal4", "Metal5")
    here = middle(body_side, 2.0)
    stack(cell, here, "Metal1", "Metal4")
    route.wire(cell, "Metal4", (here.center().x, here.center().y), (trunk.center().x, here.center().y), WIRE)
    guard_side = side_of(mp_guard, outer)
    here = box(guard_side.left, guard_side.top - 2.0, guard_side.right, guard_side.top)
    stack(cell, here, "Metal1", "Metal4")
    route.wire(cell, "Metal4", (here.center().x, here.center().y), (trunk.center().x, here.center().y), WIRE)

    # G: the output switch's outer gate pad out past its rings on Metal3
    gate = pad(pp)
    stack(cell, gate, "Metal2", "Metal3")
    end = pp.bbox.left - 0.5 if not mirror else pp.bbox.right + 0.5
    route.wire(cell, "Metal3", (gate.center().x, gate.center().y), (end, gate.center().y), WIRE)
    gate_pin = box(end - 0.5, gate.center().y - 0.5, end + 0.5, gate.center().y + 0.5)
    draw.rect(cell, "Metal3", nm(gate_pin))

    # B: the bottom plate's pin on the array's inner margin, beside the driver's room
    driver = room.rooms[f"bottom_driver_{index}"]
    plate = m(box(-half - 0.6, driver.bottom, -half, driver.top))
    labels = {"N": ("TopMetal1", box(node.left, node.top - 2.0, node.right, node.top)),
              "G": ("Metal3", gate_pin), "W": ("Metal1", side_of(mp_body, outer)), "B": ("Metal5", plate)}
    return {"mn": pn, "mn_guard": mn_guard, "vout": vout, "trunk": trunk, "labels": labels}


def build(sizing=SIZING):
    """{part: cell} of every part, each in a layout of its own; LayoutError or KitError names what is wrong."""
    devices, path = read_sizing(sizing)
    well = well_bias(devices, path)
    core, _ = pump_core(devices, path, well=well.dbbox())
    return {"pump_core": core, "well_bias": well}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the doubler's parts from its sizing into GDS files.")
    parser.add_argument("parts", nargs="*", help=f"parts to write (default: {', '.join(PARTS)})")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="the doubler's sizing")
    parser.add_argument("--out", type=folder, default="build/gds", help="folder of the GDS files")
    options = parser.parse_args(argv)
    unknown = [name for name in options.parts if name not in PARTS]
    if unknown:
        parser.error(f"no part {', '.join(unknown)}; the parts are {', '.join(PARTS)}")

    # draw every part before any file is written
    try:
        cells = build(options.sizing)
    except (LayoutError, KitError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    for name in options.parts or PARTS:
        path = options.out / f"{name}.gds"
        replace(path, cells[name].layout().write)
        area = cells[name].dbbox()
        print(f"drew {name} ({area.width():.2f} x {area.height():.2f} um, {area.area() / 1e6:.4f} mm2) into {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
