"""Reverse current of the charge switches while the bottom plates share"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design" / "doubler"))
import nest  # noqa: E402
import standin  # noqa: E402

from rampcell import output  # noqa: E402

OUT = ROOT / "build" / "reverse"
SWITCHES = ("MN1", "MN2")
GATES = ("rg", "rk")  # the sharing switch's two gates, inside plate_share
WAVES = "reverse_waves.txt"
COLUMNS = ("MN1", "MN2", "rg", "rk")


class ReverseError(RuntimeError):
    """A bench, waveform or run that the reverse current cannot be read from."""


def deck(bench_text):
    """The pump bench with a 0 V source in series with each charge switch's VDD side, and the
    sources' currents and the sharing switch's gates written beside the bench's own waveforms."""
    lines = bench_text.splitlines()
    inside, found = None, {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif words[0].lower() == ".ends":
            inside = None
        elif inside == "pump_core" and re.fullmatch(rf"X({'|'.join(SWITCHES)})(_f\d+)?", words[0], re.IGNORECASE):
            # each finger of a split switch, as the stand-in has it, through the same source
            name = re.match(r"X(\w+?)(_f\d+)?$", words[0], re.IGNORECASE)[1].upper()
            if len(words) < 5 or words[3].upper() != "VDD":
                raise ReverseError(f"{words[0]} in pump_core has no VDD on its source: {line.strip()}")
            words[3] = f"{name.lower()}_vdd"
            lines[index] = " ".join(words)
            if name not in found:
                lines[index] += f"\nV{name.lower()} VDD {name.lower()}_vdd 0"
            found[name] = index
    missing = [name for name in SWITCHES if name not in found]
    if missing:
        raise ReverseError(f"the bench's pump_core has no {', '.join(missing)}")
    text = standin.inlined("\n".join(lines) + "\n")
    probes = " ".join([f"i(v.xdut.xcore.v{name.lower()})" for name in SWITCHES]
                      + [f"v(xdut.xshare.{gate})" for gate in GATES])
    marker = "wrdata lead_waves.txt"
    if marker not in text:
        raise ReverseError("the pump bench's control writes no lead_waves.txt to follow")
    return text.replace(marker, f"wrdata {WAVES} {probes}\n{marker}", 1)


def read_waves(path):
    """(times, {column: values}) of the wrdata file: time and value pairs of MN1, MN2, rg and rk."""
    return nest.read_pairs(path, COLUMNS, ReverseError)


def sharing_windows(times, columns, vdd, start, end):
    """[(from, to)] in s of each stretch within start to end in which both gates of the sharing switch
    are above half VDD, from its first sample to the first sample after it; a stretch cut by start or
    end is left out."""
    found, opened = [], None
    for index, time in enumerate(times):
        on = columns["rg"][index] > vdd / 2 and columns["rk"][index] > vdd / 2
        if on and opened is None:
            # a stretch already open at the first sample has no known start
            opened = time if index > 0 else -math.inf
        elif not on and opened is not None:
            if start <= opened and time <= end:
                found.append((opened, time))
            opened = None
    return found


def reverse(times, columns, windows):
    """{switch: (greatest reverse current in A, charge in C that it returns to VDD in its worst window)}
    over the windows. A charge switch conducts back into VDD where its source's current is negative."""
    found = {}
    for name in SWITCHES:
        worst, returned = 0.0, 0.0
        for low, high in windows:
            inside = [index for index, time in enumerate(times) if low <= time < high]
            currents = [-columns[name][index] for index in inside]
            if currents and max(currents) > worst:
                worst = max(currents)
            charge = sum((times[later] - times[earlier]) * (max(0.0, currents[position])
                                                            + max(0.0, currents[position + 1])) / 2
                         for position, (earlier, later) in enumerate(zip(inside, inside[1:])))
            returned = max(returned, charge)
        found[name] = (worst, returned)
    return found


def judge(folder, vdd):
    """(sharing windows, {switch: (A, C)}) of one run's folder, over the pump bench's window B."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise ReverseError(f"no run.log in {folder}")
    window = re.search(r"^window: from (\S+) to (\S+) s", log.read_text(errors="replace"), re.MULTILINE)
    if not window:
        raise ReverseError(f"{log} prints no window")
    start, end = float(window[1]), float(window[2])
    times, columns = read_waves(folder / WAVES)
    windows = sharing_windows(times, columns, vdd, start, end)
    if not windows:
        raise ReverseError(f"{folder}: the sharing switch never conducts within {start:g} to {end:g} s")
    return windows, reverse(times, columns, windows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest reverse current of the charge switches while the bottom "
                                                 "plates share, from the pump bench at each corner.")
    parser.add_argument("--corners", default="ss_hot,ff_cold", help="comma-separated corners")
    parser.add_argument("--standin", action="store_true",
                        help="run on the extraction stand-in (measured plates) instead of the schematic")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--bench", type=Path, default=standin.BENCH, help="pump bench netlisted by xschem")
    parser.add_argument("--out", type=output.folder, default=OUT, help="folder of the runs")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        table = standin.corners()
        chosen = [name for name in options.corners.split(",") if name]
        unknown = [name for name in chosen if name not in table]
        if not chosen or unknown:
            raise ReverseError(f"--corners {options.corners!r}: each must be one of {', '.join(table)}")
        if not options.bench.is_file():
            raise ReverseError(f"{options.bench} is missing: make benches writes it")
        text = options.bench.read_text()
        if options.standin:
            shares, switch_model, gate_model = standin.models("measured", set())
            text = standin.deck(text, standin.read_toml(standin.SIZING), shares, switch_model, gate_model)
        text = deck(text)
    except (ReverseError, standin.StandinError) as error:
        print(f"reverse_current: {error}", file=sys.stderr)
        return 1

    label = "standin" if options.standin else "schematic"

    def one(name):
        folder = options.out / label / name
        standin.run(table[name], text, folder)
        return judge(folder, table[name]["vdd"])

    results, errors = standin.run_corners(chosen, one, options.jobs, (ReverseError, standin.StandinError, OSError))
    if errors:
        print(f"reverse_current: {errors[0]}", file=sys.stderr)
        return 1
    print(f"pump bench on the {label}, window B")
    print(f"{'corner':<10}{'sharings':>9}{'MN1 uA':>9}{'MN1 fC':>9}{'MN2 uA':>9}{'MN2 fC':>9}")
    for name, (windows, found) in results.items():
        print(f"{name:<10}{len(windows):>9}" + "".join(
            f"{found[switch][0] * 1e6:>9.2f}{found[switch][1] * 1e15:>9.2f}" for switch in SWITCHES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
