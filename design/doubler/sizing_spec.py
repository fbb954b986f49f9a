"""Sizing specification and margins"""

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from rampcell.check.plate_parasitics import FILE as PLATE_PARASITICS
from rampcell.check.plate_parasitics import PlatesError
from rampcell.check.plate_parasitics import read as read_plates

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "doubler.limits.toml"
PRIMITIVE_LIMITS = ROOT / "signoff" / "primitives.limits.toml"
PRIMITIVE_ROWS = ROOT / "signoff" / "primitives.toml"
SIZING = ROOT / "design" / "doubler" / "sizing.toml"
TABLES = ROOT / "doc" / "sizing_tables.rst"
SIZES = ROOT / "doc" / "doubler_sizes.rst"

SIZING_CORNERS = ("tt", "ss_hot")
SHIFTER_CORNERS = ("ss_hot", "ss_cold")

# design margins over the specification's rows
VOUT_MARGIN = 0.10  # V over the vout row, for mismatch, extraction and the load step
RIPPLE_SHARE = 0.75  # of the ripple row
LEAD = 0.5e-9  # s, least turn-off lead of an output switch before its bottom plate falls
LEAD_MARGIN = 0.3e-9  # s, kept over the lead with the wiring budgets in place, for the extraction's split fingers
DEAD = 0.05e-9  # s, least time between the plates' sharing switch and a driver that conducts, each gate at VDD/2
SHARE_GAP = 0.1  # share of VDD, greatest difference between the plates as their sharing ends
THRESHOLD_MARGIN = 0.02  # V kept inside the delay cell's threshold row, for the mismatch of its one pair
KICK = 0.1  # V, greatest excursion of the dead-time cell's output past either rail, at every corner at the top supply
GAP = 0.7e-9  # s, least gap between the phases at every corner at the top supply
ARRAYS_MAX = 50000.0  # um2, the units of both flying capacitors and the output capacitor together
PLATE_TAU_SHARE = 0.1  # longest time constant of a bottom plate's rise, as a share of the half period

# plate levels that the drive-side runs read their events at
PLATE_FALL = 0.05  # share of VDD below its peak at which a bottom plate is taken to start falling
# Share of VDD that a bottom plate reaches before its output switch may turn on.
# By then the plate has lifted its pump node to about the VOUT that the sizing aims at.
PLATE_UP = 0.8

# output switch sweep, um; ten fingers, so a tenfold cut keeps the finger width
OUTPUT_WIDTHS = tuple(range(5, 45, 5))
LATCH_WIDTHS = tuple(range(5, 205, 5))

# square capacitor units, um; 2 x 2 arrays for the flying capacitors
UNIT_SIDES = tuple(side / 2 for side in range(80, 152, 5))
OUTPUT_ARRAYS = ((2, 2), (2, 3), (3, 3))

# charge switches, bottom-plate drivers and the gates' candidates, um
CHARGE_WIDTHS = tuple(range(20, 170, 10))
DRIVER_WIDTHS = (5.0, 10.0, 15.0, 20.0)  # final pull-down; the pull-up is twice as wide
SHARE_WIDTHS = (2.0, 4.0, 8.0, 16.0)  # each of the sharing switch's two NMOS in series
DELAY_P_WIDTHS = tuple(round(0.3 + 0.05 * step, 2) for step in range(7))
DEAD_LOAD_WIDTHS = (0.3, 0.5, 0.75, 1.0, 1.5, 2.0)
MORE_CELLS = 6  # delay cells that may be added to the first estimate of the nest


class SizingError(RuntimeError):
    """Bad input, a failed simulation or a size that a primitive refuses."""


class MissingValue(SizingError):
    """A run that finished but never printed a figure, as when an edge never comes."""


# specification

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    cap: str = "typ"


@dataclasses.dataclass(frozen=True)
class Spec:
    corners: dict
    vdd: float
    vdd_low: float
    vdd_high: float
    load: float  # A
    clock: float  # Hz
    vout_min: float  # V
    ripple_max: float  # V
    efficiency_min: float  # %
    bottom_share: float  # plate parasitic over C, as measured on the array and widened for its buses
    top_share: float
    threshold: tuple  # V, least and greatest of the delay cell's threshold row
    bottom_limit: float  # plate parasitic over C at the limit of the primitives' row
    top_limit: float
    plates_run: str  # the signoff run that measured the plates

    @property
    def period(self):
        return 1 / self.clock


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {value!r} is not a number")
    return float(value)


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"limits file {path} is missing")
    try:
        return path.read_text(), tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def _row(table, path, name, bound, units):
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise SizingError(f"{path}: needs exactly one [[spec]] row named {name!r}, found {len(rows)}")
    row = rows[0]
    if bound not in row:
        raise SizingError(f"{path}: row {name!r} has no key {bound!r}")
    unit = row.get("unit")
    if unit not in units:
        raise SizingError(f"{path}: row {name!r} has unit {unit!r}, not one of {', '.join(units)}")
    return _number(f"{path}: row {name!r} key {bound!r}", row[bound]) * units[unit]


def read_spec(path=LIMITS, primitive_path=PRIMITIVE_LIMITS, rows_path=PRIMITIVE_ROWS, plates_path=PLATE_PARASITICS):
    """The operating point, targets and corners of the specification's tables, the delay cell's
    threshold row of the primitives' configuration and the plate parasitics of the arrays."""
    text, table = _read_toml(path)
    corners = {}
    for entry in table.get("corner", []):
        for key in ("name", "process", "temp", "vdd"):
            if key not in entry:
                raise SizingError(f"{path}: a [[corner]] has no key {key!r}")
        name = entry["name"]
        corners[name] = Corner(name, str(entry["process"]), _number(f"{path}: corner {name} temp", entry["temp"]),
                               _number(f"{path}: corner {name} vdd", entry["vdd"]), str(entry.get("cap", "typ")))
    for name in SIZING_CORNERS + SHIFTER_CORNERS:
        if name not in corners:
            raise SizingError(f"{path}: no [[corner]] named {name!r}")
    supplies = {corner.vdd for corner in corners.values()}
    if len(supplies) != 1:
        raise SizingError(f"{path}: the corners name more than one VDD ({sorted(supplies)})")
    vdd = supplies.pop()

    # supply range from every vdd that a row is held at
    held = [vdd]
    for row in table.get("spec", []):
        at = row.get("at", {}).get("vdd", [])
        for value in at if isinstance(at, list) else [at]:
            held.append(_number(f"{path}: row {row.get('name')!r} at vdd", value))

    # the load and clock are stated only in the table's opening sentence
    found = re.search(r"a (\d+(?:\.\d+)?) uA load and a (\d+(?:\.\d+)?) MHz clock", text)
    if not found:
        raise SizingError(f"{path}: no 'a N uA load and a N MHz clock' in the table's header")

    _, primitives = _read_toml(primitive_path)
    _, rows = _read_toml(rows_path)
    threshold = (_row(rows, rows_path, "inverter_threshold", "min", {"V": 1.0}),
                 _row(rows, rows_path, "inverter_threshold", "max", {"V": 1.0}))
    try:
        plates = read_plates(plates_path, primitive_path)
    except PlatesError as error:
        raise SizingError(f"plate parasitics: {error}") from None
    return Spec(
        corners=corners, vdd=vdd, vdd_low=min(held), vdd_high=max(held),
        load=float(found.group(1)) / 1e6, clock=float(found.group(2)) * 1e6,
        vout_min=_row(table, path, "vout", "min", {"V": 1.0}),
        ripple_max=_row(table, path, "ripple", "max", {"mV": 1e-3, "V": 1.0}),
        efficiency_min=_row(table, path, "efficiency", "min", {"%": 1.0}),
        bottom_share=plates.bottom, top_share=plates.top, threshold=threshold,
        bottom_limit=_row(primitives, primitive_path, "cap_array_bottom_parasitic", "max", {"%": 0.01}),
        top_limit=_row(primitives, primitive_path, "cap_array_top_parasitic", "max", {"%": 0.01}),
        plates_run=plates.run,
    )


def corner(spec, name):
    try:
        return spec.corners[name]
    except KeyError:
        raise SizingError(f"corner {name!r} is not in the specification's table "
                          f"({', '.join(spec.corners)})") from None


@dataclasses.dataclass(frozen=True)
class Condition:
    """A corner at one supply with VOUT held, as the drive-side and level shifter runs take it."""
    corner: Corner
    vdd: float
    vout: float

    @property
    def tag(self):
        return f"{self.corner.name}_{self.vdd:g}V_{self.vout:.3f}V"
