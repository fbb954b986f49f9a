"""Drawing helpers in database units"""

import klayout.db as db

from . import kit


def shapes(cell, name):
    layout = cell.layout()
    return cell.shapes(layout.layer(*kit.layer(name)))


def rect(cell, name, box):
    shapes(cell, name).insert(box)
    return box


def snap(value, step=5):
    return int(value // step * step)


def cut_edges(low, high, size, space):
    """Lower edges of the most cuts of one size that fit between low and high, centred."""
    pitch = size + space
    count = (high - low + space) // pitch
    if count < 1:
        return []
    used = count * pitch - space
    first = low + snap((high - low - used) // 2)
    return [first + index * pitch for index in range(count)]


def cut_array(cell, name, box, size, space, enclosure):
    """Fill a box with square cuts, each at least `enclosure` inside it; returns how many."""
    inner = box.enlarged(-enclosure, -enclosure)
    if inner.width() < size or inner.height() < size:
        return 0
    target = shapes(cell, name)
    count = 0
    for x in cut_edges(inner.left, inner.right, size, space):
        for y in cut_edges(inner.bottom, inner.top, size, space):
            target.insert(db.Box(x, y, x + size, y + size))
            count += 1
    return count


def pin(cell, metal, box, name):
    """A pin shape and its label on a metal layer."""
    shapes(cell, f"{metal}.pin").insert(box)
    shapes(cell, f"{metal}.text").insert(db.Text(name, db.Trans(box.center().x, box.center().y)))


def pins(cell, metals=("Metal1", "Metal2")):
    """[(metal, label, pin box in nm)] of a cell's own labelled pins on the given metals."""
    found = []
    for metal in metals:
        boxes = [shape.bbox() for shape in shapes(cell, f"{metal}.pin").each()]
        for shape in shapes(cell, f"{metal}.text").each(db.Shapes.STexts):
            where = db.Point() + shape.text.trans.disp
            found += [(metal, shape.text.string, pin) for pin in boxes if pin.contains(where)]
    return found


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.layer(name))))
