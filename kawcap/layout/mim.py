from dataclasses import dataclass

import klayout.db as db

from kawcap.layout.draw import LayoutError


@dataclass(frozen=True)
class Mim:
    name: str
    top: str
    bottom: str
    w: int  # database units, along x, which Magic extracts as w
    l: int  # along y


class Plates:
    """How a MIM capacitor is drawn, in database units from the left edge of its top plate.

    The bottom plate grows a tab on its left down to the bottom net's track. The top plate is strapped
    up and over to an island past the bottom plate's right edge, and the island lands on the top net's
    track."""

    def __init__(self, rules):
        self.rules = rules
        layers = rules.kit["mim"]
        self.plate, self.capm, self.up, self.strap, self.down = (
            layers[key] for key in ("plate", "top", "up", "strap", "down"))
        self.enclosure = rules.enclosure(self.plate, self.capm)[0]
        self.inset = rules.enclosure(self.capm, self.up)[0]
        self.clearance = self.enclosure + rules.nm(layers["plate_space"])  # top plate to unrelated plate metal
        self.margin = rules.up(rules.nm(layers["plate_space"]) // 2)  # so that cells with capacitors abut

        # BOTTOM LANDING
        down = rules.cut(self.down) // 2
        pad = rules.enclosure(self.plate, self.down)[0]
        self.bottom_x = -(rules.nm(layers["down_space"]) + down)
        self.reach = -self.bottom_x + down + pad
        self.tab = rules.up(max(2 * (down + pad), rules.width(self.plate))) // 2

        # TOP LANDING
        # The island holds the strap's cut and then the via down, side by side.
        up = rules.cut(self.up) // 2
        rim = max(rules.enclosure(self.plate, self.up))
        self.island = self.clearance
        self.strap_x = self.island + rim + up
        self.top_x = self.strap_x + up + max(rules.space(self.up), rules.space(self.down)) + down
        self.rise = up + rim
        self.end = max(self.top_x + down + max(rim, pad),
                       self.island + rules.up(-(-rules.area(self.plate) // (2 * self.rise))))
        self.cover = rules.up(max(2 * (up + rules.enclosure(self.strap, self.up)[0]), rules.width(self.strap))) // 2
        self.landing = rules.via_pad(rules.horizontal, self.down)[1]

    def size(self, mim):
        """Width from the tab's left edge to the island's right edge."""
        return self.reach + mim.w + self.end

    def spacing(self):
        """Between the island of one capacitor and the tab of the next."""
        return max(self.clearance - self.reach, self.rules.space(self.plate))

    def landings(self, mim, left):
        """(net, x, half length along the track) of both vias down to the channel."""
        return [(mim.bottom, left + self.bottom_x, self.landing), (mim.top, left + mim.w + self.top_x, self.landing)]

    def floor(self, mim, low, high, bottom_track, top_track):
        """The top plate's lower edge, centred between its tracks and at least a margin inside low to high."""
        rules = self.rules
        lowest, highest = low + self.margin + self.enclosure, high - self.margin - self.enclosure - mim.l
        return min(max(rules.down((bottom_track + top_track - mim.l) // 2), lowest), highest)

    def draw(self, sheet, mim, left, floor, bottom_track, top_track):
        """The capacitor with its top plate's corner at (left, floor)."""
        rules = self.rules
        right = left + mim.w

        # PLATES
        capm = sheet.rect(self.capm, left, floor, right, floor + mim.l)
        plate = sheet.add(self.plate, capm.enlarged(self.enclosure, self.enclosure))
        bound = db.Box()
        for cut in array(rules, sheet, self.up, capm.enlarged(-self.inset, -self.inset)):
            bound += cut
        grow = rules.enclosure(self.strap, self.up)[0]
        strap = sheet.add(self.strap, bound.enlarged(grow, grow))

        # BOTTOM PLATE TO ITS TRACK
        x = left + self.bottom_x
        sheet.rect(self.plate, left - self.reach, min(bottom_track - self.tab, plate.bottom),
                   x + self.tab, max(bottom_track + self.tab, plate.top))
        self.land(sheet, x, bottom_track)

        # TOP PLATE TO ITS TRACK
        y = top_track
        sheet.rect(self.plate, right + self.island, y - self.rise, right + self.end, y + self.rise)
        x = right + self.strap_x
        self.cut(sheet, self.up, x, y)
        level = min(max(y, strap.bottom + self.cover), strap.top - self.cover)
        sheet.rect(self.strap, strap.right - 2 * self.cover, level - self.cover, x + self.cover, level + self.cover)
        sheet.rect(self.strap, x - self.cover, min(level, y) - self.cover, x + self.cover, max(level, y) + self.cover)
        self.land(sheet, right + self.top_x, y)

    def land(self, sheet, x, y):
        """A via down to the track at y, with its pad on the track."""
        rules = self.rules
        self.cut(sheet, self.down, x, y)
        across, along = rules.via_pad(rules.horizontal, self.down)
        sheet.rect(rules.horizontal, x - along, y - across, x + along, y + across)

    def cut(self, sheet, layer, x, y):
        half = self.rules.cut(layer) // 2
        sheet.rect(layer, x - half, y - half, x + half, y + half)


def array(rules, sheet, cut, box):
    """Cuts filling box at their minimum space, centred."""
    size, space = rules.cut(cut), rules.space(cut)
    pitch = size + space
    columns, rows = (box.width() + space) // pitch, (box.height() + space) // pitch
    if columns < 1 or rows < 1:
        raise LayoutError(f"no room for a {cut} in {box}")
    left = box.left + rules.down((box.width() - columns * pitch + space) // 2)
    bottom = box.bottom + rules.down((box.height() - rows * pitch + space) // 2)
    return [sheet.rect(cut, left + column * pitch, bottom + row * pitch,
                       left + column * pitch + size, bottom + row * pitch + size)
            for column in range(columns) for row in range(rows)]
