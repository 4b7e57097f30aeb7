import re

import pytest

from kawcap import kits


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.get("nokit")


def test_cap_matching_read_from_models():
    # sw_mm_cmim = 4.7e-3 and agauss(1, 0.01) in the kits' mismatch models
    assert kits.get("sky130").cap_matching_pct_um() == pytest.approx(0.47, rel=1e-6)
    assert kits.get("sg13g2").cap_matching_pct_um() == pytest.approx(1.0, rel=1e-6)


def test_model_files_exist():
    for name in kits.names():
        assert kits.get(name).model_path().is_file()


def fake_kit(tmp_path, monkeypatch, text):
    kit = kits.get("sky130")
    path = tmp_path / kit.pdk / kit.matching_file
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return kit


def test_garbled_matching_coefficient_fails(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path, monkeypatch, ".param\n+ sw_mm_cmim = 4.7x-3 ;\n")
    with pytest.raises(kits.KitError, match="unreadable"):
        kit.cap_matching_pct_um()


def test_absent_matching_coefficient_fails(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path, monkeypatch, ".param\n+ sw_mm_cvpp = 9e-3 ;\n")
    with pytest.raises(kits.KitError, match="no capacitor mismatch"):
        kit.cap_matching_pct_um()


def test_absent_model_file_fails(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path, monkeypatch, None)
    with pytest.raises(kits.KitError, match="missing"):
        kit.cap_matching_pct_um()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT"):
        kits.get("sky130").model_path()


def test_device_names_are_the_kits_own():
    for name in kits.names():
        kit = kits.get(name)
        models = kit.model_path().parent
        text = "".join(path.read_text(errors="replace").lower()
                       for path in models.rglob("*") if path.is_file() and path.stat().st_size < 50e6)
        for device in (kit.nmos, kit.pmos, kit.capacitor):
            assert re.search(rf"\.subckt\s+{device.lower()}\s", text), (name, device)
