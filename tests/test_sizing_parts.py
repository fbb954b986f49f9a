"""Sizing device lines and drawn capacitance"""

import pytest

import sizing_parts
import sizing_spec


# wiring budget

def test_wiring_budget_names_every_net_between_the_parts(committed):
    budget = committed["cp_doubler"]["wiring_ff"]
    nets = ["D1", "D2", "U1", "U2", "BD1", "BD2", "B1", "B2", "P1", "P2", "PB1", "PB2", "G1", "G2", "N1", "N2", "W1",
            "W2", "VOUT"]
    assert sorted(budget) == sorted(nets)
    assert all(value > 0 for value in budget.values())
    assert budget["D1"] == budget["D2"] and budget["G1"] == budget["G2"] and budget["U1"] == budget["U2"]


def test_switch_capacitance_is_scaled_per_finger_and_width(spec):
    parts = sizing_parts.read_parts()
    model = parts.switches["hv_nmos"][("D", "S")]
    devices = [("MN1", "hv_nmos", 70.0, 0.6, 10, "n1", "n2", "vch", "0")]
    lines = {line.split()[0]: line.split() for line in sizing_parts.part_lines(devices, parts)}
    found = [words for words in lines.values() if {words[1], words[2]} == {"n1", "vch"}]
    assert len(found) == 1
    # a hand figure: per finger times 10 and per um times 70
    assert float(found[0][3]) == pytest.approx(10 * model[0] + 70 * model[1], rel=1e-5, abs=0)
    # the guard ring sits on ground, and a pair on one net has no capacitor
    assert not [words for words in lines.values() if words[1] == words[2]]
    assert any("0" in words[1:3] and "n2" in words[1:3] for words in lines.values())


def test_missing_switch_parasitics_stop_the_sizing(tmp_path):
    with pytest.raises(sizing_spec.SizingError, match="switch parasitics: .*missing"):
        sizing_parts.read_parts(switches_path=tmp_path / "nothing.toml")
