"""Nest of the output switches' gate phases in the bottom-plate phases"""

import argparse
import math
import sys
from pathlib import Path

# share of VDD below its peak at which a bottom plate is taken to start falling, as in the sizing
PLATE_FALL = 0.05
# share of VDD that a bottom plate must reach for a high phase, as in the sizing
PLATE_UP = 0.8


class NestError(RuntimeError):
    """Waveforms that cannot be read or judged."""


def crossings(times, values, level, rising):
    """Times at which values cross level in one sense, by straight lines between samples."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def plate_phases(times, plate, vdd):
    """[(rise, fall)] in s of each whole high phase of a bottom plate: from its last rise through
    half VDD before it reaches PLATE_UP of VDD to its first fall through half VDD after that.

    A plate that shares its charge with the other plate stops near half VDD on its way up and on
    its way down, where it may cross half VDD more than once; only a plate driven high makes a phase."""
    found = []
    rises = crossings(times, plate, vdd / 2, True)
    falls = crossings(times, plate, vdd / 2, False)
    ups = crossings(times, plate, PLATE_UP * vdd, True)
    after = -math.inf
    for up in ups:
        if up <= after:
            continue
        before = [rise for rise in rises if after < rise <= up]
        later = [fall for fall in falls if fall > up]
        if not later:
            break
        after = later[0]
        if before:
            found.append((before[-1], after))
    return found


def switch_nest(times, plate, gate, vout, vdd, vth):
    """[(rise, onset, lead)] in s for each whole bottom-plate phase of one output switch.

    onset runs from the plate's rise through half VDD to the gate's fall through
    VOUT less one threshold, lead from the gate's rise back through that level to
    the plate's start of fall; a negative value is an edge the wrong way round.
    Either is None where the gate never crosses near the phase."""
    found = []
    for rise, fall in plate_phases(times, plate, vdd):
        half = (fall - rise) / 2

        # the plate starts to fall where it last leaves its peak of this phase; an
        # overshoot at the rise may dip below that level earlier, so take the last crossing
        inside = [index for index, time in enumerate(times) if rise <= time <= fall]
        if not inside:
            raise NestError(f"no sample between {rise:g} and {fall:g} s")
        peak = max(plate[index] for index in inside)
        starts = [time for time in crossings(times, plate, peak - PLATE_FALL * vdd, False) if rise < time <= fall]
        start = starts[-1] if starts else fall

        # the gate's own edges, up to half a phase on either side
        window = [(time, gate[index] - vout[index] + vth) for index, time in enumerate(times)
                  if rise - half <= time <= fall + half]
        stamps, margins = [time for time, _ in window], [margin for _, margin in window]
        on = crossings(stamps, margins, 0.0, False)[:1]
        off = [time for time in crossings(stamps, margins, 0.0, True) if on and time > on[0]][:1]
        found.append((rise, on[0] - rise if on else None, start - off[0] if off else None))
    return found


def verdict(phases):
    """(nested, least onset, least lead): nested only where every phase has both edges the right way round."""
    onsets = [onset for _, onset, _ in phases]
    leads = [lead for _, _, lead in phases]
    if not phases or any(value is None for value in onsets + leads):
        return False, None, None
    return min(onsets) > 0 and min(leads) > 0, min(onsets), min(leads)


def read_pairs(path, names, error=None):
    """(times, {name: values}) of an ngspice wrdata file of one time and value pair for each name;
    error is the exception class to raise, NestError where left out."""
    error = error or NestError
    path = Path(path)
    if not path.is_file():
        raise error(f"waveform file {path} is missing")
    rows = []
    width = 2 * len(names)
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: not a row of numbers") from None
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: {len(values)} numbers, not the {width} of {len(names)} time and value pairs")
        rows.append(values)
    if len(rows) < 3:
        raise error(f"{path}: {len(rows)} rows, too few to judge")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise error(f"{path}: times do not rise")
    return times, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}


def read_table(path):
    """Columns of an ngspice wrdata file: time and value pairs of B1, G1, B2, G2 and VOUT."""
    return read_pairs(path, ("B1", "G1", "B2", "G2", "VOUT"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the nest of both output switches' gate phases.")
    parser.add_argument("table", type=Path, help="wrdata of B1 G1 B2 G2 VOUT")
    parser.add_argument("--vdd", type=float, required=True, help="VDD in V")
    parser.add_argument("--vth", type=float, required=True, help="threshold of the output switches in V")
    parser.add_argument("--from", dest="start", type=float, default=0.0, help="judge phases from this time, s")
    options = parser.parse_args(argv)
    try:
        times, columns = read_table(options.table)
    except NestError as error:
        print(f"nest: {error}", file=sys.stderr)
        return 2
    nested = True
    for index in (1, 2):
        phases = [phase for phase in switch_nest(times, columns[f"B{index}"], columns[f"G{index}"], columns["VOUT"],
                                                 options.vdd, options.vth) if phase[0] >= options.start]
        ok, onset, lead = verdict(phases)
        nested = nested and ok
        if onset is None:
            print(f"MP{index}: {len(phases)} phases, and in one the gate never crossed VOUT less one threshold")
        else:
            print(f"MP{index}: {len(phases)} phases, least turn-on after the plate {onset * 1e9:.2f} ns, "
                  f"least turn-off lead {lead * 1e9:.2f} ns")
    print("nested" if nested else "not nested")
    return 0 if nested else 1


if __name__ == "__main__":
    sys.exit(main())
