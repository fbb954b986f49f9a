"""Turn-off lead of the pump bench"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design" / "doubler"))
import nest  # noqa: E402

# printed where no lead can be read, past any lower limit
MISSING = -1000.0


def lead(folder):
    """(least turn-off lead in ns over window B, reason or None)."""
    log = folder / "run.log"
    if not log.is_file():
        return MISSING, f"no run.log in {folder}"
    text = log.read_text(errors="replace")
    threshold = re.search(r"^threshold_v\s*=\s*(\S+)", text, re.MULTILINE)
    window = re.search(r"^window: from (\S+) to (\S+) s", text, re.MULTILINE)
    vdd = re.search(r"^vdd_v\s*=\s*(\S+)", text, re.MULTILINE)
    if not (threshold and window and vdd):
        return MISSING, "the run printed no threshold, window or VDD"
    try:
        times, columns = nest.read_table(folder / "lead_waves.txt")
        vth, start, end, supply = (float(value) for value in (threshold[1], window[1], window[2], vdd[1]))
    except (nest.NestError, ValueError) as error:
        return MISSING, str(error)

    least = None
    for index in (1, 2):
        phases = [phase for phase in nest.switch_nest(times, columns[f"B{index}"], columns[f"G{index}"],
                                                      columns["VOUT"], supply, vth) if start <= phase[0] <= end]
        if not phases:
            return MISSING, f"B{index} has no whole phase in the window"
        for _, _, value in phases:
            if value is None:
                return MISSING, f"G{index} never reaches VOUT less one threshold within a phase of B{index}"
            least = value if least is None else min(least, value)
    return least * 1e9, None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    value, reason = lead(folder)
    if reason:
        print(f"turnoff_lead_ns: {reason}, so it is printed as {MISSING:g}")
    print(f"turnoff_lead_ns = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
