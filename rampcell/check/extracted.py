"""Capacitance of an extracted netlist"""

import re
from pathlib import Path

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnum]?)(?:[fF])?$")


class NetlistError(ValueError):
    """An extracted netlist whose capacitors cannot be read."""


def value(text, where):
    """A SPICE number in farads, such as 4.6e-16 or 0.46f; NetlistError naming where it stands."""
    found = NUMBER.match(text.lower())
    if not found:
        raise NetlistError(f"{where}: {text!r} is no capacitance")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def net(name):
    """The net of a piece: an rc extraction names a net's other pieces NET__something."""
    return name.split("__")[0]


def couplings(path, cell):
    """{(net, net): F} of every capacitor inside one subcircuit, each pair in sorted order and summed
    over the capacitors and pieces between the two nets. NetlistError names a missing file or
    subcircuit and every line that it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"extracted netlist {path} is missing")
    inside, found, seen, previous = False, {}, False, ""
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()

        # the subcircuit's bounds
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue

        # capacitors, summed between two nets; a piece's own capacitor adds nothing
        if head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{where}: a capacitor needs a name, two nets and a value: {line.strip()!r}")
            farads = value(words[3], where)
            if farads < 0:
                raise NetlistError(f"{where}: negative capacitance {words[3]}")
            pair = tuple(sorted((net(words[1]), net(words[2]))))
            if pair[0] != pair[1]:
                found[pair] = found.get(pair, 0.0) + farads
        elif head.startswith("+") and previous.startswith("c"):
            raise NetlistError(f"{where}: a capacitor continued on a second line: {line.strip()!r}")
        previous = head
    if not seen:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    return found


def totals(pairs):
    """{net: F}, every capacitor counted on both of its nets."""
    found = {}
    for pair, farads in pairs.items():
        for name in pair:
            found[name] = found.get(name, 0.0) + farads
    return found
