"""Wide MOS switch inside its body tap ring and guard ring"""

import dataclasses
import math
import numbers
import re

import klayout.db as db

from . import draw, kit, rules
from .tap_ring import DEFAULT_WIDTH as RING_WIDTH
from .tap_ring import check_width, draw_ring, well_margin


@dataclasses.dataclass(frozen=True)
class Device:
    pcell: str
    model: str
    channel: str  # "n" or "p"
    rated_length: float  # um, 0 where the kit's own least length is the rated one
    rated_source: str = ""

    @property
    def hv(self):
        return self.rated_length > 0


KINDS = {
    "hv_nmos": Device("nmosHV", "sg13_hv_nmos", "n", rules.HV_NMOS_MIN_L, "SG13G2 Process Specification, section HV-NMOS"),
    "hv_pmos": Device("pmosHV", "sg13_hv_pmos", "p", rules.HV_PMOS_MIN_L, "SG13G2 Process Specification, section HV-PMOS"),
    "lv_nmos": Device("nmos", "sg13_lv_nmos", "n", 0.0),
    "lv_pmos": Device("pmos", "sg13_lv_pmos", "p", 0.0),
}

PINS = ("D", "G", "S", "B", "GR")
GATE_ENDS = ("both", "source")
PAD_SIDES = {None: (), "left": (0,), "right": (1,), "both": (0, 1)}
SMALL_FINGER = 0.30  # um
PAD = 1000  # nm, length of a gate pad along its bar


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} {value!r} is not a positive length in um")
    return float(value)


def check(kind, w, l, fingers):
    """The device of a switch, or ValueError naming the broken rule. Nothing is drawn."""
    if kind not in KINDS:
        raise ValueError(f"device kind {kind!r} is not one of {', '.join(KINDS)}")
    device = KINDS[kind]
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
        raise ValueError(f"fingers {fingers!r}: a switch needs a whole number of fingers, at least 1")
    w, l = _number("width", w), _number("length", l)
    step = rules.grid() * 1000

    # length: grid, the kit's least, the rated least of an hv device
    if not rules.on_grid(l):
        raise ValueError(f"grid: length {l:g} um is not on the {step:g} nm grid")
    least = kit.rule(f"{device.pcell}_minL")
    if l < least - 1e-9:
        raise ValueError(f"{device.pcell}_minL: length {l:g} um is under the kit's {least:g} um")
    if l < device.rated_length - 1e-9:
        raise ValueError(f"{device.rated_source}: an {kind} length of {l:g} um is under its rated "
                         f"{device.rated_length:g} um")

    # width: grid, each finger on the grid and no narrower than the kit allows
    if not rules.on_grid(w):
        raise ValueError(f"grid: width {w:g} um is not on the {step:g} nm grid")
    finger = w / fingers
    if not rules.on_grid(finger):
        raise ValueError(f"grid: width {w:g} um does not divide into {fingers} fingers on the {step:g} nm grid")
    least = kit.rule(f"{device.pcell}_minW")
    if finger < least - 1e-9:
        raise ValueError(f"{device.pcell}_minW: a finger of {finger:g} um is under the kit's {least:g} um")
    if finger < SMALL_FINGER and round(finger * 1000) % 10:
        raise ValueError(f"{device.pcell} PCell: a finger of {finger:g} um, under {SMALL_FINGER:g} um, "
                         "must be a multiple of 10 nm or the PCell draws it without contacts")
    return device


def _boxes(cell, name):
    return sorted((polygon.bbox() for polygon in draw.region(cell, name).merged().each()), key=lambda box: box.left)


def _cell_name(kind, w, l, fingers):
    return re.sub(r"\W", "p", f"switch_{kind}_w{w:g}_l{l:g}_nf{fingers}")


def switch(kind, w, l, fingers, *, layout=None, name=None, strap=1.0, gap=0.5, ring_width=RING_WIDTH, rings=True,
           gate="both", gate_pads=None):
    """A wide switch of one SG13_dev PCell, w and l in um, with pins D G S B GR on metal.

    Source and drain fingers are strapped on Metal1 and Metal2 to buses below
    (S) and above (D) the device; the gate is contacted at both ends. The body
    tap ring is of the device's own kind and the guard ring of the other. With
    rings=False the device is drawn with its pins D G S alone, for a cell that
    places its own ring around it. With gate="source" the gate is contacted
    only at its end under the source bus and joined on the left side alone, so
    no gate metal runs beside a drain column or under the drain bus. With
    gate_pads "left", "right" or "both", those side bars of the gate also
    carry Via1 and a Metal2 pad, which is the G pin, so a block can reach the
    gate over the rings."""
    device = check(kind, w, l, fingers)
    check_width(ring_width)
    if gate not in GATE_ENDS:
        raise ValueError(f"gate {gate!r} is not one of {', '.join(map(repr, GATE_ENDS))}")
    if gate_pads not in PAD_SIDES:
        raise ValueError(f"gate_pads {gate_pads!r} is not one of {', '.join(map(repr, PAD_SIDES))}")
    if gate == "source" and gate_pads in ("right", "both"):
        raise ValueError(f"gate_pads {gate_pads!r}: a gate contacted at its source end has a left bar only")

    # buses no narrower than Metal2 allows, rings clear of thick oxide and implants
    least = {"strap": ("Mn.a", kit.rule("Mn_a")), "gap": ("TGO.b", kit.rule("TGO_b") + kit.rule("pSD_c1"))}
    for label, value in (("strap", strap), ("gap", gap)):
        if not rules.on_grid(_number(label, value)):
            raise ValueError(f"grid: {label} {value:g} um is not on the {rules.grid() * 1000:g} nm grid")
        rule, smallest = least[label]
        if value < smallest - 1e-9:
            raise ValueError(f"{rule}: {label} {value:g} um is under {smallest:g} um")
    cell = kit.new_cell(name or _cell_name(kind, w, l, fingers), layout)
    layout = cell.layout()
    library = kit.library()

    # place the device
    pcell = layout.create_cell(device.pcell, library.name(), {"w": f"{w:g}u", "l": f"{l:g}u", "ng": fingers})
    if pcell is None:
        raise kit.KitError(f"the {library.name()} library has no PCell {device.pcell}")
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    active = draw.region(pcell, "Activ").bbox()
    gates = _boxes(pcell, "GatPoly")
    columns = _boxes(pcell, "Metal1")
    if len(gates) != fingers or len(columns) != fingers + 1:
        raise kit.KitError(f"the {device.pcell} PCell drew {len(gates)} gates and {len(columns)} source and "
                           f"drain columns for {fingers} fingers")

    nm = {name: kit.to_nm(kit.rule(name)) for name in
          ("Cnt_a", "Cnt_b", "Cnt_d", "Gat_c", "M1_b", "V1_a", "V1_b", "V1_c", "V1_c1", "Mn_b", "TGO_c",
           "pSD_c", "pSD_i", "pSD_i1")}

    # widen the columns for Via1, and lengthen them for one cut and M1.d's least area
    width = max(columns[0].width(), nm["V1_a"] + 2 * nm["V1_c"])
    area = round(kit.rule("M1_d") / kit.DBU ** 2)
    length = max(active.height(), nm["V1_a"] + 2 * nm["V1_c1"], -(-area // width // 10) * 10)
    low = active.bottom - draw.snap((length - active.height()) // 2)
    high = low + length
    straps = []
    for column in columns:
        middle = column.center().x
        straps.append(db.Box(middle - width // 2, low, middle - width // 2 + width, high))

    # gate strips below and above, poly with contacts under Metal1
    strip = nm["Cnt_a"] + 2 * nm["Cnt_d"]
    bottom_top = min(active.bottom - nm["Gat_c"], low - nm["M1_b"])
    top_bottom = max(active.top + nm["Gat_c"], high + nm["M1_b"])
    # A pad's Metal2 must keep Mn.b from the buses, which reach the outer straps' edges.
    reach = max(nm["M1_b"], nm["Mn_b"]) if gate_pads else nm["M1_b"]
    side = straps[0].left - reach - strip, straps[-1].right + reach + strip
    gate_metal = db.Region()
    # a strip at least one contact wide, where a single short gate is narrower
    left, right = gates[0].left, gates[-1].right
    if right - left < strip:
        left = draw.snap((left + right - strip) // 2)
        right = left + strip
    strips = [(bottom_top - strip, bottom_top), (top_bottom, top_bottom + strip)]
    bars = [side[0], side[1] - strip]
    if gate == "source":
        # the strip under the source bus alone, its left end the whole join
        strips, bars = strips[:1], bars[:1]
        top_bottom = bottom_top - strip
    for y0, y1 in strips:
        bar = db.Box(left, y0, right, y1)
        draw.rect(cell, "GatPoly", bar)
        for gate in gates:
            reach = db.Box(gate.left, y1, gate.right, gate.bottom) if y1 <= gate.bottom else \
                db.Box(gate.left, gate.top, gate.right, y0)
            if reach.height() > 0:
                draw.rect(cell, "GatPoly", reach)
        draw.cut_array(cell, "Cont", bar, nm["Cnt_a"], nm["Cnt_b"], nm["Cnt_d"])
        gate_metal.insert(db.Box(side[0], y0, side[1], y1))
    for x0 in bars:
        gate_metal.insert(db.Box(x0, bottom_top - strip, x0 + strip, top_bottom + strip))
    draw.shapes(cell, "Metal1").insert(gate_metal.merged())

    # source and drain straps on Metal1 and Metal2, buses on Metal2
    bus = kit.to_nm(strap)
    source_top = low - nm["Mn_b"]
    source_bus = db.Box(straps[0].left, source_top - bus, straps[-1].right, source_top)
    drain_bus = db.Box(straps[0].left, high + nm["Mn_b"], straps[-1].right, high + nm["Mn_b"] + bus)
    for index, box in enumerate(straps):
        draw.rect(cell, "Metal1", box)
        reach = source_bus.bottom if index % 2 == 0 else drain_bus.top
        draw.rect(cell, "Metal2", db.Box(box.left, min(box.bottom, reach), box.right, max(box.top, reach)))
        cuts = db.Box(box.left, box.bottom + nm["V1_c1"] - nm["V1_c"], box.right, box.top - nm["V1_c1"] + nm["V1_c"])
        draw.cut_array(cell, "Via1", cuts, nm["V1_a"], nm["V1_b"], nm["V1_c"])
    draw.rect(cell, "Metal2", source_bus)
    draw.rect(cell, "Metal2", drain_bus)

    # thick oxide over an hv device and its gate strips
    poly = draw.region(cell, "GatPoly").bbox()
    if device.hv:
        draw.rect(cell, "ThickGateOx", (poly + active).enlarged(nm["TGO_c"]))

    # p implant over a PMOS and its gate strips
    if device.channel == "p":
        enclosure = max(nm["pSD_c"], nm["pSD_i1"] if device.hv else nm["pSD_i"])
        draw.rect(cell, "pSD", active.enlarged(enclosure) + poly)

    # pins of the device
    draw.pin(cell, "Metal2", source_bus, "S")
    draw.pin(cell, "Metal2", drain_bus, "D")
    bar_boxes = [db.Box(x0, bottom_top - strip, x0 + strip, top_bottom + strip) for x0 in bars]
    if gate_pads:
        # A short pad at the bar's middle runs beside the outer columns for as little as it can.
        for bar in (bar_boxes[side] for side in PAD_SIDES[gate_pads]):
            middle = draw.snap(bar.center().y)
            pad = db.Box(bar.left, middle - PAD // 2, bar.right, middle + PAD // 2)
            draw.rect(cell, "Metal2", pad)
            draw.cut_array(cell, "Via1", pad, nm["V1_a"], nm["V1_b"], (pad.width() - nm["V1_a"]) // 2)
            draw.pin(cell, "Metal2", pad, "G")
    else:
        draw.pin(cell, "Metal1", bar_boxes[0], "G")
    if not rings:
        return cell

    # body tap ring, then the guard ring of the other kind
    core = cell.bbox()
    body_kind, guard_kind = ("ptap", "ntap") if device.channel == "n" else ("ntap", "ptap")
    space = kit.to_nm(gap)
    body = draw_ring(cell, body_kind, core.enlarged(space), ring_width, "B")
    if device.channel == "p":
        draw.rect(cell, "NWell", body.enlarged(well_margin("ntap")))
    guard_inner = body.enlarged(well_margin(body_kind) + space + well_margin(guard_kind))
    draw_ring(cell, guard_kind, guard_inner, ring_width, "GR")
    return cell
