from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "n" or "p"
    size: str  # entry in the cell's sizes
    drain: str
    gate: str
    source: str
    body: str
    units: bool = False  # multiplied by the cell's unit count


@dataclass(frozen=True)
class Capacitor:
    name: str
    size: str  # entry in the cell's sizes, w and l in um
    top: str
    bottom: str


class Nets:
    """Net names of one instance in a flat layout: ports map to the level above, inner nets take a prefix."""

    def __init__(self, ports=None, prefix=""):
        self.ports = ports or {}
        self.prefix = prefix

    def __call__(self, net):
        return self.ports.get(net, self.prefix + net)


def mos(rules, device, sizes, flip=False, name=None, nets=None):
    """A device of the table as the layout draws it, in database units, its nets named by nets."""
    from kawcap.layout.mos import Mos

    size = sizes[device.size]
    nets = nets or Nets()
    source, gate, drain, body = (nets(net) for net in (device.source, device.gate, device.drain, device.body))
    return Mos(nets.prefix + (name or device.name), device.kind, rules.nm(size["w"]), rules.nm(size["l"]),
               source, gate, drain, flip, size["flavour"], body)


def plates(capacitors, sizes, nets=None):
    """Each capacitor as the layout draws it: (name, top net, bottom net, w, l) in um."""
    nets = nets or Nets()
    return [(nets.prefix + entry.name, nets(entry.top), nets(entry.bottom), sizes[entry.size]["w"],
             sizes[entry.size]["l"]) for entry in capacitors]
