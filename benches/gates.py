"""Threshold and delay benches of the gate test cells"""

import argparse
import sys
import tomllib
from pathlib import Path

from rampcell import output

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "doubler" / "sizing.toml"
MODELS = {"lv_nmos": "sg13_lv_nmos", "lv_pmos": "sg13_lv_pmos"}
EDGE = "0.2n"  # as the clock's edges
MISSING = 1000  # ns, printed for an edge that never comes
SWEEP_STEP = "20u"  # V, the threshold sweep's step

# measures that an edge that never comes leaves unset, which signoff/primitives.toml lists
MAY_FAIL = ["in_edge", "out_edge", "threshold_v"]


class BenchError(RuntimeError):
    """A sizing file that the gate benches cannot be written from."""


def devices(path=SIZING):
    """{name: (kind, w, l, fingers)} of cp_doubler's lv devices in the sizing file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"sizing file {path} is missing")
    try:
        entries = tomllib.loads(path.read_text())["cp_doubler"]["device"]
        return {entry["name"]: (entry["kind"], float(entry["w_um"]), float(entry["l_um"]), int(entry["fingers"]))
                for entry in entries if entry.get("kind") in MODELS}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: no usable [[cp_doubler.device]] entries ({error})") from None


def copy(name, node_in, node_out, sizes, prefix):
    """One of the block's inverters as kit devices, with its sizes from the sizing file."""
    lines = []
    for channel, supply in (("N", "0"), ("P", "vdd")):
        key = f"{prefix}_{channel}"
        if key not in sizes:
            raise BenchError(f"the sizing file has no device {key}")
        kind, w, l, fingers = sizes[key]
        lines.append(f"X{name}_{channel} {node_out} {node_in} {supply} {supply} {MODELS[kind]} "
                     f"w={w:g}u l={l:g}u ng={fingers}")
    return lines


def edge(label, node_in, sense_in, node_out, sense_out, after):
    """Control lines printing delay_ns of one edge, from the input through VDD/2 to the output through it."""
    return ["let in_edge = -1", "let out_edge = -1",
            f"meas tran in_edge when v({node_in})=$half {sense_in}=1 td={after}",
            "let from = max(in_edge, 0)",
            f"meas tran out_edge when v({node_out})=$half {sense_out}=1 td=$&from",
            f"let delay_ns = {MISSING}",
            "if in_edge > 0 and out_edge > in_edge",
            "  let delay_ns = (out_edge - in_edge) * 1e9",
            "else",
            f'  echo "delay_ns: the {label} of Y never came, so it is printed as {MISSING}"',
            "end",
            f'echo "delay_ns: {label} of Y"',
            "print delay_ns"]


def threshold(source, node_in):
    """Control lines printing threshold_v, the input voltage where Y crosses VDD/2 in a DC sweep.

    The sweep's step is fine, because the input is driven through a copy of the gate before it,
    whose gain is high where the gate under test switches. At 1 mV steps the input jumped by tens
    of mV between points there, and the interpolated threshold of the delay cell read 8 mV low."""
    return [f"dc {source} 0 $vdd_v {SWEEP_STEP}",
            "let threshold_v = -1",
            f"meas dc threshold_v find v({node_in}) when v(y)=$half",
            "if threshold_v < 0",
            '  echo "threshold_v: Y never crossed VDD/2 in the sweep, so it is printed as -1"',
            "end",
            "print threshold_v"]


def start():
    # keep the supply as variables, because each analysis starts a plot of its own
    return [".control", "set num_threads=1", "op", "let vdd_v = v(vdd)", "let half_v = vdd_v / 2",
            'set vdd_v = "$&vdd_v"', 'set half = "$&half_v"']


def inverter_deck(sizes):
    """test_inverter between copies of the delay cells before and after it in the line."""
    lines = ["* inverter bench: the second delay cell of a bottom-plate driver's line, between its neighbours",
             "Xdut a y vdd 0 test_inverter", "Vdd vdd 0 {vdd}",
             f"Vin in 0 pulse(0 {{vdd}} 10n {EDGE} {EDGE} 20n 40n)"]
    lines += copy("before", "in", "a", sizes, "DL1_01") + copy("after", "y", "next", sizes, "DL1_03")
    lines += start() + ["tran 10p 60n"]
    lines += edge("fall", "a", "rise", "y", "fall", "5n") + edge("rise", "a", "fall", "y", "rise", "5n")
    lines += threshold("Vin", "a") + [".endc", ".end", ""]
    return "\n".join(lines)


def nor2_deck(sizes):
    """test_nor2 as the phase NOR NO1: A from the clock, B through a gate-sized inverter, into NO1's loads."""
    lines = ["* nor2 bench: the phase NOR NO1, its fall from A and its rise from B, into NO1's loads",
             "Xdut a b y vdd 0 test_nor2", "Vdd vdd 0 {vdd}",
             "Va a 0 pwl(0 0 5n 0 5.2n {vdd} 12n {vdd} 12.2n 0)",
             "Vbin bin 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 15n 0 15.2n {vdd})",
             # wire from the clock driver to the bottom-plate driver, the wiring budget of D1
             "Cwire y 0 40f"]
    lines += copy("other", "bin", "b", sizes, "DT2D")
    lines += copy("dead", "y", "load_1", sizes, "DT1A") + copy("phase", "y", "load_2", sizes, "PI1")
    lines += copy("line", "y", "load_3", sizes, "DL1_01")
    lines += start() + ["tran 5p 25n"]
    lines += edge("fall", "a", "rise", "y", "fall", "1n") + edge("rise", "b", "fall", "y", "rise", "1n")
    lines += threshold("Va", "a") + [".endc", ".end", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the threshold and delay bench decks of the gate test cells.")
    parser.add_argument("--out", type=output.folder, default="build/benches", help="folder of the decks")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="sizing file of the doubler")
    options = parser.parse_args(argv)
    try:
        sizes = devices(options.sizing)
        decks = {"inverter": inverter_deck(sizes), "nor2": nor2_deck(sizes)}
    except BenchError as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    for name, text in decks.items():
        path = options.out / f"{name}.sp"
        output.write_text(path, text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
