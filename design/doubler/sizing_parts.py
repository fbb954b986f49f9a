"""Sizing device lines and drawn capacitance"""

import dataclasses

from rampcell.check.gate_parasitics import FILE as GATE_PARASITICS
from rampcell.check.gate_parasitics import ParasiticsError
from rampcell.check.gate_parasitics import read as read_gate_parasitics
from rampcell.check.switch_parasitics import FILE as SWITCH_PARASITICS
from rampcell.check.switch_parasitics import SwitchParasiticsError
from rampcell.check.switch_parasitics import capacitors as switch_capacitors
from rampcell.check.switch_parasitics import read as read_switch_parasitics
from rampcell.switch import KINDS
from sizing_circuits import GATE_MEMBERS, WIRING, drawn_gates
from sizing_spec import SizingError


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


# wiring budgets between the parts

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
