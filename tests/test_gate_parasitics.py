"""Gate test cells' drawn capacitance, its committed file and the check after signoff"""

import re
import shutil

import pytest

from conftest import ROOT
from rampcell.check import extracted, gate_parasitics

CASES = ROOT / "tests" / "cases" / "extracted"
COMMITTED = ROOT / "design" / "doubler" / "gate_parasitics.toml"


@pytest.fixture
def netlists(tmp_path):
    """Stand-in extractions of both gate test cells, with the sums of their capacitors known."""
    folder = tmp_path / "netlists"
    shutil.copytree(CASES, folder)
    return folder


def run(*arguments):
    return gate_parasitics.main(list(arguments))


# reading an extraction

def test_sums_each_pair_over_capacitors_and_pieces(netlists):
    found = extracted.couplings(netlists / "test_inverter.spice", "test_inverter")
    print(found)
    # A to Y: 0.3 fF, 0.2 fF written as 0.2f, and 0.05 fF on a piece A__1 of A
    assert found[("A", "Y")] == pytest.approx(0.55e-15, rel=1e-5, abs=0)
    assert found[("A", "VSS")] == pytest.approx(2e-15, rel=1e-5, abs=0)
    assert ("A", "A") not in found


def test_totals_count_a_coupling_on_both_nets():
    pairs = {("A", "Y"): 1e-15, ("A", "VSS"): 2e-15, ("VSS", "Y"): 0.5e-15}
    assert extracted.totals(pairs) == pytest.approx({"A": 3e-15, "Y": 1.5e-15, "VSS": 2.5e-15}, rel=1e-5, abs=0)


def test_only_the_named_subcircuit_is_read(netlists):
    # the stand-in holds a second subcircuit whose capacitors must not count
    found = extracted.couplings(netlists / "test_inverter.spice", "test_inverter")
    assert ("VDD", "Y") in found and found[("VDD", "Y")] == pytest.approx(0.8e-15, rel=1e-5, abs=0)


@pytest.mark.parametrize("line, words", [
    ("Cw9 A Y thin", "'thin' is no capacitance"),
    ("Cw9 A Y", "two nets and a value"),
    ("Cw9 A Y -1e-15", "negative capacitance"),
])
def test_garbled_capacitor_fails_with_its_line(netlists, line, words):
    path = netlists / "test_inverter.spice"
    text = path.read_text().replace(".ends test_inverter", f"{line}\n.ends test_inverter")
    path.write_text(text)
    number = text.splitlines().index(line) + 1
    with pytest.raises(extracted.NetlistError, match=rf"test_inverter.spice:{number}: .*{words}"):
        extracted.couplings(path, "test_inverter")


def test_missing_netlist_or_subcircuit_fails(netlists):
    with pytest.raises(extracted.NetlistError, match="is missing"):
        extracted.couplings(netlists / "nothing.spice", "test_inverter")
    with pytest.raises(extracted.NetlistError, match="no subcircuit test_nokit"):
        extracted.couplings(netlists / "test_inverter.spice", "test_nokit")


# the committed file

def test_committed_file_reads_and_names_its_run():
    run_name, values = gate_parasitics.read(COMMITTED)
    print(run_name)
    assert run_name.startswith("signoff run signoff/primitives.toml")
    assert 0 < values["inverter"][("A", "Y")] < 1e-15
    assert set(values["nor2"]) >= {("A", "Y"), ("B", "Y"), ("X", "Y")}


def test_written_file_reads_back_rounded_up(netlists, tmp_path):
    out = tmp_path / "gate_parasitics.toml"
    assert run("write", "--netlists", str(netlists), "--file", str(out), "--run", "signoff run on nokit") == 0
    run_name, values = gate_parasitics.read(out)
    assert run_name == "signoff run on nokit"
    assert values["inverter"][("A", "Y")] == pytest.approx(0.55e-15, rel=1e-5, abs=0)
    # 0.123 fF is held as 0.13 fF, never under what was measured
    assert values["nor2"][("B", "Y")] == pytest.approx(0.13e-15, rel=1e-5, abs=0)
    assert run("check", "--netlists", str(netlists), "--file", str(out)) == 0


GOOD = "\n".join(['run = "signoff run on nokit"', "", "[inverter]", 'cell = "test_inverter"', "[inverter.ff]",
                  '"A Y" = 0.47', "", "[nor2]", 'cell = "test_nor2"', "[nor2.ff]", '"B Y" = 1.0', ""])


@pytest.mark.parametrize("old, new, words", [
    (None, None, "is missing"),
    ("[inverter]", "[inverter", "gate_parasitics.toml"),
    ('"A Y" = 0.47', '"A Y" = -0.47', "A Y = -0.47 fF is negative"),
    ('"A Y" = 0.47', '"A Y" = "small"', "A Y = 'small' is not a number"),
    ('"A Y" = 0.47', '"A Q" = 0.47', "'A Q' is not two pins"),
    ('"A Y" = 0.47', '"VDD VSS" = 0.47', "'VDD VSS' is not two pins"),
    ('cell = "test_nor2"', 'cell = "test_nokit"', "names cell 'test_nokit'"),
    ('run = "', 'ran = "', "no run names"),
])
def test_broken_file_fails_with_what_is_wrong(tmp_path, netlists, capsys, old, new, words):
    path = tmp_path / "gate_parasitics.toml"
    if old is not None:
        path.write_text(GOOD.replace(old, new))
    with pytest.raises(gate_parasitics.ParasiticsError, match=re.escape(words)):
        gate_parasitics.read(path)
    assert run("check", "--netlists", str(netlists), "--file", str(path)) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.count("\n") == 1 and words in error


def test_the_good_file_of_those_cases_passes(tmp_path):
    path = tmp_path / "gate_parasitics.toml"
    path.write_text(GOOD)
    assert gate_parasitics.read(path)[1]["nor2"] == {("B", "Y"): pytest.approx(1e-15, rel=1e-5, abs=0)}


def edit(path, old, new):
    path.write_text(path.read_text().replace(old, new))


def checked(netlists, out):
    return run("check", "--netlists", str(netlists), "--file", str(out))


@pytest.fixture
def written(tmp_path, netlists):
    """A file written from the stand-in extractions, which they then pass."""
    out = tmp_path / "gate_parasitics.toml"
    assert run("write", "--netlists", str(netlists), "--file", str(out), "--run", "nokit") == 0
    return out


def test_fresh_extraction_over_the_file_fails_with_the_value(written, netlists, capsys):

    # just over the file's 0.55 fF between A and Y
    edit(netlists / "test_inverter.spice", "Cw2 A Y 3e-16", "Cw2 A Y 3.001e-16")
    assert checked(netlists, written) == 1
    error = capsys.readouterr().err
    print(error)
    assert "test_inverter reads 0.550 fF between A Y, over the 0.55 fF" in error

    # and under it
    edit(netlists / "test_inverter.spice", "Cw2 A Y 3.001e-16", "Cw2 A Y 2.9e-16")
    assert checked(netlists, written) == 0


def test_a_new_coupling_that_the_file_lacks_fails(written, netlists, capsys):
    edit(netlists / "test_nor2.spice", ".ends test_nor2", "Cw9 A B 1e-17\n.ends test_nor2")
    assert checked(netlists, written) == 1
    assert "between A B, over the 0.00 fF" in capsys.readouterr().err


def test_missing_extraction_fails(tmp_path, netlists, capsys):
    (netlists / "test_nor2.spice").unlink()
    assert run("check", "--netlists", str(netlists), "--file", str(COMMITTED)) == 1
    assert "test_nor2.spice is missing" in capsys.readouterr().err


def test_capacitor_on_a_net_that_is_no_pin_fails(netlists):
    edit(netlists / "test_nor2.spice", ".ends test_nor2", "Cw9 A q 1e-17\n.ends test_nor2")
    with pytest.raises(gate_parasitics.ParasiticsError, match="capacitor on Q"):
        gate_parasitics.fresh(netlists, "nor2")
