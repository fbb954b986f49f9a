"""Sizing runs"""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

from sizing_circuits import driver_instances, gate_instances
from sizing_spec import ROOT, MissingValue, SizingError

RUNS = ROOT / "build" / "sizing"


def simulate(tag, deck):
    """Run one deck in its own folder under build/sizing: (log, exit code)."""
    folder = RUNS / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise SizingError(f"no ngspice set-up at {kit}: PDK_ROOT must hold ihp-sg13g2")
    shutil.copy(kit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice run {tag} did not finish") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return log, done.returncode


def ngspice(tag, deck, names):
    """Run one deck and return {name: value} of what it prints."""
    log, code = simulate(tag, deck)
    return parse(tag, log, names, code)


def parse(tag, log, names, code=0):
    """The values that a run printed as 'name = number'; a missing or garbled one fails."""
    if code:
        raise SizingError(f"ngspice run {tag} exited with {code}")
    faults = [line.strip() for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    # a failed measure leaves its figure and every figure made from it unprinted
    missed = [line for line in faults if line.lower().startswith("error: measure")]
    if missed:
        raise MissingValue(f"ngspice run {tag}: {missed[0]}")
    if faults:
        raise SizingError(f"ngspice run {tag}: {faults[0]}")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not found:
            raise MissingValue(f"ngspice run {tag} printed no {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise SizingError(f"ngspice run {tag}: {name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise SizingError(f"ngspice run {tag}: {name} is {value}")
        values[name] = value
    return values


def body(deck):
    """A deck without its title line, which names the run and nothing else."""
    return deck.partition("\n")[2]


class Runner:
    """ngspice runs side by side, one thread each. A deck that differs from one run before only in its
    title is not run again, and takes that run's log."""

    def __init__(self, workers, say=print):
        self.say = say
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
        self.lock = threading.Lock()
        self.logs = {}  # deck body: future of (log, exit code)
        self.tags = {}  # tag: deck body, so no two decks share a run folder
        self.count = 0  # ngspice runs made
        self.start = time.monotonic()

    def close(self):
        self.pool.shutdown(cancel_futures=True)

    def submit(self, tag, deck):
        """Future of (log, exit code) of a deck, run now or before."""
        key = body(deck)
        with self.lock:
            if self.tags.setdefault(tag, key) != key:
                raise SizingError(f"two decks of the sizing are both named {tag}")
            if key not in self.logs:
                self.count += 1
                self.logs[key] = self.pool.submit(self.timed, tag, deck)
            return self.logs[key]

    def timed(self, tag, deck):
        start = time.monotonic()
        found = simulate(tag, deck)
        end = time.monotonic()
        self.say(f"  {tag} {end - start:.1f} s, at {end - self.start:.0f} s")
        return found

    def run(self, jobs, what, tolerant=False):
        """{name: value} of each (tag, deck, names) job in the jobs' order; with tolerant, None for a run
        that never printed a figure, as when an edge never comes."""
        if not jobs:
            return []
        keys = [body(deck) for _, deck, _ in jobs]
        with self.lock:
            before = sum(key in self.logs or key in keys[:index] for index, key in enumerate(keys))
        self.say(f"{what}: {len(jobs)} runs" + (f", {before} of them decks run before" if before else ""))
        futures = [self.submit(tag, deck) for tag, deck, _ in jobs]
        found = []
        for (tag, _, names), future in zip(jobs, futures):
            log, code = future.result()
            try:
                found.append(parse(tag, log, names, code))
            except MissingValue:
                if not tolerant:
                    raise
                found.append(None)
        return found


# the state before the first clock edge

def logic_levels(devices, fixed):
    """{node: high} of the inputs in fixed and of every lv gate's node that follows from them.

    An output stage driven apart sets its node only while one of its devices conducts."""
    levels = dict(fixed)
    gates = gate_instances(devices) + [("driver", name, nodes) for name, nodes in driver_instances(devices)]
    for _ in range(len(gates) + 1):
        changed = False
        for gate, _, nodes in gates:
            found = {}
            if gate == "driver":
                up, down = levels.get(nodes["UP"]), levels.get(nodes["DOWN"])
                if up is False and down is False:
                    found[nodes["Y"]] = True
                elif up is True and down is True:
                    found[nodes["Y"]] = False
                inputs = []
            else:
                inputs = [levels.get(nodes["A"])] + ([levels.get(nodes["B"])] if gate == "nor2" else [])
            if True in inputs:
                found[nodes["Y"]] = False
            elif inputs and None not in inputs:
                found[nodes["Y"]] = True
            if gate == "nor2" and inputs[0] is False:
                found[nodes["X"]] = True
            for node, value in found.items():
                if levels.get(node, value) != value:
                    raise SizingError(f"the start state has {node} both high and low")
                if node not in levels:
                    levels[node] = value
                    changed = True
        if not changed:
            break
    return levels


def start_lines(devices, vdd, vout, latch=False):
    """The state before the first clock edge, which every run of the sweeps reaches in steady state.

    The clock is low, so the first phase and its bottom plate are high and its output switch
    conducts. The pump nodes and VOUT are held there for the operating point, and every gate
    node is given its level, so the operating point starts from the answer."""
    levels = logic_levels(devices, {"clk": False})
    guesses = {node: vdd if high else 0.0 for node, high in levels.items() if node != "clk"}
    plates = {}
    for index in (1, 2):
        if f"b{index}" not in levels:
            raise SizingError(f"the start state leaves bottom plate b{index} unknown")
        plates[index] = levels[f"b{index}"]
        if not latch:
            if f"p{index}" not in levels:
                raise SizingError(f"the start state leaves gate phase p{index} unknown")
            on = levels[f"p{index}"]
            guesses.update({f"g{index}": 0.0 if on else vout, f"hb{index}": 0.0 if on else vout,
                            f"h{index}": vout if on else 0.0})
    held = {f"n{index}": vout if plates[index] else vdd for index in (1, 2)}
    held.update({"w1": vout, "w2": vout, "vpo": vout})
    return [".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(guesses.items())),
            ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(held.items()))]
