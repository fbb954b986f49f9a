"""Sizing comparison against the schematic"""

import pytest

from conftest import ROOT, load

compare = load("design/doubler/compare.py")

VDD = 1.2
PREDICTED = {"tt": {"vout_avg_v": 2.15, "ripple_mv": 40.0, "efficiency_pct": 80.0},
             "ss_hot": {"vout_avg_v": 2.10, "ripple_mv": 50.0, "efficiency_pct": 78.0}}


def table(tmp_path, changes=None, netlist="schematic", drop=None, garble=None):
    """A value table in the form of signoff's spec/values.csv, equal to the prediction unless changed."""
    values = {("vout_avg", corner): figures["vout_avg_v"] for corner, figures in PREDICTED.items()}
    values |= {("ripple", corner): figures["ripple_mv"] for corner, figures in PREDICTED.items()}
    values |= {("efficiency", corner): figures["efficiency_pct"] for corner, figures in PREDICTED.items()}
    values |= changes or {}
    lines = ["row,where,value,unit,netlist"]
    for (row, corner), value in values.items():
        if drop == corner:
            continue
        text = "abc" if garble == (row, corner) else f"{value:.9g}"
        lines.append(f"{row},{corner},{text},-,{netlist}")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def verdicts(path):
    rows = compare.compare(compare.read_values(path), VDD, PREDICTED)
    return {(corner, figure): within for corner, figure, *_, within in rows}


def test_equal_figures_are_within(tmp_path):
    assert all(verdicts(table(tmp_path)).values())


# the schematic's droop is 2 VDD less its mean VOUT, and the sizing's differs from it by a share of it
@pytest.mark.parametrize("corner, share, within", [
    ("tt", 1 / 1.101, False), ("tt", 1 / 1.099, True), ("tt", 1 / 0.899, False), ("tt", 1 / 0.901, True),
    ("ss_hot", 1 / 1.101, False), ("ss_hot", 1 / 0.899, False)])
def test_droop_just_inside_and_past_its_window(tmp_path, corner, share, within):
    droop = (2 * VDD - PREDICTED[corner]["vout_avg_v"]) * share
    found = verdicts(table(tmp_path, {("vout_avg", corner): 2 * VDD - droop}))
    assert found[(corner, "droop")] is within


@pytest.mark.parametrize("share, within", [(1 / 1.251, False), (1 / 1.249, True), (1 / 0.749, False),
                                           (1 / 0.751, True)])
def test_ripple_just_inside_and_past_its_window(tmp_path, share, within):
    found = verdicts(table(tmp_path, {("ripple", "ss_hot"): PREDICTED["ss_hot"]["ripple_mv"] * share}))
    assert found[("ss_hot", "ripple")] is within


@pytest.mark.parametrize("shift, within", [(3.01, False), (2.99, True), (-3.01, False), (-2.99, True)])
def test_efficiency_just_inside_and_past_its_window(tmp_path, shift, within):
    found = verdicts(table(tmp_path, {("efficiency", "tt"): PREDICTED["tt"]["efficiency_pct"] + shift}))
    assert found[("tt", "efficiency")] is within


def test_missing_corner(tmp_path):
    with pytest.raises(compare.CompareError, match="no value of row vout_avg at ss_hot"):
        compare.read_values(table(tmp_path, drop="ss_hot"))


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(compare.CompareError, match="is missing"):
        compare.read_values(tmp_path / "nothing.csv")
    with pytest.raises(compare.CompareError, match="'abc' of row ripple is not a number"):
        compare.read_values(table(tmp_path, garble=("ripple", "tt")))
    headless = tmp_path / "headless.csv"
    headless.write_text("vout_avg,tt,2.1\n")
    with pytest.raises(compare.CompareError, match="no row, where, value and netlist columns"):
        compare.read_values(headless)


def test_table_of_the_layout_is_refused(tmp_path):
    with pytest.raises(compare.CompareError, match="from the layout netlist"):
        compare.read_values(table(tmp_path, netlist="layout"))


def standin_figures(tmp_path, predicted, plates="measured", shift=None, drop=None):
    """A stand-in figures file equal to the prediction, with one figure moved or left out."""
    lines = [f'plates = "{plates}"', "left_out = []"]
    for corner, figures in predicted.items():
        lines.append(f"[{corner}]")
        for key in ("vout_avg_v", "ripple_mv", "efficiency_pct"):
            if (corner, key) == drop:
                continue
            value = figures[key] + (shift[2] if shift and shift[:2] == (corner, key) else 0.0)
            lines.append(f"{key} = {value:.9g}")
    path = tmp_path / "figures.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def standin_verdicts(path):
    rows = compare.compare(compare.read_standin(path), VDD, PREDICTED, compare.STANDIN_WINDOWS)
    return {(corner, figure): within for corner, figure, *_, within in rows}


@pytest.mark.parametrize("shift, within", [(1.51, False), (1.49, True), (-1.51, False), (-1.49, True)])
def test_standin_efficiency_just_inside_and_past_its_window(tmp_path, shift, within):
    found = standin_verdicts(standin_figures(tmp_path, PREDICTED, shift=("ss_hot", "efficiency_pct", -shift)))
    assert found[("ss_hot", "efficiency")] is within and found[("tt", "efficiency")]


def test_standin_droop_keeps_the_schematics_window(tmp_path):
    # 2.10 V predicted at ss_hot is 0.30 V of droop; the stand-in reads 0.334 V, 11% more
    found = standin_verdicts(standin_figures(tmp_path, PREDICTED, shift=("ss_hot", "vout_avg_v", -0.034)))
    assert not found[("ss_hot", "droop")]


def test_standin_with_other_plates_or_a_missing_figure_is_refused(tmp_path):
    with pytest.raises(compare.CompareError, match="needs the measured plates"):
        compare.read_standin(standin_figures(tmp_path, PREDICTED, plates="limits"))
    with pytest.raises(compare.CompareError, match="no number ripple_mv at tt"):
        compare.read_standin(standin_figures(tmp_path, PREDICTED, drop=("tt", "ripple_mv")))
    with pytest.raises(compare.CompareError, match="missing"):
        compare.read_standin(tmp_path / "nothing.toml")


def test_command_exits_by_verdict(tmp_path, capsys):
    sizing = ROOT / "design" / "doubler" / "sizing.toml"
    vdd, predicted = compare.read_sizing(sizing)
    _, measured = compare.read_sizing(sizing, label="predicted")
    values = {("vout_avg", corner): figures["vout_avg_v"] for corner, figures in predicted.items()}
    values |= {("ripple", corner): figures["ripple_mv"] for corner, figures in predicted.items()}
    values |= {("efficiency", corner): figures["efficiency_pct"] for corner, figures in predicted.items()}
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{corner},{value},-,schematic\n" for (row, corner), value in values.items()))
    figures = standin_figures(tmp_path, measured)
    options = ["--sizing", str(sizing), "--standin", str(figures)]
    assert compare.main(["--values", str(path)] + options) == 0
    assert "12 of 12 within" in capsys.readouterr().out
    path.write_text(path.read_text().replace("efficiency,tt,", "efficiency,tt,1"))
    assert compare.main(["--values", str(path)] + options) == 1
    assert compare.main(["--values", str(tmp_path / "nothing.csv")] + options) == 2
    standin_figures(tmp_path, measured, shift=("tt", "efficiency_pct", 2.0))
    path.write_text(path.read_text().replace("efficiency,tt,1", "efficiency,tt,"))
    assert compare.main(["--values", str(path)] + options) == 1
