"""Net capacitance of an extracted netlist"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .extracted import NetlistError, couplings

# ground and substrate names, compared without a trailing "!"
GROUND = {"VSS", "0", "GND", "SUB", "VSUBS", "SUBSTRATE"}
SHOWN = 3  # largest couplings listed for each net


@dataclass(frozen=True)
class Net:
    name: str
    total: float  # F, every capacitor on the net
    ground: float  # F, to VSS and the substrate
    couplings: tuple  # ((net, F), ...) to every other net, largest first


def grounded(name):
    return name.upper().rstrip("!") in GROUND


def folded(pairs):
    """{(NET, NET): F} of couplings() with the names in upper case, summed again and none within a net."""
    found = {}
    for pair, farads in pairs.items():
        pair = tuple(sorted(name.upper() for name in pair))
        if pair[0] != pair[1]:
            found[pair] = found.get(pair, 0.0) + farads
    return found


def nets_of(pairs, names, where):
    """[Net] of the named nets from folded pairs. NetlistError names a net without a capacitor."""
    found = []
    for name in names:
        upper = name.upper()
        touching = {(other if first == upper else first): farads for (first, other), farads in pairs.items()
                    if upper in (first, other)}
        if not touching:
            raise NetlistError(f"{where}: net {name} has no capacitor in the extraction")
        ground = sum(farads for other, farads in touching.items() if grounded(other))
        others = sorted(((other, farads) for other, farads in touching.items() if not grounded(other)),
                        key=lambda item: (-item[1], item[0]))
        found.append(Net(upper, sum(touching.values()), ground, tuple(others)))
    return found


def nets(path, cell, names):
    """[Net] of the named nets of one subcircuit of an extracted netlist. NetlistError names a
    missing file, subcircuit or net and every line that cannot be read."""
    return nets_of(folded(couplings(path, cell)), names, f"{path} {cell}")


def listed(net, count=SHOWN):
    return ", ".join(f"{other} {farads * 1e15:.3f}" for other, farads in net.couplings[:count]) or "none"


def text(found, count=SHOWN):
    """The table as the command prints it, values in fF."""
    lines = [f"{'net':<12}{'total fF':>10}{'to VSS fF':>11}  largest couplings, fF"]
    for net in found:
        lines.append(f"{net.name:<12}{net.total * 1e15:>10.3f}{net.ground * 1e15:>11.3f}  {listed(net, count)}")
    return "\n".join(lines)


def rst(found, title=None, count=SHOWN):
    """The table as a reStructuredText list-table, for a document to include."""
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", "",
             "   * - Net", "     - Total (fF)", "     - To VSS (fF)", "     - Largest couplings (fF)"]
    for net in found:
        lines += [f"   * - {net.name}", f"     - {net.total * 1e15:.3f}", f"     - {net.ground * 1e15:.3f}",
                  f"     - {listed(net, count)}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the capacitance of nets of an extracted netlist.")
    commands = parser.add_subparsers(dest="action", required=True)
    table = commands.add_parser("table", help="total, ground and largest couplings of each named net")
    table.add_argument("netlist", type=Path, help="extracted netlist")
    table.add_argument("cell", help="subcircuit of the netlist")
    table.add_argument("nets", nargs="+", help="nets of the subcircuit")
    table.add_argument("--couplings", type=int, default=SHOWN, help="largest couplings listed for each net")
    table.add_argument("--rst", action="store_true", help="print a reStructuredText list-table")
    options = parser.parse_args(argv)
    if options.couplings < 1:
        parser.error("--couplings must be at least 1")

    try:
        found = nets(options.netlist, options.cell, options.nets)
    except (NetlistError, OSError) as error:
        print(f"net capacitance: {error}", file=sys.stderr)
        return 1
    if options.rst:
        print(rst(found, f"Net capacitance of {options.cell}", options.couplings), end="")
    else:
        print(f"net capacitance of {options.cell} in {options.netlist}")
        print(text(found, options.couplings))
    return 0


if __name__ == "__main__":
    sys.exit(main())
