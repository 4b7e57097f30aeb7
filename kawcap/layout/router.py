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


def span(rules, xs, width, through, edge=None):
    """Ends of a track through the vias at xs, or across the whole cell for a through net. A net with an
    edge ("left" or "right") runs on to that edge of the cell."""
    along = rules.via_pad(rules.horizontal)[1]
    if through:
        return 0, width
    low, high = min(xs) - along, max(xs) + along
    return {"left": (0, high), "right": (low, width)}.get(edge, (low, high))


class Channel:
    """Horizontal tracks between the nfet row (below) and the pfet row (above). A net gets a track when it
    has more than one pin, runs through the cell or takes a landing from above. Nets far enough apart
    share a track, and a through net has a track of its own."""

    def __init__(self, rules, name, lower, upper, through=(), landings=(), edges=None, width=None, order=()):
        self.rules = rules
        self.name = name
        self.lower = {pin.x: pin for pin in lower}
        self.upper = {pin.x: pin for pin in upper}
        self.through = set(through)
        self.edges = edges or {}
        self.width = width

        # SITES
        # Each via on a track, with the half length of its pad along the track.
        pad = rules.via_pad(rules.horizontal)[1]
        self.sites = {}
        for pins in (self.lower, self.upper):
            for x, pin in pins.items():
                self.sites.setdefault(pin.net, {})[x] = pad
        landed = set()
        for net, x, half in landings:
            sites = self.sites.setdefault(net, {})
            sites[x] = max(sites.get(x, 0), half)
            landed.add(net)

        nets = sorted(net for net, sites in self.sites.items()
                      if len(sites) > 1 or net in self.through or net in landed or net in self.edges)
        below = {(self.lower[x].net, self.upper[x].net) for x in self.lower if x in self.upper
                 and self.lower[x].net != self.upper[x].net
                 and self.lower[x].net in nets and self.upper[x].net in nets}
        self.rows = self.assign(nets, below, order)

    def span(self, net, width=None):
        if net in self.through and width is not None:
            return 0, width
        sites = self.sites[net]
        low, high = min(x - half for x, half in sites.items()), max(x + half for x, half in sites.items())
        edge = self.edges.get(net)
        if edge == "left":
            return 0, high
        if edge == "right":
            return low, self.width
        return low, high

    def assign(self, nets, below, order=()):
        """Tracks from the bottom up, each filled from the left with nets whose spans leave a metal space
        between them. A net waits until every net whose nfet wire must end under its pfet wire has a
        lower track. Rows in order, each a list of nets, take the lowest tracks as given."""
        under = {net: {low for low, high in below if high == net} for net in nets}
        space = self.rules.space(self.rules.horizontal)
        rows, done = [], set()
        for row in order:
            for net in row:
                if net not in nets:
                    raise LayoutError(f"{self.name}: the track order names {net}, which has no track")
                if not under[net] <= done:
                    raise LayoutError(f"{self.name}: the track order puts {net} under "
                                      f"{' and '.join(sorted(under[net] - done))}, whose nfet wire ends under its pfet wire")
            spans = sorted(self.span(net) for net in row)
            if any(low - high < space for (_, high), (low, _) in zip(spans, spans[1:])):
                raise LayoutError(f"{self.name}: the nets {', '.join(row)} of one ordered track overlap")
            rows.append(list(row))
            done.update(row)
        waiting = sorted((net for net in nets if net not in done), key=lambda net: (self.span(net), net))
        while waiting:
            ready = [net for net in waiting if under[net] <= done]
            if not ready:
                names = " and ".join(self.cycle(waiting, under, done))
                raise LayoutError(f"{self.name}: the channel cannot order the tracks of {names}, "
                                  "since each has a pfet wire over the nfet wire of another")
            through = [net for net in ready if net in self.through]
            if through:
                row = through[:1]
            else:
                row, end = [], None
                for net in ready:
                    low, high = self.span(net)
                    if end is None or low - end >= space:
                        row.append(net)
                        end = high
            rows.append(row)
            done.update(row)
            waiting = [net for net in waiting if net not in done]
        return rows

    @staticmethod
    def cycle(waiting, under, done):
        """Nets of one loop among those that wait on each other."""
        net, path = waiting[0], []
        while net not in path:
            path.append(net)
            net = min(under[net] - done)
        return sorted(path[path.index(net):])

    @property
    def nets(self):
        return [net for row in self.rows for net in row]

    def tracks(self, floor):
        """Track centres from the lowest metal a track may touch upward."""
        rules = self.rules
        along = rules.via_pad(rules.vertical)[1]
        step = 2 * along + rules.space(rules.vertical)
        first = floor + rules.space(rules.vertical) + along
        return {net: first + index * step for index, row in enumerate(self.rows) for net in row}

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
            low, high = self.span(net, width)
            tracks[net] = track(rules, sheet, low, high, centre)
        return tracks, {net: (vertical, box) for net, box in wires.items()}
