"""Sizing picks"""

import dataclasses

from sizing_models import Array, Pump, on_resistance, predict
from sizing_spec import (ARRAYS_MAX, CHARGE_WIDTHS, GAP, KICK, LATCH_WIDTHS, OUTPUT_ARRAYS, PLATE_TAU_SHARE,
                         RIPPLE_SHARE, SIZING_CORNERS, UNIT_SIDES, VOUT_MARGIN, SizingError, corner)

GOLDEN = (3 - 5 ** 0.5) / 2  # share of a bracket between its end and the nearer inner point


def worse(values, sense="min"):
    """Name of the worse entry of {name: value}: the least for 'min', the greatest for 'max'.

    A tie goes to the first name in sorted order, so the pick never follows the input's order."""
    if not values:
        raise SizingError("no values to pick the worse from")
    if sense not in ("min", "max"):
        raise SizingError(f"sense {sense!r} is not min or max")
    names = sorted(values)
    pick = min if sense == "min" else max
    return pick(names, key=lambda name: values[name])


def best_width(scores):
    """Width of the highest score in {width: score}, None for a width that misses a target, and None
    where every width does.

    A tie goes to the narrower switch."""
    usable = {width: score for width, score in scores.items() if score is not None}
    if not usable:
        return None
    return max(sorted(usable), key=lambda width: usable[width])


def golden(points, scores_of):
    """(best point, {point: score} of the points tried) of a golden-section search for the highest score
    over points in ascending order, with the points themselves as its resolution.

    The score must rise to its best and then fall. scores_of takes a list of up to three points and
    gives {point: score}, where None misses a target; misses count below every score and must lie at
    the low end. Of equal scores the lower point wins, as on a grid. The best is None where every point
    tried misses."""
    found = {}

    def tried(indices):
        wanted = [points[index] for index in indices if points[index] not in found]
        if wanted:
            found.update(scores_of(wanted))
        return [found[points[index]] for index in indices]

    low, high = 0, len(points) - 1
    while high - low > 2:
        step = round((high - low) * GOLDEN)
        left, right = low + step, max(high - step, low + step + 1)
        at_left, at_right = tried([left, right])
        if at_left is None and at_right is None or at_right is not None and (at_left is None or at_right > at_left):
            low = left
        else:
            high = right
    bracket = points[low:high + 1]
    return best_width(dict(zip(bracket, tried(range(low, high + 1))))), found


def narrowest_load(found, kick=KICK, gap=GAP):
    """The narrowest load whose cells keep their outputs within kick of the rails and the phases at least
    gap apart at every corner, from {load width: {corner name: (kick, gap)}}; None where none does."""
    for width in sorted(found):
        if found[width] and all(each <= kick and apart >= gap for each, apart in found[width].values()):
            return width
    return None


def gate_windows(delays):
    """{gate: (least, greatest)} of both edges over every condition, from {condition: {figure: s}}."""
    edges = {"inverter": ("cell_rise_ns", "cell_fall_ns"), "nor2": ("nor_fall_ns", "nor_rise_ns")}
    found = {}
    for gate, names in edges.items():
        values = [figures[name] for figures in delays.values() for name in names if name in figures]
        if not values:
            raise SizingError(f"the drive-side runs measured no delay of the {gate} the primitives' rows hold")
        if min(values) <= 0:
            raise SizingError(f"the drive-side runs measured a {gate} delay of {min(values) * 1e9:.3g} ns")
        found[gate] = (min(values), max(values))
    return found


# choices

def fly_arrays():
    return [Array(2, 2, side) for side in UNIT_SIDES]


def out_arrays(fly):
    """Output capacitors from the smallest, each within the arrays' area beside two of the flying capacitor."""
    found = [Array(rows, columns, side) for rows, columns in OUTPUT_ARRAYS for side in UNIT_SIDES]
    return sorted((array for array in found if 2 * fly.area + array.area <= ARRAYS_MAX),
                  key=lambda array: (array.area, array.rows, array.columns))


def optimise(spec, data, drives, output_w):
    """Best pump for one output switch width: (Pump, {corner: Prediction}), or None where no
    choice meets the VOUT and ripple targets with their margins at every sizing corner.

    drives is {driver width: {corner: Drive}}."""
    best = None
    for charge_w in CHARGE_WIDTHS:
        for driver_w in sorted(drives):
            # a driver too slow for the nest turns its output switch on before the plate rises
            if not all(drive.usable for drive in drives[driver_w].values()):
                continue
            for fly in fly_arrays():
                # each plate settles well within its phase
                slow = max(on_resistance(data[name], "pull_up", 2 * driver_w) * fly.capacitance(data[name])
                           for name in SIZING_CORNERS)
                if slow > PLATE_TAU_SHARE * spec.period / 2:
                    continue
                for out in out_arrays(fly):
                    pump = Pump(False, fly, out, float(charge_w), float(output_w), driver_w)
                    found = {name: predict(pump, data[name], drives[driver_w][name], spec, corner(spec, name))
                             for name in SIZING_CORNERS}
                    if all(found[name].ripple <= RIPPLE_SHARE * spec.ripple_max for name in found):
                        break
                else:
                    continue
                if any(found[name].vout_min < spec.vout_min + VOUT_MARGIN for name in found):
                    continue
                score = found[worse({name: found[name].efficiency for name in found})].efficiency
                key = (-score, fly.area, out.area, charge_w, driver_w)
                if best is None or key < best[0]:
                    best = (key, pump, found)
    return None if best is None else (best[1], best[2])


def size_latch(spec, data, drives, pump, target):
    """Narrowest latch output switch whose worse-corner VOUT minimum reaches the target."""
    for width in LATCH_WIDTHS:
        latch = dataclasses.replace(pump, latch=True, output_w=float(width))
        found = {name: predict(latch, data[name], drives[name], spec, corner(spec, name)) for name in SIZING_CORNERS}
        if found[worse({name: found[name].vout_min for name in found})].vout_min >= target:
            return latch, found
    raise SizingError(f"no latch output switch up to {LATCH_WIDTHS[-1]} um reaches a VOUT of {target:.3f} V")
