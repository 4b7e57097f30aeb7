from kawcap.cells.device import Device, mos

NAME = "phase_sampler"
KITS = ("sky130",)

PORTS = (
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("CLKB", "input"),
    ("INP", "input"),
    ("INN", "input"),
    ("Q", "output"),
)

# A StrongARM latch with a pfet pair, because the stage outputs swing only between VSS and the
# ring's rail, which is under 0.5 V at I_CM at the fast hot corner. It resets with CLKB high (both
# decisions low) and decides while CLKB is low; SET rises when INP is above INN. The internal nodes
# reset through the cross-coupled pfets to about a threshold above VSS, so they need no switches of
# their own. The SR latch behind it is ratioed: a decision pulls one side down against a pfet of
# 0.5 um length, and holds Q through the reset.
DEVICES = (
    # STRONGARM
    Device("mtail", "p", "tail", "TAIL", "CLKB", "VDD", "VDD"),
    Device("mip", "p", "pair", "XN", "INP", "TAIL", "VDD"),
    Device("min", "p", "pair", "XP", "INN", "TAIL", "VDD"),
    Device("mxr", "p", "cross_p", "RESET", "SET", "XN", "VDD"),
    Device("mxs", "p", "cross_p", "SET", "RESET", "XP", "VDD"),
    Device("mnr", "n", "cross_n", "RESET", "SET", "VSS", "VSS"),
    Device("mns", "n", "cross_n", "SET", "RESET", "VSS", "VSS"),
    Device("mcr", "n", "clear", "RESET", "CLKB", "VSS", "VSS"),
    Device("mcs", "n", "clear", "SET", "CLKB", "VSS", "VSS"),

    # SR LATCH
    Device("mset", "n", "write", "QB", "SET", "VSS", "VSS"),
    Device("mrst", "n", "write", "Q", "RESET", "VSS", "VSS"),
    Device("mnq", "n", "hold_n", "Q", "QB", "VSS", "VSS"),
    Device("mpq", "p", "hold_p", "Q", "QB", "VDD", "VDD"),
    Device("mnqb", "n", "hold_n", "QB", "Q", "VSS", "VSS"),
    Device("mpqb", "p", "hold_p", "QB", "Q", "VDD", "VDD"),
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

    def one(name, flip=False):
        return mos(rules, devices[name], sizes, flip, nets=nets)

    # The RESET half mirrors the SET half about the tail, device for device, so that the two
    # decision nodes see the same wiring.
    left = [("mnq", None), ("mrst", None), (None, "mpq"), ("mcr", None), (None, "mxr"), ("mnr", None), (None, "mip")]
    right = [("mnqb", None), ("mset", None), (None, "mpqb"), ("mcs", None), (None, "mxs"), ("mns", None), (None, "min")]
    found = [Slot(n and one(n), p and one(p)) for n, p in left]
    found.append(Slot(None, one("mtail")))
    found += [Slot(n and one(n, True), p and one(p, True)) for n, p in reversed(right)]
    return found


# CLKB falls as the latch starts, and TAIL, XN and XP rise, so CLKB runs between SET and RESET and
# the other three keep away from both.
TRACKS = (["CLKB"], ["XN", "XP"], ["TAIL"], ["Q"], ["SET"], ["RESET"], ["QB"])


def plan(rules, sizing):
    from kawcap.layout.template import Template

    return Template(rules, NAME, slots(rules, sizing["cells"][NAME]), [name for name, _ in PORTS], order=TRACKS)
