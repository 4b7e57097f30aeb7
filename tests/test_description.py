from pathlib import Path

import pytest

from kawcap import description
from kawcap.description import DescriptionError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "description"


def refused(name):
    with pytest.raises(DescriptionError) as error:
        description.load(CASES / name)
    return str(error.value)


def test_default_description_loads():
    design = description.load(ROOT / "designs" / "cdc.toml")
    assert design["kits"] == ["sky130", "sg13g2"]
    assert design["sar"]["bits"] == 9
    assert design["resolution"] == {"snr_db": 64.2, "range_pf": 5.0, "quantization_share": 0.8}
    assert design["vco"]["window_offset"] == 1
    assert "sizes" not in design


def test_unknown_kit_is_refused():
    message = refused("unknown_kit.toml")
    assert message.startswith("kits:")
    assert "nokit" in message


def test_missing_field_is_refused():
    assert refused("missing_phi3.toml") == "timing.phi3_ns: missing field"


def test_value_just_past_range_is_refused():
    assert refused("bits_past_limit.toml").startswith("sar.bits: 15 is out of range")


def test_value_at_range_edge_is_accepted():
    assert description.load(CASES / "bits_at_limit.toml")["sar"]["bits"] == 14


def test_window_offset_just_past_limit_is_refused():
    assert refused("window_offset_zero.toml").startswith("vco.window_offset: 0 is out of range")


def test_window_offset_at_limit_is_accepted():
    assert description.load(CASES / "window_offset_at_limit.toml")["vco"]["window_offset"] == 4


def test_missing_target_snr_is_refused():
    assert refused("snr_missing.toml") == "resolution.snr_db: missing field"


def test_text_in_target_snr_is_refused():
    assert refused("snr_not_number.toml").startswith("resolution.snr_db: expected a number")


def test_snr_range_past_sensing_range_is_refused():
    assert refused("range_past_sensing.toml").startswith("resolution.range_pf: must lie within")


def test_snr_range_at_sensing_range_is_accepted():
    assert description.load(CASES / "range_at_sensing.toml")["resolution"]["range_pf"] == 5.5


def test_hand_sizes_are_refused():
    assert refused("hand_sizes.toml") == "sizes: unknown field"


def test_phases_longer_than_period_are_refused():
    assert refused("phases_past_period.toml").startswith("timing.sample_rate_mhz:")


def test_unknown_field_is_refused():
    assert refused("unknown_field.toml") == "timing.osr_typo: unknown field"


def test_invalid_toml_is_refused():
    assert refused("not_toml.toml").startswith("not valid TOML")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(DescriptionError):
        description.load(tmp_path / "absent.toml")


def test_inverted_range_is_refused():
    text = (ROOT / "designs" / "cdc.toml").read_text()
    text = text.replace("c_sense_min_pf = 0.0", "c_sense_min_pf = 5.5")
    with pytest.raises(DescriptionError, match="^sensor.c_sense_max_pf"):
        description.parse(text)
