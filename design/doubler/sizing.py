"""Doubler sizing"""

import argparse
import concurrent.futures
import dataclasses
import functools
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from rampcell import output
from rampcell.check.gate_parasitics import FILE as GATE_PARASITICS
from rampcell.check.gate_parasitics import ParasiticsError
from rampcell.check.gate_parasitics import read as read_gate_parasitics
from rampcell.check.plate_parasitics import FILE as PLATE_PARASITICS
from rampcell.check.plate_parasitics import PlatesError
from rampcell.check.plate_parasitics import read as read_plates
from rampcell.check.switch_parasitics import FILE as SWITCH_PARASITICS
from rampcell.check.switch_parasitics import SwitchParasiticsError
from rampcell.check.switch_parasitics import capacitors as switch_capacitors
from rampcell.check.switch_parasitics import read as read_switch_parasitics
from rampcell.cap_array import check as check_array
from rampcell.switch import KINDS
from rampcell.switch import check as check_switch

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "doubler.limits.toml"
PRIMITIVE_LIMITS = ROOT / "signoff" / "primitives.limits.toml"
PRIMITIVE_ROWS = ROOT / "signoff" / "primitives.toml"
SIZING = ROOT / "design" / "doubler" / "sizing.toml"
TABLES = ROOT / "doc" / "sizing_tables.rst"
RUNS = ROOT / "build" / "sizing"

SIZING_CORNERS = ("tt", "ss_hot")
SHIFTER_CORNERS = ("ss_hot", "ss_cold")

# design margins over the specification's rows
VOUT_MARGIN = 0.10  # V over the vout row, for mismatch, extraction and the load step
RIPPLE_SHARE = 0.75  # of the ripple row
LEAD = 0.5e-9  # s, least turn-off lead of an output switch before its bottom plate falls
LEAD_MARGIN = 0.3e-9  # s, kept over the lead with the wiring budgets in place, for the extraction's split fingers
DEAD = 0.05e-9  # s, least time between the plates' sharing switch and a driver that conducts, each gate at VDD/2
SHARE_GAP = 0.1  # share of VDD, greatest difference between the plates as their sharing ends
SHARE_WIDTHS = (2.0, 4.0, 8.0, 16.0)  # um, each of the sharing switch's two NMOS in series
ENABLE = (("lv_nmos", 1.0, 0.13, 1), ("lv_pmos", 2.0, 0.13, 1))  # the inverter that drives a delayed phase to both drivers
DROP = 0.1  # V across a conducting switch in the on-resistance runs
START, EDGE = 5e-9, 0.2e-9  # first clock edge and edge time of the runs' sources
DRIVE_STEP = "50p"  # largest time step of the drive-side runs
PLATE_FALL = 0.05  # share of VDD below its peak at which a bottom plate is taken to start falling
# Share of VDD that a bottom plate reaches before its output switch may turn on.
# By then the plate has lifted its pump node to about the VOUT that the sizing aims at.
PLATE_UP = 0.8

# output switch sweep, um; ten fingers, so a tenfold cut keeps the finger width
OUTPUT_WIDTHS = tuple(range(5, 45, 5))
OUTPUT_FINGERS = 10
LATCH_WIDTHS = tuple(range(5, 205, 5))

# square capacitor units, um; 2 x 2 arrays for the flying capacitors
UNIT_SIDES = tuple(side / 2 for side in range(80, 152, 5))
OUTPUT_ARRAYS = ((2, 2), (2, 3), (3, 3))

# charge switches and bottom-plate drivers, um; the reference sizes, for the
# device runs and the sweep, are the primitives' on-resistance test cells
CHARGE_WIDTHS = tuple(range(20, 170, 10))
CHARGE_FINGERS = 10
DRIVER_WIDTHS = (5.0, 10.0, 15.0, 20.0)  # final pull-down; the pull-up is twice as wide
CHARGE = ("hv_nmos", 60.0, 0.6, CHARGE_FINGERS)
PULL_DOWN = ("lv_nmos", 20.0, 0.13, 10)
PULL_UP = ("lv_pmos", 40.0, 0.13, 20)
TAPER = 4
GATE_N = ("lv_nmos", 0.5, 0.13, 1)
GATE_P = ("lv_pmos", 1.0, 0.13, 1)
DELAY_N = ("lv_nmos", 0.15, 2.0, 1)
DELAY_P = ("lv_pmos", 0.3, 2.0, 1)  # the narrowest of DELAY_P_WIDTHS
DELAY_P_WIDTHS = tuple(round(0.3 + 0.05 * step, 2) for step in range(7))
THRESHOLD_MARGIN = 0.02  # V kept inside the delay cell's threshold row, for the mismatch of its one pair
DEAD_N = ("lv_nmos", 0.15, 1.5, 1)
# The dead-time cell's pull-up is short, since its edge sets no time. A long channel's charge kicked
# the cell's output 0.35 V past either rail whenever its input switched.
DEAD_P = ("lv_pmos", 0.3, 0.13, 1)
# A PMOS capacitor from the dead-time cell's output to VDD takes up the charge of the cell's own
# channels, so its output stays within KICK of the rails. The narrowest that does so, and that keeps
# the phases GAP apart for the plates' sharing, is taken.
DEAD_LOAD_L = 1.0  # um
DEAD_LOAD_WIDTHS = (0.3, 0.5, 0.75, 1.0, 1.5, 2.0)  # um
KICK = 0.1  # V, greatest excursion of the dead-time cell's output past either rail, at every corner at the top supply
GAP = 0.7e-9  # s, least gap between the phases at every corner at the top supply
SENSE_N = ("lv_nmos", 0.15, 2.0, 1)  # weak pull-down, so the plate is seen high late in its rise
SENSE_P = ("lv_pmos", 2.0, 0.13, 1)
STEP_N = ("lv_nmos", 0.15, 0.5, 1)
STEP_P = ("lv_pmos", 0.3, 0.5, 1)
# First cell of each delay line. With 0.5 um channels its edge kicked the next cell's output 0.32 V
# over VDD at ss -40 C and VDD 1.32 V, forward-biasing that cell's PMOS drain; with 0.75 um, 0.27 V.
# Longer channels slow the next cell past the primitives' inverter_delay row.
LINE_STEP_N = ("lv_nmos", 0.15, 0.75, 1)
LINE_STEP_P = ("lv_pmos", 0.3, 0.75, 1)
SHIFTER_CORES = ((1.0, 0.3), (2.0, 0.5), (4.0, 1.0))  # input NMOS, load PMOS, um
BUFFER_SHARES = (20, 10, 5)  # output switch width over the buffer PMOS width
SHIFTER_NMOS_L, SHIFTER_PMOS_L = 0.6, 0.5
# The gate phase pulls its output gate low directly, beside the shifter's buffer. Below the
# shifters' threshold, at a start from 0 V, the output gate would float and follow its pump
# node, and the output switch would conduct in both phases.
START_PULL_DOWN_W = 0.3
# Well bias, the same in both doublers. At a start from 0 V a pump node's edge outruns its well, so
# the switch from the pump node is wide, and a capacitor from the well to VDD lifts the well with the
# supply's ramp and holds it up between the first edges. The capacitor also keeps the well from
# following the pump node's overshoot, which set the hv stress of the buffer's pull-up.
WELL_PUMP_W = 8.0  # um, MWA, from the pump node
WELL_OUT_W = 2.0  # um, MWB, from VOUT; it carries only its well's charge
WELL_CAP_SIDE = 4.5  # um, one cap_cmim unit, about 31 fF

# the delay cell whose delays the primitives' inverter rows hold; its load is the next cell of its line
GATE_CELL = "DL1_02"

# output capacitor and load of the pump core in the drive-side runs, F and A
OUT_REFERENCE = 22e-12
LOAD_REFERENCE = 100e-6

ARRAYS_MAX = 50000.0  # um2, the units of both flying capacitors and the output capacitor together

# Wire capacitance of each net between the parts, F, from the floorplan sketch in the
# sizing guide. Each net of a pair (D1 and D2, and so on) has the budget of its kind.
WIRING = {"D": 40e-15, "U": 30e-15, "BD": 20e-15, "B": 10e-15, "P": 5e-15, "PB": 5e-15, "G": 5e-15, "N": 15e-15,
          "W": 10e-15, "VOUT": 30e-15}
MORE_CELLS = 6  # delay cells that may be added to the first estimate of the nest
PLATE_TAU_SHARE = 0.1  # longest time constant of a bottom plate's rise, as a share of the half period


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


# ngspice runs

def header(corner_, vdd=None):
    lines = [f".lib cornerMOShv.lib mos_{corner_.process}", f".lib cornerMOSlv.lib mos_{corner_.process}",
             f".lib cornerCAP.lib cap_{corner_.cap}", f".temp {corner_.temp:g}"]
    return "\n".join(lines) + f"\n.param vdd={vdd if vdd is not None else corner_.vdd:g}\n"


def ngspice(tag, deck, names):
    """Run one deck in its own folder under build/sizing and return {name: value} of what it prints."""
    folder = RUNS / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise SizingError(f"no ngspice set-up at {kit}: PDK_ROOT must hold ihp-sg13g2")
    shutil.copy(kit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice run {tag} did not finish") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return parse(tag, log, names, done.returncode)


def parse(tag, log, names, code=0):
    """The values that a run printed as 'name = number'; a missing or garbled one fails."""
    if code:
        raise SizingError(f"ngspice run {tag} exited with {code}")
    faults = [line.strip() for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    # a failed measure leaves its figure and every figure made from it unprinted
    missed = [line for line in faults if line.lower().startswith("error: measure")]
    if missed:
        raise MissingValue(f"ngspice run {tag}: {missed[0]}")
    if faults:
        raise SizingError(f"ngspice run {tag}: {faults[0]}")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not found:
            raise MissingValue(f"ngspice run {tag} printed no {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise SizingError(f"ngspice run {tag}: {name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise SizingError(f"ngspice run {tag}: {name} is {value}")
        values[name] = value
    return values


def run_all(jobs, workers):
    """Run (tag, deck, names) jobs side by side, one thread each; results in the jobs' order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: ngspice(*job), jobs))


def device(name, kind, w, l, fingers, d, g, s, b, split=False):
    """A device's line, or with split one line for each finger, as the extraction writes it."""
    model = KINDS[kind].model
    if not split or fingers == 1:
        return f"X{name} {d} {g} {s} {b} {model} w={w:g}u l={l:g}u ng={fingers}"
    return "\n".join(f"X{name}_f{finger} {d} {g} {s} {b} {model} w={w / fingers:.6g}u l={l:g}u ng=1"
                     for finger in range(1, fingers + 1))


@dataclasses.dataclass(frozen=True)
class Parts:
    """Each part's own drawn capacitance, from the extractions of the test cells."""
    gates: dict  # {gate: {(pin, pin): F}}
    switches: dict  # {kind: {(pin, pin): (F per finger, F per um)}}
    runs: tuple  # the signoff runs of the gates and of the switches


def read_parts(gates_path=GATE_PARASITICS, switches_path=SWITCH_PARASITICS):
    try:
        gates_run, gates = read_gate_parasitics(gates_path)
    except ParasiticsError as error:
        raise SizingError(f"gate parasitics: {error}") from None
    try:
        switches_run, switches = read_switch_parasitics(switches_path)
    except SwitchParasiticsError as error:
        raise SizingError(f"switch parasitics: {error}") from None
    return Parts(gates, switches, (gates_run, switches_run))


def device_lines(devices, parts=None):
    """The lines of (name, kind, w, l, fingers, d, g, s, b, ...) devices: as the schematic has them
    without parts, and with parts split into fingers and loaded with their drawn capacitance."""
    lines = [device(*entry[:9], split=parts is not None) for entry in devices]
    return lines + (part_lines(devices, parts) if parts is not None else [])


# device data: on-resistance per um at pump bias, pump node charge per um, capacitor values

# A high pump node sits at about VOUT, not at 2 VDD: it gates the other charge switch and
# is the output switch's source, and at ss_hot the charge switch's resistance more than
# doubles between the two. So the switches are biased at vpump, the high node.
BIASES = {
    # position: (kind, w, l, fingers, drain, gate, source, body), voltages as expressions of vdd and vpump
    "charge": CHARGE + ("vdd", "vpump", "vdd-drop", "0"),
    "output": ("hv_pmos", 20.0, 0.5, OUTPUT_FINGERS, "vpump-drop", "0", "vpump", "vpump"),
    "latch": ("hv_pmos", 20.0, 0.5, OUTPUT_FINGERS, "vpump-drop", "vdd", "vpump", "vpump"),
    "pull_up": PULL_UP + ("vdd-drop", "0", "vdd", "vdd"),
    "pull_down": PULL_DOWN + ("drop", "vdd", "0", "0"),
}

# charge drawn by a pump node's devices as it moves from VDD to 2 VDD: (kind, w, l, fingers, d, g, s, b)
NODE_LOADS = {
    "charge_drain": CHARGE + ("ramp", "vdd", "vdd", "0"),
    "charge_gate": CHARGE + ("vdd", "ramp", "vdd", "0"),
    "output_drain": ("hv_pmos", 20.0, 0.5, OUTPUT_FINGERS, "ramp", "2*vdd", "2*vdd", "2*vdd"),
    "output_gate": ("hv_pmos", 20.0, 0.5, OUTPUT_FINGERS, "2*vdd", "ramp", "2*vdd", "2*vdd"),
}
CAP_SIDES = (50.0, 25.0)


def fixture(name, kind, w, l, fingers, voltages, parts=None):
    """One device with a source on each terminal: '0' is ground and 'ramp' moves from VDD to 2 VDD."""
    lines, nodes = [], []
    for pin, value in zip("dgsb", voltages):
        if value == "0":
            nodes.append("0")
            continue
        nodes.append(f"{name}_{pin}")
        if value == "ramp":
            lines.append(f"V{name} {name}_{pin} 0 pwl(0 {{vdd}} 1n {{vdd}} 2n {{2*vdd}})")
        else:
            lines.append(f"V{name}_{pin} {name}_{pin} 0 {{{value}}}")
    return lines + device_lines([(name, kind, w, l, fingers, *nodes)], parts)


def device_deck(corner_, vpump, parts=None):
    """On-resistance and node charge runs at one corner, with the high pump node at vpump."""
    lines = [f"* device data at {corner_.name}", header(corner_).rstrip(), f".param drop={DROP:g} vpump={vpump:g}"]
    for position, (kind, w, l, fingers, *voltages) in BIASES.items():
        lines += fixture(position, kind, w, l, fingers, voltages, parts)
    for load, (kind, w, l, fingers, *voltages) in NODE_LOADS.items():
        lines += fixture(load, kind, w, l, fingers, voltages, parts)
    for index, side in enumerate(CAP_SIDES):
        lines.append(f"Vcap{index} cap{index} 0 pwl(0 0 1n 0 2n 1)")
        lines.append(f"Xcap{index} cap{index} 0 cap_cmim w={side:g}u l={side:g}u")
    lines += [".control", "set num_threads=1", "op"]
    for position in BIASES:
        lines.append(f"let ron_{position} = {DROP:g} / abs(i(V{position}_d))")
        lines.append(f"print ron_{position}")
    lines.append("tran 10p 4n")
    for load in NODE_LOADS:
        lines.append(f"meas tran q_{load} integ i(V{load}) from=0 to=4n")
    for index in range(len(CAP_SIDES)):
        lines.append(f"meas tran q_cap{index} integ i(Vcap{index}) from=0 to=4n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclasses.dataclass
class DeviceData:
    ron: dict  # ohm um, at pump bias
    node: dict  # F per um of the device's width, charge over a VDD swing
    cap_area: float  # F per um2
    cap_perimeter: float  # F per um


def device_names():
    return ([f"ron_{position}" for position in BIASES] + [f"q_{load}" for load in NODE_LOADS]
            + [f"q_cap{index}" for index in range(len(CAP_SIDES))])


def device_data(values, corner_):
    ron, node = {}, {}
    for position, (_, w, *_rest) in BIASES.items():
        value = values[f"ron_{position}"]
        if value <= 0:
            raise SizingError(f"on-resistance of the {position} switch at {corner_.name} is {value:g} ohm")
        ron[position] = value * w
    for load, (_, w, *_rest) in NODE_LOADS.items():
        node[load] = abs(values[f"q_{load}"]) / corner_.vdd / w
    big, small = (abs(values[f"q_cap{index}"]) for index in range(2))
    (a1, p1), (a2, p2) = ((side * side, 4 * side) for side in CAP_SIDES)
    perimeter = (big * a2 - small * a1) / (p1 * a2 - p2 * a1)
    area = (big - perimeter * p1) / a1
    if area <= 0:
        raise SizingError(f"cap_cmim at {corner_.name} reads {area:g} F/um2")
    return DeviceData(ron, node, area, perimeter)


def on_resistance(data, position, width):
    """On-resistance in ohm of a switch of the given width in um at its pump bias."""
    return data.ron[position] / width


# level shifter

@dataclasses.dataclass(frozen=True)
class Shifter:
    input_n: float
    load_p: float
    buffer_n: float
    buffer_p: float

    def devices(self, index, well="vls"):
        """The shifter's devices, the buffer's pull-up in the given well.

        In the block that is the output switch's well, the higher of pump node and VOUT. A rising
        pump node kicks the output gate up through the switch's gate-drain capacitance, by 0.3 V
        over VOUT in steady state and 0.9 V at a start, which a well at VOUT would see as a
        forward-biased drain."""
        prefix = f"LS{index}"
        p, pb, h, hb, g = f"p{index}", f"pb{index}", f"h{index}", f"hb{index}", f"g{index}"
        return [
            (f"{prefix}_N", "hv_nmos", self.input_n, SHIFTER_NMOS_L, 1, hb, p, "0", "0"),
            (f"{prefix}_NB", "hv_nmos", self.input_n, SHIFTER_NMOS_L, 1, h, pb, "0", "0"),
            (f"{prefix}_P", "hv_pmos", self.load_p, SHIFTER_PMOS_L, 1, hb, h, "vls", "vls"),
            (f"{prefix}_PB", "hv_pmos", self.load_p, SHIFTER_PMOS_L, 1, h, hb, "vls", "vls"),
            (f"{prefix}_BN", "hv_nmos", self.buffer_n, SHIFTER_NMOS_L, 1, g, h, "0", "0"),
            (f"{prefix}_BP", "hv_pmos", self.buffer_p, SHIFTER_PMOS_L, 1, g, h, "vls", well),
            (f"{prefix}_NS", "hv_nmos", START_PULL_DOWN_W, SHIFTER_NMOS_L, 1, g, p, "0", "0"),
        ]


def snap(value, least):
    return max(least, round(value * 200) / 200)


def shifters(width):
    found = []
    for input_n, load_p in SHIFTER_CORES:
        for share in BUFFER_SHARES:
            buffer_p = snap(width / share, 0.3)
            found.append(Shifter(input_n, load_p, snap(buffer_p / 2, 0.3), buffer_p))
    return found


def threshold_deck(corner_, vout, tag):
    lines = [f"* output switch threshold {tag}", header(corner_).rstrip()] + threshold_lines(vout)
    lines += [".control", "set num_threads=1"] + threshold_control(vout) + [".endc", ".end", ""]
    return "\n".join(lines)


def threshold_lines(vout):
    """A deck's lines that print the output switch's threshold at one VOUT, as |Vgs| at 100 nA per square."""
    return [
        f"Vth_s th_s 0 {vout:g}", f"Vth_d th_d 0 {vout - DROP:g}", f"Vth_g th_g 0 {vout:g}",
        device("TH", "hv_pmos", 1.0, 0.5, 1, "th_d", "th_g", "th_s", "th_s"),
    ]


def threshold_control(vout):
    return [f"dc Vth_g 0 {vout:g} 0.002", "let th_id = abs(i(Vth_d))", "meas dc th_vg when th_id=2e-7",
            f"let vth = {vout:g} - th_vg", "print vth"]


def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def shifter_deck(shifter, output_width, corner_, vdd, vout, tag, period, parts=None):
    lines = [f"* level shifter {tag}", header(corner_, vdd).rstrip(), f".param vout={vout:g}",
             "Vout vout 0 {vout}", "Vls vout vls 0",
             f"Vp p1 0 pulse(0 {{vdd}} {ns(START)} {ns(EDGE)} {ns(EDGE)} {ns(period / 2 - EDGE)} {ns(period)})",
             f"Vpb pb1 0 pulse({{vdd}} 0 {ns(START)} {ns(EDGE)} {ns(EDGE)} {ns(period / 2 - EDGE)} {ns(period)})"]
    switch = ("MP", "hv_pmos", output_width, 0.5, OUTPUT_FINGERS, "vout", "gm", "vout", "vout")
    lines += device_lines(shifter.devices(1) + [switch], parts)
    lines += ["Vgate g1 gm 0", f"CwG g1 0 {WIRING['G']:.6g}"]
    lines += threshold_lines(vout)
    lines += [".control", "set num_threads=1"]
    lines += threshold_control(vout) + [f"let off_level = {vout:g} - vth", 'set off_level = "$&off_level"']
    lines += [
        f"tran 10p {ns(START + 2 * period)}",
        f"meas tran p_on when v(p1)={vdd / 2:g} rise=2",
        f"meas tran g_on when v(g1)={vout / 2:g} fall=2",
        f"meas tran p_off when v(p1)={vdd / 2:g} fall=2",
        "meas tran g_off when v(g1)=$off_level rise=2",
        "let ton_ns = (g_on - p_on) * 1e9", "let toff_ns = (g_off - p_off) * 1e9", "print ton_ns toff_ns",
        f"meas tran q_vout integ i(Vls) from={ns(START + period)} to={ns(START + 2 * period)}",
        ".endc", ".end", ""]
    return "\n".join(lines)


# drive side: clock driver, bottom-plate chains and level shifters

def fingers_for(width, finger=2.0):
    return max(1, math.ceil(width / finger - 1e-9))


def sized(kind, width, length, finger=2.0):
    """(kind, w, l, fingers) with the width on the grid of its finger count."""
    count = fingers_for(width, finger)
    each = max(0.15, round(width / count * 200) / 200)
    return (kind, round(each * count, 3), length, count)


# the well switches as (kind, w, l, fingers): MWA from the pump node, MWB from VOUT
WELL_PUMP = sized("hv_pmos", WELL_PUMP_W, 0.5)
WELL_OUT = sized("hv_pmos", WELL_OUT_W, 0.5)


def inverter(name, node_in, node_out, supply, n=GATE_N, p=GATE_P):
    return [(f"{name}_N",) + n + (node_out, node_in, "0", "0"),
            (f"{name}_P",) + p + (node_out, node_in, supply, supply)]


def nor2(name, a, b, node_out, supply):
    pull_up = GATE_P[:1] + (2 * GATE_P[1],) + GATE_P[2:]
    return [(f"{name}_NA",) + GATE_N + (node_out, a, "0", "0"),
            (f"{name}_NB",) + GATE_N + (node_out, b, "0", "0"),
            (f"{name}_PA",) + pull_up + (f"{name.lower()}_x", a, supply, supply),
            (f"{name}_PB",) + pull_up + (node_out, b, f"{name.lower()}_x", supply)]


def taper(stages, load_w):
    """Inverters (NMOS, PMOS) of a chain from a gate-sized input into a gate of load_w um in all."""
    ratio = (load_w / (GATE_N[1] + GATE_P[1])) ** (1 / stages)
    return [(sized("lv_nmos", GATE_N[1] * ratio ** index, 0.13), sized("lv_pmos", GATE_P[1] * ratio ** index, 0.13))
            for index in range(stages)]


def release_chains(driver_w):
    """(pull-up stages, pull-down stages) of a bottom-plate driver whose output devices are driven apart.

    Both chains take the enable, low while its phase is high. The pull-up's PMOS gate follows it
    through an even count of stages; the pull-down's NMOS gate takes its complement through an odd
    count. The pull-down's chain is the longer, so its gate, which the sharing switch waits for, is
    the last of the two to let go."""
    up_load, down_load = 2 * driver_w, driver_w
    least = lambda load: max(1, math.ceil(math.log(load / (GATE_N[1] + GATE_P[1])) / math.log(TAPER) - 1e-9))
    up = least(up_load)
    up += up % 2
    down = max(least(down_load), up + 1)
    down += 1 - down % 2
    return taper(up, up_load), taper(down, down_load)


@dataclasses.dataclass(frozen=True)
class Timing:
    """Delay cells of the gate phases: before each bottom plate, for the turn-off
    lead, and after the plate's rise is seen, for the turn-on."""
    fall: int
    rise: int = 0
    delay_p: tuple = DELAY_P  # the delay cell's PMOS
    share_w: float = 4.0  # um, each of the two NMOS in series that join the bottom plates
    dead_load_w: float = 0.0  # um, the PMOS capacitor on each dead-time cell's output; none at 0

    def later_fall(self):
        return dataclasses.replace(self, fall=self.fall + 1)

    def later_rise(self):
        # in pairs, so the detector's sense is kept
        return dataclasses.replace(self, rise=self.rise + 2)


def phase_devices(clock, dead_load_w, dead_p=DEAD_P):
    """Devices of the input inverter and the non-overlapping phases f1 and f2, as (name, kind, w, l, fingers,
    d, g, s, b)."""
    found = inverter("CK", "clk", "clkb", clock)
    found += nor2("NO1", "clk", "f2d", "f1", clock)
    found += nor2("NO2", "clkb", "f1d", "f2", clock)

    # two delay cells in each feedback set the dead time between the bottom-plate phases
    for index in (1, 2):
        found += inverter(f"DT{index}A", f"f{index}", f"f{index}x", clock, STEP_N, STEP_P)
        found += inverter(f"DT{index}B", f"f{index}x", f"f{index}y", clock, DEAD_N, dead_p)
        if dead_load_w:
            found.append((f"DT{index}E",) + sized("lv_pmos", dead_load_w, DEAD_LOAD_L) + (clock, f"f{index}y", clock,
                                                                                            clock))

        # A weak long-channel cell never drives a NOR input. The NOR's series PMOS couples its
        # inner node into that input, which the weak cell lets swing 0.5 V past the rails.
        found += inverter(f"DT{index}C", f"f{index}y", f"f{index}z", clock)
        found += inverter(f"DT{index}D", f"f{index}z", f"f{index}d", clock)
    return found


def drive_side(timing, shifter, driver_w, latch=False, supplies=("vck", "vdr")):
    """Devices of the clock driver, bottom-plate chains and level shifters, as
    (name, kind, w, l, fingers, d, g, s, b, part)."""
    clock, drive = supplies
    found = []

    def add(part, entries):
        found.extend(entry + (part,) for entry in entries)

    add("clock driver", phase_devices(clock, timing.dead_load_w))

    taps = timing.fall
    for index in (1, 2):
        # Delay line from the phase towards its plate. It sits in the plate-sharing part, so the long
        # wire to it carries the phase from a NOR gate and no delay cell drives more than its neighbour.
        line = [f"f{index}"] + [f"d{index}_{cell}" for cell in range(1, taps + 1)]
        # the first cell takes the phase's fast edge, which would lift a long channel's output past VDD
        for cell in range(1, taps + 1):
            n, p = (LINE_STEP_N, LINE_STEP_P) if cell == 1 else (DELAY_N, timing.delay_p)
            add("plate sharing", inverter(f"DL{index}_{cell:02d}", line[cell - 1], line[cell], drive, n, p))
        # The delayed phase r, high while the phase is, from a small inverter after the line (two where
        # the line keeps the phase's sense), which alone takes a long-channel cell's slow edge; its
        # complement u, the enable that the long wire carries to both drivers, from a wider one.
        if taps % 2:
            add("plate sharing", inverter(f"RJ{index}", line[-1], f"r{index}", drive))
        else:
            add("plate sharing", inverter(f"RH{index}", line[-1], f"y{index}", drive))
            add("plate sharing", inverter(f"RJ{index}", f"y{index}", f"r{index}", drive))
        add("plate sharing", inverter(f"RI{index}", f"r{index}", f"u{index}", drive, *ENABLE))

    # The sharing switch: two NMOS in series between the plates. One conducts while neither delayed
    # phase is high, so a phase that rises opens the switch one NOR's delay after its delayed phase,
    # while its enable is only starting down the chains that take the plates. The other conducts once both pull-downs have let go; the
    # pull-ups, through their shorter chains, have let go before them.
    add("plate sharing", nor2("RG", "r1", "r2", "rg", drive))
    add("plate sharing", nor2("RK", "bd1", "bd2", "rk", drive))
    width = timing.share_w
    add("plate sharing", [("MSA",) + sized("lv_nmos", width, 0.13) + ("b1", "rg", "sx", "0"),
                          ("MSB",) + sized("lv_nmos", width, 0.13) + ("b2", "rk", "sx", "0")])

    up_stages, down_stages = release_chains(driver_w)
    for index, other in ((1, 2), (2, 1)):
        # bottom-plate driver: the pull-up from its own phase's enable, the pull-down from the other's
        nodes = [f"u{index}"] + [f"bu{index}_{stage}" for stage in range(1, len(up_stages))] + [f"bu{index}"]
        for stage, (n, p) in enumerate(up_stages, start=1):
            add("bottom-plate driver", inverter(f"DRU{index}_{stage}", nodes[stage - 1], nodes[stage], drive, n, p))
        nodes = [f"u{other}"] + [f"bd{index}_{stage}" for stage in range(1, len(down_stages))] + [f"bd{index}"]
        for stage, (n, p) in enumerate(down_stages, start=1):
            add("bottom-plate driver", inverter(f"DRD{index}_{stage}", nodes[stage - 1], nodes[stage], drive, n, p))
        add("bottom-plate driver", [(f"DRV{index}_PU",) + sized("lv_pmos", 2 * driver_w, 0.13)
                                    + (f"b{index}", f"bu{index}", drive, drive),
                                    (f"DRV{index}_PD",) + sized("lv_nmos", driver_w, 0.13)
                                    + (f"b{index}", f"bd{index}", "0", "0")])
    for index in range(1, 3 if not latch else 1):
        # gate phase: from the plate seen high until the phase falls, ahead of the plate
        seen = [f"s{index}_0"] + [f"s{index}_{cell}" for cell in range(1, timing.rise + 1)]
        add("clock driver", inverter(f"SE{index}", f"b{index}", seen[0], clock, SENSE_N, SENSE_P))
        for cell in range(1, timing.rise + 1):
            add("clock driver", inverter(f"SD{index}_{cell:02d}", seen[cell - 1], seen[cell], clock, STEP_N, STEP_P))
        add("clock driver", inverter(f"PI{index}", f"f{index}", f"f{index}b", clock))
        add("clock driver", inverter(f"SB{index}A", seen[-1], f"s{index}_a", clock))
        add("clock driver", inverter(f"SB{index}B", f"s{index}_a", f"s{index}_b", clock))
        add("clock driver", nor2(f"PN{index}", f"f{index}b", f"s{index}_b", f"p{index}", clock))
        add("clock driver", inverter(f"PB{index}", f"p{index}", f"pb{index}", clock))
        add("level shifter", shifter.devices(index, f"w{index}"))
    return found


def drive_from(values, vdd, driver_w, latch=False, node=0.0, plate=0.0):
    """The Drive of one drive-side run's figures; None, for an edge that never came, gives an unusable one.

    The chains' own loss is what the drive side draws beyond the charge that the charge switches
    pass on to VOUT, less what the prediction counts for each size on its own: the charge of both
    pump nodes (node, F, each) and of both flying capacitors' plate parasitics in the run's deck
    (plate, F, each), less the share of it that the plates' sharing gives back."""
    if values is None:
        # the gate phase has vanished or a switch never turns on
        return Drive(0.0, 0.0, 0.0, driver_w, 0.0, 0.0, -math.inf, -math.inf, dead=-math.inf)
    conduct = (min(values["conduct1_ns"], values["conduct2_ns"]) if not latch
               else min(values["high1_ns"], values["high2_ns"])) * 1e-9
    shared = "rise1_v" in values
    reuse = shared_share(values, vdd) if shared else 0.0
    return Drive(
        conduct=conduct,
        clock_energy=abs(values["q_clock"]) * vdd,
        driver_energy=(abs(values["q_drive"]) - abs(values["q_charge"])) * vdd
        - 2 * (node + plate) * vdd ** 2 * (1 - reuse),
        driver_w=driver_w,
        vout_charge=0.0 if latch else abs(values["q_vout"]),
        gate_charge=0.0 if latch else abs(values["q_gate1"]) + abs(values["q_gate2"]),
        onset=math.inf if latch else min(values["onset1_ns"], values["onset2_ns"]) * 1e-9,
        lead=math.inf if latch else min(values["lead1_ns"], values["lead2_ns"]) * 1e-9,
        reuse=reuse,
        sharing=min(values["sharing1_ns"], values["sharing2_ns"]) * 1e-9 if shared else 0.0,
        dead=min(values["dead1_ns"], values["dead2_ns"]) * 1e-9 if shared else math.inf,
        gap=max(values["gap1_v"], values["gap2_v"]) if shared else 0.0,
    )


def shared_share(values, vdd):
    """Share of VDD that the rising plate reaches on the other's charge, the mean of both sharings."""
    level = (values["rise1_v"] + values["rise2_v"]) / 2
    if not 0 <= level <= vdd:
        raise SizingError(f"a rising plate reads {level:.4g} V at the end of its sharing, outside 0 to VDD {vdd:g} V")
    return level / vdd


def gate_instances(devices):
    """[(gate, name, {pin: node})] of the lv inverters and NOR gates in a list of devices, found by the
    names that inverter and nor2 give their devices."""
    lv = {entry[0]: entry for entry in devices if entry[1] in ("lv_nmos", "lv_pmos")}
    found = []
    for name, entry in lv.items():
        if name.endswith("_N") and name[:-1] + "P" in lv:
            pull_up = lv[name[:-1] + "P"]
            found.append(("inverter", name[:-2], {"A": entry[6], "Y": entry[5], "VDD": pull_up[7], "VSS": entry[7]}))
        elif name.endswith("_NA") and all(name[:-2] + suffix in lv for suffix in ("NB", "PA", "PB")):
            other, pull_up = lv[name[:-2] + "NB"], lv[name[:-2] + "PA"]
            found.append(("nor2", name[:-3], {"A": entry[6], "B": other[6], "Y": entry[5], "X": pull_up[5],
                                              "VDD": pull_up[7], "VSS": entry[7]}))
    return found


GATE_MEMBERS = {"inverter": ("N", "P"), "nor2": ("NA", "NB", "PA", "PB")}


def drawn_gates(devices):
    """gate_instances of the gates drawn as the library's gates, those whose devices all have one finger."""
    fingers = {entry[0]: entry[4] for entry in devices}
    return [(gate, name, nodes) for gate, name, nodes in gate_instances(devices)
            if all(fingers[f"{name}_{member}"] == 1 for member in GATE_MEMBERS[gate])]


def gate_lines(devices, parasitics):
    """Capacitors of each drawn gate's own layout, as its test cell's extraction measures it, between its nodes."""
    lines = []
    for gate, name, nodes in drawn_gates(devices):
        if gate not in parasitics:
            raise SizingError(f"the gate parasitics hold no {gate}")
        lines += capacitor_lines(name, nodes, parasitics[gate])
    return lines


def capacitor_lines(name, nodes, capacitance):
    """Capacitors Cd_<part>_<pin>_<pin> between the nodes of a part's pins, none within one net."""
    return [f"Cd_{name}_{first}_{second} {nodes[first]} {nodes[second]} {farads:.6g}"
            for (first, second), farads in sorted(capacitance.items())
            if farads > 0 and nodes[first].upper() != nodes[second].upper()]


def part_lines(devices, parts):
    """Capacitors of each part's own layout: a drawn gate's from its test cell, every other device's
    scaled per finger and width from the test cells of its switch, its guard ring on ground."""
    lines = gate_lines(devices, parts.gates)
    gated = {f"{name}_{member}" for gate, name, _ in drawn_gates(devices) for member in GATE_MEMBERS[gate]}
    for name, kind, w, _, fingers, d, g, s, b, *_ in devices:
        if name in gated:
            continue
        try:
            found = switch_capacitors(parts.switches, kind, w, fingers)
        except SwitchParasiticsError as error:
            raise SizingError(f"device X{name}: {error}") from None
        lines += capacitor_lines(name, {"D": d, "G": g, "S": s, "B": b, "GR": "0"}, found)
    return lines


def wiring_nets():
    """(net, kind of budget) of every net between the parts of cp_doubler."""
    found = []
    for kind in ("D", "U", "BD", "B", "P", "PB", "G", "N", "W"):
        found += [(f"{kind}{index}", kind) for index in (1, 2)]
    return found + [("VOUT", "VOUT")]


def wiring_lines(latch=False, nodes=None):
    """Capacitors of the wiring budget on the drive side's nets between parts; with nodes, only on those
    of its nets that the devices have, so a drive side of an earlier form gets no floating capacitor."""
    lines = []
    for index in (1, 2):
        nets = {"D": f"f{index}", "U": f"u{index}", "BD": f"bd{index}", "B": f"b{index}", "N": f"n{index}",
                "W": f"w{index}"}
        if not latch:
            nets.update({"P": f"p{index}", "PB": f"pb{index}", "G": f"g{index}"})
        lines += [f"Cw{kind}{index} {net} 0 {WIRING[kind]:.6g}" for kind, net in nets.items()
                  if nodes is None or net in nodes]
    return lines


def driver_instances(devices):
    """[(name, {pin: node})] of the output stages whose pull-up X_PU and pull-down X_PD are driven apart."""
    by_name = {entry[0]: entry for entry in devices}
    return [(name[:-3], {"UP": entry[6], "DOWN": by_name[name[:-3] + "_PD"][6], "Y": entry[5]})
            for name, entry in by_name.items() if name.endswith("_PU") and name[:-3] + "_PD" in by_name]


def logic_levels(devices, fixed):
    """{node: high} of the inputs in fixed and of every lv gate's node that follows from them.

    An output stage driven apart sets its node only while one of its devices conducts."""
    levels = dict(fixed)
    gates = gate_instances(devices) + [("driver", name, nodes) for name, nodes in driver_instances(devices)]
    for _ in range(len(gates) + 1):
        changed = False
        for gate, _, nodes in gates:
            found = {}
            if gate == "driver":
                up, down = levels.get(nodes["UP"]), levels.get(nodes["DOWN"])
                if up is False and down is False:
                    found[nodes["Y"]] = True
                elif up is True and down is True:
                    found[nodes["Y"]] = False
                inputs = []
            else:
                inputs = [levels.get(nodes["A"])] + ([levels.get(nodes["B"])] if gate == "nor2" else [])
            if True in inputs:
                found[nodes["Y"]] = False
            elif inputs and None not in inputs:
                found[nodes["Y"]] = True
            if gate == "nor2" and inputs[0] is False:
                found[nodes["X"]] = True
            for node, value in found.items():
                if levels.get(node, value) != value:
                    raise SizingError(f"the start state has {node} both high and low")
                if node not in levels:
                    levels[node] = value
                    changed = True
        if not changed:
            break
    return levels


def start_lines(devices, vdd, vout, latch=False):
    """The state before the first clock edge, which every run of the sweeps reaches in steady state.

    The clock is low, so the first phase and its bottom plate are high and its output switch
    conducts. The pump nodes and VOUT are held there for the operating point, and every gate
    node is given its level, so the operating point starts from the answer."""
    levels = logic_levels(devices, {"clk": False})
    guesses = {node: vdd if high else 0.0 for node, high in levels.items() if node != "clk"}
    plates = {}
    for index in (1, 2):
        if f"b{index}" not in levels:
            raise SizingError(f"the start state leaves bottom plate b{index} unknown")
        plates[index] = levels[f"b{index}"]
        if not latch:
            if f"p{index}" not in levels:
                raise SizingError(f"the start state leaves gate phase p{index} unknown")
            on = levels[f"p{index}"]
            guesses.update({f"g{index}": 0.0 if on else vout, f"hb{index}": 0.0 if on else vout,
                            f"h{index}": vout if on else 0.0})
    held = {f"n{index}": vout if plates[index] else vdd for index in (1, 2)}
    held.update({"w1": vout, "w2": vout, "vpo": vout})
    return [".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(guesses.items())),
            ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(held.items()))]


def sharing_lines(index, other, vdd):
    """(control lines, figure names) of the sharing that ends plate index's phase, read from $start on.

    Both devices that held the plates let go, the switch joins the plates, and the other phase's devices
    take over once it has let go. An edge that never comes fails its measure, and the run gives no figures."""
    lines = [
        # the switch conducts from the later of its gates' rises to the earlier of their falls
        f"meas tran rg{index}_on when v(rg)={vdd / 2:g} rise=1 td=$start",
        f"meas tran rk{index}_on when v(rk)={vdd / 2:g} rise=1 td=$start",
        f"let share{index}_on = (rg{index}_on + rk{index}_on + abs(rg{index}_on - rk{index}_on)) / 2",
        f'set share_on = "$&share{index}_on"',
        f"meas tran rg{index}_off when v(rg)={vdd / 2:g} fall=1 td=$share_on",
        f"meas tran rk{index}_off when v(rk)={vdd / 2:g} fall=1 td=$share_on",
        f"let share{index}_off = (rg{index}_off + rk{index}_off - abs(rg{index}_off - rk{index}_off)) / 2",
        f'set share_off = "$&share{index}_off"',
        f"meas tran up{index}_off when v(bu{index})={vdd / 2:g} rise=1 td=$start",
        f"meas tran down{other}_off when v(bd{other})={vdd / 2:g} fall=1 td=$start",
        f"meas tran down{index}_on when v(bd{index})={vdd / 2:g} rise=1 td=$share_off",
        f"meas tran up{other}_on when v(bu{other})={vdd / 2:g} fall=1 td=$share_off",
        f"meas tran rise{index}_v find v(b{other}) at=$share_off",
        f"meas tran fall{index}_v find v(b{index}) at=$share_off",
        f"let sharing{index}_ns = (share{index}_off - share{index}_on) * 1e9",
        # the later of two times is (a + b + |a - b|) / 2, the earlier (a + b - |a - b|) / 2
        f"let let_go = (up{index}_off + down{other}_off + abs(up{index}_off - down{other}_off)) / 2",
        f"let take_over = (down{index}_on + up{other}_on - abs(down{index}_on - up{other}_on)) / 2",
        f"let open{index}_ns = (share{index}_on - let_go) * 1e9",
        f"let close{index}_ns = (take_over - share{index}_off) * 1e9",
        f"let dead{index}_ns = (open{index}_ns + close{index}_ns - abs(open{index}_ns - close{index}_ns)) / 2",
        f"let gap{index}_v = abs(fall{index}_v - rise{index}_v)",
        f"print sharing{index}_ns dead{index}_ns rise{index}_v gap{index}_v",
    ]
    return lines, [f"sharing{index}_ns", f"dead{index}_ns", f"rise{index}_v", f"gap{index}_v"]


def drive_deck(devices, corner_, vdd, vout, fly, output_width, tag, period, off_level, latch=False,
               charge_width=CHARGE[1], out=OUT_REFERENCE, load=LOAD_REFERENCE, parts=None, plates=(0.0, 0.0)):
    lines = [f"* drive side {tag}", header(corner_, vdd).rstrip(), f".param vout={vout:g}",
             "Vck vck 0 {vdd}", "Vdr vdr 0 {vdd}", "Vch vch 0 {vdd}", "Vout vout 0 {vout}", "Vls vout vls 0",
             f"Cout vpo 0 {out:.6g}", f"Iload vpo 0 {load:.6g}",
             f"Vclk clk 0 pulse(0 {{vdd}} {ns(START)} {ns(EDGE)} {ns(EDGE)} {ns(period / 2 - EDGE)} {ns(period)})"]

    # The pump core, on its own output capacitor and load, precharged to the VOUT that supplies
    # the level shifters. Each bottom plate then lifts its pump node as in the block, so it rises
    # and falls at the block's pace. A flying capacitor to ground made every plate edge, and so
    # the conduction time, far too slow.
    core = []
    for index, other in ((1, 2), (2, 1)):
        node, well = f"n{index}", f"w{index}"
        gate = f"n{other}" if latch else f"gm{index}"
        lines += [f"Vfly{index} b{index} bf{index} 0", f"Cfly{index} bf{index} {node} {fly:.6g}"]
        core += [(f"MN{index}", "hv_nmos", charge_width, 0.6, CHARGE_FINGERS, node, f"n{other}", "vch", "0"),
                 (f"MP{index}", "hv_pmos", output_width, 0.5, OUTPUT_FINGERS, node, gate, "vpo", well),
                 (f"MW{index}A",) + WELL_PUMP + (well, "vpo", node, well),
                 (f"MW{index}B",) + WELL_OUT + (well, node, "vpo", well)]
        if not latch:
            lines.append(f"Vgate{index} g{index} gm{index} 0")
    lines += device_lines(list(devices) + core, parts)
    lines += wiring_lines(latch, {node for entry in list(devices) + core for node in entry[5:9]})
    # each flying capacitor's plate parasitics, as shares of its capacitance
    bottom, top = plates
    for index in (1, 2):
        lines += [f"Cpb{index} b{index} 0 {bottom * fly:.6g}"] if bottom > 0 else []
        lines += [f"Cpt{index} n{index} 0 {top * fly:.6g}"] if top > 0 else []

    # start from the state before a clock edge, so no run of a sweep starts where the pump never is
    lines += start_lines(devices, vdd, vout, latch)

    lines += [".control", "set num_threads=1", f'set off_level = "{off_level:.6g}"',
              f"tran {DRIVE_STEP} {ns(START + 3.1 * period)}"]
    fall = PLATE_FALL * vdd
    names = ["q_clock", "q_drive"]
    shared = any(entry[0] == "MSA" for entry in devices)
    for index, other in ((1, 2), (2, 1)):
        # Events of one whole bottom-plate phase after the first period. The phase starts where the
        # plate reaches PLATE_UP of VDD, because a plate that shares its charge stops near half VDD
        # on its way up and on its way down and may cross it there more than once.
        lines += [f"meas tran b{index}_up when v(b{index})={PLATE_UP * vdd:g} rise=1 td={ns(START + period)}",
                  f'set start = "$&b{index}_up"',
                  f"meas tran b{index}_down when v(b{index})={vdd / 2:g} fall=1 td=$start",
                  f'set down = "$&b{index}_down"',
                  f"meas tran b{index}_top max v(b{index}) from=$start to=$down",
                  f"let fall_level = b{index}_top - {fall:g}", 'set fall_level = "$&fall_level"',
                  # the plate starts to fall where it last leaves its peak, as the pump bench reads it;
                  # a bump as the chain switches, or a sag while it delivers, sets no earlier start
                  f"let above{index} = time * (v(b{index}) ge fall_level) * (time ge b{index}_up)"
                  f" * (time le b{index}_down)",
                  f"let b{index}_fall = vecmax(above{index})",
                  f"let early = b{index}_up - {period / 4:g}", 'set early = "$&early"',
                  f"let high{index}_ns = (b{index}_down - b{index}_up) * 1e9",
                  f"print high{index}_ns"]
        names += [f"high{index}_ns"]
        if shared:
            found, measured = sharing_lines(index, other, vdd)
            lines += found
            names += measured
        if not latch:
            # the gate phase may rise before the plate reaches PLATE_UP of VDD, so its turn-on is sought from early
            lines += [f"meas tran p{index}_on when v(p{index})={vdd / 2:g} rise=1 td=$early",
                      f"meas tran p{index}_off when v(p{index})={vdd / 2:g} fall=1 td=$start",
                      f"meas tran g{index}_on when v(g{index})={vout / 2:g} fall=1 td=$early",
                      f"meas tran g{index}_start when v(g{index})=$off_level fall=1 td=$early",
                      f"meas tran g{index}_off when v(g{index})=$off_level rise=1 td=$start",
                      f"let lead{index}_ns = (b{index}_fall - g{index}_off) * 1e9",
                      f"let onset{index}_ns = (g{index}_start - b{index}_up) * 1e9",
                      f"let ton{index}_ns = (g{index}_on - p{index}_on) * 1e9",
                      f"let toff{index}_ns = (g{index}_off - p{index}_off) * 1e9",
                      f"let conduct{index}_ns = (g{index}_off - g{index}_start) * 1e9",
                      f"print lead{index}_ns onset{index}_ns ton{index}_ns toff{index}_ns conduct{index}_ns",
                      f"let edge_from = p{index}_off - 1e-9", f"let edge_to = g{index}_off + 2e-9",
                      'set edge_from = "$&edge_from"', 'set edge_to = "$&edge_to"',
                      f"meas tran q_gate{index} integ i(Vgate{index}) from=$edge_from to=$edge_to"]
            names += [f"lead{index}_ns", f"onset{index}_ns", f"ton{index}_ns", f"toff{index}_ns",
                      f"conduct{index}_ns", f"q_gate{index}"]
    # Delays of two gates that the primitives' rows hold: the phase NOR NO1 and the second
    # delay cell of the first line, each into its load here, both edges, input and output
    # through VDD/2. The NOR rises from its other input, as it does in the block.
    if not latch and any(entry[0] == GATE_CELL + "_N" for entry in devices):
        half, after = vdd / 2, ns(START + period)
        lines += [f"meas tran nor_in_up when v(clk)={half:g} rise=1 td={after}", 'set from = "$&nor_in_up"',
                  f"meas tran nor_out_down when v(f1)={half:g} fall=1 td=$from",
                  f"meas tran nor_other_down when v(f2d)={half:g} fall=1 td={after}", 'set from = "$&nor_other_down"',
                  f"meas tran nor_out_up when v(f1)={half:g} rise=1 td=$from",
                  f"meas tran cell_in_down when v(d1_1)={half:g} fall=1 td={after}", 'set from = "$&cell_in_down"',
                  f"meas tran cell_out_up when v(d1_2)={half:g} rise=1 td=$from",
                  f"meas tran cell_in_up when v(d1_1)={half:g} rise=1 td={after}", 'set from = "$&cell_in_up"',
                  f"meas tran cell_out_down when v(d1_2)={half:g} fall=1 td=$from",
                  "let nor_fall_ns = (nor_out_down - nor_in_up) * 1e9", "let nor_rise_ns = (nor_out_up - nor_other_down) * 1e9",
                  "let cell_rise_ns = (cell_out_up - cell_in_down) * 1e9",
                  "let cell_fall_ns = (cell_out_down - cell_in_up) * 1e9",
                  "print nor_fall_ns nor_rise_ns cell_rise_ns cell_fall_ns"]
        names += ["nor_fall_ns", "nor_rise_ns", "cell_rise_ns", "cell_fall_ns"]

    window = f"from={ns(START + 2 * period)} to={ns(START + 3 * period)}"
    lines += [f"meas tran q_clock integ i(Vck) {window}", f"meas tran q_drive integ i(Vdr) {window}"]

    # charge that the charge switches pass, which the plates then push on to VOUT
    lines += [f"meas tran q_charge integ i(Vch) {window}"]
    names.append("q_charge")
    if not latch:
        lines += [f"meas tran q_vout integ i(Vls) {window}"]
        names.append("q_vout")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def delay_deck(corner_, vdd, tag, period, cells=6, p=DELAY_P, parts=None):
    lines = [f"* delay cells {tag}", header(corner_, vdd).rstrip(), "Vck vck 0 {vdd}",
             f"Vin in 0 pulse(0 {{vdd}} {ns(START)} {ns(EDGE)} {ns(EDGE)} {ns(period / 2 - EDGE)} {ns(period)})"]
    nodes = ["in", "a0"] + [f"a{cell}" for cell in range(1, cells + 1)]
    devices = inverter("IN", "in", "a0", "vck")
    for cell in range(1, cells + 1):
        devices += inverter(f"DL{cell}", nodes[cell], nodes[cell + 1], "vck", DELAY_N, p)
    lines += device_lines(devices, parts)
    lines += [".control", "set num_threads=1", f"tran 20p {ns(START + 2 * period)}",
              f"meas tran rise_from when v(a2)={vdd / 2:g} rise=2",
              f"meas tran rise_to when v(a{cells})={vdd / 2:g} rise=2",
              f"meas tran fall_from when v(a2)={vdd / 2:g} fall=2",
              f"meas tran fall_to when v(a{cells})={vdd / 2:g} fall=2",
              f"let cell_ns = (rise_to - rise_from + fall_to - fall_from) / {2 * (cells - 2)} * 1e9",
              "print cell_ns", ".endc", ".end", ""]
    return "\n".join(lines)


DEAD_NAMES = ["kick1_v", "kick2_v", "gap1_ns", "gap2_ns"]


def dead_deck(corner_, vdd, tag, period, load_w, dead_p=DEAD_P):
    """The phases with their dead-time cells, each phase loaded as in the block, as the schematic has the
    devices: how far each dead-time cell's output goes past either rail, and the phases' gap, where one
    phase has fallen and the other not yet risen."""
    lines = [f"* dead-time cells {tag}", header(corner_, vdd).rstrip(), "Vck vck 0 {vdd}",
             f"Vclk clk 0 pulse(0 {{vdd}} {ns(START)} {ns(EDGE)} {ns(EDGE)} {ns(period / 2 - EDGE)} {ns(period)})"]
    devices = phase_devices("vck", load_w, dead_p)
    for index in (1, 2):
        # each phase drives its wire, the first cell of its delay line and its gate phase's inverter
        devices += inverter(f"LD{index}", f"f{index}", f"l{index}", "vck", LINE_STEP_N, LINE_STEP_P)
        devices += inverter(f"LG{index}", f"f{index}", f"m{index}", "vck")
        lines.append(f"CwD{index} f{index} 0 {WIRING['D']:.6g}")
    lines += device_lines(devices)
    window = f"from={ns(START + period)} to={ns(START + 3 * period)}"
    half = f"{vdd / 2:g}"
    lines += [".control", "set num_threads=1", f"tran 10p {ns(START + 3 * period)}"]
    for index in (1, 2):
        lines += [f"meas tran top{index} max v(f{index}y) {window}", f"meas tran bottom{index} min v(f{index}y) {window}",
                  f"let over{index} = top{index} - {vdd:g}", f"let under{index} = 0 - bottom{index}",
                  f"let kick{index}_v = (over{index} + under{index} + abs(over{index} - under{index})) / 2"]
    lines += [f"meas tran down1 when v(f1)={half} fall=2", f"meas tran up2 when v(f2)={half} rise=2",
              f"meas tran down2 when v(f2)={half} fall=2", f"meas tran up1 when v(f1)={half} rise=2",
              "let gap1_ns = (up2 - down1) * 1e9", "let gap2_ns = (up1 - down2) * 1e9",
              "print " + " ".join(DEAD_NAMES), ".endc", ".end", ""]
    return "\n".join(lines)


def narrowest_load(found, kick=KICK, gap=GAP):
    """The narrowest load whose cells keep their outputs within kick of the rails and the phases at least
    gap apart at every corner, from {load width: {corner name: (kick, gap)}}; None where none does."""
    for width in sorted(found):
        if found[width] and all(each <= kick and apart >= gap for each, apart in found[width].values()):
            return width
    return None


def cell_threshold_deck(corner_, p, tag):
    """The delay cell's input where its output crosses VDD/2, in a DC sweep of that input itself."""
    lines = [f"* delay cell threshold {tag}", header(corner_).rstrip(), "Vdd vdd 0 {vdd}", "Vin a 0 0"]
    lines += [device(*entry[:9]) for entry in inverter("DL", "a", "y", "vdd", DELAY_N, p)]
    lines += [".control", "set num_threads=1", f"dc Vin 0 {corner_.vdd:g} 0.001",
              f"meas dc threshold_v find v(a) when v(y)={corner_.vdd / 2:g}", ".endc", ".end", ""]
    return "\n".join(lines)


# pump models

@dataclasses.dataclass(frozen=True)
class Array:
    rows: int
    columns: int
    side: float  # um, square units

    def capacitance(self, data):
        unit = data.cap_area * self.side ** 2 + data.cap_perimeter * 4 * self.side
        return self.rows * self.columns * unit

    @property
    def area(self):
        return self.rows * self.columns * self.side ** 2


def slow_resistance(clock, fly):
    """Slow-switching output resistance of two flying capacitors in opposite phase."""
    return 1 / (2 * clock * fly)


def output_resistance(slow, fast):
    return math.hypot(slow, fast)


def no_load(vdd, fly, top):
    return vdd + vdd * fly / (fly + top)


def plate_loss(share, fly, vdd, clock):
    """Power lost charging one plate's parasitic, a share of the capacitance, once per cycle."""
    return share * fly * vdd ** 2 * clock


def ripple_wave(load, half, conduct, path, fly, out, points=400):
    """(time, VOUT less its value at turn-on) over one half period from turn-on, in s and V.

    The conducting flying capacitor replaces, through the path resistance and
    within the conduction time, the charge that the load takes over the whole
    half period; CO alone carries the load in the gap. With no resistance this
    is the dead-time drop I t_gap / CO plus the step I t_c / (C_fly + CO)."""
    if not 0 < conduct <= half:
        raise SizingError(f"conduction time {conduct * 1e9:.3g} ns is not within the half period "
                          f"of {half * 1e9:.3g} ns")
    if path < 0:
        raise SizingError(f"path resistance {path:g} ohm is negative")
    share = fly / (fly + out)
    series = out * share
    times = [half * step / points for step in range(points + 1)]

    # charge that the switch has passed by time t, and the peak where its current falls to the load's
    if path == 0:
        jump = load * half - load * conduct * share
        passed = lambda time: (jump + load * time * share) if time > 0 else 0.0
        peak = half * 1e-9
    else:
        tau = path * series
        settle = load * path * share
        start = settle + (load * half * path - settle * conduct) / (tau * (1 - math.exp(-conduct / tau)))
        passed = lambda time: (settle * time + (start - settle) * tau * (1 - math.exp(-time / tau))) / path
        peak = tau * math.log((start - settle) / (load * path - settle)) if start > load * path else 0.0
    times = sorted(set(times + [min(peak, conduct)]))

    return [(time, (passed(min(time, conduct)) - load * time) / out) for time in times]


@functools.lru_cache(maxsize=None)
def ripple(load, half, conduct, path, fly, out):
    """Peak-to-peak ripple and the mean over the trough, both in V."""
    wave = ripple_wave(load, half, conduct, path, fly, out)
    levels = [level for _, level in wave]
    area = sum((later - time) * (level + next_level) / 2
               for (time, level), (later, next_level) in zip(wave, wave[1:]))
    low = min(levels)
    return max(levels) - low, area / half - low


@dataclasses.dataclass(frozen=True)
class Pump:
    latch: bool
    fly: Array
    out: Array
    charge_w: float
    output_w: float
    driver_w: float  # final pull-down; its pull-up is twice as wide


@dataclasses.dataclass(frozen=True)
class Drive:
    """What the drive-side run gives at one corner, for its own driver width."""
    conduct: float  # s, each output switch's conduction time per period
    clock_energy: float  # J per period
    driver_energy: float  # J per period of both chains, beyond the charge passed on to VOUT and the pump nodes
    driver_w: float
    vout_charge: float  # C per period drawn from VOUT by both level shifters
    gate_charge: float  # C per period of both output gates
    onset: float = math.inf  # s from a bottom plate's rise to PLATE_UP of VDD to its output switch's turn-on
    lead: float = math.inf  # s from the output switch's turn-off to its bottom plate's fall
    reuse: float = 0.0  # share of VDD that a rising plate reaches on the other's charge
    sharing: float = math.inf  # s, least time that the plates are joined
    dead: float = math.inf  # s, least time between the joined plates and a driver that conducts
    gap: float = 0.0  # V, greatest difference between the plates as the sharing ends

    @property
    def usable(self):
        return self.onset > 0 and self.lead >= LEAD and self.conduct > 0

    def shares(self, vdd):
        """The plates' sharing keeps its drivers apart and brings the plates together."""
        return self.dead >= DEAD and self.gap <= SHARE_GAP * vdd


LOSSES = ("conduction", "bottom plates", "top plates", "pump node devices", "output gates",
          "level shifters", "bottom-plate drivers", "clock driver")


@dataclasses.dataclass
class Prediction:
    vout_avg: float
    vout_min: float
    ripple: float
    efficiency: float  # %
    losses: dict  # W
    saved: float = 0.0  # W of the plates' and pump nodes' losses that their sharing gives back


def node_capacitance(pump, data):
    """Device and wiring capacitance on one pump node, F."""
    node = data.node
    found = (node["charge_drain"] + node["charge_gate"]) * pump.charge_w
    found += node["output_drain"] * (pump.output_w + WELL_PUMP[1]) + node["output_gate"] * WELL_OUT[1]
    if pump.latch:
        found += node["output_gate"] * pump.output_w
    return found + WIRING["N"]


def fast_resistance(pump, data):
    """Plain sum of one conduction path: charge switch, output switch and the driver's two devices."""
    return (on_resistance(data, "charge", pump.charge_w)
            + on_resistance(data, "latch" if pump.latch else "output", pump.output_w)
            + on_resistance(data, "pull_up", 2 * pump.driver_w) + on_resistance(data, "pull_down", pump.driver_w))


PLATES = ("measured", "limits", "none")


def plate_shares(spec, plates):
    """(bottom, top) share of C: as measured and widened for the buses, at the rows' limits, or none."""
    if plates not in PLATES:
        raise SizingError(f"plates {plates!r} is not one of {', '.join(PLATES)}")
    return {"measured": (spec.bottom_share, spec.top_share), "limits": (spec.bottom_limit, spec.top_limit),
            "none": (0.0, 0.0)}[plates]


def predict(pump, data, drive, spec, corner_, plates="measured"):
    vdd, clock, load = corner_.vdd, spec.clock, spec.load
    fly = pump.fly.capacitance(data)
    out = pump.out.capacitance(data)
    bottom, top = plate_shares(spec, plates)
    node = node_capacitance(pump, data)

    # VOUT, with the level shifters' current on top of the load
    drawn = load + drive.vout_charge * clock
    resistance = output_resistance(slow_resistance(clock, fly), fast_resistance(pump, data))
    vout_avg = no_load(vdd, fly, top * fly + node) - drawn * resistance
    path = (on_resistance(data, "latch" if pump.latch else "output", pump.output_w)
            + on_resistance(data, "pull_up", 2 * pump.driver_w))
    swing, above = ripple(load, spec.period / 2, drive.conduct, path, fly, out)

    # each plate rises part of its way on the other's charge, which its driver then need not give
    kept = 1 - drive.reuse
    shared = {
        "bottom plates": 2 * plate_loss(bottom, fly, vdd, clock),
        "top plates": 2 * plate_loss(top, fly, vdd, clock),
        "pump node devices": 2 * node * vdd ** 2 * clock,
    }
    losses = {
        "conduction": (2 * vdd - vout_avg) * load,
        **{key: value * kept for key, value in shared.items()},
        "output gates": 2 * vdd * drive.gate_charge * clock,
        "level shifters": 2 * vdd * (drive.vout_charge - drive.gate_charge) * clock,
        "bottom-plate drivers": drive.driver_energy * pump.driver_w / drive.driver_w * clock,
        "clock driver": drive.clock_energy * clock,
    }
    delivered = vout_avg * load
    efficiency = 100 * delivered / (delivered + sum(losses.values())) if delivered > 0 else 0.0
    return Prediction(vout_avg, vout_avg - above, swing, efficiency, losses, sum(shared.values()) * drive.reuse)


def verdicts(prediction, spec):
    """{target: met} against the specification's rows."""
    return {
        "vout": prediction.vout_min >= spec.vout_min,
        "ripple": prediction.ripple <= spec.ripple_max,
        "efficiency": prediction.efficiency >= spec.efficiency_min,
    }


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
    """Width of the highest score in {width: score}, None for a width that misses a target.

    A tie goes to the narrower switch."""
    usable = {width: score for width, score in scores.items() if score is not None}
    if not usable:
        raise SizingError("no width of the sweep meets the VOUT and ripple targets")
    return max(sorted(usable), key=lambda width: usable[width])


# the sizing run

@dataclasses.dataclass(frozen=True)
class Condition:
    corner: Corner
    vdd: float
    vout: float

    @property
    def tag(self):
        return f"{self.corner.name}_{self.vdd:g}V_{self.vout:.3f}V"


class Sizer:
    def __init__(self, spec, workers, say=print, parts=None):
        self.spec = spec
        self.workers = workers
        self.say = say
        self.parts = parts
        self.data = {}  # as drawn: split fingers and each part's own capacitance
        self.bare = {}  # as the schematic has the devices
        self.vout_guess = {}
        self.levels = {}

    def run(self, jobs):
        return run_all(jobs, self.workers)

    def off_levels(self, pairs):
        """{(corner name, vout): gate voltage at which an output switch is off, VOUT less one threshold}."""
        pairs = sorted(set(pairs) - set(self.levels))
        jobs = [(f"threshold_{name}_{vout:.3f}V", threshold_deck(corner(self.spec, name), vout, name), ["vth"])
                for name, vout in pairs]
        for pair, values in zip(pairs, self.run(jobs)):
            self.levels[pair] = pair[1] - values["vth"]
        return self.levels

    # device data and a first VOUT for the shifter runs
    def characterise(self):
        names = SIZING_CORNERS
        vpump = self.spec.vout_min + VOUT_MARGIN + DROP
        self.say(f"switches biased with the high pump node at {vpump:g} V, the VOUT aimed at plus the drop")
        jobs = [(f"device_{name}", device_deck(corner(self.spec, name), vpump, self.parts), device_names())
                for name in names]
        jobs += [(f"device_{name}_schematic", device_deck(corner(self.spec, name), vpump), device_names())
                 for name in names]
        results = self.run(jobs)
        for name, values, bare in zip(names, results, results[len(names):]):
            self.data[name] = device_data(values, corner(self.spec, name))
            self.bare[name] = device_data(bare, corner(self.spec, name))
            self.say(f"device data at {name}: " + ", ".join(
                f"{position} {value:.0f} ohm um" for position, value in self.data[name].ron.items())
                + ", pump node " + ", ".join(f"{load} {value * 1e15:.2f} fF/um"
                                             for load, value in self.data[name].node.items()))
        guess = Pump(False, Array(2, 2, 57.5), Array(2, 2, 75.0), 60.0, 20.0, 20.0)
        for name in names:
            drive = Drive(0.6 * self.spec.period / 2, 0.0, 0.0, 20.0, 0.0, 0.0)
            self.vout_guess[name] = predict(guess, self.data[name], drive, self.spec, corner(self.spec, name)).vout_avg

    def shifter_conditions(self):
        spec = self.spec
        below = 2 * spec.vdd - spec.vout_min
        found = []
        for name in SHIFTER_CORNERS:
            for vdd in (spec.vdd_low, spec.vdd_high):
                for vout in (2 * vdd - below, 2 * vdd):
                    found.append(Condition(corner(spec, name), vdd, round(vout, 3)))
        return found

    def lead_conditions(self):
        nominal = [Condition(corner_, self.spec.vdd, round(self.vout_guess.get(name, self.vout_guess["tt"]), 3))
                   for name, corner_ in self.spec.corners.items()]
        return self.shifter_conditions() + nominal

    @property
    def delay_bound(self):
        """Longest level shifter delay, s, that leaves the output switch on for half its phase."""
        return self.spec.period / 8 - LEAD

    # level shifter for each output switch width
    def size_shifters(self, widths):
        spec = self.spec
        nominal = {}
        jobs, keys = [], []
        for width in widths:
            for index, candidate in enumerate(shifters(width)):
                for name in SIZING_CORNERS:
                    corner_ = corner(spec, name)
                    tag = f"shifter_w{width}_c{index}_{name}"
                    jobs.append((tag, shifter_deck(candidate, width, corner_, spec.vdd, self.vout_guess[name], tag,
                                                       spec.period, self.parts),
                                 ["q_vout"]))
                    keys.append((width, index))
        for key, values in zip(keys, self.run(jobs)):
            nominal[key] = nominal.get(key, 0.0) + abs(values["q_vout"])
        order = {width: sorted(range(len(shifters(width))), key=lambda index: (nominal[(width, index)], index))
                 for width in widths}

        # try candidates from the least charge up until one meets the bounds everywhere
        chosen, tried = {}, {width: 0 for width in widths}
        conditions = self.shifter_conditions()
        while len(chosen) < len(widths):
            batch = [width for width in widths if width not in chosen]
            jobs, keys = [], []
            for width in batch:
                if tried[width] >= len(order[width]):
                    raise SizingError(f"no level shifter meets the {self.delay_bound * 1e9:.2f} ns delay bound "
                                      f"for a {width} um output switch")
                index = order[width][tried[width]]
                candidate = shifters(width)[index]
                for condition in conditions:
                    tag = f"shifter_w{width}_c{index}_{condition.tag}"
                    jobs.append((tag, shifter_deck(candidate, width, condition.corner, condition.vdd, condition.vout,
                                                   tag, spec.period, self.parts), ["ton_ns", "toff_ns"]))
                    keys.append(width)
            results = run_all_tolerant(jobs, self.workers)
            for width in batch:
                index = order[width][tried[width]]
                delays = [values for key, values in zip(keys, results) if key == width]
                if all(values is not None for values in delays):
                    worst_on = max(values["ton_ns"] for values in delays) * 1e-9
                    worst_off = max(values["toff_ns"] for values in delays) * 1e-9
                    each = {(condition.corner.name, condition.vdd): 0.0 for condition in conditions}
                    for condition, values in zip(conditions, delays):
                        key = (condition.corner.name, condition.vdd)
                        each[key] = max(each[key], values["ton_ns"] * 1e-9, values["toff_ns"] * 1e-9)
                    if max(worst_on, worst_off) <= self.delay_bound:
                        chosen[width] = (shifters(width)[index], worst_on, worst_off, each)
                        continue
                tried[width] += 1
        for width in widths:
            shifter, worst_on, worst_off, _ = chosen[width]
            self.say(f"level shifter for {width} um: input {shifter.input_n:g} um, load {shifter.load_p:g} um, "
                     f"buffer {shifter.buffer_n:g}/{shifter.buffer_p:g} um; worst turn-on {worst_on * 1e9:.2f} ns, "
                     f"turn-off {worst_off * 1e9:.2f} ns")
        return chosen

    def delay_pmos(self):
        """(PMOS of the delay cell, {width: {corner name: threshold}}): the narrowest PMOS whose cell keeps its
        threshold THRESHOLD_MARGIN inside the threshold row at every corner of the specification."""
        low, high = self.spec.threshold
        candidates = [DELAY_P[:1] + (width,) + DELAY_P[2:] for width in DELAY_P_WIDTHS]
        jobs, keys = [], []
        for p in candidates:
            for name, corner_ in self.spec.corners.items():
                tag = f"cell_threshold_p{p[1]:g}_{name}"
                jobs.append((tag, cell_threshold_deck(corner_, p, tag), ["threshold_v"]))
                keys.append((p[1], name))
        thresholds = {}
        for (width, name), values in zip(keys, self.run(jobs)):
            thresholds.setdefault(width, {})[name] = values["threshold_v"]
        for p in candidates:
            found = thresholds[p[1]]
            if all(low + THRESHOLD_MARGIN <= value <= high - THRESHOLD_MARGIN for value in found.values()):
                self.say(f"delay cell PMOS {p[1]:g}/{p[2]:g} um: threshold {min(found.values()):.3f} to "
                         f"{max(found.values()):.3f} V over the corners")
                return p, thresholds
        raise SizingError(f"no delay cell PMOS up to {DELAY_P_WIDTHS[-1]:g} um keeps its threshold within "
                          f"{low + THRESHOLD_MARGIN:g} to {high - THRESHOLD_MARGIN:g} V at every corner")

    def dead_load(self):
        """(load width, {width: {corner name: (kick, gap)}}): the narrowest PMOS capacitor on the dead-time
        cells' outputs that keeps them within KICK of the rails and the phases GAP apart at every corner
        at the top supply, tried from the narrowest, with the gap in s."""
        vdd, names = self.spec.vdd_high, list(self.spec.corners)
        tried = {}
        for width in DEAD_LOAD_WIDTHS:
            jobs = [(f"dead_w{width:g}_{name}", dead_deck(corner(self.spec, name), vdd, f"w{width:g}_{name}",
                                                             self.spec.period, width), DEAD_NAMES) for name in names]
            tried[width] = {name: (max(values["kick1_v"], values["kick2_v"]),
                                   min(values["gap1_ns"], values["gap2_ns"]) * 1e-9)
                            for name, values in zip(names, self.run(jobs))}
            if narrowest_load({width: tried[width]}) == width:
                return width, tried
        widest = tried[DEAD_LOAD_WIDTHS[-1]]
        worst = max(widest, key=lambda name: widest[name][0])
        shortest = min(widest, key=lambda name: widest[name][1])
        raise SizingError(f"no dead-time load up to {DEAD_LOAD_WIDTHS[-1]:g} um keeps the cell's output within "
                          f"{KICK:g} V of the rails and the phases {GAP * 1e9:g} ns apart at every corner at VDD "
                          f"{vdd:g} V: with the widest, {widest[worst][0]:.3f} V at {worst} and "
                          f"{widest[shortest][1] * 1e9:.3f} ns at {shortest}")

    def delay_cells(self, p=DELAY_P):
        pairs = sorted({(condition.corner.name, condition.vdd) for condition in self.lead_conditions()})
        jobs = [(f"delay_{name}_{vdd:g}V", delay_deck(corner(self.spec, name), vdd, name, self.spec.period, p=p,
                                                      parts=self.parts), ["cell_ns"])
                for name, vdd in pairs]
        return {pair: values["cell_ns"] * 1e-9 for pair, values in zip(pairs, self.run(jobs))}

    def drives(self, setups, latch=False, charge_width=CHARGE[1], drawn=True):
        """{key: {corner name: Drive}} of the drive-side run at each sizing corner.

        setups is {key: (Timing, shifter, driver width, output width, flying capacitance)}. With
        drawn=False the gates carry no drawn capacitance, as in the schematic."""
        jobs, keys = [], []
        levels = self.off_levels((name, self.vout_guess[name]) for name in SIZING_CORNERS)
        for key, (timing, shifter, driver_w, output_w, fly) in setups.items():
            devices = drive_side(timing, shifter, driver_w, latch)
            for name in SIZING_CORNERS:
                tag = f"drive_{'latch_' if latch else ''}{key}_{name}"
                deck, names = drive_deck(devices, corner(self.spec, name), self.spec.vdd, self.vout_guess[name],
                                         fly, output_w, tag, self.spec.period, levels[(name, self.vout_guess[name])],
                                         latch, charge_width, parts=self.parts if drawn else None,
                                         plates=self.plates(drawn))
                jobs.append((tag, deck, names))
                keys.append((key, name))
        found = {}
        for (key, name), values in zip(keys, run_all_tolerant(jobs, self.workers)):
            _, _, driver_w, output_w, fly = setups[key]
            data = self.data if drawn else self.bare
            node = node_capacitance(Pump(latch, None, None, charge_width, output_w, driver_w), data[name])
            found.setdefault(key, {})[name] = drive_from(values, self.spec.vdd, driver_w, latch, node,
                                                         sum(self.plates(drawn)) * fly)
        return found

    def plates(self, drawn=True):
        """(bottom, top) plate parasitics of the drive-side decks, as shares of C: as measured where
        the devices are as drawn, none as the schematic has them."""
        return (self.spec.bottom_share, self.spec.top_share) if drawn else (0.0, 0.0)

    def settled_drives(self, setups):
        """As drives, with delay cells added to each setup until both sizing corners keep the nest."""
        setups = dict(setups)
        found = {}
        for attempt in range(MORE_CELLS + 1):
            waiting = {key: setup for key, setup in setups.items() if key not in found}
            if not waiting:
                return found, setups
            for key, drive in self.drives(waiting).items():
                broken = any(value.onset == -math.inf for value in drive.values())
                if broken or all(value.usable for value in drive.values()):
                    found[key] = drive
                elif attempt < MORE_CELLS:
                    timing, *rest = setups[key]
                    if any(value.lead < LEAD for value in drive.values()):
                        timing = timing.later_fall()
                    if any(value.onset < 0 for value in drive.values()):
                        timing = timing.later_rise()
                    setups[key] = (timing, *rest)
                else:
                    found[key] = drive
        return found, setups

    def leads(self, timing, shifter, driver_w, output_w, fly, charge_width=CHARGE[1]):
        """({condition tag: (least turn-off lead, least onset, least dead time, least sharing time, greatest gap
        between the plates as a share of VDD)}, {condition tag: {gate delay: s}}), times in s, over the lead
        conditions."""
        devices = drive_side(timing, shifter, driver_w)
        jobs = []
        levels = self.off_levels((condition.corner.name, condition.vout) for condition in self.lead_conditions())
        for condition in self.lead_conditions():
            tag = f"lead_f{timing.fall}_r{timing.rise}_{condition.tag}"
            deck, names = drive_deck(devices, condition.corner, condition.vdd, condition.vout, fly, output_w, tag,
                                     self.spec.period, levels[(condition.corner.name, condition.vout)],
                                     charge_width=charge_width, parts=self.parts, plates=self.plates())
            jobs.append((tag, deck, names))
        found, delays = {}, {}
        for condition, values in zip(self.lead_conditions(), run_all_tolerant(jobs, self.workers)):
            if values is None:
                raise SizingError(f"with {timing} an output switch never turns on or off at "
                                  f"{condition.tag}: the gate phase is too short there")
            found[condition.tag] = (min(values["lead1_ns"], values["lead2_ns"]) * 1e-9,
                                    min(values["onset1_ns"], values["onset2_ns"]) * 1e-9,
                                    min(values["dead1_ns"], values["dead2_ns"]) * 1e-9,
                                    min(values["sharing1_ns"], values["sharing2_ns"]) * 1e-9,
                                    max(values["gap1_v"], values["gap2_v"]) / condition.vdd)
            delays[condition.tag] = {name: values[name] * 1e-9 for name in
                                               ("nor_fall_ns", "nor_rise_ns", "cell_rise_ns", "cell_fall_ns")
                                               if name in values}
        return found, delays

    def supply_predictions(self, pump, timing, shifter, fly):
        """{vdd: Prediction} at tt for each supply of the specification's range, for the benches' precharge.

        The device and drive-side runs are repeated at each supply, with the high pump
        node and the held VOUT scaled from their nominal values."""
        spec = self.spec
        typical = corner(spec, "tt")
        supplies = sorted({spec.vdd_low, spec.vdd, spec.vdd_high})
        corners = {vdd: dataclasses.replace(typical, vdd=vdd) for vdd in supplies}
        vpump = spec.vout_min + VOUT_MARGIN + DROP
        results = self.run([(f"device_tt_{vdd:g}V", device_deck(corners[vdd], vpump * vdd / spec.vdd, self.parts),
                             device_names()) for vdd in supplies])
        data = {vdd: device_data(values, corners[vdd]) for vdd, values in zip(supplies, results)}

        held = {vdd: round(self.vout_guess["tt"] * vdd / spec.vdd, 3) for vdd in supplies}
        levels = self.off_levels(("tt", vout) for vout in held.values())
        devices = drive_side(timing, shifter, pump.driver_w)
        jobs = []
        for vdd in supplies:
            tag = f"drive_supply_{vdd:g}V"
            jobs.append((tag,) + drive_deck(devices, corners[vdd], vdd, held[vdd], fly, pump.output_w, tag,
                                            spec.period, levels[("tt", held[vdd])], charge_width=pump.charge_w,
                                            parts=self.parts, plates=self.plates()))
        found = {}
        for vdd, values in zip(supplies, run_all_tolerant(jobs, self.workers)):
            drive = drive_from(values, vdd, pump.driver_w, node=node_capacitance(pump, data[vdd]),
                               plate=sum(self.plates()) * fly)
            if not drive.usable:
                raise SizingError(f"the drive side misses its timing at tt and VDD {vdd:g} V")
            found[vdd] = predict(pump, data[vdd], drive, spec, corners[vdd])
        return found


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


def run_all_tolerant(jobs, workers):
    """As run_all, with None for a run that never printed a figure."""
    def one(job):
        try:
            return ngspice(*job)
        except MissingValue:
            return None
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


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


# the devices of each block

def block_devices(pump, timing, shifter):
    entries = []
    for name, array in (("C1", pump.fly), ("C2", pump.fly), ("CO", pump.out)):
        entries.append({"name": name, "part": "pump core", "kind": "cap_cmim", "rows": array.rows,
                        "columns": array.columns, "unit_w_um": array.side, "unit_l_um": array.side})
    switches = [("MN1", "hv_nmos", pump.charge_w, 0.6, CHARGE_FINGERS), ("MN2", "hv_nmos", pump.charge_w, 0.6, CHARGE_FINGERS),
                ("MP1", "hv_pmos", pump.output_w, 0.5, OUTPUT_FINGERS), ("MP2", "hv_pmos", pump.output_w, 0.5, OUTPUT_FINGERS)]
    for name, kind, w, l, fingers in switches:
        entries.append({"name": name, "part": "pump core", "kind": kind, "w_um": w, "l_um": l, "fingers": fingers})
    for index in (1, 2):
        for name, (kind, w, l, fingers) in ((f"MW{index}A", WELL_PUMP), (f"MW{index}B", WELL_OUT)):
            entries.append({"name": name, "part": "well bias", "kind": kind, "w_um": w, "l_um": l, "fingers": fingers})
        entries.append({"name": f"CW{index}", "part": "well bias", "kind": "cap_cmim", "rows": 1, "columns": 1,
                        "unit_w_um": WELL_CAP_SIDE, "unit_l_um": WELL_CAP_SIDE})
    for name, kind, w, l, fingers, *_nodes, part in drive_side(timing, shifter, pump.driver_w, pump.latch):
        entries.append({"name": name, "part": part, "kind": kind, "w_um": w, "l_um": l, "fingers": fingers})
    return entries


def validate(block, entries):
    """Each device checked by the primitive that will draw it; the first refusal fails the run."""
    for entry in entries:
        try:
            if entry["kind"] == "cap_cmim":
                check_array(entry["rows"], entry["columns"], entry["unit_w_um"], entry["unit_l_um"])
            else:
                check_switch(entry["kind"], entry["w_um"], entry["l_um"], entry["fingers"])
        except ValueError as error:
            raise SizingError(f"{block} device {entry['name']}: {error}") from None


@dataclasses.dataclass
class Result:
    spec: Spec
    pump: Pump
    latch: Pump
    timing: Timing
    shifter: Shifter
    nest: float  # s
    worst_on: float
    worst_off: float
    leads: dict
    sweep: dict  # width: (shifter, nest, pump, predictions) or None
    predictions: dict  # (block, plates): {corner: Prediction}
    supplies: dict  # {vdd: Prediction} of cp_doubler at tt
    gates: dict  # {gate: (least, greatest)} delay in s over the lead conditions
    thresholds: dict  # {delay cell PMOS width: {corner name: threshold in V}}
    runs: dict  # {what was measured: the signoff run it came from}
    shares: dict  # {sharing switch width: (meets the sharing's conditions, {corner: Prediction})}
    drive: dict  # {corner: Drive} of the chosen sizes as drawn
    dead: dict  # {dead-time load width: {corner name: (kick in V, gap in s)}} of the widths tried


def size(spec, workers, say=functools.partial(print, flush=True), parasitics_path=GATE_PARASITICS,
         switches_path=SWITCH_PARASITICS):
    parts = read_parts(parasitics_path, switches_path)
    sizer = Sizer(spec, workers, say, parts)
    say(f"gates with their drawn capacitance from {parasitics_path} ({parts.runs[0]}), other devices from "
        f"{switches_path} ({parts.runs[1]}), each split into its fingers")
    say(f"plate parasitics {spec.bottom_share * 100:.3f} % (bottom) and {spec.top_share * 100:.3f} % (top) of C, "
        f"the array's worst corner widened for the buses ({spec.plates_run}); a second prediction at the rows' "
        f"limits of {spec.bottom_limit * 100:g} % and {spec.top_limit * 100:g} %")
    say(f"sizing at {', '.join(SIZING_CORNERS)}: VDD {spec.vdd:g} V, {spec.load * 1e6:g} uA, "
        f"{spec.clock / 1e6:g} MHz; targets VOUT >= {spec.vout_min:g} V, ripple <= {spec.ripple_max * 1e3:g} mV, "
        f"efficiency >= {spec.efficiency_min:g} %")
    sizer.characterise()

    # the delay cell's PMOS for its threshold, then a level shifter and nest for every output switch width
    delay_p, thresholds = sizer.delay_pmos()
    dead_w, dead = sizer.dead_load()
    kicks, gaps = zip(*dead[dead_w].values())
    say(f"dead-time cell load {dead_w:g}/{DEAD_LOAD_L:g} um: output within {max(kicks):.3f} V of the rails at VDD "
        f"{spec.vdd_high:g} V, phases' gap {min(gaps) * 1e9:.2f} to {max(gaps) * 1e9:.2f} ns over the corners")
    shifters_ = sizer.size_shifters(OUTPUT_WIDTHS)
    cell_delay = sizer.delay_cells(delay_p)
    shortest = min(cell_delay.values())
    say(f"delay cell: {shortest * 1e9:.2f} to {max(cell_delay.values()) * 1e9:.2f} ns over the lead conditions")
    setups, nests = {}, {}
    reference = Array(2, 2, 57.5).capacitance(sizer.data["tt"])
    for width in OUTPUT_WIDTHS:
        shifter, worst_on, worst_off, each = shifters_[width]
        nests[width] = math.ceil((max(worst_on, worst_off) + LEAD) * 1e10 - 1e-6) / 1e10
        # cells for the nest at each supply and corner of the shifter's runs
        cells = max(math.ceil((delay + LEAD) / cell_delay[key] - 1e-9) for key, delay in each.items())
        setups[f"w{width}"] = (Timing(cells, delay_p=delay_p, dead_load_w=dead_w), shifter, PULL_DOWN[1],
                               float(width), reference)
    drives, setups = sizer.settled_drives(setups)

    # the sweep
    sweep = {}
    for width in OUTPUT_WIDTHS:
        best = optimise(spec, sizer.data, {PULL_DOWN[1]: drives[f"w{width}"]}, width)
        sweep[width] = None if best is None else (shifters_[width][0], nests[width], setups[f"w{width}"][0]) + best
        if best is None:
            say(f"output switch {width} um: no sizes meet the VOUT and ripple targets")
        else:
            pump, found = best
            say(f"output switch {width} um: efficiency " + ", ".join(
                f"{name} {found[name].efficiency:.2f} %" for name in SIZING_CORNERS))
    scores = {}
    for key, value in sweep.items():
        if value is not None:
            found = value[4]
            scores[key] = found[worse({name: found[name].efficiency for name in found})].efficiency
        else:
            scores[key] = None
    width = best_width(scores)
    shifter, nest, timing, pump, _ = sweep[width]
    _, worst_on, worst_off, _ = shifters_[width]
    say(f"chosen output switch: {width} um")

    # bottom-plate driver and the rest for that width, each driver with its own timing
    setups = {f"d{driver_w:g}": (timing, shifter, driver_w, float(width), reference) for driver_w in DRIVER_WIDTHS}
    by_driver, setups = sizer.settled_drives(setups)
    cells_for = {float(key[1:]): setup[0] for key, setup in setups.items()}
    by_driver = {float(key[1:]): value for key, value in by_driver.items()}
    pump, _ = optimise(spec, sizer.data, by_driver, width) or (None, None)
    if pump is None:
        raise SizingError(f"no bottom-plate driver meets the VOUT and ripple targets with a {width} um output switch")
    say(f"bottom-plate driver {pump.driver_w:g}/{2 * pump.driver_w:g} um, charge switches {pump.charge_w:g} um, "
        f"flying capacitors {pump.fly.rows} x {pump.fly.columns} of {pump.fly.side:g} um, "
        f"output capacitor {pump.out.rows} x {pump.out.columns} of {pump.out.side:g} um")
    timing = cells_for[pump.driver_w]

    # the sharing switch: the best worse-corner efficiency among the widths whose sharing keeps
    # the drivers apart and brings the plates together at both sizing corners; a tie to the narrower
    setups = {f"s{share:g}": (dataclasses.replace(timing, share_w=share), shifter, pump.driver_w, float(width),
                              reference) for share in SHARE_WIDTHS}
    by_share = sizer.drives(setups, charge_width=pump.charge_w)
    shares = {}
    for share in SHARE_WIDTHS:
        drive = by_share[f"s{share:g}"]
        found = {name: predict(pump, sizer.data[name], drive[name], spec, corner(spec, name)) for name in SIZING_CORNERS}
        met = all(value.usable and value.shares(spec.vdd) for value in drive.values())
        shares[share] = (met, drive, found)
        say(f"sharing switch 2 x {share:g} um: " + ", ".join(
            f"{name} {found[name].efficiency:.2f} %, sharing {drive[name].sharing * 1e9:.2f} ns, "
            f"dead {drive[name].dead * 1e9:.2f} ns, plates {drive[name].gap:.3f} V apart"
            for name in SIZING_CORNERS) + ("" if met else " (misses the sharing's conditions)"))
    scores = {share: found[worse({name: found[name].efficiency for name in found})].efficiency
              for share, (met, _, found) in shares.items() if met}
    if not scores:
        raise SizingError(f"no sharing switch of {', '.join(f'{share:g}' for share in SHARE_WIDTHS)} um keeps "
                          f"{DEAD * 1e9:g} ns between it and the drivers and brings the plates within "
                          f"{SHARE_GAP:.0%} of VDD at both sizing corners")
    timing = dataclasses.replace(timing, share_w=max(sorted(scores), key=lambda share: scores[share]))
    say(f"chosen sharing switch: 2 x {timing.share_w:g} um")

    # delay cells until every lead condition keeps the lead and the late turn-on
    chosen = pump.fly.capacitance(sizer.data["tt"])
    target = LEAD + LEAD_MARGIN

    def judge(timing, refuse=True):
        """(leads, least lead, least onset, gate delays, whether the drivers keep apart from the sharing switch)."""
        leads, delays = sizer.leads(timing, shifter, pump.driver_w, pump.output_w, chosen, pump.charge_w)
        least = min(value[0] for value in leads.values())
        onset = min(value[1] for value in leads.values())
        say(f"{timing.fall} delay cells before the plates, {timing.rise} after: least turn-off lead "
            f"{least * 1e9:.2f} ns, least turn-on after the plate {onset * 1e9:.2f} ns")
        # the drivers kept apart from the sharing switch everywhere; how near the plates come is the
        # sharing switch's choice at the sizing corners, and is only reported here
        for tag, (_, _, dead, _, _) in sorted(leads.items()):
            if dead < DEAD:
                if not refuse:
                    return leads, least, onset, delays, False
                raise SizingError(f"the sharing switch and a driver conduct less than {DEAD * 1e9:g} ns apart "
                                  f"at {tag}: {dead * 1e9:.3f} ns")
        return leads, least, onset, delays, True

    for attempt in range(MORE_CELLS + 1):
        leads, least, onset, delays, _ = judge(timing)
        if least >= target and onset >= 0:
            break
        timing = timing.later_fall() if least < target else timing
        timing = timing.later_rise() if onset < 0 else timing
    else:
        raise SizingError(f"no delay line up to {timing} keeps a {target * 1e9:g} ns turn-off lead and a late turn-on")

    # then as few cells as keep it, because each spare cell turns the output switch off early; a line
    # too short to keep the drivers apart from the sharing switch is one cell too few, not a failure
    while timing.fall > 0:
        fewer = dataclasses.replace(timing, fall=timing.fall - 1)
        found, least, onset, fewer_delays, apart = judge(fewer, refuse=False)
        if least < target or onset < 0 or not apart:
            break
        timing, leads, delays = fewer, found, fewer_delays

    # The schematic's gates carry none of their drawn capacitance, so its delay line is the faster.
    # Cells go back in until the schematic's drive side keeps its timing too, because signoff holds
    # the schematic to the lead rows until the layout exists.
    def schematic(timing):
        setup = {"final_schematic": (timing, shifter, pump.driver_w, pump.output_w, chosen)}
        return (sizer.drives(setup, charge_width=pump.charge_w, drawn=False)["final_schematic"],
                sizer.drives(setup, charge_width=pump.charge_w, latch=True, drawn=False)["final_schematic"])

    for attempt in range(MORE_CELLS + 1):
        bare, latch_bare = schematic(timing)
        missed = [block for block, drive in (("cp_doubler", bare), ("cp_latch_doubler", latch_bare))
                  if not all(value.usable for value in drive.values())]
        if not missed:
            break
        if attempt == MORE_CELLS:
            raise SizingError(f"{missed[0]}: the schematic's drive side misses its timing at a sizing corner "
                              f"with {timing.fall} delay cells")
        say(f"{timing.fall} delay cells leave the schematic's drive side short of its timing at a sizing corner")
        timing = timing.later_fall()
        leads, least, onset, delays, _ = judge(timing)
    gates = gate_windows(delays)

    # final figures with the chosen driver, and the latch-type rival
    final = sizer.drives({"final": (timing, shifter, pump.driver_w, pump.output_w, chosen)},
                         charge_width=pump.charge_w)["final"]
    latch_drive = sizer.drives({"final": (timing, shifter, pump.driver_w, pump.output_w, chosen)},
                               charge_width=pump.charge_w,
                               latch=True)["final"]
    for block, drive in (("cp_doubler", final), ("cp_latch_doubler", latch_drive)):
        if not all(value.usable for value in drive.values()):
            raise SizingError(f"{block}: the drive side of the chosen sizes misses its timing at a sizing corner")

    # the output capacitor again, because the final delay line moves the conduction time
    for out in out_arrays(pump.fly):
        trial = dataclasses.replace(pump, out=out)
        found = [predict(trial, sizer.data[name], final[name], spec, corner(spec, name)) for name in SIZING_CORNERS]
        if all(value.ripple <= RIPPLE_SHARE * spec.ripple_max for value in found):
            pump = trial
            break
    else:
        raise SizingError(f"no output capacitor keeps the ripple within {RIPPLE_SHARE * spec.ripple_max * 1e3:g} mV "
                          "with the final drive side")
    say(f"output capacitor with the final drive side: {pump.out.rows} x {pump.out.columns} of {pump.out.side:g} um")
    # as drawn with the measured plates, which picked the sizes, at the rows' limits, and as the schematic
    cases = {"measured": (sizer.data, final, latch_drive), "limits": (sizer.data, final, latch_drive),
             "none": (sizer.bare, bare, latch_bare)}
    predictions = {}
    for plates, (data, drive, _) in cases.items():
        predictions[("cp_doubler", plates)] = {
            name: predict(pump, data[name], drive[name], spec, corner(spec, name), plates) for name in SIZING_CORNERS}
    whole = predictions[("cp_doubler", "measured")]
    target = whole[worse({name: whole[name].vout_min for name in whole})].vout_min
    latch, _ = size_latch(spec, sizer.data, latch_drive, pump, target)
    for plates, (data, _, drive) in cases.items():
        predictions[("cp_latch_doubler", plates)] = {
            name: predict(latch, data[name], drive[name], spec, corner(spec, name), plates) for name in SIZING_CORNERS}
    nest = max(nest, (max(worst_on, worst_off) + LEAD))
    supplies = sizer.supply_predictions(pump, timing, shifter, chosen)
    say("VOUT at tt over the supply range: " + ", ".join(
        f"{supplies[vdd].vout_avg:.3f} V at {vdd:g} V" for vdd in sorted(supplies)))
    runs = {"gate_parasitics": parts.runs[0], "switch_parasitics": parts.runs[1], "plate_parasitics": spec.plates_run}
    return Result(spec, pump, latch, timing, shifter, nest, worst_on, worst_off, leads, sweep, predictions, supplies,
                  gates, thresholds, runs, {share: (met, found) for share, (met, _, found) in shares.items()},
                  {name: final[name] for name in SIZING_CORNERS}, dead)


# reports

def number(value, digits=4):
    """A TOML number with a fixed count of significant digits."""
    if isinstance(value, bool):
        raise SizingError(f"{value!r} is not a number")
    if isinstance(value, int):
        return str(value)
    text = f"{value:.{digits}g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def figures(prediction):
    return {"vout_min_v": prediction.vout_min, "vout_avg_v": prediction.vout_avg,
            "ripple_mv": prediction.ripple * 1e3, "efficiency_pct": prediction.efficiency}


PREDICTIONS = (("measured", "predicted"), ("limits", "predicted_at_limits"), ("none", "predicted_without_plates"))


def write_toml(result):
    spec = result.spec
    lines = ["# Generated by design/doubler/sizing.py from signoff/doubler.limits.toml; run make sizing, never edit.",
             "", "[operating_point]", f"vdd_v = {number(spec.vdd)}", f"vdd_range_v = [{number(spec.vdd_low)}, "
             f"{number(spec.vdd_high)}]", f"load_ua = {number(spec.load * 1e6)}", f"clock_mhz = {number(spec.clock / 1e6)}",
             f"sizing_corners = [{', '.join(repr(name).replace(chr(39), chr(34)) for name in SIZING_CORNERS)}]",
             f"plate_bottom_pct = {number(spec.bottom_share * 100)}", f"plate_top_pct = {number(spec.top_share * 100)}",
             f"plate_bottom_limit_pct = {number(spec.bottom_limit * 100)}",
             f"plate_top_limit_pct = {number(spec.top_limit * 100)}",
             f"arrays_max_um2 = {number(ARRAYS_MAX)}", "",
             "# the signoff runs whose measurements the sizing read", "[operating_point.runs]"]
    lines += [f'{key} = "{value}"' for key, value in sorted(result.runs.items())]

    for block, pump in (("cp_doubler", result.pump), ("cp_latch_doubler", result.latch)):
        lines += ["", f"[{block}.sizes]", f"output_switch_w_um = {number(pump.output_w)}",
                  f"charge_switch_w_um = {number(pump.charge_w)}", f"driver_pull_down_w_um = {number(pump.driver_w)}",
                  f"well_switch_w_um = {{pump = {number(WELL_PUMP[1])}, out = {number(WELL_OUT[1])}}}",
                  f"well_capacitor_um2 = {number(WELL_CAP_SIDE ** 2)}",
                  f"flying_capacitor_um2 = {number(pump.fly.area)}", f"output_capacitor_um2 = {number(pump.out.area)}"]
    lines += ["", "[cp_doubler.timing]",
              f"nest_ns = {number(result.nest * 1e9, 3)}", f"delay_cells = {result.timing.fall}",
              f"sense_delay_cells = {result.timing.rise}",
              f"turnoff_lead_min_ns = {number(LEAD * 1e9)}",
              f"ton_worst_ns = {number(result.worst_on * 1e9, 3)}", f"toff_worst_ns = {number(result.worst_off * 1e9, 3)}",
              f"ton_max_ns = {number((result.nest - LEAD) * 1e9, 3)}", f"toff_max_ns = {number((result.nest - LEAD) * 1e9, 3)}",
              f"turnoff_lead_ns = {number(min(value[0] for value in result.leads.values()) * 1e9, 3)}"]
    lines += ["", "# the bottom plates' sharing before each plate edge, over the lead conditions, and the share of VDD",
              "# that a rising plate reaches on the other's charge at each sizing corner",
              "[cp_doubler.sharing]", f"switch_w_um = {number(result.timing.share_w)}",
              f"sharing_min_ns = {number(min(value[3] for value in result.leads.values()) * 1e9, 3)}",
              f"dead_min_ns = {number(min(value[2] for value in result.leads.values()) * 1e9, 3)}",
              f"dead_least_ns = {number(DEAD * 1e9)}",
              f"plates_apart_max_pct = {number(max(value[4] for value in result.leads.values()) * 100, 3)}",
              f"plates_apart_limit_pct = {number(SHARE_GAP * 100)}",
              "reuse_pct = {" + ", ".join(f"{name} = {number(drive.reuse * 100)}"
                                         for name, drive in result.drive.items()) + "}"]
    chosen = result.timing.delay_p[1]
    lines += ["", "# the delay cell's PMOS, the narrowest that keeps the cell's threshold within the window at every corner",
              "[cp_doubler.delay_cell]", f"pmos_w_um = {number(chosen)}",
              f"threshold_window_v = [{number(spec.threshold[0] + THRESHOLD_MARGIN)}, "
              f"{number(spec.threshold[1] - THRESHOLD_MARGIN)}]",
              "threshold_v = {" + ", ".join(f"{name} = {number(value)}"
                                             for name, value in result.thresholds[chosen].items()) + "}",
              ]
    load = result.timing.dead_load_w
    lines += ["", "# the PMOS capacitor on each dead-time cell's output, the narrowest that keeps the output within",
              "# the kick of the rails at every corner at the top supply, and the phases' least gap",
              "[cp_doubler.dead_cell]", f"load_w_um = {number(load)}", f"load_l_um = {number(DEAD_LOAD_L)}",
              f"kick_limit_v = {number(KICK)}", f"gap_least_ns = {number(GAP * 1e9)}",
              "kick_v = {" + ", ".join(f"{name} = {number(kick)}" for name, (kick, _) in result.dead[load].items()) + "}",
              "gap_ns = {" + ", ".join(f"{name} = {number(gap * 1e9)}" for name, (_, gap) in result.dead[load].items())
              + "}"]
    lines += ["", "# wire capacitance of each net between the parts, fF, from the floorplan sketch", "[cp_doubler.wiring_ff]"]
    lines += [f"{net} = {number(WIRING[kind] * 1e15)}" for net, kind in wiring_nets()]
    lines += ["", f"# least and greatest delay of both edges over the lead conditions, the inverter {GATE_CELL} "
              "into the next cell of its line, the nor2 NO1 into its loads", "[cp_doubler.gate_delays]",
              f'inverter_cell = "{GATE_CELL}"', 'nor2_cell = "NO1"']
    for gate, (least, greatest) in sorted(result.gates.items()):
        lines += [f"{gate}_least_ns = {number(least * 1e9)}", f"{gate}_greatest_ns = {number(greatest * 1e9)}"]
    supplies = sorted(result.supplies)
    lines += ["", "# mean VOUT at tt at each supply, which the benches' precharge follows", "[cp_doubler.supply]",
              f"vdd_v = [{', '.join(number(vdd) for vdd in supplies)}]",
              f"vout_avg_v = [{', '.join(number(result.supplies[vdd].vout_avg) for vdd in supplies)}]"]
    for block in ("cp_doubler", "cp_latch_doubler"):
        for plates, label in PREDICTIONS:
            for name, prediction in result.predictions[(block, plates)].items():
                lines += ["", f"[{block}.{label}.{name}]"]
                lines += [f"{key} = {number(value)}" for key, value in figures(prediction).items()]
                lines += [f"met = {{{', '.join(f'{key} = {str(met).lower()}' for key, met in verdicts(prediction, spec).items())}}}"]
                lines += [f"saved_by_sharing_uw = {number(prediction.saved * 1e6)}"]
                lines += ["[" + f"{block}.{label}.{name}.losses_uw]"]
                lines += [f"{key.replace(' ', '_').replace('-', '_')} = {number(value * 1e6)}"
                          for key, value in prediction.losses.items()]
    for block, pump in (("cp_doubler", result.pump), ("cp_latch_doubler", result.latch)):
        for entry in block_devices(pump, result.timing, result.shifter):
            lines += ["", f"[[{block}.device]]"]
            for key, value in entry.items():
                lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {number(value, 6)}")
    return "\n".join(lines) + "\n"


def table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([line(headers), line(["-" * width for width in widths])] + [line(row) for row in rows])


def rst_table(title, headers, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [headers] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def report_rows(result, block, plates):
    found = result.predictions[(block, plates)]
    rows = [["VOUT minimum (V)"] + [f"{found[name].vout_min:.3f}" for name in SIZING_CORNERS],
            ["VOUT mean (V)"] + [f"{found[name].vout_avg:.3f}" for name in SIZING_CORNERS],
            ["ripple (mV)"] + [f"{found[name].ripple * 1e3:.1f}" for name in SIZING_CORNERS],
            ["efficiency (%)"] + [f"{found[name].efficiency:.2f}" for name in SIZING_CORNERS]]
    rows += [[f"{loss} (uW)"] + [f"{found[name].losses[loss] * 1e6:.2f}" for name in SIZING_CORNERS] for loss in LOSSES]
    rows += [["saved by the plates' sharing (uW)"] + [f"{found[name].saved * 1e6:.2f}" for name in SIZING_CORNERS]]
    rows += [["targets met"] + [", ".join(key for key, met in verdicts(found[name], result.spec).items() if met) or "none"
                                for name in SIZING_CORNERS]]
    return rows


def sweep_rows(result):
    rows = []
    for width, entry in sorted(result.sweep.items()):
        if entry is None:
            rows.append([f"{width}"] + ["misses VOUT or ripple"] + [""] * 6)
            continue
        shifter, nest, timing, pump, found = entry
        rows.append([f"{width}", f"{shifter.input_n:g}/{shifter.load_p:g}, {shifter.buffer_n:g}/{shifter.buffer_p:g}",
                     f"{nest * 1e9:.1f}", f"{timing.fall}, {timing.rise}", f"{pump.charge_w:g}", f"{pump.fly.side:g}",
                     " / ".join(f"{found[name].vout_min:.3f}" for name in SIZING_CORNERS),
                     " / ".join(f"{found[name].efficiency:.2f}" for name in SIZING_CORNERS)])
    return rows


SWEEP_HEADERS = ["output switch (um)", "shifter input/load, buffer n/p (um)", "nest (ns)", "delay cells (fall, rise)",
                 "charge switch (um)", "flying unit side (um)", "VOUT min tt / ss_hot (V)", "efficiency tt / ss_hot (%)"]


def reports(result):
    """The printed tables and the generated reStructuredText, from the same rows."""
    text, rst = [], [".. Generated by design/doubler/sizing.py (make sizing); never edit.", ""]
    for block in ("cp_doubler", "cp_latch_doubler"):
        for plates, label in (("measured", "as drawn, with the measured plate parasitics"),
                              ("limits", "as drawn, with the plate parasitics at the rows' limits"),
                              ("none", "as the schematic, without plate parasitics or drawn capacitance")):
            headers = ["figure"] + list(SIZING_CORNERS)
            rows = report_rows(result, block, plates)
            text += [f"{block}, {label}", table(headers, rows), ""]
            rst += [rst_table(f"{block}, {label}", headers, rows), ""]
    text += ["output switch sweep (driver 20/40 um)", table(SWEEP_HEADERS, sweep_rows(result)), ""]
    rst += [rst_table("Output switch sweep", SWEEP_HEADERS, sweep_rows(result)), ""]
    share_headers = ["sharing switch, two NMOS in series (um)", "meets the sharing's conditions"] + [
        f"efficiency {name} (%)" for name in SIZING_CORNERS]
    share_rows = [[f"2 x {share:g}", "yes" if met else "no"]
                  + [f"{found[name].efficiency:.2f}" for name in SIZING_CORNERS]
                  for share, (met, found) in sorted(result.shares.items())]
    text += ["sharing switch sweep", table(share_headers, share_rows), ""]
    rst += [rst_table("Sharing switch sweep", share_headers, share_rows), ""]
    corners = list(result.spec.corners)
    threshold_rows = [[f"{width:g}"] + [f"{result.thresholds[width][name]:.3f}" for name in corners]
                      for width in sorted(result.thresholds)]
    threshold_headers = ["delay cell PMOS (um)"] + [f"{name} (V)" for name in corners]
    text += ["delay cell threshold", table(threshold_headers, threshold_rows), ""]
    rst += [rst_table("Delay cell threshold", threshold_headers, threshold_rows), ""]
    dead_rows = [[f"{width:g}"] + [f"{result.dead[width][name][0]:.3f}" for name in corners]
                 + [f"{min(gap for _, gap in result.dead[width].values()) * 1e9:.2f}"] for width in sorted(result.dead)]
    dead_headers = ["dead-time load (um)"] + [f"kick {name} (V)" for name in corners] + ["least gap (ns)"]
    text += [f"dead-time cell at VDD {result.spec.vdd_high:g} V", table(dead_headers, dead_rows), ""]
    rst += [rst_table(f"Dead-time cell at VDD {result.spec.vdd_high:g} V", dead_headers, dead_rows), ""]
    leads = [[tag, f"{lead * 1e9:.2f}", f"{onset * 1e9:.2f}", f"{sharing * 1e9:.2f}", f"{dead * 1e9:.2f}",
              f"{gap * 100:.1f}"]
             for tag, (lead, onset, dead, sharing, gap) in result.leads.items()]
    lead_headers = ["condition", "turn-off lead (ns)", f"turn-on after plate at {PLATE_UP:.0%} (ns)", "sharing (ns)",
                    "dead time (ns)", "plates apart (% of VDD)"]
    text += ["drive timing of the chosen sizes", table(lead_headers, leads), ""]
    rst += [rst_table("Drive timing of the chosen sizes", lead_headers, leads), ""]
    return "\n".join(text), "\n".join(rst)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size cp_doubler and cp_latch_doubler and write sizing.toml.")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the doubler's specification table")
    parser.add_argument("--primitive-limits", type=Path, default=PRIMITIVE_LIMITS, help="the primitives' table")
    parser.add_argument("--out", type=Path, default=SIZING, help="sizing file to write")
    parser.add_argument("--tables", type=Path, default=TABLES, help="reStructuredText tables to write")
    parser.add_argument("--gate-parasitics", type=Path, default=GATE_PARASITICS,
                        help="the gate test cells' drawn capacitance")
    parser.add_argument("--switch-parasitics", type=Path, default=SWITCH_PARASITICS,
                        help="the switch test cells' drawn capacitance per finger and width")
    parser.add_argument("--plate-parasitics", type=Path, default=PLATE_PARASITICS,
                        help="the capacitor array's measured plate parasitics")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs side by side")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error(f"--jobs {options.jobs}: at least one run is needed")
    for path in (options.out, options.tables):
        if path.is_dir():
            parser.error(f"{path} is a folder, not a file")
    try:
        spec = read_spec(options.limits, options.primitive_limits, plates_path=options.plate_parasitics)
        result = size(spec, options.jobs, parasitics_path=options.gate_parasitics,
                      switches_path=options.switch_parasitics)
        for block, pump in (("cp_doubler", result.pump), ("cp_latch_doubler", result.latch)):
            validate(block, block_devices(pump, result.timing, result.shifter))
        sizing_text = write_toml(result)
        printed, rst = reports(result)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(printed)
    output.write_text(options.out, sizing_text)
    output.write_text(options.tables, rst + "\n")
    print(f"wrote {options.out} and {options.tables}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
