from collections import defaultdict

import klayout.db as db


class LayoutError(Exception):
    pass


class Rules:
    """A kit's table in database units (nm on sky130)."""

    def __init__(self, kit):
        self.kit = kit
        self.grid = self.nm(kit["grid"])

    def nm(self, value):
        return int(round(value / self.kit["dbu"]))

    def up(self, value):
        return -(-int(value) // self.grid) * self.grid

    def down(self, value):
        return int(value) // self.grid * self.grid

    def layer(self, name):
        return self.kit["layers"][name]

    def width(self, layer):
        return self.nm(self.kit["width"].get(layer, 0.0))

    def space(self, layer):
        return self.nm(self.kit["space"][layer])

    def area(self, layer):
        return int(round(self.kit["area"].get(layer, 0.0) / self.kit["dbu"] ** 2))

    def cut(self, layer):
        return self.nm(self.kit["cut"][layer])

    def enclosure(self, outer, cut):
        side, end = self.kit["enclosure"][f"{outer}.{cut}"]
        return self.nm(side), self.nm(end)

    def gate(self, key, kind=None):
        value = self.kit["gate"][key]
        return self.nm(value[kind] if kind else value)

    @property
    def vertical(self):
        return self.kit["vertical"]

    @property
    def horizontal(self):
        return self.kit["horizontal"]

    @property
    def via(self):
        return self.kit["via"]

    def via_pad(self, metal, cut=None):
        """Half sizes (across the wire, along it) of a metal landing on the via, or on cut."""
        cut = cut or self.via
        half = self.cut(cut) // 2
        side, end = self.enclosure(metal, cut)
        return half + side, half + end

    @property
    def stub(self):
        """Width of a vertical wire that can take a via anywhere along it."""
        return 2 * self.via_pad(self.vertical)[0]

    @property
    def pitch(self):
        return self.stub + self.space(self.vertical)


class Sheet:
    """Boxes by layer name, in database units."""

    def __init__(self):
        self.boxes = defaultdict(list)

    def add(self, layer, box):
        if box.width() > 0 and box.height() > 0:
            self.boxes[layer].append(box)
        return box

    def rect(self, layer, x0, y0, x1, y1):
        return self.add(layer, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def merge(self, other, transform=db.Trans()):
        for layer, boxes in other.boxes.items():
            self.boxes[layer].extend(box.transformed(transform) for box in boxes)

    def top(self, layer, default=None):
        boxes = self.boxes.get(layer)
        return max(box.top for box in boxes) if boxes else default

    def bottom(self, layer, default=None):
        boxes = self.boxes.get(layer)
        return min(box.bottom for box in boxes) if boxes else default


# CONTACTS

def cut_run(rules, sheet, cut, box, axis, margin):
    """A row of cuts along axis inside box, margin from its ends and centred across it."""
    size, space = rules.cut(cut), rules.space(cut)
    along = box.width() if axis == "x" else box.height()
    across = box.height() if axis == "x" else box.width()
    count = (along - 2 * margin + space) // (size + space)
    if count < 1 or across < size:
        raise LayoutError(f"no room for a {cut} in {box}")
    span = count * (size + space) - space
    start = (box.left if axis == "x" else box.bottom) + rules.down((along - span) // 2)
    lateral = (box.bottom if axis == "x" else box.left) + rules.down((across - size) // 2)
    cuts = []
    for index in range(count):
        low = start + index * (size + space)
        if axis == "x":
            cuts.append(sheet.rect(cut, low, lateral, low + size, lateral + size))
        else:
            cuts.append(sheet.rect(cut, lateral, low, lateral + size, low + size))
    return cuts


def enclose(rules, sheet, metal, cuts, cut, axis, width=0, grow=0):
    """Draw metal over a row of cuts: the kit's enclosure, at least width across, and its minimum area.
    A short piece grows toward grow (+1 or -1 along axis), or both ways when grow is 0."""
    side, end = rules.enclosure(metal, cut)
    box = db.Box()
    for each in cuts:
        box += each
    box = box.enlarged(side, end) if axis == "y" else box.enlarged(end, side)
    across = max(width, rules.width(metal), box.width() if axis == "y" else box.height())
    if axis == "y":
        left = box.left - rules.up((across - box.width()) // 2)
        box = db.Box(left, box.bottom, left + across, box.top)
    else:
        bottom = box.bottom - rules.up((across - box.height()) // 2)
        box = db.Box(box.left, bottom, box.right, bottom + across)
    return sheet.add(metal, stretch(rules, metal, box, axis, grow))


def stretch(rules, metal, box, axis, grow):
    area = rules.area(metal)
    if box.area() >= area:
        return box
    across = box.width() if axis == "y" else box.height()
    missing = rules.up(-(-area // across)) - (box.height() if axis == "y" else box.width())
    low, high = {1: (0, missing), -1: (missing, 0)}.get(grow, (rules.up(missing // 2), rules.up(missing // 2)))
    if axis == "y":
        return db.Box(box.left, box.bottom - low, box.right, box.top + high)
    return db.Box(box.left - low, box.bottom, box.right + high, box.top)


def contact(rules, sheet, base, box, axis, margin, width=0, grow=0):
    """Cuts from base (diff, tap or poly) up to the vertical metal. Returns the boxes drawn by layer."""
    cut = rules.kit["contact"]
    drawn = {cut: cut_run(rules, sheet, cut, box, axis, margin)}
    cuts, below = drawn[cut], cut
    for metal, upper in rules.kit["stack"]:
        drawn[metal] = enclose(rules, sheet, metal, cuts, below, axis, grow=grow)
        side, end = rules.enclosure(metal, upper)
        inside = drawn[metal].enlarged(*((-side, 0) if axis == "y" else (0, -side)))
        cuts = drawn[upper] = cut_run(rules, sheet, upper, inside, axis, end)
        below = upper
    drawn[rules.vertical] = enclose(rules, sheet, rules.vertical, cuts, below, axis, width, grow)
    return drawn


def via(rules, sheet, x, y):
    """A via from the vertical metal to the horizontal one at (x, y)."""
    half = rules.cut(rules.via) // 2
    sheet.rect(rules.via, x - half, y - half, x + half, y + half)
    across, along = rules.via_pad(rules.vertical)
    sheet.rect(rules.vertical, x - across, y - along, x + across, y + along)
    across, along = rules.via_pad(rules.horizontal)
    sheet.rect(rules.horizontal, x - along, y - across, x + along, y + across)
