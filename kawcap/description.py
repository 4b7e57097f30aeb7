import tomllib
from pathlib import Path

from kawcap import kits


class DescriptionError(ValueError):
    pass


# field: (type, least, greatest)
FIELDS = {
    "sensor": {
        "c_sense_min_pf": (float, 0.0, 1000.0),
        "c_sense_max_pf": (float, 0.01, 1000.0),
        "c_ref_pf": (float, 0.0, 1000.0),
    },
    "timing": {
        "sample_rate_mhz": (float, 0.01, 100.0),
        "osr": (int, 1, 1024),
        "phi1_ns": (float, 1.0, 100000.0),
        "phi2_ns": (float, 1.0, 100000.0),
        "phi3_ns": (float, 1.0, 100000.0),
        "gaps_ns": (float, 0.0, 100000.0),
    },
    "sar": {
        "bits": (int, 4, 14),
        "comparator_offset_mv": (float, 0.0, 100.0),
    },
    "resolution": {
        "snr_db": (float, 20.0, 120.0),
        "range_pf": (float, 0.01, 1000.0),
        "quantization_share": (float, 0.01, 1.0),
    },
    "vco": {
        "stages": (int, 3, 31),
        "window_offset": (int, 1, 4),
        "icm_levels": (float, 0.0, 100.0),
        "margin_levels": (float, 0.0, 10.0),
        "trim_bits": (int, 1, 10),
        "prediction_error_pct": (float, 0.0, 100.0),
    },
    "calibration": {
        "lfsr_stages": (int, 2, 64),
    },
    "environment": {
        "temp_min_c": (float, -273.0, 200.0),
        "temp_max_c": (float, -273.0, 200.0),
        "supply_tolerance_pct": (float, 0.0, 50.0),
        "bias_tolerance_pct": (float, 0.0, 50.0),
    },
}


def _number(value, kind, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DescriptionError(f"{name}: expected a number, got {value!r}")
    if kind is int:
        if isinstance(value, float) and not value.is_integer():
            raise DescriptionError(f"{name}: expected a whole number, got {value!r}")
        return int(value)
    return float(value)


def _ranged(value, kind, least, greatest, name):
    value = _number(value, kind, name)
    if not least <= value <= greatest:
        raise DescriptionError(f"{name}: {value} is out of range [{least}, {greatest}]")
    return value


def _table(data, name):
    if not isinstance(data, dict):
        raise DescriptionError(f"{name}: expected a table")
    return data


def _no_extra(data, known, name):
    extra = sorted(set(data) - set(known))
    if extra:
        where = f"{name}." if name else ""
        raise DescriptionError(f"{where}{extra[0]}: unknown field")


def _fields(data):
    result = {}
    for section, fields in FIELDS.items():
        if section not in data:
            raise DescriptionError(f"{section}: missing field")
        table = _table(data[section], section)
        _no_extra(table, fields, section)
        result[section] = {}
        for field, (kind, least, greatest) in fields.items():
            name = f"{section}.{field}"
            if field not in table:
                raise DescriptionError(f"{name}: missing field")
            result[section][field] = _ranged(table[field], kind, least, greatest, name)
    return result


def _consistent(fields):
    sensor, timing, environment = fields["sensor"], fields["timing"], fields["environment"]
    if sensor["c_sense_min_pf"] >= sensor["c_sense_max_pf"]:
        raise DescriptionError("sensor.c_sense_max_pf: must exceed sensor.c_sense_min_pf")
    if fields["resolution"]["range_pf"] > sensor["c_sense_max_pf"] - sensor["c_sense_min_pf"]:
        raise DescriptionError("resolution.range_pf: must lie within the sensing range")
    if environment["temp_min_c"] >= environment["temp_max_c"]:
        raise DescriptionError("environment.temp_max_c: must exceed environment.temp_min_c")
    period_ns = 1000.0 / timing["sample_rate_mhz"]
    used_ns = sum(timing[key] for key in ("phi1_ns", "phi2_ns", "phi3_ns", "gaps_ns"))
    if used_ns > period_ns * (1 + 1e-3):
        raise DescriptionError(
            f"timing.sample_rate_mhz: the phases and gaps take {used_ns:g} ns, "
            f"more than the {period_ns:.1f} ns period")


def parse(text):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"not valid TOML: {error}") from None

    known = ("kits", *FIELDS)
    _no_extra(data, known, "")
    if "kits" not in data:
        raise DescriptionError("kits: missing field")
    kit_names = data["kits"]
    if not isinstance(kit_names, list) or not kit_names:
        raise DescriptionError("kits: expected a list of kit names")
    for name in kit_names:
        if not isinstance(name, str):
            raise DescriptionError(f"kits: {name!r} is not a kit name")
        try:
            kits.get(name)
        except kits.KitError as error:
            raise DescriptionError(f"kits: {error}") from None

    fields = _fields(data)
    _consistent(fields)
    return {"kits": list(kit_names), **fields}


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DescriptionError(f"{path}: {error.strerror}") from None
    return parse(text)
