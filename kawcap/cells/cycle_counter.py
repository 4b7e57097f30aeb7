from kawcap.cells.device import Device, mos

NAME = "cycle_counter"
KITS = ("sky130",)
COUNTS = {"bits": (1, 4)}


def clocked(name, source, out, on, off):
    """An inverter from source to out that drives only while on is high and off is low."""
    return (
        Device(f"mp{name}", "p", "logic_p", f"PF{name}", source, "VDD", "VDD"),
        Device(f"mpc{name}", "p", "logic_p", out, off, f"PF{name}", "VDD"),
        Device(f"mnc{name}", "n", "logic_n", out, on, f"NF{name}", "VSS"),
        Device(f"mn{name}", "n", "logic_n", f"NF{name}", source, "VSS", "VSS"),
    )


def bit_devices(bit):
    """One toggle stage of counter A and its bit of register B.

    A master-slave flip-flop whose D is its own output through the master's clocked inverter, so it
    toggles as CK rises. Every latch is static, with a clocked inverter as its feedback, because at
    125 C an I_CM half period is longer than a dynamic node holds, and a ratioed keeper that a pfet
    must overcome did not let the latch be written at ss_cold. A{bit} is the slave's output. The
    next stage toggles as A{bit} rises, so the complement of A counts up. B{bit} is the node that a
    transmission gate writes from A while CKA is low, and it holds from CKA rising.
    """
    ck, ckn = ("CKAP", "CKAN") if bit == 0 else (f"A{bit - 1}", f"S{bit - 1}")
    a, s, m, mb = f"A{bit}", f"S{bit}", f"M{bit}", f"MB{bit}"
    b, bb = f"B{bit}", f"BB{bit}"
    return (
        # MASTER
        *clocked(f"d{bit}", a, m, ckn, ck),
        Device(f"mnmi{bit}", "n", "drive_n", mb, m, "VSS", "VSS"),
        Device(f"mpmi{bit}", "p", "drive_p", mb, m, "VDD", "VDD"),
        *clocked(f"m{bit}", mb, m, ck, ckn),

        # SLAVE
        Device(f"mnt{bit}", "n", "drive_n", s, ck, mb, "VSS"),
        Device(f"mpt{bit}", "p", "drive_p", s, ckn, mb, "VDD"),
        Device(f"mnsi{bit}", "n", "drive_n", a, s, "VSS", "VSS"),
        Device(f"mpsi{bit}", "p", "drive_p", a, s, "VDD", "VDD"),
        *clocked(f"s{bit}", a, s, ckn, ck),

        # REGISTER B
        Device(f"mntb{bit}", "n", "logic_n", b, "CKB", a, "VSS"),
        Device(f"mptb{bit}", "p", "logic_p", b, "CKA", a, "VDD"),
        Device(f"mnbi{bit}", "n", "logic_n", bb, b, "VSS", "VSS"),
        Device(f"mpbi{bit}", "p", "logic_p", bb, b, "VDD", "VDD"),
        *clocked(f"b{bit}", bb, b, "CKA", "CKB"),
    )


# The first stage runs on CKA buffered twice, CKAN leading CKAP by an inverter. Register B closes
# on CKB and CKA themselves, which lead the first stage's toggle by two inverters or more; CKB
# leads CKA by the restorer's last inverter.
CLOCK = (
    Device("mnck", "n", "drive_n", "CKAN", "CKA", "VSS", "VSS"),
    Device("mpck", "p", "drive_p", "CKAN", "CKA", "VDD", "VDD"),
    Device("mnckp", "n", "drive_n", "CKAP", "CKAN", "VSS", "VSS"),
    Device("mpckp", "p", "drive_p", "CKAP", "CKAN", "VDD", "VDD"),
)

# COUNT LATCHES
# Clocked inverters follow A and B while CLK is low and hold from CLK rising until it falls, so CA
# and CB are read while CLK is high and count up. They hold dynamically, which a sample clock's high
# half allows at 125 C with the clocked devices of longer channel. CLKB also clocks the phase samplers.
SAMPLE_CLOCK = (
    Device("mnclk", "n", "clock_n", "CLKB", "CLK", "VSS", "VSS"),
    Device("mpclk", "p", "clock_p", "CLKB", "CLK", "VDD", "VDD"),
)


def latch_devices(name, source, out):
    return (
        Device(f"mpd{name}", "p", "logic_p", f"P{name}", source, "VDD", "VDD"),
        Device(f"mpc{name}", "p", "gate_p", out, "CLK", f"P{name}", "VDD"),
        Device(f"mnc{name}", "n", "gate_n", out, "CLKB", f"N{name}", "VSS"),
        Device(f"mnd{name}", "n", "logic_n", f"N{name}", source, "VSS", "VSS"),
    )


DEVICES = CLOCK + bit_devices(0) + SAMPLE_CLOCK + latch_devices("ca0", "A0", "CA0")
UNITS = False
LAID_OUT = True


def ports(sizing):
    bits = sizing["cells"][NAME]["bits"]
    found = [("VDD", "inout"), ("VSS", "inout"), ("CKA", "input"), ("CKB", "input"), ("CLK", "input"),
             ("CLKB", "output")]
    found += [(f"CA{bit}", "output") for bit in range(bits)]
    found += [(f"CB{bit}", "output") for bit in range(bits)]
    found += [(f"A{bit}", "output") for bit in range(bits)]
    found += [(f"B{bit}", "output") for bit in range(bits)]
    return found


def devices(bits):
    found = list(CLOCK)
    for bit in range(bits):
        found += bit_devices(bit)
    found += SAMPLE_CLOCK
    for word in "AB":
        for bit in range(bits):
            found += latch_devices(f"c{word.lower()}{bit}", f"{word}{bit}", f"C{word}{bit}")
    return found


def generator(kit, sizing):
    from kawcap.generators.netlist import module

    sizes = sizing["cells"][NAME]
    return module(kit, NAME, ports(sizing), devices(sizes["bits"]), sizes)


def pairs(bits):
    """Slots as (nfet, pfet), each pair on one gate net and with a common drain, so that every column
    the two rows share holds one net or an inner net of a single row, and the channel can order its
    tracks. Each bit's latches sit beside it, so that A and B stay short."""
    found = [("mnclk", "mpclk"), ("mnck", "mpck"), ("mnckp", "mpckp")]
    for bit in range(bits):
        d, m, s, b = f"d{bit}", f"m{bit}", f"s{bit}", f"b{bit}"
        found += [
            (f"mn{d}", f"mp{d}"), (f"mnc{d}", f"mpc{m}"), (f"mnc{m}", f"mpc{d}"), (f"mn{m}", f"mp{m}"),
            (f"mnmi{bit}", f"mpmi{bit}"),
            (f"mnt{bit}", f"mpc{s}"), (f"mnc{s}", f"mpt{bit}"), (f"mn{s}", f"mp{s}"),
            (f"mnsi{bit}", f"mpsi{bit}"),
            (f"mndca{bit}", f"mpdca{bit}"), (f"mncca{bit}", f"mpcca{bit}"),
            (f"mntb{bit}", f"mpc{b}"), (f"mnc{b}", f"mptb{bit}"), (f"mn{b}", f"mp{b}"),
            (f"mnbi{bit}", f"mpbi{bit}"),
            (f"mndcb{bit}", f"mpdcb{bit}"), (f"mnccb{bit}", f"mpccb{bit}"),
        ]
    return found


def slots(rules, sizes, nets=None):
    from kawcap.layout.mos import Slot

    found = {device.name: device for device in devices(sizes["bits"])}
    return [Slot(mos(rules, found[n], sizes, nets=nets), mos(rules, found[p], sizes, nets=nets))
            for n, p in pairs(sizes["bits"])]


def plan(rules, sizing):
    from kawcap.layout.template import Template

    return Template(rules, NAME, slots(rules, sizing["cells"][NAME]), [name for name, _ in ports(sizing)])
