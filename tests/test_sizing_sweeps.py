"""Sizing sweeps"""

import pytest

import sizing_spec
import sizing_sweeps


class FakeSizer(sizing_sweeps.Sizer):
    """A sizer whose threshold runs return given values, {width: {corner: V}}."""
    def __init__(self, spec, thresholds):
        super().__init__(spec, 1, say=print)
        self.thresholds = thresholds

    def run(self, jobs):
        found = []
        for tag, _, _ in jobs:
            width, name = tag.removeprefix("cell_threshold_p").split("_", 1)
            found.append({"threshold_v": self.thresholds[float(width)][name]})
        return found


def thresholds(spec, **given):
    """Every candidate at 0.6 V at every corner, but for the given {width: (corner, V)}."""
    found = {width: {name: 0.6 for name in spec.corners} for width in sizing_spec.DELAY_P_WIDTHS}
    for key, (name, value) in given.items():
        found[float(key.replace("w", "").replace("_", "."))][name] = value
    return found


@pytest.mark.parametrize("low, high, chosen", [
    # 0.3 um just under the floor and the margin, then just on it
    (("ff_hot", 0.48 + sizing_spec.THRESHOLD_MARGIN - 1e-4), None, 0.35),
    (("ff_hot", 0.48 + sizing_spec.THRESHOLD_MARGIN + 1e-4), None, 0.3),
    # and just past the ceiling less the margin, at another corner
    (None, ("ss_cold", 0.72 - sizing_spec.THRESHOLD_MARGIN + 1e-4), 0.35),
    (None, ("ss_cold", 0.72 - sizing_spec.THRESHOLD_MARGIN - 1e-4), 0.3),
])
def test_delay_cell_pmos_is_the_narrowest_inside_the_window(spec, low, high, chosen):
    given = {}
    if low:
        given["w0_3"] = low
    if high:
        given["w0_3"] = high
    p, found = FakeSizer(spec, thresholds(spec, **given)).delay_pmos()
    assert p == ("lv_pmos", chosen, 2.0, 1)
    assert sorted(found) == list(sizing_spec.DELAY_P_WIDTHS)


def test_no_delay_cell_inside_the_window_fails(spec):
    found = thresholds(spec)
    for width in found:
        found[width]["ff_hot"] = 0.47
    with pytest.raises(sizing_spec.SizingError, match="no delay cell PMOS up to 0.6 um"):
        FakeSizer(spec, found).delay_pmos()


# the dead-time cell's load

class DeadSizer(sizing_sweeps.Sizer):
    """A sizer whose dead-time runs return given figures, {width: {corner: (first kick, second kick, gap)}}."""
    def __init__(self, spec, found):
        super().__init__(spec, 1, say=print)
        self.found = found

    def run(self, jobs):
        values = []
        for tag, _, _ in jobs:
            width, name = tag.removeprefix("dead_w").split("_", 1)
            first, second, gap = self.found[float(width)][name]
            values.append({"kick1_v": first, "kick2_v": second, "gap1_ns": gap * 1e9, "gap2_ns": gap * 1e9 + 0.1})
        return values


def dead(spec, width=None, name=None, value=None, second=False, gap=None):
    """Every load at 0.05 V and a 1 ns gap at every corner, but for one (width, corner) whose first or second
    cell reads value, or whose gap is gap."""
    found = {load: {corner: (0.05, 0.05, 1e-9) for corner in spec.corners} for load in sizing_spec.DEAD_LOAD_WIDTHS}
    if width is not None:
        first, other, apart = found[width][name]
        if value is not None:
            first, other = (0.05, value) if second else (value, 0.05)
        found[width][name] = (first, other, apart if gap is None else gap)
    return found


@pytest.mark.parametrize("second", [False, True], ids=["first_cell", "second_cell"])
@pytest.mark.parametrize("value, chosen", [
    (sizing_spec.KICK + 1e-4, 0.5),  # just past the limit, so the next width
    (sizing_spec.KICK, 0.3),
    (sizing_spec.KICK - 1e-4, 0.3),
])
def test_dead_load_is_the_narrowest_within_the_kick(spec, second, value, chosen):
    width, tried = DeadSizer(spec, dead(spec, 0.3, "ss_cold", value, second)).dead_load()
    assert width == chosen
    # tried from the narrowest, and no further than the choice
    assert sorted(tried) == [load for load in sizing_spec.DEAD_LOAD_WIDTHS if load <= chosen]
    assert tried[0.3]["ss_cold"] == (pytest.approx(max(value, 0.05)), pytest.approx(1e-9))


@pytest.mark.parametrize("gap, chosen", [(sizing_spec.GAP - 1e-12, 0.5), (sizing_spec.GAP, 0.3), (sizing_spec.GAP + 1e-12, 0.3)])
def test_dead_load_keeps_the_phases_apart(spec, gap, chosen):
    width, tried = DeadSizer(spec, dead(spec, 0.3, "ff_cold", gap=gap)).dead_load()
    assert width == chosen
    assert tried[0.3]["ff_cold"][1] == pytest.approx(gap, abs=1e-15)


def test_no_dead_load_within_the_kick_fails(spec):
    found = dead(spec)
    for width in found:
        found[width]["ff_cold"] = (0.15, 0.05, 1e-9)
    found[sizing_spec.DEAD_LOAD_WIDTHS[-1]]["tt"] = (0.12, 0.05, 0.8e-9)
    with pytest.raises(sizing_spec.SizingError, match=r"no dead-time load up to 2 um .* 0.150 V at ff_cold and 0.800 ns at tt"):
        DeadSizer(spec, found).dead_load()


def test_committed_dead_time_load_keeps_the_kick(committed):
    dead = committed["cp_doubler"]["dead_cell"]
    assert dead["load_w_um"] in sizing_spec.DEAD_LOAD_WIDTHS and dead["kick_limit_v"] == sizing_spec.KICK
    assert dead["gap_least_ns"] == pytest.approx(sizing_spec.GAP * 1e9)
    assert sorted(dead["kick_v"]) == sorted(dead["gap_ns"]) == sorted(sizing_spec.read_spec().corners)
    assert all(0 <= kick <= sizing_spec.KICK for kick in dead["kick_v"].values())
    assert all(gap >= sizing_spec.GAP * 1e9 for gap in dead["gap_ns"].values())
    names = {device["name"]: device for device in committed["cp_doubler"]["device"]}
    assert names["DT1E"]["w_um"] == names["DT2E"]["w_um"] == dead["load_w_um"]
