"""Sizing picks"""

import pytest

import sizing_pick
import sizing_runs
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
    assert sizing_pick.best_width({5: None, 10: None}) is None


def test_narrowest_load_in_both_orders():
    passing = {"tt": (0.05, 1e-9), "ss_cold": (0.09, 0.8e-9)}
    kicked, close = {"tt": (0.05, 1e-9), "ss_cold": (0.11, 1e-9)}, {"tt": (0.05, 0.6e-9), "ss_cold": (0.05, 1e-9)}
    for failing in (kicked, close):
        assert sizing_pick.narrowest_load({0.5: passing, 0.3: failing}) == 0.5
        assert sizing_pick.narrowest_load({0.3: failing, 0.5: passing}) == 0.5
        assert sizing_pick.narrowest_load({0.3: failing}) is None
    assert sizing_pick.narrowest_load({0.3: passing, 0.5: passing}) == 0.3
    assert sizing_pick.narrowest_load({0.3: {}}) is None


# the search in place of a grid

def search(values):
    """(point found, grid's best, points tried) of the golden search over points 0, 1, ... with the given scores."""
    points = list(range(len(values)))
    tried = []

    def scores_of(wanted):
        assert len(wanted) <= 3 and not set(wanted) & set(tried)
        tried.extend(wanted)
        return {point: values[point] for point in wanted}

    found, scores = sizing_pick.golden(points, scores_of)
    assert scores == {point: values[point] for point in tried}
    return found, sizing_pick.best_width(dict(zip(points, values))), tried


@pytest.mark.parametrize("best", [2, 5, 9])
def test_golden_search_finds_the_top_of_a_parabola(best):
    found, grid, tried = search([-(point - best) ** 2 for point in range(12)])
    print(f"best at {best}: found {found} after {tried}")
    assert found == grid == best and len(tried) < 8


def test_golden_search_takes_the_lower_of_two_equal_neighbours_about_the_best():
    for values in ([1, 3, 5, 5, 3, 1], [0, 2, 4, 6, 6, 4, 2, 0, -2]):
        found, grid, _ = search(values)
        assert abs(found - grid) <= 1
        assert values[found] == max(values)


@pytest.mark.parametrize("values", [list(range(8)), list(range(8, 0, -1)), [3, 2], [2, 3], [7]],
                         ids=["rising", "falling", "two falling", "two rising", "one"])
def test_golden_search_finds_a_best_at_either_end(values):
    found, grid, _ = search(values)
    assert found == grid


def test_golden_search_steps_over_misses_at_the_low_end():
    # the output switch sweep of a80c167: 5 um misses the VOUT and ripple targets
    found, grid, tried = search([None, 66.60, 67.54, 67.67, 67.49, 67.14, 66.68, 66.19])
    assert found == grid == 3 and sorted(tried) == [2, 3, 4]
    # the sharing switch sweep of the same revision: 2 and 4 um miss the sharing's conditions
    found, grid, tried = search([None, None, 70.30, 69.98])
    assert found == grid == 2 and 0 not in tried
    assert search([None] * 5)[0] is None


def test_a_run_that_fails_inside_the_search_stops_it_with_its_name():
    runner = sizing_runs.Runner(1, say=print)
    broken = "\n".join(["* broken", "X1 d g 0 0 sg13_nokit_nmos w=1u l=0.13u", ".control", "op", ".endc", ".end", ""])

    def scores_of(widths):
        runner.run([(f"test_search_w{width}", broken.replace("w=1u", f"w={width}u"), ["current"])
                    for width in widths], "broken")
        return {width: 1.0 for width in widths}

    try:
        with pytest.raises(sizing_spec.SizingError, match="ngspice run test_search_w"):
            sizing_pick.golden([1, 2, 3, 4, 5], scores_of)
    finally:
        runner.close()
