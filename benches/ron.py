"""On-resistance benches of the switch test cells"""

import argparse
import sys

from rampcell import output

# Each switch is biased as it sits in the pump, with 10 mV across its channel
# from drain to source. Voltages are ngspice expressions of the corner's vdd.
BENCHES = {
    "ron_hv_nmos": {
        "cell": "test_switch_hv_nmos",
        "about": "hv NMOS charge switch: gate at 2 VDD, source at VDD, body at VSS",
        "gate": "2 * vdd", "source": "vdd", "body": "0", "guard": "2 * vdd",
    },
    "ron_hv_pmos": {
        "cell": "test_switch_hv_pmos",
        "about": "hv PMOS output switch: gate at VSS, source and well at 2 VDD",
        "gate": "0", "source": "2 * vdd", "body": "2 * vdd", "guard": "0",
    },
    "ron_lv_nmos": {
        "cell": "test_switch_lv_nmos",
        "about": "lv NMOS bottom-plate pull-down: gate at VDD, source and body at VSS",
        "gate": "vdd", "source": "0", "body": "0", "guard": "vdd",
    },
    "ron_lv_pmos": {
        "cell": "test_switch_lv_pmos",
        "about": "lv PMOS bottom-plate pull-up: gate at VSS, source and body at VDD",
        "gate": "0", "source": "vdd", "body": "vdd", "guard": "0",
    },
}
SWING = 0.01  # V across the channel


def deck(name):
    """The ngspice deck of one bench."""
    bench = BENCHES[name]
    # an NMOS drain sits above its source, a PMOS drain below
    sign = "+" if "nmos" in name else "-"
    return "\n".join([
        f"* {name}: {bench['about']}",
        f"Xdut d g s b gr {bench['cell']}",
        f"Vd d 0 {{{bench['source']} {sign} {SWING}}}",
        f"Vg g 0 {{{bench['gate']}}}",
        f"Vs s 0 {{{bench['source']}}}",
        f"Vb b 0 {{{bench['body']}}}",
        f"Vgr gr 0 {{{bench['guard']}}}",
        ".control",
        "op",
        f"let ron_ohm = {SWING} / abs(i(Vd))",
        "print ron_ohm",
        ".endc",
        ".end",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the on-resistance bench decks.")
    parser.add_argument("--out", type=output.folder, default="build/benches", help="folder of the decks")
    options = parser.parse_args(argv)
    for name in BENCHES:
        path = options.out / f"{name}.sp"
        output.write_text(path, deck(name))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
