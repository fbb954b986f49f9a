"""Ring check"""

import subprocess
import sys

import pytest

from conftest import ROOT, load
from rampcell.check import rings

ring_cases = load("tests/cases/ring_cases.py")

PASSING = ["pass_hv_nmos", "pass_hv_pmos", "pass_lv_nmos", "pass_lv_pmos", "pass_pair", "pass_inner_body_net",
           "pass_inner_body_net_placed", "pass_shared_nmos", "pass_shared_pmos"]

# words of the line that fails each case
FAILING = {
    "guard_segment_hv_nmos": "guard ring: ntap open",
    "guard_segment_hv_pmos": "guard ring: ptap open",
    "guard_segment_lv_nmos": "guard ring: ntap open",
    "guard_segment_lv_pmos": "guard ring: ptap open",
    "body_segment_hv_nmos": "body ring: ptap open",
    "body_segment_hv_pmos": "body ring: ntap open",
    "body_segment_lv_nmos": "body ring: ptap open",
    "body_segment_lv_pmos": "body ring: ntap open",
    "gap_guard_activ": "guard ring: ntap open",
    "gap_body_activ": "body ring: ntap open",
    "gap_body_implant": "body ring: ptap open",
    "gap_guard_well": "guard ring: ntap open",
    "wrong_kind": "guard ring: ntap missing, wrong kind",
    "guard_missing_first": "guard ring: ptap missing",
    "guard_missing_second": "guard ring: ptap missing",
    "unlabelled": "guard ring: ntap closed",
    "inner_body_net_unlabelled": "body ring: ntap closed",
    "uncontacted": "guard ring: ptap closed, 0 contacts, uncontacted",
    "body_well_apart": "outside the device's n-well",
    "shared_mixed": "body ring: ntap closed, 90 contacts, net GR, outside the device's n-well",
    "beside": "body ring: ptap missing",
    "straddles_well": "gates straddle an n-well edge",
    "part_thick_oxide": "gates partly under ThickGateOx",
    "no_device": "holds no MOS device",
    "empty": "holds no MOS device",
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return ring_cases.draw_cases(tmp_path_factory.mktemp("ring_cases"))


def run(path, cell, capsys):
    """Exit code, output lines and error text of the check run in-process."""
    code = rings.main([str(path), cell])
    out, err = capsys.readouterr()
    print(f"{out}{err}{cell}: exit {code}")
    return code, out.splitlines(), err


def test_every_case_is_listed():
    assert set(ring_cases.CASES) == set(PASSING) | set(FAILING)


@pytest.mark.parametrize("name", PASSING)
def test_ringed_devices_pass(cases, name, capsys):
    code, lines, _ = run(cases[name], name, capsys)
    assert code == 0
    assert not [line for line in lines if "FAIL" in line]
    assert lines[-1].startswith(f"ring check passed: {name}")


@pytest.mark.parametrize("name, words", FAILING.items())
def test_faulty_layout_fails_naming_its_fault(cases, name, words, capsys):
    code, lines, _ = run(cases[name], name, capsys)
    assert code == 1
    assert any(words in line for line in lines if "FAIL" in line or "no MOS device" in line), words
    assert lines[-1].startswith(f"ring check failed: {name}")


def test_unlabelled_guard_ring_fails_as_unlabelled(cases, capsys):
    _, lines, _ = run(cases["unlabelled"], "unlabelled", capsys)
    assert [line for line in lines if "FAIL" in line] == [
        "  FAIL  guard ring: ntap closed, 102 contacts, unlabelled, no label of the top cell on its net"]


def test_unlabelled_inner_body_net_fails_as_unlabelled(cases, capsys):
    _, lines, _ = run(cases["inner_body_net_unlabelled"], "inner_body_net_unlabelled", capsys)
    assert [line for line in lines if "FAIL" in line] == [
        "  FAIL  body ring: ntap closed, 96 contacts, unlabelled, no label of the top cell on its net"]


def test_labelled_inner_body_net_passes_on_its_label(cases, capsys):
    _, lines, _ = run(cases["pass_inner_body_net"], "pass_inner_body_net", capsys)
    assert "  ok    body ring: ntap closed, 96 contacts, net W1" in lines


@pytest.mark.parametrize("name, faulty", [("guard_missing_first", 1), ("guard_missing_second", 2)])
def test_device_without_guard_ring_fails_in_either_order(cases, name, faulty):
    result = rings.check(cases[name], name)
    assert not result.passed
    assert [device.clean for device in result.devices] == [number != faulty for number in (1, 2)]
    assert result.devices[faulty - 1].kind == "lv_pmos"
    assert [ring.state for ring in result.devices[faulty - 1].rings] == ["closed", "missing"]


@pytest.mark.parametrize("name", ["pass_shared_nmos", "pass_shared_pmos"])
def test_one_pair_of_rings_serves_every_device_inside(cases, name):
    result = rings.check(cases[name], name)
    assert result.passed and len(result.devices) == 2
    assert [ring.contacts for ring in result.devices[0].rings] == [ring.contacts for ring in result.devices[1].rings]


def test_pmos_in_the_rings_of_an_nmos_fails_alone(cases):
    result = rings.check(cases["shared_mixed"], "shared_mixed")
    assert [(device.kind, device.clean) for device in result.devices] == [("lv_nmos", True), ("lv_pmos", False)]
    assert [ring.state for ring in result.devices[1].rings] == ["closed", "missing"]


@pytest.fixture
def broken(cases, tmp_path):
    """Inputs that cannot be checked, by name."""
    text = tmp_path / "notes.gds"
    text.write_text("not a layout\n")
    truncated = tmp_path / "truncated.gds"
    whole = cases["pass_lv_nmos"].read_bytes()
    truncated.write_bytes(whole[:len(whole) // 2])
    return {"absent": tmp_path / "absent.gds", "text": text, "truncated": truncated, "real": cases["pass_lv_nmos"]}


@pytest.mark.parametrize("source, cell, words", [
    ("absent", "pass_lv_nmos", "no layout file"),
    ("real", "pass_lv_nmoss", "holds no cell pass_lv_nmoss; its top cells are pass_lv_nmos"),
    ("text", "notes", "cannot read"),
    ("truncated", "pass_lv_nmos", "cannot read")])
def test_input_problem_exits_2_with_one_message(broken, source, cell, words, capsys):
    code, lines, err = run(broken[source], cell, capsys)
    assert code == 2
    assert lines == []
    assert err.count("\n") == 1 and err.startswith("error: ") and words in err, err


def test_command_line_exit_codes(cases, tmp_path):
    command = [sys.executable, "-m", "rampcell.check.rings"]
    for arguments, code in [([cases["pass_hv_pmos"], "pass_hv_pmos"], 0),
                            ([cases["guard_segment_hv_pmos"], "guard_segment_hv_pmos"], 1),
                            ([tmp_path / "absent.gds", "absent"], 2)]:
        print(f"running the check on {arguments[1]}")
        done = subprocess.run(command + [str(argument) for argument in arguments], cwd=ROOT,
                              capture_output=True, text=True)
        assert done.returncode == code, done.stdout + done.stderr
        assert "Traceback" not in done.stderr


def test_make_checks_every_built_cell_that_holds_a_device():
    listed = subprocess.run(["make", "-s", "--no-print-directory", "print-RING_CELLS"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    built = sorted((ROOT / "build" / "gds").glob("*.gds"))
    assert built, "no built layouts: run make first"
    for path in built:
        layout, cell = rings.read(path, path.stem)
        layers = rings.Layers(cell)
        print(f"{path.stem}: {layers.devices.count()} devices")
        # a tap ring's test cell holds its device in the body ring alone, with no guard ring
        checked = layers.devices.count() > 0 and not path.stem.startswith("test_tap_ring")
        assert (path.stem in listed) == checked, path.stem
