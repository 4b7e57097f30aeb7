from dataclasses import dataclass, field


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str  # "n" or "p"
    w: int  # database units
    l: int
    source: str
    gate: str
    drain: str
    flip: bool = False  # drain on the left
    flavour: str = ""  # threshold markers come from the kit's table
    body: str = ""  # must be the row's rail when given

    @property
    def left(self):
        return self.drain if self.flip else self.source

    @property
    def right(self):
        return self.source if self.flip else self.drain


@dataclass(frozen=True)
class Slot:
    """One place in the row: an nfet, a pfet above it, or both, on one gate line."""

    n: Mos = None
    p: Mos = None

    def devices(self):
        return [device for device in (self.n, self.p) if device]


@dataclass
class Columns:
    """Contact and gate-contact centres of a slot, and each device's gate edge, from the slot's origin."""

    left: int
    gate: int
    right: int
    starts: dict = field(default_factory=dict)
    reach: int = 0  # diffusion beyond a contact centre


def columns(rules, slot, inner):
    """Where the contacts go. A gate contact sits a wire pitch from any contact column that enters the channel."""
    contact = rules.kit["contact"]
    half = rules.cut(contact) // 2
    _, end = rules.enclosure("diff", contact)
    offset = max(rules.gate("contact_space") + half, rules.gate("diff_extension") - end - half)
    devices = slot.devices()
    starts = {device.kind: -rules.down(device.l // 2) for device in devices}
    left = min(starts[device.kind] for device in devices) - offset
    right = max(starts[device.kind] + device.l for device in devices) + offset

    pitch = rules.pitch
    left_inner = any(inner(device.kind, device.left) for device in devices)
    right_inner = any(inner(device.kind, device.right) for device in devices)
    gate = 0
    if left_inner and right_inner:
        left, right = min(left, -pitch), max(right, pitch)
    elif right_inner:
        gate = min(0, right - pitch)
        left = min(left, gate)
    elif left_inner:
        gate = max(0, left + pitch)
        right = max(right, gate)
    return Columns(left, gate, right, starts, half + end)
