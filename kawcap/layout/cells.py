import math

from kawcap.layout.floorplan import Floorplan
from kawcap.layout.mos import Mos, Slot


class SizeError(Exception):
    pass


PORTS = {
    "ring_stage": ["VDD", "VSS", "RAIL", "INP", "INN", "OUTP", "OUTN"],
    "tail_unit": ["VDD", "VSS", "T", "PHI3", "TRIM", "RAIL"],
}


# SIZES

def number(value, field):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{field} must be a number of um, not {value!r}")
    return value


def size(rules, sizes, cell, name):
    """(w, l) of one device size in database units, on the kit's grid."""
    field = f"cells.{cell}.{name}"
    entry = sizes.get(name)
    if entry is None:
        raise SizeError(f"{field} is missing")
    if not isinstance(entry, dict):
        raise SizeError(f"{field} must hold w and l")
    result = []
    for key, least in (("w", rules.gate("width_min")), ("l", rules.gate("length_min"))):
        if key not in entry:
            raise SizeError(f"{field}.{key} is missing")
        value = number(entry[key], f"{field}.{key}")
        drawn = round(rules.nm(value) / rules.grid) * rules.grid
        if drawn < least:
            raise SizeError(f"{field}.{key} = {value} um is below the kit minimum of {least * rules.kit['dbu']:g} um")
        result.append(drawn)
    return tuple(result)


def count(sizes, cell, name):
    field = f"cells.{cell}.{name}"
    if name not in sizes:
        raise SizeError(f"{field} is missing")
    value = number(sizes[name], field)
    if value != int(value) or value < 1:
        raise SizeError(f"{field} must be a whole number of at least 1, not {value!r}")
    return int(value)


# CELLS

def ring_stage(rules, sizes):
    driver_n, driver_p, keeper_n, keeper_p = (size(rules, sizes, "ring_stage", name)
                                              for name in ("driver_n", "driver_p", "keeper_n", "keeper_p"))

    def pair(names, drawn, gate, drain, flip=False):
        return Slot(Mos(names[0], "n", *drawn[0], "VSS", gate, drain, flip),
                    Mos(names[1], "p", *drawn[1], "RAIL", gate, drain, flip))

    # Each pair shares its drain column, and each keeper sits beside the driver of its output.
    slots = [
        pair(("mnp", "mpp"), (driver_n, driver_p), "INP", "OUTP"),
        pair(("mknp", "mkpp"), (keeper_n, keeper_p), "OUTN", "OUTP", flip=True),
        pair(("mknn", "mkpn"), (keeper_n, keeper_p), "OUTP", "OUTN"),
        pair(("mnn", "mpn"), (driver_n, driver_p), "INN", "OUTN", flip=True),
    ]
    return Floorplan(rules, "ring_stage", slots, PORTS["ring_stage"], outer={"p": ["RAIL"]}, through=["RAIL"])


def tail_unit(rules, sizes):
    source, switch, gate_n, gate_p = (size(rules, sizes, "tail_unit", name)
                                      for name in ("source", "switch", "gate_n", "gate_p"))
    units = count(sizes, "tail_unit", "units")

    # CURRENT SOURCES
    # Every second unit is mirrored, so neighbouring units share the orientation of their common net.
    slots = []
    for index in range(units):
        mirrored = index % 2 == 1
        pair = [Slot(p=Mos(f"msrc{index}", "p", *source, "VDD", "T", "MID", mirrored)),
                Slot(p=Mos(f"msw{index}", "p", *switch, "MID", "ENB", "RAIL", mirrored))]
        slots += pair[::-1] if mirrored else pair

    # ENABLE GATE
    slots += [
        Slot(Mos("mna", "n", *gate_n, "STACK", "PHI3", "ENB", True),
             Mos("mpa", "p", *gate_p, "VDD", "PHI3", "ENB", True)),
        Slot(Mos("mnb", "n", *gate_n, "VSS", "TRIM", "STACK", True),
             Mos("mpb", "p", *gate_p, "VDD", "TRIM", "ENB")),
    ]
    return Floorplan(rules, "tail_unit", slots, PORTS["tail_unit"])


CELLS = {"ring_stage": ring_stage, "tail_unit": tail_unit}


def generate(request, outdir):
    """Check every size first, then write OUTDIR/CELL.gds for each cell. Returns {cell: (path, width, height)} in um."""
    from kawcap.layout.draw import Rules
    from kawcap.layout.tech import KITS

    kit = request.get("kit") if isinstance(request, dict) else None
    if kit not in KITS:
        raise SizeError(f"kit {kit!r} has no layout table (known: {', '.join(sorted(KITS))})")
    cells = request.get("cells")
    if not isinstance(cells, dict):
        raise SizeError("cells is missing")
    rules = Rules(KITS[kit])
    plans = {}
    for name, generator in CELLS.items():
        if not isinstance(cells.get(name), dict):
            raise SizeError(f"cells.{name} is missing")
        plans[name] = generator(rules, cells[name])

    outdir.mkdir(parents=True, exist_ok=True)
    written = {}
    for name, plan in plans.items():
        canvas = plan.draw()
        path = outdir / f"{name}.gds"
        canvas.write(path)
        box = canvas.cell.bbox()
        written[name] = (path, box.width() * rules.kit["dbu"], box.height() * rules.kit["dbu"])
    return written
