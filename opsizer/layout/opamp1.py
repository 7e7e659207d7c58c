"""Floorplan of opamp1: face-to-face row pairs of common-centroid arrays, mirrored about the axis.

Each matched pair is split over two rows that face each other across one channel of drains and
sources, with the p device left of the axis in the lower row and right of it in the upper row. Every
row is the mirror image of its left half with the devices and nets of each pair exchanged, so each
differential net is routed as the mirror image of its partner. The compensation capacitors lie over
the rows, the p side's column left of the axis, and the input pair sits alone below the supply star.
"""

import re
from dataclasses import dataclass, field, replace

from .canvas import METAL4
from .passives import Canopy, Resistors, chain_of
from .rows import NTAP, NTAP_CLEAR, NWELL_MARGIN, PCELLS, PTAP, PTAP_CLEAR, Block, Finger, Ring, Row, Segment, chain
from .routing import SUPPLY_SPACE, SUPPLY_TRUNK, Wiring

NAME = "opamp1"

DEVICE_PAIRS = {"XIP": "XIN", "XSP": "XSN", "XCP": "XCN", "XPCP": "XPCN", "XLP": "XLN", "XFP": "XFN", "XOP": "XON",
                "XKP": "XKN", "XNP": "XNN", "XRP": "XRN", "XGP": "XGN", "XE0": "XE5", "XE1": "XE2", "XE3": "XE4"}
DEVICE_PAIRS |= {n: p for p, n in list(DEVICE_PAIRS.items())}

# The triode devices are single fingers 79 um long, mirrored about the axis in two rows but not
# common-centroid, so the placement check leaves them out.
MATCHED = [(p, n) for p, n in DEVICE_PAIRS.items() if p < n and p not in ("XRN", "XRP")]
MATCHED = sorted({tuple(sorted(pair, key=lambda name: (name[-1] not in "P0135", name))) for pair in MATCHED})
NET_PAIRS = [("inp", "inn"), ("xp", "xn"), ("o1p", "o1n"), ("outp", "outn"), ("pp", "pn")]

NET_MIRROR = {"inp": "inn", "outp": "outn", "xp": "xn", "o1p": "o1n", "pp": "pn", "ngp": "ngn", "etail": "etail_cm",
              "eref": "cmfb_out", "vcm": "cm"}

# Current that moves with the output, or with the error amplifier's steering, returns on a branch of its
# own that meets the rest of its supply only at the pin. Sharing wire with the bias mirrors would move
# their sources and close a second common-mode loop around the CMFB.
SUPPLY_BRANCHES = {"XOP": "output", "XON": "output", "XKP": "output", "XKN": "output", "XGP": "output",
                   "XGN": "output", "XE0": "error", "XE5": "error", "XE3": "error", "XE4": "error", "XB8": "clamp"}
# gates, the clamp, and the input pair's ring and dummies carry no current at the operating point
QUIET = ("quiet", "clamp", "guard")

# High-impedance nodes and the outputs keep an empty trunk column on each side. With the twin trunks
# of o1p and o1n side by side, their 19 fF of coupling took about 4 deg of phase margin after extraction.
SPACED = ("o1p", "o1n", "outp", "outn", "xp", "xn", "pp", "pn")

DIRECTIONS = {"inp": "INPUT", "inn": "INPUT", "vcm": "INPUT", "ibias": "INPUT", "cmfb_in": "INPUT",
              "outp": "OUTPUT", "outn": "OUTPUT", "cmfb_out": "OUTPUT"}
CANOPY_GAP = 2.0


def mirror_net(net):
    for left, right in NET_MIRROR.items():
        if net == left:
            return right
        if net == right:
            return left
    if found := re.fullmatch(r"r([pn])(\d+)", net):
        return "r" + {"p": "n", "n": "p"}[found[1]] + found[2]
    return net


def side(net):
    """-1 for the p net of a pair that is routed as a mirror image, +1 for its partner. vcm and cm swap
    places in the mirrored error pair, but cm also runs up to the sense resistors, so each is routed
    as a net of its own."""
    if net in ("vcm", "cm"):
        return 0
    if net in NET_MIRROR:
        return -1
    if net in NET_MIRROR.values():
        return 1
    if found := re.fullmatch(r"r([pn])\d+", net):
        return -1 if found[1] == "p" else 1
    return 0


def partner(device):
    return DEVICE_PAIRS.get(device, device)


@dataclass
class Plan:
    rows: list
    rings: list
    canopy: Canopy
    canopy_row: Row
    wiring: Wiring
    directions: dict = field(default_factory=lambda: DIRECTIONS)

    @staticmethod
    def tap_net(pcell):
        return {"ptap1": "vss", "ntap1": "vdd"}[pcell]


def branch(device, net, gate=False):
    """The supply branch that a terminal joins: its own for the devices listed, quiet for a gate."""
    if net not in ("vdd", "vss"):
        return net
    if gate:
        return f"{net}.quiet"
    return f"{net}.{SUPPLY_BRANCHES[device]}" if device in SUPPLY_BRANCHES else net


def plan(devices, canvas):
    """Rows from the bottom up: the input pair, the sinks and the tail, the output sinks and bias, the
    negative conductance, the cascodes, the pMOS block and the sense resistors."""
    # The layout draws exactly the netlist's fingers, so a pair device needs an even count to put half in each row.
    for name in DEVICE_PAIRS:
        if name in devices and name not in ("XRP", "XRN") and devices[name].count % 2:
            raise RuntimeError(f"{name} has {devices[name].count} fingers, which do not split over two facing rows")

    def finger(name):
        device = devices[name]
        drain, gate, source, _ = device.nets
        return Finger(name, branch(name, gate, gate=True), branch(name, drain), branch(name, source), PCELLS[device.model],
                      device.finger, device.params["l"])

    def of(name, count):
        return [finger(name)] * count

    def fingers(name):
        return devices[name].count

    def half(name):
        """A pair device's fingers in one of its two rows."""
        if fingers(name) % 2:
            raise RuntimeError(f"{name} has {fingers(name)} fingers, which do not split over two facing rows")
        return of(name, fingers(name) // 2)

    def whole(name):
        return of(name, fingers(name))

    def dummy(like, net):
        """A finger with every terminal on the net of the strip that it shares, which LVS drops as shorted."""
        one = finger(like)
        return Finger("dummy", net, net, net, one.pcell, one.width, one.length)

    placed = {}

    def count(left, center):
        for name in [one.device for one in left] + [partner(one.device) for one in left] + [one.device for one in center]:
            placed[name] = placed.get(name, 0) + 1

    def row(left, center, block, items_left=(), items_right=(), **options):
        """The left half, the middle and the mirror image of the left half, in one row."""
        count(left, center)
        half = chain(left)
        image = [segment.mirrored(partner, mirror_net) for segment in reversed(half)]
        if block is None:
            return Row([*items_left, *join(half, image), *items_right], **options)
        return Row([*items_left, *half, block, *image, *items_right], **options)

    def facing(lower, upper, lower_center=(), upper_center=(), tap="ptap1", cell=None, items_left=(), items_right=()):
        """Two rows that face each other, the upper one flipped and holding the mirror of the lower one's pairs.
        Middles of different widths are centred in a shared width, so every pair keeps a common centroid."""
        blocks = [None, None]
        if lower_center or upper_center:
            blocks = [Block(chain(lower_center)), Block(chain(upper_center))]
            blocks[0].partner, blocks[1].partner = blocks[1], blocks[0]
        return [row(lower, lower_center, blocks[0], items_left, items_right, tap=tap, cell=cell),
                row(upper, upper_center, blocks[1], tap=tap, cell=cell, flip=True)]

    # input pair: AABB units with the tail shared at both ends of every unit
    a, b = finger("XIP"), finger("XIN")
    units = devices["XIP"].count // 2
    guard = "vss.guard"
    pattern = ([a, a, b, b] * units)[:units]
    ends = dummy("XIP", "tail")
    pair = facing([ends] + pattern, [ends] + [b if one is a else a for one in pattern], tap=None, cell="input_pair")
    rows = list(pair)

    # sinks, output sinks, error tails and the bias references, with the input pair's tail spread over
    # the middles of both row pairs so that neither is wider than it must be
    sinks, output = dummy("XSP", "vss"), dummy("XKP", "vss.output")
    bias = whole("XB1") + whole("XB0") + whole("XB3")
    split = tail_split(fingers("XT"), 1 + fingers("XSP") // 2, 1 + (fingers("XKP") + fingers("XE0")) // 2, len(bias))
    rows += facing([sinks] + half("XSP"), [sinks] + half("XSN"), of("XT", split[0]), of("XT", split[1]))
    rows += facing([output] + half("XKP") + half("XE0"), [output] + half("XKN") + half("XE5"),
                   bias + of("XT", split[2]), of("XT", split[3]))

    # negative conductance and its triode devices
    rows += facing(half("XGP") + half("XNP"), half("XGN") + half("XNN"))
    rows += [Row(chain(of("XRP", 1)), tap="ptap1"), Row(chain(of("XRN", 1)), tap="ptap1", flip=True)]
    placed["XRP"] = placed["XRN"] = 1

    # cascodes with the error pair, the vcn diodes and the degeneration string
    string = chain_of(devices, [name for name in devices if name.startswith("XRE")], "etail")
    middle = len(string) // 2
    rows += facing([dummy("XCP", "xp")] + half("XCP") + half("XE1"),
                   [dummy("XCN", "xn")] + half("XCN") + half("XE2"), whole("XB6"), whole("XB7"),
                   items_left=[Resistors(devices, string[:middle], True)], items_right=[Resistors(devices, string[middle:], False)])

    # pMOS block: cascodes, second stage, error loads and bias next to the nMOS cascodes, which keeps o1p
    # and o1n short, then the loads
    pmos = facing(half("XLP") + [dummy("XPCP", "pp")] + half("XPCP") + half("XOP") + half("XE3"),
                  half("XLN") + [dummy("XPCN", "pn")] + half("XPCN") + half("XON") + half("XE4"), whole("XB4"), whole("XB8"), tap=None)
    pmos[1].tap = "ntap1"
    loads = dummy("XFP", "vdd")
    pmos += facing([loads] + half("XFP"), [loads] + half("XFN"), whole("XB2"), whole("XB5"), tap=None)
    rows += pmos

    # common-mode sense resistors, one serpentine a side
    sense = sorted(name for name in devices if devices[name].model == "rppd" and not name.startswith("XRE"))
    rows.append(Row([Resistors(devices, chain_of(devices, [name for name in sense if name.startswith("XRp")], "outp"), True),
                     Resistors(devices, chain_of(devices, [name for name in sense if name.startswith("XRn")], "outn"), False)]))

    for name, device in devices.items():
        if device.model in PCELLS and placed.get(name, 0) != fingers(name):
            raise RuntimeError(f"{name} has {fingers(name)} fingers and the floorplan places {placed.get(name, 0)}")

    rings = [Ring(pair, "ptap1", PTAP, PTAP_CLEAR, guard), Ring(pmos, "ntap1", NTAP, NTAP_CLEAR, "vdd", NWELL_MARGIN)]
    caps = sorted((device for device in devices.values() if device.model == "cap_cmim"), key=lambda device: device.name)
    columns = [[cap for cap in caps if cap.nets[0] == "outp"], [cap for cap in caps if cap.nets[0] == "outn"]]
    canopy = Canopy(columns, CANOPY_GAP)

    offset = SUPPLY_TRUNK + SUPPLY_SPACE
    wiring = Wiring(mirror=mirror_net, side=side, quiet=QUIET,
                    supply_x={"vdd": 0.0, "vdd.output": offset, "vdd.error": 2 * offset,
                              "vss": 0.0, "vss.output": offset, "vss.error": 2 * offset},
                    least_x={net: CANOPY_GAP / 2 + 3.0 for net in ("xp", "xn", "outp", "outn")},
                    shields={"inp": guard, "inn": guard}, spaced=SPACED)
    return Plan(rows, rings, canopy, rows[2], wiring)


def tail_split(tail, sinks_half, outputs_half, bias):
    """Tail fingers in the middles of the sink rows (lower, upper) and of the output rows (lower, upper), the
    widest of the four rows as narrow as it can be, counted in fingers."""
    best = None
    for sinks in range(tail + 1):
        for lower in range(tail - sinks + 1):
            upper = tail - sinks - lower
            first = 2 * sinks_half + (sinks + 1) // 2
            second = 2 * outputs_half + max(bias + lower, upper)
            key = (max(first, second), tail - sinks)
            if best is None or key < best[0]:
                best = (key, ((sinks + 1) // 2, sinks // 2, lower, upper))
    return best[1]


def join(first, second):
    """Two runs of segments, the last of the first and the first of the second merged where they share a strip."""
    if not first or not second:
        return list(first) + list(second)
    a, b = first[-1], second[0]
    if (a.pcell, a.finger, a.length) != (b.pcell, b.finger, b.length) or a.strips[-1] != b.strips[0]:
        return list(first) + list(second)
    merged = Segment(Finger("", "", "", "", a.pcell, a.finger, a.length), "", "")
    merged.gates, merged.strips, merged.devices = a.gates + b.gates, a.strips + b.strips[1:], a.devices + b.devices
    return list(first[:-1]) + [merged] + list(second[1:])
