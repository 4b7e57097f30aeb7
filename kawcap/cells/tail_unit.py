import math

from kawcap.cells.device import Device, mos

NAME = "tail_unit"

PORTS = (
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("T", "input"),
    ("PHI3", "input"),
    ("TRIM", "input"),
    ("RAIL", "inout"),
)

# The source sits at VDD so that its gate drive is VDD - T. The switch conducts only while PHI3 and
# TRIM are both high (ENB low). A disabled unit leaks through its switch, which is why the switch
# takes its own flavour and length. The switch size is per source unit. The units of one cell share
# one switch, as wide as all of theirs together, in as few fingers as the widest drawable device allows,
# because the extraction keeps every finger as a device of its own.
DEVICES = (
    # CURRENT SOURCE
    Device("msrc", "p", "source", "MID", "T", "VDD", "VDD", units=True),
    Device("msw", "p", "switch", "RAIL", "ENB", "MID", "VDD"),

    # ENABLE GATE
    Device("mpa", "p", "gate_p", "ENB", "PHI3", "VDD", "VDD"),
    Device("mpb", "p", "gate_p", "ENB", "TRIM", "VDD", "VDD"),
    Device("mna", "n", "gate_n", "ENB", "PHI3", "STACK", "VSS"),
    Device("mnb", "n", "gate_n", "STACK", "TRIM", "VSS", "VSS"),
)

UNITS = True
LAID_OUT = True


def ports(sizing):
    return list(PORTS)


def switch_fingers(sizes, units, widest, grid):
    """(fingers, finger width in um) of the switch shared by units sources: the fewest fingers no wider
    than widest, each on the grid and together at least the units' switch width."""
    total = units * sizes["switch"]["w"]
    fingers = max(1, math.ceil(total / widest - 1e-9))
    width = math.ceil(total / fingers / grid - 1e-9) * grid
    return fingers, round(width, 6)


def shared(sizes, fingers_width):
    fingers, width = fingers_width
    return {**sizes, "switch": {**sizes["switch"], "w": width}}, fingers


def generator(kit, sizing, units=None, name=NAME):
    from kawcap.generators.netlist import module

    sizes = sizing["cells"][NAME]
    units = sizes["units"] if units is None else units
    drawn, fingers = shared(sizes, switch_fingers(sizes, units, kit.w_max_um, kit.grid_um))
    return module(kit, name, PORTS, DEVICES, drawn, units, counts={"msw": fingers})


def slots(rules, sizes, units=None, nets=None):
    from kawcap.layout.mos import Slot

    devices = {device.name: device for device in DEVICES}
    units = sizes["units"] if units is None else units
    kit = rules.kit
    drawn, fingers = shared(sizes, switch_fingers(sizes, units, kit["tap_reach"] - kit["tap_clearance"],
                                                  kit["grid"]))

    # CURRENT SOURCES
    # Every second device is mirrored, so neighbours share their common net's side.
    # The sources come first and the switch after them, so that T and the switch gate, which swings
    # rail to rail at the PHI3 edges, take tracks over different parts of the row.
    found = [Slot(p=mos(rules, devices["msrc"], drawn, index % 2 == 1, f"msrc{index}", nets)) for index in range(units)]
    found += [Slot(p=mos(rules, devices["msw"], drawn, (units + index) % 2 == 1, f"msw{index}", nets))
              for index in range(fingers)]

    # ENABLE GATE
    found += [
        Slot(mos(rules, devices["mna"], drawn, True, nets=nets), mos(rules, devices["mpa"], drawn, True, nets=nets)),
        Slot(mos(rules, devices["mnb"], drawn, True, nets=nets), mos(rules, devices["mpb"], drawn, nets=nets)),
    ]
    return found


def plan(rules, sizing):
    from kawcap.layout.template import Template

    return Template(rules, NAME, slots(rules, sizing["cells"][NAME]), [name for name, _ in PORTS])
