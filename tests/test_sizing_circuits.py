"""Sizing circuits"""

import pytest

import sizing_circuits
import sizing_spec
from rampcell.switch import check as check_switch


# sizes that a primitive refuses

def test_validate_names_the_broken_rule():
    with pytest.raises(sizing_spec.SizingError, match="MP1: grid"):
        sizing_circuits.validate("cp_doubler", [{"name": "MP1", "kind": "hv_pmos", "w_um": 10.003, "l_um": 0.5, "fingers": 10}])
    with pytest.raises(sizing_spec.SizingError, match="MN1: .*rated"):
        sizing_circuits.validate("cp_doubler", [{"name": "MN1", "kind": "hv_nmos", "w_um": 50.0, "l_um": 0.5, "fingers": 10}])
    with pytest.raises(sizing_spec.SizingError, match="C1: MIM.g"):
        sizing_circuits.validate("cp_doubler", [{"name": "C1", "kind": "cap_cmim", "rows": 2, "columns": 2,
                                        "unit_w_um": 80.0, "unit_l_um": 80.0}])


def test_every_device_is_drawable(committed):
    for block in ("cp_doubler", "cp_latch_doubler"):
        devices = committed[block]["device"]
        assert len({device["name"] for device in devices}) == len(devices)
        sizing_circuits.validate(block, devices)


def test_output_switch_cut_tenfold_keeps_its_finger_width(committed):
    for block in ("cp_doubler", "cp_latch_doubler"):
        for device in committed[block]["device"]:
            if device["name"] in ("MP1", "MP2"):
                assert device["fingers"] % 10 == 0
                check_switch("hv_pmos", device["w_um"] / 10, device["l_um"], device["fingers"] // 10)


def test_both_doublers_share_capacitors_charge_switches_and_drivers(committed):
    def shared(block):
        return {device["name"]: device for device in committed[block]["device"]
                if device["name"][:2] in ("C1", "C2", "CO", "MN")
                or device["part"] in ("bottom-plate driver", "plate sharing")}
    assert shared("cp_doubler") == shared("cp_latch_doubler")
    names = {device["name"] for device in committed["cp_latch_doubler"]["device"]}
    assert not any(name.startswith(("LS", "SE", "PN")) for name in names)


def test_delay_line_sits_in_the_plate_sharing_part():
    devices = sizing_circuits.drive_side(sizing_circuits.Timing(3), sizing_circuits.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    parts = {entry[-1] for entry in devices if entry[0].startswith("DL")}
    assert parts == {"plate sharing"}
    assert len([entry for entry in devices if entry[0].startswith("DL1_")]) == 2 * 3


def test_delay_line_cells_take_the_chosen_pmos():
    p = ("lv_pmos", 0.45, 2.0, 1)
    devices = sizing_circuits.drive_side(sizing_circuits.Timing(3, delay_p=p), sizing_circuits.Shifter(2.0, 0.5, 0.3, 0.5), 10.0)
    widths = {entry[0]: entry[2] for entry in devices}
    lengths = {entry[0]: entry[3] for entry in devices}
    # the first cell of each line is the line's step cell, the others the delay cell
    assert widths["DL1_02_P"] == widths["DL2_03_P"] == 0.45 and widths["DL1_01_P"] == sizing_circuits.LINE_STEP_P[1]
    assert lengths["DL1_01_N"] == lengths["DL2_01_P"] == 0.75
