from dataclasses import dataclass

import klayout.db as db

from kawcap.layout.draw import LayoutError, via


@dataclass
class Pin:
    net: str
    x: int
    box: db.Box  # the pin's vertical metal, in its row's frame


def track(rules, sheet, low, high, centre):
    """A horizontal wire from low to high on its track."""
    across = rules.via_pad(rules.horizontal)[0]
    return rules.horizontal, sheet.rect(rules.horizontal, low, centre - across, high, centre + across)


def span(rules, xs, width, through):
    """Ends of a track through the vias at xs, or across the whole cell for a through net."""
    along = rules.via_pad(rules.horizontal)[1]
    return (0, width) if through else (min(xs) - along, max(xs) + along)


class Channel:
    """Horizontal tracks between the nfet row (below) and the pfet row (above). A net gets a track when it
    has more than one pin, or when it runs through the cell."""

    def __init__(self, rules, name, lower, upper, through=()):
        self.rules = rules
        self.name = name
        self.lower = {pin.x: pin for pin in lower}
        self.upper = {pin.x: pin for pin in upper}
        self.through = set(through)

        self.places, lean = {}, {}
        for x in sorted(set(self.lower) | set(self.upper)):
            low, high = (pins[x].net if x in pins else None for pins in (self.lower, self.upper))
            for net in {low, high} - {None}:
                self.places.setdefault(net, []).append(x)
                lean[net] = lean.get(net, 0) + (net == low) - (net == high)
        # Nets wired mostly from the nfets take the lower tracks, to keep the wires short.
        nets = [net for net in sorted(self.places, key=lambda net: (-lean[net], self.places[net][0], net))
                if len(self.places[net]) > 1 or net in self.through]
        below = [(self.lower[x].net, self.upper[x].net) for x in self.lower if x in self.upper
                 and self.lower[x].net != self.upper[x].net
                 and self.lower[x].net in nets and self.upper[x].net in nets]
        self.nets = self.order(nets, below)

    def order(self, nets, below):
        """Tracks from the bottom up, so that each nfet's wire ends below any pfet wire over it."""
        waiting = {net: {low for low, high in below if high == net and low != net} for net in nets}
        placed = []
        while waiting:
            ready = [net for net in nets if net in waiting and not waiting[net]]
            if not ready:
                raise LayoutError(f"{self.name}: the channel cannot order the tracks of {sorted(waiting)}")
            placed.append(ready[0])
            del waiting[ready[0]]
            for others in waiting.values():
                others.discard(ready[0])
        return placed

    def tracks(self, floor):
        """Track centres from the lowest metal a track may touch upward."""
        rules = self.rules
        along = rules.via_pad(rules.vertical)[1]
        step = 2 * along + rules.space(rules.vertical)
        first = floor + rules.space(rules.vertical) + along
        return {net: first + index * step for index, net in enumerate(self.nets)}

    def wire(self, sheet, flip, centres, width):
        """Vertical wires from every pin to its track, and the tracks.
        Returns the tracks and one wire of every net, each {net: (metal, box)}."""
        rules = self.rules
        vertical = rules.vertical
        across, along = rules.via_pad(vertical)
        wires, tracks = {}, {}
        for x in sorted(set(self.lower) | set(self.upper)):
            lower, upper = self.lower.get(x), self.upper.get(x)
            upper_box = upper.box.transformed(flip) if upper else None
            if lower and upper and lower.net == upper.net:
                wire = sheet.rect(vertical, x - across, lower.box.bottom, x + across, upper_box.top)
                wires.setdefault(lower.net, wire)
                if lower.net in centres:
                    via(rules, sheet, x, centres[lower.net])
                continue
            if lower:
                wires.setdefault(lower.net, lower.box)
                if lower.net in centres:
                    sheet.rect(vertical, x - across, lower.box.bottom, x + across, centres[lower.net] + along)
                    via(rules, sheet, x, centres[lower.net])
            if upper:
                wires.setdefault(upper.net, upper_box)
                if upper.net in centres:
                    sheet.rect(vertical, x - across, centres[upper.net] - along, x + across, upper_box.top)
                    via(rules, sheet, x, centres[upper.net])
        for net, centre in centres.items():
            low, high = span(rules, self.places[net], width, net in self.through)
            tracks[net] = track(rules, sheet, low, high, centre)
        return tracks, {net: (vertical, box) for net, box in wires.items()}
