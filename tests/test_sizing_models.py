"""Sizing device data and hand models"""

import os
import shutil
import subprocess

import pytest

import sizing_circuits
import sizing_decks
import sizing_models
import sizing_runs
import sizing_spec


def direct_operating_point(folder, body):
    """|I| through a 20/0.5 um hv PMOS at ss 125 C, source 2.4 V, drain 2.3 V, gate 0 V."""
    folder.mkdir()
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    (folder / "op.sp").write_text("\n".join([
        "* direct operating point", ".lib cornerMOShv.lib mos_ss", ".temp 125",
        "Vs s 0 2.4", "Vd d 0 2.3", "Vg g 0 0", f"Vb b 0 {body}",
        "Xm d g s b sg13_hv_pmos w=20u l=0.5u ng=10",
        ".control", "set num_threads=1", "op", "print abs(i(Vd))", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    current = float(done.stdout.split("abs(i(vd)) = ")[1].split()[0])
    return 0.1 / current


# on-resistance at pump bias

def test_output_switch_resistance_matches_its_operating_point(ss_hot_data, tmp_path):
    script = sizing_models.on_resistance(ss_hot_data, "output", 20)
    direct = direct_operating_point(tmp_path / "well", 2.4)
    print(f"20/0.5 um hv PMOS at ss 125 C: script {script:.1f} ohm, operating point {direct:.1f} ohm")
    assert abs(script / direct - 1) < 0.05
    assert 450 < direct < 650


def test_body_at_vss_reads_far_too_low(tmp_path):
    # both junctions of a PMOS with its body at VSS are forward-biased, so the drain's current is no channel current
    assert direct_operating_point(tmp_path / "vss", 0) < direct_operating_point(tmp_path / "well", 2.4) / 2


# hand calculations

def test_slow_switching_resistance_and_droop():
    slow = sizing_models.slow_resistance(20e6, 19.8e-12)
    assert slow == pytest.approx(1262.6, rel=1e-3)
    assert sizing_models.output_resistance(slow, 0.0) * 100e-6 == pytest.approx(0.1263, rel=1e-3)


def test_droop_through_the_prediction_with_ideal_switches(spec):
    ideal = sizing_models.DeviceData(ron={position: 1e-9 for position in sizing_circuits.BIASES}, node={load: 0.0 for load in sizing_circuits.NODE_LOADS},
                              cap_area=19.8e-12 / (2 * 2 * 100.0 ** 2), cap_perimeter=0.0)
    pump = sizing_models.Pump(False, sizing_models.Array(2, 2, 100.0), sizing_models.Array(2, 2, 100.0), 50.0, 10.0, 10.0)
    drive = sizing_models.Drive(20e-9, 0.0, 0.0, 10.0, 0.0, 0.0)
    found = sizing_models.predict(pump, ideal, drive, spec, sizing_spec.corner(spec, "tt"), plates="none")

    # the slow-switching droop, and the pump node's wiring budget sharing the flying capacitor's swing
    wire = sizing_circuits.WIRING["N"]
    droop = 0.1263 + 1.2 * wire / (19.8e-12 + wire)
    assert 2 * 1.2 - found.vout_avg == pytest.approx(droop, rel=1e-3)
    assert found.losses["conduction"] == pytest.approx(droop * 100e-6, rel=1e-3)


def test_plate_loss():
    assert sizing_models.plate_loss(0.01, 19.8e-12, 1.2, 20e6) == pytest.approx(5.70e-6, rel=1e-3)


def test_ripple_with_ideal_switches_is_gap_drop_and_step():
    load, half, conduct, fly, out = 100e-6, 25e-9, 18.7e-9, 19.8e-12, 38.4e-12
    hand = load * (half - conduct) / out + load * conduct / (fly + out)
    swing, _ = sizing_models.ripple(load, half, conduct, 0.0, fly, out)
    assert swing == pytest.approx(hand, rel=1e-3)
    assert sizing_models.ripple(load, half, conduct, 1e-3, fly, out)[0] == pytest.approx(hand, rel=1e-3)


def test_ripple_falls_with_path_resistance():
    # the switch spreads the step over its time constant, so the peak is lower
    ideal = sizing_models.ripple(100e-6, 25e-9, 18.7e-9, 0.0, 19.8e-12, 38.4e-12)[0]
    real = sizing_models.ripple(100e-6, 25e-9, 18.7e-9, 230.0, 19.8e-12, 38.4e-12)[0]
    assert 0.5 * ideal < real < ideal


def test_ripple_refuses_a_conduction_time_outside_the_half_period():
    for conduct in (0.0, -1e-9, 26e-9):
        with pytest.raises(sizing_spec.SizingError, match="conduction time"):
            sizing_models.ripple_wave(100e-6, 25e-9, conduct, 100.0, 20e-12, 40e-12)


# targets

def prediction(vout_min=2.1, ripple=0.05, efficiency=75.0):
    return sizing_models.Prediction(vout_min + 0.02, vout_min, ripple, efficiency, {})


@pytest.mark.parametrize("target, inside, outside", [
    ("vout", {"vout_min": 1.95 + 1e-4}, {"vout_min": 1.95 - 1e-4}),
    ("ripple", {"ripple": 0.080 - 1e-5}, {"ripple": 0.080 + 1e-5}),
    ("efficiency", {"efficiency": 72.0 + 1e-3}, {"efficiency": 72.0 - 1e-3}),
])
def test_targets_just_inside_and_just_past(spec, target, inside, outside):
    assert sizing_models.verdicts(prediction(**inside), spec)[target]
    assert not sizing_models.verdicts(prediction(**outside), spec)[target]


def test_a_zero_resistance_is_refused(spec):
    values = {name: 1.0 for name in sizing_decks.device_names()}
    values["ron_output"] = 0.0
    with pytest.raises(sizing_spec.SizingError, match="on-resistance of the output switch"):
        sizing_models.device_data(values, sizing_spec.corner(spec, "tt"))


def test_charge_switch_is_read_with_its_gate_at_the_high_pump_node(spec, ss_hot_data):
    # at ss 125 C the charge switch more than doubles its resistance when its gate sits at
    # about VOUT rather than 2 VDD, which the sizing must see to predict the droop there
    corner = sizing_spec.corner(spec, "ss_hot")
    aimed = spec.vout_min + sizing_spec.VOUT_MARGIN + sizing_circuits.DROP
    values = sizing_runs.ngspice("test_device_ss_hot_aimed", sizing_decks.device_deck(corner, aimed), sizing_decks.device_names())
    low = sizing_models.device_data(values, corner)
    print(f"charge switch, 50 um: {sizing_models.on_resistance(ss_hot_data, 'charge', 50):.0f} ohm with the node at 2 VDD, "
          f"{sizing_models.on_resistance(low, 'charge', 50):.0f} ohm at {aimed:g} V")
    assert low.ron["charge"] > 1.5 * ss_hot_data.ron["charge"]


def test_driver_energy_leaves_out_the_charge_passed_on_and_the_pump_nodes():
    values = {"conduct1_ns": 18.0, "conduct2_ns": 18.2, "q_clock": -4e-13, "q_drive": -6e-12, "q_charge": -5e-12,
              "q_vout": 2e-13, "q_gate1": 5e-14, "q_gate2": 5e-14, "onset1_ns": 1.0,
              "onset2_ns": 1.1, "lead1_ns": 2.0, "lead2_ns": 1.9}
    drive = sizing_models.drive_from(values, 1.2, 15.0, node=200e-15)
    # 1 pC over the charge passed on, less 2 x 200 fF x 1.2 V of the pump nodes: 0.52 pC at 1.2 V
    assert drive.driver_energy == pytest.approx(0.52e-12 * 1.2, rel=1e-5, abs=0)
    assert drive.conduct == pytest.approx(18e-9) and drive.lead == pytest.approx(1.9e-9)
    assert not sizing_models.drive_from(None, 1.2, 15.0).usable


@pytest.mark.parametrize("rise, message", [(-0.01, "outside 0 to VDD"), (1.21, "outside 0 to VDD")])
def test_a_rising_plate_outside_the_rails_is_refused(rise, message):
    values = {"rise1_v": 0.6, "rise2_v": 2 * rise - 0.6}
    with pytest.raises(sizing_spec.SizingError, match=message):
        sizing_models.shared_share(values, 1.2)


# the plates as measured against the plates at the rows' limits

def test_limit_plates_cost_what_a_hand_calculation_of_the_plate_loss_says(committed):
    # both plates of both flying capacitors, C_plate VDD^2 f each, at tt with the kit's typical
    # 1.5 fF/um2 and 40 aF/um of cap_cmim; the shares are the plate file's and the rows' limits
    point = committed["operating_point"]
    fly = next(entry for entry in committed["cp_doubler"]["device"] if entry["name"] == "C1")
    side = fly["unit_w_um"]
    capacitance = fly["rows"] * fly["columns"] * (1.5e-15 * side ** 2 + 40e-18 * 4 * side)
    vdd, clock = point["vdd_v"], point["clock_mhz"] * 1e6
    more = (point["plate_bottom_limit_pct"] - point["plate_bottom_pct"]
            + point["plate_top_limit_pct"] - point["plate_top_pct"]) / 100
    # each plate rises part of its way on the other plate's charge, the share that the sizing read at tt
    kept = 1 - committed["cp_doubler"]["sharing"]["reuse_pct"]["tt"] / 100
    hand = 2 * more * capacitance * vdd ** 2 * clock * kept
    print(f"C_fly {capacitance * 1e12:.2f} pF, {more * 100:.3f} % more of it on the plates, {kept:.1%} of their "
          f"charge from the drivers: {hand * 1e6:.2f} uW")

    measured = committed["cp_doubler"]["predicted"]["tt"]
    limits = committed["cp_doubler"]["predicted_at_limits"]["tt"]
    plates = lambda found: found["losses_uw"]["bottom_plates"] + found["losses_uw"]["top_plates"]
    assert (plates(limits) - plates(measured)) * 1e-6 == pytest.approx(hand, rel=0.10)

    # The efficiency falls by that loss over the input, VOUT I over VOUT I plus the losses, and by the
    # larger top plate's droop, which takes (VOUT less VOUT at the limits) I from the output into the
    # conduction loss; the droop is the sizing's own figure.
    load = point["load_ua"] * 1e-6
    delivered = measured["vout_avg_v"] * load
    drawn = delivered / (measured["efficiency_pct"] / 100)
    lower = limits["vout_avg_v"] * load
    expected = measured["efficiency_pct"] - 100 * lower / (drawn + hand)
    print(f"efficiency {measured['efficiency_pct']:.2f} % with the measured plates, "
          f"{limits['efficiency_pct']:.2f} % at the limits, {expected:.2f} points less from the plate loss "
          f"and the droop of {(measured['vout_avg_v'] - limits['vout_avg_v']) * 1e3:.1f} mV")
    assert measured["efficiency_pct"] - limits["efficiency_pct"] == pytest.approx(expected, rel=0.10)
