import pytest

from kawcap import fields


def refused(function, *arguments, **options):
    with pytest.raises(fields.FieldError) as caught:
        function(*arguments, **options)
    return str(caught.value)


def test_field_follows_a_dotted_path_and_names_a_missing_one():
    data = {"a": {"b": {"c": 3}}}
    assert fields.field(data, "a.b.c") == 3
    assert refused(fields.field, data, "a.x.c") == "sizing: a.x.c: missing field"
    assert refused(fields.field, {"a": 4}, "a.b") == "sizing: a.b: missing field"


@pytest.mark.parametrize("value", [True, "1.0", None, float("nan"), float("inf"), [1.0]])
def test_number_refuses_what_is_not_a_finite_number(value):
    assert "is not a finite number" in refused(fields.number, {"x": value}, "x")


def test_number_bounds_just_inside_and_just_past():
    assert fields.number({"x": 1e-300}, "x", positive=True) == 1e-300
    assert "must be above zero" in refused(fields.number, {"x": 0.0}, "x", positive=True)
    assert fields.number({"x": -2.0}, "x", nonzero=True) == -2.0
    assert "must not be zero" in refused(fields.number, {"x": 0}, "x", nonzero=True)
    assert fields.number({"x": 0.0}, "x", least=0.0) == 0.0
    assert "is below 0" in refused(fields.number, {"x": -1e-12}, "x", least=0)
    assert fields.number({"x": -40}, "x") == -40.0


def test_whole_refuses_fractions_and_bools_and_values_just_outside():
    assert fields.whole({"n": 63}, "n", 0, 63) == 63
    assert "is outside 0 to 63" in refused(fields.whole, {"n": 64}, "n", 0, 63)
    assert "is outside 0 to 63" in refused(fields.whole, {"n": -1}, "n", 0, 63)
    assert "0 is below 1" in refused(fields.whole, {"n": 0}, "n", 1)
    for value in (1.0, True, "2"):
        assert "is not a whole number" in refused(fields.whole, {"n": value}, "n", 0)


def test_load_refuses_a_missing_garbled_or_non_object_file(tmp_path):
    assert "no sizing at" in refused(fields.load, tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"kit": ')
    assert "is not valid JSON" in refused(fields.load, garbled)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    assert "is not a JSON object" in refused(fields.load, listed)
    good = tmp_path / "good.json"
    good.write_text('{"kit": "sky130"}')
    assert fields.load(good) == {"kit": "sky130"}
