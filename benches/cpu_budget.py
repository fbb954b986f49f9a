"""CPU time of the doubler's benches"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import split_fingers  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("pump", "startup", "levelshift", "loadstep", "stress")
# the slowest corner to simulate, and each bench's supply in the signoff run
CORNER = ("ss", 125, "cap_bcs")
SUPPLY = {"pump": 1.2, "startup": 1.2, "levelshift": 1.08, "loadstep": 1.2, "stress": 1.32}


def top(bench):
    """The testbench's own lines, without its copies of the block."""
    path = ROOT / "build" / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: make benches writes it")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("**.ends"):
            return "\n".join(lines).replace("$ROOT", str(ROOT))
        lines.append(line)
    raise ValueError(f"{path} has no **.ends closing its testbench")


def run(bench, netlist, folder):
    """CPU seconds of one ngspice run of a bench on a netlist, and its log."""
    process, temperature, cap = CORNER
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file():
        raise FileNotFoundError(f"no ngspice set-up under {models}: PDK_ROOT must hold ihp-sg13g2")
    header = [f".lib {models}/models/cornerMOSlv.lib mos_{process}", f".lib {models}/models/cornerMOShv.lib mos_{process}",
              f".lib {models}/models/cornerCAP.lib {cap}", f".temp {temperature}", f".param vdd={SUPPLY[bench]:g}"]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder)
    lines = top(bench).splitlines()
    (folder / "deck.sp").write_text("\n".join(lines[:1] + header + lines[1:]) + "\n" + netlist + "\n.end\n")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"ngspice failed on {bench} in {folder}, see run.log")
    return ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime, time.monotonic() - wall


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the CPU time of one run of each doubler bench at ss 125 C, "
                                                 "on the schematic and with every finger a device of its own.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cpu_budget", help="folder of the runs")
    options = parser.parse_args(argv)
    netlist = ROOT / "build" / "netlists" / "cp_doubler.spice"
    if not netlist.is_file():
        print(f"cpu_budget: {netlist} is missing: make netlists writes it", file=sys.stderr)
        return 1
    schematic = netlist.read_text()
    try:
        variants = {"schematic": schematic, "fingers split": split_fingers.split(schematic)}
    except split_fingers.SplitError as error:
        print(f"cpu_budget: {error}", file=sys.stderr)
        return 1

    # one run at a time, so each has a core to itself
    print(f"{'bench':<12}{'netlist':<16}{'CPU s':>8}{'wall s':>8}")
    for bench in BENCHES:
        for name, text in variants.items():
            try:
                cpu, wall = run(bench, text, options.out / f"{bench}_{name.replace(' ', '_')}")
            except (OSError, RuntimeError, ValueError) as error:
                print(f"cpu_budget: {error}", file=sys.stderr)
                return 1
            print(f"{bench:<12}{name:<16}{cpu:>8.1f}{wall:>8.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
