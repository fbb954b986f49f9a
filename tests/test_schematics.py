"""Doubler schematics and their netlists"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import sizing_decks
import sizing_runs
import sizing_spec
from cases import nest_cases
from conftest import ROOT, load
from rampcell.switch import switch

schematics = load("design/doubler/xschem/schematics.py")
nest = load("design/doubler/nest.py")

CASES = ROOT / "tests" / "cases" / "netlists"
XSCHEM = ROOT / "design" / "doubler" / "xschem"
NETLISTS = ROOT / "build" / "netlists"


def netlist(block):
    path = NETLISTS / f"{block}.spice"
    assert path.is_file(), f"{path} is missing: make netlists writes it"
    return path.read_text()


def write_netlist(sizing_path, block, folder):
    """The block's netlist from another sizing file, with xschem as make netlists runs it."""
    sizes = folder / f"{block}_sizes.tcl"
    assert schematics.main(["--sizing", str(sizing_path), "sizes", block, str(sizes)]) == 0
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    done = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc", "--tcl",
         f"set undo_type memory; set top_is_subckt 1; source {sizes}", "-o", str(folder), f"{block}.sch"],
        cwd=XSCHEM, capture_output=True, text=True, env={**os.environ, "HOME": str(home), "PDK": "ihp-sg13g2"})
    assert "error" not in (done.stdout + done.stderr).lower()
    return (folder / f"{block}.spice").read_text()


# drawing

def test_committed_schematics_are_those_of_the_sizing():
    table = schematics.read_sizing()
    for name, text in schematics.drawn(table).items():
        assert (XSCHEM / name).read_text() == text, f"{name} differs: run make schematics"


def test_probe_nets_are_named_in_both_blocks():
    names = schematics.probes()
    assert names == ["B1", "B2", "D1", "D2", "G1", "G2", "N1", "N2", "P1", "P2", "W1", "W2"]
    for block in schematics.BLOCKS:
        top = " ".join(" ".join(words) for words in schematics.subcircuits(netlist(block))[block][1])
        missing = [name for name in names if not re.search(rf"\b{name}\b", top)]
        expected = [] if block == "cp_doubler" else ["G1", "G2", "P1", "P2"]
        assert missing == expected, f"{block} does not name {missing} at its top"


# netlists against the sizing

@pytest.mark.parametrize("block", schematics.BLOCKS)
def test_netlist_holds_exactly_the_sized_devices(block):
    assert schematics.compare(netlist(block), schematics.read_sizing(), block) == []


@pytest.mark.parametrize("block", schematics.BLOCKS)
def test_ports_of_symbol_and_netlist(block):
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", (XSCHEM / f"{block}.sym").read_text(), re.MULTILINE)
    assert tuple(pins) == schematics.PORTS == ("VDD", "VSS", "CLK", "VOUT")
    assert schematics.ports(netlist(block), block) == schematics.PORTS


def test_case_that_matches():
    table = schematics.read_sizing(CASES / "sizing.toml")
    assert schematics.compare((CASES / "match.spice").read_text(), table, "cp_doubler") == []


@pytest.mark.parametrize("case, expected", [
    ("size", ["sg13_hv_pmos w=10u l=0.5u ng=1: 1 in the netlist, 0 in the sizing file",
              "sg13_hv_pmos w=10u l=0.5u ng=10: 0 in the netlist, 1 in the sizing file"]),
    ("missing", ["sg13_hv_nmos w=50u l=0.6u ng=10: 0 in the netlist, 1 in the sizing file"]),
    ("extra", ["sg13_hv_pmos w=10u l=0.5u ng=10: 2 in the netlist, 1 in the sizing file"]),
])
def test_cases_that_differ(case, expected):
    table = schematics.read_sizing(CASES / "sizing.toml")
    assert schematics.compare((CASES / f"{case}.spice").read_text(), table, "cp_doubler") == expected


def test_case_with_m_on_an_own_subcircuit():
    table = schematics.read_sizing(CASES / "sizing.toml")
    with pytest.raises(schematics.SchematicError, match="m= on the project's own subcircuit half"):
        schematics.compare((CASES / "multiplied.spice").read_text(), table, "cp_doubler")


def test_check_command_fails_on_ports_and_sizes():
    def check(case):
        return subprocess.run([sys.executable, str(XSCHEM / "schematics.py"), "--sizing", str(CASES / "sizing.toml"),
                               "check", "cp_doubler", str(CASES / f"{case}.spice")],
                              capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert check("match").returncode == 0
    assert "ports VDD CLK VSS VOUT, not VDD VSS CLK VOUT" in check("ports").stderr
    assert check("size").returncode == 1
    missing = check("nothing")
    assert missing.returncode == 1 and "is missing" in missing.stderr


def test_bad_sizing_file(tmp_path):
    assert schematics.main(["--sizing", str(tmp_path / "nothing.toml"), "draw", "--out", str(tmp_path)]) == 1
    garbled = tmp_path / "garbled.toml"
    garbled.write_text((CASES / "sizing.toml").read_text().replace("w_um = 50.0", 'w_um = "wide"'))
    with pytest.raises(schematics.SchematicError, match="MN1: missing or garbled size"):
        schematics.tcl(schematics.read_sizing(garbled), "cp_doubler")


def test_twin_devices_must_agree(tmp_path):
    table = schematics.read_sizing()
    twins = [device for device in table["cp_doubler"]["device"] if device["name"] == "MN2"]
    twins[0]["w_um"] += 5
    with pytest.raises(schematics.SchematicError, match="MN2 differs from its twin"):
        schematics.sizes(table, "cp_doubler")


# a planted cut of the output switch reaches the netlist

def test_output_switch_cut_tenfold_reaches_the_netlist(tmp_path):
    text = (ROOT / "design" / "doubler" / "sizing.toml").read_text()
    width = schematics.read_sizing()["cp_doubler"]["sizes"]["output_switch_w_um"]
    cut, count = re.subn(rf'(name = "MP[12]"\npart = "pump core"\nkind = "hv_pmos"\n)w_um = {width:g}\.0\nl_um = 0\.5\n'
                         r'fingers = 10', rf"\g<1>w_um = {width / 10:g}\nl_um = 0.5\nfingers = 1", text)
    assert count == 2
    copy = tmp_path / "sizing.toml"
    copy.write_text(cut)
    switches = [line for line in write_netlist(copy, "cp_doubler", tmp_path).splitlines() if line.startswith("XMP")]
    assert len(switches) == 2
    assert all(f"w={width / 10:g}u l=0.5u ng=1 " in line for line in switches)
    assert switch("hv_pmos", width / 10, 0.5, 1).name


# the nest in a quick transient

def test_nest_check_on_its_cases(tmp_path):
    for name, text, nested in (("nested", nest_cases.NESTED, 0), ("reversed", nest_cases.REVERSED, 1)):
        path = tmp_path / f"{name}.dat"
        path.write_text(text)
        arguments = [str(path), "--vdd", str(nest_cases.VDD), "--vth", str(nest_cases.VTH)]
        assert nest.main(arguments) == nested, name


def test_plates_that_share_make_one_phase_each_with_the_lead_of_plain_plates(tmp_path):
    found = {}
    for name, text in (("plain", nest_cases.NESTED), ("shared", nest_cases.SHARED)):
        path = tmp_path / f"{name}.dat"
        path.write_text(text)
        times, columns = nest.read_table(path)
        found[name] = [nest.switch_nest(times, columns[f"B{index}"], columns[f"G{index}"], columns["VOUT"],
                                        nest_cases.VDD, nest_cases.VTH) for index in (1, 2)]
    for plain, shared in zip(found["plain"], found["shared"]):
        # the shared plate crosses half VDD three or more times at each stop, yet makes one phase a period
        assert len(shared) == len(plain) >= 3
        for (plain_rise, plain_on, plain_lead), (shared_rise, shared_on, shared_lead) in zip(plain, shared):
            assert shared_lead == pytest.approx(plain_lead, abs=0.1e-9)
            # the rise is the last upward crossing of half VDD at the stop, 1.775 ns into the plate's half,
            # and the gate turns on at the same time as with plain plates
            assert shared_rise % (nest_cases.PERIOD / 2) == pytest.approx(1.775e-9, abs=0.03e-9)
            assert shared_rise + shared_on == pytest.approx(plain_rise + plain_on, abs=0.03e-9)
    # a plate that never reaches PLATE_UP of VDD makes no phase
    times = [index * 1e-9 for index in range(60)]
    assert nest.plate_phases(times, [0.0 if index % 20 < 10 else 0.7 for index in range(60)], 1.2) == []


def test_nest_check_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0 1 2\n")
    assert nest.main([str(path), "--vdd", "1.2", "--vth", "0.6"]) == 2
    assert nest.main([str(tmp_path / "nothing.dat"), "--vdd", "1.2", "--vth", "0.6"]) == 2


def test_gate_phases_nest_in_a_quick_transient(tmp_path):
    spec = sizing_spec.read_spec()
    corner = sizing_spec.corner(spec, "tt")
    vth = sizing_runs.ngspice("test_threshold_tt", sizing_decks.threshold_deck(corner, 2.1, "tt"), ["vth"])["vth"]
    period = spec.period
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    end = 40 * period + 5e-9
    (tmp_path / "quick.sp").write_text("\n".join([
        "* quick transient of cp_doubler at tt, VOUT precharged to 2.1 V",
        sizing_decks.header(corner).rstrip(),
        f".include {NETLISTS / 'cp_doubler.spice'}",
        f"Vdd vdd 0 {corner.vdd:g}",
        f"Vclk clk 0 pulse(0 {corner.vdd:g} 5n 0.2n 0.2n {period / 2 * 1e9 - 0.2:g}n {period * 1e9:g}n)",
        "Xdut vdd 0 clk vout cp_doubler",
        f"Iload vout 0 {spec.load:g}",
        ".ic v(vout)=2.1",
        ".control", "set num_threads=1", f"tran 50p {end * 1e9:g}n",
        "wrdata waves.dat v(xdut.b1) v(xdut.g1) v(xdut.b2) v(xdut.g2) v(vout)",
        f"meas tran vout_end avg v(vout) from={(end - period) * 1e9:g}n to={end * 1e9:g}n",
        ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "quick.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    vout = float(re.search(r"vout_end\s*=\s*(\S+)", done.stdout).group(1))
    times, columns = nest.read_table(tmp_path / "waves.dat")
    report = []
    for index in (1, 2):
        # the first period starts from the operating point before any clock edge, so it is not judged
        phases = [phase for phase in nest.switch_nest(times, columns[f"B{index}"], columns[f"G{index}"],
                                                      columns["VOUT"], corner.vdd, vth) if phase[0] > period]
        nested, onset, lead = nest.verdict(phases)
        report.append((index, nested, onset, lead))
        print(f"MP{index}: {len(phases)} phases, least turn-on after the plate "
              f"{(onset or 0) * 1e9:.2f} ns, least turn-off lead {(lead or 0) * 1e9:.2f} ns")
    print(f"VOUT mean over the 40th period: {vout:.4f} V, threshold {vth:.3f} V")
    assert all(nested for _, nested, _, _ in report)


# the benches' precharge follows the supply

def test_precharge_passes_through_the_sizing_points():
    table = schematics.read_sizing()
    for vdd, vout in schematics.supply_points(table):
        assert schematics.precharge_at(table, vdd) == pytest.approx(vout, abs=1e-6)
    nominal = table["cp_doubler"]["predicted"]["tt"]["vout_avg_v"]
    assert schematics.precharge_at(table, table["operating_point"]["vdd_v"]) == pytest.approx(nominal, abs=1e-6)


def test_precharge_rises_with_the_supply_and_extends_past_the_range():
    table = schematics.read_sizing()
    points = schematics.supply_points(table)
    values = [schematics.precharge_at(table, vdd) for vdd in (0.9, 1.0, 1.08, 1.14, 1.2, 1.26, 1.32, 1.4)]
    assert values == sorted(values)
    (low, below), (high, above) = points[0], points[1]
    assert schematics.precharge_at(table, low - 0.12) == pytest.approx(below - (above - below), abs=1e-6)


def test_ngspice_reads_the_precharge_as_the_script_does(tmp_path):
    # the deck's expression, evaluated by ngspice, against the same straight lines in Python
    table = schematics.read_sizing()
    supplies = (1.0, 1.08, 1.14, 1.2, 1.29, 1.32)
    lines = ["* precharge expression"] + [f".param vdd{index}={vdd:g}" for index, vdd in enumerate(supplies)]
    expression = schematics.precharge(table)
    lines += [f".param vic{index}={expression.replace('vdd', f'vdd{index}')}" for index in range(len(supplies))]
    for index in range(len(supplies)):
        lines += [f"V{index} n{index} 0 {{vic{index}}}", f"R{index} n{index} 0 1k"]
    lines += [".control", "op"] + [f"print v(n{index})" for index in range(len(supplies))] + [".endc", ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = {int(index): float(value)
             for index, value in re.findall(r"^v\(n(\d)\) = (\S+)", done.stdout, re.MULTILINE)}
    print(expression, found)
    assert sorted(found) == list(range(len(supplies))), done.stdout + done.stderr
    for index, vdd in enumerate(supplies):
        assert found[index] == pytest.approx(schematics.precharge_at(table, vdd), abs=1e-5)


@pytest.mark.parametrize("supply, message", [
    (None, "no usable"),
    ({"vdd_v": [1.08, 1.2], "vout_avg_v": [1.85]}, "no usable"),
    ({"vdd_v": [1.2], "vout_avg_v": [2.1]}, "two or more"),
    ({"vdd_v": [1.2, 1.2], "vout_avg_v": [2.1, 2.2]}, "two or more"),
    ({"vdd_v": [1.08, 1.2], "vout_avg_v": [1.85, "high"]}, "no usable"),
    ({"vdd_v": [1.08, 1.2], "vout_avg_v": [-1.85, 2.1]}, "positive"),
])
def test_bad_supply_table_is_refused(supply, message):
    table = schematics.read_sizing()
    if supply is None:
        del table["cp_doubler"]["supply"]
    else:
        table["cp_doubler"]["supply"] = supply
    with pytest.raises(schematics.SchematicError, match=message):
        schematics.bench(table)


def test_delay_lines_are_drawn_in_the_plate_sharing_part():
    table = schematics.read_sizing()
    cells = schematics.counts(table)["delay"]
    found = schematics.subcircuits(netlist("cp_doubler"))
    delay = lambda part: [words[0] for words in found[part][1] if re.match(r"XDL\d?_", words[0])]
    # both lines, each an NMOS and a PMOS per cell
    assert len(delay("plate_share")) == 2 * 2 * cells
    assert not delay("bottom_driver") and not delay("gate_phase")


def test_sharing_switch_joins_the_plates_and_each_driver_takes_both_enables():
    found = schematics.subcircuits(netlist("cp_doubler"))
    switch = {words[0]: words[1:5] for words in found["plate_share"][1] if words[0] in ("XMSA", "XMSB")}
    assert switch == {"XMSA": ["B1", "rg", "sx", "VSS"], "XMSB": ["B2", "rk", "sx", "VSS"]}
    ports, lines = found["cp_doubler"]
    drivers = {words[0]: words[1:-1] for words in lines if words[-1] == "bottom_driver"}
    order = found["bottom_driver"][0]
    pins = {name: dict(zip(order, nets)) for name, nets in drivers.items()}
    assert pins["xdriver1"] == {"UP": "U1", "DN": "U2", "B": "B1", "BD": "BD1", "VDD": "VDD", "VSS": "VSS"}
    assert pins["xdriver2"] == {"UP": "U2", "DN": "U1", "B": "B2", "BD": "BD2", "VDD": "VDD", "VSS": "VSS"}


# bench decks carry the block's real sizes

@pytest.mark.parametrize("bench", ["pump", "startup", "levelshift"])
def test_bench_deck_holds_no_unresolved_size(bench):
    path = ROOT / "build" / "benches" / f"{bench}.sp"
    assert path.is_file(), f"{path} is missing: make benches writes it"
    assert schematics.unresolved(path.read_text()) == []
    assert schematics.main(["resolved", str(path)]) == 0


def test_unresolved_sizes_are_found(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nXDL_01_N d_1 IN VSS VSS sg13_lv_nmos w=?\nXl=?\nXng=1\n"
                    ".param vic={vdd<1.2 ? 1.8 : 2.1}\nXM a b c d sg13_hv_pmos w=tcleval($size(MP,w))\n")
    assert [number for number, _ in schematics.unresolved(deck.read_text())] == [2, 3, 6]
    assert schematics.main(["resolved", str(deck)]) == 1
    assert schematics.main(["resolved", str(tmp_path / "nothing.sp")]) == 1


def standalone(folder, bench, vdd):
    """Figures of one bench deck run by ngspice on its own at tt, with only the kit's models put before it."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
              f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerRES.lib res_typ", ".temp 27",
              f".param vdd={vdd:g}"]
    lines = (ROOT / "build" / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    folder.mkdir(exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    (folder / "deck.sp").write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)}


def test_level_shifter_deck_on_its_own_gives_signoffs_figures(tmp_path):
    # the deck's own copies of the block's subcircuits against the netlist that signoff puts in their place
    own = standalone(tmp_path / "own", "levelshift", 1.08)
    done = subprocess.run(["signoff", "sim", "signoff/doubler.toml", "levelshift", "--schematic", "--corner", "tt",
                           "--at", "vdd=1.08", "--out", str(tmp_path / "signoff")],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-1500:])
    figures = dict(re.findall(r"\b(ton_ns|toff_ns)=([-+0-9.eE]+)", done.stdout))
    assert set(figures) == {"ton_ns", "toff_ns"}, done.stdout + done.stderr
    print(f"on its own: ton {own['ton_ns']:.4f} ns, toff {own['toff_ns']:.4f} ns")
    assert own["ton_ns"] == pytest.approx(float(figures["ton_ns"]), abs=0.01)
    assert own["toff_ns"] == pytest.approx(float(figures["toff_ns"]), abs=0.01)
