"""Doubler sizing script"""

import os
import subprocess
import sys

from conftest import ROOT
from rampcell.check.gate_parasitics import FILE as GATE_PARASITICS

SIZING = ROOT / "design" / "doubler" / "sizing.toml"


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


def test_broken_gate_parasitics_stop_the_sizing_and_keep_the_earlier_output(tmp_path):
    out = tmp_path / "sizing.toml"
    out.write_text("earlier\n")
    bad = tmp_path / "gate_parasitics.toml"
    bad.write_text(GATE_PARASITICS.read_text().replace('"A Y" = ', '"A Y" = -', 1))
    done = run_script("--gate-parasitics", str(bad), "--out", str(out), "--tables", str(tmp_path / "tables.rst"))
    print(done.stderr)
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1 and "gate parasitics:" in done.stderr and "is negative" in done.stderr
    assert out.read_text() == "earlier\n"


def test_nest_leaves_the_least_turn_off_lead(committed):
    timing = committed["cp_doubler"]["timing"]
    assert timing["turnoff_lead_ns"] >= timing["turnoff_lead_min_ns"] == 0.5
    assert timing["toff_max_ns"] >= timing["toff_worst_ns"]
