"""Extraction stand-in of the pump bench"""

import copy
import os
import re
import subprocess
import tomllib

import pytest

from conftest import ROOT, load

standin = load("benches/standin.py")
compare = load("design/doubler/compare.py")

BENCH = ROOT / "build" / "benches" / "pump.sp"
HEADERS = ROOT / "tests" / "fixtures" / "signoff_headers"
PLATES = {"bottom": 0.0098, "top": 0.0016}

# a switch model whose figures are easy to work out: C = per finger x fingers + per um x width
SWITCH = {kind: {("D", "S"): (0.1e-15, 0.09e-15), ("D", "G"): (0.05e-15, 0.02e-15), ("B", "D"): (0.04e-15, 0.0),
                 ("G", "GR"): (0.01e-15, 0.0), ("B", "S"): (0.03e-15, 0.001e-15)}
          for kind in ("hv_nmos", "hv_pmos", "lv_nmos", "lv_pmos")}
GATES = {"inverter": {("A", "Y"): 0.47e-15, ("A", "VSS"): 2.11e-15, ("VDD", "Y"): 0.79e-15},
         "nor2": {("A", "B"): 0.31e-15, ("X", "Y"): 0.70e-15, ("B", "VDD"): 1.27e-15}}


def bench():
    assert BENCH.is_file(), f"{BENCH} is missing: make benches writes it"
    return BENCH.read_text()


def todays_sizing():
    return tomllib.loads((ROOT / "design" / "doubler" / "sizing.toml").read_text())


def sizing():
    """A copy of today's sizing, for a test to change."""
    return copy.deepcopy(todays_sizing())


def line_of(name):
    """The line of a device of today's bench, found by its instance name."""
    found = [line for line in bench().splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} is not once in {BENCH}"
    return found[0]


def deck(**changes):
    arguments = {"bench_text": bench(), "sizing": sizing(), "plates": PLATES, "switch_model": SWITCH,
                 "gate_model": GATES}
    arguments.update(changes)
    return standin.deck(**arguments)


def blocks(text):
    """{subcircuit: [lines of its body]} of a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = found.setdefault(words[1], [])
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None and words:
            current.append(line)
    return found


def devices(text):
    """{(subcircuit, name): (model, w um, ng)} of the sg13 devices of a netlist."""
    found = {}
    for name, lines in blocks(text).items():
        for line in lines:
            words = line.split()
            if "sg13_" in line:
                parameters = dict(word.split("=", 1) for word in words if "=" in word)
                found[(name, words[0])] = (words[5], float(parameters["w"].rstrip("u")), int(parameters["ng"]))
    return found


def capacitors(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# budgets, plates, parts and split

def test_every_budget_sits_on_its_own_net_with_its_value():
    written = blocks(deck())["cp_doubler"]
    budgets = sizing()["cp_doubler"]["wiring_ff"]
    for net, value in budgets.items():
        assert f"Cw_{net} {net} VSS {value:g}f" in written
    assert len(capacitors("\n".join(written), "Cw_")) == len(budgets)


def test_plates_sit_on_the_pump_nodes_with_the_share_and_unit_count():
    written = blocks(deck())["cp_doubler"]
    units = {entry["name"]: entry for entry in sizing()["cp_doubler"]["device"]}
    for index in (1, 2):
        unit = units[f"C{index}"]
        count = unit["rows"] * unit["columns"]
        area, perimeter = unit["unit_w_um"] * unit["unit_l_um"], 2 * (unit["unit_w_um"] + unit["unit_l_um"])
        array = f"{count} * (cap_carea * {area:g} + 4e-17 * {perimeter:g})"
        assert f"Cp_B{index} B{index} VSS {{0.0098 * {array}}}" in written
        assert f"Cp_N{index} N{index} VSS {{0.0016 * {array}}}" in written
    assert len(capacitors("\n".join(written), "Cp_")) == 4


def test_bottom_plate_follows_the_cap_corner():
    line = next(line for line in deck().splitlines() if line.startswith("Cp_B1 "))
    expression = line.split(None, 3)[3].strip("{}")
    unit = next(entry for entry in sizing()["cp_doubler"]["device"] if entry["name"] == "C1")
    side, count = unit["unit_w_um"], unit["rows"] * unit["columns"]
    # each unit at 1.5 fF/um2 of area and 40 aF/um of edge, 0.98 % of the array, with bcs at 0.9 of the area term
    typical = count * (1.5e-15 * side ** 2 + 40e-18 * 4 * side)
    best = count * (0.9 * 1.5e-15 * side ** 2 + 40e-18 * 4 * side)
    print(f"{count} units of {side:g} um: {typical * 1e12:.3f} pF typical, {best * 1e12:.3f} pF bcs")
    assert eval(expression, {"cap_carea": 1.5e-15}) == pytest.approx(0.0098 * typical, rel=1e-6, abs=0)
    assert eval(expression, {"cap_carea": 0.9 * 1.5e-15}) == pytest.approx(0.0098 * best, rel=1e-6, abs=0)


def test_hv_switch_takes_the_switch_model_at_its_whole_size():
    written = blocks(deck())["pump_core"]
    # MN1 is 80 um in 10 fingers: D-S 0.1 fF x 10 + 0.09 fF/um x 80 um = 8.2 fF
    assert "Cd_MN1_D_S N1 VDD 8.2e-15" in written
    # D-G 0.05 x 10 + 0.02 x 80 = 2.1 fF, and the guard ring on ground
    assert "Cd_MN1_D_G N1 N2 2.1e-15" in written
    assert "Cd_MN1_G_GR N2 0 1e-16" in written


def test_pair_on_one_net_is_left_out():
    written = "\n".join(blocks(deck())["well_bias"])
    # MWA has its drain and body both on W
    assert "Cd_MWA_D_S " in written and "Cd_MWA_B_D " not in written


def test_every_device_has_part_capacitors():
    text = deck()
    schematic = devices(bench())
    for (block, name), _ in schematic.items():
        if block == "cp_doubler" or name == "XTH":
            continue
        lines = "\n".join(blocks(text)[block])
        gate = re.sub(r"_(N|P|NA|NB|PA|PB)$", "", name[1:])
        assert f"Cd_{name[1:]}_" in lines or f"Cd_{gate}_" in lines, f"{name} in {block} has no part capacitor"


def test_one_finger_gates_take_the_gate_file_and_wide_stages_the_switch_model():
    written = blocks(deck())["bottom_driver"]
    # DRU_1 is an inverter of one-finger devices: its input UP, output bu_1
    assert "Cd_DRU_1_A_Y UP bu_1 4.7e-16" in written
    assert "Cd_DRU_1_A_VSS UP VSS 2.11e-15" in written
    # DRU_2 has a two-finger PMOS, so both of its devices take the switch model
    assert not [line for line in written if line.startswith("Cd_DRU_2_A_")]
    assert [line for line in written if line.startswith("Cd_DRU_2_N_D_S ")]
    assert [line for line in written if line.startswith("Cd_DRU_2_P_D_S ")]


def test_nor_gate_takes_the_gate_file_on_its_inner_node():
    written = blocks(deck())["phases"]
    assert "Cd_NO1_X_Y no1_x F1 7e-16" in written
    assert "Cd_NO1_A_B CLK f2d 3.1e-16" in written
    assert not [line for line in written if line.startswith("Cd_NO1_NA_")]


def test_every_multi_finger_device_is_split_into_its_fingers():
    before = devices(bench())
    after = devices(deck())
    multi = {key: value for key, value in before.items() if value[2] > 1}
    assert multi, "the bench has no multi-finger device"
    for (block, name), (model, width, count) in multi.items():
        fingers = {key: value for key, value in after.items()
                   if key[0] == block and re.fullmatch(rf"{name}_f\d+", key[1])}
        assert len(fingers) == count, f"{name} in {block}"
        assert all(value == (model, pytest.approx(width / count), 1) for value in fingers.values())
        assert (block, name) not in after
    assert sum(value[2] for value in before.values()) == len(after)


# leave-out

@pytest.mark.parametrize("kind, prefix", [("wiring", "Cw_"), ("plates", "Cp_"), ("parts", "Cd_")])
def test_leave_out_removes_exactly_its_kind(kind, prefix):
    whole = deck().splitlines()
    less = deck(leave_out=(kind,)).splitlines()
    removed = [line for line in whole if line not in less]
    assert removed and all(line.startswith((prefix, "* ")) for line in removed)
    assert [line for line in whole if line.startswith(prefix)] == [line for line in removed if line.startswith(prefix)]
    assert [line for line in less if line not in whole] == []


def test_leave_out_split_keeps_every_capacitor():
    whole, less = deck(), deck(leave_out=("split",))
    assert not re.search(r"^X\w+_f\d+ ", less, re.MULTILINE)
    assert devices(less) == devices(bench())
    assert capacitors(less, "C") == capacitors(whole, "C")


def test_unknown_leave_out_word_fails():
    with pytest.raises(standin.StandinError, match="'wires'"):
        deck(leave_out=("wiring", "wires"))


# refusals

def test_todays_sizing_has_a_budget_for_every_net_between_parts():
    standin.deck(bench(), todays_sizing(), PLATES, SWITCH, GATES)


def test_budget_net_missing_from_cp_doubler_fails_naming_it():
    # D1 renamed in cp_doubler alone, so its budget has no net
    text = bench()
    head, tail = text.split(".subckt cp_doubler", 1)
    body, rest = tail.split(".ends", 1)
    text = head + ".subckt cp_doubler" + re.sub(r"\bD1\b", "DA", body) + ".ends" + rest
    with pytest.raises(standin.StandinError, match=r"budget D1 .* no net of cp_doubler"):
        deck(bench_text=text)


def test_net_between_parts_without_budget_fails_naming_it():
    budgets = sizing()
    del budgets["cp_doubler"]["wiring_ff"]["G2"]
    with pytest.raises(standin.StandinError, match=r"net G2 of cp_doubler .* no wiring budget"):
        deck(sizing=budgets)


@pytest.mark.parametrize("value, message", [(-0.001, "not a non-negative number"), ("ten", "not a non-negative")])
def test_garbled_budget_fails(value, message):
    budgets = sizing()
    budgets["cp_doubler"]["wiring_ff"]["P1"] = value
    with pytest.raises(standin.StandinError, match=rf"P1 .*{message}"):
        deck(sizing=budgets)


def test_zero_budget_is_written():
    budgets = sizing()
    budgets["cp_doubler"]["wiring_ff"]["P1"] = 0.0
    assert "Cw_P1 P1 VSS 0f" in deck(sizing=budgets).splitlines()


def test_missing_wiring_table_fails():
    budgets = sizing()
    del budgets["cp_doubler"]["wiring_ff"]
    with pytest.raises(standin.StandinError, match=r"no \[cp_doubler.wiring_ff\]"):
        deck(sizing=budgets)


@pytest.mark.parametrize("name", ["cp_doubler", "pump_core"])
def test_missing_subcircuit_fails_naming_it(name):
    text = bench().replace(f".subckt {name} ", f".subckt other_{name} ").replace(f" {name}\n", f" other_{name}\n")
    with pytest.raises(standin.StandinError, match=f"no subcircuit {name}"):
        deck(bench_text=text)


def test_unknown_device_model_fails_naming_the_device():
    text = replaced(bench(), "XMN2 N2 N1 VDD VSS sg13_hv_nmos", "XMN2 N2 N1 VDD VSS sg13_nokit_nmos")
    with pytest.raises(standin.StandinError, match="device XMN2 in pump_core has model sg13_nokit_nmos"):
        deck(bench_text=text)


def test_plain_element_in_the_block_fails_naming_it():
    text = replaced(bench(), "XMN2 N2 N1 VDD VSS", "R9 N2 N1 1k\nXMN2 N2 N1 VDD VSS")
    with pytest.raises(standin.StandinError, match="element R9 in pump_core"):
        deck(bench_text=text)


def test_device_of_several_copies_fails():
    line = line_of("XMP2")
    text = replaced(bench(), line, line.replace("m=1", "m=2"))
    with pytest.raises(standin.StandinError, match="XMP2 in pump_core has m=2"):
        deck(bench_text=text)


def test_flying_capacitor_of_other_unit_count_fails():
    units = sizing()
    next(entry for entry in units["cp_doubler"]["device"] if entry["name"] == "C2")["rows"] = 3
    with pytest.raises(standin.StandinError, match="pump_core holds 4 units of C2, the sizing 6"):
        deck(sizing=units)


def test_flying_capacitor_of_other_unit_size_fails():
    line = line_of("XC1_3")
    side = float(re.search(r"w=([\d.]+)u", line)[1])
    text = replaced(bench(), line, line.replace(f"w={side:g}u", f"w={side - 1:g}u"))
    with pytest.raises(standin.StandinError, match=f"unit XC1_3 of pump_core is {side - 1:g} x {side:g} um"):
        deck(bench_text=text)


@pytest.mark.parametrize("share", [1.0, -0.0001, None])
def test_plate_share_out_of_range_fails(share):
    with pytest.raises(standin.StandinError, match="top plate share"):
        deck(plates={"bottom": 0.0098, "top": share})


def test_plate_share_just_under_one_is_written():
    assert [line for line in deck(plates={"bottom": 0.0098, "top": 0.999}).splitlines()
            if line.startswith("Cp_N1 N1 VSS {0.999 * ")]


def test_kind_missing_from_the_switch_model_fails_naming_the_device():
    model = {kind: value for kind, value in SWITCH.items() if kind != "hv_pmos"}
    with pytest.raises(standin.StandinError, match=r"device XLS_P: .*hv_pmos.* in level_shifter"):
        deck(switch_model=model)


# runs

def test_header_follows_signoff_at_every_corner():
    corners = standin.corners()
    assert set(corners) == {"tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"}
    for name, corner in corners.items():
        text = (HEADERS / f"{name}.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        signoff = [line.rstrip() for line in text.splitlines()]
        assert standin.header(corner).splitlines() == signoff


def test_corner_without_process_fails():
    with pytest.raises(standin.StandinError, match="corner tt has no process"):
        standin.header({"name": "tt", "temp": 27, "vdd": 1.2})


def test_run_that_prints_no_figures_fails_naming_the_folder(tmp_path):
    text = "* no figures\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(standin.StandinError, match=rf"{tmp_path}.*printed no vout_min_v"):
        standin.run(standin.corners()["tt"], text, tmp_path)


def test_failed_run_fails_naming_the_folder(tmp_path):
    text = "* broken\nV1 a 0 1\nX1 a 0 nokit_device\n.control\nop\n.endc\n.end\n"
    with pytest.raises(standin.StandinError, match=str(tmp_path)):
        standin.run(standin.corners()["tt"], text, tmp_path)


def test_missing_log_fails_naming_the_folder(tmp_path, monkeypatch):
    def lost(*arguments, cwd, **options):
        (cwd / "run.log").unlink()
        return subprocess.CompletedProcess(arguments, 0)
    monkeypatch.setattr(standin.subprocess, "run", lost)
    with pytest.raises(standin.StandinError, match=rf"{tmp_path}: the run left no run.log"):
        standin.run(standin.corners()["tt"], "* nothing\n.end\n", tmp_path)


def test_garbled_figure_fails():
    with pytest.raises(standin.StandinError, match="efficiency_pct = 'nan%' is not a number"):
        standin.figures("".join(f"{name} = 1.0\n" for name in standin.FIGURES) + "efficiency_pct = nan%\n", "here")


# command line

def budgeted_sizing(folder):
    """A copy of today's sizing.toml."""
    path = folder / "sizing.toml"
    path.write_text((ROOT / "design" / "doubler" / "sizing.toml").read_text())
    return path


def fake_runs(monkeypatch, failing=()):
    def fake(corner, text, folder):
        if corner["name"] in failing:
            raise standin.StandinError(f"{folder}: ngspice exited with 1, see run.log")
        return {**{name: 1.5 for name in standin.FIGURES}, standin.LEAD: 2.5}
    monkeypatch.setattr(standin, "run", fake)


def test_command_line_writes_the_figures(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch)
    code = standin.main(["--corners", "tt,ss_hot", "--leave-out", "parts,split", "--sizing",
                         str(budgeted_sizing(tmp_path)), "--out", str(tmp_path / "out")])
    assert code == 0
    path = tmp_path / "out" / "measured_without_split_without_parts" / "figures.toml"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by python benches/standin.py") and "never edit" in lines[0]
    table = tomllib.loads(path.read_text())
    assert table["left_out"] == ["split", "parts"] and set(table) >= {"tt", "ss_hot"}
    assert table["tt"]["turnoff_lead_ns"] == 2.5
    assert table["plate_shares"]["bottom"] == pytest.approx(0.00653 * 1.5, rel=1e-5)
    assert "ss_hot" in capsys.readouterr().out


def test_failed_corner_leaves_the_earlier_figures(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "out" / "limits"
    folder.mkdir(parents=True)
    (folder / "figures.toml").write_text("earlier\n")
    fake_runs(monkeypatch, failing=("ss_hot",))
    code = standin.main(["--plates", "limits", "--corners", "tt,ss_hot", "--sizing", str(budgeted_sizing(tmp_path)),
                         "--out", str(tmp_path / "out")])
    assert code == 1
    assert (folder / "figures.toml").read_text() == "earlier\n"
    assert "ngspice exited with 1" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["--leave-out", "wires"], "'wires'"),
    (["--corners", "tt,nokit"], "corner nokit"),
    (["--bench", "nothing.sp"], "nothing.sp is missing"),
    (["--sizing", "nothing.toml"], "nothing.toml is missing"),
])
def test_bad_command_line_fails_with_one_message(tmp_path, monkeypatch, capsys, arguments, message):
    fake_runs(monkeypatch)
    assert standin.main(arguments + ["--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists()


def test_garbled_sizing_fails_naming_the_file(tmp_path, capsys):
    path = tmp_path / "sizing.toml"
    path.write_text("[cp_doubler.wiring_ff\nD1 = 40.0\n")
    assert standin.main(["--sizing", str(path), "--out", str(tmp_path / "out")]) == 1
    assert f"{path}: " in capsys.readouterr().err


# one run of the simulator

def test_tt_run_is_within_the_windows_of_the_sizings_prediction(tmp_path):
    shares, switch_model, gate_model = standin.models("measured", set())
    text = standin.deck(bench(), sizing(), shares, switch_model, gate_model)
    figures = standin.run(standin.corners()["tt"], text, tmp_path / "tt")
    print(f"stand-in at tt: efficiency {figures['efficiency_pct']:.2f} %, VOUT min {figures['vout_min_v']:.4f} V, "
          f"lead {figures['turnoff_lead_ns']:.3f} ns")
    assert figures["turnoff_lead_ns"] > 0

    # droop within 10 %, ripple within 25 % and efficiency within 1.5 points of the prediction with measured plates
    vdd, predicted = compare.read_sizing(ROOT / "design" / "doubler" / "sizing.toml", ("tt",), label="predicted")
    values = {(row, "tt"): figures[key] for row, key in compare.FIGURES.items()}
    rows = compare.compare(values, vdd, predicted, compare.STANDIN_WINDOWS)
    print(compare.report(rows, "stand-in"))
    assert all(within for *_, within in rows)
