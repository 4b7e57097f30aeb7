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


def mos(rules, device, sizes, flip=False, name=None):
    """A device of the table as the layout draws it, in database units."""
    from kawcap.layout.mos import Mos

    size = sizes[device.size]
    return Mos(name or device.name, device.kind, rules.nm(size["w"]), rules.nm(size["l"]),
               device.source, device.gate, device.drain, flip, size["flavour"], device.body)
