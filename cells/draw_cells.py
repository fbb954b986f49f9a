"""Test cells of the primitives"""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from rampcell import KitError, cap_array, draw, inverter, kit, nor2, route, switch, tap_ring
from rampcell.tap_ring import well_margin
from rampcell.output import folder, replace

TEST_CELLS = {
    "test_switch_hv_nmos": lambda name: switch("hv_nmos", 60, 0.6, 10, name=name),
    "test_switch_hv_pmos": lambda name: switch("hv_pmos", 20, 0.5, 10, name=name),
    "test_switch_lv_nmos": lambda name: switch("lv_nmos", 20, 0.13, 10, name=name),
    "test_switch_lv_pmos": lambda name: switch("lv_pmos", 40, 0.13, 20, name=name),
    # fingers at the kit's least widths, and either side of the 0.43 um under which
    # a source or drain column must be lengthened for M1.d
    "test_switch_lv_nmos_0p15": lambda name: switch("lv_nmos", 0.6, 0.13, 4, name=name),
    "test_switch_hv_pmos_0p30": lambda name: switch("hv_pmos", 1.2, 0.5, 4, name=name),
    "test_switch_lv_pmos_0p42": lambda name: switch("lv_pmos", 1.68, 0.13, 4, name=name),
    "test_switch_hv_nmos_0p44": lambda name: switch("hv_nmos", 1.76, 0.6, 4, name=name),
    "test_tap_ring_p": lambda name: ringed_device("lv_nmos", "ptap", name),
    "test_tap_ring_n": lambda name: ringed_device("lv_pmos", "ntap", name),
    "test_cap_array": lambda name: ringed_array(name),
    "test_inverter": lambda name: inverter(**gate_sizes(["DL1_02_N"], ["DL1_02_P"]), name=name),
    "test_nor2": lambda name: nor2(**gate_sizes(["NO1_NA", "NO1_NB"], ["NO1_PA", "NO1_PB"]), name=name),
    "test_route": lambda name: routed_switch(name),
}
RING_GAP = 1.0  # um from the array's Metal5 to its ptap ring
DEVICE_GAP = 0.5  # um from a small device's metal to its tap ring, as switch leaves it
WIRE_WIDTHS = {"Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3, "TopMetal1": 2.5, "TopMetal2": 2.0}
SIZING = Path(__file__).resolve().parents[1] / "design" / "doubler" / "sizing.toml"
BLOCK = "cp_doubler"


def doubler_devices(names, path=None):
    """{name: (kind, w, l, fingers)} of devices in the doubler's sizing; ValueError naming what is wrong."""
    path = path or SIZING
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"cannot read the sizing {path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"the sizing {path} is no valid TOML: {error}") from None
    block = data.get(BLOCK)
    entries = block.get("device") if isinstance(block, dict) else None
    if not isinstance(entries, list):
        raise ValueError(f"the sizing {path} has no [[{BLOCK}.device]] entries")

    # look each device up by name
    found = {}
    for name in names:
        entry = next((item for item in entries if isinstance(item, dict) and item.get("name") == name), None)
        if entry is None:
            raise ValueError(f"the sizing {path} has no device {name} in [[{BLOCK}.device]]")
        missing = [key for key in ("kind", "w_um", "l_um", "fingers") if key not in entry]
        if missing:
            raise ValueError(f"device {name} in the sizing {path} has no {', '.join(missing)}")
        for key, kinds in (("w_um", (int, float)), ("l_um", (int, float)), ("fingers", int)):
            if isinstance(entry[key], bool) or not isinstance(entry[key], kinds):
                raise ValueError(f"device {name} in the sizing {path} has {key} = {entry[key]!r}, not a number")
        found[name] = (entry["kind"], entry["w_um"], entry["l_um"], entry["fingers"])
    return found


def gate_sizes(nmos, pmos, path=None):
    """Keyword sizes of a gate from its devices in the sizing, every NMOS alike and every PMOS alike."""
    path = path or SIZING
    devices = doubler_devices(nmos + pmos, path)
    for names, kind in ((nmos, "lv_nmos"), (pmos, "lv_pmos")):
        for name in names:
            if devices[name][0] != kind:
                raise ValueError(f"device {name} is {devices[name][0]!r} in the sizing {path}, where the gate "
                                 f"draws {kind}")
            if devices[name] != devices[names[0]]:
                raise ValueError(f"devices {names[0]} and {name} differ in the sizing {path}, where the gate "
                                 "draws them alike")
    _, n_width, length, n_fingers = devices[nmos[0]]
    _, p_width, p_length, p_fingers = devices[pmos[0]]
    if p_length != length:
        raise ValueError(f"devices {nmos[0]} and {pmos[0]} have lengths of {length} and {p_length} um in the "
                         f"sizing {path}, where the gate draws one length")
    return {"n_width": n_width, "p_width": p_width, "length": length, "n_fingers": n_fingers,
            "p_fingers": p_fingers}


def ringed_device(kind, ring, name):
    """One small lv device with pins D G S inside a tap ring labelled B, which is its body."""
    cell = switch(kind, 1.0, 0.13, 1, name=name, rings=False)
    outline = cell.dbbox().enlarged(DEVICE_GAP, DEVICE_GAP)
    tap_ring(ring, (outline.left, outline.bottom, outline.right, outline.top), cell=cell, pin="B")

    # one n-well under the PMOS and its ntap ring
    if ring == "ntap":
        well = cell.bbox().enlarged(well_margin("ntap"))
        cell.shapes(cell.layout().layer(*kit.layer("NWell"))).insert(well)
    return cell


def ringed_array(name):
    """A 2 x 2 array of 50 x 50 um units inside a ptap ring labelled VSS."""
    cell = cap_array(2, 2, 50, 50, name=name)
    outline = cell.dbbox().enlarged(RING_GAP, RING_GAP)
    tap_ring("ptap", (outline.left, outline.bottom, outline.right, outline.top), cell=cell, pin="VSS")
    return cell


def pin_boxes(cell):
    """{label: pin box in um} of a cell's own Metal1 and Metal2 pins."""
    return {name: pin.to_dtype(kit.DBU) for _, name, pin in draw.pins(cell)}


def around(point, width, height=None):
    """Edges in um of a box of a width and height centred on a point."""
    height = width if height is None else height
    x, y = point
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def routed_switch(name):
    """One small hv NMOS in its rings, with D G S B brought up to TopMetal1 pads."""
    cell = kit.new_cell(name)
    device = switch("hv_nmos", 4, 0.6, 2, layout=cell.layout(), name=f"{name}_switch", gate_pads="left")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    pins = pin_boxes(device)
    outline = device.dbbox()
    pads = {}

    # run the drain out on Metal2 and stack it to TopMetal1 above the rings
    drain = pins["D"].center()
    pad = (drain.x, outline.top + 2.5)
    route.wire(cell, "Metal2", (drain.x, drain.y), pad, 1.0)
    pads["D"] = around(pad, 3.0)
    route.via_stack(cell, pads["D"], "Metal2", "TopMetal1")

    # lift the source to Metal3 on its bus, then stack it to TopMetal1 below the rings
    bus = pins["S"]
    source = bus.center()
    route.via_stack(cell, (bus.left, bus.bottom, bus.right, bus.top), "Metal2", "Metal3")
    pad = (source.x, outline.bottom - 2.5)
    route.wire(cell, "Metal3", (source.x, source.y), pad, 1.0)
    pads["S"] = around(pad, 3.0)
    route.via_stack(cell, pads["S"], "Metal3", "TopMetal1")

    # strap a row of Via1 stacks on the body ring's lower side, then stack it to the right
    body = pins["B"].center()
    row = [around((body.x + offset, body.y), 0.9, pins["B"].height()) for offset in (-1.5, 0.0, 1.5)]
    for box in row:
        route.via_stack(cell, box, "Metal1", "Metal2")
    route.strap(cell, "Metal2", row, pins["B"].height(), body.y)
    pad = (outline.right + 2.5, body.y)
    route.wire(cell, "Metal2", (body.x + 1.5, body.y), pad, 0.5)
    pads["B"] = around(pad, 3.0)
    route.via_stack(cell, pads["B"], "Metal2", "TopMetal1")

    # leave the gate's Metal2 pad on its left bar
    bar = pins["G"]

    # climb a metal at a time, up to TopMetal2 and back down to a TopMetal1 pad
    # The TopMetal1 boxes and the wire between them are one width, since a narrower wire leaves notches under TM1.b.
    x, y = outline.left - 1.0, bar.center().y
    steps = [((x, y), 1.0), ((x - 1.5, y - 1.5), 1.0), ((x - 3.0, y - 3.0), 1.0), ((x - 5.0, y - 5.0), 2.5),
             ((x - 5.0, y - 8.5), 2.5)]
    pad = (x - 0.5, y - 8.5)
    route.wire(cell, "Metal2", (bar.center().x, y), (x, y), 0.3)
    for index, (point, side) in enumerate(steps):
        lower, upper = route.METALS[index + 1], route.METALS[index + 2]
        route.via_stack(cell, around(point, side), lower, upper)
        following = steps[index + 1][0] if index + 1 < len(steps) else pad
        route.wire(cell, upper, point, following, WIRE_WIDTHS[upper])
    pads["G"] = around(pad, 2.0)
    route.via_stack(cell, pads["G"], "TopMetal1", "TopMetal2")

    # label the pads, and the guard ring again in the top cell
    for label, box in pads.items():
        draw.pin(cell, "TopMetal1", db.DBox(*box).to_itype(kit.DBU), label)
    draw.pin(cell, "Metal1", pins["GR"].to_itype(kit.DBU), "GR")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the primitives' test cells into GDS files.")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", type=folder, default="build/gds", help="folder of the GDS files")
    options = parser.parse_args(argv)

    # check every name before anything is drawn
    unknown = [name for name in options.cells if name not in TEST_CELLS]
    if unknown:
        parser.error(f"no test cell {', '.join(unknown)}; the test cells are {', '.join(TEST_CELLS)}")

    # draw each cell into its own layout and file
    for name in options.cells or TEST_CELLS:
        path = options.out / f"{name}.gds"
        try:
            cell = TEST_CELLS[name](name)
        except (KitError, ValueError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        replace(path, cell.layout().write)
        print(f"drew {name} ({cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um) into {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
