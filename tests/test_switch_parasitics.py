"""Switch primitives' drawn capacitance, its committed file and the check after signoff"""

import random
import re
import shutil

import pytest

from conftest import ROOT
from rampcell.check import switch_parasitics as parasitics

CASES = ROOT / "tests" / "cases" / "extracted_switches"
COMMITTED = ROOT / "design" / "doubler" / "switch_parasitics.toml"
FF = 1e-15


@pytest.fixture
def cases(tmp_path):
    """Stand-in cells and extractions of every kind, with the sums of their capacitors known."""
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    return folder


def run(*arguments):
    return parasitics.main(list(arguments))


def write(cases, out, name="signoff run on nokit"):
    return run("write", "--netlists", str(cases / "netlists"), "--cells", str(cases / "cells"),
               "--file", str(out), "--run", name)


def check(cases, out):
    return run("check", "--netlists", str(cases / "netlists"), "--cells", str(cases / "cells"), "--file", str(out))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.fixture
def written(tmp_path, cases):
    """A file written from the stand-in extractions, which they then pass."""
    out = tmp_path / "switch_parasitics.toml"
    assert write(cases, out) == 0
    return out


BIG = (20.0, 10)
SMALL = (2.0, 4)


def points(big, small, pair=("D", "S")):
    return [(*BIG, {pair: big * FF}), (*SMALL, {pair: small * FF})]


# the test cells and their extractions

def test_test_cells_reads_both_sizes(cases):
    found = parasitics.test_cells("hv_nmos", cases / "cells")
    print(found)
    assert found == [("test_switch_hv_nmos", 20.0, 10), ("test_switch_hv_nmos_0p50", 2.0, 4)]


def test_today_cells_are_the_sizes_of_the_netlists():
    found = {kind: parasitics.test_cells(kind) for kind in parasitics.KINDS}
    print(found)
    assert found["hv_nmos"] == [("test_switch_hv_nmos", 60.0, 10), ("test_switch_hv_nmos_0p44", 1.76, 4)]
    assert found["lv_pmos"][0][1:] == (40.0, 20)


def test_a_second_narrow_cell_or_none_fails(cases):
    cells = cases / "cells"
    shutil.copy(cells / "test_switch_hv_nmos_0p50.spice", cells / "test_switch_hv_nmos_0p60.spice")
    with pytest.raises(parasitics.SwitchParasiticsError, match="exactly one narrow hv_nmos test cell, found .*0p50"):
        parasitics.test_cells("hv_nmos", cells)
    for path in cells.glob("test_switch_hv_nmos_0p*.spice"):
        path.unlink()
    with pytest.raises(parasitics.SwitchParasiticsError, match="found none"):
        parasitics.test_cells("hv_nmos", cells)


def test_missing_cell_file_fails(written, cases, capsys):
    (cases / "cells" / "test_switch_lv_pmos.spice").unlink()
    with pytest.raises(parasitics.SwitchParasiticsError, match="test_switch_lv_pmos.spice is missing"):
        parasitics.test_cells("lv_pmos", cases / "cells")
    assert check(cases, written) == 1
    assert "test_switch_lv_pmos.spice is missing" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, words", [
    ("ng=4", "ng=four", "not XM1 D G S B sg13_hv_nmos"),
    ("sg13_hv_nmos w=2u", "sg13_lv_nmos w=2u", "not XM1 D G S B sg13_hv_nmos"),
    ("ng=4", "ng=0", "width and fingers must be positive"),
])
def test_unreadable_device_line_fails_with_its_line(cases, old, new, words):
    path = cases / "cells" / "test_switch_hv_nmos_0p50.spice"
    edit(path, old, new)
    with pytest.raises(parasitics.SwitchParasiticsError, match=rf"test_switch_hv_nmos_0p50.spice:3: {words}"):
        parasitics.test_cells("hv_nmos", cases / "cells")


def test_cell_without_its_device_fails(cases):
    edit(cases / "cells" / "test_switch_hv_pmos.spice", "XM1", "* XM1")
    with pytest.raises(parasitics.SwitchParasiticsError, match="test_switch_hv_pmos.spice: needs exactly one XM1"):
        parasitics.test_cells("hv_pmos", cases / "cells")


def test_extraction_sums_pieces_of_the_named_subcircuit(cases):
    found = parasitics.fresh(cases / "netlists", "test_switch_hv_nmos")
    print(found)
    # D to S: 1.5 fF, 0.4 fF on a piece D__1 and 0.1 fF on a piece S__2; the other subcircuit's 1 pF is left out
    assert found[("D", "S")] == pytest.approx(2.0 * FF)
    assert found[("B", "D")] == 0.0
    assert len(found) == 10


def test_capacitor_on_a_net_that_is_no_pin_fails(cases):
    edit(cases / "netlists" / "test_switch_lv_nmos.spice", ".ends", "Cw9 D q 1e-17\n.ends")
    with pytest.raises(parasitics.SwitchParasiticsError, match="capacitor on Q"):
        parasitics.fresh(cases / "netlists", "test_switch_lv_nmos")


def test_missing_extraction_fails(written, cases, capsys):
    (cases / "netlists" / "test_switch_hv_pmos_0p30.spice").unlink()
    assert check(cases, written) == 1
    assert "test_switch_hv_pmos_0p30.spice is missing" in capsys.readouterr().err
    out = cases / "written.toml"
    assert write(cases, out) == 1
    assert not out.exists()


# the fit

def test_fit_through_two_cells_reproduces_both():
    # 0.1 fF a finger and 0.05 fF/um: 2.0 fF at 20 um in 10 fingers, 0.5 fF at 2 um in 4
    model = parasitics.fit(points(2.0, 0.5))
    assert model[("D", "S")] == pytest.approx((0.1 * FF, 0.05 * FF), rel=1e-5, abs=0)
    per_finger, per_um = model[("D", "S")]
    assert per_finger * 10 + per_um * 20 == pytest.approx(2.0 * FF)
    assert per_finger * 4 + per_um * 2 == pytest.approx(0.5 * FF)
    assert model[("B", "G")] == (0.0, 0.0)


def test_fit_rounds_up_and_never_reads_below_a_cell():
    # exactly 0.11667 fF a finger and 0.041667 fF/um, held as 0.117 and 0.0417
    for order in (slice(None), slice(None, None, -1)):
        model = parasitics.fit(points(2.0, 0.55)[order])
        assert model[("D", "S")] == pytest.approx((0.117 * FF, 0.0417 * FF), rel=1e-5, abs=0)

    # many fits, each covering both of its cells
    generator = random.Random(7)
    for _ in range(500):
        big, small = generator.uniform(0, 20), generator.uniform(0, 5)
        per_finger, per_um = parasitics.fit(points(big, small))[("D", "S")]
        assert per_finger >= 0 and per_um >= 0
        assert per_finger * 10 + per_um * 20 >= big * FF - 1e-27
        assert per_finger * 4 + per_um * 2 >= small * FF - 1e-27


def test_negative_width_term_is_dropped_in_either_order():
    # the exact fit is 0.567 fF a finger and -0.133 fF/um; 2.0 fF in 4 fingers then needs 0.5 a finger
    for order in (slice(None), slice(None, None, -1)):
        model = parasitics.fit(points(3.0, 2.0)[order])
        assert model[("D", "S")] == pytest.approx((0.5 * FF, 0.0), rel=1e-5, abs=0)


def test_negative_finger_term_is_dropped_in_either_order():
    # the exact fit is -0.0667 fF a finger; 4.0 fF at 20 um then needs 0.2 fF/um
    for order in (slice(None), slice(None, None, -1)):
        model = parasitics.fit(points(4.0, 0.2)[order])
        assert model[("D", "S")] == pytest.approx((0.0, 0.2 * FF), rel=1e-5, abs=0)


def test_cells_in_proportion_have_no_fit():
    with pytest.raises(parasitics.SwitchParasiticsError, match="in proportion"):
        parasitics.fit([(20.0, 10, {}), (8.0, 4, {})])
    with pytest.raises(parasitics.SwitchParasiticsError, match="exactly two"):
        parasitics.fit([(20.0, 10, {})])
    with pytest.raises(parasitics.SwitchParasiticsError, match="not two pins"):
        parasitics.fit([(20.0, 10, {("D", "X"): FF}), (2.0, 4, {})])


# the written file and the check

def test_written_file_reads_back_as_its_fit(written, cases):
    lines = written.read_text().splitlines()
    assert lines[0] == ("# Generated by python -m rampcell.check.switch_parasitics write "
                        "from the extracted netlists of the run")
    assert 'cells = ["test_switch_hv_nmos", "test_switch_hv_nmos_0p50"]' in lines
    run_name, models = parasitics.read(written)
    assert run_name == "signoff run on nokit"
    hv_nmos = models["hv_nmos"]
    assert hv_nmos[("D", "S")] == pytest.approx((0.117 * FF, 0.0417 * FF))
    assert hv_nmos[("D", "G")] == pytest.approx((0.1 * FF, 0.05 * FF))
    assert hv_nmos[("B", "GR")] == pytest.approx((0.5 * FF, 0.0))
    assert hv_nmos[("G", "S")] == pytest.approx((0.0, 0.2 * FF))
    fitted = parasitics.models_of(cases / "netlists", cases / "cells")
    for kind in parasitics.KINDS:
        for pair, terms in fitted[kind].items():
            assert models[kind][pair] == pytest.approx(terms)


def test_run_with_a_quote_reads_back(cases, tmp_path):
    out = tmp_path / "switch_parasitics.toml"
    assert write(cases, out, 'run "a" \\ b') == 0
    assert parasitics.read(out)[0] == 'run "a" \\ b'


def test_capacitors_of_a_new_size(written):
    _, models = parasitics.read(written)
    found = parasitics.capacitors(models, "hv_nmos", 10.0, 6)
    # D to S: 0.117 x 6 + 0.0417 x 10 = 1.119 fF
    assert found[("D", "S")] == pytest.approx(1.119 * FF)
    assert found[("B", "GR")] == pytest.approx(3.0 * FF)
    assert found[("G", "S")] == pytest.approx(2.0 * FF)


@pytest.mark.parametrize("kind, width, fingers, words", [
    ("nokit", 10.0, 6, "no switch parasitics for kind 'nokit'"),
    ("hv_nmos", 0.0, 6, "width 0.0 um is not a positive number"),
    ("hv_nmos", -1.0, 6, "width -1.0 um is not a positive number"),
    ("hv_nmos", 10.0, 0, "0 fingers is not a positive whole number"),
    ("hv_nmos", 10.0, 2.5, "2.5 fingers is not a positive whole number"),
])
def test_capacitors_refuse_bad_input(written, kind, width, fingers, words):
    _, models = parasitics.read(written)
    with pytest.raises(parasitics.SwitchParasiticsError, match=re.escape(words)):
        parasitics.capacitors(models, kind, width, fingers)


def test_check_passes_at_the_model_and_fails_just_above(written, cases, capsys):

    # the model holds D to G at exactly 2.0 fF for 20 um in 10 fingers
    assert check(cases, written) == 0
    edit(cases / "netlists" / "test_switch_hv_nmos.spice", "Cw3 D G 2e-15", "Cw3 D G 2.001e-15")
    assert check(cases, written) == 1
    error = capsys.readouterr().err
    print(error)
    assert "error: test_switch_hv_nmos reads 2.0010 fF between D G, over the 2.0000 fF" in error

    # D to S of the narrow cell, rounded up to 0.5514 fF
    edit(cases / "netlists" / "test_switch_hv_nmos.spice", "Cw3 D G 2.001e-15", "Cw3 D G 2e-15")
    edit(cases / "netlists" / "test_switch_hv_nmos_0p50.spice", "Cw0 D S 5.5e-16", "Cw0 D S 5.514e-16")
    assert check(cases, written) == 0
    edit(cases / "netlists" / "test_switch_hv_nmos_0p50.spice", "Cw0 D S 5.514e-16", "Cw0 D S 5.524e-16")
    assert check(cases, written) == 1
    assert "test_switch_hv_nmos_0p50 reads 0.5524 fF between D S, over the 0.5514 fF" in capsys.readouterr().err


def test_a_new_coupling_that_the_model_lacks_fails(written, cases, capsys):
    edit(cases / "netlists" / "test_switch_lv_pmos.spice", ".ends", "Cw9 G GR 1e-18\n.ends")
    assert check(cases, written) == 1
    assert "test_switch_lv_pmos reads 0.0010 fF between G GR, over the 0.0000 fF" in capsys.readouterr().err


# a broken file

def without(text, kind):
    """The text with a kind's three tables cut out."""
    return re.sub(rf"\n\[{kind}\].*?(?=\n\[(?!{kind}[.\]])|\Z)", "", text, flags=re.DOTALL)


CELLS_LINE = 'cells = ["test_switch_hv_nmos", "test_switch_hv_nmos_0p50"]'


@pytest.mark.parametrize("old, new, at, words", [
    ("[hv_pmos]", "[hv_pmos", "[hv_pmos", "Expected ']'"),
    ('run = "signoff run on nokit"', 'run = ""', 'run = ""', "no run names"),
    ('run = "signoff run on nokit"', 'run = "signoff run on nokit"\n[nokit]', "[nokit]", "'nokit' is none of run"),
    ('"D S" = 0.117', '"D Q" = 0.117', '"D Q" = 0.117', "'D Q' is not two different pins"),
    ('"D S" = 0.117', '"D D" = 0.117', '"D D" = 0.117', "'D D' is not two different pins"),
    ('"D S" = 0.117', '"D G S" = 0.117', '"D G S" = 0.117', "'D G S' is not two different pins"),
    ('"D S" = 0.117', '"S D" = 0.117\n"D S" = 0.117', '"D S" = 0.117', "holds D S twice"),
    ('"D S" = 0.117', '"D S" = -0.117', '"D S" = -0.117', "D S = -0.117 is negative"),
    ('"D S" = 0.117', '"D S" = "small"', '"D S" = "small"', "D S = 'small' is not a number"),
    ('"D S" = 0.117', '"D S" = true', '"D S" = true', "D S = True is not a number"),
    ('"D S" = 0.0417', '"D S" = nan', '"D S" = nan', "D S = nan is not a number"),
    (CELLS_LINE, 'cells = ["test_switch_hv_nmos"]', 'cells = ["test_switch_hv_nmos"]',
     "cells = ['test_switch_hv_nmos'] is not"),
    (CELLS_LINE, CELLS_LINE + "\nfingers = 10", "fingers = 10", "has 'fingers'"),
])
def test_broken_file_fails_with_its_line(written, cases, capsys, old, new, at, words):
    text = written.read_text().replace(old, new, 1)
    written.write_text(text)
    line = text.splitlines().index(at) + 1
    with pytest.raises(parasitics.SwitchParasiticsError, match=rf"switch_parasitics.toml:{line}: .*{re.escape(words)}"):
        parasitics.read(written)
    assert check(cases, written) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.count("\n") == 1 and words in error


def test_missing_pair_fails_with_its_table_line(written):
    text = written.read_text()
    written.write_text(text.replace('"GR S" = 0.0000\n\n[hv_pmos]', "\n[hv_pmos]", 1))
    line = text.splitlines().index("[hv_nmos.per_um_ff]") + 1
    with pytest.raises(parasitics.SwitchParasiticsError,
                       match=rf"switch_parasitics.toml:{line}: \[hv_nmos.per_um_ff\] has no GR S"):
        parasitics.read(written)


@pytest.mark.parametrize("change, words", [
    (lambda text: None, "is missing"),
    (lambda text: text.replace('run = "signoff run on nokit"\n', ""), "no run names"),
    (lambda text: without(text, "lv_nmos"), "no [lv_nmos] table"),
    (lambda text: text.replace("[hv_pmos.per_finger_ff]", "[hv_pmos.per_finger]"), "has 'per_finger'"),
])
def test_missing_part_of_the_file_fails(written, cases, capsys, change, words):
    text = change(written.read_text())
    if text is None:
        written.unlink()
    else:
        written.write_text(text)
    with pytest.raises(parasitics.SwitchParasiticsError, match=rf"switch_parasitics.toml.*{re.escape(words)}"):
        parasitics.read(written)
    assert check(cases, written) == 1
    assert words in capsys.readouterr().err


def test_write_without_run_fails(cases, tmp_path):
    with pytest.raises(SystemExit):
        run("write", "--netlists", str(cases / "netlists"), "--file", str(tmp_path / "out.toml"))


# the committed file; make switch-parasitics-check holds it to the fresh extraction after signoff

def test_committed_file_reads_back_with_every_kind_and_pair():
    run_name, models = parasitics.read(COMMITTED)
    print(run_name)
    assert run_name.startswith("signoff run signoff/primitives.toml on ")
    assert set(models) == set(parasitics.KINDS)
    assert all(len(pairs) == 10 for pairs in models.values())
