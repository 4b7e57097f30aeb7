from kawcap.cells.device import Capacitor, Device, mos, plates

NAME = "level_shifter"
KITS = ("sky130",)

PORTS = (
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("PHI3", "input"),
    ("VCM", "input"),
    ("VIN", "input"),
    ("VB", "inout"),
    ("T", "inout"),
    ("EN", "output"),
)

# EN enables the tail units two gates after PHI3 rises, through a driver strong enough for the
# whole tail and its wiring. PD, two slow gates later, releases the
# non-overlapping pair: B (plate to VCM) falls, BD (T held at VB) falls after it, and only then A
# connects the plate to VIN. When PHI3 falls, EN stops the tail first, A lets go of VIN, B returns
# the plate to VCM and BD holds T again, so T gives back no charge that depends on the residue.
DEVICES = (
    # EN
    Device("mn1", "n", "logic_n", "P1B", "PHI3", "VSS", "VSS"),
    Device("mp1", "p", "logic_p", "P1B", "PHI3", "VDD", "VDD"),
    Device("mn2", "n", "driver_n", "EN", "P1B", "VSS", "VSS"),
    Device("mp2", "p", "driver_p", "EN", "P1B", "VDD", "VDD"),

    # DELAY
    Device("mn3", "n", "delay_n", "PDB", "EN", "VSS", "VSS"),
    Device("mp3", "p", "delay_p", "PDB", "EN", "VDD", "VDD"),
    Device("mn4", "n", "delay_n", "PD", "PDB", "VSS", "VSS"),
    Device("mp4", "p", "delay_p", "PD", "PDB", "VDD", "VDD"),

    # NON-OVERLAP
    Device("mna1", "n", "logic_n", "A", "PDB", "VSS", "VSS"),
    Device("mna2", "n", "logic_n", "A", "BD", "VSS", "VSS"),
    Device("mpa1", "p", "nor_p", "NA", "PDB", "VDD", "VDD"),
    Device("mpa2", "p", "nor_p", "A", "BD", "NA", "VDD"),
    Device("mnb1", "n", "logic_n", "B", "PD", "VSS", "VSS"),
    Device("mnb2", "n", "logic_n", "B", "AD", "VSS", "VSS"),
    Device("mpb1", "p", "nor_p", "NB", "PD", "VDD", "VDD"),
    Device("mpb2", "p", "nor_p", "B", "AD", "NB", "VDD"),
    Device("mna3", "n", "logic_n", "AB", "A", "VSS", "VSS"),
    Device("mpa3", "p", "logic_p", "AB", "A", "VDD", "VDD"),
    Device("mna4", "n", "logic_n", "AD", "AB", "VSS", "VSS"),
    Device("mpa4", "p", "logic_p", "AD", "AB", "VDD", "VDD"),
    Device("mnb3", "n", "logic_n", "BB", "B", "VSS", "VSS"),
    Device("mpb3", "p", "logic_p", "BB", "B", "VDD", "VDD"),
    Device("mnb4", "n", "logic_n", "BD", "BB", "VSS", "VSS"),
    Device("mpb4", "p", "logic_p", "BD", "BB", "VDD", "VDD"),

    # SWITCHES
    Device("mnin", "n", "input_n", "PLATE", "A", "VIN", "VSS"),
    Device("mpin", "p", "input_p", "PLATE", "AB", "VIN", "VDD"),
    Device("mncm", "n", "precharge_n", "PLATE", "B", "VCM", "VSS"),
    Device("mpcm", "p", "precharge_p", "PLATE", "BB", "VCM", "VDD"),
    Device("mhold", "n", "hold_n", "T", "BD", "VB", "VSS"),
)

CAPACITORS = (Capacitor("xcf", "c_f", "T", "PLATE"),)

UNITS = False
LAID_OUT = True


def ports(sizing):
    return list(PORTS)


def generator(kit, sizing):
    from kawcap.generators.netlist import module

    return module(kit, NAME, PORTS, DEVICES, sizing["cells"][NAME], capacitors=CAPACITORS)


def slots(rules, sizes, nets=None):
    from kawcap.layout.mos import Slot

    devices = {device.name: device for device in DEVICES}

    def pair(n, p, flip=False):
        return Slot(mos(rules, devices[n], sizes, flip, n, nets),
                    mos(rules, devices[p], sizes, flip, p, nets))

    return [
        pair("mn1", "mp1"), pair("mn2", "mp2", True), pair("mn3", "mp3"), pair("mn4", "mp4", True),
        pair("mna1", "mpa1"), pair("mna2", "mpa2", True), pair("mna3", "mpa3"), pair("mna4", "mpa4", True),
        pair("mnb1", "mpb1"), pair("mnb2", "mpb2", True), pair("mnb3", "mpb3"), pair("mnb4", "mpb4", True),
        pair("mnin", "mpin"), pair("mncm", "mpcm", True),
        Slot(mos(rules, devices["mhold"], sizes, False, "mhold", nets)),
    ]


def capacitors(sizes, nets=None):
    return plates(CAPACITORS, sizes, nets)


def plan(rules, sizing):
    from kawcap.layout.template import Template

    sizes = sizing["cells"][NAME]
    return Template(rules, NAME, slots(rules, sizes), [name for name, _ in PORTS],
                    capacitors=capacitors(sizes))
