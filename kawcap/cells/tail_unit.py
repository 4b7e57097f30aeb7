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


def plan(rules, sizing):
    from kawcap.layout.mos import Slot
    from kawcap.layout.template import Template

    sizes = sizing["cells"][NAME]
    devices = {device.name: device for device in DEVICES}

    # CURRENT SOURCES
    # Every second unit is mirrored, so neighbouring units share the orientation of their common net.
    slots = []
    for index in range(sizes["units"]):
        mirrored = index % 2 == 1
        pair = [Slot(p=mos(rules, devices["msrc"], sizes, mirrored, f"msrc{index}")),
                Slot(p=mos(rules, devices["msw"], sizes, mirrored, f"msw{index}"))]
        slots += pair[::-1] if mirrored else pair

    # ENABLE GATE
    slots += [
        Slot(mos(rules, devices["mna"], sizes, True), mos(rules, devices["mpa"], sizes, True)),
        Slot(mos(rules, devices["mnb"], sizes, True), mos(rules, devices["mpb"], sizes)),
    ]
    return Template(rules, NAME, slots, [name for name, _ in PORTS])
