"""Plate parasitics of the capacitor arrays"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .tomllines import decoded, places
from .. import output

ROOT = Path(__file__).resolve().parents[2]
FILE = ROOT / "design" / "doubler" / "plate_parasitics.toml"
VALUES = ROOT / "build/signoff/primitives/spec/values.csv"
LIMITS = ROOT / "signoff/primitives.limits.toml"
ROWS = {"bottom": "cap_array_bottom_parasitic", "top": "cap_array_top_parasitic"}
BUS_FACTOR = 1.5  # the arrays' buses add to the test cell's plates
STEP = 0.001  # %, the file's values are rounded up to this
COLUMNS = ("row", "where", "value", "unit", "netlist")
TOLERANCE = 1e-12  # share, far below STEP



class PlatesError(ValueError):
    """A plate parasitics file, value table or limits table that cannot be read."""


@dataclass(frozen=True)
class Plates:
    run: str
    factor: float
    corner: dict  # {"bottom": corner name, "top": corner name}
    measured: dict  # {"bottom": share as a fraction, e.g. 0.00653, "top": share}

    @property
    def bottom(self):
        """Bottom-plate share that the sizing uses, with the buses."""
        return self.measured["bottom"] * self.factor

    @property
    def top(self):
        """Top-plate share that the sizing uses, with the buses."""
        return self.measured["top"] * self.factor


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def rounded_up(percent):
    # Round before the ceiling so that a float such as 0.162000000001 stays 0.162.
    return math.ceil(round(percent / STEP, 6)) * STEP


def limits(path=LIMITS):
    """{"bottom": share, "top": share} of the rows' max in the primitives' limits table."""
    path = Path(path)
    if not path.is_file():
        raise PlatesError(f"limits file {path} is missing")
    table = decoded(path, path.read_text(), PlatesError)
    rows = table.get("spec", [])
    if not isinstance(rows, list):
        raise PlatesError(f"{path}: spec is not a list of [[spec]] rows")
    found = {}
    for side, name in ROWS.items():
        entries = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
        if len(entries) != 1:
            raise PlatesError(f"{path}: needs exactly one [[spec]] row named {name}, found {len(entries)}")
        entry = entries[0]
        if entry.get("unit") != "%":
            raise PlatesError(f"{path}: row {name} has unit {entry.get('unit')!r}, not '%'")
        maximum = entry.get("max")
        if not number(maximum) or maximum <= 0:
            raise PlatesError(f"{path}: row {name} has max = {maximum!r}, not a positive number")
        found[side] = maximum * 0.01
    return found


def worst(path=VALUES):
    """{"bottom": (corner, share), "top": (corner, share)}, the greatest layout value of each row.

    A tie goes to the corner name first in sorted order."""
    path = Path(path)
    if not path.is_file():
        raise PlatesError(f"value table {path} is missing")
    sides = {name: side for side, name in ROWS.items()}
    found = {side: {} for side in ROWS}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not set(COLUMNS) <= set(reader.fieldnames):
            raise PlatesError(f"{path}:1: no {', '.join(COLUMNS)} columns")
        for entry in reader:
            where = f"{path}:{reader.line_num}"
            if None in entry or None in entry.values():
                raise PlatesError(f"{where}: not {len(reader.fieldnames)} fields")
            side = sides.get(entry["row"])
            if side is None or entry["netlist"] != "layout":
                continue

            # check the entry of one corner
            name, corner = entry["row"], entry["where"].strip()
            if not corner:
                raise PlatesError(f"{where}: row {name} has no corner")
            if entry["unit"] != "%":
                raise PlatesError(f"{where}: row {name} at {corner} is in {entry['unit']!r}, not '%'")
            try:
                value = float(entry["value"])
            except ValueError:
                raise PlatesError(f"{where}: value {entry['value']!r} of row {name} at {corner} "
                                  "is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise PlatesError(f"{where}: value {entry['value']!r} of row {name} at {corner} "
                                  "is not a positive share")
            if corner in found[side]:
                raise PlatesError(f"{where}: a second value of row {name} at {corner}")
            found[side][corner] = value * 0.01

    # pick the greatest, the first corner name on a tie
    picked = {}
    for side, name in ROWS.items():
        if not found[side]:
            raise PlatesError(f"{path}: no layout value of row {name}")
        corner = max(sorted(found[side]), key=found[side].get)
        picked[side] = (corner, found[side][corner])
    return picked


def parse(content, path=FILE, bounds=None):
    """Plates of a file's text, held to bounds ({"bottom": share, "top": share}) where given.

    PlatesError names the path and the line of the offending key, or the table header where a key
    is missing."""
    table = decoded(path, content, PlatesError)
    keys, headers = places(content)

    def fail(section, key, message):
        line = keys.get((section, key), headers.get(section, 1))
        raise PlatesError(f"{path}:{line}: {message}")

    def get(section, entry, key):
        if key not in entry:
            fail(section, key, f"[{section}] has no {key}" if section else f"no {key}")
        return entry[key]

    # read the run and bus factor
    run = get("", table, "run")
    if not isinstance(run, str) or not run.strip():
        fail("", "run", f"run = {run!r} names no signoff run")
    factor = get("", table, "bus_factor")
    if not number(factor):
        fail("", "bus_factor", f"bus_factor = {factor!r} is not a number")
    if factor < 1:
        fail("", "bus_factor", f"bus_factor = {factor!r} is under 1")

    corners, measured = {}, {}
    for side, name in ROWS.items():
        entry = table.get(side)
        if not isinstance(entry, dict):
            if side in table:
                fail("", side, f"{side} is not a table")
            raise PlatesError(f"{path}:{max(1, len(content.splitlines()))}: the file ends with no [{side}] table")

        # check the row and corner
        row = get(side, entry, "row")
        if row != name:
            fail(side, "row", f"[{side}] names row {row!r}, not {name}")
        corner = get(side, entry, "corner")
        if not isinstance(corner, str) or not corner.strip():
            fail(side, "corner", f"[{side}] corner = {corner!r} names no corner")

        # check the measured share and the sizing's share
        percent = get(side, entry, "measured_pct")
        if not number(percent) or percent <= 0:
            fail(side, "measured_pct", f"[{side}] measured_pct = {percent!r} is not a positive number")
        sizing = get(side, entry, "sizing_pct")
        if not number(sizing):
            fail(side, "sizing_pct", f"[{side}] sizing_pct = {sizing!r} is not a number")
        expected = rounded_up(percent * factor)
        if abs(sizing - expected) > STEP / 100:
            fail(side, "sizing_pct", f"[{side}] sizing_pct = {sizing!r} is not measured_pct times bus_factor "
                                     f"rounded up to {STEP} % ({expected:.3f})")

        # hold both shares to the row's limit
        if bounds is not None:
            limit = bounds[side] * 100
            if percent * 0.01 > bounds[side] + TOLERANCE:
                fail(side, "measured_pct", f"[{side}] measured_pct = {percent!r} is above the {limit:g} % "
                                           f"limit of {name}")
            if percent * factor * 0.01 > bounds[side] + TOLERANCE:
                fail(side, "measured_pct", f"[{side}] measured_pct = {percent!r} times bus_factor {factor!r} "
                                           f"is {percent * factor:.4f} %, above the {limit:g} % limit of {name}")
        corners[side], measured[side] = corner, percent * 0.01
    return Plates(run, factor, corners, measured)


def read(path=FILE, limits_path=LIMITS):
    """Plates of the committed file, held to the rows' limits; PlatesError names the file and line."""
    path = Path(path)
    if not path.is_file():
        raise PlatesError(f"plate parasitics file {path} is missing")
    return parse(path.read_text(), path, limits(limits_path))


def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def text(run, found, factor=BUS_FACTOR):
    """The file, from worst()'s {"bottom": (corner, share), "top": (corner, share)}."""
    lines = ["# Generated by python -m rampcell.check.plate_parasitics write from the primitives' signoff report of the run",
             "# below; run make plates after that run, never edit. Values in % of the array's capacitance, rounded",
             "# up to 0.001. sizing_pct shows measured_pct times bus_factor rounded up, and the sizing takes that",
             "# product unrounded.",
             f"run = {quoted(run)}",
             f"bus_factor = {factor!r}"]
    for side, name in ROWS.items():
        corner, share = found[side]
        percent = rounded_up(share * 100)
        lines += ["", f"[{side}]", f"row = {quoted(name)}", f"corner = {quoted(corner)}",
                  f"measured_pct = {percent:.3f}", f"sizing_pct = {rounded_up(percent * factor):.3f}"]
    return "\n".join(lines) + "\n"


def compare(plates, fresh):
    """[(side, corner, fresh share, file share, over)] of worst()'s fresh values against the file's
    measured ones."""
    rows = []
    for side in ROWS:
        corner, value = fresh[side]
        held = plates.measured[side]
        rows.append((side, corner, value, held, value > held + TOLERANCE))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write or check the plate parasitics of the capacitor arrays.")
    parser.add_argument("action", choices=("write", "check"))
    parser.add_argument("--values", type=Path, default=VALUES, help="spec/values.csv of the primitives' signoff run")
    parser.add_argument("--file", type=Path, default=FILE, help="the committed plate parasitics file")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the primitives' limits table")
    parser.add_argument("--run", help="the signoff run that made the values, for write")
    options = parser.parse_args(argv)
    if options.action == "write" and not options.run:
        parser.error("write needs --run, the signoff run that made the values")
    try:
        if options.action == "write":
            print(f"plate parasitics: worst corners of {options.values}", flush=True)
            found = worst(options.values)
            for side, (corner, share) in found.items():
                print(f"{side:6} {ROWS[side]} {corner} {share * 100:.5f} %", flush=True)

            # parse the new text before it replaces the file
            content = text(options.run, found)
            parse(content, options.file, limits(options.limits))
            output.write_text(options.file, content)
            print(f"wrote {options.file}")
            return 0

        plates = read(options.file, options.limits)
        print(f"plate parasitics of {options.values} against {options.file} ({plates.run})", flush=True)
        rows = compare(plates, worst(options.values))
    except (PlatesError, OSError) as error:
        print(f"plate parasitics: {error}", file=sys.stderr)
        return 1
    for side, corner, value, held, over in rows:
        print(f"{side:6} {ROWS[side]} {corner:7} {value * 100:.5f} %  file {plates.corner[side]} "
              f"{held * 100:.3f} %  {'OVER' if over else 'ok'}")
    over = [row for row in rows if row[4]]
    for side, corner, value, held, _ in over:
        print(f"error: {ROWS[side]} reads {value * 100:.5f} % at {corner}, over the {held * 100:.3f} % "
              f"of {options.file}", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
