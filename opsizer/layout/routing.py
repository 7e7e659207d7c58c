"""Channel routing: Metal3 lanes in the channels between rows, joined by Metal4 trunks, and the supply stars."""

import statistics
from dataclasses import dataclass, field

import klayout.db as db

from .canvas import METAL2, METAL3, METAL4, METAL5, VIA1, VIA2, VIA3, VIA4, snap

STUB = 0.22
TRACK = 0.26
TRACK_PITCH = 0.6
TRUNK = 0.26
TRUNK_PITCH = 0.6
CHANNEL_MARGIN = 0.3
CHANNEL_MIN = 1.2
SUPPLY_SLOTS = 2
SUPPLY_TRUNK = 2.0
SUPPLY_SPACE = 0.34
STAR_WIDTH = 2.0
STAR_GAP = 1.0


@dataclass
class Wiring:
    """What the floorplan tells the router about its nets.

    side(net) is -1 for the p net of a differential pair, which runs left of the axis, +1 for its n
    partner and 0 otherwise. Supply branches are named SUPPLY.BRANCH; those in quiet carry no current
    at the operating point and are drawn as signal wires, the others get wide trunks at supply_x.
    """
    mirror: object
    side: object
    supplies: tuple = ("vdd", "vss")
    quiet: tuple = ()
    supply_x: dict = field(default_factory=dict)
    least_x: dict = field(default_factory=dict)
    shields: dict = field(default_factory=dict)
    spaced: tuple = ()

    def supply_of(self, net):
        head = net.split(".")[0]
        return head if head in self.supplies else None

    def is_quiet(self, net):
        return self.supply_of(net) is not None and net.partition(".")[2] in self.quiet

    def slots(self, net):
        return SUPPLY_SLOTS if self.supply_of(net) and not self.is_quiet(net) else 1

    def trunk_width(self, net):
        return SUPPLY_TRUNK if self.slots(net) > 1 else TRUNK


@dataclass
class Net:
    name: str
    stubs: list = field(default_factory=list)
    bands: set = field(default_factory=set)
    trunk: float = None
    twin: float = None
    extent: db.DBox = None
    layer: tuple = METAL4
    reach: dict = field(default_factory=dict)

    def trunks(self):
        return [x for x in (self.trunk, self.twin) if x is not None]


def band_of(row, terminal):
    """Channel k lies under row k. Its band 2k takes the stubs from below and band 2k + 1 those from above."""
    return 2 * (row + 1) if terminal.up else 2 * row + 1


def collect(terminals, ports):
    nets = {}
    for index, found in enumerate(terminals):
        for terminal in found:
            net = nets.setdefault(terminal.net, Net(terminal.net))
            net.stubs.append((band_of(index, terminal), terminal))
            net.bands.add(band_of(index, terminal))
    return {name: net for name, net in nets.items() if len(net.stubs) > 1 or name in ports}


def plan_routes(nets, ports, wiring):
    """Trunk x on Metal4 and track lanes on Metal3, both from the x of the terminals alone.

    The p net of a pair takes a column left of the axis and its partner the same column on the right. A
    net of its own gets twin trunks, one on each side, so that both members of every pair see the same
    neighbours. Every supply branch trunk is held free up to the band past its supply's last one, where
    draw_stars joins the branches.
    """
    trunks = []

    def free(x, low, high, width=TRUNK):
        for other, other_low, other_high, other_width in trunks:
            space = SUPPLY_SPACE if max(width, other_width) > TRUNK else TRUNK_PITCH - TRUNK
            if abs(x - other) < (width + other_width) / 2 + space - 1e-6 and not (high + 1 < other_low or low > other_high + 1):
                return False
        return True

    def columns(net):
        """The columns, in trunk pitches around its own, that a net needs: shielded and spaced nets hold a
        neighbour on each side, for the shields or for an empty column."""
        return (-1, 0, 1) if net.name in wiring.shields or net.name in wiring.spaced else (0,)

    def usable(net, column):
        low, high = min(net.bands), max(net.bands)
        if abs(column * TRUNK_PITCH) < wiring.least_x.get(net.name, 0.0) - 1e-6:
            return False
        return all(free((column + offset) * TRUNK_PITCH, low, high) for offset in columns(net))

    def hold(net, column):
        low, high = min(net.bands), max(net.bands)
        for offset in columns(net):
            trunks.append(((column + offset) * TRUNK_PITCH, low, high, TRUNK))
        net.trunk = snap(column * TRUNK_PITCH)

    def twins(net, start):
        for column in range(max(start, 1), 4000):
            if usable(net, -column) and usable(net, column):
                hold(net, column)
                net.twin = net.trunk
                hold(net, -column)
                return
        raise RuntimeError(f"no room for the trunks of {net.name}")

    def wanted(net):
        return round(statistics.median(stub.x for _, stub in net.stubs) / TRUNK_PITCH)

    def one_sided(net):
        by_band = {}
        for band, stub in net.stubs:
            by_band.setdefault(band, set()).add((stub.x > 1e-6) - (stub.x < -1e-6))
        return all(len(sides - {0}) <= 1 for sides in by_band.values())

    # supply branches, held up to the star band
    stars = {}
    for supply, upward in (("vdd", True), ("vss", False)):
        bands = [band for net in nets.values() if wiring.supply_of(net.name) == supply and not wiring.is_quiet(net.name)
                 for band in net.bands]
        if supply not in nets or not bands:
            raise RuntimeError(f"the supply {supply} has no terminals")
        stars[supply] = max(bands) + 1 if upward else min(bands) - 1
    supplies = [net for net in nets.values() if wiring.supply_of(net.name)]
    for net in sorted(supplies, key=lambda net: (wiring.is_quiet(net.name), net.name)):
        supply = wiring.supply_of(net.name)
        low, high = min(net.bands | {stars[supply]}), max(net.bands | {stars[supply]})
        if wiring.is_quiet(net.name):
            net.bands = net.bands | {stars[supply]}
            twins(net, abs(wanted(net)))
            continue
        if net.name not in wiring.supply_x:
            raise RuntimeError(f"the supply branch {net.name} has no trunk position")
        x = wiring.supply_x[net.name]
        net.trunk, net.twin = (-x, x) if x else (0.0, None)
        others = [trunk for trunk in trunks if not (high < trunk[1] or low > trunk[2])]
        for position in net.trunks():
            if any(abs(position - other) < (SUPPLY_TRUNK + width) / 2 + SUPPLY_SPACE - 1e-6 for other, _, _, width in others):
                raise RuntimeError(f"the trunk of {net.name} meets another trunk")
            trunks.append((position, low, high, SUPPLY_TRUNK))

    # pairs first, mirrored about the axis, then the nets of their own
    done = set()
    for net in sorted(nets.values(), key=lambda net: (wiring.side(net.name) == 0, net.name)):
        if net.trunk is not None or net.name in done or not (len(net.bands) > 1 or net.name in ports):
            continue
        partner = nets.get(wiring.mirror(net.name))
        side = wiring.side(net.name)
        if side and partner is not None and partner is not net:
            left, right = (net, partner) if side < 0 else (partner, net)
            # A pair whose stubs lie on one side of the axis in every band gets a trunk on each side, so
            # that no lane has to cross the axis to reach its net's trunk.
            twin = one_sided(left) and one_sided(right) and left.name not in wiring.shields
            # the twins of a spaced pair keep an empty column between them
            gap = 2 if left.name in wiring.spaced else 1
            start = abs(wanted(left))
            for step in range(2000):
                column = start + step
                needed = [(left, -column), (right, column)] + ([(left, column + gap), (right, -column - gap)] if twin else [])
                if all(usable(one, at) for one, at in needed):
                    if twin:
                        hold(left, column + gap)
                        hold(right, -column - gap)
                        left.twin, right.twin = left.trunk, right.trunk
                    hold(left, -column)
                    hold(right, column)
                    done |= {left.name, right.name}
                    break
            else:
                raise RuntimeError(f"no room for the trunks of {left.name} and {right.name}")
            continue
        twins(net, abs(wanted(net)))

    # Each band's lane joins the trunks on the sides where its stubs are. A net whose twin trunks no
    # lane joins gets one more lane across the axis, in the same band as its partner's.
    spans, joined = {}, {}
    for net in nets.values():
        by_band = {}
        for band, stub in net.stubs:
            by_band.setdefault(band, []).append(stub.x)
        for band, xs in by_band.items():
            if net.trunk is None and len(xs) < 2:
                continue
            reached = [x for x in net.trunks() if net.twin is None or any(stub * x > 0 or abs(stub) < 1e-6 for stub in xs)]
            spans.setdefault(band, {})[net.name] = (xs, reached)
            if len(reached) == 2:
                joined[net.name] = band
    # The crossing lanes of a pair share a band, so one of them lies above the other. A pair crosses in
    # two bands of opposite parity where it can, where the lane order swaps, so both nets see the same.
    crossed = {}
    for net in sorted(nets.values(), key=lambda net: net.name):
        if net.twin is None or net.name in joined:
            continue
        partner = wiring.mirror(net.name)
        band = joined.get(partner) if partner in joined and partner != net.name else None
        if band is None or net.name not in spans.get(band, {}):
            common = sorted(net.bands & nets[partner].bands) if partner in nets and partner != net.name else []
            candidates = [band for band in (common or sorted(net.bands)) if net.name in spans.get(band, {})]
            band = candidates[len(candidates) // 2]
        chosen = [band]
        if wiring.side(net.name) and partner in crossed:
            chosen = crossed[partner]
        elif wiring.side(net.name) and partner in nets and partner != net.name:
            other = [one for one in sorted(net.bands & nets[partner].bands) if one % 2 != band % 2
                     and net.name in spans.get(one, {}) and partner in spans.get(one, {})]
            if other:
                chosen.append(min(other, key=lambda one: abs(one - band)))
        chosen = [one for one in chosen if net.name in spans.get(one, {})] or [band]
        for one in chosen:
            xs, _ = spans[one][net.name]
            spans[one][net.name] = (xs, net.trunks())
        crossed[net.name] = chosen
        joined[net.name] = chosen[0]

    lane_spans = {}
    for band, found in spans.items():
        for name, (xs, reached) in found.items():
            half = wiring.trunk_width(name) / 2
            ends = xs + [x + sign * (half - 0.2) for x in reached for sign in (-1, 1)]
            low, high = min(ends) - 0.2, max(ends) + 0.2
            middle = (low + high) / 2
            low, high = min(low, middle - 0.4), max(high, middle + 0.4)
            lane_spans.setdefault(band, []).append((name, snap(low), snap(high), tuple(reached)))

    # Pairs take their lanes first and together, one lane for both where their spans do not meet.
    # Nets of their own fill in after them.
    def clear(used, low, high):
        return all(high + 0.5 < other_low or low > other_high + 0.5 for other_low, other_high in used)

    lanes, counts = {}, {}
    for band, items in sorted(lane_spans.items()):
        taken = []
        found = {name: (low, high) for name, low, high, _ in items}
        reached = {name: trunks for name, _, _, trunks in items}

        def fits(lane, name):
            low, high = found[name]
            return all(lane + k >= len(taken) or clear(taken[lane + k], low, high) for k in range(wiring.slots(name)))

        def take(lane, name):
            low, high = found[name]
            slots = wiring.slots(name)
            while len(taken) < lane + slots:
                taken.append([])
            for k in range(slots):
                taken[lane + k].append((low, high))
            lanes[(band, name)] = (lane, low, high, slots, reached[name])

        pairs = sorted({tuple(sorted((name, wiring.mirror(name)), key=wiring.side)) for name in found
                        if wiring.side(name) and wiring.mirror(name) in found})
        for left, right in pairs:
            first, second = (left, right) if band % 2 == 0 else (right, left)
            (a_low, a_high), (b_low, b_high) = found[first], found[second]
            lane = 0
            if clear([(a_low, a_high)], b_low, b_high):
                while not (fits(lane, first) and fits(lane, second)):
                    lane += 1
                take(lane, first)
                take(lane, second)
                continue
            while not fits(lane, first):
                lane += 1
            take(lane, first)
            # a spaced pair keeps the lane between its two crossings empty where they overlap
            below = lane
            if first in wiring.spaced:
                lane += 2
            while not fits(lane, second):
                lane += 1
            take(lane, second)
            if first in wiring.spaced:
                for gap in range(below + 1, lane):
                    taken[gap].append((max(a_low, b_low), min(a_high, b_high)))
        for name in sorted(found, key=lambda name: (wiring.side(name) != 0, name)):
            if (band, name) in lanes:
                continue
            lane = 0
            while not fits(lane, name):
                lane += 1
            take(lane, name)
        counts[band] = len(taken)
    return lanes, counts


def stack(rows, counts):
    """Sets the row heights from the channels between them and returns the y of the first lane of every band."""
    y, bases = 0.0, {}
    for index, row in enumerate(rows + [None]):
        lower, upper = counts.get(2 * index, 0), counts.get(2 * index + 1, 0)
        height = max(CHANNEL_MIN, 2 * CHANNEL_MARGIN + (lower + upper) * TRACK_PITCH + 0.3)
        bases[2 * index] = y + CHANNEL_MARGIN + TRACK_PITCH / 2
        bases[2 * index + 1] = y + height - CHANNEL_MARGIN - TRACK_PITCH / 2
        y += height
        if row is not None:
            row.y = snap(y + row.below, 0.01)
            y = row.y + row.above
    return bases


def lane_y(bases, band, lane, slots=1):
    return snap(bases[band] + (lane + (slots - 1) / 2) * (1 if band % 2 == 0 else -1) * TRACK_PITCH)


def draw_routes(canvas, nets, lanes, bases, wiring):
    """Stubs, lanes and trunks; returns {net: (x, y low, y high)} of every net's first trunk."""
    trunks = {}
    for net in nets.values():
        for band, stub in net.stubs:
            if (band, net.name) not in lanes:
                continue
            lane, _, _, slots, _ = lanes[(band, net.name)]
            y = lane_y(bases, band, lane, slots)
            canvas.cut(VIA1, stub.x, stub.y)
            canvas.box(METAL2, stub.x - STUB / 2, min(stub.y, y) - 0.155, stub.x + STUB / 2, max(stub.y, y) + 0.155)
            canvas.cut(VIA2, stub.x, y)
        ends = {x: [] for x in net.trunks()}
        half_trunk = wiring.trunk_width(net.name) / 2
        for (band, name), (lane, low, high, slots, reached) in lanes.items():
            if name != net.name:
                continue
            y = lane_y(bases, band, lane, slots)
            half = ((slots - 1) * TRACK_PITCH + TRACK) / 2
            canvas.box(METAL3, low, y - half, high, y + half)
            for x in reached:
                if slots > 1:
                    canvas.cuts(VIA3, x - half_trunk, y - half, x + half_trunk, y + half)
                else:
                    canvas.cut(VIA3, x, y)
                ends[x] += [y - max(half, 0.155), y + max(half, 0.155)]
        for x, found in ends.items():
            if not found:
                raise RuntimeError(f"the trunk of {net.name} at x = {x:g} um meets no lane")
            low, high = min(found), max(found)
            middle = (low + high) / 2
            low, high = min(low, middle - 0.755), max(high, middle + 0.755)
            box = canvas.box(METAL4, x - half_trunk, low, x + half_trunk, high)
            net.reach[x] = (low, high)
            if x == net.trunk:
                net.extent = box
                trunks[net.name] = (x, low, high)
    return trunks


def draw_shields(canvas, nets, lanes, bases, wiring):
    """A Metal4 line on each side of every shielded trunk, tied by Via3 to each lane of its shield net that it crosses."""
    for name, shield in wiring.shields.items():
        net = nets[name]
        ground = [(lane_y(bases, band, lane, slots), low, high) for (band, owner), (lane, low, high, slots, _) in lanes.items()
                  if owner == shield]
        for offset in (-TRUNK_PITCH, TRUNK_PITCH):
            x = net.trunk + offset
            crossing = [y for y, low, high in ground if low + 0.2 <= x <= high - 0.2]
            if not crossing:
                raise RuntimeError(f"the shield of {name} at x = {x:g} um crosses no lane of {shield}")
            low = min(crossing + [net.extent.bottom + 0.155]) - 0.155
            high = max(crossing + [net.extent.top - 0.155]) + 0.155
            canvas.box(METAL4, x - TRUNK / 2, low, x + TRUNK / 2, high)
            for y in crossing:
                canvas.cut(VIA3, x, y)


def draw_stars(canvas, nets, wiring):
    """Joins the branches of each supply on a Metal5 bar past their last lanes. The bar is the pin.

    The core branch meets the bar under the label, and the other branches along it, so that no wire
    carries the current of two branches. Quiet branches only reach the bar.
    """
    bars = {}
    for supply, upward in (("vdd", True), ("vss", False)):
        branches = [net for net in nets.values() if wiring.supply_of(net.name) == supply and net.trunk is not None]
        loud = [net for net in branches if not wiring.is_quiet(net.name)]
        if upward:
            edge = snap(max(high for net in loud for _, high in net.reach.values()) + STAR_GAP)
            bottom, top = edge, edge + STAR_WIDTH
        else:
            edge = snap(min(low for net in loud for low, _ in net.reach.values()) - STAR_GAP)
            bottom, top = edge - STAR_WIDTH, edge
        for net in branches:
            half = wiring.trunk_width(net.name) / 2
            for x, (low, high) in net.reach.items():
                canvas.box(METAL4, x - half, min(low, bottom), x + half, max(high, top))
                canvas.cuts(VIA4, x - half, bottom, x + half, top)
        left = min(x - wiring.trunk_width(net.name) / 2 for net in branches for x in net.trunks())
        right = max(x + wiring.trunk_width(net.name) / 2 for net in branches for x in net.trunks())
        nets[supply].extent = canvas.box(METAL5, left, bottom, right, top)
        nets[supply].layer = METAL5
        bars[supply] = (bottom, top)
    return bars
