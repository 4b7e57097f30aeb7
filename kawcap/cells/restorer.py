from kawcap.cells.device import Device, mos

NAME = "restorer"
KITS = ("sky130",)

PORTS = (
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("VB", "input"),
    ("EN", "input"),
    ("INP", "input"),
    ("INN", "input"),
    ("CKA", "output"),
    ("CKB", "output"),
)

# A pfet pair compares the two stage outputs, which swing only between VSS and the ring's rail,
# so it works from the lowest I_CM rail. While EN is high the boost sources add tail current, so
# the comparator keeps up with the ring at the top code in phi3. At the top code at ff_hot DN peaks
# near half of VDD, so the first inverter's nfet is the stronger one, which lowers its threshold.
# CKA rises with INP.
DEVICES = (
    # TAIL
    Device("mtail", "p", "tail", "TAIL", "VB", "VDD", "VDD", units=True),
    Device("mbsw", "p", "boost_switch", "BOOST", "ENB", "VDD", "VDD"),
    Device("mbst", "p", "tail", "TAIL", "VB", "BOOST", "VDD"),
    Device("mne", "n", "logic_n", "ENB", "EN", "VSS", "VSS"),
    Device("mpe", "p", "logic_p", "ENB", "EN", "VDD", "VDD"),

    # COMPARATOR
    Device("mip", "p", "pair", "DP", "INP", "TAIL", "VDD"),
    Device("min", "p", "pair", "DN", "INN", "TAIL", "VDD"),
    Device("mld", "n", "load", "DP", "DP", "VSS", "VSS"),
    Device("mlo", "n", "load", "DN", "DP", "VSS", "VSS"),

    # OUTPUT
    Device("mn5", "n", "skew_n", "CKB", "DN", "VSS", "VSS"),
    Device("mp5", "p", "logic_p", "CKB", "DN", "VDD", "VDD"),
    Device("mn6", "n", "logic_n", "CKA", "CKB", "VSS", "VSS"),
    Device("mp6", "p", "logic_p", "CKA", "CKB", "VDD", "VDD"),
)

UNITS = True
COUNTS = {"boost": (1, 64)}
LAID_OUT = True


def ports(sizing):
    return list(PORTS)


def generator(kit, sizing):
    from kawcap.generators.netlist import module

    sizes = sizing["cells"][NAME]
    return module(kit, NAME, PORTS, DEVICES, sizes, sizes["units"], counts={"mbst": sizes["boost"]})


def slots(rules, sizes, nets=None):
    from kawcap.layout.mos import Slot

    devices = {device.name: device for device in DEVICES}

    def one(name, flip=False, suffix=""):
        return mos(rules, devices[name], sizes, flip, name + suffix, nets)

    found = [Slot(p=one("mtail", index % 2 == 1, str(index))) for index in range(sizes["units"])]
    found += [Slot(p=one("mbsw"))]
    found += [Slot(p=one("mbst", index % 2 == 0, str(index))) for index in range(sizes["boost"])]
    found += [
        Slot(one("mne"), one("mpe")),
        Slot(one("mld"), one("mip")), Slot(one("mlo", True), one("min", True)),
        Slot(one("mn5"), one("mp5")), Slot(one("mn6", True), one("mp6", True)),
    ]
    return found


def plan(rules, sizing):
    from kawcap.layout.template import Template

    return Template(rules, NAME, slots(rules, sizing["cells"][NAME]), [name for name, _ in PORTS])
