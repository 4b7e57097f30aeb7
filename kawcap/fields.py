import json
import math
from pathlib import Path


class FieldError(ValueError):
    pass


def load(path, what="sizing", writer="kawcap size"):
    """A JSON object from a file, refused when missing, garbled or not an object."""
    path = Path(path)
    if not path.is_file():
        raise FieldError(f"no {what} at {path} ({writer} writes it)")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FieldError(f"{what} {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise FieldError(f"{what} {path} is not a JSON object")
    return data


def field(data, path, what="sizing"):
    value = data
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise FieldError(f"{what}: {path}: missing field")
        value = value[key]
    return value


def number(data, path, least=None, positive=False, nonzero=False, what="sizing"):
    value = field(data, path, what)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FieldError(f"{what}: {path}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise FieldError(f"{what}: {path}: {value!r} must be above zero")
    if nonzero and value == 0:
        raise FieldError(f"{what}: {path}: must not be zero")
    if least is not None and value < least:
        raise FieldError(f"{what}: {path}: {value!r} is below {least}")
    return float(value)


def whole(data, path, least, greatest=None, what="sizing"):
    value = field(data, path, what)
    if isinstance(value, bool) or not isinstance(value, int):
        raise FieldError(f"{what}: {path}: {value!r} is not a whole number")
    if greatest is None and value < least:
        raise FieldError(f"{what}: {path}: {value} is below {least}")
    if greatest is not None and not least <= value <= greatest:
        raise FieldError(f"{what}: {path}: {value} is outside {least} to {greatest}")
    return value
