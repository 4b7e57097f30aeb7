from kawcap.cells.device import Capacitor, Device, mos, plates

NAME = "bias"
KITS = ("sky130",)

PORTS = (
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("VB", "inout"),
    ("RAIL", "output"),
)

# The replica is the tail's own device, so VB mirrors the bias density into every tail unit.
# I_CM comes from a series stack of the same device, which divides the unit current by the stack
# length without a long channel of its own. The decoupling capacitor's bottom plate is VDD, so it
# shields VB from the wiring below.
DEVICES = (
    Device("mrep", "p", "replica", "VB", "VB", "VDD", "VDD", units=True),
    Device("micm", "p", "icm", "RAIL", "VB", "VDD", "VDD"),
)

CAPACITORS = (Capacitor("xdec", "decap", "VB", "VDD"),)

UNITS = True
COUNTS = {"stack": (1, 64), "stacks": (1, 8)}
LAID_OUT = True


def ports(sizing):
    return list(PORTS)


def stack(sizes):
    """The I_CM devices, each of the parallel stacks from VDD down to RAIL, with their inner nets."""
    found = []
    for column in range(sizes["stacks"]):
        nets = ["VDD"] + [f"ICM{column}_{index}" for index in range(1, sizes["stack"])] + ["RAIL"]
        found += [Device(f"micm{column}_{index}", "p", "icm", nets[index + 1], "VB", nets[index], "VDD")
                  for index in range(sizes["stack"])]
    return found


def generator(kit, sizing):
    from kawcap.generators.netlist import module

    sizes = sizing["cells"][NAME]
    return module(kit, NAME, PORTS, [DEVICES[0]] + stack(sizes), sizes, sizes["units"], CAPACITORS)


def slots(rules, sizes, nets=None):
    from kawcap.layout.mos import Slot

    replica = DEVICES[0]
    found = [Slot(p=mos(rules, replica, sizes, index % 2 == 1, f"mrep{index}", nets))
             for index in range(sizes["units"])]
    found += [Slot(p=mos(rules, device, sizes, index % 2 == 1, device.name, nets))
              for index, device in enumerate(stack(sizes))]
    return found[::-1]


def capacitors(sizes, nets=None):
    return plates(CAPACITORS, sizes, nets)


def plan(rules, sizing):
    from kawcap.layout.template import Template

    sizes = sizing["cells"][NAME]
    return Template(rules, NAME, slots(rules, sizes), [name for name, _ in PORTS], capacitors=capacitors(sizes))
