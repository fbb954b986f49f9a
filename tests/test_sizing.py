"""Doubler sizing script"""

import dataclasses
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, load
from rampcell.switch import check as check_switch

sizing = load("design/doubler/sizing.py")
LIMITS = ROOT / "signoff" / "doubler.limits.toml"
PRIMITIVES = ROOT / "signoff" / "primitives.limits.toml"
SIZING = ROOT / "design" / "doubler" / "sizing.toml"


@pytest.fixture(scope="module")
def spec():
    return sizing.read_spec()


@pytest.fixture(scope="module")
def ss_hot_data(spec, tmp_path_factory):
    corner = sizing.corner(spec, "ss_hot")
    # the high pump node at 2 VDD, so the output switch sits at the bias of the direct operating point
    values = sizing.ngspice("test_device_ss_hot", sizing.device_deck(corner, 2 * corner.vdd), sizing.device_names())
    return sizing.device_data(values, corner)


def direct_operating_point(folder, body):
    """|I| through a 20/0.5 um hv PMOS at ss 125 C, source 2.4 V, drain 2.3 V, gate 0 V."""
    folder.mkdir()
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    (folder / "op.sp").write_text("\n".join([
        "* direct operating point", ".lib cornerMOShv.lib mos_ss", ".temp 125",
        "Vs s 0 2.4", "Vd d 0 2.3", "Vg g 0 0", f"Vb b 0 {body}",
        "Xm d g s b sg13_hv_pmos w=20u l=0.5u ng=10",
        ".control", "set num_threads=1", "op", "print abs(i(Vd))", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    current = float(done.stdout.split("abs(i(vd)) = ")[1].split()[0])
    return 0.1 / current


# on-resistance at pump bias

def test_output_switch_resistance_matches_its_operating_point(ss_hot_data, tmp_path):
    script = sizing.on_resistance(ss_hot_data, "output", 20)
    direct = direct_operating_point(tmp_path / "well", 2.4)
    print(f"20/0.5 um hv PMOS at ss 125 C: script {script:.1f} ohm, operating point {direct:.1f} ohm")
    assert abs(script / direct - 1) < 0.05
    assert 450 < direct < 650


def test_body_at_vss_reads_far_too_low(tmp_path):
    # both junctions of a PMOS with its body at VSS are forward-biased, so the drain's current is no channel current
    assert direct_operating_point(tmp_path / "vss", 0) < direct_operating_point(tmp_path / "well", 2.4) / 2


# hand calculations

def test_slow_switching_resistance_and_droop():
    slow = sizing.slow_resistance(20e6, 19.8e-12)
    assert slow == pytest.approx(1262.6, rel=1e-3)
    assert sizing.output_resistance(slow, 0.0) * 100e-6 == pytest.approx(0.1263, rel=1e-3)


def test_droop_through_the_prediction_with_ideal_switches(spec):
    ideal = sizing.DeviceData(ron={position: 1e-9 for position in sizing.BIASES}, node={load: 0.0 for load in sizing.NODE_LOADS},
                              cap_area=19.8e-12 / (2 * 2 * 100.0 ** 2), cap_perimeter=0.0)
    pump = sizing.Pump(False, sizing.Array(2, 2, 100.0), sizing.Array(2, 2, 100.0), 50.0, 10.0, 10.0)
    drive = sizing.Drive(20e-9, 0.0, 0.0, 10.0, 0.0, 0.0)
    found = sizing.predict(pump, ideal, drive, spec, sizing.corner(spec, "tt"), plates="none")

    # the slow-switching droop, and the pump node's wiring budget sharing the flying capacitor's swing
    wire = sizing.WIRING["N"]
    droop = 0.1263 + 1.2 * wire / (19.8e-12 + wire)
    assert 2 * 1.2 - found.vout_avg == pytest.approx(droop, rel=1e-3)
    assert found.losses["conduction"] == pytest.approx(droop * 100e-6, rel=1e-3)


def test_plate_loss():
    assert sizing.plate_loss(0.01, 19.8e-12, 1.2, 20e6) == pytest.approx(5.70e-6, rel=1e-3)


def test_ripple_with_ideal_switches_is_gap_drop_and_step():
    load, half, conduct, fly, out = 100e-6, 25e-9, 18.7e-9, 19.8e-12, 38.4e-12
    hand = load * (half - conduct) / out + load * conduct / (fly + out)
    swing, _ = sizing.ripple(load, half, conduct, 0.0, fly, out)
    assert swing == pytest.approx(hand, rel=1e-3)
    assert sizing.ripple(load, half, conduct, 1e-3, fly, out)[0] == pytest.approx(hand, rel=1e-3)


def test_ripple_falls_with_path_resistance():
    # the switch spreads the step over its time constant, so the peak is lower
    ideal = sizing.ripple(100e-6, 25e-9, 18.7e-9, 0.0, 19.8e-12, 38.4e-12)[0]
    real = sizing.ripple(100e-6, 25e-9, 18.7e-9, 230.0, 19.8e-12, 38.4e-12)[0]
    assert 0.5 * ideal < real < ideal


def test_ripple_refuses_a_conduction_time_outside_the_half_period():
    for conduct in (0.0, -1e-9, 26e-9):
        with pytest.raises(sizing.SizingError, match="conduction time"):
            sizing.ripple_wave(100e-6, 25e-9, conduct, 100.0, 20e-12, 40e-12)


# targets

def prediction(vout_min=2.1, ripple=0.05, efficiency=75.0):
    return sizing.Prediction(vout_min + 0.02, vout_min, ripple, efficiency, {})


@pytest.mark.parametrize("target, inside, outside", [
    ("vout", {"vout_min": 1.95 + 1e-4}, {"vout_min": 1.95 - 1e-4}),
    ("ripple", {"ripple": 0.080 - 1e-5}, {"ripple": 0.080 + 1e-5}),
    ("efficiency", {"efficiency": 72.0 + 1e-3}, {"efficiency": 72.0 - 1e-3}),
])
def test_targets_just_inside_and_just_past(spec, target, inside, outside):
    assert sizing.verdicts(prediction(**inside), spec)[target]
    assert not sizing.verdicts(prediction(**outside), spec)[target]


# picks

def test_worse_corner_in_both_orders():
    assert sizing.worse({"tt": 72.3, "ss_hot": 71.4}) == "ss_hot"
    assert sizing.worse({"ss_hot": 71.4, "tt": 72.3}) == "ss_hot"
    assert sizing.worse({"tt": 0.046, "ss_hot": 0.063}, "max") == "ss_hot"
    assert sizing.worse({"ss_hot": 0.063, "tt": 0.046}, "max") == "ss_hot"


def test_worse_corner_of_a_tie_does_not_follow_the_order():
    assert sizing.worse({"tt": 1.0, "ss_hot": 1.0}) == sizing.worse({"ss_hot": 1.0, "tt": 1.0})


def test_worse_refuses_nothing_and_an_unknown_sense():
    with pytest.raises(sizing.SizingError):
        sizing.worse({})
    with pytest.raises(sizing.SizingError, match="sense"):
        sizing.worse({"tt": 1.0}, "mean")


def test_best_width_in_both_orders():
    assert sizing.best_width({10: 70.3, 15: 69.8}) == 10
    assert sizing.best_width({15: 69.8, 10: 70.3}) == 10
    assert sizing.best_width({10: 69.8, 15: 70.3}) == 15
    assert sizing.best_width({15: 70.3, 10: 69.8}) == 15


def test_best_width_skips_misses_and_takes_the_narrower_of_a_tie():
    assert sizing.best_width({5: None, 20: 70.0, 10: 70.0}) == 10
    with pytest.raises(sizing.SizingError, match="no width"):
        sizing.best_width({5: None, 10: None})


# bad input

def limits_copy(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "doubler.limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_reads_the_operating_point(spec):
    assert (spec.vdd, spec.vdd_low, spec.vdd_high) == (1.2, 1.08, 1.32)
    assert spec.load == pytest.approx(100e-6) and spec.clock == pytest.approx(20e6)
    assert (spec.vout_min, spec.ripple_max, spec.efficiency_min) == (1.95, pytest.approx(0.080), 72)
    # the plates as measured at the array's worst corner, 0.653 % and 0.108 %, times 1.5 for the buses
    assert (spec.bottom_share, spec.top_share) == (pytest.approx(0.009795), pytest.approx(0.00162))
    assert (spec.bottom_limit, spec.top_limit) == (pytest.approx(0.02), pytest.approx(0.015))
    assert "signoff run signoff/primitives.toml" in spec.plates_run


def test_missing_limits_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_spec(tmp_path / "nothing.toml", PRIMITIVES)


@pytest.mark.parametrize("old, new, message", [
    ('figure = "pump.ripple_mv"\nmax = 80', 'figure = "pump.ripple_mv"', "'ripple' has no key 'max'"),
    ('figure = "pump.efficiency_pct"\nmin = 72', 'figure = "pump.efficiency_pct"\nmin = "72"', "not a number"),
    ('kind = "analog"', "kind = ", "doubler.limits.toml"),
    ('name = "ss_cold"', 'name = "ss_frozen"', "no \\[\\[corner\\]\\] named 'ss_cold'"),
    ("a 100 uA load and a 20 MHz clock", "the nominal load and clock", "uA load"),
], ids=["missing key", "non-numeric value", "garbled file", "missing corner", "missing load and clock"])
def test_bad_limits_file(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_spec(limits_copy(tmp_path, old, new), PRIMITIVES)


def test_unknown_corner(spec):
    with pytest.raises(sizing.SizingError, match="corner 'nokit_hot' is not in the specification's table"):
        sizing.corner(spec, "nokit_hot")


# failed runs

def test_a_failed_run_fails():
    with pytest.raises(sizing.SizingError, match="exited with 1"):
        sizing.parse("case", "ron_output = 531.0\n", ["ron_output"], code=1)
    with pytest.raises(sizing.SizingError, match="Error: unknown subckt"):
        sizing.parse("case", "Error: unknown subckt: sg13_nokit\nron_output = 531.0\n", ["ron_output"])


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(sizing.MissingValue, match="printed no ron_output"):
        sizing.parse("case", "ron_charge = 400\n", ["ron_output"])
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.parse("case", "ron_output = nan(x)\n", ["ron_output"])
    with pytest.raises(sizing.MissingValue, match="measure"):
        sizing.parse("case", "Error: measure  g_on  when(WHEN) : out of interval\n", ["ton_ns"])


def test_a_broken_deck_never_gives_a_resistance(spec):
    deck = sizing.device_deck(sizing.corner(spec, "tt"), 2.15).replace("sg13_hv_pmos", "sg13_nokit_pmos", 1)
    with pytest.raises(sizing.SizingError):
        sizing.ngspice("test_broken_device_deck", deck, sizing.device_names())


def test_a_zero_resistance_is_refused(spec):
    values = {name: 1.0 for name in sizing.device_names()}
    values["ron_output"] = 0.0
    with pytest.raises(sizing.SizingError, match="on-resistance of the output switch"):
        sizing.device_data(values, sizing.corner(spec, "tt"))


# sizes that a primitive refuses

def test_validate_names_the_broken_rule():
    with pytest.raises(sizing.SizingError, match="MP1: grid"):
        sizing.validate("cp_doubler", [{"name": "MP1", "kind": "hv_pmos", "w_um": 10.003, "l_um": 0.5, "fingers": 10}])
    with pytest.raises(sizing.SizingError, match="MN1: .*rated"):
        sizing.validate("cp_doubler", [{"name": "MN1", "kind": "hv_nmos", "w_um": 50.0, "l_um": 0.5, "fingers": 10}])
    with pytest.raises(sizing.SizingError, match="C1: MIM.g"):
        sizing.validate("cp_doubler", [{"name": "C1", "kind": "cap_cmim", "rows": 2, "columns": 2,
                                        "unit_w_um": 80.0, "unit_l_um": 80.0}])


# the committed sizing

@pytest.fixture(scope="module")
def committed():
    text = SIZING.read_text()
    assert text.startswith("# Generated by design/doubler/sizing.py")
    return tomllib.loads(text)


def test_every_device_is_drawable(committed):
    for block in ("cp_doubler", "cp_latch_doubler"):
        devices = committed[block]["device"]
        assert len({device["name"] for device in devices}) == len(devices)
        sizing.validate(block, devices)


def test_output_switch_cut_tenfold_keeps_its_finger_width(committed):
    for block in ("cp_doubler", "cp_latch_doubler"):
        for device in committed[block]["device"]:
            if device["name"] in ("MP1", "MP2"):
                assert device["fingers"] % 10 == 0
                check_switch("hv_pmos", device["w_um"] / 10, device["l_um"], device["fingers"] // 10)


def test_both_doublers_share_capacitors_charge_switches_and_drivers(committed):
    def shared(block):
        return {device["name"]: device for device in committed[block]["device"]
                if device["name"][:2] in ("C1", "C2", "CO", "MN")
                or device["part"] in ("bottom-plate driver", "plate sharing")}
    assert shared("cp_doubler") == shared("cp_latch_doubler")
    names = {device["name"] for device in committed["cp_latch_doubler"]["device"]}
    assert not any(name.startswith(("LS", "SE", "PN")) for name in names)


def test_nest_leaves_the_least_turn_off_lead(committed):
    timing = committed["cp_doubler"]["timing"]
    assert timing["turnoff_lead_ns"] >= timing["turnoff_lead_min_ns"] == 0.5
    assert timing["toff_max_ns"] >= timing["toff_worst_ns"]


# the script as a command

def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "design" / "doubler" / "sizing.py"), *arguments],
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


def test_bad_input_keeps_the_earlier_output(tmp_path):
    out = tmp_path / "sizing.toml"
    out.write_text("earlier\n")
    done = run_script("--limits", str(tmp_path / "nothing.toml"), "--out", str(out),
                      "--tables", str(tmp_path / "tables.rst"))
    assert done.returncode == 1
    assert "limits file" in done.stderr and "missing" in done.stderr
    assert out.read_text() == "earlier\n"
    assert not (tmp_path / "tables.rst").exists()


def test_bad_options_are_refused(tmp_path):
    assert "at least one run" in run_script("--jobs", "0").stderr
    assert "is a folder" in run_script("--out", str(tmp_path)).stderr


def test_a_fresh_run_reproduces_the_committed_files(tmp_path):
    out, tables = tmp_path / "sizing.toml", tmp_path / "sizing_tables.rst"
    done = run_script("--out", str(out), "--tables", str(tables))
    print(done.stdout[-3000:])
    assert done.returncode == 0, done.stderr
    assert out.read_text() == SIZING.read_text()
    assert tables.read_text() == (ROOT / "doc" / "sizing_tables.rst").read_text()


def test_charge_switch_is_read_with_its_gate_at_the_high_pump_node(spec, ss_hot_data):
    # at ss 125 C the charge switch more than doubles its resistance when its gate sits at
    # about VOUT rather than 2 VDD, which the sizing must see to predict the droop there
    corner = sizing.corner(spec, "ss_hot")
    aimed = spec.vout_min + sizing.VOUT_MARGIN + sizing.DROP
    values = sizing.ngspice("test_device_ss_hot_aimed", sizing.device_deck(corner, aimed), sizing.device_names())
    low = sizing.device_data(values, corner)
    print(f"charge switch, 50 um: {sizing.on_resistance(ss_hot_data, 'charge', 50):.0f} ohm with the node at 2 VDD, "
          f"{sizing.on_resistance(low, 'charge', 50):.0f} ohm at {aimed:g} V")
    assert low.ron["charge"] > 1.5 * ss_hot_data.ron["charge"]


# wiring budget

def test_wiring_budget_names_every_net_between_the_parts(committed):
    budget = committed["cp_doubler"]["wiring_ff"]
    nets = ["D1", "D2", "U1", "U2", "BD1", "BD2", "B1", "B2", "P1", "P2", "PB1", "PB2", "G1", "G2", "N1", "N2", "W1",
            "W2", "VOUT"]
    assert sorted(budget) == sorted(nets)
    assert all(value > 0 for value in budget.values())
    assert budget["D1"] == budget["D2"] and budget["G1"] == budget["G2"] and budget["U1"] == budget["U2"]


def test_drive_deck_loads_every_net_with_its_budget(spec):
    corner = sizing.corner(spec, "tt")
    devices = sizing.drive_side(sizing.Timing(2), sizing.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    deck, _ = sizing.drive_deck(devices, corner, 1.2, 2.15, 15e-12, 10.0, "budget", 50e-9, 1.4)
    capacitors = {words[1]: float(words[3]) for words in (line.split() for line in deck.splitlines())
                  if words and words[0].startswith("Cw")}
    for net, kind in (("f1", "D"), ("u2", "U"), ("bd1", "BD"), ("b2", "B"), ("p1", "P"), ("pb2", "PB"), ("g1", "G"),
                      ("n2", "N"), ("w1", "W")):
        assert capacitors[net] == pytest.approx(sizing.WIRING[kind], rel=1e-5, abs=0)
    assert len(capacitors) == 18


def test_latch_drive_deck_has_no_gate_phase_budgets(spec):
    corner = sizing.corner(spec, "tt")
    devices = sizing.drive_side(sizing.Timing(2), sizing.Shifter(2.0, 0.5, 0.3, 0.5), 10.0, latch=True)
    deck, _ = sizing.drive_deck(devices, corner, 1.2, 2.15, 15e-12, 10.0, "budget", 50e-9, 1.4, latch=True)
    nets = {line.split()[1] for line in deck.splitlines() if line.startswith("Cw")}
    assert nets == {"f1", "f2", "u1", "u2", "bd1", "bd2", "b1", "b2", "n1", "n2", "w1", "w2"}


def test_delay_line_sits_in_the_plate_sharing_part():
    devices = sizing.drive_side(sizing.Timing(3), sizing.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    parts = {entry[-1] for entry in devices if entry[0].startswith("DL")}
    assert parts == {"plate sharing"}
    assert len([entry for entry in devices if entry[0].startswith("DL1_")]) == 2 * 3


def test_driver_energy_leaves_out_the_charge_passed_on_and_the_pump_nodes():
    values = {"conduct1_ns": 18.0, "conduct2_ns": 18.2, "q_clock": -4e-13, "q_drive": -6e-12, "q_charge": -5e-12,
              "q_vout": 2e-13, "q_gate1": 5e-14, "q_gate2": 5e-14, "onset1_ns": 1.0,
              "onset2_ns": 1.1, "lead1_ns": 2.0, "lead2_ns": 1.9}
    drive = sizing.drive_from(values, 1.2, 15.0, node=200e-15)
    # 1 pC over the charge passed on, less 2 x 200 fF x 1.2 V of the pump nodes: 0.52 pC at 1.2 V
    assert drive.driver_energy == pytest.approx(0.52e-12 * 1.2, rel=1e-5, abs=0)
    assert drive.conduct == pytest.approx(18e-9) and drive.lead == pytest.approx(1.9e-9)
    assert not sizing.drive_from(None, 1.2, 15.0).usable


# the gates' drawn capacitance and the delay cell's threshold

def test_drive_deck_holds_each_gates_drawn_capacitance_on_its_nets(spec):
    parts = sizing.read_parts()
    parasitics = parts.gates
    corner = sizing.corner(spec, "tt")
    devices = sizing.drive_side(sizing.Timing(3), sizing.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    deck, _ = sizing.drive_deck(devices, corner, 1.2, 2.15, 15e-12, 10.0, "gates", 50e-9, 1.4, parts=parts)
    capacitors = {}
    drawn = {name for _, name, _ in sizing.drawn_gates(devices)}
    for words in (line.split() for line in deck.splitlines()):
        # a part's capacitor is Cd_<part>_<pin>_<pin>
        part = words[0][3:].rsplit("_", 2)[0] if words and words[0].startswith("Cd_") else None
        if part in drawn:
            capacitors.setdefault(part, {})[tuple(sorted(words[1:3]))] = float(words[3])
    print({gate: len(found) for gate, found in capacitors.items()})

    # the second delay cell of the first line, from d1_1 to d1_2 on the bottom-plate driver's supply
    cell = capacitors["DL1_02"]
    assert cell[("d1_1", "d1_2")] == pytest.approx(parasitics["inverter"][("A", "Y")], rel=1e-5, abs=0)
    assert cell[("d1_1", "vdr")] == pytest.approx(parasitics["inverter"][("A", "VDD")], rel=1e-5, abs=0)
    assert cell[("0", "d1_2")] == pytest.approx(parasitics["inverter"][("VSS", "Y")], rel=1e-5, abs=0)

    # the phase NOR: A is the clock, B the other phase's delayed copy, X its inner node, on the clock supply
    nor = capacitors["NO1"]
    assert nor[("f1", "f2d")] == pytest.approx(parasitics["nor2"][("B", "Y")], rel=1e-5, abs=0)
    assert nor[("clk", "f1")] == pytest.approx(parasitics["nor2"][("A", "Y")], rel=1e-5, abs=0)
    assert nor[("f1", "no1_x")] == pytest.approx(parasitics["nor2"][("X", "Y")], rel=1e-5, abs=0)
    assert nor[("no1_x", "vck")] == pytest.approx(parasitics["nor2"][("VDD", "X")], rel=1e-5, abs=0)

    # every gate of one-finger devices has its own, and the level shifters and wide driver stages none
    gates = sizing.drawn_gates(devices)
    assert sorted(capacitors) == sorted(name for _, name, _ in gates)
    assert not any(name.startswith("LS") for name in capacitors)
    # the phase NORs, the gate phases' NORs and the sharing switch's two
    assert len([gate for gate, _, _ in gates if gate == "nor2"]) == 6
    assert "DRU1_1" in capacitors and "DRV1_PU" not in capacitors
    assert [line for line in deck.splitlines() if line.startswith("Cd_DRV1_PU_D_S ")]


def test_drive_deck_without_parasitics_has_no_gate_capacitors(spec):
    devices = sizing.drive_side(sizing.Timing(2), sizing.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    deck, _ = sizing.drive_deck(devices, sizing.corner(spec, "tt"), 1.2, 2.15, 15e-12, 10.0, "bare", 50e-9, 1.4)
    assert not [line for line in deck.splitlines() if line.startswith("Cd_")]
    assert not [line for line in deck.splitlines() if "_f1 " in line]


# the parts as drawn: one device per finger and each device's own capacitance

def test_drawn_deck_splits_every_device_into_its_fingers(spec):
    parts = sizing.read_parts()
    devices = sizing.drive_side(sizing.Timing(2), sizing.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    deck, _ = sizing.drive_deck(devices, sizing.corner(spec, "tt"), 1.2, 2.15, 15e-12, 15.0, "split", 50e-9, 1.4,
                                charge_width=70.0, parts=parts)
    lines = deck.splitlines()
    output = [line for line in lines if line.startswith("XMP1_f")]
    charge = [line for line in lines if line.startswith("XMN2_f")]
    assert len(output) == sizing.OUTPUT_FINGERS and all("w=1.5u" in line and "ng=1" in line for line in output)
    assert len(charge) == sizing.CHARGE_FINGERS and all("w=7u" in line for line in charge)
    assert not [line for line in lines if line.startswith("X") and "ng=1" not in line]


def test_switch_capacitance_is_scaled_per_finger_and_width(spec):
    parts = sizing.read_parts()
    model = parts.switches["hv_nmos"][("D", "S")]
    devices = [("MN1", "hv_nmos", 70.0, 0.6, 10, "n1", "n2", "vch", "0")]
    lines = {line.split()[0]: line.split() for line in sizing.part_lines(devices, parts)}
    found = [words for words in lines.values() if {words[1], words[2]} == {"n1", "vch"}]
    assert len(found) == 1
    # a hand figure: per finger times 10 and per um times 70
    assert float(found[0][3]) == pytest.approx(10 * model[0] + 70 * model[1], rel=1e-5, abs=0)
    # the guard ring sits on ground, and a pair on one net has no capacitor
    assert not [words for words in lines.values() if words[1] == words[2]]
    assert any("0" in words[1:3] and "n2" in words[1:3] for words in lines.values())


def test_missing_switch_parasitics_stop_the_sizing(tmp_path):
    with pytest.raises(sizing.SizingError, match="switch parasitics: .*missing"):
        sizing.read_parts(switches_path=tmp_path / "nothing.toml")


# the state that every run starts from

def test_start_state_follows_the_logic_from_the_clock_low(spec):
    devices = sizing.drive_side(sizing.Timing(3), sizing.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    levels = sizing.logic_levels(devices, {"clk": False})
    # the phase NOR of the low clock is high, the other low; the first plate follows its phase
    assert (levels["clkb"], levels["f1"], levels["f2"], levels["f1d"], levels["f2d"]) == (True, True, False, True, False)
    assert (levels["b1"], levels["b2"]) == (True, False)
    # the first gate phase is high once its plate is seen high, so its output switch conducts
    assert (levels["p1"], levels["p2"]) == (True, False)
    nodeset, held = sizing.start_lines(devices, 1.2, 2.15)
    assert "v(g1)=0 " in nodeset + " " and "v(g2)=2.15" in nodeset
    assert held == ".ic v(n1)=2.15 v(n2)=1.2 v(vpo)=2.15 v(w1)=2.15 v(w2)=2.15"


def test_start_state_refuses_a_gate_that_is_both_high_and_low():
    devices = sizing.inverter("A", "x", "y", "vck") + sizing.inverter("B", "x", "z", "vck") \
        + sizing.inverter("C", "y", "z", "vck")
    with pytest.raises(sizing.SizingError, match="z both high and low"):
        sizing.logic_levels(devices, {"x": True})


def test_start_state_needs_both_plates():
    with pytest.raises(sizing.SizingError, match="bottom plate b1 unknown"):
        sizing.start_lines(sizing.inverter("A", "x", "y", "vck"), 1.2, 2.15)


def test_delay_line_cells_take_the_chosen_pmos():
    p = ("lv_pmos", 0.45, 2.0, 1)
    devices = sizing.drive_side(sizing.Timing(3, delay_p=p), sizing.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    widths = {entry[0]: entry[2] for entry in devices}
    lengths = {entry[0]: entry[3] for entry in devices}
    # the first cell of each line is the line's step cell, the others the delay cell
    assert widths["DL1_02_P"] == widths["DL2_03_P"] == 0.45 and widths["DL1_01_P"] == sizing.LINE_STEP_P[1]
    assert lengths["DL1_01_N"] == lengths["DL2_01_P"] == 0.75


class FakeSizer(sizing.Sizer):
    """A sizer whose threshold runs return given values, {width: {corner: V}}."""
    def __init__(self, spec, thresholds):
        super().__init__(spec, 1, say=print)
        self.thresholds = thresholds

    def run(self, jobs):
        found = []
        for tag, _, _ in jobs:
            width, name = tag.removeprefix("cell_threshold_p").split("_", 1)
            found.append({"threshold_v": self.thresholds[float(width)][name]})
        return found


def thresholds(spec, **given):
    """Every candidate at 0.6 V at every corner, but for the given {width: (corner, V)}."""
    found = {width: {name: 0.6 for name in spec.corners} for width in sizing.DELAY_P_WIDTHS}
    for key, (name, value) in given.items():
        found[float(key.replace("w", "").replace("_", "."))][name] = value
    return found


def test_delay_cell_threshold_row_is_read_from_the_primitives(spec):
    assert spec.threshold == (0.48, 0.72)


@pytest.mark.parametrize("low, high, chosen", [
    # 0.3 um just under the floor and the margin, then just on it
    (("ff_hot", 0.48 + sizing.THRESHOLD_MARGIN - 1e-4), None, 0.35),
    (("ff_hot", 0.48 + sizing.THRESHOLD_MARGIN + 1e-4), None, 0.3),
    # and just past the ceiling less the margin, at another corner
    (None, ("ss_cold", 0.72 - sizing.THRESHOLD_MARGIN + 1e-4), 0.35),
    (None, ("ss_cold", 0.72 - sizing.THRESHOLD_MARGIN - 1e-4), 0.3),
])
def test_delay_cell_pmos_is_the_narrowest_inside_the_window(spec, low, high, chosen):
    given = {}
    if low:
        given["w0_3"] = low
    if high:
        given["w0_3"] = high
    p, found = FakeSizer(spec, thresholds(spec, **given)).delay_pmos()
    assert p == ("lv_pmos", chosen, 2.0, 1)
    assert sorted(found) == list(sizing.DELAY_P_WIDTHS)


def test_no_delay_cell_inside_the_window_fails(spec):
    found = thresholds(spec)
    for width in found:
        found[width]["ff_hot"] = 0.47
    with pytest.raises(sizing.SizingError, match="no delay cell PMOS up to 0.6 um"):
        FakeSizer(spec, found).delay_pmos()


def test_cell_threshold_deck_matches_a_finer_sweep_of_the_primitives_bench(spec, tmp_path):
    # the sizing sweeps the delay cell's input directly, the primitives' bench through the cell
    # before it; both must give one threshold at ff 125 C, where the row is closest
    corner = sizing.corner(spec, "ff_hot")
    p = ("lv_pmos", 0.4, 2.0, 1)
    direct = sizing.ngspice("test_cell_threshold", sizing.cell_threshold_deck(corner, p, "test"), ["threshold_v"])
    gates = load("benches/gates.py")
    sizes = gates.devices()
    sizes["DL1_02_P"] = ("lv_pmos", 0.4, 2.0, 1)
    deck = gates.inverter_deck(sizes)
    # the test cell as its schematic, the delay cell's own devices between its pins
    cell = "\n".join([".subckt test_inverter A Y VDD VSS"] + gates.copy("dut", "A", "Y", sizes, "DL1_02") + [".ends"])
    cell = cell.replace(" vdd vdd ", " VDD VDD ").replace(" 0 0 ", " VSS VSS ")
    title, rest = deck.split("\n", 1)
    text = f"{title}\n{sizing.header(corner).rstrip()}\n{cell}\n{rest}"
    bench = sizing.parse("bench", sizing_run(tmp_path, text), ["threshold_v"])
    print(f"threshold at ff_hot: sizing {direct['threshold_v']:.4f} V, bench {bench['threshold_v']:.4f} V")
    assert bench["threshold_v"] == pytest.approx(direct["threshold_v"], abs=1e-3)


def sizing_run(folder, text):
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    return done.stdout + done.stderr


def test_broken_gate_parasitics_stop_the_sizing_and_keep_the_earlier_output(tmp_path):
    out = tmp_path / "sizing.toml"
    out.write_text("earlier\n")
    bad = tmp_path / "gate_parasitics.toml"
    bad.write_text(sizing.GATE_PARASITICS.read_text().replace('"A Y" = ', '"A Y" = -', 1))
    done = run_script("--gate-parasitics", str(bad), "--out", str(out), "--tables", str(tmp_path / "tables.rst"))
    print(done.stderr)
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1 and "gate parasitics:" in done.stderr and "is negative" in done.stderr
    assert out.read_text() == "earlier\n"


# the two runs that stopped the sizing at its start, kept as the decks that failed

MODELS = {kind.model: name for name, kind in sizing.KINDS.items()}
STARTS = {"drive_w30_ss_hot": "ss_hot", "lead_f3_r0_ss_cold_1.32V_2.190V": "ss_cold"}


def failed_run(case):
    """(devices of the drive side, keyword arguments of drive_deck) of a committed deck that failed."""
    text = (ROOT / "tests" / "cases" / "sizing" / f"{case}.sp").read_text()
    devices, core = [], {}
    for line in text.splitlines():
        found = re.match(r"X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_\w+) w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", line)
        if not found:
            continue
        name, d, g, s, b, model, w, l, fingers = found.groups()
        entry = (name, MODELS[model], float(w), float(l), int(fingers), d, g, s, b)
        if re.match(r"M[NPW]\d", name):
            core[name] = entry
        else:
            devices.append(entry)
    number = lambda pattern: float(re.search(pattern, text, re.MULTILINE)[1])
    return devices, {"vdd": number(r"^\.param vdd=(\S+)"), "vout": number(r"^\.param vout=(\S+)"),
                     "fly": number(r"^Cfly1 \S+ \S+ (\S+)"), "output_width": core["MP1"][2],
                     "off_level": number(r'^set off_level = "(\S+)"'), "charge_width": core["MN1"][2]}


@pytest.mark.parametrize("case", sorted(STARTS))
def test_committed_deck_still_fails_from_its_old_start(case):
    text = (ROOT / "tests" / "cases" / "sizing" / f"{case}.sp").read_text()
    with pytest.raises(sizing.SizingError):
        sizing.ngspice(f"test_old_{case}", text, ["lead1_ns", "conduct1_ns"])


@pytest.mark.parametrize("case", sorted(STARTS))
def test_the_same_run_goes_through_from_the_start_state(spec, case):
    devices, options = failed_run(case)
    print(f"{case}: {len(devices)} devices of the drive side, {options}")
    deck, names = sizing.drive_deck(devices, sizing.corner(spec, STARTS[case]), options["vdd"], options["vout"],
                                    options["fly"], options["output_width"], f"test_start_{case}", spec.period,
                                    options["off_level"], charge_width=options["charge_width"])
    assert " uic" not in deck and ".nodeset " in deck
    values = sizing.ngspice(f"test_start_{case}", deck, names)
    drive = sizing.drive_from(values, options["vdd"], 10.0)
    print(f"{case}: lead {drive.lead * 1e9:.2f} ns, conduction {drive.conduct * 1e9:.2f} ns")
    # figures to judge the choice by; a lead too short is the sweep's to mend with more delay cells
    assert drive.conduct > 0 and drive.onset > 0 and abs(drive.lead) < spec.period / 2


# the plates as measured against the plates at the rows' limits

def test_limit_plates_cost_what_a_hand_calculation_of_the_plate_loss_says(committed):
    # both plates of both flying capacitors, C_plate VDD^2 f each, at tt with the kit's typical
    # 1.5 fF/um2 and 40 aF/um of cap_cmim; the shares are the plate file's and the rows' limits
    point = committed["operating_point"]
    fly = next(entry for entry in committed["cp_doubler"]["device"] if entry["name"] == "C1")
    side = fly["unit_w_um"]
    capacitance = fly["rows"] * fly["columns"] * (1.5e-15 * side ** 2 + 40e-18 * 4 * side)
    vdd, clock = point["vdd_v"], point["clock_mhz"] * 1e6
    more = (point["plate_bottom_limit_pct"] - point["plate_bottom_pct"]
            + point["plate_top_limit_pct"] - point["plate_top_pct"]) / 100
    # each plate rises part of its way on the other plate's charge, the share that the sizing read at tt
    kept = 1 - committed["cp_doubler"]["sharing"]["reuse_pct"]["tt"] / 100
    hand = 2 * more * capacitance * vdd ** 2 * clock * kept
    print(f"C_fly {capacitance * 1e12:.2f} pF, {more * 100:.3f} % more of it on the plates, {kept:.1%} of their "
          f"charge from the drivers: {hand * 1e6:.2f} uW")

    measured = committed["cp_doubler"]["predicted"]["tt"]
    limits = committed["cp_doubler"]["predicted_at_limits"]["tt"]
    plates = lambda found: found["losses_uw"]["bottom_plates"] + found["losses_uw"]["top_plates"]
    assert (plates(limits) - plates(measured)) * 1e-6 == pytest.approx(hand, rel=0.10)

    # The efficiency falls by that loss over the input, VOUT I over VOUT I plus the losses, and by the
    # larger top plate's droop, which takes (VOUT less VOUT at the limits) I from the output into the
    # conduction loss; the droop is the sizing's own figure.
    load = point["load_ua"] * 1e-6
    delivered = measured["vout_avg_v"] * load
    drawn = delivered / (measured["efficiency_pct"] / 100)
    lower = limits["vout_avg_v"] * load
    expected = measured["efficiency_pct"] - 100 * lower / (drawn + hand)
    print(f"efficiency {measured['efficiency_pct']:.2f} % with the measured plates, "
          f"{limits['efficiency_pct']:.2f} % at the limits, {expected:.2f} points less from the plate loss "
          f"and the droop of {(measured['vout_avg_v'] - limits['vout_avg_v']) * 1e3:.1f} mV")
    assert measured["efficiency_pct"] - limits["efficiency_pct"] == pytest.approx(expected, rel=0.10)


# the bottom plates' sharing

def committed_drive(committed):
    """(Timing, Shifter, driver width) of the committed sizes."""
    block = committed["cp_doubler"]
    widths = {device["name"]: device["w_um"] for device in block["device"] if "w_um" in device}
    timing = sizing.Timing(block["timing"]["delay_cells"], block["timing"]["sense_delay_cells"],
                           ("lv_pmos", block["delay_cell"]["pmos_w_um"], 2.0, 1), block["sharing"]["switch_w_um"],
                           block["dead_cell"]["load_w_um"])
    shifter = sizing.Shifter(widths["LS1_N"], widths["LS1_P"], widths["LS1_BN"], widths["LS1_BP"])
    return timing, shifter, block["sizes"]["driver_pull_down_w_um"]


def written_devices(deck):
    """(name, kind, w, l, fingers, d, g, s, b) of the device lines of a deck written without parts."""
    kinds = {kind.model: kind_name for kind_name, kind in sizing.KINDS.items()}
    found = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5] in kinds:
            found.append((words[0][1:], kinds[words[5]], 0.0, 0.0, 1) + tuple(words[1:5]))
    return found


def test_drive_deck_joins_the_plates_and_lets_both_drivers_go_while_they_share(spec, committed):
    timing, shifter, driver_w = committed_drive(committed)
    deck, _ = sizing.drive_deck(sizing.drive_side(timing, shifter, driver_w), sizing.corner(spec, "tt"), 1.2, 2.15,
                                15e-12, 20.0, "sharing", 50e-9, 1.55)
    devices = written_devices(deck)
    nodes = {entry[0]: entry[5:] for entry in devices}
    # two NMOS in series between the plates, one gated by the phases, one by both pull-downs
    assert nodes["MSA"] == ("b1", "rg", "sx", "0") and nodes["MSB"] == ("b2", "rk", "sx", "0")

    # both phases low: both gates of the switch high, every output device off, neither plate driven
    levels = sizing.logic_levels(devices, {"f1": False, "f2": False})
    assert levels["rg"] is True and levels["rk"] is True
    assert levels["bu1"] is levels["bu2"] is True and levels["bd1"] is levels["bd2"] is False
    assert "b1" not in levels and "b2" not in levels

    # one phase high, in either order of the phases: its plate up, the other down, the switch open
    for high, low in (("1", "2"), ("2", "1")):
        levels = sizing.logic_levels(devices, {f"f{high}": True, f"f{low}": False})
        assert levels["rg"] is False and levels["rk"] is False
        assert levels[f"b{high}"] is True and levels[f"b{low}"] is False
        assert levels[f"bu{high}"] is False and levels[f"bd{low}"] is True


def test_sharing_saves_half_of_one_plates_loss_as_a_hand_calculation_says(spec, ss_hot_data, committed):
    # the committed drive side at ss_hot with 200 fF on each bottom plate and nothing else of the plates
    corner = sizing.corner(spec, "ss_hot")
    timing, shifter, driver_w = committed_drive(committed)
    fly = sizing.Array(2, 2, 57.5)
    plate = 200e-15
    share = plate / fly.capacitance(ss_hot_data)
    deck, names = sizing.drive_deck(sizing.drive_side(timing, shifter, driver_w), corner, corner.vdd, 2.15,
                                    fly.capacitance(ss_hot_data), 20.0, "test_sharing_ss_hot", spec.period, 1.55,
                                    charge_width=70.0, plates=(share, 0.0))
    drive = sizing.drive_from(sizing.ngspice("test_sharing_ss_hot", deck, names), corner.vdd, driver_w)
    plated = dataclasses.replace(spec, bottom_share=share, top_share=0.0)
    pump = sizing.Pump(False, fly, sizing.Array(2, 3, 47.5), 70.0, 20.0, driver_w)
    found = sizing.predict(pump, ss_hot_data, drive, plated, corner)
    without = sizing.predict(pump, ss_hot_data, dataclasses.replace(drive, reuse=0.0), plated, corner)
    saved = (without.losses["bottom plates"] - found.losses["bottom plates"]) / 2
    hand = plate * corner.vdd ** 2 * spec.clock / 2
    print(f"rising plate at {drive.reuse:.1%} of VDD after {drive.sharing * 1e9:.2f} ns of sharing: "
          f"{saved * 1e6:.3f} uW saved on each plate, {hand * 1e6:.3f} uW from C VDD^2 f / 2")
    assert saved == pytest.approx(hand, rel=0.10)


@pytest.mark.parametrize("rise, message", [(-0.01, "outside 0 to VDD"), (1.21, "outside 0 to VDD")])
def test_a_rising_plate_outside_the_rails_is_refused(rise, message):
    values = {"rise1_v": 0.6, "rise2_v": 2 * rise - 0.6}
    with pytest.raises(sizing.SizingError, match=message):
        sizing.shared_share(values, 1.2)


def sharing_stand_in(rg, rk, let_go, take_over):
    """A deck of ideal sources with the sharing's edges at known times (ns, each a 0.1 ns ramp whose
    midpoint crosses VDD/2 0.05 ns after its start), read by the drive deck's own sharing lines."""
    ramp = lambda name, node, times, low, high: (
        f"V{name} {node} 0 pwl(0 {low} " + " ".join(
            f"{time}n {a} {time + 0.1:g}n {b}" for time, (a, b) in zip(times, [(low, high), (high, low)][:len(times)]))
        + ")")
    lines = ["* sharing stand-in",
             ramp("rg", "rg", rg, 0, 1.2), ramp("rk", "rk", rk, 0, 1.2),
             ramp("bu1", "bu1", [let_go[0]], 0, 1.2), ramp("bd2", "bd2", [let_go[1]], 1.2, 0),
             ramp("bd1", "bd1", [take_over[0]], 0, 1.2), ramp("bu2", "bu2", [take_over[1]], 1.2, 0),
             "Vb1 b1 0 pwl(0 1.2 12.6n 1.2 13.6n 0.65 20n 0.65)", "Vb2 b2 0 pwl(0 0 12.6n 0 13.6n 0.55 20n 0.55)",
             ".control", "set num_threads=1", "tran 10p 20n", "let from = 10e-9", 'set start = "$&from"']
    found, names = sizing.sharing_lines(1, 2, 1.2)
    return "\n".join(lines + found + [".endc", ".end", ""]), names


@pytest.mark.parametrize("rg, rk, let_go, take_over", [
    ((12.0, 14.0), (12.5, 15.0), (12.2, 12.3), (14.4, 14.3)),
    # the other gate the later to close and the earlier to open, and the other device the later to let go
    ((12.5, 14.0), (12.0, 15.0), (12.3, 12.2), (14.3, 14.4)),
    ((12.0, 15.0), (12.5, 14.0), (12.3, 12.2), (14.4, 14.3)),
])
def test_sharing_is_read_on_a_stand_in_whose_edges_are_known(rg, rk, let_go, take_over):
    deck, names = sharing_stand_in(rg, rk, let_go, take_over)
    values = sizing.ngspice("test_sharing_stand_in", deck, names)
    # joined from the later rise, 12.55 ns, to the earlier fall, 14.05 ns; let go at 12.35 ns, taken over
    # at 14.35 ns; the plates at 0.65 and 0.55 V as the sharing ends
    assert values["sharing1_ns"] == pytest.approx(1.5, abs=0.02)
    assert values["dead1_ns"] == pytest.approx(0.2, abs=0.02)
    assert values["rise1_v"] == pytest.approx(0.55, abs=0.005)
    assert values["gap1_v"] == pytest.approx(0.10, abs=0.005)


def test_a_sharing_switch_that_never_closes_gives_no_figures_and_an_unusable_drive():
    deck, names = sharing_stand_in((12.0, 14.0), (), (12.2, 12.3), (14.4, 14.3))
    with pytest.raises(sizing.MissingValue):
        sizing.ngspice("test_sharing_never", deck, names)
    drive = sizing.drive_from(None, 1.2, 10.0)
    assert not drive.usable and not drive.shares(1.2)


# the dead-time cell's load

class DeadSizer(sizing.Sizer):
    """A sizer whose dead-time runs return given figures, {width: {corner: (first kick, second kick, gap)}}."""
    def __init__(self, spec, found):
        super().__init__(spec, 1, say=print)
        self.found = found

    def run(self, jobs):
        values = []
        for tag, _, _ in jobs:
            width, name = tag.removeprefix("dead_w").split("_", 1)
            first, second, gap = self.found[float(width)][name]
            values.append({"kick1_v": first, "kick2_v": second, "gap1_ns": gap * 1e9, "gap2_ns": gap * 1e9 + 0.1})
        return values


def dead(spec, width=None, name=None, value=None, second=False, gap=None):
    """Every load at 0.05 V and a 1 ns gap at every corner, but for one (width, corner) whose first or second
    cell reads value, or whose gap is gap."""
    found = {load: {corner: (0.05, 0.05, 1e-9) for corner in spec.corners} for load in sizing.DEAD_LOAD_WIDTHS}
    if width is not None:
        first, other, apart = found[width][name]
        if value is not None:
            first, other = (0.05, value) if second else (value, 0.05)
        found[width][name] = (first, other, apart if gap is None else gap)
    return found


@pytest.mark.parametrize("second", [False, True], ids=["first_cell", "second_cell"])
@pytest.mark.parametrize("value, chosen", [
    (sizing.KICK + 1e-4, 0.5),  # just past the limit, so the next width
    (sizing.KICK, 0.3),
    (sizing.KICK - 1e-4, 0.3),
])
def test_dead_load_is_the_narrowest_within_the_kick(spec, second, value, chosen):
    width, tried = DeadSizer(spec, dead(spec, 0.3, "ss_cold", value, second)).dead_load()
    assert width == chosen
    # tried from the narrowest, and no further than the choice
    assert sorted(tried) == [load for load in sizing.DEAD_LOAD_WIDTHS if load <= chosen]
    assert tried[0.3]["ss_cold"] == (pytest.approx(max(value, 0.05)), pytest.approx(1e-9))


@pytest.mark.parametrize("gap, chosen", [(sizing.GAP - 1e-12, 0.5), (sizing.GAP, 0.3), (sizing.GAP + 1e-12, 0.3)])
def test_dead_load_keeps_the_phases_apart(spec, gap, chosen):
    width, tried = DeadSizer(spec, dead(spec, 0.3, "ff_cold", gap=gap)).dead_load()
    assert width == chosen
    assert tried[0.3]["ff_cold"][1] == pytest.approx(gap, abs=1e-15)


def test_no_dead_load_within_the_kick_fails(spec):
    found = dead(spec)
    for width in found:
        found[width]["ff_cold"] = (0.15, 0.05, 1e-9)
    found[sizing.DEAD_LOAD_WIDTHS[-1]]["tt"] = (0.12, 0.05, 0.8e-9)
    with pytest.raises(sizing.SizingError, match=r"no dead-time load up to 2 um .* 0.150 V at ff_cold and 0.800 ns at tt"):
        DeadSizer(spec, found).dead_load()


def test_narrowest_load_in_both_orders():
    passing = {"tt": (0.05, 1e-9), "ss_cold": (0.09, 0.8e-9)}
    kicked, close = {"tt": (0.05, 1e-9), "ss_cold": (0.11, 1e-9)}, {"tt": (0.05, 0.6e-9), "ss_cold": (0.05, 1e-9)}
    for failing in (kicked, close):
        assert sizing.narrowest_load({0.5: passing, 0.3: failing}) == 0.5
        assert sizing.narrowest_load({0.3: failing, 0.5: passing}) == 0.5
        assert sizing.narrowest_load({0.3: failing}) is None
    assert sizing.narrowest_load({0.3: passing, 0.5: passing}) == 0.3
    assert sizing.narrowest_load({0.3: {}}) is None


def test_dead_deck_loads_each_dead_time_cell(spec):
    corner = sizing.corner(spec, "tt")
    deck = sizing.dead_deck(corner, 1.32, "test", spec.period, 0.5)
    for index in (1, 2):
        assert f"XDT{index}E vck f{index}y vck vck sg13_lv_pmos w=0.5u l=1u ng=1" in deck
        assert f"XDT{index}B_P f{index}y f{index}x vck vck sg13_lv_pmos w=0.3u l=0.13u ng=1" in deck
        assert f"CwD{index} f{index} 0 4e-14" in deck
    assert "XDT1E" not in sizing.dead_deck(corner, 1.32, "test", spec.period, 0.0)


def test_dead_deck_reads_the_kick_that_the_stress_bench_read(spec):
    # On a80c167 the stress bench at tt and VDD 1.32 V read the long-channel dead-time cell's output at
    # -0.398 V (XDT2B_P d-s 1.7176 V), with the cell's pull-up of 0.3/1.5 um and no load; the deck holds
    # the phases alone, with the block's loads on them.
    corner = sizing.corner(spec, "tt")
    deck = sizing.dead_deck(corner, 1.32, "old", spec.period, 0.0, ("lv_pmos", 0.3, 1.5, 1))
    values = sizing.ngspice("test_dead_old_tt", deck, sizing.DEAD_NAMES)
    kick = max(values["kick1_v"], values["kick2_v"])
    print(f"old dead-time cell at tt, 1.32 V: {kick:.3f} V past a rail, the stress bench 0.398 V; gaps "
          f"{values['gap1_ns']:.3f} and {values['gap2_ns']:.3f} ns")
    assert 0.75 < kick / 0.398 < 1.25
    # both loops alike, and the phases apart by a positive gap
    assert values["kick1_v"] == pytest.approx(values["kick2_v"], rel=0.05)
    assert 0.5 < values["gap1_ns"] < 2 and values["gap2_ns"] == pytest.approx(values["gap1_ns"], rel=0.05)


def test_committed_dead_time_load_keeps_the_kick(committed):
    dead = committed["cp_doubler"]["dead_cell"]
    assert dead["load_w_um"] in sizing.DEAD_LOAD_WIDTHS and dead["kick_limit_v"] == sizing.KICK
    assert dead["gap_least_ns"] == pytest.approx(sizing.GAP * 1e9)
    assert sorted(dead["kick_v"]) == sorted(dead["gap_ns"]) == sorted(sizing.read_spec().corners)
    assert all(0 <= kick <= sizing.KICK for kick in dead["kick_v"].values())
    assert all(gap >= sizing.GAP * 1e9 for gap in dead["gap_ns"].values())
    names = {device["name"]: device for device in committed["cp_doubler"]["device"]}
    assert names["DT1E"]["w_um"] == names["DT2E"]["w_um"] == dead["load_w_um"]
