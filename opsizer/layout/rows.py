"""Rows of transistor fingers that share diffusion, their tap rails and guard rings."""

import math
from dataclasses import dataclass

import klayout.db as db

from .canvas import ACTIV, CONT, METAL1, NWELL, POLY, PSD, THICKOX, Terminal, micron, shift, snap

GAP = 0.6
PAD = 0.2
BAR_DEPTH = 0.54
EDGE = 1.0
PTAP = 0.78
NTAP = 1.0  # narrower ntap1 rings fail NBL.a
PTAP_CLEAR = 0.8
NTAP_CLEAR = 1.3
NWELL_MARGIN = 1.0
TAPS = {"ptap1": (PTAP, 0.6), "ntap1": (NTAP, 0.9)}
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    drain: str
    source: str
    pcell: str
    width: float
    length: float


class Segment:
    """One multi-finger PCell whose fingers may belong to different devices that share diffusion."""

    def __init__(self, first, left, right):
        self.pcell, self.finger, self.length = first.pcell, first.width, first.length
        self.gates, self.strips, self.devices = [first.gate], [left, right], [first.device]
        self.flip = False

    def fits(self, finger):
        return (finger.pcell, finger.width, finger.length) == (self.pcell, self.finger, self.length) and \
            self.strips[-1] in (finger.source, finger.drain)

    def add(self, finger):
        self.strips.append(finger.drain if self.strips[-1] == finger.source else finger.source)
        self.gates.append(finger.gate)
        self.devices.append(finger.device)

    def mirrored(self, partner, mirror_net):
        """The mirror image about the axis, each device and net exchanged for its partner."""
        image = Segment(Finger("", "", "", "", self.pcell, self.finger, self.length), "", "")
        image.gates = [mirror_net(net) for net in reversed(self.gates)]
        image.strips = [mirror_net(net) for net in reversed(self.strips)]
        image.devices = [partner(name) for name in reversed(self.devices)]
        return image

    def prepare(self, canvas):
        self.params = {"w": micron(self.finger * len(self.gates)), "l": micron(self.length), "ng": str(len(self.gates))}
        cell = canvas.variant(self.pcell, self.params)
        self.width = max(box.right for box in canvas.boxes(cell, ACTIV))
        self.height = self.finger
        self.strip_x = [box.center().x for box in canvas.boxes(cell, METAL1)]
        self.gate_x = [(box.left, box.right) for box in canvas.boxes(cell, POLY)]
        if len(self.strip_x) != len(self.strips) or len(self.gate_x) != len(self.gates):
            raise RuntimeError(f"{self.pcell} {self.params} draws {len(self.strip_x)} strips and {len(self.gate_x)} gates")
        if self.flip:
            self.below, self.above = PAD, self.height + BAR_DEPTH
        else:
            self.below, self.above = BAR_DEPTH, self.height + PAD

    def runs(self):
        start = 0
        for index in range(1, len(self.gates) + 1):
            if index == len(self.gates) or self.gates[index] != self.gates[start]:
                yield self.gates[start], list(range(start, index))
                start = index

    def draw(self, canvas, x, y, cell):
        """Strips end in pads on the side away from the gate bars: the top, or the bottom of a flipped row."""
        height = self.height
        if self.flip:
            canvas.pcell(self.pcell, self.params, shift(x, y + height) * db.DTrans.M0, cell, self.devices)
            pad, bar, sign = y, y + height, 1
        else:
            canvas.pcell(self.pcell, self.params, shift(x, y), cell, self.devices)
            pad, bar, sign = y + height, y, -1
        terminals = []
        for net, strip in zip(self.strips, self.strip_x):
            canvas.box(METAL1, x + strip - 0.13, pad + 0.1 * sign, x + strip + 0.13, pad - 0.2 * sign, cell)
            terminals.append(Terminal(net, x + strip, pad - 0.05 * sign, not self.flip))

        # gate bars beyond the channel, one contact per finger
        for net, indexes in self.runs():
            centers = [x + sum(self.gate_x[index]) / 2 for index in indexes]
            canvas.box(POLY, x + self.gate_x[indexes[0]][0], bar + BAR_DEPTH * sign, x + self.gate_x[indexes[-1]][1], bar + 0.18 * sign, cell)
            for center in centers:
                canvas.cut(CONT, center, bar + 0.39 * sign, 0.16, cell)
            canvas.box(METAL1, centers[0] - 0.2, bar + 0.52 * sign, centers[-1] + 0.2, bar + 0.26 * sign, cell)
            terminals.append(Terminal(net, (centers[0] + centers[-1]) / 2, bar + 0.39 * sign, self.flip))
        return terminals


class Block:
    """Items side by side in the middle of a row, centred in a width that it shares with the block of the
    facing row, so that the halves of each pair sit at the same distance from the axis in both rows."""

    def __init__(self, items):
        self.items = items
        self.partner = None
        self.flip = False
        self.own = None

    def natural(self, canvas):
        for item in self.items:
            if isinstance(item, Segment):
                item.flip = self.flip
            item.prepare(canvas)
        self.own = sum(item.width for item in self.items) + GAP * max(len(self.items) - 1, 0)
        return self.own

    def prepare(self, canvas):
        width = self.natural(canvas)
        if self.partner is not None:
            width = max(width, self.partner.natural(canvas))
        self.width = snap(width, 0.01)
        at, self.x = (self.width - self.own) / 2, []
        for item in self.items:
            self.x.append(snap(at, 0.01))
            at += item.width + GAP
        self.below = max([item.below for item in self.items], default=0.0)
        self.above = max([item.above for item in self.items], default=0.0)

    def draw(self, canvas, x, y, cell):
        terminals = []
        for offset, item in zip(self.x, self.items):
            terminals += item.draw(canvas, x + offset, y, cell)
        return terminals


def chain(fingers):
    """Segments of consecutive fingers that can share a strip, in order."""
    segments = []
    for index, finger in enumerate(fingers):
        if segments and segments[-1].fits(finger):
            segments[-1].add(finger)
            continue
        left, right = finger.source, finger.drain
        after = fingers[index + 1] if index + 1 < len(fingers) else None
        if after and right not in (after.source, after.drain) and left in (after.source, after.drain):
            left, right = right, left
        segments.append(Segment(finger, left, right))
    return segments


class Row:
    """Items side by side, centred on the axis, with an optional tap rail on the side away from the strips.

    A flipped row turns its strips down and its gate bars up, so two rows can face each other across one
    channel of drains and sources.
    """

    def __init__(self, items, tap=None, cell=None, flip=False):
        self.items, self.tap, self.cell, self.flip = items, tap, cell, flip
        self.ring_below = self.ring_above = 0.0
        self.inside = None
        self.y = 0.0

    def prepare(self, canvas):
        for item in self.items:
            if isinstance(item, (Segment, Block)):
                item.flip = self.flip
            if hasattr(item, "prepare"):
                item.prepare(canvas)
        self.width = snap(sum(item.width for item in self.items) + GAP * (len(self.items) - 1), 0.01)
        self.x, at = [], snap(-self.width / 2, 0.01)
        for item in self.items:
            self.x.append(at)
            at = snap(at + item.width + GAP, 0.01)
        self.left, self.right = self.x[0], snap(self.x[-1] + self.items[-1].width, 0.01)
        self.span = self.inside or (snap(self.left - EDGE, 0.01), snap(self.right + EDGE, 0.01))
        self.core_below = max(item.below for item in self.items)
        self.core_above = max(item.above for item in self.items)
        rail = sum(TAPS[self.tap]) if self.tap else 0.0
        self.below = self.core_below + (0.0 if self.flip else rail) + self.ring_below
        self.above = self.core_above + (rail if self.flip else 0.0) + self.ring_above

    def draw(self, canvas, tap_net):
        cell = canvas.cell(self.cell)
        terminals = []
        for x, item in zip(self.x, self.items):
            terminals += item.draw(canvas, x, self.y, cell)

        # a tap rail keeps every device within the latch-up distance of a tie
        if self.tap:
            width, gap = TAPS[self.tap]
            if self.flip:
                bottom = self.y + self.core_above + gap
            else:
                bottom = self.y - self.core_below - gap - width
            left, right = self.span
            canvas.pcell(self.tap, {"w": micron(right - left), "l": micron(width)}, shift(left, bottom), cell)
            middle = bottom + width / 2
            terminals += [Terminal(tap_net(self.tap), left + 0.5, middle, self.flip),
                          Terminal(tap_net(self.tap), right - 0.5, middle, self.flip)]
        return terminals


@dataclass
class Ring:
    rows: list
    pcell: str
    width: float
    clear: float
    net: str
    well: float = 0.0

    def attach(self):
        """Makes room for the ring, and spans the rails of the rows inside it to the ring."""
        self.rows[0].ring_below = self.clear + self.width + self.well
        self.rows[-1].ring_above = self.clear + self.width + self.well
        left = min(row.left for row in self.rows) - self.clear + 0.4
        right = max(row.right for row in self.rows) + self.clear - 0.4
        for row in self.rows:
            if row.tap:
                row.inside = (snap(left, 0.01), snap(right, 0.01))

    def box(self):
        left = snap(min(row.left for row in self.rows) - self.clear - self.width, 0.01)
        right = snap(max(row.right for row in self.rows) + self.clear + self.width, 0.01)

        # The PCells centre their contacts, so a side of the wrong length puts its end contacts too close to the corners (Cnt.b).
        rest = (right - left - 2 * self.width + 0.04 + 1e-6) % 0.34
        if rest < 0.08:
            grow = math.ceil((0.08 - rest) / 0.02 - 1e-6) * 0.01
            left, right = snap(left - grow, 0.01), snap(right + grow, 0.01)
        first, last = self.rows[0], self.rows[-1]
        return (left, snap(first.y - first.core_below - self.clear - self.width, 0.01), right,
                snap(last.y + last.core_above + self.clear + self.width, 0.01))

    def draw(self, canvas):
        """Four abutting tap PCells. Their Metal1 stops short of the ends, so we close the ring over the joints."""
        cell = canvas.top
        x0, y0, x1, y1 = self.box()
        width, height, length = self.width, snap(y1 - y0, 0.01), snap(x1 - x0 - 2 * self.width, 0.01)
        canvas.pcell(self.pcell, {"w": micron(width), "l": micron(height)}, shift(x0, y0), cell)
        canvas.pcell(self.pcell, {"w": micron(width), "l": micron(height)}, shift(x1 - width, y0), cell)
        canvas.pcell(self.pcell, {"w": micron(length), "l": micron(width)}, shift(x0 + width, y0), cell)
        canvas.pcell(self.pcell, {"w": micron(length), "l": micron(width)}, shift(x0 + width, y1 - width), cell)
        inset = 0.08 if self.pcell == "ptap1" else 0.03
        for side in ((x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1), (x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1)):
            canvas.box(METAL1, side[0] + inset, side[1] + inset, side[2] - inset, side[3] - inset, cell)
        if self.well:
            canvas.box(NWELL, x0 - self.well, y0 - self.well, x1 + self.well, y1 + self.well, cell)
        middle = width / 2
        return [Terminal(self.net, x0 + middle, y0 + middle, False), Terminal(self.net, x1 - middle, y0 + middle, False)]


def draw_implants(canvas, rows, rings):
    # The PCells' own pSD would leave gaps under the pSD spacing between segments, so each pMOS row gets one.
    for row in rows:
        segments = [item for item in row.items if isinstance(item, Segment)]
        segments += [inner for item in row.items if isinstance(item, Block) for inner in item.items]
        if not segments or not all(item.pcell == "pmosHV" for item in segments):
            continue
        height = max(item.height for item in segments)
        low, high = (row.y - 0.4, row.y + height + 0.75) if row.flip else (row.y - 0.75, row.y + height + 0.4)
        canvas.box(PSD, row.left - 0.3, low, row.right + 0.3, high)

    # one ThickGateOx over all transistor rows
    mos = [row for row in rows if any(isinstance(item, (Segment, Block)) for item in row.items)]
    boxes = [ring.box() for ring in rings]
    left = min([row.left - EDGE for row in mos] + [box[0] for box in boxes]) - 0.5
    right = max([row.right + EDGE for row in mos] + [box[2] for box in boxes]) + 0.5
    bottom = min(row.y - row.core_below for row in mos) - 0.3
    top = max(row.y + row.core_above for row in mos) + 0.3
    canvas.box(THICKOX, left, bottom, right, top)
