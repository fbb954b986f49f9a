"""Net capacitance of an extraction and the pump core's pins against the stand-in"""

import shutil

import pytest

from conftest import ROOT
from rampcell.check import extracted, net_capacitance, pin_capacitance

CASES = ROOT / "tests" / "cases" / "net_capacitance"
FEMTO = 1e-15


@pytest.fixture
def cases(tmp_path):
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


def femto(pairs):
    return [(name, round(farads / FEMTO, 6)) for name, farads in pairs]


# the net reader

def test_each_net_sums_its_capacitors(cases):
    found = {net.name: net for net in net_capacitance.nets(cases / "reader.spice", "blk", ["A", "B", "C", "D"])}
    print(net_capacitance.text(found.values()))

    # A: 1.0 + 0.5 to VSS, 0.2 + 0.1 to B, 0.6 to D
    assert found["A"].total == pytest.approx(2.4 * FEMTO, rel=1e-6)
    assert found["A"].ground == pytest.approx(1.5 * FEMTO, rel=1e-6)

    # B: 0.3 to A, 3.0 to VSS, 0.4 to C, 0.2 to D
    assert found["B"].total == pytest.approx(3.9 * FEMTO, rel=1e-6)
    assert found["B"].ground == pytest.approx(3.0 * FEMTO, rel=1e-6)

    # C: 0.4 to B only
    assert (found["C"].total, found["C"].ground) == pytest.approx((0.4 * FEMTO, 0.0), rel=1e-6)

    # D: 0.6 to A, 0.2 to B, 0.1 to the substrate sub!
    assert (found["D"].total, found["D"].ground) == pytest.approx((0.9 * FEMTO, 0.1 * FEMTO), rel=1e-6)


def test_a_net_split_over_pieces_is_one_net(cases):
    found = net_capacitance.nets(cases / "reader.spice", "blk", ["A"])[0]
    print(found)
    # A__1 and A__2 join A, and the 9 fF between A and A__1 adds nothing
    assert "A__1" not in dict(found.couplings) and "A__2" not in dict(found.couplings)
    assert found.total == pytest.approx(2.4 * FEMTO, rel=1e-6)


def test_a_coupling_counts_on_both_nets(cases):
    first, second = net_capacitance.nets(cases / "reader.spice", "blk", ["A", "B"])
    assert dict(first.couplings)["B"] == pytest.approx(0.3 * FEMTO, rel=1e-6)
    assert dict(second.couplings)["A"] == pytest.approx(0.3 * FEMTO, rel=1e-6)


def test_couplings_come_largest_first_in_either_order_of_the_file(cases):
    found = {net.name: net for net in net_capacitance.nets(cases / "reader.spice", "blk", ["B", "D"])}
    print(found)
    # B's larger coupling stands later in the file, D's earlier
    assert femto(found["B"].couplings) == [("C", 0.4), ("A", 0.3), ("D", 0.2)]
    assert femto(found["D"].couplings) == [("A", 0.6), ("B", 0.2)]


def test_names_are_matched_in_either_case(cases):
    assert net_capacitance.nets(cases / "reader.spice", "blk", ["a"])[0].name == "A"


def test_a_net_without_a_capacitor_fails_named(cases):
    with pytest.raises(extracted.NetlistError, match="net E has no capacitor"):
        net_capacitance.nets(cases / "reader.spice", "blk", ["A", "E"])


def test_a_garbled_value_fails_with_its_line(cases, capsys):
    path = cases / "reader.spice"
    edit(path, "Cw8 D B 2e-16", "Cw8 D B 2e-16x")
    number = path.read_text().splitlines().index("Cw8 D B 2e-16x") + 1
    with pytest.raises(extracted.NetlistError, match=rf"reader.spice:{number}: '2e-16x' is no capacitance"):
        net_capacitance.nets(path, "blk", ["A"])
    assert net_capacitance.main(["table", str(path), "blk", "A"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"reader.spice:{number}:" in error


def test_a_missing_file_or_subcircuit_fails(cases, capsys):
    assert net_capacitance.main(["table", str(cases / "nothing.spice"), "blk", "A"]) == 1
    assert "is missing" in capsys.readouterr().err
    assert net_capacitance.main(["table", str(cases / "reader.spice"), "block", "A"]) == 1
    assert "no subcircuit block" in capsys.readouterr().err


def test_the_command_prints_the_table_and_the_document_form(cases, capsys):
    assert net_capacitance.main(["table", str(cases / "reader.spice"), "blk", "A", "B"]) == 0
    printed = capsys.readouterr().out
    assert net_capacitance.main(["table", str(cases / "reader.spice"), "blk", "B", "--rst"]) == 0
    document = capsys.readouterr().out
    print(printed + document)
    assert "A                2.400      1.500  D 0.600, B 0.300" in printed
    assert document.startswith(".. list-table:: Net capacitance of blk")
    assert "   * - B\n     - 3.900\n     - 3.000\n     - C 0.400, A 0.300, D 0.200\n" in document


# the stand-in's pin values

def test_pin_values_of_the_standin_match_the_hand_sums(cases):
    # N1 is MN1's drain, MN2's gate and MP1's drain, plus C1's top plate, C = per finger x 10 + per um x W:
    #   MN1 (80 um)  B D 0.085x10 = 0.850, D G 0.100x10 + 0.0316x80 = 3.528, D GR 0.008x10 = 0.080,
    #                D S 0.102x10 + 0.0937x80 = 8.516, so 12.974
    #   MN2 (80 um)  B G 0.365x10 + 0.0615x80 = 8.570, D G 3.528, G GR 0.006x10 = 0.060,
    #                G S 0.159x10 + 0.0700x80 = 7.190, so 19.348
    #   MP1 (20 um)  B D 0.051x10 = 0.510, D G 0.099x10 + 0.0277x20 = 1.544, D GR 0.036x10 = 0.360,
    #                D S 0.116x10 + 0.0915x20 = 2.990, so 5.404
    #   C1 top       0.108 % x 1.5 of 4 x (1.5 fF/um2 x 57.5 x 57.5 + 0.04 fF/um x 230 um) = 0.00162 x 19874.3 = 32.196
    #   N1 = 12.974 + 19.348 + 5.404 + 32.196 = 69.922 fF
    # B1 is C1's bottom plate only: 0.653 % x 1.5 x 19874.3 = 194.669 fF
    # VOUT is MP1's and MP2's source, B S 0.055x10 = 0.550, D S 2.990, G S 0.168x10 + 0.0444x20 = 2.568. Their
    # GR S of 0.410 lands on ground, that is VSS, and goes with CO's own plates: 2 x 6.108 = 12.216 fF
    found, _, _ = pin_capacitance.pins(cases / "pump_core.spice", cases / "cp_doubler.spice", cases / "sizing.toml",
                                       cases / "switch_parasitics.toml", cases / "plate_parasitics.toml",
                                       cases / "pending")
    values = {pin.name: pin.standin / FEMTO for pin in found}
    print(values)
    assert values["N1"] == pytest.approx(69.922, abs=0.01)
    assert values["N2"] == pytest.approx(69.922, abs=0.01)
    assert values["B1"] == pytest.approx(194.669, abs=0.01)
    assert values["VOUT"] == pytest.approx(12.216, abs=0.01)


def test_excess_costs_swing_squared_at_the_clock():
    point = pin_capacitance.Point(vdd=1.2, vout=2.2, load=100e-6, clock=20e6, efficiency=0.709)

    # 1 fF on N1: 1e-15 x 1.2^2 x 20 MHz = 0.0288 uW, 100 x 0.709^2 x 0.0288 / 220 = 0.00658 points
    power, points = pin_capacitance.cost(FEMTO, "N1", point)
    assert (power, points) == pytest.approx((0.0288e-6, 0.006581), rel=1e-3)

    # an output gate swings to VOUT, 1e-15 x 2.2^2 x 20 MHz = 0.0968 uW, and VOUT holds still
    assert pin_capacitance.cost(FEMTO, "G2", point)[0] == pytest.approx(0.0968e-6, rel=1e-6)
    assert pin_capacitance.cost(FEMTO, "VOUT", point) == (0.0, 0.0)


# the pin check

def check(folder, **files):
    names = {"extraction": "pump_core.spice", "schematic": "cp_doubler.spice", "sizing": "sizing.toml",
             "switches": "switch_parasitics.toml", "plates": "plate_parasitics.toml", "pending": "pending"}
    names.update(files)
    arguments = ["check"]
    for option, name in names.items():
        arguments += [f"--{option}", str(folder / name)]
    return pin_capacitance.main(arguments)


def row(printed, pin):
    return next(line.split() for line in printed.splitlines() if line.startswith(f"{pin} "))


def test_every_pin_under_its_value_passes(cases, capsys):
    assert check(cases) == 0
    printed = capsys.readouterr().out
    print(printed)
    # N1 reads 30 + 5 + 3 fF, its 20 fF to B1 in a column of its own
    assert row(printed, "N1") == ["N1", "69.922", "38.000", "20.000", "ok"]
    assert row(printed, "VOUT") == ["VOUT", "12.216", "6.000", "50.000", "ok"]


def test_a_pin_just_over_its_value_fails_with_both_values(cases, capsys):
    # N1 to VDD raised so that N1 reads 69.930 fF
    edit(cases / "pump_core.spice", "Cw4 N1 VDD 3e-14", "Cw4 N1 VDD 6.193e-14")
    assert check(cases) == 1
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert "pin N1 of pump_core reads 69.930 fF, over the stand-in's 69.922 fF" in printed.err
    assert row(printed.out, "N1")[-1] == "OVER"
    assert "N2" not in printed.err


def test_a_pin_just_under_its_value_passes(cases, capsys):
    edit(cases / "pump_core.spice", "Cw4 N1 VDD 3e-14", "Cw4 N1 VDD 6.191e-14")
    assert check(cases) == 0
    print(capsys.readouterr().out)


def test_a_pin_missing_from_the_extraction_fails(cases, capsys):
    edit(cases / "pump_core.spice", "Cw8 G2 W2 4e-15\n", "")
    assert check(cases) == 1
    error = capsys.readouterr().err
    print(error)
    assert "pin G2 of pump_core has no capacitor" in error


def test_a_listed_pin_over_its_value_is_a_listed_miss(cases, capsys):
    edit(cases / "pump_core.spice", "Cw4 N1 VDD 3e-14", "Cw4 N1 VDD 6.193e-14")
    with (cases / "pending").open("a") as pending:
        pending.write("doubler:*:pump_core_pin_N1               over its stand-in value\n")
    assert check(cases) == 0
    printed = capsys.readouterr()
    print(printed.out)
    assert "listed miss: pin N1 of pump_core reads 69.930 fF" in printed.out
    assert printed.err == ""


def test_a_listed_pin_that_meets_its_value_fails(cases, capsys):
    with (cases / "pending").open("a") as pending:
        pending.write("doubler:*:pump_core_pin_B2               over its stand-in value\n")
    assert check(cases) == 1
    error = capsys.readouterr().err
    print(error)
    assert "pending:3 lists pin B2, which reads 150.000 fF within the stand-in's 194.669 fF: remove the row" in error


def test_a_listed_row_that_names_no_pin_fails(cases, capsys):
    with (cases / "pending").open("a") as pending:
        pending.write("doubler:*:pump_core_pin_W1               not a pin of the check\n")
    assert check(cases) == 1
    assert "pump_core_pin_W1 names no pin" in capsys.readouterr().err


@pytest.mark.parametrize("name, words", [
    ("pump_core.spice", "extracted netlist"),
    ("cp_doubler.spice", "schematic netlist"),
    ("sizing.toml", "sizing"),
    ("switch_parasitics.toml", "switch parasitics file"),
    ("plate_parasitics.toml", "plate parasitics file"),
    ("pending", "pending list"),
])
def test_a_missing_file_fails(cases, capsys, name, words):
    (cases / name).unlink()
    assert check(cases) == 1
    error = capsys.readouterr().err
    print(error)
    assert words in error and "is missing" in error


@pytest.mark.parametrize("name, old, new, words", [
    ("pump_core.spice", "Cw6 N1 N2 5e-15", "Cw6 N1 N2 5e-15q", "pump_core.spice:16: '5e-15q' is no capacitance"),
    ("pump_core.spice", ".subckt pump_core", ".subckt pump_kern", "has no subcircuit pump_core"),
    ("cp_doubler.spice", "XC1_4 N1 B1", "XC1_4 N1 B2", "units of C1 in pump_core do not share one pair"),
    ("sizing.toml", "clock_mhz = 20.0", "clock_mhz = 0", "has no positive clock_mhz"),
    ("sizing.toml", "rows = 2", "rows = 1", "pump_core holds 4 units of C1, the sizing 2"),
    ("switch_parasitics.toml", '"B D" = 0.085', '"B D" = "small"', "is not a number"),
    ("plate_parasitics.toml", "[top]", "[top", "plate_parasitics.toml"),
])
def test_an_unreadable_file_fails(cases, capsys, name, old, new, words):
    edit(cases / name, old, new)
    assert check(cases) == 1
    error = capsys.readouterr().err
    print(error)
    assert words in error
