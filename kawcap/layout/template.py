from dataclasses import dataclass

import klayout.db as db

from kawcap.layout.draw import LayoutError, Sheet, contact, via
from kawcap.layout.gds import finish
from kawcap.layout.mim import Mim, Plates
from kawcap.layout.mos import columns
from kawcap.layout.router import Channel, Pin, span, track


@dataclass
class Row:
    sheet: Sheet
    pins: list  # pins that enter the channel
    ports: dict  # net: (metal, box) for nets drawn only inside the row


class Template:
    """Nfets on a VSS rail at the bottom, pfets under a VDD rail at the top, and a routing channel between.
    Nets in outer get their track between a row and its rail, and nets in through run the full width.
    Capacitors are MIMs over the cell, each (name, top net, bottom net, width um, length um), with both
    plates wired down to channel tracks."""

    def __init__(self, rules, name, slots, ports, outer=None, through=(), rails=None, capacitors=(), edges=None,
                 order=()):
        self.rules = rules
        self.kit = rules.kit
        self.name = name
        self.slots = slots
        self.ports = ports
        self.outer = {"n": [], "p": [], **(outer or {})}
        self.through = set(through)
        self.edges = dict(edges or {})  # net: the edge, "left" or "right", that its track runs on to
        self.rail = rails or {"n": "VSS", "p": "VDD"}
        self.capacitors = list(capacitors)
        self.order = [list(row) for row in order]  # the lowest channel tracks, bottom up, each a list of nets

    def inner(self, kind, net):
        return net != self.rail[kind] and net not in self.outer[kind]

    # PLACEMENT

    def place(self):
        rules = self.rules
        for slot in self.slots:
            for device in slot.devices():
                if device.body and device.body != self.rail[device.kind]:
                    raise LayoutError(f"{self.name}: {device.name} has its body on {device.body}, "
                                      f"but its row is tapped to {self.rail[device.kind]}")
                if device.flavour and device.flavour not in self.kit["flavours"]:
                    raise LayoutError(f"{self.name}: {device.name} is of flavour {device.flavour!r}, "
                                      "which the layout rules do not know")
        self.columns = [columns(rules, slot, self.inner) for slot in self.slots]
        wells = [self.kit["mos"][device.kind]["well"] for slot in self.slots for device in slot.devices()]
        well = self.kit["well"]
        enclosure = max(rules.nm(well["diff_enclosure"]), rules.nm(well["tap_enclosure"])) if any(wells) else 0
        self.edge = rules.up(max(rules.space("diff") / 2, enclosure))  # so that cells abut
        self.origins, x = [], self.edge
        for index, place in enumerate(self.columns):
            if index:
                x += self.gap(self.slots[index - 1], self.slots[index])
            origin = x - (place.left - place.reach)
            self.origins.append(origin)
            x = origin + place.right + place.reach
        self.width = x + self.edge

        # CAPACITORS
        self.mims = [self.mim(*capacitor) for capacitor in self.capacitors]
        if self.mims:
            self.plates = Plates(rules)
            need = (2 * self.plates.margin + sum(self.plates.size(mim) for mim in self.mims)
                    + (len(self.mims) - 1) * self.plates.spacing())
            self.width = max(self.width, rules.up(need))

    def gap(self, left, right):
        """Diffusion space between two slots, wider where a marker over one pfet must keep clear of the
        other's source and drain."""
        rules, kit = self.rules, self.kit
        gap = rules.space("diff")
        if left.p and right.p:
            marks = [set(kit["flavours"].get(device.flavour, [])) for device in (left.p, right.p)]
            for layer in marks[0] ^ marks[1]:
                clearance = kit.get("marker_clearance", {}).get(layer)
                if clearance:
                    gap = max(gap, rules.nm(kit["marker_enclosure"][layer]) + rules.nm(clearance))
        return rules.up(gap)

    def mim(self, name, top, bottom, w, l):
        rules = self.rules
        drawn = rules.nm(w), rules.nm(l)
        if any(size % rules.grid or size < rules.width(self.kit["mim"]["top"]) for size in drawn):
            raise LayoutError(f"{self.name}: the capacitor {name} is {w:g} x {l:g} um, which is off the "
                                  f"{self.kit['grid']:g} um grid or under the minimum width of its plate")
        if top == bottom:
            raise LayoutError(f"{self.name}: the capacitor {name} has both plates on {top}")
        for net in (top, bottom):
            if net == bottom == self.rail["p"]:
                continue  # the bottom plate lands on the pfet rail itself
            if net in self.rail.values() or net in self.outer["n"] + self.outer["p"]:
                raise LayoutError(f"{self.name}: the capacitor {name} needs {net} on a channel track, "
                                  "but it is wired beside a row")
        return Mim(name, top, bottom, *drawn)

    def spread(self, pins):
        """Left edges of the top plates, each centred on the pins of its bottom plate's net (of its top
        plate's where the bottom one has none) where the others leave room. The bottom plate faces the
        wiring below, so it lies over its own devices rather than over another net's track."""
        rules, plates = self.rules, self.plates
        places = {}
        for pin in pins:
            places.setdefault(pin.net, []).append(pin.x)
        wanted = []
        for mim in self.mims:
            near = sorted(places.get(mim.bottom) or places.get(mim.top, []))
            centre = near[len(near) // 2] if near else 0
            wanted.append(rules.down(centre - plates.size(mim) // 2))
        # by the centres wanted, so that a long capacitor does not push a short one off its nets
        order = sorted(range(len(self.mims)), key=lambda index: wanted[index] + plates.size(self.mims[index]) // 2)

        # LEFT TO RIGHT, THEN BACK INSIDE THE CELL
        starts, edge = {}, plates.margin
        for index in order:
            starts[index] = max(wanted[index], edge)
            edge = starts[index] + plates.size(self.mims[index]) + plates.spacing()
        edge = self.width - plates.margin
        for index in reversed(order):
            starts[index] = min(starts[index], edge - plates.size(self.mims[index]))
            edge = starts[index] - plates.spacing()
        return [starts[index] + plates.reach for index in range(len(self.mims))]

    def devices(self, kind):
        for slot, place, origin in zip(self.slots, self.columns, self.origins):
            device = getattr(slot, kind)
            if device:
                yield device, place, origin

    # ROWS

    def row(self, kind):
        """A row in its own frame: the rail at y = 0 and the channel above."""
        rules, kit, width = self.rules, self.kit, self.width
        mos = kit["mos"][kind]
        vertical = rules.vertical
        metals = [metal for metal, _ in kit["stack"]] + [vertical]
        sheet = Sheet()
        ports = {}

        # RAIL AND TAPS
        rail = sheet.rect(vertical, 0, 0, width, rules.nm(kit["rail_width"]))
        ports[self.rail[kind]] = (vertical, rail)
        middle, half = rail.height() // 2, rules.nm(kit["tap_width"]) // 2
        tap = sheet.rect("tap", self.edge, middle - half, width - self.edge, middle + half)
        _, end = rules.enclosure("tap", kit["contact"])
        tap_contact = contact(rules, sheet, "tap", tap, "x", end)
        implant = rules.nm(kit["implant_enclosure"])
        boundary = tap.top + implant
        sheet.rect(mos["tap_implant"], 0, tap.bottom - implant, width, boundary)

        # OUTER TRACKS
        across, along = rules.via_pad(vertical)
        step = 2 * along + rules.space(vertical)
        first = rail.top + rules.space(vertical) + along
        centres = {net: first + index * step for index, net in enumerate(self.outer[kind])}

        # DEVICES
        body, found, diffs = Sheet(), [], []
        side, _ = rules.enclosure("diff", kit["contact"])
        endcap = rules.gate("endcap")
        for device, place, origin in self.devices(kind):
            diffs.append((device, body.rect("diff", origin + place.left - place.reach, 0,
                                            origin + place.right + place.reach, device.w)))
            start = origin + place.starts[kind]
            body.rect("poly", start, -endcap, start + device.l, device.w + endcap)
            for offset, net in ((place.left, device.left), (place.right, device.right)):
                x = origin + offset
                box = db.Box(x - place.reach, 0, x + place.reach, device.w)
                drawn = contact(rules, body, "diff", box, "y", side, rules.stub, 1 if self.inner(kind, net) else -1)
                found.append((device, net, x, drawn[vertical]))
        if not found:
            if mos["well"]:
                enclosure = rules.nm(kit["well"]["tap_enclosure"])
                sheet.rect(mos["well"], 0, tap.bottom - enclosure, width, tap.top + enclosure)
            return Row(sheet, [], ports)

        floor = [
            tap.top + rules.space("diff"),
            boundary + implant,
            tap.top + rules.gate("poly_tap_space") + endcap,
            rail.top + rules.space(vertical) - body.bottom(vertical),
        ]
        floor += [tap_contact[metal].top + rules.space(metal) - body.bottom(metal) for metal in metals[:-1]]
        if centres:
            floor.append(max(centres.values()) + along + rules.space(vertical) - body.bottom(vertical))
        lift = rules.up(max(floor))
        if lift - tap.top > rules.nm(kit["tap_clearance"]):
            # The widest size the sizing accepts relies on this clearance.
            raise LayoutError(f"{self.name}: the {kind}fets start {(lift - tap.top) * kit['dbu']:g} um above "
                              f"their tap, more than the {kit['tap_clearance']:g} um the sizing allows for")
        move = db.Trans(0, lift)
        sheet.merge(body, move)
        columns_drawn = [(device, net, x, box.transformed(move)) for device, net, x, box in found]
        diffs = [(device, box.transformed(move)) for device, box in diffs]
        top = sheet.top("diff")
        if top - tap.top > rules.nm(kit["tap_reach"]):
            raise LayoutError(f"{self.name}: the {kind}fets reach {(top - tap.top) * kit['dbu']:g} um from their tap")

        # GATE CONTACTS
        pads, gates = Sheet(), []
        half = rules.cut(kit["contact"]) // 2
        side, end = rules.enclosure("poly", kit["contact"])
        for device, place, origin in self.devices(kind):
            x = origin + place.gate
            pad = db.Box(x - half - side, -half - end, x + half + side, half + end)
            start = origin + place.starts[kind]
            pads.add("poly", pad + db.Box(start, pad.bottom, start + device.l, pad.top))
            drawn = contact(rules, pads, "poly", pad, "y", end, rules.stub, 1)
            gates.append((device, x, drawn[vertical]))
        floor = [top + rules.gate("contact_diff_space", kind) - pads.bottom(kit["contact"]),
                 top + rules.gate("poly_diff_space") - pads.bottom("poly")]
        floor += [sheet.top(metal) + rules.space(metal) - pads.bottom(metal) for metal in metals]
        cut = kit["gate_cut"]
        if cut:
            grow, _ = rules.enclosure(cut, kit["contact"])
            floor.append(sheet.top(kit["contact"]) + rules.gate("cut_contact_space") + half + grow)
        centre = rules.up(max(floor))
        move = db.Trans(0, centre)
        sheet.merge(pads, move)
        for device, place, origin in self.devices(kind):
            start = origin + place.starts[kind]
            sheet.rect("poly", start, lift - endcap, start + device.l, centre)
        if cut:
            licons = pads.boxes[kit["contact"]]
            sheet.rect(cut, min(box.left for box in licons) - grow, centre - half - grow,
                       max(box.right for box in licons) + grow, centre + half + grow)
        gates = [(device, x, box.transformed(move)) for device, x, box in gates]

        # IMPLANT AND WELL
        sheet.rect(mos["implant"], 0, boundary, width, top + implant)
        if mos["well"]:
            well = kit["well"]
            low, high = tap.bottom - rules.nm(well["tap_enclosure"]), top + rules.nm(well["diff_enclosure"])
            sheet.rect(mos["well"], 0, low, width, high)

        # THRESHOLD MARKERS
        self.markers(sheet, diffs)

        # OUTER WIRING
        tracks = {}
        for device, net, x, box in columns_drawn:
            if net == self.rail[kind]:
                sheet.rect(vertical, x - across, middle, x + across, box.top)
            elif net in centres:
                sheet.rect(vertical, x - across, centres[net] - along, x + across, box.top)
                via(rules, sheet, x, centres[net])
                tracks.setdefault(net, []).append(x)
        for net, xs in tracks.items():
            low, high = span(rules, xs, width, net in self.through, self.edges.get(net))
            ports[net] = track(rules, sheet, low, high, centres[net])

        pins = [Pin(net, x, box) for device, net, x, box in columns_drawn if self.inner(kind, net)]
        pins += [Pin(device.gate, x, box) for device, x, box in gates]
        return Row(sheet, pins, ports)

    def markers(self, sheet, diffs):
        """Each marker layer over the diffusion of its flavours, one box over neighbours that share it."""
        rules = self.rules
        for layer in sorted({layer for layers in self.kit["flavours"].values() for layer in layers}):
            enclosure = rules.nm(self.kit["marker_enclosure"][layer])
            boxes = []
            for device, diff in diffs:
                if layer not in self.kit["flavours"].get(device.flavour, []):
                    continue
                box = diff.enlarged(enclosure, enclosure)
                if boxes and box.left - boxes[-1].right < rules.space(layer):
                    box += boxes.pop()
                boxes.append(box)
            for box in boxes:
                grow = rules.up(max(0, rules.width(layer) - min(box.width(), box.height())) // 2)
                box = box.enlarged(grow, grow)
                for device, diff in diffs:
                    if layer not in self.kit["flavours"].get(device.flavour, []) and box.overlaps(diff):
                        raise LayoutError(f"{self.name}: the {layer} over its devices would cover {device.name}")
                sheet.add(layer, box)

    # ASSEMBLY

    def draw(self):
        sheet, ports = self.assemble()
        return finish(self.rules, self.name, sheet, ports, self.ports)

    def assemble(self):
        """The cell's shapes and one (metal, box) of every net that has metal, with the cell's height."""
        rules, kit = self.rules, self.kit
        vertical = rules.vertical
        self.place()
        bottom, top = self.row("n"), self.row("p")

        # TRACKS
        lefts = self.spread(bottom.pins + top.pins) if self.mims else []
        landings = [landing for mim, left in zip(self.mims, lefts) for landing in self.plates.landings(mim, left)
                    if landing[0] != self.rail["p"]]
        channel = Channel(rules, self.name, bottom.pins, top.pins, self.through, landings, self.edges, self.width,
                          self.order)
        self.channel = channel
        centres = channel.tracks(bottom.sheet.top(vertical, 0))
        along = rules.via_pad(vertical)[1]

        # HEIGHT
        layers = ["diff", "poly", kit["contact"], vertical] + [layer for pair in kit["stack"] for layer in pair]
        gaps = [(layer, layer, rules.space(layer)) for layer in layers]
        if kit["gate_cut"]:
            gaps.append((kit["gate_cut"], kit["gate_cut"], rules.space(kit["gate_cut"])))
        well = kit["well"]
        gaps += [("diff", kit["mos"]["p"]["well"], rules.nm(well["diff_space"])),
                 ("diff", kit["contact"], rules.gate("contact_diff_space", "n")),
                 (kit["contact"], "diff", rules.gate("contact_diff_space", "p"))]
        height = [bottom.sheet.top(low, 0) + space + top.sheet.top(high, 0) for low, high, space in gaps]
        if centres:
            height.append(max(centres.values()) + along + rules.space(vertical) + top.sheet.top(vertical))
        height += [mim.l + 2 * (self.plates.margin + self.plates.enclosure) for mim in self.mims]
        height = rules.up(max(height))
        flip = db.Trans(db.Trans.M0, db.Vector(0, height))

        sheet = Sheet()
        sheet.merge(bottom.sheet)
        sheet.merge(top.sheet, flip)
        ports = dict(bottom.ports)
        ports.update({net: (metal, box.transformed(flip)) for net, (metal, box) in top.ports.items()})

        # WIRES
        tracks, wires = channel.wire(sheet, flip, centres, self.width)
        ports.update(tracks)
        for net, port in wires.items():
            ports.setdefault(net, port)

        # CAPACITORS
        rail = height - rules.nm(kit["rail_width"]) // 2
        for mim, left in zip(self.mims, lefts):
            low, high = centres.get(mim.bottom, rail), centres[mim.top]
            floor = self.plates.floor(mim, 0, height, low, high)
            self.plates.draw(sheet, mim, left, floor, low, high)
            if mim.bottom == self.rail["p"]:
                self.plates.cut(sheet, rules.via, left + self.plates.bottom_x, rail)

        self.height = height
        return sheet, ports
