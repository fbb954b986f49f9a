"""Sizing against the schematic and the extraction stand-in"""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from sizing_spec import SIZING, SIZING_CORNERS
from sizing_writers import PREDICTIONS

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "compare"
CORNERS = SIZING_CORNERS
LABELS = dict(PREDICTIONS)  # {plates: the label of the sizing's prediction with them}

# figure: (row of the pump bench, window, 'relative' to the simulated figure or 'points' apart)
WINDOWS = {"droop": ("vout_avg", 0.10, "relative"), "ripple": ("ripple", 0.25, "relative"),
           "efficiency": ("efficiency", 3.0, "points")}
STANDIN_WINDOWS = {"droop": ("vout_avg", 0.10, "relative"), "ripple": ("ripple", 0.25, "relative"),
                   "efficiency": ("efficiency", 1.5, "points")}
FIGURES = {"vout_avg": "vout_avg_v", "ripple": "ripple_mv", "efficiency": "efficiency_pct"}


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


def read_sizing(path=SIZING, corners=CORNERS, label=LABELS["none"]):
    """(VDD, {corner: prediction}) of the sizing file: as the schematic has the block, or under another label."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"sizing file {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
        vdd = float(table["operating_point"]["vdd_v"])
        predictions = {corner: table["cp_doubler"][label][corner] for corner in corners}
        for corner, figures in predictions.items():
            for key in FIGURES.values():
                float(figures[key])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CompareError(f"{path}: no prediction {label} to compare ({error})") from None
    return vdd, predictions


def read_standin(path, corners=CORNERS):
    """{(row, corner): value} of the stand-in's figures file, which must hold the measured plates."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"stand-in figures {path} are missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path}: {error}") from None
    if table.get("plates") != "measured" or table.get("left_out"):
        raise CompareError(f"{path}: the stand-in ran with plates {table.get('plates')!r} and left out "
                           f"{table.get('left_out')!r}; the comparison needs the measured plates and nothing left out")
    found = {}
    for corner in corners:
        for row, key in FIGURES.items():
            value = table.get(corner, {}).get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CompareError(f"{path}: no number {key} at {corner}")
            found[(row, corner)] = float(value)
    return found


def compare(values, vdd, predictions, windows=WINDOWS):
    """[(corner, figure, simulated, sizing, difference, window, within)], differences as the window counts them."""
    found = []
    for corner, predicted in predictions.items():
        sized = {"droop": 2 * vdd - predicted["vout_avg_v"], "ripple": predicted["ripple_mv"] / 1e3,
                 "efficiency": predicted["efficiency_pct"]}
        simulated = {"droop": 2 * vdd - values[("vout_avg", corner)], "ripple": values[("ripple", corner)] / 1e3,
                     "efficiency": values[("efficiency", corner)]}
        for figure, (_, window, kind) in windows.items():
            schematic, sizing = simulated[figure], sized[figure]
            if kind == "relative":
                if schematic <= 0:
                    raise CompareError(f"{figure} at {corner} is {schematic:g} in the simulation, so no share of it "
                                       "can be taken")
                difference = (sizing - schematic) / schematic
            else:
                difference = sizing - schematic
            found.append((corner, figure, schematic, sizing, difference, window, abs(difference) <= window))
    return found


def report(rows, simulated="schematic"):
    lines = [f"{'corner':8} {'figure':11} {simulated:>10} {'sizing':>10} {'difference':>11} {'window':>8}  verdict"]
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


def standin(out):
    """The pump bench on the extraction stand-in with the measured plates, at the compared corners."""
    command = [sys.executable, str(ROOT / "benches" / "standin.py"), "--plates", "measured", "--corners",
               ",".join(CORNERS), "--jobs", str(len(CORNERS)), "--out", str(out)]
    print("running " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise CompareError(f"the stand-in exited with {done.returncode}: {done.stdout[-500:]}{done.stderr[-500:]}")
    return Path(out) / "measured" / "figures.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the sizing's figures to the schematic, as the schematic has "
                                                 "the block, and to the extraction stand-in, with the measured plates.")
    parser.add_argument("--values", type=Path, help="a schematic run's spec/values.csv, in place of a new run")
    parser.add_argument("--standin", type=Path, help="the stand-in's figures.toml, in place of a new run")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="sizing file")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the new runs")
    options = parser.parse_args(argv)
    try:
        vdd, bare = read_sizing(options.sizing)
        _, measured = read_sizing(options.sizing, label=LABELS["measured"])
        schematic_rows = compare(read_values(options.values or simulate(options.out)), vdd, bare)
        standin_rows = compare(read_standin(options.standin or standin(options.out / "standin")), vdd, measured,
                               STANDIN_WINDOWS)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    print("as the schematic has the block, against the schematic")
    print(report(schematic_rows))
    print("\nwith the measured plates, against the extraction stand-in")
    print(report(standin_rows, "stand-in"))
    rows = schematic_rows + standin_rows
    outside = [row for row in rows if not row[-1]]
    print(f"{len(rows) - len(outside)} of {len(rows)} within their windows")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
