"""rppd serpentines and the cmim capacitors that lie over the rows."""

import klayout.db as db

from .canvas import METAL1, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA4, Terminal, micron, shift, snap

CAP_MARGIN = 0.6
ISLAND = 1.2
ISLAND_CLEAR = 1.0
BRIDGE = 4.0


class Resistors:
    """Straight rppd segments stacked as a serpentine and joined in Metal1, both ends at the inner side."""

    def __init__(self, devices, segments, left):
        self.segments = segments
        self.left = left
        first = devices[segments[0][0]]
        self.params = {"w": micron(first.params["w"]), "l": micron(first.params["l"])}

    def prepare(self, canvas):
        # The PCell stands along y, so its x becomes our y and its y our x, read from the far end.
        cell = canvas.variant("rppd", self.params)
        outline = cell.dbbox()
        heads = canvas.boxes(cell, METAL1)
        heads.sort(key=lambda box: box.bottom)
        self.end = outline.top
        self.width = outline.height()
        self.heads = [(self.end - box.top, self.end - box.bottom) for box in (heads[-1], heads[0])]
        self.rise = (heads[0].left, heads[0].right)
        self.pitch = snap(outline.width() + 0.45, 0.01)
        self.below = -outline.left
        self.above = (len(self.segments) - 1) * self.pitch + outline.right

    def draw(self, canvas, x, y, cell):
        def flip(value):
            return x + self.width - value if self.left else x + value

        inner, outer = self.heads
        for index in range(len(self.segments)):
            bottom = y + index * self.pitch
            local = shift(self.end, bottom) * db.DTrans.R90
            canvas.pcell("rppd", self.params, shift(flip(0), 0) * db.DTrans.M90 * local if self.left else shift(x, 0) * local, cell)
            if index + 1 < len(self.segments):
                ends = outer if index % 2 == 0 else inner
                canvas.box(METAL1, flip(ends[0]), bottom + self.rise[0], flip(ends[1]), bottom + self.pitch + self.rise[1], cell)
        head = flip(sum(inner) / 2)
        middle = sum(self.rise) / 2
        top = y + (len(self.segments) - 1) * self.pitch + middle
        return [Terminal(self.segments[0][1], head, y + middle, False), Terminal(self.segments[-1][2], head, top, True)]


def chain_of(devices, names, start):
    """(name, first net, second net) of resistors in series, from the net start."""
    ordered, left, net = [], set(names), start
    while left:
        found = sorted(name for name in left if net in devices[name].nets[:2])
        if not found:
            raise RuntimeError(f"the resistors {', '.join(sorted(left))} do not continue the chain at {net}")
        a, b = devices[found[0]].nets[:2]
        ordered.append((found[0], net, b if a == net else a))
        left.remove(found[0])
        net = ordered[-1][2]
    return ordered


class Canopy:
    """The compensation capacitors over the rows: a column of cmim units on each side of the axis.

    Each column's units sit on one Metal5 plate, the bottom-plate net, which meets its trunk by Via4 straight
    below. Their top plates are joined in TopMetal1 across the gap between units, where a Metal5 island
    under a TopVia1 takes the top-plate net down to its own trunk.
    """

    def __init__(self, columns, gap):
        self.columns = columns
        self.gap = gap
        first = columns[0][0]
        self.w, self.l = first.params["w"], first.params["l"]
        self.params = {"w": micron(self.w), "l": micron(self.l)}
        self.width = snap(self.w + 2 * CAP_MARGIN, 0.01)
        self.pitch = snap(self.l + 2 * CAP_MARGIN + ISLAND + 2 * ISLAND_CLEAR, 0.01)
        self.height = max(len(columns[0]) - 1, 1) * self.pitch + (self.l + 2 * CAP_MARGIN if len(columns[0]) > 1 else 0.0)
        self.y = 0.0

    def x_range(self, side):
        """Metal5 extent of the left (side 0) or the right (side 1) column."""
        if side == 0:
            return -self.gap / 2 - self.width, -self.gap / 2
        return self.gap / 2, self.gap / 2 + self.width

    def gaps(self):
        """The y of the middle of each gap between units, or of the room above a lone unit."""
        return [self.y + CAP_MARGIN + index * self.pitch + self.l + CAP_MARGIN + ISLAND_CLEAR + ISLAND / 2
                for index in range(max(len(self.columns[0]) - 1, 1))]

    def nets(self, side):
        top, plate = self.columns[side][0].nets[:2]
        return top, plate

    def draw(self, canvas, trunks):
        """Draws both columns; trunks maps a net to (x, y low, y high) of its Metal4 trunk."""
        for side, units in enumerate(self.columns):
            left, right = self.x_range(side)
            top, plate = self.nets(side)
            for index in range(len(units)):
                bottom = self.y + CAP_MARGIN + index * self.pitch
                canvas.pcell("cmim", self.params, shift(left + CAP_MARGIN, bottom))

            # plate joins and top-plate islands in the gaps
            x_top = self._inside(trunks, top, left, right)
            for middle in self.gaps():
                low, high = middle - ISLAND / 2 - ISLAND_CLEAR, middle + ISLAND / 2 + ISLAND_CLEAR
                window = (x_top - ISLAND / 2 - ISLAND_CLEAR, x_top + ISLAND / 2 + ISLAND_CLEAR)
                if len(units) > 1:
                    canvas.box(METAL5, left, low, window[0], high)
                    canvas.box(METAL5, window[1], low, right, high)
                canvas.box(METAL5, x_top - ISLAND / 2, middle - ISLAND / 2, x_top + ISLAND / 2, middle + ISLAND / 2)
                canvas.box(TOPMETAL1, x_top - BRIDGE / 2, low - 2.5 * CAP_MARGIN, x_top + BRIDGE / 2, high + 2.5 * CAP_MARGIN)
                canvas.cut(TOPVIA1, x_top, middle, 0.42)
                canvas.cuts(VIA4, x_top - 0.13, middle - ISLAND / 2, x_top + 0.13, middle + ISLAND / 2)
                self._reach(canvas, trunks[top], middle - ISLAND / 2, middle + ISLAND / 2)

            # bottom plate down to its trunk under the first unit
            x_plate = self._inside(trunks, plate, left, right)
            _, low, high = trunks[plate]
            unit_low, unit_high = self.y + CAP_MARGIN, self.y + CAP_MARGIN + self.l
            spot_low, spot_high = max(low, unit_low + 1.0), min(high, unit_high - 1.0)
            if spot_high - spot_low < 2.0:
                spot_low, spot_high = unit_low + 1.0, unit_low + 3.0
            middle = (spot_low + spot_high) / 2
            canvas.cuts(VIA4, x_plate - 0.13, middle - 1.0, x_plate + 0.13, middle + 1.0)
            self._reach(canvas, trunks[plate], middle - 1.0, middle + 1.0)

    @staticmethod
    def _inside(trunks, net, left, right):
        if net not in trunks:
            raise RuntimeError(f"the capacitor net {net} has no trunk")
        x = trunks[net][0]
        if not left + 2 * ISLAND < x < right - 2 * ISLAND:
            raise RuntimeError(f"the trunk of {net} at x = {x:g} um does not lie under its capacitor column")
        return x

    @staticmethod
    def _reach(canvas, trunk, low, high):
        """Metal4 from the trunk to a via that lies beyond its ends."""
        x, trunk_low, trunk_high = trunk
        if low < trunk_low:
            canvas.box(METAL4, x - 0.13, low - 0.06, x + 0.13, trunk_low + 0.1)
        if high > trunk_high:
            canvas.box(METAL4, x - 0.13, trunk_high - 0.1, x + 0.13, high + 0.06)
