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
    "vco": {
        "stages": (int, 3, 31),
        "window_cycles": (int, 0, 8),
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

CELL_DEVICES = {
    "ring_stage": ("driver_n", "driver_p", "keeper_n", "keeper_p"),
    "tail_unit": ("source", "switch", "gate_n", "gate_p"),
}

W_MAX_UM = 100.0
L_MAX_UM = 20.0
UNITS_MAX = 256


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


def _sizes(data, kit_names):
    sizes = _table(data.get("sizes", {}), "sizes")
    result = {}
    for kit_name, cells in sizes.items():
        if kit_name not in kit_names:
            raise DescriptionError(f"sizes.{kit_name}: kit is not in kits")
        kit = kits.get(kit_name)
        cells = _table(cells, f"sizes.{kit_name}")
        _no_extra(cells, CELL_DEVICES, f"sizes.{kit_name}")
        result[kit_name] = {}
        for cell, devices in CELL_DEVICES.items():
            where = f"sizes.{kit_name}.{cell}"
            if cell not in cells:
                raise DescriptionError(f"{where}: missing field")
            table = _table(cells[cell], where)
            known = devices + (("units",) if cell == "tail_unit" else ())
            _no_extra(table, known, where)
            entry = {}
            for device in devices:
                name = f"{where}.{device}"
                if device not in table:
                    raise DescriptionError(f"{name}: missing field")
                size = _table(table[device], name)
                _no_extra(size, ("w", "l"), name)
                for key in ("w", "l"):
                    if key not in size:
                        raise DescriptionError(f"{name}.{key}: missing field")
                entry[device] = {
                    "w": _ranged(size["w"], float, kit.w_min_um, W_MAX_UM, f"{name}.w"),
                    "l": _ranged(size["l"], float, kit.l_min_um, L_MAX_UM, f"{name}.l"),
                }
            if cell == "tail_unit":
                if "units" not in table:
                    raise DescriptionError(f"{where}.units: missing field")
                entry["units"] = _ranged(table["units"], int, 1, UNITS_MAX, f"{where}.units")
            result[kit_name][cell] = entry
    return result


def _consistent(fields):
    sensor, timing, environment = fields["sensor"], fields["timing"], fields["environment"]
    if sensor["c_sense_min_pf"] >= sensor["c_sense_max_pf"]:
        raise DescriptionError("sensor.c_sense_max_pf: must exceed sensor.c_sense_min_pf")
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

    known = ("kits", "sizes", *FIELDS)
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
    return {"kits": list(kit_names), **fields, "sizes": _sizes(data, kit_names)}


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DescriptionError(f"{path}: {error.strerror}") from None
    return parse(text)
