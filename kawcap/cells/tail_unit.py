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
# takes its own flavour and length.
DEVICES = (
    # CURRENT SOURCE
    Device("msrc", "p", "source", "MID", "T", "VDD", "VDD", units=True),
    Device("msw", "p", "switch", "RAIL", "ENB", "MID", "VDD", units=True),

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


def generator(kit, sizing, units=None, name=NAME):
    from kawcap.generators.netlist import module

    sizes = sizing["cells"][NAME]
    return module(kit, name, PORTS, DEVICES, sizes, sizes["units"] if units is None else units)


def slots(rules, sizes, units=None, nets=None):
    from kawcap.layout.mos import Slot

    devices = {device.name: device for device in DEVICES}
    units = sizes["units"] if units is None else units

    # CURRENT SOURCES
    # Every second device is mirrored, so neighbours share their common net's side.
    # The sources come first and the switches after them, so that T and the switch gates, which swing
    # rail to rail at the PHI3 edges, take tracks over different parts of the row.
    found = [Slot(p=mos(rules, devices["msrc"], sizes, index % 2 == 1, f"msrc{index}", nets)) for index in range(units)]
    found += [Slot(p=mos(rules, devices["msw"], sizes, index % 2 == 1, f"msw{index}", nets)) for index in range(units)]

    # ENABLE GATE
    found += [
        Slot(mos(rules, devices["mna"], sizes, True, nets=nets), mos(rules, devices["mpa"], sizes, True, nets=nets)),
        Slot(mos(rules, devices["mnb"], sizes, True, nets=nets), mos(rules, devices["mpb"], sizes, nets=nets)),
    ]
    return found


def plan(rules, sizing):
    from kawcap.layout.template import Template

    return Template(rules, NAME, slots(rules, sizing["cells"][NAME]), [name for name, _ in PORTS])
