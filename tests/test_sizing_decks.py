"""Sizing decks"""

import dataclasses
import os
import shutil
import subprocess

import pytest

import sizing_circuits
import sizing_decks
import sizing_models
import sizing_parts
import sizing_runs
import sizing_spec
from conftest import load
from rampcell.switch import KINDS


def test_drive_deck_loads_every_net_with_its_budget(spec):
    corner = sizing_spec.corner(spec, "tt")
    devices = sizing_circuits.drive_side(sizing_circuits.Timing(2), sizing_circuits.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    deck, _ = sizing_decks.drive_deck(devices, corner, 1.2, 2.15, 15e-12, 10.0, "budget", 50e-9, 1.4)
    capacitors = {words[1]: float(words[3]) for words in (line.split() for line in deck.splitlines())
                  if words and words[0].startswith("Cw")}
    for net, kind in (("f1", "D"), ("u2", "U"), ("bd1", "BD"), ("b2", "B"), ("p1", "P"), ("pb2", "PB"), ("g1", "G"),
                      ("n2", "N"), ("w1", "W")):
        assert capacitors[net] == pytest.approx(sizing_circuits.WIRING[kind], rel=1e-5, abs=0)
    assert len(capacitors) == 18


def test_latch_drive_deck_has_no_gate_phase_budgets(spec):
    corner = sizing_spec.corner(spec, "tt")
    devices = sizing_circuits.drive_side(sizing_circuits.Timing(2), sizing_circuits.Shifter(2.0, 0.5, 0.3, 0.5), 10.0, latch=True)
    deck, _ = sizing_decks.drive_deck(devices, corner, 1.2, 2.15, 15e-12, 10.0, "budget", 50e-9, 1.4, latch=True)
    nets = {line.split()[1] for line in deck.splitlines() if line.startswith("Cw")}
    assert nets == {"f1", "f2", "u1", "u2", "bd1", "bd2", "b1", "b2", "n1", "n2", "w1", "w2"}


# the gates' drawn capacitance and the delay cell's threshold

def test_drive_deck_holds_each_gates_drawn_capacitance_on_its_nets(spec):
    parts = sizing_parts.read_parts()
    parasitics = parts.gates
    corner = sizing_spec.corner(spec, "tt")
    devices = sizing_circuits.drive_side(sizing_circuits.Timing(3), sizing_circuits.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    deck, _ = sizing_decks.drive_deck(devices, corner, 1.2, 2.15, 15e-12, 10.0, "gates", 50e-9, 1.4, parts=parts)
    capacitors = {}
    drawn = {name for _, name, _ in sizing_circuits.drawn_gates(devices)}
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
    gates = sizing_circuits.drawn_gates(devices)
    assert sorted(capacitors) == sorted(name for _, name, _ in gates)
    assert not any(name.startswith("LS") for name in capacitors)
    # the phase NORs, the gate phases' NORs and the sharing switch's two
    assert len([gate for gate, _, _ in gates if gate == "nor2"]) == 6
    assert "DRU1_1" in capacitors and "DRV1_PU" not in capacitors
    assert [line for line in deck.splitlines() if line.startswith("Cd_DRV1_PU_D_S ")]


def test_drive_deck_without_parasitics_has_no_gate_capacitors(spec):
    devices = sizing_circuits.drive_side(sizing_circuits.Timing(2), sizing_circuits.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    deck, _ = sizing_decks.drive_deck(devices, sizing_spec.corner(spec, "tt"), 1.2, 2.15, 15e-12, 10.0, "bare", 50e-9, 1.4)
    assert not [line for line in deck.splitlines() if line.startswith("Cd_")]
    assert not [line for line in deck.splitlines() if "_f1 " in line]


# the parts as drawn: one device per finger and each device's own capacitance

def test_drawn_deck_splits_every_device_into_its_fingers(spec):
    parts = sizing_parts.read_parts()
    devices = sizing_circuits.drive_side(sizing_circuits.Timing(2), sizing_circuits.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    deck, _ = sizing_decks.drive_deck(devices, sizing_spec.corner(spec, "tt"), 1.2, 2.15, 15e-12, 15.0, "split", 50e-9, 1.4,
                                charge_width=70.0, parts=parts)
    lines = deck.splitlines()
    output = [line for line in lines if line.startswith("XMP1_f")]
    charge = [line for line in lines if line.startswith("XMN2_f")]
    assert len(output) == sizing_circuits.OUTPUT_FINGERS and all("w=1.5u" in line and "ng=1" in line for line in output)
    assert len(charge) == sizing_circuits.CHARGE_FINGERS and all("w=7u" in line for line in charge)
    assert not [line for line in lines if line.startswith("X") and "ng=1" not in line]


def test_cell_threshold_deck_matches_a_finer_sweep_of_the_primitives_bench(spec, tmp_path):
    # the sizing sweeps the delay cell's input directly, the primitives' bench through the cell
    # before it; both must give one threshold at ff 125 C, where the row is closest
    corner = sizing_spec.corner(spec, "ff_hot")
    p = ("lv_pmos", 0.4, 2.0, 1)
    direct = sizing_runs.ngspice("test_cell_threshold", sizing_decks.cell_threshold_deck(corner, p, "test"), ["threshold_v"])
    gates = load("benches/gates.py")
    sizes = gates.devices()
    sizes["DL1_02_P"] = ("lv_pmos", 0.4, 2.0, 1)
    deck = gates.inverter_deck(sizes)
    # the test cell as its schematic, the delay cell's own devices between its pins
    cell = "\n".join([".subckt test_inverter A Y VDD VSS"] + gates.copy("dut", "A", "Y", sizes, "DL1_02") + [".ends"])
    cell = cell.replace(" vdd vdd ", " VDD VDD ").replace(" 0 0 ", " VSS VSS ")
    title, rest = deck.split("\n", 1)
    text = f"{title}\n{sizing_decks.header(corner).rstrip()}\n{cell}\n{rest}"
    bench = sizing_runs.parse("bench", sizing_run(tmp_path, text), ["threshold_v"])
    print(f"threshold at ff_hot: sizing {direct['threshold_v']:.4f} V, bench {bench['threshold_v']:.4f} V")
    assert bench["threshold_v"] == pytest.approx(direct["threshold_v"], abs=1e-3)


def sizing_run(folder, text):
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    return done.stdout + done.stderr


# the bottom plates' sharing

def committed_drive(committed):
    """(Timing, Shifter, driver width) of the committed sizes."""
    block = committed["cp_doubler"]
    widths = {device["name"]: device["w_um"] for device in block["device"] if "w_um" in device}
    timing = sizing_circuits.Timing(block["timing"]["delay_cells"], block["timing"]["sense_delay_cells"],
                           ("lv_pmos", block["delay_cell"]["pmos_w_um"], 2.0, 1), block["sharing"]["switch_w_um"],
                           block["dead_cell"]["load_w_um"])
    shifter = sizing_circuits.Shifter(widths["LS1_N"], widths["LS1_P"], widths["LS1_BN"], widths["LS1_BP"])
    return timing, shifter, block["sizes"]["driver_pull_down_w_um"]


def written_devices(deck):
    """(name, kind, w, l, fingers, d, g, s, b) of the device lines of a deck written without parts."""
    kinds = {kind.model: kind_name for kind_name, kind in KINDS.items()}
    found = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5] in kinds:
            found.append((words[0][1:], kinds[words[5]], 0.0, 0.0, 1) + tuple(words[1:5]))
    return found


def test_drive_deck_joins_the_plates_and_lets_both_drivers_go_while_they_share(spec, committed):
    timing, shifter, driver_w = committed_drive(committed)
    deck, _ = sizing_decks.drive_deck(sizing_circuits.drive_side(timing, shifter, driver_w), sizing_spec.corner(spec, "tt"), 1.2, 2.15,
                                15e-12, 20.0, "sharing", 50e-9, 1.55)
    devices = written_devices(deck)
    nodes = {entry[0]: entry[5:] for entry in devices}
    # two NMOS in series between the plates, one gated by the phases, one by both pull-downs
    assert nodes["MSA"] == ("b1", "rg", "sx", "0") and nodes["MSB"] == ("b2", "rk", "sx", "0")

    # both phases low: both gates of the switch high, every output device off, neither plate driven
    levels = sizing_runs.logic_levels(devices, {"f1": False, "f2": False})
    assert levels["rg"] is True and levels["rk"] is True
    assert levels["bu1"] is levels["bu2"] is True and levels["bd1"] is levels["bd2"] is False
    assert "b1" not in levels and "b2" not in levels

    # one phase high, in either order of the phases: its plate up, the other down, the switch open
    for high, low in (("1", "2"), ("2", "1")):
        levels = sizing_runs.logic_levels(devices, {f"f{high}": True, f"f{low}": False})
        assert levels["rg"] is False and levels["rk"] is False
        assert levels[f"b{high}"] is True and levels[f"b{low}"] is False
        assert levels[f"bu{high}"] is False and levels[f"bd{low}"] is True


def test_sharing_saves_half_of_one_plates_loss_as_a_hand_calculation_says(spec, ss_hot_data, committed):
    # the committed drive side at ss_hot with 200 fF on each bottom plate and nothing else of the plates
    corner = sizing_spec.corner(spec, "ss_hot")
    timing, shifter, driver_w = committed_drive(committed)
    fly = sizing_models.Array(2, 2, 57.5)
    plate = 200e-15
    share = plate / fly.capacitance(ss_hot_data)
    deck, names = sizing_decks.drive_deck(sizing_circuits.drive_side(timing, shifter, driver_w), corner, corner.vdd, 2.15,
                                    fly.capacitance(ss_hot_data), 20.0, "test_sharing_ss_hot", spec.period, 1.55,
                                    charge_width=70.0, plates=(share, 0.0))
    drive = sizing_models.drive_from(sizing_runs.ngspice("test_sharing_ss_hot", deck, names), corner.vdd, driver_w)
    plated = dataclasses.replace(spec, bottom_share=share, top_share=0.0)
    pump = sizing_models.Pump(False, fly, sizing_models.Array(2, 3, 47.5), 70.0, 20.0, driver_w)
    found = sizing_models.predict(pump, ss_hot_data, drive, plated, corner)
    without = sizing_models.predict(pump, ss_hot_data, dataclasses.replace(drive, reuse=0.0), plated, corner)
    saved = (without.losses["bottom plates"] - found.losses["bottom plates"]) / 2
    hand = plate * corner.vdd ** 2 * spec.clock / 2
    print(f"rising plate at {drive.reuse:.1%} of VDD after {drive.sharing * 1e9:.2f} ns of sharing: "
          f"{saved * 1e6:.3f} uW saved on each plate, {hand * 1e6:.3f} uW from C VDD^2 f / 2")
    assert saved == pytest.approx(hand, rel=0.10)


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
    found, names = sizing_decks.sharing_lines(1, 2, 1.2)
    return "\n".join(lines + found + [".endc", ".end", ""]), names


@pytest.mark.parametrize("rg, rk, let_go, take_over", [
    ((12.0, 14.0), (12.5, 15.0), (12.2, 12.3), (14.4, 14.3)),
    # the other gate the later to close and the earlier to open, and the other device the later to let go
    ((12.5, 14.0), (12.0, 15.0), (12.3, 12.2), (14.3, 14.4)),
    ((12.0, 15.0), (12.5, 14.0), (12.3, 12.2), (14.4, 14.3)),
])
def test_sharing_is_read_on_a_stand_in_whose_edges_are_known(rg, rk, let_go, take_over):
    deck, names = sharing_stand_in(rg, rk, let_go, take_over)
    values = sizing_runs.ngspice("test_sharing_stand_in", deck, names)
    # joined from the later rise, 12.55 ns, to the earlier fall, 14.05 ns; let go at 12.35 ns, taken over
    # at 14.35 ns; the plates at 0.65 and 0.55 V as the sharing ends
    assert values["sharing1_ns"] == pytest.approx(1.5, abs=0.02)
    assert values["dead1_ns"] == pytest.approx(0.2, abs=0.02)
    assert values["rise1_v"] == pytest.approx(0.55, abs=0.005)
    assert values["gap1_v"] == pytest.approx(0.10, abs=0.005)


def test_a_sharing_switch_that_never_closes_gives_no_figures_and_an_unusable_drive():
    deck, names = sharing_stand_in((12.0, 14.0), (), (12.2, 12.3), (14.4, 14.3))
    with pytest.raises(sizing_spec.MissingValue):
        sizing_runs.ngspice("test_sharing_never", deck, names)
    drive = sizing_models.drive_from(None, 1.2, 10.0)
    assert not drive.usable and not drive.shares(1.2)


def test_dead_deck_loads_each_dead_time_cell(spec):
    corner = sizing_spec.corner(spec, "tt")
    deck = sizing_decks.dead_deck(corner, 1.32, "test", spec.period, 0.5)
    for index in (1, 2):
        assert f"XDT{index}E vck f{index}y vck vck sg13_lv_pmos w=0.5u l=1u ng=1" in deck
        assert f"XDT{index}B_P f{index}y f{index}x vck vck sg13_lv_pmos w=0.3u l=0.13u ng=1" in deck
        assert f"CwD{index} f{index} 0 4e-14" in deck
    assert "XDT1E" not in sizing_decks.dead_deck(corner, 1.32, "test", spec.period, 0.0)


def test_dead_deck_reads_the_kick_that_the_stress_bench_read(spec):
    # On a80c167 the stress bench at tt and VDD 1.32 V read the long-channel dead-time cell's output at
    # -0.398 V (XDT2B_P d-s 1.7176 V), with the cell's pull-up of 0.3/1.5 um and no load; the deck holds
    # the phases alone, with the block's loads on them.
    corner = sizing_spec.corner(spec, "tt")
    deck = sizing_decks.dead_deck(corner, 1.32, "old", spec.period, 0.0, ("lv_pmos", 0.3, 1.5, 1))
    values = sizing_runs.ngspice("test_dead_old_tt", deck, sizing_decks.DEAD_NAMES)
    kick = max(values["kick1_v"], values["kick2_v"])
    print(f"old dead-time cell at tt, 1.32 V: {kick:.3f} V past a rail, the stress bench 0.398 V; gaps "
          f"{values['gap1_ns']:.3f} and {values['gap2_ns']:.3f} ns")
    assert 0.75 < kick / 0.398 < 1.25
    # both loops alike, and the phases apart by a positive gap
    assert values["kick1_v"] == pytest.approx(values["kick2_v"], rel=0.05)
    assert 0.5 < values["gap1_ns"] < 2 and values["gap2_ns"] == pytest.approx(values["gap1_ns"], rel=0.05)
