# rampcell

rampcell is a Python library of layout primitives for the IHP SG13G2 process. Each primitive is a `klayout.db` generator that places the kit's SG13_dev PCells and wires them, so you can draw a wide switch inside its tap and guard rings in one call and reuse a cell that has passed DRC and LVS. The first block built from the primitives is a cross-coupled charge-pump voltage doubler beside a 1.2 V core.

## Getting started

On a fresh machine, from a clone of this repository:

    make
    make test

`make` creates a Python 3.11 virtual environment under `build/venv`, installs the package into it, draws every test cell into `build/gds/`, writes every bench deck into `build/benches/`, netlists both doublers and the parts drawn so far into `build/netlists/`, and draws those parts (the pump core and the well bias) into `build/gds/`. `make test` runs the pytest suite, the ring check on every switch and gate test cell and every drawn part, the sign-off of the primitives and of the doubler, and then holds the fresh runs to what the sizing assumes: the gate and switch test cells' extraction to their drawn capacitance (`make parasitics-check`, `make switch-parasitics-check`), the capacitor array's plate parasitics to the measured values (`make plates-check`) and the pump core's pins to the extraction stand-in (`make pins-check`).

The build needs these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows over corners |
| ngspice, Magic, netgen, KLayout | simulation, extraction and the kit's DRC deck, called by `signoff` |
| xschem | the doublers' schematics, netlisted in batch with the kit's set-up |
| Python 3.11 | the package and its tests |
| the IHP SG13G2 kit | found through `PDK_ROOT`, which must hold `ihp-sg13g2` |

`signoff` is a tool that the project needs and does not ship. A run is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, so the run passes CI but is not signed off.

## Contents

| Path | Holds |
|---|---|
| `rampcell/` | the library, its kit access and the ring check (`rampcell/check/`) |
| `cells/` | the script that draws the test cells, and their SPICE schematics |
| `benches/` | the scripts that write the primitives' bench decks, the doubler's xschem testbenches (`xschem/`) and their measurement files |
| `design/doubler/` | the doubler's sizing script and its modules (`sizing_*.py`), the `sizing.toml` that it writes, the probe list, the xschem schematics (`xschem/`) and the layout script of its parts |
| `signoff/` | sign-off configurations, the locked limits files and the pending list |
| `tests/` | pytest tests, with the scripts that draw their layouts in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the user guide of the primitives and the doubler, the doubler's sizing, the efficiency study and the design review table |

The limits files in `signoff/` are copies of the locked specification. `make lock` copies them again with the command that `signoff help project` gives. They are never edited here.

## Other targets

| Target | Does |
|---|---|
| `make signoff` | runs `signoff run signoff/primitives.toml` and then `signoff run signoff/doubler.toml` |
| `make rings` | runs the ring check on the switch, gate and route test cells and on the doubler's drawn parts |
| `make layout` | draws the doubler's parts from `sizing.toml` into `build/gds/` |
| `make pins` | prints the capacitance on each pin of the pump core's last extraction |
| `make pictures` | renders the drawn parts into `doc/images/`, named by the committed revision that drew them |
| `make netlists` | netlists both doublers with xschem and holds each netlist to `sizing.toml` |
| `make compare` | runs the pump bench on the schematic and on the extraction stand-in at tt and ss_hot, and holds to them the sizing's figures as the schematic has the block and with the measured plates |
| `make standin` | runs the pump bench on the extraction stand-in (split fingers, wiring budgets, plate parasitics, each part's drawn capacitance) at every corner; `PLATES=limits` puts the plates at the rows' limits |
| `make reverse` | runs the pump bench at ss_hot and ff_cold and prints the greatest current that each charge switch passes back into VDD while the bottom plates share; `STANDIN=1` runs it on the extraction stand-in |
| `make parasitics` | writes `design/doubler/gate_parasitics.toml`, the gate test cells' drawn capacitance that the sizing reads, from the extraction of the last `signoff run signoff/primitives.toml` |
| `make switch-parasitics` | writes `design/doubler/switch_parasitics.toml`, the switch test cells' drawn capacitance per finger and width, from the same extraction |
| `make plates` | writes `design/doubler/plate_parasitics.toml`, the capacitor array's worst-corner plate parasitics from the last primitives run, which the sizing takes times 1.5 |
| `make schematics` | draws the doublers' schematics again from `sizing.toml`, where a count of cells, stages or units changed |
| `make sizing` | sizes both doublers with ngspice and rewrites `design/doubler/sizing.toml`, `doc/sizing_tables.rst` and `doc/doubler_sizes.rst` (`JOBS=N` runs N simulations side by side) |
| `make bench` | times the generators and counts their shapes; gates nothing |
| `make budget` | prints the CPU time of one run of each doubler bench at ss_hot, on the schematic and with every finger a device of its own; gates nothing |
| `make clean` | removes `build/` |
