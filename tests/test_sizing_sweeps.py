"""Sizing sweeps"""

import pytest

import sizing_spec
import sizing_sweeps


class Given(sizing_sweeps.Sizer):
    """A sizer whose runs return given figures in place of ngspice's, one run at a time by its tag."""
    def __init__(self, spec):
        super().__init__(spec, 1, say=print)

    def run(self, jobs, what, tolerant=False):
        return [self.figures(tag, names) for tag, _, names in jobs]


class FakeSizer(Given):
    """A sizer whose threshold runs return given values, {width: {corner: V}}."""
    def __init__(self, spec, thresholds):
        super().__init__(spec)
        self.thresholds = thresholds

    def figures(self, tag, names):
        width, name = tag.removeprefix("cell_threshold_p").split("_", 1)
        return {"threshold_v": self.thresholds[float(width)][name]}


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
    # tried from the narrowest, and no further than the choice
    assert sorted(found) == [width for width in sizing_spec.DELAY_P_WIDTHS if width <= chosen]


def test_no_delay_cell_inside_the_window_fails(spec):
    found = thresholds(spec)
    for width in found:
        found[width]["ff_hot"] = 0.47
    with pytest.raises(sizing_spec.SizingError, match="no delay cell PMOS up to 0.6 um"):
        FakeSizer(spec, found).delay_pmos()


# the dead-time cell's load

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")

class DeadSizer(Given):
    """A sizer whose dead-time runs return given figures, {width: {corner: (first kick, second kick, gap)}}."""
    def __init__(self, spec, found):
        super().__init__(spec)
        self.found = found

    def figures(self, tag, names):
        width, name = tag.removeprefix("dead_w").split("_", 1)
        first, second, gap = self.found[float(width)][name]
        return {"kick1_v": first, "kick2_v": second, "gap1_ns": gap * 1e9, "gap2_ns": gap * 1e9 + 0.1}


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
        found[width]["tt"] = (0.15, 0.05, 1e-9)
    found[sizing_spec.DEAD_LOAD_WIDTHS[-1]]["ss_cold"] = (0.12, 0.05, 0.8e-9)
    with pytest.raises(sizing_spec.SizingError,
                       match=r"no dead-time load up to 2 um .* 0.150 V at tt and 0.800 ns at ss_cold"):
        DeadSizer(spec, found).dead_load()


@pytest.mark.parametrize("name, runs", [("ff_cold", ["ff_cold"]), ("ss_cold", list(CORNERS))])
def test_a_load_that_misses_at_the_fast_cold_corner_is_run_nowhere_else(spec, name, runs):
    width, tried = DeadSizer(spec, dead(spec, 0.3, name, sizing_spec.KICK + 1e-3)).dead_load()
    assert width == 0.5
    assert list(tried[0.3]) == runs and list(tried[0.5]) == list(CORNERS)


def test_committed_dead_time_load_keeps_the_kick(committed):
    dead = committed["cp_doubler"]["dead_cell"]
    assert dead["load_w_um"] in sizing_spec.DEAD_LOAD_WIDTHS and dead["kick_limit_v"] == sizing_spec.KICK
    assert dead["gap_least_ns"] == pytest.approx(sizing_spec.GAP * 1e9)
    assert sorted(dead["kick_v"]) == sorted(dead["gap_ns"]) == sorted(sizing_spec.read_spec().corners)
    assert all(0 <= kick <= sizing_spec.KICK for kick in dead["kick_v"].values())
    assert all(gap >= sizing_spec.GAP * 1e9 for gap in dead["gap_ns"].values())
    names = {device["name"]: device for device in committed["cp_doubler"]["device"]}
    assert names["DT1E"]["w_um"] == names["DT2E"]["w_um"] == dead["load_w_um"]


# the level shifter of each output switch width

class ShifterSizer(Given):
    """A sizer whose level shifter runs return given figures: the charge of each candidate index, and a delay
    of 2 ns at every condition but for the given {(index, condition tag): ns}, where None prints nothing. Its
    output switch's threshold is 0.6 V everywhere."""
    def __init__(self, spec, charges, delays=None):
        super().__init__(spec)
        self.vout_guess = {"tt": 2.2, "ss_hot": 2.15}
        self.charges, self.delays, self.tags = charges, delays or {}, []

    def figures(self, tag, names):
        if names == ["vth"]:
            return {"vth": 0.6}
        self.tags.append(tag)
        index, where = tag.removeprefix("shifter_w20_c").split("_", 1)
        if names == ["q_vout"]:
            return {"q_vout": -self.charges[int(index)] / 2}
        delay = self.delays.get((int(index), where), 2.0)
        return None if delay is None else {"ton_ns": delay / 2, "toff_ns": delay}


CHARGES = [4.1, 4.6, 5.8, 4.2, 4.5, 5.4, 5.1, 5.5, 6.3]  # of a80c167 at 20 um, in 1e-13 C


def test_level_shifter_is_the_least_charge_that_meets_the_bound(spec):
    sizer = ShifterSizer(spec, CHARGES, {(0, "ss_hot_1.08V_2.160V"): 8.3})
    shifter, worst_on, worst_off, each = sizer.size_shifters([20])[20]
    assert shifter == sizing_sweeps.shifters(20)[3]
    assert (worst_on, worst_off) == (pytest.approx(1e-9), pytest.approx(2e-9)) and len(each) == 4
    # charge runs only at each core's narrowest buffer left, and the refused candidate nowhere else
    charged = sorted({tag.split("_")[2] for tag in sizer.tags if "V_" not in tag})
    assert charged == ["c0", "c1", "c3", "c6"]
    assert len([tag for tag in sizer.tags if tag.startswith("shifter_w20_c0_") and "V_" in tag]) == 2


@pytest.mark.parametrize("first, second", [(4.1, 4.2), (4.2, 4.1)])
def test_level_shifter_of_two_cores_in_both_orders(spec, first, second):
    charges = list(CHARGES)
    charges[0], charges[3] = first, second
    shifter = ShifterSizer(spec, charges).size_shifters([20])[20][0]
    assert shifter == sizing_sweeps.shifters(20)[0 if first < second else 3]


@pytest.mark.parametrize("margin, chosen", [(1e-3, 3), (0.0, 0), (-1e-3, 0)])
def test_level_shifter_just_past_the_delay_bound_is_refused(spec, margin, chosen):
    sizer = ShifterSizer(spec, CHARGES)
    sizer.delays = {(0, "ss_cold_1.32V_2.640V"): sizer.delay_bound * 1e9 + margin}
    assert sizer.size_shifters([20])[20][0] == sizing_sweeps.shifters(20)[chosen]


def test_level_shifter_that_never_switches_is_refused_and_none_left_fails(spec):
    delays = {(index, "ss_cold_1.08V_2.160V"): None for index in range(9)}
    with pytest.raises(sizing_spec.SizingError, match="no level shifter meets the 5.75 ns delay bound for a 20 um"):
        ShifterSizer(spec, CHARGES, delays).size_shifters([20])
