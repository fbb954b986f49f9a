"""Pump core pins against the extraction stand-in"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .extracted import NetlistError, couplings
from .net_capacitance import folded
from .plate_parasitics import FILE as PLATES
from .plate_parasitics import PlatesError
from .plate_parasitics import read as read_plates
from .switch_parasitics import FILE as SWITCHES
from .switch_parasitics import SwitchParasiticsError
from .switch_parasitics import read as read_switches
from ..cap_array import nominal_pf
from ..kit import KitError

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import split_fingers  # noqa: E402
import standin  # noqa: E402

EXTRACTION = ROOT / "build" / "signoff" / "doubler" / "netlists" / "pump_core.spice"
SCHEMATIC = ROOT / "build" / "netlists" / "cp_doubler.spice"
SIZING = ROOT / "design" / "doubler" / "sizing.toml"
PENDING = ROOT / "signoff" / "pending"
CELL = "pump_core"
PINS = ("B1", "B2", "N1", "N2", "G1", "G2", "VOUT")
ROW = "doubler:*:pump_core_pin_"
TOLERANCE = 1e-21  # F, under the stand-in's six digits


class PinError(ValueError):
    """An extraction, schematic, sizing, model or pending file that the pin check cannot use."""


@dataclass(frozen=True)
class Point:
    vdd: float  # V
    vout: float  # V, mean at tt
    load: float  # A
    clock: float  # Hz
    efficiency: float  # fraction, at tt


@dataclass(frozen=True)
class Pin:
    name: str
    standin: float  # F, the stand-in's part capacitors on the pin
    extracted: float  # F, every extracted capacitor on the pin
    plates: float  # F, extracted, between the pin and the other plate of its own capacitor
    listed: bool  # a pending row holds it

    @property
    def over(self):
        return self.extracted > self.standin + TOLERANCE


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise PinError(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PinError(f"{path}: {error}") from None


def positive(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if not standin.number(value) or value <= 0:
        raise PinError(f"{where} has no positive {key}")
    return value


def operating_point(sizing, path):
    """The figures that turn an excess into power and efficiency, from the sizing."""
    point = sizing.get("operating_point")
    doubler = sizing.get("cp_doubler") if isinstance(sizing.get("cp_doubler"), dict) else {}
    predicted = doubler.get("predicted", {}).get("tt") if isinstance(doubler.get("predicted"), dict) else None
    where = f"{path} [operating_point]"
    typical = f"{path} [cp_doubler.predicted.tt]"
    efficiency = positive(predicted, "efficiency_pct", typical)
    if efficiency >= 100:
        raise PinError(f"{typical} has efficiency_pct = {efficiency!r}, not under 100")
    return Point(positive(point, "vdd_v", where), positive(predicted, "vout_avg_v", typical),
                 positive(point, "load_ua", where) * 1e-6, positive(point, "clock_mhz", where) * 1e6,
                 efficiency / 100)


# swing of each pin: plates and pump nodes by VDD, output gates by VOUT, VOUT a DC net
def swing(pin, point):
    if pin == "VOUT":
        return 0.0
    return point.vout if pin.startswith("G") else point.vdd


def cost(excess, pin, point):
    """(W, points of efficiency) that an excess capacitance on a pin costs, charged once a period."""
    power = excess * swing(pin, point) ** 2 * point.clock
    return power, 100 * point.efficiency ** 2 * power / (point.vout * point.load)


# schematic

def schematic(path, cell=CELL):
    """(Subcircuit, [Element]) of the pump core in the schematic netlist."""
    path = Path(path)
    if not path.is_file():
        raise PinError(f"schematic netlist {path} is missing")
    lines = split_fingers.joined(path.read_text())
    try:
        blocks = standin.subcircuits(lines)
        if cell not in blocks:
            raise PinError(f"{path} has no subcircuit {cell}")
        devices = standin.elements(lines, blocks[cell])
    except standin.StandinError as error:
        raise PinError(f"{path}: {error}") from None

    # keep to what the stand-in scales
    for element in devices:
        model = element.model.lower()
        if element.name[0] not in "Xx" or (model not in standin.MODELS and model != standin.CAPACITOR):
            raise PinError(f"{path}: {element.name} in {cell} is no device that the stand-in knows")
        if element.parameters.get("m", "1") not in ("1", "1.0"):
            raise PinError(f"{path}: {element.name} in {cell} has m={element.parameters['m']}, "
                           "which the stand-in does not scale")
    return blocks[cell], devices


def own_pairs(devices):
    """{(NET, NET)} of the two plates of every capacitor."""
    found = set()
    for element in devices:
        if element.model.lower() == standin.CAPACITOR:
            if len(element.nodes) != 2:
                raise PinError(f"capacitor {element.name} has {len(element.nodes)} nodes, not two")
            found.add(tuple(sorted(node.upper() for node in element.nodes)))
    return found


def part_pairs(block, devices, switches):
    """{(net, net): F} of the stand-in's switch capacitors, its ground "0" taken as VSS."""
    ground = standin.port(block, "VSS")
    found = {}
    for line in standin.part_lines(block, devices, switches, {}):
        words = line.split()
        if words[0].startswith("*"):
            continue
        nodes = tuple(ground if node == "0" else node for node in words[1:3])
        found[nodes] = found.get(nodes, 0.0) + float(words[3])
    return found


def plate_pairs(block, devices, sizing, shares):
    """{(net, VSS): F} of each flying capacitor's plates, as the stand-in adds them at nominal cap_carea."""
    ground = standin.port(block, "VSS")
    found = {}
    for name in standin.FLYING:
        entry = standin.sized_unit(sizing, name)
        pattern = re.compile(rf"^X{name}_\d+$", re.IGNORECASE)
        units = [element for element in devices
                 if element.model.lower() == standin.CAPACITOR and pattern.match(element.name)]
        count = entry["rows"] * entry["columns"]
        if len(units) != count:
            raise PinError(f"{block.name} holds {len(units)} units of {name}, the sizing {count}")

        # hold each unit to the sizing, all on one pair of plates
        for unit in units:
            sides = (standin.micrometres(unit, "w", block.name), standin.micrometres(unit, "l", block.name))
            if not all(math.isclose(side, sized, rel_tol=1e-6)
                       for side, sized in zip(sides, (entry["unit_w_um"], entry["unit_l_um"]))):
                raise PinError(f"unit {unit.name} of {block.name} is {sides[0]:g} x {sides[1]:g} um, the sizing's "
                               f"{name} unit {entry['unit_w_um']:g} x {entry['unit_l_um']:g} um")
        plates = {tuple(unit.nodes) for unit in units}
        if len(plates) != 1 or len(next(iter(plates))) != 2:
            raise PinError(f"the units of {name} in {block.name} do not share one pair of plates")
        top, bottom = next(iter(plates))

        try:
            array = nominal_pf(entry["rows"], entry["columns"], entry["unit_w_um"], entry["unit_l_um"]) * 1e-12
        except (KitError, ValueError) as error:
            raise PinError(f"{name}: {error}") from None
        for net, share in ((bottom, shares.bottom), (top, shares.top)):
            found[(net, ground)] = found.get((net, ground), 0.0) + share * array
    return found


def standin_pairs(schematic_path, sizing, switches_path=SWITCHES, plates_path=PLATES):
    """({(NET, NET): F} of the stand-in's part capacitors in the pump core, {(NET, NET)} of its capacitors'
    own plates, [port])."""
    block, devices = schematic(schematic_path)
    try:
        switches = read_switches(switches_path)[1]
    except SwitchParasiticsError as error:
        raise PinError(f"switch parasitics: {error}") from None
    try:
        shares = read_plates(plates_path)
    except PlatesError as error:
        raise PinError(f"plate parasitics: {error}") from None

    try:
        pairs = part_pairs(block, devices, switches)
        for pair, farads in plate_pairs(block, devices, sizing, shares).items():
            pairs[pair] = pairs.get(pair, 0.0) + farads
    except standin.StandinError as error:
        raise PinError(f"{schematic_path}: {error}") from None
    return folded(pairs), own_pairs(devices), [port.upper() for port in block.ports]


def on_pin(pairs, pin, own):
    """(F on the pin less its own plates, F between its own plates)."""
    apart = sum(farads for pair, farads in pairs.items() if pin in pair and pair not in own)
    plates = sum(farads for pair, farads in pairs.items() if pin in pair and pair in own)
    return apart, plates


# pending rows

def pending(path, pins=PINS):
    """{pin: line} of the rows that list a pin of the pump core as a known miss."""
    path = Path(path)
    if not path.is_file():
        raise PinError(f"pending list {path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#") or not words[0].startswith(ROW):
            continue
        pin = words[0][len(ROW):]
        if pin not in pins:
            raise PinError(f"{path}:{number}: {words[0]} names no pin of the check ({' '.join(pins)})")
        found[pin] = number
    return found


def pins(extraction=EXTRACTION, schematic_path=SCHEMATIC, sizing_path=SIZING, switches_path=SWITCHES,
         plates_path=PLATES, pending_path=PENDING):
    """([Pin], Point, {pin: pending line}). PinError names a file or pin that the check cannot use."""
    sizing = read_toml(sizing_path, "sizing")
    point = operating_point(sizing, sizing_path)
    modelled, own, ports = standin_pairs(schematic_path, sizing, switches_path, plates_path)
    missing = [pin for pin in PINS if pin not in ports]
    if missing:
        raise PinError(f"{schematic_path}: {CELL} has no port {', '.join(missing)}")
    listed = pending(pending_path)
    try:
        extracted = folded(couplings(extraction, CELL))
    except NetlistError as error:
        raise PinError(str(error)) from None

    found = []
    for pin in PINS:
        if not any(pin in pair for pair in extracted):
            raise PinError(f"pin {pin} of {CELL} has no capacitor in {extraction}")
        value, plates = on_pin(extracted, pin, own)
        found.append(Pin(pin, on_pin(modelled, pin, own)[0], value, plates, pin in listed))
    return found, point, listed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the extracted capacitance of the pump core's pins to the "
                                                 "extraction stand-in's part capacitors.")
    parser.add_argument("action", choices=("check",))
    parser.add_argument("--extraction", type=Path, default=EXTRACTION, help="extracted netlist of pump_core")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC, help="cp_doubler netlisted by xschem")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="the doubler's sizing")
    parser.add_argument("--switches", type=Path, default=SWITCHES, help="the switch parasitics file")
    parser.add_argument("--plates", type=Path, default=PLATES, help="the plate parasitics file")
    parser.add_argument("--pending", type=Path, default=PENDING, help="the list of known misses")
    options = parser.parse_args(argv)
    try:
        print(f"pin capacitance of {CELL} in {options.extraction} against the stand-in", flush=True)
        found, point, listed = pins(options.extraction, options.schematic, options.sizing, options.switches,
                                    options.plates, options.pending)
    except (PinError, OSError) as error:
        print(f"pin capacitance: {error}", file=sys.stderr)
        return 1

    # print the table, with the excess's cost as a hand estimate on the stand-in's tt figures
    print(f"{'pin':<6}{'stand-in fF':>12}{'extracted fF':>14}{'own plates fF':>15}{'excess fF':>11}"
          f"{'cost uW':>9}{'points':>8}  verdict")
    for pin in found:
        excess = pin.extracted - pin.standin
        power, points = cost(excess, pin.name, point)
        figures = f"{excess * 1e15:>11.3f}{power * 1e6:>9.3g}{points:>8.3g}" if pin.over else f"{'':>28}"
        verdict = ("listed" if pin.listed else "OVER") if pin.over else "ok"
        print(f"{pin.name:<6}{pin.standin * 1e15:>12.3f}{pin.extracted * 1e15:>14.3f}{pin.plates * 1e15:>15.3f}"
              f"{figures}  {verdict}")
    print(f"cost: excess x swing^2 x {point.clock * 1e-6:g} MHz, points at {point.efficiency * 100:g} % and "
          f"{point.vout * point.load * 1e6:g} uW out")

    failed = False
    for pin in found:
        excess = pin.extracted - pin.standin
        power, points = cost(excess, pin.name, point)
        said = (f"pin {pin.name} of {CELL} reads {pin.extracted * 1e15:.3f} fF, over the stand-in's "
                f"{pin.standin * 1e15:.3f} fF by {excess * 1e15:.3f} fF (about {power * 1e6:.3g} uW, "
                f"{points:.3g} points)")
        if pin.over and pin.listed:
            print(f"listed miss: {said}, listed at {options.pending}:{listed[pin.name]}")
        elif pin.over:
            print(f"error: {said}", file=sys.stderr)
            failed = True
        elif pin.listed:
            print(f"error: {options.pending}:{listed[pin.name]} lists pin {pin.name}, which reads "
                  f"{pin.extracted * 1e15:.3f} fF within the stand-in's {pin.standin * 1e15:.3f} fF: "
                  "remove the row", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
