import pytest

from kawcap.codes import CODES, CodeError, at_code

PREDICTED = {"f0": 10.0, "f32": 50.0, "f63": 80.0}


def test_at_each_code_gives_its_value():
    for code in CODES:
        assert at_code(PREDICTED, "f", code) == PREDICTED[f"f{code}"]


def test_between_codes_by_hand():
    assert at_code(PREDICTED, "f", 16) == pytest.approx(30.0, rel=1e-12)
    assert at_code(PREDICTED, "f", 40) == pytest.approx(50 + 30 * 8 / 31, rel=1e-12)
    assert at_code(PREDICTED, "f", 40) == pytest.approx(57.741935, rel=1e-7)


@pytest.mark.parametrize("code", [-1, 64])
def test_just_past_either_end_fails(code):
    with pytest.raises(CodeError, match=f"start-up code {code} outside 0 to 63"):
        at_code(PREDICTED, "f", code)


@pytest.mark.parametrize("code", [32, 40])
def test_missing_figure_is_named(code):
    with pytest.raises(CodeError, match="prediction: f32: missing field"):
        at_code({"f0": 10.0, "f63": 80.0}, "f", code)


@pytest.mark.parametrize("value", ["50", None, True, float("nan")])
def test_non_numeric_value_fails(value):
    with pytest.raises(CodeError, match="prediction: f32: .* is not a finite number"):
        at_code(dict(PREDICTED, f32=value), "f", 40)
