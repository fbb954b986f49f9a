"""Drawn capacitance of the switch primitives"""

import argparse
import itertools
import math
import re
import sys
from pathlib import Path

from .extracted import NetlistError, couplings
from .tomllines import decoded, places
from .. import output

ROOT = Path(__file__).resolve().parents[2]
FILE = ROOT / "design" / "doubler" / "switch_parasitics.toml"
NETLISTS = ROOT / "build/signoff/primitives/netlists"
CELLS = ROOT / "cells"
KINDS = ("hv_nmos", "hv_pmos", "lv_nmos", "lv_pmos")
PINS = ("D", "G", "S", "B", "GR")
PAIRS = tuple(sorted(tuple(sorted(pair)) for pair in itertools.combinations(PINS, 2)))
FINGER_STEP = 0.001  # fF per finger, rounded up to this
WIDTH_STEP = 0.0001  # fF per um of total width, rounded up to this
TOLERANCE = 1e-21  # F, far below either step

DEVICE = re.compile(r"^XM1\s+D\s+G\s+S\s+B\s+sg13_(\w+)\s+w=([\d.]+(?:e-?\d+)?)u\s+l=[\d.]+(?:e-?\d+)?u"
                    r"\s+ng=(\d+)\s*$", re.IGNORECASE)


class SwitchParasiticsError(ValueError):
    """A switch parasitics file, test cell or extraction that cannot be read."""


def pair_name(pair):
    return " ".join(pair)


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def test_cells(kind, cells=CELLS):
    """[(cell, width_um, fingers)] of a kind's two test cells, the full-size one first."""
    cells = Path(cells)
    main = cells / f"test_switch_{kind}.spice"
    narrow = sorted(cells.glob(f"test_switch_{kind}_0p*.spice"))
    if not main.is_file():
        raise SwitchParasiticsError(f"test cell {main} is missing")
    if len(narrow) != 1:
        names = ", ".join(str(path) for path in narrow) or "none"
        raise SwitchParasiticsError(f"{cells}/test_switch_{kind}_0p*.spice: needs exactly one narrow "
                                    f"{kind} test cell, found {names}")

    # read the one device line of each cell
    found = []
    for path in (main, narrow[0]):
        devices = []
        for line, content in enumerate(path.read_text().splitlines(), start=1):
            if not content.upper().startswith("XM1"):
                continue
            device = DEVICE.match(content.strip())
            if not device or device[1].lower() != kind:
                raise SwitchParasiticsError(f"{path}:{line}: not XM1 D G S B sg13_{kind} w=<W>u l=<L>u "
                                            f"ng=<F>: {content.strip()!r}")
            width, fingers = float(device[2]), int(device[3])
            if width <= 0 or fingers <= 0:
                raise SwitchParasiticsError(f"{path}:{line}: width and fingers must be positive: "
                                            f"{content.strip()!r}")
            devices.append((path.stem, width, fingers))
        if len(devices) != 1:
            raise SwitchParasiticsError(f"{path}: needs exactly one XM1 line, found {len(devices)}")
        found += devices
    return found


def fresh(netlists, cell):
    """{(pin, pin): F} of one test cell's extraction, every pair of PINS present, zero where it has none."""
    try:
        found = couplings(Path(netlists) / f"{cell}.spice", cell)
    except NetlistError as error:
        raise SwitchParasiticsError(str(error)) from None
    pairs = dict.fromkeys(PAIRS, 0.0)
    for pair, farads in found.items():
        pair = tuple(sorted(name.upper() for name in pair))
        unknown = [name for name in pair if name not in PINS]
        if unknown:
            raise SwitchParasiticsError(f"{cell}: the extraction has a capacitor on {', '.join(unknown)}, "
                                        f"which is none of the pins {' '.join(PINS)}")
        pairs[pair] += farads
    return pairs


def rounded_up(farads, step):
    """F rounded up to a step in fF; rounding before the ceiling keeps float noise from adding a step."""
    return math.ceil(round(farads * 1e15 / step, 6)) * step * 1e-15


def fit(points):
    """{(pin, pin): (per_finger F, per_um F)} through two [(width_um, fingers, {(pin, pin): F})].

    A coefficient that would be negative is zero, the other then the least that covers both
    cells, and both are rounded up to their steps."""
    if len(points) != 2:
        raise SwitchParasiticsError(f"a fit needs exactly two test cells, not {len(points)}")
    (width_1, fingers_1, values_1), (width_2, fingers_2, values_2) = points
    for width, fingers in ((width_1, fingers_1), (width_2, fingers_2)):
        if not (number(width) and width > 0 and number(fingers) and fingers > 0):
            raise SwitchParasiticsError(f"a test cell of {width!r} um and {fingers!r} fingers is no size")
    determinant = fingers_1 * width_2 - fingers_2 * width_1
    if abs(determinant) <= 1e-9 * fingers_1 * width_2:
        raise SwitchParasiticsError(f"test cells of {width_1:g} um in {fingers_1} fingers and {width_2:g} um "
                                    f"in {fingers_2} fingers are in proportion, so no fit is unique")

    # fold both cells' pairs into sorted pin order
    values = []
    for given in (values_1, values_2):
        folded = dict.fromkeys(PAIRS, 0.0)
        for pair, farads in given.items():
            pair = tuple(sorted(pair))
            if pair not in folded:
                raise SwitchParasiticsError(f"{pair_name(pair)} is not two pins of {' '.join(PINS)}")
            folded[pair] += farads
        values.append(folded)

    found = {}
    for pair in PAIRS:
        value_1, value_2 = values[0][pair], values[1][pair]

        # solve the two cells exactly
        per_finger = (value_1 * width_2 - value_2 * width_1) / determinant
        per_um = (fingers_1 * value_2 - fingers_2 * value_1) / determinant

        # drop a negative term and let the other cover both cells
        if per_um < 0:
            per_finger, per_um = max(value_1 / fingers_1, value_2 / fingers_2), 0.0
        elif per_finger < 0:
            per_finger, per_um = 0.0, max(value_1 / width_1, value_2 / width_2)
        found[pair] = (rounded_up(per_finger, FINGER_STEP), rounded_up(per_um, WIDTH_STEP))
    return found


def read(path=FILE):
    """(run, {kind: {(pin, pin): (per_finger F, per_um F)}}) of the committed file.

    SwitchParasiticsError names the file and, where there is one, the line."""
    path = Path(path)
    if not path.is_file():
        raise SwitchParasiticsError(f"switch parasitics file {path} is missing")
    content = path.read_text()
    table = decoded(path, content, SwitchParasiticsError)
    keys, headers = places(content)

    def where(table_name, key=None):
        if key is not None:
            line = keys.get((table_name, key)) or headers.get(f"{table_name}.{key}" if table_name else key)
        else:
            line = headers.get(table_name)
        return f"{path}:{line}" if line else f"{path}"

    run = table.get("run")
    if not isinstance(run, str) or not run.strip():
        raise SwitchParasiticsError(f"{where('', 'run')}: no run names the signoff run that the values came from")
    unknown = [name for name in table if name not in KINDS and name != "run"]
    if unknown:
        raise SwitchParasiticsError(f"{where('', unknown[0])}: {unknown[0]!r} is none of run, {', '.join(KINDS)}")

    models = {}
    for kind in KINDS:
        entry = table.get(kind)
        if not isinstance(entry, dict):
            raise SwitchParasiticsError(f"{path}: no [{kind}] table")

        # check the two test cells that the fit came from
        cells = entry.get("cells")
        if (not isinstance(cells, list) or len(cells) != 2 or cells[0] != f"test_switch_{kind}"
                or not isinstance(cells[1], str) or not cells[1].startswith(f"test_switch_{kind}_0p")):
            raise SwitchParasiticsError(f"{where(kind, 'cells')}: [{kind}] cells = {cells!r} is not "
                                        f"[\"test_switch_{kind}\", \"test_switch_{kind}_0p...\"]")
        extra = [name for name in entry if name not in ("cells", "per_finger_ff", "per_um_ff")]
        if extra:
            raise SwitchParasiticsError(f"{where(kind, extra[0])}: [{kind}] has {extra[0]!r}, "
                                        "none of cells, per_finger_ff, per_um_ff")

        # read both coefficients of every pair
        terms = {}
        for name in ("per_finger_ff", "per_um_ff"):
            section = f"{kind}.{name}"
            values = entry.get(name)
            if not isinstance(values, dict):
                raise SwitchParasiticsError(f"{path}: no [{section}] table")
            terms[name] = {}
            for key, value in values.items():
                pair = tuple(sorted(key.split()))
                if pair not in PAIRS:
                    raise SwitchParasiticsError(f"{where(section, key)}: [{section}] {key!r} is not two "
                                                f"different pins of {' '.join(PINS)}")
                if pair in terms[name]:
                    raise SwitchParasiticsError(f"{where(section, key)}: [{section}] holds {pair_name(pair)} twice")
                if not number(value):
                    raise SwitchParasiticsError(f"{where(section, key)}: [{section}] {key} = {value!r} "
                                                "is not a number")
                if value < 0:
                    raise SwitchParasiticsError(f"{where(section, key)}: [{section}] {key} = {value!r} "
                                                "is negative")
                terms[name][pair] = value * 1e-15
            missing = [pair_name(pair) for pair in PAIRS if pair not in terms[name]]
            if missing:
                raise SwitchParasiticsError(f"{where(section)}: [{section}] has no {', '.join(missing)}")
        models[kind] = {pair: (terms["per_finger_ff"][pair], terms["per_um_ff"][pair]) for pair in PAIRS}
    return run, models


def capacitors(model, kind, width_um, fingers):
    """{(pin, pin): F} of one device of a kind, from the models that read() returns."""
    if kind not in model:
        raise SwitchParasiticsError(f"no switch parasitics for kind {kind!r}, only {', '.join(sorted(model))}")
    if not number(width_um) or width_um <= 0:
        raise SwitchParasiticsError(f"{kind}: width {width_um!r} um is not a positive number")
    if not number(fingers) or fingers <= 0 or fingers != int(fingers):
        raise SwitchParasiticsError(f"{kind}: {fingers!r} fingers is not a positive whole number")
    return {pair: per_finger * fingers + per_um * width_um
            for pair, (per_finger, per_um) in model[kind].items()}


def text(run, models, cells=CELLS):
    """The file, from {kind: {(pin, pin): (per_finger F, per_um F)}} and the test cells of the folder."""
    lines = ["# Generated by python -m rampcell.check.switch_parasitics write from the extracted netlists of the run",
             "# below; run make switch-parasitics after that run, never edit. C = per_finger_ff x fingers",
             f"# + per_um_ff x total width in um, each rounded up to {FINGER_STEP} fF and {WIDTH_STEP} fF/um.",
             'run = "{}"'.format(run.replace("\\", "\\\\").replace('"', '\\"'))]
    for kind in KINDS:
        names = ", ".join(f'"{cell}"' for cell, _, _ in test_cells(kind, cells))
        lines += ["", f"[{kind}]", f"cells = [{names}]"]
        for index, (name, decimals) in enumerate((("per_finger_ff", 3), ("per_um_ff", 4))):
            lines += ["", f"[{kind}.{name}]"]
            for pair in PAIRS:
                lines.append(f'"{pair_name(pair)}" = {models[kind][pair][index] * 1e15:.{decimals}f}')
    return "\n".join(lines) + "\n"


def models_of(netlists, cells):
    """{kind: fit} of the test cells' extractions."""
    found = {}
    for kind in KINDS:
        points = [(width, fingers, fresh(netlists, cell)) for cell, width, fingers in test_cells(kind, cells)]
        found[kind] = fit(points)
    return found


def compare(models, netlists, cells):
    """[(kind, cell, pair, fresh F, model F, over)] of every test cell and pair at the cell's own size."""
    rows = []
    for kind in KINDS:
        for cell, width, fingers in test_cells(kind, cells):
            now = fresh(netlists, cell)
            held = capacitors(models, kind, width, fingers)
            for pair in PAIRS:
                rows.append((kind, cell, pair, now[pair], held[pair], now[pair] > held[pair] + TOLERANCE))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write or check the drawn capacitance of the switch primitives.")
    parser.add_argument("action", choices=("write", "check"))
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the extracted netlists")
    parser.add_argument("--cells", type=Path, default=CELLS, help="folder of the test cells' netlists")
    parser.add_argument("--file", type=Path, default=FILE, help="the committed switch parasitics file")
    parser.add_argument("--run", help="the signoff run that made the netlists, for write")
    options = parser.parse_args(argv)
    try:
        if options.action == "write":
            if not options.run:
                parser.error("write needs --run, the signoff run that made the netlists")
            models = models_of(options.netlists, options.cells)
            output.write_text(options.file, text(options.run, models, options.cells))
            print(f"wrote {options.file}")
            return 0

        run, models = read(options.file)
        print(f"switch parasitics of {options.netlists} against {options.file} ({run})", flush=True)
        rows = compare(models, options.netlists, options.cells)
    except (SwitchParasiticsError, OSError) as error:
        print(f"switch parasitics: {error}", file=sys.stderr)
        return 1
    for kind, cell, pair, value, limit, over in rows:
        print(f"{cell:26} {pair_name(pair):5} {value * 1e15:8.4f} fF  model {limit * 1e15:8.4f} fF  "
              f"{'OVER' if over else 'ok'}")
    over = [row for row in rows if row[5]]
    for kind, cell, pair, value, limit, _ in over:
        print(f"error: {cell} reads {value * 1e15:.4f} fF between {pair_name(pair)}, over the "
              f"{limit * 1e15:.4f} fF of the model in {options.file}", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
