"""Stress probes of the doubler, on ideal sources"""

import re
import subprocess

import pytest

from conftest import ROOT, load

stress_probes = load("benches/stress_probes.py")
schematics = load("design/doubler/xschem/schematics.py")

# kit devices as resistors, so that a deck runs without the kit's models
STANDINS = "\n".join(f".subckt {model} d g s b w=1u l=1u ng=1\nR1 d s 1g\nR2 g s 1g\nR3 b s 1g\n.ends"
                     for model in stress_probes.MODELS) + "\n.subckt cap_cmim a b w=1u l=1u\nR1 a b 1g\n.ends\n"

BENCH = """xdut vdd 0 clk vout cp_doubler
Vdd vdd 0 1.2
Vclk clk 0 pulse(0 1.2 1n 0.1n 0.1n 1n 2n)
Vout vout 0 2.4
.control
tran 10p 4n
.endc
"""


def block(devices, sources):
    """A cp_doubler of kit devices whose inner nets are held by ideal sources, which the probes do not read."""
    return ".subckt cp_doubler VDD VSS CLK VOUT\n" + "\n".join(devices + sources) + "\n.ends\n"


def probe(tmp_path, netlist, simulated=None):
    """(figures, {figure: where}, written block) of the probes of netlist, run on simulated or netlist."""
    (tmp_path / "block.spice").write_text(netlist)
    assert stress_probes.main([str(tmp_path / "block.spice"), str(tmp_path / "stress.control")]) == 0
    written = (tmp_path / "stress.control").read_text()
    deck = f"* stress probes on ideal sources\n{STANDINS}{simulated or netlist}{BENCH}{written}.end\n"
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    (tmp_path / "run.log").write_text(log)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", log, re.MULTILINE)}
    where = dict(re.findall(r"^(\w+_v): (.+)$", log, re.MULTILINE))
    print(figures, where)
    assert set(figures) >= set(stress_probes.FIGURES), f"ngspice printed no stress figures:\n{log}"
    return figures, where, written, log


def errors(log):
    return [line for line in log.splitlines() if re.match(r"\s*(error|warning)", line, re.IGNORECASE)]


OVER = re.compile(r"^stress over limit: (\w+) (\S+) (\S+) (\S+) V at (\S+) ns, limit (\S+) V$", re.MULTILINE)


def echoed(log):
    """[(figure, device, terminals, value, ns, limit)] of the echoes of pairs over their limits."""
    return [(figure, device, terminals, float(value), float(ns), float(limit))
            for figure, device, terminals, value, ns, limit in OVER.findall(log)]


# one order and the other
ORDERS = [pytest.param(False, id="stressed_first"), pytest.param(True, id="stressed_last")]


@pytest.mark.parametrize("reverse", ORDERS)
def test_hv_figure_names_the_stressed_device(tmp_path, reverse):
    devices = ["XMA da ga VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1",
               "XMB db gb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1"]
    sources = ["Vda da VSS pwl(0 0 1n 0 1.5n 3.4 2n 0)", "Vga ga VSS 1.7",
               "Vdb db VSS pwl(0 0 1n 2.0 3n 0)", "Vgb gb VSS 1.0"]
    figures, where, _, log = probe(tmp_path, block(devices[::-1] if reverse else devices, sources))
    assert not errors(log), errors(log)
    assert figures["hv_max_v"] == pytest.approx(3.4, abs=1e-3)
    assert where["hv_max_v"] == "xdut.XMA d-s"


@pytest.mark.parametrize("reverse", ORDERS)
def test_lv_figure_names_the_device_past_its_limit(tmp_path, reverse):
    devices = ["XMA da ga VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
               "XMB db gb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1"]
    sources = ["Vda da VSS pwl(0 0 2n 1.66 3n 0)", "Vga ga VSS 0.8",
               "Vdb db VSS pwl(0 0 1n 1.6 2n 0)", "Vgb gb VSS 0.8"]
    figures, where, _, log = probe(tmp_path, block(devices[::-1] if reverse else devices, sources))
    assert not errors(log), errors(log)
    assert figures["lv_max_v"] == pytest.approx(1.66, abs=1e-3)
    assert where["lv_max_v"] == "xdut.XMA d-s"
    assert figures["hv_max_v"] == 0 and where["hv_max_v"] == "no pair"


# a drain 0.4 V over its well, and a drain 1 V under its well, each PMOS with its source on its well
FORWARD = "XMF df VSS wf wf sg13_hv_pmos w=1u l=0.5u ng=1 m=1"
REVERSE = "XMR dr VSS wr wr sg13_hv_pmos w=1u l=0.5u ng=1 m=1"
WELLS = ["Vdf df VSS pwl(0 2.5 1n 2.5 2n 3.4 3n 2.5)", "Vwf wf VSS 3.0", "Vdr dr VSS 2.0", "Vwr wr VSS 3.0"]


def test_drain_over_its_well_reads_its_forward_voltage(tmp_path):
    figures, where, _, _ = probe(tmp_path, block([FORWARD], WELLS))
    assert figures["well_forward_v"] == pytest.approx(0.4, abs=1e-3)
    assert where["well_forward_v"] == "xdut.XMF d-b"


def test_well_over_its_drain_reads_zero(tmp_path):
    figures, where, _, _ = probe(tmp_path, block([REVERSE], WELLS))
    assert figures["well_forward_v"] == 0
    assert where["well_forward_v"] == "no junction is forward-biased"


@pytest.mark.parametrize("reverse", ORDERS)
def test_forward_junction_is_found_beside_a_reverse_one(tmp_path, reverse):
    figures, where, _, _ = probe(tmp_path, block([REVERSE, FORWARD] if reverse else [FORWARD, REVERSE], WELLS))
    assert figures["well_forward_v"] == pytest.approx(0.4, abs=1e-3)
    assert where["well_forward_v"] == "xdut.XMF d-b"


def test_source_over_its_well_counts(tmp_path):
    devices = ["XMS VSS VSS sf wf sg13_lv_pmos w=1u l=0.13u ng=1 m=1"]
    figures, where, _, _ = probe(tmp_path, block(devices, ["Vsf sf VSS pwl(0 0 1n 3.25 2n 0)", "Vwf wf VSS 3.0"]))
    assert figures["well_forward_v"] == pytest.approx(0.25, abs=1e-3)
    assert where["well_forward_v"] == "xdut.XMS s-b"


NESTED = block(["xmid VOUT N1 VSS middle"], ["Vn1 N1 VSS 1.5"]) + """.subckt middle OUT NODE LOW
xleaf OUT NODE LOW leaf
.ends
.subckt leaf A B C
XM1 A h C C sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XM2 h B 0 A sg13_hv_pmos w=1u l=0.5u ng=1 m=1
Vh h C pwl(0 0 1n 3.1 2n 0)
.ends
"""


def test_nested_device_is_probed_under_the_bench_names(tmp_path):
    kept, others = stress_probes.devices(NESTED, "cp_doubler", "xdut", ["vdd", "0", "clk", "vout"])
    assert kept == [("xdut.xmid.xleaf.XM1", "sg13_hv_nmos", ["vout", "xdut.xmid.xleaf.h", "0", "0"]),
                    ("xdut.xmid.xleaf.XM2", "sg13_hv_pmos", ["xdut.xmid.xleaf.h", "xdut.n1", "0", "vout"])]
    assert others == {}

    figures, where, written, log = probe(tmp_path, NESTED)
    assert not errors(log), errors(log)
    assert "let stress_probe = vecmax(abs(v(vout)-v(xdut.xmid.xleaf.h)))" in written
    assert "let stress_probe = vecmax(abs(v(xdut.xmid.xleaf.h)-v(xdut.n1)))" in written
    assert "let stress_probe = vecmax(0-v(vout))" in written
    assert "v(0)" not in written

    # h at 3.1 V against VSS, and against VOUT at 2.4 V, 0.7 V forward
    assert figures["hv_max_v"] == pytest.approx(3.1, abs=1e-3)
    assert where["hv_max_v"] == "xdut.xmid.xleaf.XM1 g-s"
    assert figures["well_forward_v"] == pytest.approx(0.7, abs=1e-3)
    assert where["well_forward_v"] == "xdut.xmid.xleaf.XM2 d-b"


def test_node_missing_from_the_run_fails_the_figure(tmp_path):
    figures, where, _, log = probe(tmp_path, NESTED, simulated=NESTED.replace(" h ", " k ").replace("Vh h", "Vh k"))
    assert any("xdut.xmid.xleaf.h" in line for line in errors(log))
    assert figures["hv_max_v"] == stress_probes.UNREAD
    assert where["hv_max_v"].startswith("xdut.xmid.xleaf.XM1 ")


GOOD = block(["XM1 d g VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1"], [])


@pytest.mark.parametrize("text, message", [
    (block(["XC1 a VSS cap_cmim w=5u l=5u m=1"], ["R1 a VSS 1k"]), "holds no kit MOS device"),
    (block(["XM1 d g VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1"], []), r"line 2 \(XM1\): .*four nodes"),
    (block(["XM1 d g VSS VSS VSS sg13_lv_pmos w=1u", "+ l=0.13u ng=1 m=1"], []), r"line 2 \(XM1\): .*four nodes"),
    (block(["XM1 d g VSS VSS sg13_hv_nmso w=1u l=0.6u ng=1 m=1"], []), r"line 2 \(XM1\): sg13_hv_nmso is not"),
    (block(["xmid VOUT N1 middle"], []) + ".subckt middle A B C\n.ends\n", r"line 2 \(xmid\): 2 nodes for the 3"),
    (block(["XM1 d-1 g VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1"], []), r"line 2 \(XM1\): net 'd-1'"),
    (GOOD.replace("cp_doubler", "other"), "no .subckt cp_doubler"),
])
def test_bad_netlist_fails_and_writes_nothing(tmp_path, capsys, text, message):
    (tmp_path / "block.spice").write_text(text)
    (tmp_path / "stress.control").write_text("earlier\n")
    assert stress_probes.main([str(tmp_path / "block.spice"), str(tmp_path / "stress.control")]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert (tmp_path / "stress.control").read_text() == "earlier\n"


def test_missing_netlist_fails_and_writes_nothing(tmp_path, capsys):
    assert stress_probes.main([str(tmp_path / "nothing.spice"), str(tmp_path / "stress.control")]) == 1
    assert "nothing.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "stress.control").exists()


def test_wrong_count_of_bench_nets_fails(tmp_path, capsys):
    (tmp_path / "block.spice").write_text(GOOD)
    assert stress_probes.main([str(tmp_path / "block.spice"), str(tmp_path / "stress.control"),
                               "--ports", "vdd,0,clk"]) == 1
    assert "3 bench nets" in capsys.readouterr().err
    assert not (tmp_path / "stress.control").exists()


def test_block_netlist_has_every_device_probed(tmp_path):
    path = ROOT / "build" / "netlists" / "cp_doubler.spice"
    assert path.is_file(), f"{path} is missing: make netlists writes it"
    text = path.read_text()
    counts = schematics.flatten(schematics.subcircuits(text), "cp_doubler")
    total = sum(count for (model, *_), count in counts.items() if model in stress_probes.MODELS)
    assert total > 0

    figures, where, written, log = probe(tmp_path, text)
    listed = re.findall(r"^\* (xdut\.\S+) (sg13_\w+) ", written, re.MULTILINE)
    assert len(listed) == len({name for name, _ in listed}) == total
    assert all(model in stress_probes.MODELS for _, model in listed)

    # every node resolved in the run, on stand-ins of the kit devices
    assert not errors(log), errors(log)
    assert all(0 < figures[figure] < stress_probes.UNREAD for figure in ("hv_max_v", "lv_max_v"))
    assert all(where[figure].split()[0] in dict(listed) for figure in ("hv_max_v", "lv_max_v"))


# every pair over its row's limit is echoed, not only the worst

def lv_pair(name, peak, at):
    """An lv NMOS whose drain peaks at `peak` V over its grounded source at `at` ns, gate at 0.8 V."""
    return ([f"XM{name} d{name} g{name} VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1"],
            [f"Vd{name} d{name} VSS pwl(0 0 {at - 0.5}n 0 {at}n {peak} {at + 0.5}n 0)", f"Vg{name} g{name} VSS 0.8"])


@pytest.mark.parametrize("reverse", ORDERS)
def test_two_pairs_over_the_limit_are_both_echoed(tmp_path, reverse):
    first, second = lv_pair("A", 1.80, 1.0), lv_pair("B", 1.70, 3.0)
    devices, sources = (second, first) if reverse else (first, second)
    figures, where, written, log = probe(tmp_path, block(devices[0] + sources[0], devices[1] + sources[1]))
    assert not errors(log), errors(log)
    found = sorted(echoed(log), key=lambda entry: entry[1])
    assert [entry[:3] for entry in found] == [("lv_max_v", "xdut.XMA", "d-s"), ("lv_max_v", "xdut.XMB", "d-s")]
    assert [entry[3] for entry in found] == pytest.approx([1.80, 1.70], abs=1e-3)
    assert [entry[4] for entry in found] == pytest.approx([1.0, 3.0], abs=0.02)
    assert all(entry[5] == 1.65 for entry in found)
    assert figures["lv_max_v"] == pytest.approx(1.80, abs=1e-3) and where["lv_max_v"] == "xdut.XMA d-s"


def test_pair_under_the_limit_is_not_echoed(tmp_path):
    devices, sources = lv_pair("A", 1.60, 1.0)
    figures, _, _, log = probe(tmp_path, block(devices, sources))
    assert figures["lv_max_v"] == pytest.approx(1.60, abs=1e-3)
    assert echoed(log) == []


@pytest.mark.parametrize("model, high, low, level, figure, limit", [
    ("sg13_hv_nmos", 3.31, 3.29, 0.0, "hv_max_v", 3.3),
    ("sg13_lv_nmos", 1.66, 1.64, 0.0, "lv_max_v", 1.65),
    ("sg13_hv_pmos", 3.31, 3.29, 3.0, "well_forward_v", 0.3),
])
def test_pair_just_past_its_limit_is_echoed_and_one_just_under_is_not(tmp_path, model, high, low, level, figure,
                                                                       limit):
    # for the well, a drain over a well held at 3 V: 0.31 V forward against 0.29 V
    well = "wp" if level else "VSS"
    devices = [f"XMP dp VSS VSS {well} {model} w=1u l=1u ng=1 m=1",
               f"XMQ dq VSS VSS {well} {model} w=1u l=1u ng=1 m=1"]
    sources = [f"Vdp dp VSS pwl(0 0 1n {high} 2n 0)", f"Vdq dq VSS pwl(0 0 2n {low} 3n 0)"]
    if level:
        sources.append(f"Vwp wp VSS {level}")
    _, _, _, log = probe(tmp_path, block(devices, sources))
    found = [entry for entry in echoed(log) if entry[0] == figure]
    assert [entry[1] for entry in found] == ["xdut.XMP"]
    assert found[0][3] == pytest.approx(high - level, abs=1e-3) and found[0][5] == limit


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("[[spec]\nname = 'x'\n", "limits.toml"),
    ("[[spec]]\nname = 'stress_hv'\nfigure = 'stress.hv_max_v'\nmax = 3.3\n", "stress.lv_max_v, stress.well_forward_v"),
    ("[[spec]]\nname = 'stress_hv'\nfigure = 'stress.hv_max_v'\nmax = 'high'\n", "max of 'high'"),
])
def test_bad_limits_file_fails_and_writes_nothing(tmp_path, capsys, text, message):
    (tmp_path / "block.spice").write_text(GOOD)
    (tmp_path / "stress.control").write_text("earlier\n")
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    assert stress_probes.main([str(tmp_path / "block.spice"), str(tmp_path / "stress.control"),
                               "--limits", str(limits)]) == 1
    assert message in capsys.readouterr().err
    assert (tmp_path / "stress.control").read_text() == "earlier\n"


def test_limits_come_from_the_specification():
    assert stress_probes.limits() == {"hv_max_v": 3.3, "lv_max_v": 1.65, "well_forward_v": 0.3}
