"""Reverse current of the charge switches while the plates share"""

import pytest

from conftest import ROOT, load

reverse_current = load("benches/reverse_current.py")
VDD = 1.2


def table(rows):
    """wrdata text of (time, MN1 current, MN2 current, rg, rk) rows."""
    return "\n".join(" ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:]) for row in rows) + "\n"


def waves(first, second, outside=-1e-3):
    """Two sharing windows, 10 to 12 ns and 30 to 32 ns, with constant reverse currents (first in the
    first window, second in the second, as (MN1, MN2) in A), and a larger one outside them."""
    rows = []
    for step in range(0, 401):
        time = step * 0.1e-9
        on = 10e-9 <= time <= 12e-9 or 30e-9 <= time <= 32e-9
        if 10e-9 <= time <= 12e-9:
            mn1, mn2 = -first[0], -first[1]
        elif 30e-9 <= time <= 32e-9:
            mn1, mn2 = -second[0], -second[1]
        else:
            mn1, mn2 = outside, 2e-3
        rows.append((time, mn1, mn2, VDD if on else 0.0, VDD if on else 0.0))
    return rows


def judged(tmp_path, rows, window=(0.0, 40e-9)):
    (tmp_path / "run.log").write_text(f"window: from {window[0]:g} to {window[1]:g} s\n")
    (tmp_path / reverse_current.WAVES).write_text(table(rows))
    return reverse_current.judge(tmp_path, VDD)


def test_reverse_current_and_charge_against_a_hand_calculation(tmp_path):
    windows, found = judged(tmp_path, waves((50e-6, 20e-6), (10e-6, 80e-6)))
    assert [(round(low * 1e9, 3), round(high * 1e9, 3)) for low, high in windows] == [(10.0, 12.1), (30.0, 32.1)]
    # MN1's worst is 50 uA in the first window, 2 ns of it by the samples' trapezoids: 100 fC
    assert found["MN1"][0] == pytest.approx(50e-6) and found["MN1"][1] == pytest.approx(100e-15, rel=0.03)
    assert found["MN2"][0] == pytest.approx(80e-6) and found["MN2"][1] == pytest.approx(160e-15, rel=0.03)


def test_the_greatest_is_taken_in_both_orders_and_outside_currents_are_left_out(tmp_path):
    one = judged(tmp_path, waves((50e-6, 80e-6), (70e-6, 10e-6)))[1]
    other = judged(tmp_path, waves((70e-6, 10e-6), (50e-6, 80e-6)))[1]
    assert one["MN1"][0] == other["MN1"][0] == pytest.approx(70e-6)
    assert one["MN2"][0] == other["MN2"][0] == pytest.approx(80e-6)


def test_a_current_just_into_vdd_counts_and_one_out_of_it_does_not(tmp_path):
    found = judged(tmp_path, waves((1e-9, -1e-3), (1e-9, -1e-3)))[1]
    assert found["MN1"][0] == pytest.approx(1e-9)
    assert found["MN2"] == (0.0, 0.0)


def test_a_window_cut_by_the_run_window_is_left_out(tmp_path):
    windows, _ = judged(tmp_path, waves((1e-6, 1e-6), (1e-6, 1e-6)), window=(11e-9, 40e-9))
    assert len(windows) == 1 and windows[0][0] == pytest.approx(30e-9)


def test_one_gate_alone_is_no_sharing(tmp_path):
    rows = [(time, current, current, VDD, 0.0) for time, current, *_ in waves((1e-6, 1e-6), (1e-6, 1e-6))]
    with pytest.raises(reverse_current.ReverseError, match="never conducts"):
        judged(tmp_path, rows)


@pytest.mark.parametrize("text, message", [("0 1 2\n", "not the 8"), ("0 a 1 2 3 4 5 6\n", "not a row"),
                                           ("", "too few")])
def test_a_garbled_table_fails(tmp_path, text, message):
    (tmp_path / "run.log").write_text("window: from 0 to 1e-08 s\n")
    (tmp_path / reverse_current.WAVES).write_text(text)
    with pytest.raises(reverse_current.ReverseError, match=message):
        reverse_current.judge(tmp_path, VDD)


def test_missing_files_fail(tmp_path):
    with pytest.raises(reverse_current.ReverseError, match="no run.log"):
        reverse_current.judge(tmp_path, VDD)
    (tmp_path / "run.log").write_text("no window here\n")
    with pytest.raises(reverse_current.ReverseError, match="prints no window"):
        reverse_current.judge(tmp_path, VDD)


BENCH = """* bench
.subckt pump_core VDD VSS N1 N2
XMN1_f1 N1 N2 VDD VSS sg13_hv_nmos w=8u l=0.6u ng=1
XMN1_f2 N1 N2 VDD VSS sg13_hv_nmos w=8u l=0.6u ng=1
XMN2 N2 N1 VDD VSS sg13_hv_nmos w=16u l=0.6u ng=2
.ends
.control
wrdata lead_waves.txt v(a)
.endc
"""


def test_the_deck_puts_one_source_in_each_switchs_vdd_side():
    text = reverse_current.deck(BENCH)
    assert "XMN1_f1 N1 N2 mn1_vdd VSS" in text and "XMN1_f2 N1 N2 mn1_vdd VSS" in text
    assert text.count("Vmn1 VDD mn1_vdd 0") == 1 and text.count("Vmn2 VDD mn2_vdd 0") == 1
    assert f"wrdata {reverse_current.WAVES} i(v.xdut.xcore.vmn1)" in text


def test_a_bench_without_a_charge_switch_fails():
    with pytest.raises(reverse_current.ReverseError, match="no MN2"):
        reverse_current.deck(BENCH.replace("XMN2 N2 N1 VDD VSS sg13_hv_nmos w=16u l=0.6u ng=2\n", ""))
