import json
import math
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from kawcap import kits
from kawcap.cells import (bias, cycle_counter, level_shifter, phase_sampler, restorer, ring_check,
                          ring_core, ring_stage, tail_unit)


class SizeError(ValueError):
    pass


CELLS = {cell.NAME: cell for cell in (ring_stage, tail_unit, ring_check, bias, level_shifter, restorer, ring_core,
                                      phase_sampler, cycle_counter)}
TRIM_BITS_MAX = 10
CAPACITOR_SIDE_UM = (2.0, 400.0)


def drawn_on(name, kit_name):
    """Whether a cell belongs to a kit's build. Cells without KITS belong to every kit."""
    return kit_name in getattr(CELLS[name], "KITS", (kit_name,))


def sized(kit_name):
    return [name for name, cell in CELLS.items()
            if (cell.DEVICES or getattr(cell, "CAPACITORS", ())) and drawn_on(name, kit_name)]


def built(kit_name):
    return [name for name in CELLS if drawn_on(name, kit_name)]


def ports(name, sizing):
    return [port for port, _ in CELLS[name].ports(sizing)]


def laid_out(kit_name="sky130"):
    return [name for name, cell in CELLS.items() if cell.LAID_OUT and drawn_on(name, kit_name)]


# SIZES

def _table(value, field):
    if not isinstance(value, dict):
        raise SizeError(f"{field} must be a table")
    return value


def _known(table, keys, field):
    extra = sorted(set(table) - set(keys))
    if extra:
        raise SizeError(f"{field}.{extra[0]} is not a known field")


def _number(table, key, field):
    if key not in table:
        raise SizeError(f"{field} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{field} must be a finite number, not {value!r}")
    return value


def _count(table, key, field, least, greatest):
    value = _number(table, key, field)
    if value != int(value) or not least <= value <= greatest:
        raise SizeError(f"{field} must be a whole number from {least} to {greatest}, not {value!r}")
    return int(value)


def snap(value, grid):
    """The nearest grid point, half a step rounding away from zero."""
    steps = (Decimal(repr(value)) / Decimal(repr(grid))).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return float(steps * Decimal(repr(grid)))


def _dimension(kit, entry, key, field, flavour=""):
    value = _number(entry, key, field)
    least = {"w": kit.w_min_um, "l": kit.l_min(flavour)}[key]
    greatest = {"w": kit.w_max_um, "l": kit.l_max_um}[key]
    if value < least:
        raise SizeError(f"{field} = {value:g} um is below the kit minimum of {least:g} um")
    if value > greatest:
        reason = (f"the widest device the {kit.name} layout can draw within "
                  f"{kit.layout['tap_reach']:g} um of its tap" if key == "w" and kit.layout else f"the {kit.name} limit")
        raise SizeError(f"{field} = {value:g} um is above {greatest:g} um, {reason}")
    return max(least, min(greatest, snap(value, kit.grid_um)))


def _side(kit, entry, key, field):
    value = _number(entry, key, field)
    least, greatest = CAPACITOR_SIDE_UM
    if not least <= value <= greatest:
        raise SizeError(f"{field} = {value:g} um is outside {least:g} to {greatest:g} um")
    return snap(value, kit.grid_um)


def _cell(kit, name, table):
    cell = CELLS[name]
    where = f"cells.{name}"
    table = _table(table, where)
    sizes = {}
    for entry in getattr(cell, "CAPACITORS", ()):
        field = f"{where}.{entry.size}"
        if entry.size not in table:
            raise SizeError(f"{field} is missing")
        size = _table(table[entry.size], field)
        _known(size, ("w", "l"), field)
        sizes[entry.size] = {"w": _side(kit, size, "w", f"{field}.w"), "l": _side(kit, size, "l", f"{field}.l")}
    for entry in cell.DEVICES:
        if entry.size in sizes:
            continue
        field = f"{where}.{entry.size}"
        if entry.size not in table:
            raise SizeError(f"{field} is missing")
        size = _table(table[entry.size], field)
        _known(size, ("w", "l", "flavour"), field)
        flavour = size.get("flavour", "nmos" if entry.kind == "n" else "pmos")
        if not isinstance(flavour, str):
            raise SizeError(f"{field}.flavour must be a flavour name, not {flavour!r}")
        try:
            kit.flavour(flavour, entry.kind, f"{field}.flavour")
        except kits.KitError as error:
            raise SizeError(str(error)) from None
        sizes[entry.size] = {"w": _dimension(kit, size, "w", f"{field}.w"),
                             "l": _dimension(kit, size, "l", f"{field}.l", flavour), "flavour": flavour}
    known = list(sizes)
    if cell.UNITS:
        sizes["units"] = _count(table, "units", f"{where}.units", 1, kit.units_max)
        known.append("units")
    for key, (least, greatest) in getattr(cell, "COUNTS", {}).items():
        sizes[key] = _count(table, key, f"{where}.{key}", least, greatest)
        known.append(key)
    _known(table, known, where)
    return sizes


def check(data):
    """The checked sizing: each device size snapped to the kit's grid, with its flavour named.
    Reading the result again gives the same sizing."""
    data = _table(data, "the sizing")
    if "kit" not in data:
        raise SizeError("kit is missing")
    if not isinstance(data["kit"], str):
        raise SizeError(f"kit must be a kit name, not {data['kit']!r}")
    try:
        kit = kits.get(data["kit"])
    except kits.KitError as error:
        raise SizeError(f"kit: {error}") from None

    if "cells" not in data:
        raise SizeError("cells is missing")
    found = _table(data["cells"], "cells")
    names = sized(kit.name)
    _known(found, names, "cells")
    for name in names:
        if name not in found:
            raise SizeError(f"cells.{name} is missing")
    checked = {name: _cell(kit, name, found[name]) for name in names}

    if "trim" not in data:
        raise SizeError("trim is missing")
    trim = _table(data["trim"], "trim")
    trim = {"bits": _count(trim, "bits", "trim.bits", 1, TRIM_BITS_MAX),
            "base_units": _count(trim, "base_units", "trim.base_units", 1, kit.units_max)}
    return {"kit": kit.name, "cells": checked, "trim": trim}


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SizeError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise SizeError(f"cannot read {path}: {error}") from None
    return check(data)


def dump(sizing, path):
    Path(path).write_text(json.dumps(sizing, indent=2) + "\n")
