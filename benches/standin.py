"""Extraction stand-in of the pump bench"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design" / "doubler"))
import pump_post  # noqa: E402
import sizing_parts  # noqa: E402
import sizing_runs  # noqa: E402
import split_fingers  # noqa: E402
from sizing_spec import SizingError  # noqa: E402

from rampcell import output  # noqa: E402
from rampcell.check import gate_parasitics, plate_parasitics, switch_parasitics  # noqa: E402

BENCH = ROOT / "build" / "benches" / "pump.sp"
SIZING = ROOT / "design" / "doubler" / "sizing.toml"
LIMITS = ROOT / "signoff" / "doubler.limits.toml"
OUT = ROOT / "build" / "standin"

KINDS = ("split", "wiring", "plates", "parts")
MODELS = {"sg13_lv_nmos": "lv_nmos", "sg13_lv_pmos": "lv_pmos", "sg13_hv_nmos": "hv_nmos", "sg13_hv_pmos": "hv_pmos"}
CAPACITOR = "cap_cmim"
FLYING = ("C1", "C2")
OPEN_PORTS = ("VDD", "VSS", "CLK")  # ports of cp_doubler that carry no wiring budget
PERIMETER_F = 40e-18  # F/um, the sidewall term of the kit's cmim model
FIGURES = ("vout_min_v", "vout_avg_v", "ripple_mv", "efficiency_pct", "drift_mv")
LEAD = "turnoff_lead_ns"
TIMEOUT = 1800  # s, one corner's run
SCRATCH = ("run.sp", "run.log", "lead_waves.txt")


class StandinError(RuntimeError):
    """A bench, sizing or run that the stand-in cannot use."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    start: int  # index of the .subckt line
    end: int  # index of the .ends line


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    parameters: dict


def left_out(words):
    words = (words,) if isinstance(words, str) else tuple(words)
    unknown = [word for word in words if word not in KINDS]
    if unknown:
        raise StandinError(f"leave-out word {unknown[0]!r} is none of {', '.join(KINDS)}")
    return set(words)


def subcircuits(lines):
    """{lower-case name: Subcircuit} of the netlist's lines."""
    found = {}
    current = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise StandinError(f"line {index + 1}: a .subckt opens inside subcircuit {current.name}")
            if len(words) < 2:
                raise StandinError(f"line {index + 1}: a .subckt without a name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], index, -1)
        elif head == ".ends" and current is not None:
            current.end = index
            if current.name.lower() in found:
                raise StandinError(f"subcircuit {current.name} is defined twice")
            found[current.name.lower()] = current
            current = None
    if current is not None:
        raise StandinError(f"subcircuit {current.name} has no .ends")
    return found


def elements(lines, block):
    """[Element] of a subcircuit's body, comments and directives left out."""
    found = []
    for line in lines[block.start + 1:block.end]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise StandinError(f"element {words[0]} in {block.name} has no nodes")
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found.append(Element(words[0], positional[:-1], positional[-1], parameters))
    return found


def hierarchy(lines, blocks):
    """{lower-case name: [Element]} of cp_doubler and every subcircuit below it; an element that is
    neither a known device nor an instance of a subcircuit fails, naming it."""
    found = {}
    waiting = ["cp_doubler"]
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        found[name] = elements(lines, blocks[name])
        for element in found[name]:
            model = element.model.lower()
            if element.name[0] not in "Xx":
                raise StandinError(f"element {element.name} in {blocks[name].name} is no device that the "
                                   "stand-in knows")
            if model in blocks:
                waiting.append(model)
                continue
            if model not in MODELS and model != CAPACITOR:
                raise StandinError(f"device {element.name} in {blocks[name].name} has model {element.model}, "
                                   "which the stand-in does not know")
            if element.parameters.get("m", "1") not in ("1", "1.0"):
                raise StandinError(f"device {element.name} in {blocks[name].name} has m="
                                   f"{element.parameters['m']}, which the stand-in does not scale")
    return dict(sorted(found.items(), key=lambda item: blocks[item[0]].start))


def micrometres(element, key, where):
    if key not in element.parameters:
        raise StandinError(f"device {element.name} in {where} has no {key}=")
    try:
        return split_fingers.width(element.parameters[key], f"device {element.name} in {where}")
    except split_fingers.SplitError as error:
        raise StandinError(str(error)) from None


def fingers(element, where):
    try:
        count = int(element.parameters.get("ng", ""))
    except ValueError:
        raise StandinError(f"device {element.name} in {where} has no whole finger count ng=") from None
    if count < 1:
        raise StandinError(f"device {element.name} in {where} has ng={count}, under one finger")
    return count


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def port(block, name):
    for spelled in block.ports:
        if spelled.upper() == name:
            return spelled
    raise StandinError(f"subcircuit {block.name} has no port {name}")


# wiring budgets

def wiring_lines(lines, blocks, sizing):
    block = blocks["cp_doubler"]
    budgets = sizing.get("cp_doubler", {}).get("wiring_ff") if isinstance(sizing.get("cp_doubler"), dict) else None
    if not isinstance(budgets, dict) or not budgets:
        raise StandinError("the sizing has no [cp_doubler.wiring_ff] table")

    # collect the nets of cp_doubler
    nets = {name.upper(): name for name in block.ports}
    for element in elements(lines, block):
        nets.update({node.upper(): node for node in element.nodes})

    # match the budgets and the nets both ways
    for net, value in budgets.items():
        if net.upper() not in nets:
            raise StandinError(f"wiring budget {net} of [cp_doubler.wiring_ff] is no net of cp_doubler in the bench")
        if not number(value) or value < 0:
            raise StandinError(f"wiring budget {net} = {value!r} of [cp_doubler.wiring_ff] is not a "
                               "non-negative number of fF")
    budgeted = {net.upper() for net in budgets}
    missing = sorted(nets[upper] for upper in nets if upper not in OPEN_PORTS and upper not in budgeted)
    if missing:
        words = ("net", "runs", "has") if len(missing) == 1 else ("nets", "run", "have")
        raise StandinError(f"{words[0]} {', '.join(missing)} of cp_doubler {words[1]} between its parts but "
                           f"{words[2]} no wiring budget in [cp_doubler.wiring_ff]")

    ground = port(block, "VSS")
    return ["* wiring budgets"] + [f"Cw_{nets[net.upper()]} {nets[net.upper()]} {ground} {value:g}f"
                                   for net, value in budgets.items()]


# plate parasitics

def sized_unit(sizing, name):
    entries = sizing.get("cp_doubler", {}).get("device") if isinstance(sizing.get("cp_doubler"), dict) else None
    found = [entry for entry in entries or [] if isinstance(entry, dict) and entry.get("name") == name]
    if len(found) != 1:
        raise StandinError(f"the sizing has {len(found)} [[cp_doubler.device]] entries named {name}, not one")
    entry = found[0]
    for key in ("rows", "columns", "unit_w_um", "unit_l_um"):
        if not number(entry.get(key)) or entry[key] <= 0:
            raise StandinError(f"[[cp_doubler.device]] {name} has no positive {key}")
    return entry


def plate_lines(lines, blocks, sizing, plates):
    for side in ("bottom", "top"):
        value = plates.get(side) if isinstance(plates, dict) else None
        if not number(value) or not 0 <= value < 1:
            raise StandinError(f"the {side} plate share {value!r} is not a fraction from 0 to 1")
    core = blocks["pump_core"]
    instances = [element for element in elements(lines, blocks["cp_doubler"]) if element.model.lower() == "pump_core"]
    if len(instances) != 1:
        raise StandinError(f"cp_doubler holds {len(instances)} instances of pump_core, not one")
    if len(instances[0].nodes) != len(core.ports):
        raise StandinError(f"instance {instances[0].name} of pump_core has {len(instances[0].nodes)} nodes for "
                           f"{len(core.ports)} ports")
    outside = {inner.upper(): outer for inner, outer in zip(core.ports, instances[0].nodes)}
    ground = port(blocks["cp_doubler"], "VSS")

    found = ["* plate parasitics"]
    for name in FLYING:
        entry = sized_unit(sizing, name)
        pattern = re.compile(rf"^X{name}_\d+$", re.IGNORECASE)
        units = [element for element in elements(lines, core)
                 if element.model.lower() == CAPACITOR and pattern.match(element.name)]
        count = entry["rows"] * entry["columns"]
        if len(units) != count:
            raise StandinError(f"pump_core holds {len(units)} units of {name}, the sizing {count}")

        # check each unit against the sizing, all on one pair of nodes
        for unit in units:
            sides = (micrometres(unit, "w", "pump_core"), micrometres(unit, "l", "pump_core"))
            if not all(math.isclose(side, sized, rel_tol=1e-6)
                       for side, sized in zip(sides, (entry["unit_w_um"], entry["unit_l_um"]))):
                raise StandinError(f"unit {unit.name} of pump_core is {sides[0]:g} x {sides[1]:g} um, the sizing's "
                                   f"{name} unit {entry['unit_w_um']:g} x {entry['unit_l_um']:g} um")
        pairs = {tuple(node.upper() for node in unit.nodes) for unit in units}
        if len(pairs) != 1 or len(next(iter(pairs))) != 2:
            raise StandinError(f"the units of {name} in pump_core do not share one pair of nodes")
        top, bottom = next(iter(pairs))
        if top not in outside or bottom not in outside:
            raise StandinError(f"the plates of {name} are not both ports of pump_core")

        # Write the share as an expression of cap_carea, so it follows the corner's capacitance. The model's
        # temperature coefficients move C by under 0.04 % from -40 to 125 C and are left out.
        area = entry["unit_w_um"] * entry["unit_l_um"]
        perimeter = 2 * (entry["unit_w_um"] + entry["unit_l_um"])
        array = f"{count:g} * (cap_carea * {area:g} + {PERIMETER_F:g} * {perimeter:g})"
        for side, net in (("bottom", outside[bottom]), ("top", outside[top])):
            found.append(f"Cp_{net} {net} {ground} {{{plates[side]:.6g} * {array}}}")
    return found


# part capacitance

def part_lines(block, devices, switch_model, gate_model):
    """Drawn capacitance of each device of one subcircuit, by the sizing's rule: a gate of one-finger
    devices from its test cell, every other device from the switch model at its own width and fingers."""
    listed = []
    for element in devices:
        if element.model.lower() not in MODELS:
            continue
        if len(element.nodes) != 4:
            raise StandinError(f"device {element.name} in {block.name} has {len(element.nodes)} nodes, not D G S B")
        listed.append((element.name[1:], MODELS[element.model.lower()], micrometres(element, "w", block.name),
                       micrometres(element, "l", block.name), fingers(element, block.name), *element.nodes))
    try:
        found = sizing_parts.part_lines(listed, sizing_parts.Parts(gate_model, switch_model, ()))
    except SizingError as error:
        raise StandinError(f"{error} in {block.name}") from None
    return ["* drawn capacitance of the parts"] + found if found else []


# deck

def deck(bench_text, sizing, plates, switch_model, gate_model, leave_out=()):
    """The pump bench with its fingers split and the budget, plate and part capacitors added, less the
    kinds named in leave_out; StandinError names what cannot be used."""
    skipped = left_out(leave_out)
    lines = split_fingers.joined(bench_text)
    blocks = subcircuits(lines)
    for name in ("cp_doubler", "pump_core"):
        if name not in blocks:
            raise StandinError(f"the bench has no subcircuit {name}")
    parts = hierarchy(lines, blocks)
    if "pump_core" not in parts:
        raise StandinError("cp_doubler holds no instance of pump_core")
    if "parts" not in skipped and not (isinstance(switch_model, dict) and isinstance(gate_model, dict)):
        raise StandinError("the drawn capacitance of the parts needs a switch model and a gate model")

    # gather the lines to add before each .ends
    added = {}
    if "wiring" not in skipped:
        added.setdefault("cp_doubler", []).extend(wiring_lines(lines, blocks, sizing))
    if "plates" not in skipped:
        added.setdefault("cp_doubler", []).extend(plate_lines(lines, blocks, sizing, plates))
    if "parts" not in skipped:
        for name, devices in parts.items():
            found = part_lines(blocks[name], devices, switch_model, gate_model)
            if found:
                added.setdefault(name, []).extend(found)

    # insert the lines
    ends = {blocks[name].end: name for name in added}
    written = []
    for index, line in enumerate(lines):
        if index in ends:
            written += added[ends[index]]
        written.append(line)
    text = "\n".join(written) + "\n"

    if "split" in skipped:
        return text
    try:
        return split_fingers.split(text)
    except split_fingers.SplitError as error:
        raise StandinError(f"the bench cannot be split: {error}") from None


# runs

def corners(path=LIMITS):
    """{name: corner table} of a limits file's [[corner]] entries."""
    table = read_toml(path)
    found = {}
    for entry in table.get("corner", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise StandinError(f"{path}: a [[corner]] entry has no name")
        found[entry["name"]] = entry
    if not found:
        raise StandinError(f"{path}: no [[corner]] entries")
    return found


def header(corner):
    """The model and condition lines of one corner, as signoff writes them."""
    name = corner.get("name", "?")
    for key in ("process", "temp", "vdd"):
        if key not in corner:
            raise StandinError(f"corner {name} has no {key}")
    if not all(number(corner[key]) for key in ("temp", "vdd")):
        raise StandinError(f"corner {name}: temp and vdd must be numbers")
    process, cap, res = corner["process"], corner.get("cap", "typ"), corner.get("res", "typ")
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    title = f"* run at {process}, {corner['vdd']:g} V, {corner['temp']:g} C"
    title += "".join(f", {key} {corner[key]}" for key in ("res", "cap") if key in corner)
    return "\n".join([
        title,
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]) + "\n"


def inlined(text):
    """The deck with each .include of a project file ($ROOT) replaced by the file's lines."""
    found = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) == 2 and words[0].lower() in (".include", ".inc") and "$ROOT" in words[1]:
            path = Path(words[1].replace("$ROOT", str(ROOT)))
            if not path.is_file():
                raise StandinError(f"deck line {line_number}: {path} is missing")
            found += path.read_text().splitlines()
        else:
            found.append(line)
    return "\n".join(found) + "\n"


def figures(log, folder):
    """{figure: value} of what a run printed; a fault, a missing or a garbled figure fails."""
    try:
        return sizing_runs.parse(str(folder), log, FIGURES)
    except SizingError as error:
        raise StandinError(str(error)) from None


def run(corner, deck_text, folder):
    """{figure: value} of one ngspice run of the deck at a corner in its own folder, with the turn-off lead."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in SCRATCH:
        (folder / name).unlink(missing_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise StandinError(f"{folder}: no ngspice set-up at {kit}: PDK_ROOT must hold ihp-sg13g2")
    shutil.copy(kit, folder / ".spiceinit")
    (folder / "run.sp").write_text(header(corner) + inlined(deck_text))

    # run with the log written as ngspice prints it
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except FileNotFoundError:
        raise StandinError(f"{folder}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StandinError(f"{folder}: ngspice did not finish within {TIMEOUT} s") from None
    if not (folder / "run.log").is_file():
        raise StandinError(f"{folder}: the run left no run.log")
    if done.returncode:
        raise StandinError(f"{folder}: ngspice exited with {done.returncode}, see run.log")

    found = figures((folder / "run.log").read_text(errors="replace"), folder)
    value, reason = pump_post.lead(folder)
    if reason:
        raise StandinError(f"{folder}: no turn-off lead: {reason}")
    found[LEAD] = value
    return found


def run_corners(names, one, jobs, failures=(StandinError, OSError)):
    """({name: one(name)}, [messages]) of the corners run side by side, jobs at once; a run that raises
    one of failures leaves its message and no result."""
    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(one, name) for name in names}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except failures as error:
                errors.append(f"{name}: {error}")
    return results, errors


# command line

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise StandinError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StandinError(f"{path}: {error}") from None


def label(plates, skipped):
    return plates + "".join(f"_without_{kind}" for kind in KINDS if kind in skipped)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def figures_text(options, shares, skipped, results):
    lines = [f"# Generated by python benches/standin.py from {shown(options.bench)} and {shown(options.sizing)}; "
             "run it again, never edit.",
             f'bench = "{shown(options.bench)}"', f'sizing = "{shown(options.sizing)}"',
             f'plates = "{options.plates}"']
    if shares:
        lines.append(f"plate_shares = {{bottom = {shares['bottom']:.6g}, top = {shares['top']:.6g}}}")
    lines.append("left_out = [" + ", ".join(f'"{kind}"' for kind in KINDS if kind in skipped) + "]")
    for name, values in results.items():
        lines += ["", f"[{name}]"] + [f"{key} = {value:.6g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def models(plates, skipped):
    """(plate shares, switch model, gate model) that the deck needs, read from the committed files."""
    try:
        shares = None
        if "plates" not in skipped:
            if plates == "limits":
                shares = plate_parasitics.limits()
            else:
                found = plate_parasitics.read()
                shares = {"bottom": found.bottom, "top": found.top}
        switch_model = gate_model = None
        if "parts" not in skipped:
            switch_model = switch_parasitics.read()[1]
            gate_model = gate_parasitics.read()[1]
    except ValueError as error:
        raise StandinError(str(error)) from None
    return shares, switch_model, gate_model


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pump bench on the stand-in for the extraction: fingers "
                                                 "split, wiring budgets, plate parasitics and drawn capacitance.")
    parser.add_argument("--plates", choices=("measured", "limits"), default="measured",
                        help="plate shares from the measured file or from the primitives' limits")
    parser.add_argument("--corners", help="comma-separated corners, every corner of the limits file if left out")
    parser.add_argument("--leave-out", default="", help=f"comma-separated kinds to leave out: {', '.join(KINDS)}")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--bench", type=Path, default=BENCH, help="pump bench netlisted by xschem")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="the doubler's sizing")
    parser.add_argument("--out", type=output.folder, default=OUT, help="folder of the runs")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        skipped = left_out(word for word in options.leave_out.split(",") if word)
        table = corners()
        chosen = list(dict.fromkeys(name for name in options.corners.split(",") if name)) if options.corners \
            else list(table)
        if not chosen:
            raise StandinError("--corners names no corner")
        unknown = [name for name in chosen if name not in table]
        if unknown:
            raise StandinError(f"corner {unknown[0]} is not in {shown(LIMITS)} ({', '.join(table)})")
        if not options.bench.is_file():
            raise StandinError(f"{options.bench} is missing: make benches writes it")
        shares, switch_model, gate_model = models(options.plates, skipped)
        text = deck(options.bench.read_text(), read_toml(options.sizing), shares, switch_model, gate_model, skipped)
    except StandinError as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1

    # run the corners side by side
    folder = options.out / label(options.plates, skipped)
    print(f"stand-in {folder.name}: {len(chosen)} corners, {options.jobs} at once, in {folder}", flush=True)

    def one(name):
        print(f"  {name}: running", flush=True)
        values = run(table[name], text, folder / name)
        print(f"  {name}: efficiency {values['efficiency_pct']:.2f} %", flush=True)
        return values

    results, errors = run_corners(chosen, one, options.jobs)
    if errors:
        print(f"standin: {errors[0]}" + (f" ({len(errors) - 1} more failed)" if len(errors) > 1 else ""),
              file=sys.stderr)
        return 1

    # print and write the figures
    print(f"{'corner':<10}{'VOUT min V':>12}{'VOUT mean V':>13}{'ripple mV':>11}{'efficiency %':>14}{'lead ns':>9}")
    for name, values in results.items():
        print(f"{name:<10}{values['vout_min_v']:>12.4f}{values['vout_avg_v']:>13.4f}{values['ripple_mv']:>11.2f}"
              f"{values['efficiency_pct']:>14.2f}{values[LEAD]:>9.3f}")
    output.write_text(folder / "figures.toml", figures_text(options, shares, skipped, results))
    print(f"wrote {folder / 'figures.toml'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
