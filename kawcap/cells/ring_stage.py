from kawcap.cells.device import Device, mos

NAME = "ring_stage"

PORTS = (
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("RAIL", "inout"),
    ("INP", "input"),
    ("INN", "input"),
    ("OUTP", "output"),
    ("OUTN", "output"),
)

# The drivers invert INP to OUTP and INN to OUTN, so seven stages in a plain loop oscillate.
# The keepers are a weak cross-coupled pair on the same tail rail and hold the two outputs complementary.
DEVICES = (
    # DRIVERS
    Device("mnp", "n", "driver_n", "OUTP", "INP", "VSS", "VSS"),
    Device("mpp", "p", "driver_p", "OUTP", "INP", "RAIL", "VDD"),
    Device("mnn", "n", "driver_n", "OUTN", "INN", "VSS", "VSS"),
    Device("mpn", "p", "driver_p", "OUTN", "INN", "RAIL", "VDD"),

    # KEEPERS
    Device("mknp", "n", "keeper_n", "OUTP", "OUTN", "VSS", "VSS"),
    Device("mkpp", "p", "keeper_p", "OUTP", "OUTN", "RAIL", "VDD"),
    Device("mknn", "n", "keeper_n", "OUTN", "OUTP", "VSS", "VSS"),
    Device("mkpn", "p", "keeper_p", "OUTN", "OUTP", "RAIL", "VDD"),
)

UNITS = False
LAID_OUT = True


def ports(sizing):
    return list(PORTS)


def generator(kit, sizing):
    from kawcap.generators.netlist import module

    return module(kit, NAME, PORTS, DEVICES, sizing["cells"][NAME])


def slots(rules, sizes, nets=None):
    from kawcap.layout.mos import Slot

    devices = {device.name: device for device in DEVICES}

    def pair(n, p, flip=False):
        return Slot(mos(rules, devices[n], sizes, flip, nets=nets), mos(rules, devices[p], sizes, flip, nets=nets))

    # Each pair shares its drain column, and each keeper sits beside the driver of its output.
    return [
        pair("mnp", "mpp"),
        pair("mknp", "mkpp", flip=True),
        pair("mknn", "mkpn"),
        pair("mnn", "mpn", flip=True),
    ]


def plan(rules, sizing):
    from kawcap.layout.template import Template

    return Template(rules, NAME, slots(rules, sizing["cells"][NAME]), [name for name, _ in PORTS],
                    outer={"p": ["RAIL"]}, through=["RAIL"])
