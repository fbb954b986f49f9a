"""Test cells of the primitives"""

import argparse
import sys

from rampcell import KitError, cap_array, kit, switch, tap_ring
from rampcell.tap_ring import well_margin
from rampcell.output import folder, replace

TEST_CELLS = {
    "test_switch_hv_nmos": lambda name: switch("hv_nmos", 60, 0.6, 10, name=name),
    "test_switch_hv_pmos": lambda name: switch("hv_pmos", 20, 0.5, 10, name=name),
    "test_switch_lv_nmos": lambda name: switch("lv_nmos", 20, 0.13, 10, name=name),
    "test_switch_lv_pmos": lambda name: switch("lv_pmos", 40, 0.13, 20, name=name),
    "test_tap_ring_p": lambda name: ringed_device("lv_nmos", "ptap", name),
    "test_tap_ring_n": lambda name: ringed_device("lv_pmos", "ntap", name),
    "test_cap_array": lambda name: ringed_array(name),
}
RING_GAP = 1.0  # um from the array's Metal5 to its ptap ring
DEVICE_GAP = 0.5  # um from a small device's metal to its tap ring, as switch leaves it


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
