"""Sizing device data and hand models"""

import dataclasses
import functools
import math

from sizing_circuits import BIASES, CAP_SIDES, NODE_LOADS, WELL_OUT, WELL_PUMP, WIRING
from sizing_spec import DEAD, LEAD, SHARE_GAP, SizingError


@dataclasses.dataclass
class DeviceData:
    ron: dict  # ohm um, at pump bias
    node: dict  # F per um of the device's width, charge over a VDD swing
    cap_area: float  # F per um2
    cap_perimeter: float  # F per um


def device_data(values, corner_):
    ron, node = {}, {}
    for position, (_, w, *_rest) in BIASES.items():
        value = values[f"ron_{position}"]
        if value <= 0:
            raise SizingError(f"on-resistance of the {position} switch at {corner_.name} is {value:g} ohm")
        ron[position] = value * w
    for load, (_, w, *_rest) in NODE_LOADS.items():
        node[load] = abs(values[f"q_{load}"]) / corner_.vdd / w
    big, small = (abs(values[f"q_cap{index}"]) for index in range(2))
    (a1, p1), (a2, p2) = ((side * side, 4 * side) for side in CAP_SIDES)
    perimeter = (big * a2 - small * a1) / (p1 * a2 - p2 * a1)
    area = (big - perimeter * p1) / a1
    if area <= 0:
        raise SizingError(f"cap_cmim at {corner_.name} reads {area:g} F/um2")
    return DeviceData(ron, node, area, perimeter)


def on_resistance(data, position, width):
    """On-resistance in ohm of a switch of the given width in um at its pump bias."""
    return data.ron[position] / width


# pump models

@dataclasses.dataclass(frozen=True)
class Array:
    rows: int
    columns: int
    side: float  # um, square units

    def capacitance(self, data):
        unit = data.cap_area * self.side ** 2 + data.cap_perimeter * 4 * self.side
        return self.rows * self.columns * unit

    @property
    def area(self):
        return self.rows * self.columns * self.side ** 2


def slow_resistance(clock, fly):
    """Slow-switching output resistance of two flying capacitors in opposite phase."""
    return 1 / (2 * clock * fly)


def output_resistance(slow, fast):
    return math.hypot(slow, fast)


def no_load(vdd, fly, top):
    return vdd + vdd * fly / (fly + top)


def plate_loss(share, fly, vdd, clock):
    """Power lost charging one plate's parasitic, a share of the capacitance, once per cycle."""
    return share * fly * vdd ** 2 * clock


def ripple_wave(load, half, conduct, path, fly, out, points=400):
    """(time, VOUT less its value at turn-on) over one half period from turn-on, in s and V.

    The conducting flying capacitor replaces, through the path resistance and
    within the conduction time, the charge that the load takes over the whole
    half period; CO alone carries the load in the gap. With no resistance this
    is the dead-time drop I t_gap / CO plus the step I t_c / (C_fly + CO)."""
    if not 0 < conduct <= half:
        raise SizingError(f"conduction time {conduct * 1e9:.3g} ns is not within the half period "
                          f"of {half * 1e9:.3g} ns")
    if path < 0:
        raise SizingError(f"path resistance {path:g} ohm is negative")
    share = fly / (fly + out)
    series = out * share
    times = [half * step / points for step in range(points + 1)]

    # charge that the switch has passed by time t, and the peak where its current falls to the load's
    if path == 0:
        jump = load * half - load * conduct * share
        passed = lambda time: (jump + load * time * share) if time > 0 else 0.0
        peak = half * 1e-9
    else:
        tau = path * series
        settle = load * path * share
        start = settle + (load * half * path - settle * conduct) / (tau * (1 - math.exp(-conduct / tau)))
        passed = lambda time: (settle * time + (start - settle) * tau * (1 - math.exp(-time / tau))) / path
        peak = tau * math.log((start - settle) / (load * path - settle)) if start > load * path else 0.0
    times = sorted(set(times + [min(peak, conduct)]))

    return [(time, (passed(min(time, conduct)) - load * time) / out) for time in times]


@functools.lru_cache(maxsize=None)
def ripple(load, half, conduct, path, fly, out):
    """Peak-to-peak ripple and the mean over the trough, both in V."""
    wave = ripple_wave(load, half, conduct, path, fly, out)
    levels = [level for _, level in wave]
    area = sum((later - time) * (level + next_level) / 2
               for (time, level), (later, next_level) in zip(wave, wave[1:]))
    low = min(levels)
    return max(levels) - low, area / half - low


@dataclasses.dataclass(frozen=True)
class Pump:
    latch: bool
    fly: Array
    out: Array
    charge_w: float
    output_w: float
    driver_w: float  # final pull-down; its pull-up is twice as wide


@dataclasses.dataclass(frozen=True)
class Drive:
    """What the drive-side run gives at one corner, for its own driver width."""
    conduct: float  # s, each output switch's conduction time per period
    clock_energy: float  # J per period
    driver_energy: float  # J per period of both chains, beyond the charge passed on to VOUT and the pump nodes
    driver_w: float
    vout_charge: float  # C per period drawn from VOUT by both level shifters
    gate_charge: float  # C per period of both output gates
    onset: float = math.inf  # s from a bottom plate's rise to PLATE_UP of VDD to its output switch's turn-on
    lead: float = math.inf  # s from the output switch's turn-off to its bottom plate's fall
    reuse: float = 0.0  # share of VDD that a rising plate reaches on the other's charge
    sharing: float = math.inf  # s, least time that the plates are joined
    dead: float = math.inf  # s, least time between the joined plates and a driver that conducts
    gap: float = 0.0  # V, greatest difference between the plates as the sharing ends

    @property
    def usable(self):
        return self.onset > 0 and self.lead >= LEAD and self.conduct > 0

    def shares(self, vdd):
        """The plates' sharing keeps its drivers apart and brings the plates together."""
        return self.dead >= DEAD and self.gap <= SHARE_GAP * vdd


def drive_from(values, vdd, driver_w, latch=False, node=0.0, plate=0.0):
    """The Drive of one drive-side run's figures; None, for an edge that never came, gives an unusable one.

    The chains' own loss is what the drive side draws beyond the charge that the charge switches
    pass on to VOUT, less what the prediction counts for each size on its own: the charge of both
    pump nodes (node, F, each) and of both flying capacitors' plate parasitics in the run's deck
    (plate, F, each), less the share of it that the plates' sharing gives back."""
    if values is None:
        # the gate phase has vanished or a switch never turns on
        return Drive(0.0, 0.0, 0.0, driver_w, 0.0, 0.0, -math.inf, -math.inf, dead=-math.inf)
    conduct = (min(values["conduct1_ns"], values["conduct2_ns"]) if not latch
               else min(values["high1_ns"], values["high2_ns"])) * 1e-9
    shared = "rise1_v" in values
    reuse = shared_share(values, vdd) if shared else 0.0
    return Drive(
        conduct=conduct,
        clock_energy=abs(values["q_clock"]) * vdd,
        driver_energy=(abs(values["q_drive"]) - abs(values["q_charge"])) * vdd
        - 2 * (node + plate) * vdd ** 2 * (1 - reuse),
        driver_w=driver_w,
        vout_charge=0.0 if latch else abs(values["q_vout"]),
        gate_charge=0.0 if latch else abs(values["q_gate1"]) + abs(values["q_gate2"]),
        onset=math.inf if latch else min(values["onset1_ns"], values["onset2_ns"]) * 1e-9,
        lead=math.inf if latch else min(values["lead1_ns"], values["lead2_ns"]) * 1e-9,
        reuse=reuse,
        sharing=min(values["sharing1_ns"], values["sharing2_ns"]) * 1e-9 if shared else 0.0,
        dead=min(values["dead1_ns"], values["dead2_ns"]) * 1e-9 if shared else math.inf,
        gap=max(values["gap1_v"], values["gap2_v"]) if shared else 0.0,
    )


def shared_share(values, vdd):
    """Share of VDD that the rising plate reaches on the other's charge, the mean of both sharings."""
    level = (values["rise1_v"] + values["rise2_v"]) / 2
    if not 0 <= level <= vdd:
        raise SizingError(f"a rising plate reads {level:.4g} V at the end of its sharing, outside 0 to VDD {vdd:g} V")
    return level / vdd


LOSSES = ("conduction", "bottom plates", "top plates", "pump node devices", "output gates",
          "level shifters", "bottom-plate drivers", "clock driver")


@dataclasses.dataclass
class Prediction:
    vout_avg: float
    vout_min: float
    ripple: float
    efficiency: float  # %
    losses: dict  # W
    saved: float = 0.0  # W of the plates' and pump nodes' losses that their sharing gives back


def node_capacitance(pump, data):
    """Device and wiring capacitance on one pump node, F."""
    node = data.node
    found = (node["charge_drain"] + node["charge_gate"]) * pump.charge_w
    found += node["output_drain"] * (pump.output_w + WELL_PUMP[1]) + node["output_gate"] * WELL_OUT[1]
    if pump.latch:
        found += node["output_gate"] * pump.output_w
    return found + WIRING["N"]


def fast_resistance(pump, data):
    """Plain sum of one conduction path: charge switch, output switch and the driver's two devices."""
    return (on_resistance(data, "charge", pump.charge_w)
            + on_resistance(data, "latch" if pump.latch else "output", pump.output_w)
            + on_resistance(data, "pull_up", 2 * pump.driver_w) + on_resistance(data, "pull_down", pump.driver_w))


PLATES = ("measured", "limits", "none")


def plate_shares(spec, plates):
    """(bottom, top) share of C: as measured and widened for the buses, at the rows' limits, or none."""
    if plates not in PLATES:
        raise SizingError(f"plates {plates!r} is not one of {', '.join(PLATES)}")
    return {"measured": (spec.bottom_share, spec.top_share), "limits": (spec.bottom_limit, spec.top_limit),
            "none": (0.0, 0.0)}[plates]


def predict(pump, data, drive, spec, corner_, plates="measured"):
    vdd, clock, load = corner_.vdd, spec.clock, spec.load
    fly = pump.fly.capacitance(data)
    out = pump.out.capacitance(data)
    bottom, top = plate_shares(spec, plates)
    node = node_capacitance(pump, data)

    # VOUT, with the level shifters' current on top of the load
    drawn = load + drive.vout_charge * clock
    resistance = output_resistance(slow_resistance(clock, fly), fast_resistance(pump, data))
    vout_avg = no_load(vdd, fly, top * fly + node) - drawn * resistance
    path = (on_resistance(data, "latch" if pump.latch else "output", pump.output_w)
            + on_resistance(data, "pull_up", 2 * pump.driver_w))
    swing, above = ripple(load, spec.period / 2, drive.conduct, path, fly, out)

    # each plate rises part of its way on the other's charge, which its driver then need not give
    kept = 1 - drive.reuse
    shared = {
        "bottom plates": 2 * plate_loss(bottom, fly, vdd, clock),
        "top plates": 2 * plate_loss(top, fly, vdd, clock),
        "pump node devices": 2 * node * vdd ** 2 * clock,
    }
    losses = {
        "conduction": (2 * vdd - vout_avg) * load,
        **{key: value * kept for key, value in shared.items()},
        "output gates": 2 * vdd * drive.gate_charge * clock,
        "level shifters": 2 * vdd * (drive.vout_charge - drive.gate_charge) * clock,
        "bottom-plate drivers": drive.driver_energy * pump.driver_w / drive.driver_w * clock,
        "clock driver": drive.clock_energy * clock,
    }
    delivered = vout_avg * load
    efficiency = 100 * delivered / (delivered + sum(losses.values())) if delivered > 0 else 0.0
    return Prediction(vout_avg, vout_avg - above, swing, efficiency, losses, sum(shared.values()) * drive.reuse)


def verdicts(prediction, spec):
    """{target: met} against the specification's rows."""
    return {
        "vout": prediction.vout_min >= spec.vout_min,
        "ripple": prediction.ripple <= spec.ripple_max,
        "efficiency": prediction.efficiency >= spec.efficiency_min,
    }
