"""Doubler sizing script"""

import os
import subprocess
import sys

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
