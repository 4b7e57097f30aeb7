from itertools import permutations

import klayout.db as db

from kawcap.layout.draw import LayoutError, Sheet, via
from kawcap.layout.gds import finish


class Joined:
    """Two row cells side by side, bottoms level, with nets that run through both joined across the gap
    between them: each a met2 stub out of the left cell's edge, a met1 jog and a stub into the right cell.
    The VSS rails are joined at the bottom and the VDD rails by a strap in the gap. Where every order
    of the jogs would cross two stubs, the join is refused."""

    def __init__(self, rules, name, left, right, nets, ports):
        self.rules = rules
        self.name = name
        self.left, self.right = left, right
        self.nets = list(nets)
        self.ports = ports

    def edges(self, ports, width, side):
        found = {}
        for net in self.nets:
            if net not in ports:
                raise LayoutError(f"{self.name}: {net} has no track in the {side} cell")
            _, box = ports[net]
            reaches = box.right >= width if side == "left" else box.left <= 0
            if not reaches:
                raise LayoutError(f"{self.name}: the track of {net} does not reach the {side} cell's inner edge")
            found[net] = box.center().y
        return found

    def order(self, lefts, rights, clear):
        """Nets from the left cell's edge outward, so that no left stub meets a right stub of another net."""
        for order in permutations(self.nets):
            if all(abs(lefts[outer] - rights[inner]) >= clear
                   for index, outer in enumerate(order) for inner in order[:index]):
                return list(order)
        raise LayoutError(f"{self.name}: the stubs of {', '.join(self.nets)} cross in every order")

    def draw(self):
        rules, kit = self.rules, self.rules.kit
        vertical, horizontal = rules.vertical, rules.horizontal
        left_sheet, left_ports = self.left.assemble()
        right_sheet, right_ports = self.right.assemble()
        width = self.left.width

        # GAP
        across = rules.via_pad(horizontal)[0]
        clear = 2 * across + rules.space(horizontal)
        lefts = self.edges(left_ports, width, "left")
        rights = self.edges(right_ports, self.right.width, "right")
        nets = self.order(lefts, rights, clear)
        # A left stub ends a jog before the next net's right stub begins, so the jogs stand far enough
        # apart for the two stub ends to keep a metal space.
        along = rules.via_pad(horizontal)[1]
        pitch = rules.up(max(rules.pitch, 2 * along + rules.space(horizontal)))
        first = width + pitch
        strap = first + len(nets) * pitch
        start = rules.up(max(strap + pitch, width + rules.space(kit["mos"]["p"]["well"])))
        sheet = Sheet()
        sheet.merge(left_sheet)
        sheet.merge(right_sheet, db.Trans(start, 0))

        # NETS
        half = rules.stub // 2
        for index, net in enumerate(nets):
            x, low, high = first + index * pitch, lefts[net], rights[net]
            sheet.rect(horizontal, width - across, low - across, x + across, low + across)
            sheet.rect(horizontal, x - across, high - across, start + across, high + across)
            via(rules, sheet, x, low)
            via(rules, sheet, x, high)
            sheet.rect(vertical, x - half, min(low, high), x + half, max(low, high))

        # RAILS
        rail = rules.nm(kit["rail_width"])
        sheet.rect(vertical, width - half, 0, start + half, rail)
        top, right_top = self.left.height, self.right.height
        sheet.rect(vertical, width - half, top - rail, strap + half, top)
        sheet.rect(vertical, strap - half, min(top, right_top) - rail, strap + half, max(top, right_top))
        sheet.rect(vertical, strap - half, right_top - rail, start + half, right_top)

        # PORTS
        ports = {net: (metal, box.transformed(db.Trans(start, 0))) for net, (metal, box) in right_ports.items()}
        ports.update(left_ports)
        return finish(rules, self.name, sheet, ports, self.ports)
