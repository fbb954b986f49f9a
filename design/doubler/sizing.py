"""Doubler sizing"""

import argparse
import concurrent.futures
import dataclasses
import functools
import math
import os
import sys
import tomllib
from pathlib import Path

from rampcell import output
from sizing_circuits import DEAD_LOAD_L, PULL_DOWN, Shifter, Timing, block_devices, validate
from sizing_models import Array, Pump, predict
from sizing_parts import GATE_PARASITICS, SWITCH_PARASITICS, read_parts
from sizing_pick import gate_windows, golden, optimise, out_arrays, size_latch, worse
from sizing_spec import (DEAD, DRIVER_WIDTHS, LEAD, LEAD_MARGIN, LIMITS, MORE_CELLS, OUTPUT_WIDTHS, PLATE_PARASITICS,
                         PRIMITIVE_LIMITS, RIPPLE_SHARE, SHARE_GAP, SHARE_WIDTHS, SIZES, SIZING, SIZING_CORNERS, TABLES,
                         SizingError, Spec, corner, read_spec)
from sizing_sweeps import Sizer
from sizing_writers import reports, size_tables, write_toml


@dataclasses.dataclass
class Result:
    spec: Spec
    pump: Pump
    latch: Pump
    timing: Timing
    shifter: Shifter
    nest: float  # s
    worst_on: float
    worst_off: float
    leads: dict
    sweep: dict  # width: (shifter, nest, pump, predictions) or None
    predictions: dict  # (block, plates): {corner: Prediction}
    supplies: dict  # {vdd: Prediction} of cp_doubler at tt
    gates: dict  # {gate: (least, greatest)} delay in s over the lead conditions
    thresholds: dict  # {delay cell PMOS width: {corner name: threshold in V}}
    runs: dict  # {what was measured: the signoff run it came from}
    shares: dict  # {sharing switch width: (meets the sharing's conditions, {corner: Prediction})}
    drive: dict  # {corner: Drive} of the chosen sizes as drawn
    dead: dict  # {dead-time load width: {corner name: (kick in V, gap in s)}} of the widths tried


@dataclasses.dataclass(frozen=True)
class Choice:
    """The sizes chosen so far, which each step of the sizing takes on from the one before."""
    shifter: Shifter
    timing: Timing
    pump: Pump = None
    width: float = 0.0  # um, the output switch
    delays: tuple = (0.0, 0.0)  # s, the level shifter's worst turn-on and turn-off

    def setup(self, fly, timing=None, driver_w=None):
        """A drive-side setup of Sizer.drives with these sizes, another timing or another driver."""
        return (timing or self.timing, self.shifter, driver_w or self.pump.driver_w, float(self.width), fly)


def announce(spec, parts, say, parasitics_path, switches_path):
    say(f"gates with their drawn capacitance from {parasitics_path} ({parts.runs[0]}), other devices from "
        f"{switches_path} ({parts.runs[1]}), each split into its fingers")
    say(f"plate parasitics {spec.bottom_share * 100:.3f} % (bottom) and {spec.top_share * 100:.3f} % (top) of C, "
        f"the array's worst corner widened for the buses ({spec.plates_run}); a second prediction at the rows' "
        f"limits of {spec.bottom_limit * 100:g} % and {spec.top_limit * 100:g} %")
    say(f"sizing at {', '.join(SIZING_CORNERS)}: VDD {spec.vdd:g} V, {spec.load * 1e6:g} uA, "
        f"{spec.clock / 1e6:g} MHz; targets VOUT >= {spec.vout_min:g} V, ripple <= {spec.ripple_max * 1e3:g} mV, "
        f"efficiency >= {spec.efficiency_min:g} %")


def output_sweep(sizer, delay_p, dead, cell_delay):
    """(sweep of the widths tried, nest, Choice, reference flying capacitance) of the output switch, found by a
    search over its widths. Each width takes its own level shifter, the delay cells for its nest, the
    dead-time load that the future dead gives, and the reference driver."""
    spec, say = sizer.spec, sizer.say
    reference = Array(2, 2, 57.5).capacitance(sizer.data["tt"])
    sweep, shifters_ = {}, {}

    def scores_of(widths):
        shifters_.update(sizer.size_shifters(widths))
        setups, nests = {}, {}
        for width in widths:
            shifter, worst_on, worst_off, each = shifters_[width]
            nests[width] = math.ceil((max(worst_on, worst_off) + LEAD) * 1e10 - 1e-6) / 1e10
            # cells for the nest at each supply and corner of the shifter's runs
            cells = max(math.ceil((delay + LEAD) / cell_delay[key] - 1e-9) for key, delay in each.items())
            setups[f"w{width}"] = (Timing(cells, delay_p=delay_p, dead_load_w=dead.result()[0]), shifter,
                                   PULL_DOWN[1], float(width), reference)
        drives, setups = sizer.settled_drives(setups)
        scores = {}
        for width in widths:
            best = optimise(spec, sizer.data, {PULL_DOWN[1]: drives[f"w{width}"]}, width)
            sweep[width] = None if best is None else (shifters_[width][0], nests[width], setups[f"w{width}"][0]) + best
            scores[width] = None if best is None else least_efficiency(best[1])
            say(f"output switch {width} um: " + ("no sizes meet the VOUT and ripple targets" if best is None else
                "efficiency " + ", ".join(f"{name} {best[1][name].efficiency:.2f} %" for name in SIZING_CORNERS)))
        return scores

    width, _ = golden(OUTPUT_WIDTHS, scores_of)
    if width is None:
        raise SizingError("no output switch width meets the VOUT and ripple targets")
    shifter, nest, timing, _, _ = sweep[width]
    say(f"chosen output switch: {width} um, of {len(sweep)} widths tried")
    _, worst_on, worst_off, _ = shifters_[width]
    choice = Choice(shifter, timing, width=width, delays=(worst_on, worst_off))
    return sweep, max(nest, max(worst_on, worst_off) + LEAD), choice, reference


def least_efficiency(found):
    """The efficiency of the worse sizing corner of {corner: Prediction}."""
    return found[worse({name: found[name].efficiency for name in found})].efficiency


def pick_driver(sizer, choice, reference):
    """The bottom-plate driver and the rest of the pump for the chosen width, found by a search over the
    drivers, each driver with its own timing."""
    spec, say, width = sizer.spec, sizer.say, choice.width
    picks = {}

    def scores_of(drivers):
        setups = {f"d{driver_w:g}": choice.setup(reference, driver_w=driver_w) for driver_w in drivers}
        drives, setups = sizer.settled_drives(setups)
        scores = {}
        for driver_w in drivers:
            best = optimise(spec, sizer.data, {driver_w: drives[f"d{driver_w:g}"]}, width)
            picks[driver_w] = None if best is None else (best[0], setups[f"d{driver_w:g}"][0])
            scores[driver_w] = None if best is None else least_efficiency(best[1])
            say(f"bottom-plate driver {driver_w:g}/{2 * driver_w:g} um: " + (
                "no sizes meet the VOUT and ripple targets" if best is None else
                "efficiency " + ", ".join(f"{name} {best[1][name].efficiency:.2f} %" for name in SIZING_CORNERS)))
        return scores

    driver_w, _ = golden(DRIVER_WIDTHS, scores_of)
    if driver_w is None:
        raise SizingError(f"no bottom-plate driver meets the VOUT and ripple targets with a {width} um output switch")
    pump, timing = picks[driver_w]
    say(f"bottom-plate driver {pump.driver_w:g}/{2 * pump.driver_w:g} um, charge switches {pump.charge_w:g} um, "
        f"flying capacitors {pump.fly.rows} x {pump.fly.columns} of {pump.fly.side:g} um, "
        f"output capacitor {pump.out.rows} x {pump.out.columns} of {pump.out.side:g} um")
    return dataclasses.replace(choice, pump=pump, timing=timing)


def pick_sharing(sizer, choice, reference):
    """The sharing switch, found by a search over its widths: the best worse-corner efficiency among those
    whose sharing keeps the drivers apart and brings the plates together at both sizing corners."""
    spec, say, pump = sizer.spec, sizer.say, choice.pump
    shares = {}

    def scores_of(widths):
        setups = {f"s{share:g}": choice.setup(reference, dataclasses.replace(choice.timing, share_w=share))
                  for share in widths}
        by_share = sizer.drives(setups, charge_width=pump.charge_w)
        scores = {}
        for share in widths:
            drive = by_share[f"s{share:g}"]
            found = {name: predict(pump, sizer.data[name], drive[name], spec, corner(spec, name))
                     for name in SIZING_CORNERS}
            met = all(value.usable and value.shares(spec.vdd) for value in drive.values())
            shares[share] = (met, found)
            scores[share] = least_efficiency(found) if met else None
            say(f"sharing switch 2 x {share:g} um: " + ", ".join(
                f"{name} {found[name].efficiency:.2f} %, sharing {drive[name].sharing * 1e9:.2f} ns, "
                f"dead {drive[name].dead * 1e9:.2f} ns, plates {drive[name].gap:.3f} V apart"
                for name in SIZING_CORNERS) + ("" if met else " (misses the sharing's conditions)"))
        return scores

    share_w, _ = golden(SHARE_WIDTHS, scores_of)
    if share_w is None:
        raise SizingError(f"no sharing switch of {', '.join(f'{share:g}' for share in shares)} um keeps "
                          f"{DEAD * 1e9:g} ns between it and the drivers and brings the plates within "
                          f"{SHARE_GAP:.0%} of VDD at both sizing corners")
    say(f"chosen sharing switch: 2 x {share_w:g} um")
    return dataclasses.replace(choice, timing=dataclasses.replace(choice.timing, share_w=share_w)), shares


def schematic_drives(sizer, choice, timing):
    """(drives of both blocks as the schematic has them at the sizing corners, the block whose drive side
    misses its timing there) with a timing. The latch-type block is not run where cp_doubler misses.

    The schematic's gates carry none of their drawn capacitance, so its delay line is the faster, and
    signoff holds the schematic to the lead rows until the layout exists."""
    pump = choice.pump
    setup = {"schematic": choice.setup(pump.fly.capacitance(sizer.data["tt"]), timing)}
    bare = sizer.drives(setup, charge_width=pump.charge_w, drawn=False)["schematic"]
    if not all(value.usable for value in bare.values()):
        return (bare, None), ["cp_doubler"]
    latch_bare = sizer.drives(setup, charge_width=pump.charge_w, latch=True, drawn=False)["schematic"]
    return (bare, latch_bare), [] if all(value.usable for value in latch_bare.values()) else ["cp_latch_doubler"]


def schematic_up(sizer, choice, timing):
    """(the first timing from this one up with which the schematic's drive side keeps its timing, the drives of
    both blocks as the schematic has them there)."""
    for attempt in range(MORE_CELLS + 1):
        drives, missed = schematic_drives(sizer, choice, timing)
        if not missed:
            return timing, drives
        if attempt == MORE_CELLS:
            raise SizingError(f"{missed[0]}: the schematic's drive side misses its timing at a sizing corner "
                              f"with {timing.fall} delay cells")
        sizer.say(f"{timing.fall} delay cells leave the schematic's drive side short of its timing at a sizing "
                  f"corner")
        timing = timing.later_fall()


def schematic_floor(sizer, choice):
    """The least delay cells before the plates, searched from the choice's own, with which the schematic's
    drive side keeps its timing. It costs far less to find than the lead conditions, which then need not
    be run below it."""
    timing, _ = schematic_up(sizer, choice, choice.timing)
    if timing.fall > choice.timing.fall:
        return timing.fall
    while timing.fall > 0:
        fewer = dataclasses.replace(timing, fall=timing.fall - 1)
        if schematic_drives(sizer, choice, fewer)[1]:
            break
        timing = fewer
    return timing.fall


def judge(sizer, choice, timing, refuse=True):
    """(leads, least lead, least onset, gate delays, whether the drivers keep apart from the sharing switch)
    of a timing over the lead conditions."""
    pump = choice.pump
    leads, delays = sizer.leads(timing, choice.shifter, pump.driver_w, pump.output_w,
                                pump.fly.capacitance(sizer.data["tt"]), pump.charge_w)
    least = min(value[0] for value in leads.values())
    onset = min(value[1] for value in leads.values())
    sizer.say(f"{timing.fall} delay cells before the plates, {timing.rise} after: least turn-off lead "
              f"{least * 1e9:.2f} ns, least turn-on after the plate {onset * 1e9:.2f} ns")
    # the drivers kept apart from the sharing switch everywhere; how near the plates come is the
    # sharing switch's choice at the sizing corners, and is only reported here
    for tag, (_, _, dead, _, _) in sorted(leads.items()):
        if dead < DEAD:
            if not refuse:
                return leads, least, onset, delays, False
            raise SizingError(f"the sharing switch and a driver conduct less than {DEAD * 1e9:g} ns apart "
                              f"at {tag}: {dead * 1e9:.3f} ns")
    return leads, least, onset, delays, True


def settle_line(sizer, choice, floor):
    """(Choice, leads, gate delays) with delay cells, from the floor up, until every lead condition keeps
    the lead and the late turn-on, and then as few cells as keep it."""
    timing = dataclasses.replace(choice.timing, fall=max(choice.timing.fall, floor))
    target = LEAD + LEAD_MARGIN
    for attempt in range(MORE_CELLS + 1):
        leads, least, onset, delays, _ = judge(sizer, choice, timing)
        if least >= target and onset >= 0:
            break
        timing = timing.later_fall() if least < target else timing
        timing = timing.later_rise() if onset < 0 else timing
    else:
        raise SizingError(f"no delay line up to {timing} keeps a {target * 1e9:g} ns turn-off lead and a late turn-on")

    # each spare cell turns the output switch off early; a line too short to keep the drivers apart
    # from the sharing switch is one cell too few, not a failure
    while timing.fall > floor:
        fewer = dataclasses.replace(timing, fall=timing.fall - 1)
        found, least, onset, fewer_delays, apart = judge(sizer, choice, fewer, refuse=False)
        if least < target or onset < 0 or not apart:
            break
        timing, leads, delays = fewer, found, fewer_delays
    return dataclasses.replace(choice, timing=timing), leads, delays


def keep_schematic(sizer, choice, leads, delays):
    """(Choice, leads, gate delays, drives of both blocks as the schematic has them) with cells put back
    until the schematic's drive side keeps its timing with the settled line too, as where the lead
    conditions added cells after the plate's rise."""
    timing, drives = schematic_up(sizer, choice, choice.timing)
    if timing != choice.timing:
        leads, _, _, delays, _ = judge(sizer, choice, timing)
    return dataclasses.replace(choice, timing=timing), leads, delays, drives


def ahead(sizer, choice, floor):
    """The runs of the steps after the delay line, on the guess that the lead conditions keep its least count
    of cells. They run beside the lead conditions, and those steps take them from the run cache where the
    guess holds and run their own where it does not."""
    line = dataclasses.replace(choice.timing, fall=max(choice.timing.fall, floor))
    pump = choice.pump
    fly = pump.fly.capacitance(sizer.data["tt"])
    steps = [lambda: sizer.drives({"final": choice.setup(fly, line)}, charge_width=pump.charge_w, latch=True),
             lambda: sizer.supply_predictions(pump, line, choice.shifter, fly)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(steps)) as beside:
        for step in [beside.submit(step) for step in steps]:
            try:
                step.result()
            except SizingError:
                # the step that needs the run parses its log again and stops the sizing there
                pass


def final_drives(sizer, choice):
    """The drive side of the chosen sizes as drawn, of both blocks, and the output capacitor again,
    because the final delay line moves the conduction time."""
    spec, pump = sizer.spec, choice.pump
    setup = {"final": choice.setup(pump.fly.capacitance(sizer.data["tt"]))}
    final = sizer.drives(setup, charge_width=pump.charge_w)["final"]
    latch_drive = sizer.drives(setup, charge_width=pump.charge_w, latch=True)["final"]
    for block, drive in (("cp_doubler", final), ("cp_latch_doubler", latch_drive)):
        if not all(value.usable for value in drive.values()):
            raise SizingError(f"{block}: the drive side of the chosen sizes misses its timing at a sizing corner")

    for out in out_arrays(pump.fly):
        trial = dataclasses.replace(pump, out=out)
        found = [predict(trial, sizer.data[name], final[name], spec, corner(spec, name)) for name in SIZING_CORNERS]
        if all(value.ripple <= RIPPLE_SHARE * spec.ripple_max for value in found):
            pump = trial
            break
    else:
        raise SizingError(f"no output capacitor keeps the ripple within {RIPPLE_SHARE * spec.ripple_max * 1e3:g} mV "
                          "with the final drive side")
    sizer.say(f"output capacitor with the final drive side: {pump.out.rows} x {pump.out.columns} of "
              f"{pump.out.side:g} um")
    return dataclasses.replace(choice, pump=pump), final, latch_drive


def predictions_of(sizer, pump, drives):
    """(predictions of both blocks with the measured plates, at the rows' limits and as the schematic, the
    latch pump) from drives {plates: (device data, cp_doubler drive, cp_latch_doubler drive)}."""
    spec = sizer.spec
    predictions = {}
    for plates, (data, drive, _) in drives.items():
        predictions[("cp_doubler", plates)] = {
            name: predict(pump, data[name], drive[name], spec, corner(spec, name), plates) for name in SIZING_CORNERS}
    whole = predictions[("cp_doubler", "measured")]
    target = whole[worse({name: whole[name].vout_min for name in whole})].vout_min
    latch, _ = size_latch(spec, sizer.data, drives["measured"][2], pump, target)
    for plates, (data, _, drive) in drives.items():
        predictions[("cp_latch_doubler", plates)] = {
            name: predict(latch, data[name], drive[name], spec, corner(spec, name), plates) for name in SIZING_CORNERS}
    return predictions, latch


def size(spec, workers, say=functools.partial(print, flush=True), parasitics_path=GATE_PARASITICS,
         switches_path=SWITCH_PARASITICS):
    parts = read_parts(parasitics_path, switches_path)
    announce(spec, parts, say, parasitics_path, switches_path)
    sizer = Sizer(spec, workers, say, parts)
    try:
        result = choose(sizer, parts)
    finally:
        sizer.close()
    say(f"{sizer.runner.count} ngspice runs")
    return result


def choose(sizer, parts):
    """Every choice of the sizing, step by step."""
    spec, say = sizer.spec, sizer.say
    sizer.characterise()

    # the dead-time load runs beside the delay cell and the first level shifters, which need none of it
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as aside:
        dead_load = aside.submit(sizer.dead_load)
        delay_p, thresholds = sizer.delay_pmos()
        cell_delay = sizer.delay_cells(delay_p)
        say(f"delay cell: {min(cell_delay.values()) * 1e9:.2f} to {max(cell_delay.values()) * 1e9:.2f} ns over "
            f"the lead conditions")
        sweep, nest, choice, reference = output_sweep(sizer, delay_p, dead_load, cell_delay)
    dead_w, dead = dead_load.result()
    kicks, gaps = zip(*dead[dead_w].values())
    say(f"dead-time cell load {dead_w:g}/{DEAD_LOAD_L:g} um: output within {max(kicks):.3f} V of the rails at VDD "
        f"{spec.vdd_high:g} V, phases' gap {min(gaps) * 1e9:.2f} to {max(gaps) * 1e9:.2f} ns over the corners")
    choice = pick_driver(sizer, choice, reference)
    choice, shares = pick_sharing(sizer, choice, reference)
    floor = schematic_floor(sizer, choice)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as aside:
        guessed = aside.submit(ahead, sizer, choice, floor)
        choice, leads, delays = settle_line(sizer, choice, floor)
        choice, leads, delays, (bare, latch_bare) = keep_schematic(sizer, choice, leads, delays)
    guessed.result()
    gates = gate_windows(delays)
    choice, final, latch_drive = final_drives(sizer, choice)

    # as drawn with the measured plates, which picked the sizes, at the rows' limits, and as the schematic
    drives = {"measured": (sizer.data, final, latch_drive), "limits": (sizer.data, final, latch_drive),
              "none": (sizer.bare, bare, latch_bare)}
    predictions, latch = predictions_of(sizer, choice.pump, drives)
    supplies = sizer.supply_predictions(choice.pump, choice.timing, choice.shifter,
                                        choice.pump.fly.capacitance(sizer.data["tt"]))
    say("VOUT at tt over the supply range: " + ", ".join(
        f"{supplies[vdd].vout_avg:.3f} V at {vdd:g} V" for vdd in sorted(supplies)))
    runs = {"gate_parasitics": parts.runs[0], "switch_parasitics": parts.runs[1], "plate_parasitics": spec.plates_run}
    return Result(spec, choice.pump, latch, choice.timing, choice.shifter, nest, *choice.delays, leads, sweep,
                  predictions, supplies, gates, thresholds, runs, shares,
                  {name: final[name] for name in SIZING_CORNERS}, dead)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size cp_doubler and cp_latch_doubler and write sizing.toml.")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the doubler's specification table")
    parser.add_argument("--primitive-limits", type=Path, default=PRIMITIVE_LIMITS, help="the primitives' table")
    parser.add_argument("--out", type=Path, default=SIZING, help="sizing file to write")
    parser.add_argument("--tables", type=Path, default=TABLES, help="reStructuredText tables to write")
    parser.add_argument("--sizes", type=Path, default=SIZES, help="reStructuredText tables of the devices to write")
    parser.add_argument("--gate-parasitics", type=Path, default=GATE_PARASITICS,
                        help="the gate test cells' drawn capacitance")
    parser.add_argument("--switch-parasitics", type=Path, default=SWITCH_PARASITICS,
                        help="the switch test cells' drawn capacitance per finger and width")
    parser.add_argument("--plate-parasitics", type=Path, default=PLATE_PARASITICS,
                        help="the capacitor array's measured plate parasitics")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs side by side")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error(f"--jobs {options.jobs}: at least one run is needed")
    for path in (options.out, options.tables, options.sizes):
        if path.is_dir():
            parser.error(f"{path} is a folder, not a file")
    try:
        spec = read_spec(options.limits, options.primitive_limits, plates_path=options.plate_parasitics)
        result = size(spec, options.jobs, parasitics_path=options.gate_parasitics,
                      switches_path=options.switch_parasitics)
        for block, pump in (("cp_doubler", result.pump), ("cp_latch_doubler", result.latch)):
            validate(block, block_devices(pump, result.timing, result.shifter))
        sizing_text = write_toml(result)
        printed, rst = reports(result)
        sizes = size_tables(tomllib.loads(sizing_text))
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(printed)
    output.write_text(options.out, sizing_text)
    output.write_text(options.tables, rst + "\n")
    output.write_text(options.sizes, sizes)
    print(f"wrote {options.out}, {options.tables} and {options.sizes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
