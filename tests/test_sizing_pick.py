"""Sizing picks"""

import pytest

import sizing_pick
import sizing_spec


# picks

def test_worse_corner_in_both_orders():
    assert sizing_pick.worse({"tt": 72.3, "ss_hot": 71.4}) == "ss_hot"
    assert sizing_pick.worse({"ss_hot": 71.4, "tt": 72.3}) == "ss_hot"
    assert sizing_pick.worse({"tt": 0.046, "ss_hot": 0.063}, "max") == "ss_hot"
    assert sizing_pick.worse({"ss_hot": 0.063, "tt": 0.046}, "max") == "ss_hot"


def test_worse_corner_of_a_tie_does_not_follow_the_order():
    assert sizing_pick.worse({"tt": 1.0, "ss_hot": 1.0}) == sizing_pick.worse({"ss_hot": 1.0, "tt": 1.0})


def test_worse_refuses_nothing_and_an_unknown_sense():
    with pytest.raises(sizing_spec.SizingError):
        sizing_pick.worse({})
    with pytest.raises(sizing_spec.SizingError, match="sense"):
        sizing_pick.worse({"tt": 1.0}, "mean")


def test_best_width_in_both_orders():
    assert sizing_pick.best_width({10: 70.3, 15: 69.8}) == 10
    assert sizing_pick.best_width({15: 69.8, 10: 70.3}) == 10
    assert sizing_pick.best_width({10: 69.8, 15: 70.3}) == 15
    assert sizing_pick.best_width({15: 70.3, 10: 69.8}) == 15


def test_best_width_skips_misses_and_takes_the_narrower_of_a_tie():
    assert sizing_pick.best_width({5: None, 20: 70.0, 10: 70.0}) == 10
    with pytest.raises(sizing_spec.SizingError, match="no width"):
        sizing_pick.best_width({5: None, 10: None})


def test_narrowest_load_in_both_orders():
    passing = {"tt": (0.05, 1e-9), "ss_cold": (0.09, 0.8e-9)}
    kicked, close = {"tt": (0.05, 1e-9), "ss_cold": (0.11, 1e-9)}, {"tt": (0.05, 0.6e-9), "ss_cold": (0.05, 1e-9)}
    for failing in (kicked, close):
        assert sizing_pick.narrowest_load({0.5: passing, 0.3: failing}) == 0.5
        assert sizing_pick.narrowest_load({0.3: failing, 0.5: passing}) == 0.5
        assert sizing_pick.narrowest_load({0.3: failing}) is None
    assert sizing_pick.narrowest_load({0.3: passing, 0.5: passing}) == 0.3
    assert sizing_pick.narrowest_load({0.3: {}}) is None
