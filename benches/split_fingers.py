"""Split fingers of a netlist"""

import argparse
import re
import sys
from pathlib import Path

from rampcell import output

NUMBER = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)$")


class SplitError(RuntimeError):
    """A netlist line that cannot be split."""


def joined(text):
    """Lines of a SPICE netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def width(value, where):
    found = NUMBER.match(value)
    if not found:
        raise SplitError(f"{where}: width {value!r} is not a number in um")
    return float(found.group(1)) * (1.0 if found.group(2) else 1e6)


def split(text):
    """The netlist with every device of ng=N written as N devices of one finger each."""
    found = []
    devices = 0
    for number, line in enumerate(joined(text), start=1):
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not words or not words[0][0] in "Xx" or "ng" not in parameters:
            found.append(line)
            continue
        devices += 1
        where = f"line {number} ({words[0]})"
        try:
            fingers = int(parameters["ng"])
        except ValueError:
            raise SplitError(f"{where}: ng={parameters['ng']!r} is not a whole number") from None
        if fingers < 1:
            raise SplitError(f"{where}: ng={fingers} is under one finger")
        if "w" not in parameters:
            raise SplitError(f"{where}: a device with fingers has no w=")
        each = width(parameters["w"], where) / fingers
        nodes = [word for word in words[1:] if "=" not in word]
        kept = [word for word in words[1:] if "=" in word and word.split("=", 1)[0] not in ("w", "ng")]
        for finger in range(1, fingers + 1):
            name = words[0] if fingers == 1 else f"{words[0]}_f{finger}"
            found.append(" ".join([name] + nodes + [f"w={each:.6g}u", "ng=1"] + kept))
    if not devices:
        raise SplitError("the netlist holds no device with a finger count (ng=)")
    return "\n".join(found) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a netlist with every multi-finger device as single fingers, "
                                                 "as Magic extracts them.")
    parser.add_argument("netlist", type=Path, help="netlist to read")
    parser.add_argument("out", type=Path, help="netlist to write")
    options = parser.parse_args(argv)
    if not options.netlist.is_file():
        print(f"split_fingers: {options.netlist} is missing", file=sys.stderr)
        return 1
    try:
        text = split(options.netlist.read_text())
    except SplitError as error:
        print(f"split_fingers: {options.netlist}: {error}", file=sys.stderr)
        return 1
    output.write_text(options.out, text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
