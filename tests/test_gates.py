"""Threshold and delay benches of the gate test cells, on stand-ins"""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, load

gates = load("benches/gates.py")

HEADER = ".lib cornerMOShv.lib mos_tt\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n"

# Each stand-in is an ideal gate, y = VDD/2 (1 - tanh(4 (x - t))) for an input x and a threshold t,
# either straight to Y, where the bench must read no delay, or through an RC of 1 ns, where a
# step would cross the middle after ln 2 ns
INVERTER = """.subckt test_inverter A Y VDD VSS
Bgate x VSS V = 0.6 - 0.6 * tanh(4 * (v(A) - {threshold}))
Rout x Y {resistance}
Cout Y VSS 1p
.ends"""
NOR2 = """.subckt test_nor2 A B Y VDD VSS
Bgate x VSS V = 0.6 - 0.6 * tanh(4 * (max(v(A), v(B)) - {threshold}))
Rout x Y {resistance}
Cout Y VSS 1p
.ends"""
STUCK = """.subckt {name} {ports}
Rstuck Y VSS 1k
.ends"""


def run(tmp_path, bench, standin):
    deck = (tmp_path / "deck.sp")
    text = gates.inverter_deck(gates.devices()) if bench == "inverter" else gates.nor2_deck(gates.devices())
    title, rest = text.split("\n", 1)
    deck.write_text(f"{title}\n{HEADER}{standin}\n{rest}")
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    delays = [float(value) for value in re.findall(r"^delay_ns\s*=\s*(\S+)", log, re.MULTILINE)]
    # the measure prints its value once, and the print again
    threshold = [float(value) for value in re.findall(r"^threshold_v\s*=\s*(\S+)", log, re.MULTILINE)][-1:]
    print(f"{bench}: delays {delays}, threshold {threshold}")
    return delays, threshold, log


@pytest.mark.parametrize("bench, cell", [("inverter", INVERTER), ("nor2", NOR2)])
def test_fast_gate_reads_a_short_delay_on_either_edge(tmp_path, bench, cell):
    delays, threshold, _ = run(tmp_path, bench, cell.format(threshold=0.6, resistance="100"))
    assert len(delays) == 2 and all(0.02 < delay < 0.1 for delay in delays)
    assert threshold == pytest.approx([0.6], abs=0.002)


@pytest.mark.parametrize("bench, cell", [("inverter", INVERTER), ("nor2", NOR2)])
def test_delay_of_an_rc_is_about_ln2_tau_on_both_edges(tmp_path, bench, cell):
    # the input edge is not a step, so each delay lies a little under 0.69 ns, never negative or doubled
    delays, _, _ = run(tmp_path, bench, cell.format(threshold=0.6, resistance="1k"))
    assert len(delays) == 2 and all(0.45 < delay < 0.8 for delay in delays)


@pytest.mark.parametrize("bench, cell", [("inverter", INVERTER), ("nor2", NOR2)])
def test_threshold_off_the_middle_is_read_at_the_input(tmp_path, bench, cell):
    _, threshold, _ = run(tmp_path, bench, cell.format(threshold=0.45, resistance="1m"))
    assert threshold == pytest.approx([0.45], abs=0.002)


@pytest.mark.parametrize("bench, ports", [("inverter", "A Y VDD VSS"), ("nor2", "A B Y VDD VSS")])
def test_gate_that_never_switches_prints_past_its_limits(tmp_path, bench, ports):
    name = "test_inverter" if bench == "inverter" else "test_nor2"
    delays, threshold, log = run(tmp_path, bench, STUCK.format(name=name, ports=ports))
    assert delays == [1000, 1000]
    assert threshold == [-1]
    assert "never came" in log and "never crossed" in log


def test_copies_take_their_sizes_from_the_sizing_file():
    sizes = gates.devices()
    deck = gates.inverter_deck(sizes)
    kind, w, l, fingers = sizes["DL1_03_N"]
    assert f"Xafter_N next y 0 0 sg13_lv_nmos w={w:g}u l={l:g}u ng={fingers}" in deck
    assert "test_nor2" in gates.nor2_deck(sizes) and "Cwire y 0 40f" in gates.nor2_deck(sizes)


def test_bad_sizing_file_is_refused(tmp_path):
    with pytest.raises(gates.BenchError, match="is missing"):
        gates.devices(tmp_path / "nothing.toml")
    garbled = tmp_path / "sizing.toml"
    garbled.write_text((ROOT / "design" / "doubler" / "sizing.toml").read_text().replace('w_um = 0.15', 'w_um = "thin"', 1))
    with pytest.raises(gates.BenchError, match="no usable"):
        gates.devices(garbled)
    garbled.write_text("[cp_doubler]\n")
    with pytest.raises(gates.BenchError, match="no usable"):
        gates.devices(garbled)
    with pytest.raises(gates.BenchError, match="no device DL1_01_N"):
        gates.inverter_deck({})
    assert gates.main(["--sizing", str(tmp_path / "nothing.toml"), "--out", str(tmp_path / "decks")]) == 1
    assert not (tmp_path / "decks").exists()


def test_delay_rows_are_the_sizings_window_of_their_revision_widened_by_10_percent():
    # The windows were taken from the sizing of the revision that added the rows, before its
    # drive-side runs held the gates' drawn capacitance, and they stand as they were.
    import re as pattern
    import tomllib
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]}
    for gate in ("inverter", "nor2"):
        row = rows[f"{gate}_delay"]
        least, greatest = (float(value) for value in pattern.search(r"the sizing's ([\d.]+) to ([\d.]+) ns",
                                                                    row["about"]).groups())
        print(f"{gate}: {least} to {greatest} ns, row {row['min']} to {row['max']} ns")
        assert row["min"] == pytest.approx(0.9 * least, abs=1e-3)
        assert row["max"] == pytest.approx(1.1 * greatest, abs=1e-3)
