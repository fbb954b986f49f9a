"""Two-input NOR of lv devices"""

import klayout.db as db

from . import draw, kit
from .inverter import (GAP, WIRE, cell_name, check_sizes, clearance, device, finish, fits, gate_pad, place, ring_row,
                       row, supply)

PINS = ("A", "B", "Y", "VDD", "VSS")
COLUMN_SPACE = 0.5  # um between the gate bars of the A and B columns


def nor2(n_width, p_width, length, n_fingers=1, p_fingers=1, *, layout=None, name=None, rings=True):
    """A two-input NOR of lv devices, widths and length in um, with pins A B Y VDD VSS on Metal2.

    The NMOS of A and B are in parallel side by side at the bottom of the row.
    The PMOS of A (at VDD) and of B (at the output) are in series above them,
    joined by the inner node X. With rings=False the devices, their wiring
    and the rails are drawn alone, as for inverter."""
    check_sizes(n_width, p_width, length, n_fingers, p_fingers)
    heights = row()
    cell = kit.new_cell(name or cell_name("nor2", n_width, p_width, length, n_fingers, p_fingers), layout)
    nmos = device(cell, "lv_nmos", n_width, length, n_fingers)
    pmos = device(cell, "lv_pmos", p_width, length, p_fingers)

    # place the A column on the left and the B column on the right, every PMOS mirrored with its drain down
    pitch = max(nmos.cell.bbox().width(), pmos.cell.bbox().width()) + kit.to_nm(COLUMN_SPACE)
    na = place(cell, nmos, 0, bottom=heights.n_window[0])
    nb = place(cell, nmos, pitch, bottom=heights.n_window[0])
    pa = place(cell, pmos, 0, top=heights.p_window[1])
    pb = place(cell, pmos, pitch, top=heights.p_window[1])
    fits(na, heights.n_window, "NMOS")
    fits(pa, heights.p_window, "PMOS")

    # join the A gates on their left bars and the B gates on their right bars
    size = kit.to_nm(WIRE)
    left = min(na.buses.left, pa.buses.left) - clearance() - size
    right = max(nb.buses.right, pb.buses.right) + clearance()
    low, high = gate_pad(cell, na.gate, left), gate_pad(cell, pa.gate, left)
    a = draw.rect(cell, "Metal2", db.Box(low.left, low.bottom, low.right, high.top))
    low, high = gate_pad(cell, nb.right_gate, right), gate_pad(cell, pb.right_gate, right)
    b = draw.rect(cell, "Metal2", db.Box(low.left, low.bottom, low.right, high.top))

    # join both NMOS drains and run the output up to the drain of the B PMOS
    draw.rect(cell, "Metal2", db.Box(na.drain.left, na.drain.bottom, nb.drain.right, na.drain.top))
    start = max(nb.drain.left, pb.drain.left)
    y = draw.rect(cell, "Metal2", db.Box(start, nb.drain.bottom, start + size, pb.drain.top))

    # run the inner node X between the columns, from the A drain below to the B source above
    middle = draw.snap((pa.buses.right + pb.buses.left) // 2)
    column = db.Box(middle - size // 2, pa.drain.bottom, middle - size // 2 + size, pb.source.top)
    draw.rect(cell, "Metal2", column)
    draw.rect(cell, "Metal2", db.Box(pa.drain.left, pa.drain.bottom, column.right, pa.drain.top))
    draw.rect(cell, "Metal2", db.Box(column.left, pb.source.bottom, pb.source.right, pb.source.top))

    # run the sources to the rails, then label the inputs and the output
    for bus in (na.source, nb.source, pa.source):
        supply(cell, bus, heights, rings)
    for box, pin in ((a, "A"), (b, "B"), (y, "Y")):
        draw.pin(cell, "Metal2", box, pin)

    content = finish(cell, heights)
    if rings:
        gap = kit.to_nm(GAP)
        ring_row(cell, content.left - gap, content.right + gap, heights)
    return cell
