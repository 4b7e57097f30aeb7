import re
from pathlib import Path

# One grid step of either kit, in um
TOLERANCE_UM = 0.005

_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(u)?$")


class CircuitError(ValueError):
    pass


def _value(text, where):
    match = _VALUE.match(text.strip("'\""))
    if not match:
        raise CircuitError(f"{where}: unparsed value {text!r}")
    return float(match.group(1))


def _lines(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise CircuitError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def devices(path, cell):
    """MOS devices of one subcircuit: (name, drain, gate, source, bulk, model, parameters)."""
    path = Path(path)
    if not path.is_file():
        raise CircuitError(f"no netlist at {path}")
    found, inside = [], False
    for line in _lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            if inside:
                return found
            continue
        if not inside or keyword[0] not in "xm":
            continue
        positional = [word for word in words if "=" not in word]
        if len(positional) < 6:
            raise CircuitError(f"{path}: {cell}: device line {line!r} has fewer than four nets and a model")
        parameters = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        found.append((positional[0], *positional[1:6], parameters))
    raise CircuitError(f"{path}: no subcircuit {cell}" if not inside else f"{path}: {cell} has no .ends")


def tail_source(path, cell="tail_unit", gate="T"):
    """Width (summed over devices and multipliers) and length of the devices whose gate is T."""
    widths, lengths = 0.0, set()
    for name, _, net, _, _, _, parameters in devices(path, cell):
        if net.upper() != gate.upper():
            continue
        where = f"{path}: {cell}: {name}"
        for key in ("w", "l"):
            if key not in parameters:
                raise CircuitError(f"{where}: no {key}")
        count = 1.0
        for key in ("m", "mult"):
            if key in parameters:
                count *= _value(parameters[key], where)
        widths += _value(parameters["w"], where) * count
        lengths.add(round(_value(parameters["l"], where), 4))
    if not widths:
        raise CircuitError(f"{path}: {cell}: no device has its gate on {gate}")
    if len(lengths) != 1:
        raise CircuitError(f"{path}: {cell}: devices on {gate} have lengths {sorted(lengths)}")
    return widths, lengths.pop()


def check_tail(sizing, path):
    """The netlist's tail source must be the one whose gain the sizing predicts."""
    try:
        unit = sizing["cells"]["tail_unit"]
        expected, drawn_length = float(unit["source"]["w"]) * int(unit["units"]), float(unit["source"]["l"])
    except (KeyError, TypeError, ValueError):
        raise CircuitError("sizing: cells.tail_unit: no source width, length and units") from None
    width, length = tail_source(path)
    if abs(width - expected) > TOLERANCE_UM or abs(length - drawn_length) > TOLERANCE_UM:
        raise CircuitError(f"{path}: tail source {width:g}/{length:g} um, the sizing's is "
                           f"{expected:g}/{drawn_length:g} um")
    return width, length
