"""Finger split of a netlist, the stand-in for the extraction's device count"""

import pytest

from conftest import ROOT, load

split_fingers = load("benches/split_fingers.py")

NETLIST = """* two devices
.subckt pair A B C VDD VSS
XM1 A B VSS VSS sg13_hv_nmos w=80u l=0.6u ng=10 m=1
XM2 C B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xinner A C VSS other
XC1 A VSS cap_cmim w=50u l=50u m=1
.ends
"""


def test_ten_fingers_become_ten_devices_of_a_tenth_each():
    lines = split_fingers.split(NETLIST).splitlines()
    fingers = [line for line in lines if line.startswith("XM1_f")]
    assert len(fingers) == 10
    assert all("w=8u ng=1 l=0.6u m=1" in line and line.split()[1:5] == ["A", "B", "VSS", "VSS"] for line in fingers)
    assert "XM2 C B VDD VDD sg13_lv_pmos w=2u ng=1 l=0.13u m=1" in lines
    assert "xinner A C VSS other" in lines and "XC1 A VSS cap_cmim w=50u l=50u m=1" in lines


def test_continued_line_is_split_whole():
    lines = split_fingers.split("* one\nXM1 A B C D sg13_hv_pmos w=15u\n+ l=0.5u ng=10 m=1\n").splitlines()
    assert len([line for line in lines if line.startswith("XM1_f")]) == 10
    assert all("w=1.5u" in line and "l=0.5u" in line for line in lines[1:])


@pytest.mark.parametrize("text, message", [
    ("* nothing\nR1 a b 1k\n", "no device with a finger count"),
    ("* bad\nXM1 A B C D sg13_hv_nmos w=8u l=0.6u ng=ten\n", "not a whole number"),
    ("* bad\nXM1 A B C D sg13_hv_nmos w=8u l=0.6u ng=0\n", "under one finger"),
    ("* bad\nXM1 A B C D sg13_hv_nmos l=0.6u ng=2\n", "no w="),
    ("* bad\nXM1 A B C D sg13_hv_nmos w=wide l=0.6u ng=2\n", "not a number"),
])
def test_garbled_netlist_is_refused(text, message):
    with pytest.raises(split_fingers.SplitError, match=message):
        split_fingers.split(text)


def test_missing_netlist_fails_and_writes_nothing(tmp_path):
    assert split_fingers.main([str(tmp_path / "nothing.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_block_netlist_keeps_its_device_width():
    path = ROOT / "build" / "netlists" / "cp_doubler.spice"
    assert path.is_file(), f"{path} is missing: make netlists writes it"
    before = path.read_text()

    def total(text):
        return sum(float(word[2:-1]) for line in text.splitlines() if "sg13_" in line
                   for word in line.split() if word.startswith("w="))
    after = split_fingers.split(before)
    assert total(after) == pytest.approx(total(before))
    assert len([line for line in after.splitlines() if "sg13_" in line]) > len(
        [line for line in before.splitlines() if "sg13_" in line])
