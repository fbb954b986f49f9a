"""CMOS inverter of lv devices"""

import dataclasses
import functools
import re

import klayout.db as db

from . import draw, kit
from .switch import check, switch
from .tap_ring import DEFAULT_WIDTH as RING_WIDTH
from .tap_ring import draw_ring, well_margin

# Every gate is drawn in a row of this height, VSS rail at the bottom and
# VDD rail at the top, so gates of any size up to MAX_FINGER abut.
HEIGHT = 15.89  # um
MAX_FINGER = 2.0  # um, the widest finger that fits the row
RAIL = 0.5  # um, Metal2 over the guard rings' outer sides
GAP = 0.5  # um, device to body ring and ring to ring, as switch leaves it
STRAP = 0.3  # um, source and drain buses
WIRE = 0.3  # um, Metal2 lines between the devices
EDGE = 0.15  # um from the outermost metal to the cell's side
PINS = ("A", "Y", "VDD", "VSS")


@dataclasses.dataclass(frozen=True)
class Row:
    """Heights of a gate's row in nm, from the bottom of the VSS rail."""
    height: int
    rail: int
    ring: int
    n_window: tuple  # bottom and top of the space that holds the NMOS
    p_window: tuple
    n_body: tuple  # inner edges of the NMOS body ring's bottom and top sides
    p_body: tuple
    n_guard: tuple  # outer edges of the NMOS guard ring's bottom and top sides
    p_guard: tuple
    well: tuple  # n-well of the PMOS and their body ring


@functools.cache
def row():
    """The row's heights from the kit's rules; KitError where they no longer give HEIGHT."""
    ring, gap = kit.to_nm(RING_WIDTH), kit.to_nm(GAP)
    ptap, ntap = well_margin("ptap"), well_margin("ntap")
    pair = ring + ptap + gap + ntap + ring
    window = kit.to_nm(MAX_FINGER) + 2 * (kit.to_nm(kit.rule("Mn_b")) + kit.to_nm(STRAP))

    # stack the NMOS and its rings from the bottom, then the PMOS and theirs
    n_body = (pair, pair + gap + window + gap)
    n_guard = (0, n_body[1] + pair)
    p_bottom = n_guard[1] + ntap + gap + ptap
    p_body = (p_bottom + pair, p_bottom + pair + gap + window + gap)
    p_guard = (p_bottom, p_body[1] + pair)
    height = p_guard[1]
    if height != kit.to_nm(HEIGHT):
        raise kit.KitError(f"the kit's rules give a row of {height * kit.DBU:g} um, not the {HEIGHT:g} um "
                           "that the gates are drawn to")
    return Row(height=height, rail=kit.to_nm(RAIL), ring=ring,
               n_window=(n_body[0] + gap, n_body[1] - gap), p_window=(p_body[0] + gap, p_body[1] - gap),
               n_body=n_body, p_body=p_body, n_guard=n_guard, p_guard=p_guard,
               well=(p_body[0] - ring - ntap, p_body[1] + ring + ntap))


def check_sizes(n_width, p_width, length, n_fingers, p_fingers):
    """ValueError naming the broken rule where a gate's devices can't be drawn in the row."""
    check("lv_nmos", n_width, length, n_fingers)
    check("lv_pmos", p_width, length, p_fingers)
    for label, width, fingers in (("NMOS", n_width, n_fingers), ("PMOS", p_width, p_fingers)):
        finger = width / fingers
        if finger > MAX_FINGER + 1e-9:
            raise ValueError(f"row height: the {label} finger of {finger:g} um is over the {MAX_FINGER:g} um "
                             f"that fits between rails {HEIGHT:g} um apart; use more fingers")


@dataclasses.dataclass(frozen=True)
class Device:
    """A bare device from switch, with its pins' boxes and without their labels."""
    cell: db.Cell
    gate: db.Box  # left side bar of the gate's Metal1
    source: db.Box
    drain: db.Box


@dataclasses.dataclass(frozen=True)
class Placed:
    """A device placed in a gate, its boxes in the gate's coordinates."""
    bbox: db.Box
    gate: db.Box
    source: db.Box
    drain: db.Box

    @property
    def right_gate(self):
        return db.Box(self.bbox.right - self.gate.width(), self.gate.bottom, self.bbox.right, self.gate.top)

    @property
    def buses(self):
        return self.source + self.drain


def device(cell, kind, width, length, fingers, gate="both"):
    """Draw a bare device for a gate and take the labels off its pins."""
    drawn = switch(kind, width, length, fingers, layout=cell.layout(), name=f"{cell.name}_{kind}",
                   rings=False, strap=STRAP, gate=gate)

    # read the pin boxes, then clear the device's own pins and labels
    boxes = {name: pin for _, name, pin in draw.pins(drawn)}
    for metal in ("Metal1", "Metal2"):
        draw.shapes(drawn, f"{metal}.pin").clear()
        draw.shapes(drawn, f"{metal}.text").clear()
    return Device(drawn, boxes["G"], boxes["S"], boxes["D"])


def place(cell, bare, left, bottom=None, top=None):
    """Place a device with its left side at x, and its bottom at y or, mirrored, its top at y (nm)."""
    box = bare.cell.bbox()
    if top is None:
        trans = db.Trans(left - box.left, bottom - box.bottom)
    else:
        trans = db.Trans(db.Trans.M0, left - box.left, top + box.bottom)
    cell.insert(db.CellInstArray(bare.cell.cell_index(), trans))
    return Placed(box.transformed(trans), bare.gate.transformed(trans), bare.source.transformed(trans),
                  bare.drain.transformed(trans))


def fits(placed, window, label):
    """KitError where a PCell drew a device taller than its window."""
    if placed.bbox.bottom < window[0] or placed.bbox.top > window[1]:
        raise kit.KitError(f"the {label} drawn is {placed.bbox.height() * kit.DBU:g} um high, over the "
                           f"{(window[1] - window[0]) * kit.DBU:g} um that the row holds")


def gate_pad(cell, bar, left):
    """A Metal1 to Metal2 pad at x (nm) beside a gate's side bar, joined to it on Metal1; returns the pad."""
    size = kit.to_nm(WIRE)
    middle = draw.snap(bar.center().y)
    pad = db.Box(left, middle - size // 2, left + size, middle + size // 2)
    draw.rect(cell, "Metal1", db.Box(min(bar.left, pad.left), pad.bottom, max(bar.right, pad.right), pad.top))
    draw.rect(cell, "Metal2", pad)
    vias(cell, pad)
    return pad


def vias(cell, box):
    """Fill a box with Via1 cuts, each 50 nm inside it."""
    size, space, enclosure = (kit.to_nm(kit.rule(name)) for name in ("V1_a", "V1_b", "V1_c1"))
    return draw.cut_array(cell, "Via1", box, size, space, enclosure)


def clearance():
    """Metal2 space from a pad or line to a device's buses, as for wide metal."""
    return kit.to_nm(kit.rule("Mn_e"))


def supply(cell, bus, heights, rings):
    """Run a source bus to its rail on Metal2, with vias down to the body ring it crosses."""
    if bus.center().y < heights.height // 2:
        stub = db.Box(bus.left, heights.rail, bus.right, bus.top)
        side = db.Box(bus.left, heights.n_body[0] - heights.ring, bus.right, heights.n_body[0])
    else:
        stub = db.Box(bus.left, bus.bottom, bus.right, heights.height - heights.rail)
        side = db.Box(bus.left, heights.p_body[1], bus.right, heights.p_body[1] + heights.ring)
    draw.rect(cell, "Metal2", stub)
    if rings:
        vias(cell, side)


def finish(cell, heights):
    """Move the wired devices in from the cell's left side, then draw the rails, the PMOS well and their pins."""
    content = cell.bbox()
    edge = kit.to_nm(EDGE)
    cell.transform(db.Trans(edge - content.left, 0))
    width = content.width() + 2 * edge

    # draw the rails and the well across the whole width, so gates abut
    vss = draw.rect(cell, "Metal2", db.Box(0, 0, width, heights.rail))
    vdd = draw.rect(cell, "Metal2", db.Box(0, heights.height - heights.rail, width, heights.height))
    draw.rect(cell, "NWell", db.Box(0, heights.well[0], width, heights.well[1]))
    draw.pin(cell, "Metal2", vss, "VSS")
    draw.pin(cell, "Metal2", vdd, "VDD")
    return db.Box(edge, 0, width - edge, heights.height)


def ring_row(cell, left, right, heights):
    """Both pairs of rings round a row's devices between x left and right (nm), tied to rails drawn across them.

    The NMOS body ring is tied to the VSS rail and to the PMOS guard ring on
    the left, and the PMOS body ring to the VDD rail and to the NMOS guard
    ring on the right, on Metal2."""
    ring, gap = heights.ring, kit.to_nm(GAP)
    between = well_margin("ptap") + gap + well_margin("ntap")

    # ring the NMOS with a ptap body ring and an ntap guard ring in its own n-well
    n_body = draw_ring(cell, "ptap", db.Box(left, heights.n_body[0], right, heights.n_body[1]), RING_WIDTH, None)
    guard = draw_ring(cell, "ntap", n_body.enlarged(between), RING_WIDTH, None)

    # ring the PMOS with an ntap body ring in their well and a ptap guard ring
    p_body = draw_ring(cell, "ntap", db.Box(left, heights.p_body[0], right, heights.p_body[1]), RING_WIDTH, None)
    draw.rect(cell, "NWell", p_body.enlarged(well_margin("ntap")))
    draw_ring(cell, "ptap", p_body.enlarged(between), RING_WIDTH, None)

    # draw the rails across the guard rings
    draw.rect(cell, "Metal2", db.Box(guard.left, 0, guard.right, heights.rail))
    draw.rect(cell, "Metal2", db.Box(guard.left, heights.height - heights.rail, guard.right, heights.height))

    # tie each rail to the rings of its net, with a via on a side of each ring
    size = kit.to_nm(WIRE)
    vss_sides = (heights.n_body[0] - ring, heights.n_body[1], heights.p_guard[0])
    vdd_sides = (heights.n_guard[1] - ring, heights.p_body[0] - ring, heights.p_body[1])
    for column, low, high, sides in ((left - ring // 2, 0, heights.p_guard[0] + ring, vss_sides),
                                     (right + ring // 2, heights.n_guard[1] - ring, heights.height, vdd_sides)):
        tie = draw.rect(cell, "Metal2", db.Box(column - size // 2, low, column - size // 2 + size, high))
        for bottom in sides:
            vias(cell, db.Box(tie.left, bottom, tie.right, bottom + ring))


def cell_name(prefix, n_width, p_width, length, n_fingers, p_fingers):
    return re.sub(r"\W", "p", f"{prefix}_n{n_width:g}x{n_fingers}_p{p_width:g}x{p_fingers}_l{length:g}")


def inverter(n_width, p_width, length, n_fingers=1, p_fingers=1, *, layout=None, name=None, rings=True):
    """A CMOS inverter of an lv NMOS and an lv PMOS, widths and length in um, with pins A Y VDD VSS on Metal2.

    The NMOS sits at the bottom of the row with its source on VSS, the PMOS
    mirrored above it with its source on VDD. With rings=False the devices,
    their wiring and the rails are drawn alone, for a row whose rings are
    drawn round all of its gates."""
    check_sizes(n_width, p_width, length, n_fingers, p_fingers)
    heights = row()
    cell = kit.new_cell(name or cell_name("inverter", n_width, p_width, length, n_fingers, p_fingers), layout)

    # place the NMOS on the bottom of its window, the PMOS mirrored on the top of its own
    nmos = place(cell, device(cell, "lv_nmos", n_width, length, n_fingers, "source"), 0, bottom=heights.n_window[0])
    pmos = place(cell, device(cell, "lv_pmos", p_width, length, p_fingers, "source"), 0, top=heights.p_window[1])
    fits(nmos, heights.n_window, "NMOS")
    fits(pmos, heights.p_window, "PMOS")

    # Join the gates on the left and the drains on the right. The input enters on the far side
    # from the output and the gates are contacted under the source buses, because an input that
    # runs beside the output adds its Miller charge to a delay cell's small load.
    left = min(nmos.buses.left, pmos.buses.left) - clearance() - kit.to_nm(WIRE)
    low, high = gate_pad(cell, nmos.gate, left), gate_pad(cell, pmos.gate, left)
    a = draw.rect(cell, "Metal2", db.Box(low.left, low.bottom, low.right, high.top))
    end = min(nmos.drain.right, pmos.drain.right)
    y = draw.rect(cell, "Metal2", db.Box(end - kit.to_nm(WIRE), nmos.drain.bottom, end, pmos.drain.top))
    draw.pin(cell, "Metal2", a, "A")
    draw.pin(cell, "Metal2", y, "Y")

    # run the sources to the rails
    supply(cell, nmos.source, heights, rings)
    supply(cell, pmos.source, heights, rings)

    content = finish(cell, heights)
    if rings:
        gap = kit.to_nm(GAP)
        ring_row(cell, content.left - gap, content.right + gap, heights)
    return cell
