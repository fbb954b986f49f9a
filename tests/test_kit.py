"""Kit access"""

import shutil

import pytest

from rampcell import KitError, kit, switch


def test_unset_pdk_root_stops_with_one_line(monkeypatch, fresh_kit):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set") as error:
        kit.layer("Metal1")
    assert "\n" not in str(error.value)


def test_folder_without_the_kit(monkeypatch, tmp_path, fresh_kit):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"holds no {kit.KIT} folder"):
        kit.rule("Cnt_a")


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        kit.root("nokit")


def test_switch_without_a_kit_draws_nothing(monkeypatch, fresh_kit):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        switch("lv_nmos", 2, 0.13, 2)


def test_layers_come_from_the_kit():
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1.text") == (8, 25)
    assert kit.layer("ThickGateOx") == (44, 0)


def test_unknown_layer_and_rule():
    with pytest.raises(KitError, match="no layer Metal9.drawing"):
        kit.layer("Metal9")
    with pytest.raises(KitError, match="no rule Cnt_zz"):
        kit.rule("Cnt_zz")


def test_rules_come_from_the_tech_file():
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.rule("pmosHV_minW") == pytest.approx(0.30)
    assert kit.rule("grid") == pytest.approx(0.005)


def fake_kit(tmp_path):
    """A copy of the kit's layer and tech files under a made-up PDK_ROOT."""
    source = kit.klayout_folder()
    target = tmp_path / kit.KIT / "libs.tech" / "klayout"
    (target / "tech").mkdir(parents=True)
    (target / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
    shutil.copy(source / "tech" / "sg13g2.lyp", target / "tech")
    shutil.copy(source / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json", target / "python" / "sg13g2_pycell_lib")
    return target


def test_garbled_tech_file(monkeypatch, tmp_path, fresh_kit):
    target = fake_kit(tmp_path)
    (target / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").write_text("{ not json")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="cannot read techParams"):
        kit.rule("Cnt_a")


def test_missing_layer_file(monkeypatch, tmp_path, fresh_kit):
    target = fake_kit(tmp_path)
    (target / "tech" / "sg13g2.lyp").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="the kit has no libs.tech/klayout/tech/sg13g2.lyp"):
        kit.layer("Metal1")


def test_garbled_layer_file(monkeypatch, tmp_path, fresh_kit):
    target = fake_kit(tmp_path)
    (target / "tech" / "sg13g2.lyp").write_text("<layer-properties></layer-properties>")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no layer Activ.drawing"):
        kit.layer("Metal1")


def test_library_registers_the_device_pcells():
    names = kit.library().layout().pcell_names()
    assert {"nmos", "pmos", "nmosHV", "pmosHV"} <= set(names)
