"""Stress probes of a block"""

import argparse
import re
import sys
import tomllib
from itertools import combinations
from pathlib import Path

from rampcell import output

# kit MOS models: (figure, PMOS)
MODELS = {
    "sg13_hv_nmos": ("hv_max_v", False),
    "sg13_hv_pmos": ("hv_max_v", True),
    "sg13_lv_nmos": ("lv_max_v", False),
    "sg13_lv_pmos": ("lv_max_v", True),
}
FIGURES = ("hv_max_v", "lv_max_v", "well_forward_v")
TERMINALS = "dgsb"
GROUND = ("0", "gnd")
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "doubler.limits.toml"

# ngspice splits a name at any other character inside an expression (v(a-b) reads a, then b)
NET = re.compile(r"^[A-Za-z0-9_#.]+$")

# A probe whose node is missing from the run keeps this value, past every limit, because
# ngspice leaves the vector of a failed let as it was and a stale value would pass unseen.
UNREAD = 1000


class ProbeError(RuntimeError):
    """A netlist whose devices cannot be probed, or a limits file without the stress rows."""


def limits(path=LIMITS, bench="stress"):
    """{figure: the least max over the specification's rows on it}, for every stress figure."""
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"limits file {path} is missing")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise ProbeError(f"{path}: {error}") from None
    found = {}
    for row in rows:
        figure = row.get("figure", "")
        if isinstance(figure, str) and figure.startswith(f"{bench}.") and "max" in row:
            value = row["max"]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise ProbeError(f"{path}: row {row.get('name', '?')} has a max of {value!r}, not a positive number")
            name = figure.split(".", 1)[1]
            found[name] = min(found.get(name, value), float(value))
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise ProbeError(f"{path}: no row holds {', '.join(f'{bench}.{figure}' for figure in missing)} to a max")
    return found


def statements(text):
    """(line number, words) of every line, continuation lines joined to the line they continue."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and found:
            found[-1][1].extend(line[1:].split())
        else:
            found.append((number, line.split()))
    return found


def subcircuits(text):
    """{name in lower case: (ports, [(line number, words)])} and the set of global nets."""
    found, nets, current = {}, set(), None
    for number, words in statements(text):
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ProbeError(f"line {number}: .subckt without a name")
            current = words[1].lower()
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            found[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif head == ".global":
            nets.update(word.lower() for word in words[1:])
        elif current is not None and head[0] in "xm":
            found[current][1].append((number, words))
    return found, nets


def devices(text, top, instance, ports):
    """(path, model, [d, g, s, b] as the bench names the nodes) of every kit MOS device under top,
    and {model: count} of the other devices, which are not probed."""
    found, global_nets = subcircuits(text)
    if top.lower() not in found:
        raise ProbeError(f"the netlist has no .subckt {top}")
    top_ports = found[top.lower()][0]
    for net in ports:
        if not NET.match(net):
            raise ProbeError(f"bench net {net!r} cannot be named in an ngspice expression")
    if len(ports) != len(top_ports):
        raise ProbeError(f"{len(ports)} bench nets ({','.join(ports)}) for the {len(top_ports)} ports of {top}")
    kept, others = [], {}

    def walk(name, nets, path, stack):

        def node(net, where):
            key = net.lower()
            if not NET.match(key):
                raise ProbeError(f"{where}: net {net!r} cannot be named in an ngspice expression")
            if key in nets:
                return nets[key]
            if key in GROUND:
                return "0"
            if key in global_nets:
                return key
            return f"{path.lower()}.{key}"

        # take each line of the subcircuit
        for number, words in found[name][1]:
            where = f"line {number} ({words[0]})"
            nodes = [word for word in words[1:] if "=" not in word]
            kit = [index for index, word in enumerate(words) if word.lower() in MODELS]
            if kit:
                if len(kit) > 1 or kit[0] != 5 or any("=" in word for word in words[1:5]):
                    raise ProbeError(f"{where}: a kit MOS device needs exactly four nodes (d g s b) "
                                     f"before its model: {' '.join(words)}")
                kept.append((f"{path}.{words[0]}", words[5].lower(), [node(net, where) for net in words[1:5]]))
            elif nodes and nodes[-1].lower() in found:
                block = nodes[-1].lower()
                inner = found[block][0]
                if len(nodes) - 1 != len(inner):
                    raise ProbeError(f"{where}: {len(nodes) - 1} nodes for the {len(inner)} ports of {nodes[-1]}: "
                                     f"{' '.join(words)}")
                if block in stack:
                    raise ProbeError(f"{where}: {nodes[-1]} holds itself")
                walk(block, {port.lower(): node(net, where) for port, net in zip(inner, nodes[:-1])},
                     f"{path}.{words[0]}", stack | {block})
            elif nodes and nodes[-1].lower().startswith("sg13_"):
                # refused, because a kit device this script cannot name the terminals of would go unprobed
                raise ProbeError(f"{where}: {nodes[-1]} is not one of the kit MOS models this script probes: "
                                 f"{' '.join(words)}")
            else:
                model = nodes[-1] if nodes else words[0]
                others[model] = others.get(model, 0) + 1

    bench = ["0" if net.lower() in GROUND else net.lower() for net in ports]
    walk(top.lower(), dict(zip((port.lower() for port in top_ports), bench)), instance, {top.lower()})
    if not kept:
        raise ProbeError(f"{top} holds no kit MOS device ({', '.join(MODELS)})")
    return kept, others


def pairs(kept):
    """{figure: {node pair: (first node, second node, device, terminals)}}, the first device of each pair kept."""
    found = {figure: {} for figure in FIGURES}
    for path, model, nodes in kept:
        figure, pmos = MODELS[model]

        # all six terminal pairs, then the junctions to the well
        for first, second in combinations(range(4), 2):
            if nodes[first] != nodes[second]:
                key = tuple(sorted((nodes[first], nodes[second])))
                found[figure].setdefault(key, (nodes[first], nodes[second], path,
                                               f"{TERMINALS[first]}-{TERMINALS[second]}"))
        if pmos:
            for junction in (0, 2):
                if nodes[junction] != nodes[3]:
                    found["well_forward_v"].setdefault((nodes[junction], nodes[3]), (
                        nodes[junction], nodes[3], path, f"{TERMINALS[junction]}-b"))
    return found


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def control(kept, found, title, bounds):
    """The .control block of the stress figures, with every device and its nodes listed above it.

    bounds is {figure: limit in V}; every pair over its figure's limit is echoed with its value and time."""
    lines = [f"* {title}",
             f"* A probe whose node is missing from the run reads {UNREAD} V and names its device.",
             "* Each node pair is probed once, under the first device on it. Every pair over its row's limit",
             "* is echoed with its device, terminals, value and time, so a second one is never hidden.",
             "* The devices and their nodes:"]
    for path, model, nodes in kept:
        lines.append(f"* {path} {model} " + " ".join(f"{terminal}={node}" for terminal, node in zip(TERMINALS, nodes)))
    lines.append(".control")
    for figure in FIGURES:
        where = f"{figure[:-2]}_where"
        lines += ["", f"* {figure}, {len(found[figure])} pairs", f"let {figure} = 0"]
        if figure == "well_forward_v":
            lines.append(f'setcs {where} = "no junction is forward-biased"')
        else:
            lines.append(f'setcs {where} = "no pair"')
        for first, second, path, terminals in found[figure].values():
            difference = f"{voltage(first)}-{voltage(second)}"
            if figure != "well_forward_v":
                difference = f"abs({difference})"
            lines += [f"let stress_probe = {UNREAD}",
                      f"let stress_probe = vecmax({difference})",
                      f"if stress_probe > {figure}",
                      f"  let {figure} = stress_probe",
                      f'  setcs {where} = "{path} {terminals}"',
                      "end",
                      f"if stress_probe > {bounds[figure]:g}",
                      # the last time point at the pair's greatest value; -1 where the node is missing
                      "  let stress_at = -1",
                      f"  let stress_at = vecmax(time * (({difference}) ge stress_probe)) * 1e9",
                      f'  echo "stress over limit: {figure} {path} {terminals} $&stress_probe V at $&stress_at ns, '
                      f'limit {bounds[figure]:g} V"',
                      "end"]
        lines.append(f'echo "{figure}: ${where}"')
    lines += ["", f"print {' '.join(FIGURES)}", ".endc", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the .control block that prints the largest terminal "
                                                 "voltages of the hv and lv devices and the largest PMOS well "
                                                 "forward voltage after a tran of the block.")
    parser.add_argument("netlist", type=Path, help="schematic netlist of the block")
    parser.add_argument("out", type=Path, help="control block to write")
    parser.add_argument("--top", default="cp_doubler", help="subcircuit of the block")
    parser.add_argument("--instance", default="xdut", help="the block's instance in the testbench")
    parser.add_argument("--ports", default="vdd,0,clk,vout",
                        help="testbench nets on the block's ports, in port order, comma separated")
    parser.add_argument("--limits", type=Path, default=LIMITS,
                        help="specification table whose stress rows set the limits that every pair is held to")
    options = parser.parse_args(argv)
    ports = [net.strip() for net in options.ports.split(",")]

    # read the limits and the block
    try:
        bounds = limits(options.limits)
    except ProbeError as error:
        print(f"stress_probes: {error}", file=sys.stderr)
        return 1
    if not options.netlist.is_file():
        print(f"stress_probes: {options.netlist} is missing", file=sys.stderr)
        return 1
    try:
        kept, others = devices(options.netlist.read_text(), options.top, options.instance, ports)
    except ProbeError as error:
        print(f"stress_probes: {options.netlist}: {error}", file=sys.stderr)
        return 1

    # write the block whole, or keep what was there
    found = pairs(kept)
    title = f"Stress figures of {options.top} as {options.instance}, from {options.netlist.name}"
    output.write_text(options.out, control(kept, found, title, bounds))

    # report the counts
    counts = {figure: len(found[figure]) for figure in FIGURES}
    hv = sum(1 for _, model, _ in kept if MODELS[model][0] == "hv_max_v")
    each = ", ".join(f"{count} for {figure}" for figure, count in counts.items())
    print(f"wrote {options.out}: {len(kept)} MOS devices ({hv} hv, {len(kept) - hv} lv), "
          f"{sum(counts.values())} probed pairs ({each})")
    if others:
        print("not probed: " + ", ".join(f"{count} {model}" for model, count in sorted(others.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
