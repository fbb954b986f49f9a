# rampcell build, tests and sign-off

PYTHON ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

# Import the package from this tree, not from where the venv was installed.
# signoff builds its faults in a copy of the project, whose venv still points here.
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

CELLS := test_switch_hv_nmos test_switch_hv_pmos test_switch_lv_nmos test_switch_lv_pmos \
	test_switch_lv_nmos_0p15 test_switch_hv_pmos_0p30 test_switch_lv_pmos_0p42 test_switch_hv_nmos_0p44 \
	test_tap_ring_p test_tap_ring_n test_cap_array test_inverter test_nor2 test_route
BENCHES := ron_hv_nmos ron_hv_pmos ron_lv_nmos ron_lv_pmos cap_array inverter nor2

JOBS ?= $(shell nproc)

GDS := $(CELLS:%=build/gds/%.gds)
DECKS := $(BENCHES:%=build/benches/%.sp)

XBENCHES := pump startup levelshift loadstep stress
XBENCH_DECKS := $(XBENCHES:%=build/benches/%.sp)

BLOCKS := cp_doubler cp_latch_doubler
XSCHEM_DIR := design/doubler/xschem
SCHEMATICS := $(wildcard $(XSCHEM_DIR)/*.sch $(XSCHEM_DIR)/*.sym)
NETLISTS := $(BLOCKS:%=build/netlists/%.spice)

# the doubler's parts drawn so far, each a cell of its own with its sub-schematic's netlist
PARTS := pump_core well_bias
PART_GDS := $(PARTS:%=build/gds/%.gds)
PART_NETLISTS := $(PARTS:%=build/netlists/%.spice)

RING_CELLS := $(filter test_switch_% test_inverter test_nor2 test_route,$(CELLS)) $(PARTS)

# xschem in batch with the kit's set-up; its own HOME, since it needs a .xschem folder there
XSCHEM_BATCH = HOME=$(CURDIR)/build/xschem/home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschemrc

.PHONY: all venv cells benches layout sizing schematics netlists compare standin reverse test pytest rings signoff parasitics \
	parasitics-check plates plates-check switch-parasitics switch-parasitics-check pins pins-check pictures bench budget \
	lock clean

all: cells benches netlists layout

venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

cells: $(GDS)

# one run draws every test cell
# the gate test cells take their sizes from the doubler's sizing
$(GDS) &: $(STAMP) cells/draw_cells.py $(wildcard rampcell/*.py) design/doubler/sizing.toml
	$(PY) cells/draw_cells.py --out build/gds

benches: $(DECKS) $(XBENCH_DECKS) build/benches/stress_probes.control

$(DECKS) &: $(STAMP) benches/ron.py benches/cap_array.py benches/gates.py design/doubler/sizing.toml
	$(PY) benches/ron.py --out build/benches
	$(PY) benches/cap_array.py --out build/benches
	$(PY) benches/gates.py --out build/benches

# doubler sizing; its outputs are committed, so it runs only when asked
sizing: $(STAMP)
	$(PY) design/doubler/sizing.py --jobs $(JOBS)

# the sizing's figures as the schematic has the block against the schematic, and with the measured
# plates against the extraction stand-in, at tt and ss_hot
compare: all
	$(PY) design/doubler/compare.py

# the pump bench on the extraction stand-in at every corner; PLATES=limits for the rows' limits
PLATES ?= measured
standin: all
	$(PY) benches/standin.py --plates $(PLATES) --jobs $(JOBS)

# the charge switches' reverse current while the bottom plates share, at ss_hot and ff_cold; STANDIN=1 on the stand-in
reverse: all
	$(PY) benches/reverse_current.py --jobs $(JOBS) $(if $(STANDIN),--standin)

# redraw the schematics where the sizing changed a count of cells, stages or units
schematics: $(STAMP)
	$(PY) $(XSCHEM_DIR)/schematics.py draw

netlists: $(NETLISTS) $(PART_NETLISTS)

layout: $(PART_GDS)

# one run draws every part from the sizing
$(PART_GDS) &: $(STAMP) design/doubler/layout.py $(wildcard rampcell/*.py) design/doubler/sizing.toml
	$(PY) design/doubler/layout.py --out build/gds

.SECONDARY: $(BLOCKS:%=build/xschem/%_sizes.tcl)

build/xschem/%_sizes.tcl: design/doubler/sizing.toml $(XSCHEM_DIR)/schematics.py $(STAMP)
	$(PY) $(XSCHEM_DIR)/schematics.py sizes $* $@

build/netlists/%.spice: build/xschem/%_sizes.tcl $(SCHEMATICS)
	mkdir -p build/xschem/home/.xschem build/netlists
	rm -f $@
	cd $(XSCHEM_DIR) && $(XSCHEM_BATCH) --tcl 'set undo_type memory; set top_is_subckt 1; source $(CURDIR)/$<' \
	  -o $(CURDIR)/build/netlists $*.sch > $(CURDIR)/build/xschem/$*.out 2>&1
	! grep -i "error\|not found" build/xschem/$*.out
	$(PY) $(XSCHEM_DIR)/schematics.py check $* $@

# a part's netlist, written by xschem from its sub-schematic with cp_doubler's sizes
$(PART_NETLISTS): build/netlists/%.spice: build/xschem/cp_doubler_sizes.tcl $(SCHEMATICS)
	mkdir -p build/xschem/home/.xschem build/netlists
	rm -f $@
	cd $(XSCHEM_DIR) && $(XSCHEM_BATCH) --tcl 'set undo_type memory; set top_is_subckt 1; source $(CURDIR)/$<' \
	  -o $(CURDIR)/build/netlists $*.sch > $(CURDIR)/build/xschem/$*.out 2>&1
	! grep -i "error\|not found" build/xschem/$*.out
	$(PY) $(XSCHEM_DIR)/schematics.py resolved $@

# the stress bench's probe lines, for every device of the block's schematic
build/benches/stress_probes.control: build/netlists/cp_doubler.spice benches/stress_probes.py signoff/doubler.limits.toml
	$(PY) benches/stress_probes.py $< $@

build/xschem/bench.tcl: design/doubler/sizing.toml $(XSCHEM_DIR)/schematics.py $(STAMP)
	$(PY) $(XSCHEM_DIR)/schematics.py bench $@

# the doubler's testbenches, netlisted with cp_doubler's sizes and the benches' own set-up, so
# each deck's copies of the block's subcircuits carry real sizes and run without signoff's cells
build/benches/%.sp: benches/xschem/%.sch build/xschem/bench.tcl build/xschem/cp_doubler_sizes.tcl $(SCHEMATICS)
	mkdir -p build/xschem/home/.xschem build/benches
	rm -f $@
	cd benches/xschem && $(XSCHEM_BATCH) --tcl 'set undo_type memory; source $(CURDIR)/build/xschem/cp_doubler_sizes.tcl; source $(CURDIR)/build/xschem/bench.tcl' \
	  -o $(CURDIR)/build/benches -N $*.sp $*.sch > $(CURDIR)/build/xschem/$*.out 2>&1
	! grep -i "error\|not found" build/xschem/$*.out
	test -s $@
	$(PY) $(XSCHEM_DIR)/schematics.py resolved $@

test: pytest rings signoff parasitics-check plates-check switch-parasitics-check pins-check

pytest: all
	$(PY) -m pytest -v

# ring check on every switch and gate test cell and every part of the doubler drawn so far; a tap
# ring's cell has no guard ring by design
rings: cells layout
	@status=0; for cell in $(RING_CELLS); do \
	  $(PY) -m rampcell.check.rings build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/doubler.toml

# the gate test cells' fresh extraction, never over the drawn capacitance that the sizing holds
parasitics-check: signoff
	$(PY) -m rampcell.check.gate_parasitics check

# write that capacitance again from the extraction of the last primitives run on this revision
parasitics: $(STAMP)
	$(PY) -m rampcell.check.gate_parasitics write \
	  --run "signoff run signoff/primitives.toml on $$(git rev-parse --short HEAD)"

# the capacitor array's fresh plate parasitics, never over the measured values that the sizing holds
plates-check: signoff
	$(PY) -m rampcell.check.plate_parasitics check

plates: $(STAMP)
	$(PY) -m rampcell.check.plate_parasitics write \
	  --run "signoff run signoff/primitives.toml on $$(git rev-parse --short HEAD)"

# the switch test cells' fresh extraction, never over the drawn capacitance that the sizing scales
switch-parasitics-check: signoff
	$(PY) -m rampcell.check.switch_parasitics check

switch-parasitics: $(STAMP)
	$(PY) -m rampcell.check.switch_parasitics write \
	  --run "signoff run signoff/primitives.toml on $$(git rev-parse --short HEAD)"

# the pump core's extracted pins, never over the stand-in's capacitance of the part unless listed as pending
pins-check: signoff
	$(PY) -m rampcell.check.pin_capacitance check

# the capacitance on each net of the pump core's last extraction
PUMP_NETS := B1 B2 N1 N2 G1 G2 VOUT
pins: $(STAMP)
	$(PY) -m rampcell.check.net_capacitance table build/signoff/doubler/netlists/pump_core.spice pump_core $(PUMP_NETS)

# pictures of the parts for the guide, from the built GDS, named by the revision that drew them
pictures: layout
	$(PY) design/doubler/pictures.py --out doc/images $(PARTS)

bench: $(STAMP)
	$(PY) cells/benchmark.py

# CPU time of one run of each doubler bench, on the schematic and with its fingers split
budget: netlists benches
	$(PY) benches/cpu_budget.py

# copy the locked files with the command that signoff gives for it
lock:
	$(SHELL) -c "$$(signoff help project | grep -o 'rsync [^)]*')"

clean:
	rm -rf build

# print a variable, for tests
print-%:
	@echo $($*)
