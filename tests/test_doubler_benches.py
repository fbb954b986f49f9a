"""Measurements of the doubler's pump and startup benches, on stand-ins"""

import os
import re
import shutil
import subprocess
import sys

import pytest

from cases import standins
from conftest import ROOT, load

schematics = load("design/doubler/xschem/schematics.py")

BENCHES = ROOT / "build" / "benches"
HEADER = """.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
"""


def bench_top(name):
    """The netlisted testbench's own lines, without the block it holds."""
    path = BENCHES / f"{name}.sp"
    assert path.is_file(), f"{path} is missing: make benches writes it"
    lines = []
    for line in path.read_text().splitlines()[1:]:
        if line.startswith("**.ends"):
            break
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def run(tmp_path, bench, standin):
    """Figures that the bench and its post script print with the stand-in in place of cp_doubler."""
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    (tmp_path / "deck.sp").write_text(f"* {bench} bench on a stand-in\n{HEADER}{bench_top(bench)}\n{standin}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    (tmp_path / "run.log").write_text(log)
    # only the level shifter bench lists measures that may fail, in signoff/doubler.toml
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)
              and not (bench == "levelshift" and line.lower().startswith("error: measure"))]
    assert done.returncode == 0 and not errors, errors
    if bench == "pump":
        post = subprocess.run([sys.executable, str(ROOT / "benches" / "pump_post.py")], capture_output=True, text=True,
                              env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, check=True)
        log += post.stdout
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    print({name: figures[name] for name in sorted(figures)})
    return figures, log


def test_turnoff_lead_reads_the_gate_edge_before_the_plate(tmp_path):
    figures, _ = run(tmp_path, "pump", standins.standin(standins.STEADY, gate_rise=29.05e-9))
    assert figures["turnoff_lead_ns"] == pytest.approx(1.0, abs=0.1)


def test_turnoff_lead_of_a_gate_edge_after_the_plate_is_negative(tmp_path):
    figures, _ = run(tmp_path, "pump", standins.standin(standins.STEADY, gate_rise=31.05e-9))
    assert figures["turnoff_lead_ns"] == pytest.approx(-1.0, abs=0.1)


def test_ripple_and_minimum_of_a_square_wave(tmp_path):
    figures, _ = run(tmp_path, "pump", standins.standin(standins.SQUARE))
    assert figures["ripple_mv"] == pytest.approx(50.0, abs=0.5)
    assert figures["vout_min_v"] == pytest.approx(2.0 - 0.025, abs=0.0005)
    assert figures["vout_avg_v"] == pytest.approx(2.0, abs=0.001)


def test_efficiency_counts_vdd_and_the_clock(tmp_path):
    figures, _ = run(tmp_path, "pump", standins.standin(standins.STEADY))

    # the clock is 0 for 25 ns less its two 0.2 ns edges, VDD for the rest, with linear edges
    vdd, period, edge = 1.2, 50e-9, 0.2e-9
    high = period / 2 - edge
    clock = vdd ** 2 / 36e3 * (high + 2 * edge / 3) / period
    supply = vdd ** 2 / 6e3
    delivered = 2.0 * 100e-6
    hand = 100 * delivered / (supply + clock)
    without_clock = 100 * delivered / supply
    print(f"hand efficiency {hand:.2f} %, {without_clock:.2f} % without the clock")
    assert figures["efficiency_pct"] == pytest.approx(hand, abs=0.5)
    assert without_clock - hand > 2


@pytest.mark.parametrize("source", [standins.RISING, standins.FALLING])
def test_drift_is_the_size_of_the_change(tmp_path, source):
    figures, _ = run(tmp_path, "pump", standins.standin(source))
    assert figures["drift_mv"] == pytest.approx(5.0, abs=0.05)


def test_stand_in_that_never_switches_prints_every_figure_past_its_limit(tmp_path):
    figures, log = run(tmp_path, "pump", standins.standin(standins.COLLAPSING, switching=False))
    assert figures["vout_min_v"] < 1.95 and figures["vout_avg_v"] < 1.95
    assert figures["ripple_mv"] > 80 and figures["drift_mv"] > 1
    assert figures["efficiency_pct"] < 72
    assert figures["turnoff_lead_ns"] < 0.5
    assert "turnoff_lead_ns: " in log


def test_t90_of_a_ramp(tmp_path):
    figures, _ = run(tmp_path, "startup", standins.standin(standins.REACHING))
    # 0.9 of the settled 2.0 V on a ramp of 2 V per us
    assert figures["t90_us"] == pytest.approx(0.9, abs=0.01)
    assert figures["vout_end_v"] == pytest.approx(2.0, abs=0.001)


def test_ramp_that_stalls_prints_t90_past_its_limit(tmp_path):
    figures, log = run(tmp_path, "startup", standins.standin(standins.STALLING))
    assert figures["t90_us"] > 10
    assert "never reached 0.9 of the settled" in log
    assert figures["vout_end_v"] == pytest.approx(1.7, abs=0.001)
    assert figures["start_ratio_pct"] == pytest.approx(85.0, abs=0.01)


def test_start_ratio_of_a_ramp_that_gets_there(tmp_path):
    figures, _ = run(tmp_path, "startup", standins.standin(standins.REACHING))
    assert figures["start_ratio_pct"] == pytest.approx(100.0, abs=0.01)


def test_start_ratio_just_under_the_row(tmp_path):
    figures, _ = run(tmp_path, "startup", standins.standin(standins.SHORT))
    assert figures["start_ratio_pct"] == pytest.approx(97.9, abs=0.01)


def test_start_ratio_takes_means_not_the_trough(tmp_path):
    # a settled start with ripple reads 100%; its trough over the precharged mean would read 98.75%
    figures, _ = run(tmp_path, "startup", standins.standin(standins.RIPPLING))
    assert figures["vout_end_v"] == pytest.approx(1.975, abs=0.001)
    assert figures["start_ratio_pct"] == pytest.approx(100.0, abs=0.02)


def test_collapsed_pump_prints_t90_and_start_ratio_past_their_limits(tmp_path):
    # every VOUT is above 0.9 of a negative settled value, so t90 would read the first time step
    figures, log = run(tmp_path, "startup", standins.standin(standins.COLLAPSED))
    assert figures["t90_us"] >= 1e6
    assert "the precharged run settled at" in log
    assert figures["start_ratio_pct"] == 0


def test_level_shifter_delays_of_known_edges(tmp_path):
    figures, _ = run(tmp_path, "levelshift", standins.standin(None))

    # VOUT is held at the sizing's VOUT; G1 falls from 2.0 V in 0.2 ns from 12 ns and rises in 10 ps at 29.05 ns
    vout, vth = _held(), figures["threshold_v"]
    ton = 12e-9 + 0.2e-9 * (2.0 - vout / 2) / 2.0 - 11.1e-9
    toff = 29.05e-9 + 10e-12 * (vout - vth) / 2.0 - 28.1e-9
    print(f"hand delays: on {ton * 1e9:.3f} ns, off {toff * 1e9:.3f} ns")
    assert figures["ton_ns"] == pytest.approx(ton * 1e9, abs=0.05)
    assert figures["toff_ns"] == pytest.approx(toff * 1e9, abs=0.05)


def test_level_shifter_without_edges_prints_past_its_limit(tmp_path):
    figures, log = run(tmp_path, "levelshift", standins.standin(None, switching=False))
    assert figures["ton_ns"] >= 1000 and figures["toff_ns"] >= 1000
    assert "ton_ns: P1 or G1 never switched" in log and "toff_ns: P1 or G1 never switched back" in log


def _held():
    """The VOUT at which the level shifter bench holds the block at VDD 1.2 V, from its printed operating point."""
    return schematics.precharge_at(schematics.read_sizing(), 1.2)


def test_load_step_reads_the_least_vout_after_the_step_only(tmp_path):
    figures, _ = run(tmp_path, "loadstep", standins.standin(standins.DIPPING))
    assert figures["vout_min_v"] == pytest.approx(1.9, abs=0.001)
    assert figures["light_drift_mv"] == pytest.approx(0.0, abs=0.01)


def test_load_step_of_a_collapsed_pump_reads_past_its_limit(tmp_path):
    figures, _ = run(tmp_path, "loadstep", standins.standin(standins.COLLAPSING))
    assert figures["vout_min_v"] < 1.95
