"""Doubler sizing script"""

import os
import subprocess
import sys

import pytest

import sizing
import sizing_circuits
import sizing_models
import sizing_writers
from conftest import ROOT
from rampcell.check.gate_parasitics import FILE as GATE_PARASITICS

SIZING = ROOT / "design" / "doubler" / "sizing.toml"


# the script as a command

def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "design" / "doubler" / "sizing.py"), *arguments],
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


def outputs(folder):
    """Options that send the three files to a folder of the test's own."""
    return ["--out", str(folder / "sizing.toml"), "--tables", str(folder / "sizing_tables.rst"),
            "--sizes", str(folder / "doubler_sizes.rst")]


def test_bad_input_keeps_the_earlier_output(tmp_path):
    out = tmp_path / "sizing.toml"
    out.write_text("earlier\n")
    done = run_script("--limits", str(tmp_path / "nothing.toml"), *outputs(tmp_path))
    assert done.returncode == 1
    assert "limits file" in done.stderr and "missing" in done.stderr
    assert out.read_text() == "earlier\n"
    assert not (tmp_path / "sizing_tables.rst").exists() and not (tmp_path / "doubler_sizes.rst").exists()


def test_bad_options_are_refused(tmp_path):
    assert "at least one run" in run_script("--jobs", "0").stderr
    assert "is a folder" in run_script("--out", str(tmp_path)).stderr
    assert "is a folder" in run_script("--sizes", str(tmp_path)).stderr


def test_a_fresh_run_reproduces_the_committed_files(tmp_path):
    done = run_script(*outputs(tmp_path))
    print(done.stdout[-3000:])
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "sizing.toml").read_text() == SIZING.read_text()
    for name in ("sizing_tables.rst", "doubler_sizes.rst"):
        assert (tmp_path / name).read_text() == (ROOT / "doc" / name).read_text(), name


def test_broken_gate_parasitics_stop_the_sizing_and_keep_the_earlier_output(tmp_path):
    out = tmp_path / "sizing.toml"
    out.write_text("earlier\n")
    bad = tmp_path / "gate_parasitics.toml"
    bad.write_text(GATE_PARASITICS.read_text().replace('"A Y" = ', '"A Y" = -', 1))
    done = run_script("--gate-parasitics", str(bad), *outputs(tmp_path))
    print(done.stderr)
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1 and "gate parasitics:" in done.stderr and "is negative" in done.stderr
    assert out.read_text() == "earlier\n"


def test_nest_leaves_the_least_turn_off_lead(committed):
    timing = committed["cp_doubler"]["timing"]
    assert timing["turnoff_lead_ns"] >= timing["turnoff_lead_min_ns"] == 0.5
    assert timing["toff_max_ns"] >= timing["toff_worst_ns"]


def test_committed_size_tables_are_those_of_the_committed_sizing(committed):
    assert (ROOT / "doc" / "doubler_sizes.rst").read_text() == sizing_writers.size_tables(committed)


# the delay line: the schematic's floor first, then the lead conditions from it

class LineSizer:
    """A sizer whose drive sides keep their timing as the schematic has them from `floor` delay cells up, and
    whose lead conditions keep the lead from `lead` cells up; it counts the lead conditions' runs."""
    def __init__(self, floor, lead):
        self.floor, self.lead, self.judged = floor, lead, []
        self.data = {"tt": sizing_models.DeviceData({}, {}, 1e-15, 0.0)}

    def say(self, text):
        print(text)

    def drives(self, setups, charge_width, latch=False, drawn=True):
        timing = setups["schematic"][0]
        usable = sizing_models.Drive(20e-9, 0, 0, 10.0, 0, 0, onset=1e-9,
                                     lead=1e-9 if timing.fall >= self.floor else 0.0)
        return {"schematic": {"tt": usable, "ss_hot": usable}}

    def leads(self, timing, *sizes):
        self.judged.append(timing.fall)
        lead = 1e-9 if timing.fall >= self.lead else 0.5e-9
        return {"tt_1.2V": (lead, 1e-9, 0.1e-9, 2e-9, 0.05)}, {}


def line_choice(fall):
    pump = sizing_models.Pump(False, sizing_models.Array(2, 2, 50.0), sizing_models.Array(2, 2, 50.0), 80.0, 20.0, 10.0)
    return sizing.Choice(sizing_circuits.Shifter(2.0, 0.5, 0.5, 1.0), sizing_circuits.Timing(fall), pump, 20.0)


@pytest.mark.parametrize("start, floor, lead, chosen, judged", [
    (2, 3, 1, 3, [3]),  # the schematic needs a cell more, and the lead conditions run only there
    (5, 3, 1, 3, [5, 4, 3]),  # both keep their timing with fewer cells, down to the schematic's floor
    (2, 1, 4, 4, [2, 3, 4, 3]),  # the lead conditions need more cells; a count judged again comes from the cache
])
def test_lead_conditions_never_run_below_the_schematics_floor(start, floor, lead, chosen, judged):
    sizer = LineSizer(floor, lead)
    found = sizing.schematic_floor(sizer, line_choice(start))
    assert found == floor
    choice, _, _ = sizing.settle_line(sizer, line_choice(start), found)
    assert choice.timing.fall == chosen and sizer.judged == judged
