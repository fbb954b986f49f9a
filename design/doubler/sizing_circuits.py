"""Sizing circuits"""

import dataclasses
import math

from rampcell.cap_array import check as check_array
from rampcell.switch import check as check_switch
from sizing_spec import SizingError

# the switches' finger counts and reference sizes, for the device runs, are the primitives'
# on-resistance test cells; the gates are (kind, w, l, fingers) in um
OUTPUT_FINGERS = 10
CHARGE_FINGERS = 10
CHARGE = ("hv_nmos", 60.0, 0.6, CHARGE_FINGERS)
PULL_DOWN = ("lv_nmos", 20.0, 0.13, 10)
PULL_UP = ("lv_pmos", 40.0, 0.13, 20)
TAPER = 4
ENABLE = (("lv_nmos", 1.0, 0.13, 1), ("lv_pmos", 2.0, 0.13, 1))  # the inverter that drives a delayed phase to both drivers
GATE_N = ("lv_nmos", 0.5, 0.13, 1)
GATE_P = ("lv_pmos", 1.0, 0.13, 1)
DELAY_N = ("lv_nmos", 0.15, 2.0, 1)
DELAY_P = ("lv_pmos", 0.3, 2.0, 1)  # the narrowest of the delay cell's candidates
DEAD_N = ("lv_nmos", 0.15, 1.5, 1)
# The dead-time cell's pull-up is short, since its edge sets no time. A long channel's charge kicked
# the cell's output 0.35 V past either rail whenever its input switched.
DEAD_P = ("lv_pmos", 0.3, 0.13, 1)
# A PMOS capacitor from the dead-time cell's output to VDD takes up the charge of the cell's own
# channels, so its output stays within KICK of the rails. The narrowest that does so, and that keeps
# the phases GAP apart for the plates' sharing, is taken.
DEAD_LOAD_L = 1.0  # um
SENSE_N = ("lv_nmos", 0.15, 2.0, 1)  # weak pull-down, so the plate is seen high late in its rise
SENSE_P = ("lv_pmos", 2.0, 0.13, 1)
STEP_N = ("lv_nmos", 0.15, 0.5, 1)
STEP_P = ("lv_pmos", 0.3, 0.5, 1)
# First cell of each delay line. With 0.5 um channels its edge kicked the next cell's output 0.32 V
# over VDD at ss -40 C and VDD 1.32 V, forward-biasing that cell's PMOS drain; with 0.75 um, 0.27 V.
# Longer channels slow the next cell past the primitives' inverter_delay row.
LINE_STEP_N = ("lv_nmos", 0.15, 0.75, 1)
LINE_STEP_P = ("lv_pmos", 0.3, 0.75, 1)
SHIFTER_CORES = ((1.0, 0.3), (2.0, 0.5), (4.0, 1.0))  # input NMOS, load PMOS, um
BUFFER_SHARES = (20, 10, 5)  # output switch width over the buffer PMOS width
SHIFTER_NMOS_L, SHIFTER_PMOS_L = 0.6, 0.5
# The gate phase pulls its output gate low directly, beside the shifter's buffer. Below the
# shifters' threshold, at a start from 0 V, the output gate would float and follow its pump
# node, and the output switch would conduct in both phases.
START_PULL_DOWN_W = 0.3
# Well bias, the same in both doublers. At a start from 0 V a pump node's edge outruns its well, so
# the switch from the pump node is wide, and a capacitor from the well to VDD lifts the well with the
# supply's ramp and holds it up between the first edges. The capacitor also keeps the well from
# following the pump node's overshoot, which set the hv stress of the buffer's pull-up.
WELL_PUMP_W = 8.0  # um, MWA, from the pump node
WELL_OUT_W = 2.0  # um, MWB, from VOUT; it carries only its well's charge
WELL_CAP_SIDE = 4.5  # um, one cap_cmim unit, about 31 fF

# the delay cell whose delays the primitives' inverter rows hold; its load is the next cell of its line
GATE_CELL = "DL1_02"

# Wire capacitance of each net between the parts, F, from the floorplan sketch in the
# sizing guide. Each net of a pair (D1 and D2, and so on) has the budget of its kind.
WIRING = {"D": 40e-15, "U": 30e-15, "BD": 20e-15, "B": 10e-15, "P": 5e-15, "PB": 5e-15, "G": 5e-15, "N": 15e-15,
          "W": 10e-15, "VOUT": 30e-15}

# device data: on-resistance per um at pump bias, pump node charge per um, capacitor values
DROP = 0.1  # V across a conducting switch in the on-resistance runs

# A high pump node sits at about VOUT, not at 2 VDD: it gates the other charge switch and
# is the output switch's source, and at ss_hot the charge switch's resistance more than
# doubles between the two. So the switches are biased at vpump, the high node.
BIASES = {
    # position: (kind, w, l, fingers, drain, gate, source, body), voltages as expressions of vdd and vpump
    "charge": CHARGE + ("vdd", "vpump", "vdd-drop", "0"),
    "output": ("hv_pmos", 20.0, 0.5, OUTPUT_FINGERS, "vpump-drop", "0", "vpump", "vpump"),
    "latch": ("hv_pmos", 20.0, 0.5, OUTPUT_FINGERS, "vpump-drop", "vdd", "vpump", "vpump"),
    "pull_up": PULL_UP + ("vdd-drop", "0", "vdd", "vdd"),
    "pull_down": PULL_DOWN + ("drop", "vdd", "0", "0"),
}

# charge drawn by a pump node's devices as it moves from VDD to 2 VDD: (kind, w, l, fingers, d, g, s, b)
NODE_LOADS = {
    "charge_drain": CHARGE + ("ramp", "vdd", "vdd", "0"),
    "charge_gate": CHARGE + ("vdd", "ramp", "vdd", "0"),
    "output_drain": ("hv_pmos", 20.0, 0.5, OUTPUT_FINGERS, "ramp", "2*vdd", "2*vdd", "2*vdd"),
    "output_gate": ("hv_pmos", 20.0, 0.5, OUTPUT_FINGERS, "2*vdd", "ramp", "2*vdd", "2*vdd"),
}
CAP_SIDES = (50.0, 25.0)


# level shifter

@dataclasses.dataclass(frozen=True)
class Shifter:
    input_n: float
    load_p: float
    buffer_n: float
    buffer_p: float

    def devices(self, index, well="vls"):
        """The shifter's devices, the buffer's pull-up in the given well.

        In the block that is the output switch's well, the higher of pump node and VOUT. A rising
        pump node kicks the output gate up through the switch's gate-drain capacitance, by 0.3 V
        over VOUT in steady state and 0.9 V at a start, which a well at VOUT would see as a
        forward-biased drain."""
        prefix = f"LS{index}"
        p, pb, h, hb, g = f"p{index}", f"pb{index}", f"h{index}", f"hb{index}", f"g{index}"
        return [
            (f"{prefix}_N", "hv_nmos", self.input_n, SHIFTER_NMOS_L, 1, hb, p, "0", "0"),
            (f"{prefix}_NB", "hv_nmos", self.input_n, SHIFTER_NMOS_L, 1, h, pb, "0", "0"),
            (f"{prefix}_P", "hv_pmos", self.load_p, SHIFTER_PMOS_L, 1, hb, h, "vls", "vls"),
            (f"{prefix}_PB", "hv_pmos", self.load_p, SHIFTER_PMOS_L, 1, h, hb, "vls", "vls"),
            (f"{prefix}_BN", "hv_nmos", self.buffer_n, SHIFTER_NMOS_L, 1, g, h, "0", "0"),
            (f"{prefix}_BP", "hv_pmos", self.buffer_p, SHIFTER_PMOS_L, 1, g, h, "vls", well),
            (f"{prefix}_NS", "hv_nmos", START_PULL_DOWN_W, SHIFTER_NMOS_L, 1, g, p, "0", "0"),
        ]


def snap(value, least):
    return max(least, round(value * 200) / 200)


def shifters(width):
    found = []
    for input_n, load_p in SHIFTER_CORES:
        for share in BUFFER_SHARES:
            buffer_p = snap(width / share, 0.3)
            found.append(Shifter(input_n, load_p, snap(buffer_p / 2, 0.3), buffer_p))
    return found


# drive side: clock driver, bottom-plate chains and level shifters

def fingers_for(width, finger=2.0):
    return max(1, math.ceil(width / finger - 1e-9))


def sized(kind, width, length, finger=2.0):
    """(kind, w, l, fingers) with the width on the grid of its finger count."""
    count = fingers_for(width, finger)
    each = max(0.15, round(width / count * 200) / 200)
    return (kind, round(each * count, 3), length, count)


# the well switches as (kind, w, l, fingers): MWA from the pump node, MWB from VOUT
WELL_PUMP = sized("hv_pmos", WELL_PUMP_W, 0.5)
WELL_OUT = sized("hv_pmos", WELL_OUT_W, 0.5)


def inverter(name, node_in, node_out, supply, n=GATE_N, p=GATE_P):
    return [(f"{name}_N",) + n + (node_out, node_in, "0", "0"),
            (f"{name}_P",) + p + (node_out, node_in, supply, supply)]


def nor2(name, a, b, node_out, supply):
    pull_up = GATE_P[:1] + (2 * GATE_P[1],) + GATE_P[2:]
    return [(f"{name}_NA",) + GATE_N + (node_out, a, "0", "0"),
            (f"{name}_NB",) + GATE_N + (node_out, b, "0", "0"),
            (f"{name}_PA",) + pull_up + (f"{name.lower()}_x", a, supply, supply),
            (f"{name}_PB",) + pull_up + (node_out, b, f"{name.lower()}_x", supply)]


def taper(stages, load_w):
    """Inverters (NMOS, PMOS) of a chain from a gate-sized input into a gate of load_w um in all."""
    ratio = (load_w / (GATE_N[1] + GATE_P[1])) ** (1 / stages)
    return [(sized("lv_nmos", GATE_N[1] * ratio ** index, 0.13), sized("lv_pmos", GATE_P[1] * ratio ** index, 0.13))
            for index in range(stages)]


def release_chains(driver_w):
    """(pull-up stages, pull-down stages) of a bottom-plate driver whose output devices are driven apart.

    Both chains take the enable, low while its phase is high. The pull-up's PMOS gate follows it
    through an even count of stages; the pull-down's NMOS gate takes its complement through an odd
    count. The pull-down's chain is the longer, so its gate, which the sharing switch waits for, is
    the last of the two to let go."""
    up_load, down_load = 2 * driver_w, driver_w
    least = lambda load: max(1, math.ceil(math.log(load / (GATE_N[1] + GATE_P[1])) / math.log(TAPER) - 1e-9))
    up = least(up_load)
    up += up % 2
    down = max(least(down_load), up + 1)
    down += 1 - down % 2
    return taper(up, up_load), taper(down, down_load)


@dataclasses.dataclass(frozen=True)
class Timing:
    """Delay cells of the gate phases: before each bottom plate, for the turn-off
    lead, and after the plate's rise is seen, for the turn-on."""
    fall: int
    rise: int = 0
    delay_p: tuple = DELAY_P  # the delay cell's PMOS
    share_w: float = 4.0  # um, each of the two NMOS in series that join the bottom plates
    dead_load_w: float = 0.0  # um, the PMOS capacitor on each dead-time cell's output; none at 0

    @property
    def tag(self):
        return f"f{self.fall}_r{self.rise}"

    def later_fall(self):
        return dataclasses.replace(self, fall=self.fall + 1)

    def later_rise(self):
        # in pairs, so the detector's sense is kept
        return dataclasses.replace(self, rise=self.rise + 2)


def phase_devices(clock, dead_load_w, dead_p=DEAD_P):
    """Devices of the input inverter and the non-overlapping phases f1 and f2, as (name, kind, w, l, fingers,
    d, g, s, b)."""
    found = inverter("CK", "clk", "clkb", clock)
    found += nor2("NO1", "clk", "f2d", "f1", clock)
    found += nor2("NO2", "clkb", "f1d", "f2", clock)

    # two delay cells in each feedback set the dead time between the bottom-plate phases
    for index in (1, 2):
        found += inverter(f"DT{index}A", f"f{index}", f"f{index}x", clock, STEP_N, STEP_P)
        found += inverter(f"DT{index}B", f"f{index}x", f"f{index}y", clock, DEAD_N, dead_p)
        if dead_load_w:
            found.append((f"DT{index}E",) + sized("lv_pmos", dead_load_w, DEAD_LOAD_L) + (clock, f"f{index}y", clock,
                                                                                            clock))

        # A weak long-channel cell never drives a NOR input. The NOR's series PMOS couples its
        # inner node into that input, which the weak cell lets swing 0.5 V past the rails.
        found += inverter(f"DT{index}C", f"f{index}y", f"f{index}z", clock)
        found += inverter(f"DT{index}D", f"f{index}z", f"f{index}d", clock)
    return found


def drive_side(timing, shifter, driver_w, latch=False, supplies=("vck", "vdr")):
    """Devices of the clock driver, bottom-plate chains and level shifters, as
    (name, kind, w, l, fingers, d, g, s, b, part)."""
    clock, drive = supplies
    found = []

    def add(part, entries):
        found.extend(entry + (part,) for entry in entries)

    add("clock driver", phase_devices(clock, timing.dead_load_w))

    taps = timing.fall
    for index in (1, 2):
        # Delay line from the phase towards its plate. It sits in the plate-sharing part, so the long
        # wire to it carries the phase from a NOR gate and no delay cell drives more than its neighbour.
        line = [f"f{index}"] + [f"d{index}_{cell}" for cell in range(1, taps + 1)]
        # the first cell takes the phase's fast edge, which would lift a long channel's output past VDD
        for cell in range(1, taps + 1):
            n, p = (LINE_STEP_N, LINE_STEP_P) if cell == 1 else (DELAY_N, timing.delay_p)
            add("plate sharing", inverter(f"DL{index}_{cell:02d}", line[cell - 1], line[cell], drive, n, p))
        # The delayed phase r, high while the phase is, from a small inverter after the line (two where
        # the line keeps the phase's sense), which alone takes a long-channel cell's slow edge; its
        # complement u, the enable that the long wire carries to both drivers, from a wider one.
        if taps % 2:
            add("plate sharing", inverter(f"RJ{index}", line[-1], f"r{index}", drive))
        else:
            add("plate sharing", inverter(f"RH{index}", line[-1], f"y{index}", drive))
            add("plate sharing", inverter(f"RJ{index}", f"y{index}", f"r{index}", drive))
        add("plate sharing", inverter(f"RI{index}", f"r{index}", f"u{index}", drive, *ENABLE))

    # The sharing switch: two NMOS in series between the plates. One conducts while neither delayed
    # phase is high, so a phase that rises opens the switch one NOR's delay after its delayed phase,
    # while its enable is only starting down the chains that take the plates. The other conducts once both pull-downs have let go; the
    # pull-ups, through their shorter chains, have let go before them.
    add("plate sharing", nor2("RG", "r1", "r2", "rg", drive))
    add("plate sharing", nor2("RK", "bd1", "bd2", "rk", drive))
    width = timing.share_w
    add("plate sharing", [("MSA",) + sized("lv_nmos", width, 0.13) + ("b1", "rg", "sx", "0"),
                          ("MSB",) + sized("lv_nmos", width, 0.13) + ("b2", "rk", "sx", "0")])

    up_stages, down_stages = release_chains(driver_w)
    for index, other in ((1, 2), (2, 1)):
        # bottom-plate driver: the pull-up from its own phase's enable, the pull-down from the other's
        nodes = [f"u{index}"] + [f"bu{index}_{stage}" for stage in range(1, len(up_stages))] + [f"bu{index}"]
        for stage, (n, p) in enumerate(up_stages, start=1):
            add("bottom-plate driver", inverter(f"DRU{index}_{stage}", nodes[stage - 1], nodes[stage], drive, n, p))
        nodes = [f"u{other}"] + [f"bd{index}_{stage}" for stage in range(1, len(down_stages))] + [f"bd{index}"]
        for stage, (n, p) in enumerate(down_stages, start=1):
            add("bottom-plate driver", inverter(f"DRD{index}_{stage}", nodes[stage - 1], nodes[stage], drive, n, p))
        add("bottom-plate driver", [(f"DRV{index}_PU",) + sized("lv_pmos", 2 * driver_w, 0.13)
                                    + (f"b{index}", f"bu{index}", drive, drive),
                                    (f"DRV{index}_PD",) + sized("lv_nmos", driver_w, 0.13)
                                    + (f"b{index}", f"bd{index}", "0", "0")])
    for index in range(1, 3 if not latch else 1):
        # gate phase: from the plate seen high until the phase falls, ahead of the plate
        seen = [f"s{index}_0"] + [f"s{index}_{cell}" for cell in range(1, timing.rise + 1)]
        add("clock driver", inverter(f"SE{index}", f"b{index}", seen[0], clock, SENSE_N, SENSE_P))
        for cell in range(1, timing.rise + 1):
            add("clock driver", inverter(f"SD{index}_{cell:02d}", seen[cell - 1], seen[cell], clock, STEP_N, STEP_P))
        add("clock driver", inverter(f"PI{index}", f"f{index}", f"f{index}b", clock))
        add("clock driver", inverter(f"SB{index}A", seen[-1], f"s{index}_a", clock))
        add("clock driver", inverter(f"SB{index}B", f"s{index}_a", f"s{index}_b", clock))
        add("clock driver", nor2(f"PN{index}", f"f{index}b", f"s{index}_b", f"p{index}", clock))
        add("clock driver", inverter(f"PB{index}", f"p{index}", f"pb{index}", clock))
        add("level shifter", shifter.devices(index, f"w{index}"))
    return found


# gates and output stages found by their devices' names

def gate_instances(devices):
    """[(gate, name, {pin: node})] of the lv inverters and NOR gates in a list of devices, found by the
    names that inverter and nor2 give their devices."""
    lv = {entry[0]: entry for entry in devices if entry[1] in ("lv_nmos", "lv_pmos")}
    found = []
    for name, entry in lv.items():
        if name.endswith("_N") and name[:-1] + "P" in lv:
            pull_up = lv[name[:-1] + "P"]
            found.append(("inverter", name[:-2], {"A": entry[6], "Y": entry[5], "VDD": pull_up[7], "VSS": entry[7]}))
        elif name.endswith("_NA") and all(name[:-2] + suffix in lv for suffix in ("NB", "PA", "PB")):
            other, pull_up = lv[name[:-2] + "NB"], lv[name[:-2] + "PA"]
            found.append(("nor2", name[:-3], {"A": entry[6], "B": other[6], "Y": entry[5], "X": pull_up[5],
                                              "VDD": pull_up[7], "VSS": entry[7]}))
    return found


GATE_MEMBERS = {"inverter": ("N", "P"), "nor2": ("NA", "NB", "PA", "PB")}


def drawn_gates(devices):
    """gate_instances of the gates drawn as the library's gates, those whose devices all have one finger."""
    fingers = {entry[0]: entry[4] for entry in devices}
    return [(gate, name, nodes) for gate, name, nodes in gate_instances(devices)
            if all(fingers[f"{name}_{member}"] == 1 for member in GATE_MEMBERS[gate])]


def driver_instances(devices):
    """[(name, {pin: node})] of the output stages whose pull-up X_PU and pull-down X_PD are driven apart."""
    by_name = {entry[0]: entry for entry in devices}
    return [(name[:-3], {"UP": entry[6], "DOWN": by_name[name[:-3] + "_PD"][6], "Y": entry[5]})
            for name, entry in by_name.items() if name.endswith("_PU") and name[:-3] + "_PD" in by_name]


# the devices of each block

def block_devices(pump, timing, shifter):
    entries = []
    for name, array in (("C1", pump.fly), ("C2", pump.fly), ("CO", pump.out)):
        entries.append({"name": name, "part": "pump core", "kind": "cap_cmim", "rows": array.rows,
                        "columns": array.columns, "unit_w_um": array.side, "unit_l_um": array.side})
    switches = [("MN1", "hv_nmos", pump.charge_w, 0.6, CHARGE_FINGERS), ("MN2", "hv_nmos", pump.charge_w, 0.6, CHARGE_FINGERS),
                ("MP1", "hv_pmos", pump.output_w, 0.5, OUTPUT_FINGERS), ("MP2", "hv_pmos", pump.output_w, 0.5, OUTPUT_FINGERS)]
    for name, kind, w, l, fingers in switches:
        entries.append({"name": name, "part": "pump core", "kind": kind, "w_um": w, "l_um": l, "fingers": fingers})
    for index in (1, 2):
        for name, (kind, w, l, fingers) in ((f"MW{index}A", WELL_PUMP), (f"MW{index}B", WELL_OUT)):
            entries.append({"name": name, "part": "well bias", "kind": kind, "w_um": w, "l_um": l, "fingers": fingers})
        entries.append({"name": f"CW{index}", "part": "well bias", "kind": "cap_cmim", "rows": 1, "columns": 1,
                        "unit_w_um": WELL_CAP_SIDE, "unit_l_um": WELL_CAP_SIDE})
    for name, kind, w, l, fingers, *_nodes, part in drive_side(timing, shifter, pump.driver_w, pump.latch):
        entries.append({"name": name, "part": part, "kind": kind, "w_um": w, "l_um": l, "fingers": fingers})
    return entries


def validate(block, entries):
    """Each device checked by the primitive that will draw it; the first refusal fails the run."""
    for entry in entries:
        try:
            if entry["kind"] == "cap_cmim":
                check_array(entry["rows"], entry["columns"], entry["unit_w_um"], entry["unit_l_um"])
            else:
                check_switch(entry["kind"], entry["w_um"], entry["l_um"], entry["fingers"])
        except ValueError as error:
            raise SizingError(f"{block} device {entry['name']}: {error}") from None
