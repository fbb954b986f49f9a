"""Sizing runs"""

import re

import pytest

import sizing_decks
import sizing_models
import sizing_runs
import sizing_spec
import sizing_circuits
from conftest import ROOT
from rampcell.switch import KINDS


# failed runs

def test_a_failed_run_fails():
    with pytest.raises(sizing_spec.SizingError, match="exited with 1"):
        sizing_runs.parse("case", "ron_output = 531.0\n", ["ron_output"], code=1)
    with pytest.raises(sizing_spec.SizingError, match="Error: unknown subckt"):
        sizing_runs.parse("case", "Error: unknown subckt: sg13_nokit\nron_output = 531.0\n", ["ron_output"])


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(sizing_spec.MissingValue, match="printed no ron_output"):
        sizing_runs.parse("case", "ron_charge = 400\n", ["ron_output"])
    with pytest.raises(sizing_spec.SizingError, match="not a number"):
        sizing_runs.parse("case", "ron_output = nan(x)\n", ["ron_output"])
    with pytest.raises(sizing_spec.MissingValue, match="measure"):
        sizing_runs.parse("case", "Error: measure  g_on  when(WHEN) : out of interval\n", ["ton_ns"])


def test_a_broken_deck_never_gives_a_resistance(spec):
    deck = sizing_decks.device_deck(sizing_spec.corner(spec, "tt"), 2.15).replace("sg13_hv_pmos", "sg13_nokit_pmos", 1)
    with pytest.raises(sizing_spec.SizingError):
        sizing_runs.ngspice("test_broken_device_deck", deck, sizing_decks.device_names())


# the state that every run starts from

def test_start_state_follows_the_logic_from_the_clock_low(spec):
    devices = sizing_circuits.drive_side(sizing_circuits.Timing(3), sizing_circuits.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    levels = sizing_runs.logic_levels(devices, {"clk": False})
    # the phase NOR of the low clock is high, the other low; the first plate follows its phase
    assert (levels["clkb"], levels["f1"], levels["f2"], levels["f1d"], levels["f2d"]) == (True, True, False, True, False)
    assert (levels["b1"], levels["b2"]) == (True, False)
    # the first gate phase is high once its plate is seen high, so its output switch conducts
    assert (levels["p1"], levels["p2"]) == (True, False)
    nodeset, held = sizing_runs.start_lines(devices, 1.2, 2.15)
    assert "v(g1)=0 " in nodeset + " " and "v(g2)=2.15" in nodeset
    assert held == ".ic v(n1)=2.15 v(n2)=1.2 v(vpo)=2.15 v(w1)=2.15 v(w2)=2.15"


def test_start_state_refuses_a_gate_that_is_both_high_and_low():
    devices = sizing_circuits.inverter("A", "x", "y", "vck") + sizing_circuits.inverter("B", "x", "z", "vck") \
        + sizing_circuits.inverter("C", "y", "z", "vck")
    with pytest.raises(sizing_spec.SizingError, match="z both high and low"):
        sizing_runs.logic_levels(devices, {"x": True})


def test_start_state_needs_both_plates():
    with pytest.raises(sizing_spec.SizingError, match="bottom plate b1 unknown"):
        sizing_runs.start_lines(sizing_circuits.inverter("A", "x", "y", "vck"), 1.2, 2.15)


# the two runs that stopped the sizing at its start, kept as the decks that failed

MODELS = {kind.model: name for name, kind in KINDS.items()}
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
    with pytest.raises(sizing_spec.SizingError):
        sizing_runs.ngspice(f"test_old_{case}", text, ["lead1_ns", "conduct1_ns"])


@pytest.mark.parametrize("case", sorted(STARTS))
def test_the_same_run_goes_through_from_the_start_state(spec, case):
    devices, options = failed_run(case)
    print(f"{case}: {len(devices)} devices of the drive side, {options}")
    deck, names = sizing_decks.drive_deck(devices, sizing_spec.corner(spec, STARTS[case]), options["vdd"], options["vout"],
                                    options["fly"], options["output_width"], f"test_start_{case}", spec.period,
                                    options["off_level"], charge_width=options["charge_width"])
    assert " uic" not in deck and ".nodeset " in deck
    values = sizing_runs.ngspice(f"test_start_{case}", deck, names)
    drive = sizing_models.drive_from(values, options["vdd"], 10.0)
    print(f"{case}: lead {drive.lead * 1e9:.2f} ns, conduction {drive.conduct * 1e9:.2f} ns")
    # figures to judge the choice by; a lead too short is the sweep's to mend with more delay cells
    assert drive.conduct > 0 and drive.onset > 0 and abs(drive.lead) < spec.period / 2


# the run cache

def resistor_deck(title, ohms=1000):
    return "\n".join([f"* {title}", "V1 a 0 1", f"R1 a 0 {ohms}", ".control", "set num_threads=1", "op",
                      "let current = -i(V1)", "print current", ".endc", ".end", ""])


def test_the_same_deck_under_two_titles_runs_once():
    runner = sizing_runs.Runner(1, say=print)
    try:
        first, second = runner.run([("test_cache_first", resistor_deck("first"), ["current"]),
                                    ("test_cache_second", resistor_deck("second"), ["current"])], "cache")
        again = runner.run([("test_cache_third", resistor_deck("third"), ["current"])], "cache again")
    finally:
        runner.close()
    assert runner.count == 1
    assert first == second == again[0] == {"current": pytest.approx(1e-3)}
    assert not (sizing_runs.RUNS / "test_cache_second").exists()


def test_decks_one_character_apart_run_twice():
    runner = sizing_runs.Runner(2, say=print)
    try:
        found = runner.run([("test_cache_1k", resistor_deck("one"), ["current"]),
                            ("test_cache_2k", resistor_deck("one", 2000), ["current"])], "cache")
    finally:
        runner.close()
    assert runner.count == 2
    assert [values["current"] for values in found] == [pytest.approx(1e-3), pytest.approx(0.5e-3)]


def test_one_name_for_two_decks_is_refused():
    runner = sizing_runs.Runner(1, say=print)
    try:
        runner.run([("test_cache_name", resistor_deck("one"), ["current"])], "cache")
        with pytest.raises(sizing_spec.SizingError, match="both named test_cache_name"):
            runner.run([("test_cache_name", resistor_deck("one", 2000), ["current"])], "cache")
    finally:
        runner.close()


def test_a_missing_figure_of_a_deck_run_before_is_missing_again():
    runner = sizing_runs.Runner(1, say=print)
    try:
        found = runner.run([("test_cache_none", resistor_deck("one"), ["voltage"]),
                            ("test_cache_none_again", resistor_deck("two"), ["voltage"])], "cache", tolerant=True)
        with pytest.raises(sizing_spec.MissingValue, match="test_cache_none_again printed no voltage"):
            runner.run([("test_cache_none_again", resistor_deck("two"), ["voltage"])], "cache")
    finally:
        runner.close()
    assert found == [None, None] and runner.count == 1
