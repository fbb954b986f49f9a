"""Generator benchmark"""

import resource
import sys
import time

import klayout.db as db

from draw_cells import TEST_CELLS
from rampcell import cap_array, kit, switch

CASES = dict(TEST_CELLS)
CASES["switch_hv_nmos_200_fingers"] = lambda name: switch("hv_nmos", 1200, 0.6, 200, name=name)
CASES["cap_array_8x8_75um"] = lambda name: cap_array(8, 8, 75, 75, name=name)


def shape_count(cell):
    """Shapes of the cell and everything under it, as drawn in the flattened layout."""
    layout = cell.layout()
    iterator = db.RecursiveShapeIterator(layout, cell, list(layout.layer_indexes()))
    count = 0
    while not iterator.at_end():
        count += 1
        iterator.next()
    return count


def main():
    # load the kit's PCells once, outside the timed draws
    started = time.perf_counter()
    kit.library()
    print(f"{'kit library':32} {time.perf_counter() - started:8.3f} s")

    print(f"{'cell':32} {'time':>10} {'shapes':>8} {'peak RSS':>10}")
    for name, make in CASES.items():
        started = time.perf_counter()
        cell = make(name)
        elapsed = time.perf_counter() - started
        peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
        print(f"{name:32} {elapsed:8.3f} s {shape_count(cell):8d} {peak:7.0f} MB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
