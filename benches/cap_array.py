"""Capacitance bench of the cap array test cell"""

import argparse
import sys

from rampcell import output

CELL = "test_cap_array"
FREQUENCY = 1e6  # Hz

# A netlist without plate parasitics, such as the schematic, has no figure to
# give. It prints this share, past both rows, rather than a zero that passes.
PAST = 100  # %

# Two copies of the cell, each with one plate driven and every other
# terminal held by its own source, whose current gives the coupling to it.
# The plates sit at their bias in the pump, the bottom plate at VDD and the
# top plate at 2 VDD. VSS is the substrate through the cell's ptap ring.
DECK = f"""\
* cap_array: {CELL} between PLUS and MINUS, and each plate to the substrate
Xbottom plus_b minus_b vss_b {CELL}
Vplus_b plus_b 0 dc {{2 * vdd}} ac 0
Vminus_b minus_b 0 dc {{vdd}} ac 1
Vvss_b vss_b 0 dc 0 ac 0
Xtop plus_t minus_t vss_t {CELL}
Vplus_t plus_t 0 dc {{2 * vdd}} ac 1
Vminus_t minus_t 0 dc {{vdd}} ac 0
Vvss_t vss_t 0 dc 0 ac 0
.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let omega = 2 * pi * {FREQUENCY:g}
let c_f = imag(i(Vplus_b)) / omega
let bottom_f = imag(i(Vvss_b)) / omega
let top_f = imag(i(Vvss_t)) / omega
let c_pf = c_f * 1e12
let bottom_parasitic_pct = 100 * bottom_f / c_f
let top_parasitic_pct = 100 * top_f / c_f
if bottom_f le 0
  let bottom_parasitic_pct = {PAST}
  echo bottom_parasitic_pct: no capacitance from MINUS to the substrate in this netlist, printed past the row
end
if top_f le 0
  let top_parasitic_pct = {PAST}
  echo top_parasitic_pct: no capacitance from PLUS to the substrate in this netlist, printed past the row
end
print c_pf
print bottom_parasitic_pct
print top_parasitic_pct
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the cap array bench deck.")
    parser.add_argument("--out", type=output.folder, default="build/benches", help="folder of the decks")
    options = parser.parse_args(argv)
    path = options.out / "cap_array.sp"
    output.write_text(path, DECK)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
