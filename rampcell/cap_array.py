"""Arrays of cap_cmim units"""

import math
import numbers

import klayout.db as db

from . import draw, kit, rules

PINS = ("PLUS", "MINUS")
PCELL = "cmim"


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{name} {value!r}: an array needs a whole number of {name}, at least 1")
    return int(value)


def least_side():
    """Least unit side, in um, at which the cmim PCell's TopMetal1 plate meets TM1.a.

    The PCell covers its TopVia1 cuts with the plate. With one cut per row the
    plate is narrower than TM1.a allows, so a unit needs two."""
    return 2 * kit.rule("Mim_d") + 2 * kit.rule("TV1_a") + rules.CMIM_VIA_SPACE


def _side(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"unit {name} {value!r} is not a positive length in um")
    value = float(value)
    if not rules.on_grid(value):
        raise ValueError(f"grid: unit {name} {value:g} um is not on the {rules.grid() * 1000:g} nm grid")
    least = least_side()
    if value < least - 1e-9:
        raise ValueError(f"TM1.a: unit {name} {value:g} um is under {least:g} um, the least at which the "
                         f"cmim PCell's top plate is {kit.rule('TM1_a'):g} um wide")
    return value


def check(rows, columns, unit_w, unit_l):
    """(rows, columns, unit_w, unit_l), or ValueError naming the broken rule. Nothing is drawn."""
    rows, columns = _count("rows", rows), _count("columns", columns)
    unit_w, unit_l = _side("width", unit_w), _side("length", unit_l)
    area = unit_w * unit_l
    if area > kit.rule("Mim_g") + 1e-9:
        raise ValueError(f"MIM.g: a unit of {unit_w:g} x {unit_l:g} um has {area:g} um2, "
                         f"over the kit's {kit.rule('Mim_g'):g} um2 per device")
    return rows, columns, unit_w, unit_l


def nominal_pf(rows, columns, unit_w, unit_l):
    """Capacitance of the array in pF from the kit's area and perimeter values, without wiring."""
    rows, columns, unit_w, unit_l = check(rows, columns, unit_w, unit_l)
    area, perimeter = kit.quantity("cmim_caspec"), kit.quantity("cmim_cpspec")
    unit = area * unit_w * unit_l * 1e-12 + perimeter * 2 * (unit_w + unit_l) * 1e-6
    return rows * columns * unit * 1e12


def cap_array(rows, columns, unit_w, unit_l, *, layout=None, name=None):
    """An array of cap_cmim units, unit_w and unit_l in um, with pins PLUS and MINUS on metal.

    The units are spaced so that their Metal5 bottom plates abut, and one
    Metal5 sheet under the array ties them (MINUS). One TopMetal1 sheet over the
    array ties the top plates (PLUS) and lies over the Metal5 sheet."""
    rows, columns, unit_w, unit_l = check(rows, columns, unit_w, unit_l)
    cell = kit.new_cell(name or f"cap_array_{rows}x{columns}_{unit_w:g}x{unit_l:g}".replace(".", "p"), layout)
    layout = cell.layout()
    library = kit.library()

    # one unit, placed on a pitch of twice the Metal5 enclosure
    unit = layout.create_cell(PCELL, library.name(), {"w": f"{unit_w:g}u", "l": f"{unit_l:g}u"})
    if unit is None:
        raise kit.KitError(f"the {library.name()} library has no PCell {PCELL}")
    enclosure = kit.to_nm(kit.rule("Mim_c"))
    pitch_x, pitch_y = kit.to_nm(unit_w) + 2 * enclosure, kit.to_nm(unit_l) + 2 * enclosure
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(), db.Vector(pitch_x, 0), db.Vector(0, pitch_y),
                                 columns, rows))

    # bottom plates on one Metal5 sheet
    mim = draw.region(cell, "MIM").bbox()
    plate = draw.region(unit, "TopMetal1").bbox()
    if mim.empty() or plate.empty():
        raise kit.KitError(f"the {PCELL} PCell drew no MIM or no TopMetal1 top plate")
    sheet = draw.rect(cell, "Metal5", mim.enlarged(enclosure, enclosure))

    # top plates on one TopMetal1 sheet, from the first unit's plate to the last
    top = draw.rect(cell, "TopMetal1", db.Box(plate.left, plate.bottom, (columns - 1) * pitch_x + plate.right,
                                              (rows - 1) * pitch_y + plate.top))

    # pins: MINUS on the Metal5 margin below the array, PLUS on the first unit's plate
    draw.pin(cell, "Metal5", db.Box(sheet.left, sheet.bottom, sheet.right, mim.bottom), "MINUS")
    draw.pin(cell, "TopMetal1", db.Box(top.left, top.bottom, top.left + plate.width(), top.bottom + plate.height()),
             "PLUS")
    return cell
