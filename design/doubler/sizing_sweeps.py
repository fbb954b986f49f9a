"""Sizing sweeps"""

import dataclasses
import math

from sizing_circuits import BUFFER_SHARES, CHARGE, DELAY_P, DROP, SHIFTER_CORES, drive_side, shifters
from sizing_decks import (DEAD_NAMES, cell_threshold_deck, dead_deck, delay_deck, device_deck, device_names, drive_deck,
                          shifter_deck, threshold_deck)
from sizing_models import Array, Drive, Pump, device_data, drive_from, node_capacitance, predict
from sizing_pick import narrowest_load
from sizing_runs import Runner
from sizing_spec import (DEAD_LOAD_WIDTHS, DELAY_P_WIDTHS, GAP, KICK, LEAD, MORE_CELLS, SHIFTER_CORNERS, SIZING_CORNERS,
                         THRESHOLD_MARGIN, VOUT_MARGIN, Condition, SizingError, corner)


class Sizer:
    def __init__(self, spec, workers, say=print, parts=None):
        self.spec = spec
        self.runner = Runner(workers, say)
        self.say = say
        self.parts = parts
        self.data = {}  # as drawn: split fingers and each part's own capacitance
        self.bare = {}  # as the schematic has the devices
        self.vout_guess = {}
        self.supply_data = {}  # {vdd: DeviceData} as drawn at tt
        self.levels = {}

    def run(self, jobs, what, tolerant=False):
        return self.runner.run(jobs, what, tolerant)

    def close(self):
        self.runner.close()

    def off_levels(self, pairs):
        """{(corner name, vout): gate voltage at which an output switch is off, VOUT less one threshold}."""
        pairs = sorted(set(pairs) - set(self.levels))
        jobs = [(f"threshold_{name}_{vout:.6g}V", threshold_deck(corner(self.spec, name), vout, name), ["vth"])
                for name, vout in pairs]
        for pair, values in zip(pairs, self.run(jobs, "output switch thresholds")):
            self.levels[pair] = pair[1] - values["vth"]
        return self.levels

    # device data and a first VOUT for the shifter runs
    def characterise(self):
        """Device data at the sizing corners, as drawn and as the schematic has the devices, and as drawn at tt
        over the supply range; a first VOUT at each sizing corner, and the output switch's threshold there."""
        names = SIZING_CORNERS
        vpump = self.spec.vout_min + VOUT_MARGIN + DROP
        self.say(f"switches biased with the high pump node at {vpump:g} V, the VOUT aimed at plus the drop")
        jobs = [(f"device_{name}", device_deck(corner(self.spec, name), vpump, self.parts), device_names())
                for name in names]
        jobs += [(f"device_{name}_schematic", device_deck(corner(self.spec, name), vpump), device_names())
                 for name in names]
        # the high pump node scales with the supply
        supplies = self.supply_corners()
        jobs += [(f"device_tt_{vdd:g}V", device_deck(corner_, vpump * vdd / self.spec.vdd, self.parts), device_names())
                 for vdd, corner_ in supplies.items()]
        results = self.run(jobs, "device data")
        for name, values, bare in zip(names, results, results[len(names):]):
            self.data[name] = device_data(values, corner(self.spec, name))
            self.bare[name] = device_data(bare, corner(self.spec, name))
            self.say(f"device data at {name}: " + ", ".join(
                f"{position} {value:.0f} ohm um" for position, value in self.data[name].ron.items())
                + ", pump node " + ", ".join(f"{load} {value * 1e15:.2f} fF/um"
                                             for load, value in self.data[name].node.items()))
        self.supply_data = {vdd: device_data(values, supplies[vdd])
                            for vdd, values in zip(supplies, results[2 * len(names):])}
        guess = Pump(False, Array(2, 2, 57.5), Array(2, 2, 75.0), 60.0, 20.0, 20.0)
        for name in names:
            drive = Drive(0.6 * self.spec.period / 2, 0.0, 0.0, 20.0, 0.0, 0.0)
            self.vout_guess[name] = predict(guess, self.data[name], drive, self.spec, corner(self.spec, name)).vout_avg
        self.off_levels([(name, self.vout_guess[name]) for name in names]
                        + [("tt", self.held(vdd)) for vdd in supplies])

    def supply_corners(self):
        """{vdd: tt at that supply} over the specification's supply range."""
        spec = self.spec
        return {vdd: dataclasses.replace(corner(spec, "tt"), vdd=vdd)
                for vdd in sorted({spec.vdd_low, spec.vdd, spec.vdd_high})}

    def held(self, vdd):
        """VOUT held in the drive-side runs at tt and a supply, scaled from its nominal value."""
        return self.vout_guess["tt"] * (vdd / self.spec.vdd)

    def shifter_conditions(self):
        spec = self.spec
        below = 2 * spec.vdd - spec.vout_min
        found = []
        for name in SHIFTER_CORNERS:
            for vdd in (spec.vdd_low, spec.vdd_high):
                for vout in (2 * vdd - below, 2 * vdd):
                    found.append(Condition(corner(spec, name), vdd, round(vout, 3)))
        return found

    def lead_conditions(self):
        # VOUT as the sizing corners' own drive-side runs hold it, so those runs are shared
        nominal = [Condition(corner_, self.spec.vdd, self.vout_guess.get(name, self.vout_guess["tt"]))
                   for name, corner_ in self.spec.corners.items()]
        return self.shifter_conditions() + nominal

    @staticmethod
    def widths(widths):
        return "output switch " + ", ".join(f"{width:g}" for width in widths) + " um"

    @property
    def delay_bound(self):
        """Longest level shifter delay, s, that leaves the output switch on for half its phase."""
        return self.spec.period / 8 - LEAD

    # level shifter for each output switch width
    def size_shifters(self, widths):
        """{width: (Shifter, worst turn-on, worst turn-off, {(corner, VDD): worst delay})} of the level shifter for
        each output switch width: of the candidates that meet the delay bound at every shifter condition, the one
        that draws the least charge from VOUT at the sizing corners.

        Within one core a wider buffer draws more charge, so the least charge of those not yet refused lies at
        the narrowest buffer left in some core, and only those candidates are run for their charge. A candidate
        is run first where the shifter is slowest, at the low supply with VOUT at its top, and at the other
        conditions only if it meets the bound there."""
        charges, refused, chosen = {}, {width: set() for width in widths}, {}
        while len(chosen) < len(widths):
            waiting = [width for width in widths if width not in chosen]
            fronts = {width: self.shifter_front(width, refused[width]) for width in waiting}
            self.shifter_charges(fronts, charges)
            picks = {width: min(fronts[width], key=lambda index: (charges[(width, index)], index)) for width in waiting}
            for width, delays in self.shifter_delays(picks).items():
                if delays is None:
                    refused[width].add(picks[width])
                else:
                    chosen[width] = (shifters(width)[picks[width]],) + delays
        for width in widths:
            shifter, worst_on, worst_off, _ = chosen[width]
            self.say(f"level shifter for {width} um: input {shifter.input_n:g} um, load {shifter.load_p:g} um, "
                     f"buffer {shifter.buffer_n:g}/{shifter.buffer_p:g} um; worst turn-on {worst_on * 1e9:.2f} ns, "
                     f"turn-off {worst_off * 1e9:.2f} ns")
        return chosen

    def shifter_front(self, width, refused):
        """Indices of the narrowest buffer not yet refused in each core of the width's candidates."""
        front = []
        for core in range(len(SHIFTER_CORES)):
            left = [index for index in range(core * len(BUFFER_SHARES), (core + 1) * len(BUFFER_SHARES))
                    if index not in refused]
            front += left[:1]
        if not front:
            raise SizingError(f"no level shifter meets the {self.delay_bound * 1e9:.2f} ns delay bound "
                              f"for a {width} um output switch")
        return front

    def shifter_charges(self, fronts, charges):
        """Charge drawn from VOUT by each candidate of fronts {width: [index]}, summed over the sizing corners,
        into charges {(width, index): C}."""
        spec = self.spec
        levels = self.off_levels((name, self.vout_guess[name]) for name in SIZING_CORNERS)
        jobs, keys = [], []
        for width, indices in fronts.items():
            for index in indices:
                if (width, index) in charges:
                    continue
                for name in SIZING_CORNERS:
                    tag = f"shifter_w{width}_c{index}_{name}"
                    vout = self.vout_guess[name]
                    jobs.append((tag, shifter_deck(shifters(width)[index], width, corner(spec, name), spec.vdd, vout,
                                                   tag, spec.period, levels[(name, vout)], self.parts), ["q_vout"]))
                    keys.append((width, index))
        for key, values in zip(keys, self.run(jobs, f"level shifters' charge for {self.widths(fronts)}")):
            charges[key] = charges.get(key, 0.0) + abs(values["q_vout"])

    def shifter_delays(self, picks):
        """{width: (worst turn-on, worst turn-off, {(corner, VDD): worst delay}) or None where the candidate of
        picks {width: index} misses the delay bound at a shifter condition or never switches there}."""
        spec = self.spec
        slowest = [condition for condition in self.shifter_conditions()
                   if condition.vdd == spec.vdd_low and condition.vout == round(2 * spec.vdd_low, 3)]
        rest = [condition for condition in self.shifter_conditions() if condition not in slowest]
        levels = self.off_levels((condition.corner.name, condition.vout) for condition in slowest + rest)
        found = {width: [] for width in picks}
        for stage in (slowest, rest):
            jobs, keys = [], []
            for width, index in picks.items():
                if found[width] is None:
                    continue
                for condition in stage:
                    tag = f"shifter_w{width}_c{index}_{condition.tag}"
                    jobs.append((tag, shifter_deck(shifters(width)[index], width, condition.corner, condition.vdd,
                                                   condition.vout, tag, spec.period,
                                                   levels[(condition.corner.name, condition.vout)], self.parts),
                                 ["ton_ns", "toff_ns"]))
                    keys.append((width, condition))
            what = f"level shifters' delays for {self.widths(sorted({width for width, _ in keys}))}"
            for (width, condition), values in zip(keys, self.run(jobs, what, tolerant=True)):
                if found[width] is None or values is None or max(values.values()) * 1e-9 > self.delay_bound:
                    found[width] = None
                else:
                    found[width].append((condition, values))
        return {width: None if delays is None else self.worst_delays(delays) for width, delays in found.items()}

    @staticmethod
    def worst_delays(delays):
        """(worst turn-on, worst turn-off, {(corner, VDD): worst delay}) of [(condition, values)], in s."""
        each = {}
        for condition, values in delays:
            key = (condition.corner.name, condition.vdd)
            each[key] = max(each.get(key, 0.0), values["ton_ns"] * 1e-9, values["toff_ns"] * 1e-9)
        return (max(values["ton_ns"] for _, values in delays) * 1e-9,
                max(values["toff_ns"] for _, values in delays) * 1e-9, each)

    def delay_pmos(self):
        """(PMOS of the delay cell, {width: {corner name: threshold}}): the narrowest PMOS whose cell keeps its
        threshold THRESHOLD_MARGIN inside the threshold row at every corner of the specification, tried from the
        narrowest."""
        low, high = self.spec.threshold
        thresholds = {}
        for width in DELAY_P_WIDTHS:
            p = DELAY_P[:1] + (width,) + DELAY_P[2:]
            tags = {name: f"cell_threshold_p{width:g}_{name}" for name in self.spec.corners}
            jobs = [(tags[name], cell_threshold_deck(corner_, p, tags[name]), ["threshold_v"])
                    for name, corner_ in self.spec.corners.items()]
            found = thresholds[width] = {name: values["threshold_v"] for name, values in
                                         zip(self.spec.corners, self.run(jobs, f"delay cell threshold {width:g} um"))}
            if all(low + THRESHOLD_MARGIN <= value <= high - THRESHOLD_MARGIN for value in found.values()):
                self.say(f"delay cell PMOS {width:g}/{p[2]:g} um: threshold {min(found.values()):.3f} to "
                         f"{max(found.values()):.3f} V over the corners")
                return p, thresholds
        raise SizingError(f"no delay cell PMOS up to {DELAY_P_WIDTHS[-1]:g} um keeps its threshold within "
                          f"{low + THRESHOLD_MARGIN:g} to {high - THRESHOLD_MARGIN:g} V at every corner")

    def dead_load(self):
        """(load width, {width: {corner name: (kick, gap)}}): the narrowest PMOS capacitor on the dead-time
        cells' outputs that keeps them within KICK of the rails and the phases GAP apart at every corner
        at the top supply, tried from the narrowest, with the gap in s.

        Each width runs first at the fast process and the coldest corner, where the phases' gap is shortest,
        and at the other corners only if it keeps the gap and the kick there."""
        vdd = self.spec.vdd_high
        coldest = min(corner_.temp for corner_ in self.spec.corners.values())
        first = [name for name, corner_ in self.spec.corners.items() if corner_.temp == coldest
                 and corner_.process == "ff"] or list(self.spec.corners)
        tried = {}
        for width in DEAD_LOAD_WIDTHS:
            tried[width] = {}
            for names in (first, [name for name in self.spec.corners if name not in first]):
                if not names:
                    continue
                jobs = [(f"dead_w{width:g}_{name}", dead_deck(corner(self.spec, name), vdd, f"w{width:g}_{name}",
                                                                 self.spec.period, width), DEAD_NAMES) for name in names]
                tried[width].update({name: (max(values["kick1_v"], values["kick2_v"]),
                                            min(values["gap1_ns"], values["gap2_ns"]) * 1e-9)
                                     for name, values in zip(names, self.run(jobs, f"dead-time load {width:g} um"))})
                if narrowest_load({width: tried[width]}) != width:
                    break
            tried[width] = {name: tried[width][name] for name in self.spec.corners if name in tried[width]}
            if len(tried[width]) == len(self.spec.corners) and narrowest_load({width: tried[width]}) == width:
                return width, tried
        widest = tried[DEAD_LOAD_WIDTHS[-1]]
        worst = max(widest, key=lambda name: widest[name][0])
        shortest = min(widest, key=lambda name: widest[name][1])
        raise SizingError(f"no dead-time load up to {DEAD_LOAD_WIDTHS[-1]:g} um keeps the cell's output within "
                          f"{KICK:g} V of the rails and the phases {GAP * 1e9:g} ns apart at every corner at VDD "
                          f"{vdd:g} V: with the widest, {widest[worst][0]:.3f} V at {worst} and "
                          f"{widest[shortest][1] * 1e9:.3f} ns at {shortest}")

    def delay_cells(self, p=DELAY_P):
        pairs = sorted({(condition.corner.name, condition.vdd) for condition in self.lead_conditions()})
        jobs = [(f"delay_{name}_{vdd:g}V", delay_deck(corner(self.spec, name), vdd, name, self.spec.period, p=p,
                                                      parts=self.parts), ["cell_ns"])
                for name, vdd in pairs]
        return {pair: values["cell_ns"] * 1e-9 for pair, values in zip(pairs, self.run(jobs, "delay cells"))}

    def drives(self, setups, latch=False, charge_width=CHARGE[1], drawn=True):
        """{key: {corner name: Drive}} of the drive-side run at each sizing corner.

        setups is {key: (Timing, shifter, driver width, output width, flying capacitance)}. With
        drawn=False the gates carry no drawn capacitance, as in the schematic."""
        jobs, keys = [], []
        levels = self.off_levels((name, self.vout_guess[name]) for name in SIZING_CORNERS)
        for key, (timing, shifter, driver_w, output_w, fly) in setups.items():
            devices = drive_side(timing, shifter, driver_w, latch)
            for name in SIZING_CORNERS:
                tag = f"drive_{'latch_' if latch else ''}{key}_{timing.tag}_{name}"
                deck, names = drive_deck(devices, corner(self.spec, name), self.spec.vdd, self.vout_guess[name],
                                         fly, output_w, tag, self.spec.period, levels[(name, self.vout_guess[name])],
                                         latch, charge_width, parts=self.parts if drawn else None,
                                         plates=self.plates(drawn))
                jobs.append((tag, deck, names))
                keys.append((key, name))
        found = {}
        what = f"drive side{' of the latch' if latch else ''}{'' if drawn else ' as the schematic'}, {', '.join(setups)}"
        for (key, name), values in zip(keys, self.run(jobs, what, tolerant=True)):
            _, _, driver_w, output_w, fly = setups[key]
            data = self.data if drawn else self.bare
            node = node_capacitance(Pump(latch, None, None, charge_width, output_w, driver_w), data[name])
            found.setdefault(key, {})[name] = drive_from(values, self.spec.vdd, driver_w, latch, node,
                                                         sum(self.plates(drawn)) * fly)
        return found

    def plates(self, drawn=True):
        """(bottom, top) plate parasitics of the drive-side decks, as shares of C: as measured where
        the devices are as drawn, none as the schematic has them."""
        return (self.spec.bottom_share, self.spec.top_share) if drawn else (0.0, 0.0)

    def settled_drives(self, setups):
        """As drives, with delay cells added to each setup until both sizing corners keep the nest."""
        setups = dict(setups)
        found = {}
        for attempt in range(MORE_CELLS + 1):
            waiting = {key: setup for key, setup in setups.items() if key not in found}
            if not waiting:
                return found, setups
            for key, drive in self.drives(waiting).items():
                broken = any(value.onset == -math.inf for value in drive.values())
                if broken or all(value.usable for value in drive.values()):
                    found[key] = drive
                elif attempt < MORE_CELLS:
                    timing, *rest = setups[key]
                    if any(value.lead < LEAD for value in drive.values()):
                        timing = timing.later_fall()
                    if any(value.onset < 0 for value in drive.values()):
                        timing = timing.later_rise()
                    setups[key] = (timing, *rest)
                else:
                    found[key] = drive
        return found, setups

    def leads(self, timing, shifter, driver_w, output_w, fly, charge_width=CHARGE[1]):
        """({condition tag: (least turn-off lead, least onset, least dead time, least sharing time, greatest gap
        between the plates as a share of VDD)}, {condition tag: {gate delay: s}}), times in s, over the lead
        conditions."""
        devices = drive_side(timing, shifter, driver_w)
        jobs = []
        levels = self.off_levels((condition.corner.name, condition.vout) for condition in self.lead_conditions())
        for condition in self.lead_conditions():
            tag = f"lead_f{timing.fall}_r{timing.rise}_{condition.tag}"
            deck, names = drive_deck(devices, condition.corner, condition.vdd, condition.vout, fly, output_w, tag,
                                     self.spec.period, levels[(condition.corner.name, condition.vout)],
                                     charge_width=charge_width, parts=self.parts, plates=self.plates())
            jobs.append((tag, deck, names))
        found, delays = {}, {}
        what = f"lead conditions with {timing.fall} delay cells before the plates and {timing.rise} after"
        for condition, values in zip(self.lead_conditions(), self.run(jobs, what, tolerant=True)):
            if values is None:
                raise SizingError(f"with {timing} an output switch never turns on or off at "
                                  f"{condition.tag}: the gate phase is too short there")
            found[condition.tag] = (min(values["lead1_ns"], values["lead2_ns"]) * 1e-9,
                                    min(values["onset1_ns"], values["onset2_ns"]) * 1e-9,
                                    min(values["dead1_ns"], values["dead2_ns"]) * 1e-9,
                                    min(values["sharing1_ns"], values["sharing2_ns"]) * 1e-9,
                                    max(values["gap1_v"], values["gap2_v"]) / condition.vdd)
            delays[condition.tag] = {name: values[name] * 1e-9 for name in
                                               ("nor_fall_ns", "nor_rise_ns", "cell_rise_ns", "cell_fall_ns")
                                               if name in values}
        return found, delays

    def supply_predictions(self, pump, timing, shifter, fly):
        """{vdd: Prediction} at tt for each supply of the specification's range, for the benches' precharge.

        The drive-side runs are repeated at each supply with VOUT held at its nominal value scaled with the
        supply, on the device data of that supply."""
        spec = self.spec
        corners = self.supply_corners()
        levels = self.off_levels(("tt", self.held(vdd)) for vdd in corners)
        devices = drive_side(timing, shifter, pump.driver_w)
        jobs = []
        for vdd, corner_ in corners.items():
            tag = f"drive_supply_{timing.tag}_{vdd:g}V"
            jobs.append((tag,) + drive_deck(devices, corner_, vdd, self.held(vdd), fly, pump.output_w, tag,
                                            spec.period, levels[("tt", self.held(vdd))], charge_width=pump.charge_w,
                                            parts=self.parts, plates=self.plates()))
        found = {}
        for vdd, values in zip(corners, self.run(jobs, "drive side over the supply range", tolerant=True)):
            data = self.supply_data[vdd]
            drive = drive_from(values, vdd, pump.driver_w, node=node_capacitance(pump, data),
                               plate=sum(self.plates()) * fly)
            if not drive.usable:
                raise SizingError(f"the drive side misses its timing at tt and VDD {vdd:g} V")
            found[vdd] = predict(pump, data, drive, spec, corners[vdd])
        return found
