"""Sizing against the schematic"""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "design" / "doubler" / "sizing.toml"
OUT = ROOT / "build" / "compare"
CORNERS = ("tt", "ss_hot")

# figure: (row of the pump bench, window, 'relative' to the schematic's figure or 'points' apart)
WINDOWS = {"droop": ("vout_avg", 0.10, "relative"), "ripple": ("ripple", 0.25, "relative"),
           "efficiency": ("efficiency", 3.0, "points")}


class CompareError(RuntimeError):
    """A value table or sizing file that cannot be compared."""


def read_values(path, corners=CORNERS):
    """{(row, corner): value} of a schematic run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"value table {path} is missing")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CompareError(f"{path}: no row, where, value and netlist columns")
        for line, entry in enumerate(reader, start=2):
            if entry["netlist"] != "schematic":
                raise CompareError(f"{path}:{line}: row {entry['row']} at {entry['where']} is from the "
                                   f"{entry['netlist']} netlist; the comparison holds the sizing to the schematic")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise CompareError(f"{path}:{line}: value {entry['value']!r} of row {entry['row']} is not a number") \
                    from None
            if not math.isfinite(value):
                raise CompareError(f"{path}:{line}: value of row {entry['row']} is {value}")
            found[(entry["row"], entry["where"])] = value
    for corner in corners:
        for row, _, _ in WINDOWS.values():
            if (row, corner) not in found:
                raise CompareError(f"{path}: no value of row {row} at {corner}")
    return found


def read_sizing(path=SIZING, corners=CORNERS):
    """(VDD, {corner: prediction as the schematic has the block}) of the sizing file."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"sizing file {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
        vdd = float(table["operating_point"]["vdd_v"])
        predictions = {corner: table["cp_doubler"]["predicted_without_plates"][corner] for corner in corners}
        for corner, figures in predictions.items():
            for key in ("vout_avg_v", "ripple_mv", "efficiency_pct"):
                float(figures[key])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CompareError(f"{path}: no prediction as the schematic has the block to compare ({error})") from None
    return vdd, predictions


def compare(values, vdd, predictions):
    """[(corner, figure, schematic, sizing, difference, window, within)], differences as the window counts them."""
    found = []
    for corner, predicted in predictions.items():
        sized = {"droop": 2 * vdd - predicted["vout_avg_v"], "ripple": predicted["ripple_mv"] / 1e3,
                 "efficiency": predicted["efficiency_pct"]}
        simulated = {"droop": 2 * vdd - values[("vout_avg", corner)], "ripple": values[("ripple", corner)] / 1e3,
                     "efficiency": values[("efficiency", corner)]}
        for figure, (_, window, kind) in WINDOWS.items():
            schematic, sizing = simulated[figure], sized[figure]
            if kind == "relative":
                if schematic <= 0:
                    raise CompareError(f"{figure} at {corner} is {schematic:g} on the schematic, so no share of it "
                                       "can be taken")
                difference = (sizing - schematic) / schematic
            else:
                difference = sizing - schematic
            found.append((corner, figure, schematic, sizing, difference, window, abs(difference) <= window))
    return found


def report(rows):
    lines = [f"{'corner':8} {'figure':11} {'schematic':>10} {'sizing':>10} {'difference':>11} {'window':>8}  verdict"]
    for corner, figure, schematic, sizing, difference, window, within in rows:
        if figure == "efficiency":
            numbers = f"{schematic:9.2f}% {sizing:9.2f}% {difference:+9.2f} pt {window:6.1f} pt"
        else:
            numbers = f"{schematic * 1e3:7.1f} mV {sizing * 1e3:7.1f} mV {difference:+10.1%} {window:8.0%}"
        lines.append(f"{corner:8} {figure:11} {numbers}  {'within' if within else 'outside'}")
    return "\n".join(lines)


def simulate(out):
    """The pump bench on the schematic at the compared corners, as signoff sim leaves it."""
    command = ["signoff", "sim", "signoff/doubler.toml", "pump", "--schematic", "--corner", ",".join(CORNERS),
               "--samples", "0", "--out", str(out)]
    print("running " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CompareError("signoff is not on PATH") from None
    if done.returncode:
        raise CompareError(f"signoff sim exited with {done.returncode}: {done.stdout[-500:]}{done.stderr[-500:]}")
    return Path(out) / "spec" / "values.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the sizing's figures, as the schematic has the block, to the schematic.")
    parser.add_argument("--values", type=Path, help="a schematic run's spec/values.csv, in place of a new run")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="sizing file")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the new run")
    options = parser.parse_args(argv)
    try:
        vdd, predictions = read_sizing(options.sizing)
        values = read_values(options.values or simulate(options.out))
        rows = compare(values, vdd, predictions)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    print(report(rows))
    outside = [row for row in rows if not row[-1]]
    print(f"{len(rows) - len(outside)} of {len(rows)} within their windows")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
