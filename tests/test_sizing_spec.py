"""Sizing specification"""

import pytest

import sizing_spec
from conftest import ROOT

LIMITS = ROOT / "signoff" / "doubler.limits.toml"
PRIMITIVES = ROOT / "signoff" / "primitives.limits.toml"


# bad input

def limits_copy(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "doubler.limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_reads_the_operating_point(spec):
    assert (spec.vdd, spec.vdd_low, spec.vdd_high) == (1.2, 1.08, 1.32)
    assert spec.load == pytest.approx(100e-6) and spec.clock == pytest.approx(20e6)
    assert (spec.vout_min, spec.ripple_max, spec.efficiency_min) == (1.95, pytest.approx(0.080), 72)
    # the plates as measured at the array's worst corner, 0.653 % and 0.108 %, times 1.5 for the buses
    assert (spec.bottom_share, spec.top_share) == (pytest.approx(0.009795), pytest.approx(0.00162))
    assert (spec.bottom_limit, spec.top_limit) == (pytest.approx(0.02), pytest.approx(0.015))
    assert "signoff run signoff/primitives.toml" in spec.plates_run


def test_missing_limits_file(tmp_path):
    with pytest.raises(sizing_spec.SizingError, match="missing"):
        sizing_spec.read_spec(tmp_path / "nothing.toml", PRIMITIVES)


@pytest.mark.parametrize("old, new, message", [
    ('figure = "pump.ripple_mv"\nmax = 80', 'figure = "pump.ripple_mv"', "'ripple' has no key 'max'"),
    ('figure = "pump.efficiency_pct"\nmin = 72', 'figure = "pump.efficiency_pct"\nmin = "72"', "not a number"),
    ('kind = "analog"', "kind = ", "doubler.limits.toml"),
    ('name = "ss_cold"', 'name = "ss_frozen"', "no \\[\\[corner\\]\\] named 'ss_cold'"),
    ("a 100 uA load and a 20 MHz clock", "the nominal load and clock", "uA load"),
], ids=["missing key", "non-numeric value", "garbled file", "missing corner", "missing load and clock"])
def test_bad_limits_file(tmp_path, old, new, message):
    with pytest.raises(sizing_spec.SizingError, match=message):
        sizing_spec.read_spec(limits_copy(tmp_path, old, new), PRIMITIVES)


def test_unknown_corner(spec):
    with pytest.raises(sizing_spec.SizingError, match="corner 'nokit_hot' is not in the specification's table"):
        sizing_spec.corner(spec, "nokit_hot")


def test_delay_cell_threshold_row_is_read_from_the_primitives(spec):
    assert spec.threshold == (0.48, 0.72)
