"""On-resistance benches"""

import re
import subprocess
import tomllib

import pytest

from conftest import ROOT, load

ron = load("benches/ron.py")
cap_array = load("benches/cap_array.py")


def subckt_ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    return re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)[1].split()


@pytest.mark.parametrize("name", ron.BENCHES)
def test_deck_has_a_title_and_follows_vdd(name):
    lines = ron.deck(name).splitlines()
    assert lines[0].startswith(f"* {name}: ")
    cell = ron.BENCHES[name]["cell"]
    instance = next(line.split() for line in lines if line.startswith("Xdut"))
    assert instance[-1] == cell and len(instance) - 2 == len(subckt_ports(cell))
    assert "{2 * vdd}" in ron.deck(name) or "{vdd}" in ron.deck(name)
    assert "print ron_ohm" in lines


def test_every_bench_is_in_the_signoff_configuration():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    decks = {bench["name"]: bench["deck"] for bench in config["bench"]}
    assert decks == {name: f"build/benches/{name}.sp" for name in [*ron.BENCHES, "cap_array", "inverter", "nor2"]}


@pytest.mark.parametrize("name, drain", [
    ("ron_hv_nmos", 1.21), ("ron_hv_pmos", 2.39), ("ron_lv_nmos", 0.01), ("ron_lv_pmos", 1.19)])
def test_bench_reads_a_known_resistor(tmp_path, name, drain):
    # A 100 ohm resistor in place of the switch must read 100 ohm, with the drain on the pump's side of the source.
    cell = ron.BENCHES[name]["cell"]
    stub = f".subckt {cell} D G S B GR\nR1 D S 100\n.ends\n.param vdd=1.2\n"
    deck = ron.deck(name).replace(".control", stub + ".control").replace("op\n", "op\nprint v(d)\n")
    (tmp_path / "bench.sp").write_text(deck)
    print(f"running {name} on a 100 ohm resistor")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"(?m)^(\S+) = (\S+)$", done.stdout))
    assert float(values["ron_ohm"]) == pytest.approx(100, rel=1e-4)
    assert float(values["v(d)"]) == pytest.approx(drain, abs=1e-6)


@pytest.mark.parametrize("script", [ron, cap_array], ids=["ron", "cap_array"])
def test_output_that_is_a_file_is_refused(script, tmp_path, capsys):
    blocker = tmp_path / "benches"
    blocker.write_text("not a folder")
    with pytest.raises(SystemExit):
        script.main(["--out", str(blocker)])
    assert "is a file" in capsys.readouterr().err
    assert blocker.read_text() == "not a folder"
