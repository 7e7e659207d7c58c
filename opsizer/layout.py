"""Layout and LEF abstract of opamp1, drawn from the rendered netlist with the SG13_dev PCells."""

import math
import os
import re
import statistics
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import netlist

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
LABEL = 25

LEF_METALS = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5", TOPMETAL1: "TopMetal1"}

# routing grid
GRID = 0.005
CUT = 0.19
STUB = 0.22
TRACK = 0.26
TRACK_PITCH = 0.6
TRUNK = 0.26
TRUNK_PITCH = 0.6
CHANNEL_MARGIN = 0.3
CHANNEL_MIN = 1.2

# device rows
GAP = 0.6
PAD_TOP = 0.2
BAR_DEPTH = 0.54
EDGE = 1.0
PTAP = 0.78
NTAP = 1.0  # narrower ntap1 rings fail NBL.a
PTAP_CLEAR = 0.8
NTAP_CLEAR = 1.3
NWELL_MARGIN = 1.0
LATCHUP_SPAN = 30.0
TAPS = {"ptap1": (PTAP, 0.6, "vss"), "ntap1": (NTAP, 0.9, "vdd")}

# passives
CAP_MARGIN = 0.6

# supplies
SUPPLIES = ("vdd", "vss")
SUPPLY_SLOTS = 2
SUPPLY_TRUNK = 2.0
SUPPLY_SPACE = 0.34
STAR_WIDTH = 2.0
STAR_GAP = 1.0
CUT_SPACE = 0.29
CUT_ENCLOSURE = 0.06

# Current that moves with the output, or with the error amplifier's steering, returns on a branch of its
# own that meets the rest of its supply only at the pin. Sharing wire with the bias mirrors would move
# their sources and close a second common-mode loop around the CMFB.
SUPPLY_BRANCHES = {"XOP": "output", "XON": "output", "XKP": "output", "XKN": "output", "XGP": "output",
                   "XGN": "output", "XE0": "error", "XE5": "error", "XE3": "error", "XE4": "error", "XB8": "clamp"}

# Branches that carry no current at the operating point are drawn as signal wires.
QUIET_BRANCHES = ("quiet", "clamp")

INPUTS = {"inp", "inn", "vcm", "ibias", "cmfb_in"}
OUTPUTS = {"outp", "outn", "cmfb_out"}


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 4)


def micron(value):
    return f"{round(value, 3):g}u"


def shift(x, y):
    return db.DTrans(db.DVector(x, y))


# netlist

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    return float(found[1]) * SCALE.get(found[2].lower(), 1.0)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict

    @property
    def count(self):
        return int(self.params.get("ng", 1)) * int(self.params.get("m", 1))

    @property
    def finger(self):
        return snap(self.params["w"] / int(self.params.get("ng", 1)), 0.01)


def parse(text):
    ports, devices = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = Device(words[0], nets.pop(), nets, {key: number(value) for key, value in params.items()})
    return ports, devices


def mirror_net(net):
    if found := re.fullmatch(r"(in|out|x|o1|p|ng)([pn])", net):
        return found[1] + {"p": "n", "n": "p"}[found[2]]
    if found := re.fullmatch(r"r([pn])(\d+)", net):
        return "r" + {"p": "n", "n": "p"}[found[1]] + found[2]
    return net


DEVICE_PAIRS = {"XIP": "XIN", "XSP": "XSN", "XCP": "XCN", "XPCP": "XPCN", "XLP": "XLN", "XFP": "XFN", "XOP": "XON",
                "XKP": "XKN", "XNP": "XNN", "XRP": "XRN", "XGP": "XGN", "XE0": "XE5", "XE1": "XE2", "XE3": "XE4"}
DEVICE_PAIRS |= {n: p for p, n in DEVICE_PAIRS.items()}


# drawing

def pcell_library():
    if library := db.Library.library_by_name("SG13_dev"):
        return library
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    for folder in (root, root / "pycell4klayout-api/source/python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # The kit's library writes each preprocessed module to the temp folder under a fixed name and
    # deletes it after loading, so two layouts built at once race on that file. Each load gets a
    # temp folder of its own.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2-pcells-") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = saved
    return db.Library.library_by_name("SG13_dev")


class Canvas:
    def __init__(self, name):
        pcell_library()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def cell(self, name):
        if name is None:
            return self.top
        if name not in self.cells:
            self.cells[name] = self.layout.create_cell(name)
            self.top.insert(db.CellInstArray(self.cells[name].cell_index(), db.Trans()))
        return self.cells[name]

    def box(self, layer, x1, y1, x2, y2, cell=None):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(box)
        return box

    def cut(self, layer, x, y, size=CUT, cell=None):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def cuts(self, layer, x1, y1, x2, y2):
        """As many cuts as fit in the overlap of two metals, at least one."""
        pitch = CUT + CUT_SPACE
        columns = max(1, int((abs(x2 - x1) - 2 * CUT_ENCLOSURE - CUT) / pitch + 1e-6) + 1)
        rows = max(1, int((abs(y2 - y1) - 2 * CUT_ENCLOSURE - CUT) / pitch + 1e-6) + 1)
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        for column in range(columns):
            for row in range(rows):
                self.cut(layer, middle_x + (column - (columns - 1) / 2) * pitch, middle_y + (row - (rows - 1) / 2) * pitch)

    def variant(self, name, params):
        found = self.layout.create_cell(name, "SG13_dev", params)
        if found is None:
            raise RuntimeError(f"the PCell {name} is not in SG13_dev")
        return found

    def pcell(self, name, params, trans, cell=None):
        (cell or self.top).insert(db.DCellInstArray(self.variant(name, params).cell_index(), trans))

    def boxes(self, cell, layer):
        return sorted((shape.dbbox() for shape in cell.shapes(self.layout.layer(*layer)).each() if shape.is_box()),
                      key=lambda box: (box.left, box.bottom))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], LABEL)).insert(db.DText(text, snap(x), snap(y)))


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    up: bool


# transistor rows

@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    drain: str
    source: str
    pcell: str
    width: float
    length: float


def branch(device, net, gate=False):
    """The supply branch that a terminal joins: its own for the devices listed, quiet for a gate."""
    if net not in SUPPLIES:
        return net
    if gate:
        return f"{net}.quiet"
    return f"{net}.{SUPPLY_BRANCHES[device]}" if device in SUPPLY_BRANCHES else net


def supply_of(net):
    return net.split(".")[0] if net.split(".")[0] in SUPPLIES else None


def fingers(devices, name, count=None):
    device = devices[name]
    drain, gate, source, _ = device.nets
    pcell = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[device.model]
    one = Finger(name, branch(name, gate, gate=True), branch(name, drain), branch(name, source), pcell,
                 device.finger, device.params["l"])
    return [one] * (device.count if count is None else count)


def mirrored(devices, left):
    return [fingers(devices, DEVICE_PAIRS.get(one.device, one.device), 1)[0] for one in reversed(left)]


def spread(devices, *names):
    """Interleaves devices in pairs of fingers, which share a drain, spread evenly along the row."""
    pieces = []
    for name in names:
        total = fingers(devices, name)
        chunks = [total[start:start + 2] for start in range(0, len(total), 2)]
        pieces += [((index + 0.5) / len(chunks), name, chunk) for index, chunk in enumerate(chunks)]
    return [one for *_, chunk in sorted(pieces, key=lambda piece: piece[:2]) for one in chunk]


class Segment:
    """One multi-finger PCell whose fingers may belong to different devices that share diffusion."""

    def __init__(self, first, left, right):
        self.pcell, self.finger, self.length = first.pcell, first.width, first.length
        self.gates, self.strips, self.devices = [first.gate], [left, right], [first.device]

    def fits(self, finger):
        return (finger.pcell, finger.width, finger.length) == (self.pcell, self.finger, self.length) and \
            self.strips[-1] in (finger.source, finger.drain)

    def add(self, finger):
        self.strips.append(finger.drain if self.strips[-1] == finger.source else finger.source)
        self.gates.append(finger.gate)
        self.devices.append(finger.device)

    def prepare(self, canvas):
        self.params = {"w": micron(self.finger * len(self.gates)), "l": micron(self.length), "ng": str(len(self.gates))}
        cell = canvas.variant(self.pcell, self.params)
        self.width = max(box.right for box in canvas.boxes(cell, ACTIV))
        self.height = self.finger
        self.strip_x = [box.center().x for box in canvas.boxes(cell, METAL1)]
        self.gate_x = [(box.left, box.right) for box in canvas.boxes(cell, POLY)]
        if len(self.strip_x) != len(self.strips) or len(self.gate_x) != len(self.gates):
            raise RuntimeError(f"{self.pcell} {self.params} draws {len(self.strip_x)} strips and {len(self.gate_x)} gates")
        self.below, self.above = BAR_DEPTH, self.height + PAD_TOP

    def runs(self):
        start = 0
        for index in range(1, len(self.gates) + 1):
            if index == len(self.gates) or self.gates[index] != self.gates[start]:
                yield self.gates[start], list(range(start, index))
                start = index

    def draw(self, canvas, x, y, cell):
        canvas.pcell(self.pcell, self.params, shift(x, y), cell)
        terminals = []
        for net, strip in zip(self.strips, self.strip_x):
            canvas.box(METAL1, x + strip - 0.13, y + self.height - 0.1, x + strip + 0.13, y + self.height + 0.2, cell)
            terminals.append(Terminal(net, x + strip, y + self.height + 0.05, True))

        # gate bars under the channel, one contact per finger
        for net, indexes in self.runs():
            centers = [x + sum(self.gate_x[index]) / 2 for index in indexes]
            canvas.box(POLY, x + self.gate_x[indexes[0]][0], y - BAR_DEPTH, x + self.gate_x[indexes[-1]][1], y - 0.18, cell)
            for center in centers:
                canvas.cut(CONT, center, y - 0.39, 0.16, cell)
            canvas.box(METAL1, centers[0] - 0.2, y - 0.52, centers[-1] + 0.2, y - 0.26, cell)
            middle = min(centers[(len(centers) - 1) // 2], centers[len(centers) // 2], key=abs)
            terminals.append(Terminal(net, middle, y - 0.39, False))
        return terminals


def chain(row):
    segments = []
    for index, finger in enumerate(row):
        if segments and segments[-1].fits(finger):
            segments[-1].add(finger)
            continue
        left, right = finger.source, finger.drain
        after = row[index + 1] if index + 1 < len(row) else None
        if after and right not in (after.source, after.drain) and left in (after.source, after.drain):
            left, right = right, left
        segments.append(Segment(finger, left, right))
    return segments


def pair_rows(devices):
    """Common-centroid rows of the input pair, ABBA in one row and BAAB in the next, with a dummy at each end."""
    a, b = fingers(devices, "XIP", 1)[0], fingers(devices, "XIN", 1)[0]
    count = devices["XIP"].count
    rows = 4 if count > 16 and count % 2 == 0 else 2
    dummy = Finger("dummy", "vss", "vss", "vss", a.pcell, a.width, a.length)
    patterns = []
    for row in range(rows):
        sequence = [a if ("ABBA"[index % 4] == "A") != (row % 2 == 1) else b for index in range(2 * count // rows)]
        patterns.append([dummy] + sequence + [dummy])
    return patterns


# passives

class Resistors:
    """Straight rppd segments stacked as a serpentine and joined in Metal1, both ends at the inner side."""

    def __init__(self, devices, names, left, start=None):
        self.segments = chain_of(devices, names, start)
        self.left = left
        first = devices[names[0]]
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


def chain_of(devices, names, start=None):
    """(name, first net, second net) in series order, from start or else from the end that is not shared by both sides."""
    ends = [net for name in names for net in devices[name].nets[:2]]
    net = start or next(net for net in ends if ends.count(net) == 1 and mirror_net(net) != net)
    ordered, left = [], set(names)
    while left:
        name = min(name for name in left if net in devices[name].nets[:2])
        a, b = devices[name].nets[:2]
        ordered.append((name, net, b if a == net else a))
        left.remove(name)
        net = ordered[-1][2]
    return ordered


class Capacitors:
    """A column of cmim units on one Metal5 plate, their top plates joined in TopMetal1."""

    def __init__(self, devices, names, left):
        self.units = [devices[name] for name in sorted(names)]
        self.left = left
        self.w, self.l = self.units[0].params["w"], self.units[0].params["l"]
        self.params = {"w": micron(self.w), "l": micron(self.l)}
        self.width = self.w + 2 * CAP_MARGIN
        self.below = CAP_MARGIN + 0.8 + 2.0 + 0.3

    def prepare(self, canvas):
        # The PCell's top plate inset varies with the size, and stacked top plates need TM1.b between them.
        self.plate = canvas.boxes(canvas.variant("cmim", self.params), TOPMETAL1)[0]
        self.pitch = snap(max(self.l + 2 * CAP_MARGIN, self.plate.height() + 1.7), 0.01)
        self.above = (len(self.units) - 1) * self.pitch + self.l + CAP_MARGIN

    def draw(self, canvas, x, y, cell):
        def flip(value):
            return x + self.width - value if self.left else x + value

        for index in range(len(self.units)):
            bottom = y + index * self.pitch
            canvas.pcell("cmim", self.params, shift(x + CAP_MARGIN, bottom), cell)
            if index:
                middle = flip(CAP_MARGIN + self.w / 2)
                canvas.box(METAL5, x, bottom - self.pitch + self.l, x + self.width, bottom, cell)
                canvas.box(TOPMETAL1, middle - 2, bottom - self.pitch + self.plate.top - 0.5, middle + 2, bottom + self.plate.bottom + 0.5, cell)

        # top plate through a TopMetal1 tab, a Metal5 island and Via4, next to the axis
        top, plate = self.units[0].nets[:2]
        island = y - CAP_MARGIN - 0.8
        tab = flip(CAP_MARGIN + 3.0)
        canvas.box(TOPMETAL1, tab - 1.0, island - 2.0, tab + 1.0, y + self.plate.bottom + 1.5, cell)
        canvas.box(METAL5, tab - 0.5, island - 2.0, tab + 0.5, island, cell)
        canvas.cut(TOPVIA1, tab, island - 0.6, 0.42, cell)
        canvas.cut(VIA4, tab, island - 1.6, CUT, cell)

        # bottom plate through a Metal5 tongue
        tongue = flip(CAP_MARGIN + 8.0)
        canvas.box(METAL5, tongue - 0.5, island - 2.0, tongue + 0.5, y - CAP_MARGIN + 0.1, cell)
        canvas.cut(VIA4, tongue, island - 1.6, CUT, cell)
        self.trunks = [(top, tab, island - 1.6), (plate, tongue, island - 1.6)]
        return []


def split_sides(devices, names):
    """The p side (left) holds the parts joined to outp or xp, the n side their mirror images."""
    left = {name for name in names if {"outp", "xp"} & set(devices[name].nets)}
    while True:
        nets = {net for name in left for net in devices[name].nets[:2]} - {"cm"}
        more = {name for name in names if set(devices[name].nets[:2]) & nets} - left
        if not more:
            return sorted(left), sorted(set(names) - left)
        left |= more


# floorplan

class Row:
    def __init__(self, items, tap=None, cell=None):
        self.items, self.tap, self.cell = items, tap, cell
        self.ring_below = self.ring_above = 0.0
        self.inside = None
        self.y = 0.0

    def prepare(self, canvas):
        for item in self.items:
            if hasattr(item, "prepare"):
                item.prepare(canvas)
        self.width = snap(sum(item.width for item in self.items) + GAP * (len(self.items) - 1), 0.01)
        self.x, at = [], snap(-self.width / 2, 0.01)
        for item in self.items:
            self.x.append(at)
            at = snap(at + item.width + GAP, 0.01)
        self.left, self.right = self.x[0], snap(self.x[-1] + self.items[-1].width, 0.01)
        self.span = self.inside or (snap(self.left - EDGE, 0.01), snap(self.right + EDGE, 0.01))
        rail = sum(TAPS[self.tap][:2]) if self.tap else 0.0
        self.below = max(item.below for item in self.items) + rail + self.ring_below
        self.above = max(item.above for item in self.items) + self.ring_above

    def draw(self, canvas):
        cell = canvas.cell(self.cell)
        terminals = []
        for x, item in zip(self.x, self.items):
            terminals += item.draw(canvas, x, self.y, cell)

        # a tap rail under the row keeps every device within the latch-up distance of a tie
        if self.tap:
            width, gap, net = TAPS[self.tap]
            top = self.y - BAR_DEPTH - gap
            left, right = self.span
            canvas.pcell(self.tap, {"w": micron(right - left), "l": micron(width)}, shift(left, top - width), cell)
            terminals += [Terminal(net, left + 0.5, top - width / 2, False), Terminal(net, right - 0.5, top - width / 2, False)]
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
        """Makes room for the ring, and adds rails inside it where its middle would be too far from a tie."""
        self.rows[0].ring_below = self.clear + self.width + self.well
        self.rows[-1].ring_above = self.clear + self.width + self.well
        inner = sum(row.above + row.below for row in self.rows) + 4.0 * (len(self.rows) - 1)
        if inner > LATCHUP_SPAN:
            left = min(row.left for row in self.rows) - self.clear + 0.4
            right = max(row.right for row in self.rows) + self.clear - 0.4
            for row in self.rows[1:]:
                row.tap, row.inside = self.pcell, (snap(left, 0.01), snap(right, 0.01))

    def box(self):
        left = snap(min(row.left for row in self.rows) - self.clear - self.width, 0.01)
        right = snap(max(row.right for row in self.rows) + self.clear + self.width, 0.01)

        # The PCells centre their contacts, so a side of the wrong length puts its end contacts too close to the corners (Cnt.b).
        rest = (right - left - 2 * self.width + 0.04 + 1e-6) % 0.34
        if rest < 0.08:
            grow = math.ceil((0.08 - rest) / 0.02 - 1e-6) * 0.01
            left, right = snap(left - grow, 0.01), snap(right + grow, 0.01)
        return (left, snap(self.rows[0].y - BAR_DEPTH - self.clear - self.width, 0.01), right,
                snap(self.rows[-1].y + max(item.above for item in self.rows[-1].items) + self.clear + self.width, 0.01))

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


def floorplan(devices, canvas):
    """Rows from the bottom up: nMOS current sources, the input pair, the pMOS block, the resistors and the capacitors."""
    def of(*names):
        return [one for name in names for one in fingers(devices, name)]

    def some(name, first):
        total = devices[name].count
        return fingers(devices, name, (total + 1) // 2 if first else total // 2)

    caps = [device for device in devices.values() if device.model == "cap_cmim"]
    limit = 2 * (caps[0].params["w"] + 2 * CAP_MARGIN) + GAP if caps else float("inf")

    def halves(left, tap):
        """The left half and its mirror image in one row, or in two rows where one would be wider than the capacitors."""
        whole = Row(chain(left + mirrored(devices, left)), tap)
        whole.prepare(canvas)
        if whole.width <= limit:
            return [whole]
        return [Row(chain(left), tap), Row(chain(mirrored(devices, left)), tap)]

    rows = halves(spread(devices, "XKP", "XSP"), "ptap1")
    tail = of("XB1") + of("XE0") + some("XT", True) + of("XB0") + some("XT", False) + of("XE5") + of("XB3")
    rows.append(Row(chain(tail), "ptap1"))
    rows += halves(of("XGP", "XRP"), "ptap1")

    # the error pair's degeneration string, one half on each side of the cascode row
    string = chain_of(devices, [name for name in devices if name.startswith("XRE")], "etail")
    half = len(string) // 2
    cascodes = chain(of("XCP", "XNP", "XB6", "XB7", "XE1", "XE2", "XNN", "XCN"))
    rows.append(Row([Resistors(devices, [name for name, *_ in string[:half]], True, "etail"), *cascodes,
                     Resistors(devices, [name for name, *_ in string[half:]], False, string[half][1])], "ptap1"))
    pair = [Row(chain(pattern), cell="input_pair") for pattern in pair_rows(devices)]
    rows += pair
    pmos = [Row(chain(of("XPCP", "XOP", "XE3", "XB2", "XB4", "XB8", "XB5", "XE4", "XON", "XPCN")))]
    pmos += halves(spread(devices, "XFP", "XLP"), None)
    rows += pmos

    resistors = split_sides(devices, sorted(name for name in devices if devices[name].model == "rppd" and not name.startswith("XRE")))
    rows.append(Row([Resistors(devices, resistors[0], True), Resistors(devices, resistors[1], False)]))
    capacitors = split_sides(devices, sorted(device.name for device in caps))
    rows.append(Row([Capacitors(devices, capacitors[0], True), Capacitors(devices, capacitors[1], False)]))

    rings = [Ring(pair, "ptap1", PTAP, PTAP_CLEAR, "vss"), Ring(pmos, "ntap1", NTAP, NTAP_CLEAR, "vdd", NWELL_MARGIN)]

    placed = {}
    for row in rows:
        for item in row.items:
            for name in getattr(item, "devices", []):
                placed[name] = placed.get(name, 0) + 1
    for name, device in devices.items():
        if device.model.startswith("sg13_hv") and placed.get(name, 0) != device.count:
            raise RuntimeError(f"{name} has {device.count} fingers and the floorplan places {placed.get(name, 0)}")
    return rows, rings


def draw_rows(canvas, rows, rings):
    """Draws every row and ring, and returns the terminals of each row and the trunks that the capacitors fix."""
    terminals, fixed = [], []
    for index, row in enumerate(rows):
        terminals.append(row.draw(canvas))
        for item in row.items:
            fixed += [(net, x, y, index) for net, x, y in getattr(item, "trunks", [])]
    for ring in rings:
        terminals[rows.index(ring.rows[0])] += ring.draw(canvas)
    return terminals, fixed


# routing

@dataclass
class Net:
    name: str
    stubs: list = field(default_factory=list)
    bands: set = field(default_factory=set)
    trunk: float = None
    fixed: tuple = None
    extent: db.DBox = None
    layer: tuple = METAL4


def band_of(row, terminal):
    """Channel k lies under row k. Its band 2k takes the stubs from below and band 2k + 1 those from above."""
    return 2 * (row + 1) if terminal.up else 2 * row + 1


def collect(terminals, fixed, ports):
    nets = {}
    for index, found in enumerate(terminals):
        for terminal in found:
            net = nets.setdefault(terminal.net, Net(terminal.net))
            net.stubs.append((band_of(index, terminal), terminal))
            net.bands.add(band_of(index, terminal))
    for name, x, y, row in fixed:
        nets.setdefault(name, Net(name)).fixed = (x, y, 2 * row + 2)
    return {name: net for name, net in nets.items() if len(net.stubs) + bool(net.fixed) > 1 or name in ports}


def quiet(name):
    return name.partition(".")[2] in QUIET_BRANCHES


def slots_of(name):
    return SUPPLY_SLOTS if supply_of(name) and not quiet(name) else 1


def trunk_width(name):
    return SUPPLY_TRUNK if slots_of(name) > 1 else TRUNK


def plan_routes(nets, ports):
    """Trunk x on Metal4 and track lanes on Metal3, both from the x of the terminals alone.

    Each supply has its core branch on the axis and its output and error branches beside it. Every
    branch trunk is held free up to the band past its supply's last one, where draw_stars joins them.
    """
    trunks = []

    def free(x, low, high, width=TRUNK):
        for other, other_low, other_high, other_width in trunks:
            space = SUPPLY_SPACE if max(width, other_width) > TRUNK else TRUNK_PITCH - TRUNK
            if abs(x - other) < (width + other_width) / 2 + space - 1e-6 and not (high + 1 < other_low or low > other_high + 1):
                return False
        return True

    def take(net, wanted, low, high):
        for step in range(2000):
            for column in (wanted + step, wanted - step):
                if free(column * TRUNK_PITCH, low, high):
                    trunks.append((column * TRUNK_PITCH, low, high, TRUNK))
                    net.trunk = snap(column * TRUNK_PITCH)
                    return column
        raise RuntimeError(f"no room for the trunk of {net.name}")

    for net in nets.values():
        if net.fixed:
            net.trunk = snap(net.fixed[0])
            trunks.append((net.trunk, min(net.bands | {net.fixed[2]}), net.fixed[2], TRUNK))

    # supply branches, held up to the star band
    stars = {}
    for supply, upward in (("vdd", True), ("vss", False)):
        bands = [band for net in nets.values() if supply_of(net.name) == supply for band in net.bands]
        if supply not in nets or not bands:
            raise RuntimeError(f"the supply {supply} has no terminals")
        stars[supply] = max(bands) + 1 if upward else min(bands) - 1
    offset = SUPPLY_TRUNK + SUPPLY_SPACE
    supplies = [net for net in nets.values() if supply_of(net.name)]
    for net in sorted(supplies, key=lambda net: quiet(net.name)):
        supply = supply_of(net.name)
        low, high = min(net.bands | {stars[supply]}), max(net.bands | {stars[supply]})
        if quiet(net.name):
            take(net, round(statistics.median(stub.x for _, stub in net.stubs) / TRUNK_PITCH), low, high)
            continue
        net.trunk = {"output": -offset, "error": offset}.get(net.name.partition(".")[2], 0.0)
        others = [trunk for trunk in trunks if not (high < trunk[1] or low > trunk[2])]
        if any(abs(net.trunk - other) < (SUPPLY_TRUNK + width) / 2 + SUPPLY_SPACE - 1e-6 for other, _, _, width in others):
            raise RuntimeError(f"the trunk of {net.name} meets another trunk")
        trunks.append((net.trunk, low, high, SUPPLY_TRUNK))

    for net in sorted(nets.values(), key=lambda net: net.name):
        if net.trunk is not None or not (len(net.bands) > 1 or net.name in ports):
            continue
        column = take(net, round(statistics.median(stub.x for _, stub in net.stubs) / TRUNK_PITCH), min(net.bands), max(net.bands))
        partner = nets.get(mirror_net(net.name))
        if partner is not None and partner is not net and partner.trunk is None and len(partner.bands) > 1:
            take(partner, -column, min(partner.bands), max(partner.bands))

    spans = {}
    for net in nets.values():
        by_band = {}
        for band, stub in net.stubs:
            by_band.setdefault(band, []).append(stub.x)
        for band, xs in by_band.items():
            if net.trunk is None and len(xs) < 2:
                continue
            if net.trunk is not None:
                half = trunk_width(net.name) / 2
                xs = xs + [net.trunk - half + 0.2, net.trunk + half - 0.2]
            low, high = min(xs) - 0.2, max(xs) + 0.2
            middle = (low + high) / 2
            low, high = min(low, middle - 0.4), max(high, middle + 0.4)
            spans.setdefault(band, []).append((net.name, snap(low), snap(high)))

    # p and n nets first, so that mirror images share a lane
    def order(span):
        name = span[0]
        return (mirror_net(name) == name, min(name, mirror_net(name)), name)

    def clear(used, low, high):
        return all(high + 0.5 < other_low or low > other_high + 0.5 for other_low, other_high in used)

    lanes, counts = {}, {}
    for band, items in spans.items():
        taken = []
        for name, low, high in sorted(items, key=order):
            slots = slots_of(name)
            lane = 0
            while not all(lane + k >= len(taken) or clear(taken[lane + k], low, high) for k in range(slots)):
                lane += 1
            while len(taken) < lane + slots:
                taken.append([])
            for k in range(slots):
                taken[lane + k].append((low, high))
            lanes[(band, name)] = (lane, low, high, slots)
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


def draw_routes(canvas, nets, lanes, bases):
    for net in nets.values():
        for band, stub in net.stubs:
            if (band, net.name) not in lanes:
                continue
            lane, _, _, slots = lanes[(band, net.name)]
            y = lane_y(bases, band, lane, slots)
            canvas.cut(VIA1, stub.x, stub.y)
            canvas.box(METAL2, stub.x - STUB / 2, min(stub.y, y) - 0.155, stub.x + STUB / 2, max(stub.y, y) + 0.155)
            canvas.cut(VIA2, stub.x, y)
        ends = [net.fixed[1] - 0.155, net.fixed[1] + 0.155] if net.fixed else []
        half_trunk = trunk_width(net.name) / 2
        for (band, name), (lane, low, high, slots) in lanes.items():
            if name == net.name:
                y = lane_y(bases, band, lane, slots)
                half = ((slots - 1) * TRACK_PITCH + TRACK) / 2
                canvas.box(METAL3, low, y - half, high, y + half)
                if net.trunk is None:
                    continue
                if slots > 1:
                    canvas.cuts(VIA3, net.trunk - half_trunk, y - half, net.trunk + half_trunk, y + half)
                else:
                    canvas.cut(VIA3, net.trunk, y)
                ends += [y - max(half, 0.155), y + max(half, 0.155)]
        if net.trunk is not None:
            low, high = min(ends), max(ends)
            middle = (low + high) / 2
            low, high = min(low, middle - 0.755), max(high, middle + 0.755)
            net.extent = canvas.box(METAL4, net.trunk - half_trunk, low, net.trunk + half_trunk, high)


def draw_stars(canvas, nets):
    """Joins the branches of each supply on a Metal5 bar past their last lanes. The bar is the pin.

    The core branch meets the bar under the label, and the other branches along it, so that no wire
    carries the current of two branches.
    """
    for supply, upward in (("vdd", True), ("vss", False)):
        branches = [net for net in nets.values() if supply_of(net.name) == supply and net.trunk is not None]
        if upward:
            edge = snap(max(net.extent.top for net in branches) + STAR_GAP)
            bottom, top = edge, edge + STAR_WIDTH
        else:
            edge = snap(min(net.extent.bottom for net in branches) - STAR_GAP)
            bottom, top = edge - STAR_WIDTH, edge
        for net in branches:
            half = trunk_width(net.name) / 2
            canvas.box(METAL4, net.trunk - half, min(net.extent.bottom, bottom), net.trunk + half, max(net.extent.top, top))
            canvas.cuts(VIA4, net.trunk - half, bottom, net.trunk + half, top)
        left = min(net.trunk - trunk_width(net.name) / 2 for net in branches)
        right = max(net.trunk + trunk_width(net.name) / 2 for net in branches)
        nets[supply].extent = canvas.box(METAL5, left, bottom, right, top)
        nets[supply].layer = METAL5


def draw_implants(canvas, rows, rings):
    # The PCells' own pSD would leave gaps under the pSD spacing between segments, so each pMOS row gets one.
    for row in rows:
        if not all(getattr(item, "pcell", "") == "pmosHV" for item in row.items):
            continue
        height = max(item.height for item in row.items)
        canvas.box(PSD, row.left - 0.3, row.y - 0.75, row.right + 0.3, row.y + height + 0.4)

    # one ThickGateOx over all transistor rows
    mos = [row for row in rows if all(isinstance(item, Segment) for item in row.items)]
    boxes = [ring.box() for ring in rings]
    left = min([row.left - EDGE for row in mos] + [box[0] for box in boxes]) - 0.5
    right = max([row.right + EDGE for row in mos] + [box[2] for box in boxes]) + 0.5
    bottom = min(row.y - row.below for row in mos) - 0.3
    top = max(row.y + row.above for row in mos) + 0.3
    canvas.box(THICKOX, left, bottom, right, top)


# top level

def draw(text):
    ports, devices = parse(text)
    canvas = Canvas("opamp1")
    rows, rings = floorplan(devices, canvas)
    for row in rows:
        row.prepare(canvas)
    for ring in rings:
        ring.attach()
    for row in rows:
        row.prepare(canvas)

    # a sketch with every row at y = 0 gives the x of all terminals, which is all the router needs
    sketch = Canvas("opamp1")
    nets = collect(*draw_rows(sketch, rows, rings), ports)
    lanes, counts = plan_routes(nets, ports)
    bases = stack(rows, counts)

    final = collect(*draw_rows(canvas, rows, rings), ports)
    for name, net in final.items():
        net.trunk = nets[name].trunk
    draw_routes(canvas, final, lanes, bases)
    draw_stars(canvas, final)
    draw_implants(canvas, rows, rings)
    for name in ports:
        if final[name].extent is None:
            raise RuntimeError(f"the port {name} got no trunk")
        canvas.label(final[name].layer, name, final[name].trunk, final[name].extent.center().y)
    return canvas, ports, final


def write_lef(path, canvas, ports, nets):
    box = canvas.top.dbbox()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO opamp1", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", "  FOREIGN opamp1 0 0 ;", f"  SIZE {box.width():.3f} BY {box.height():.3f} ;"]
    for name in ports:
        direction = "INPUT" if name in INPUTS else "OUTPUT" if name in OUTPUTS else "INOUT"
        use = {"vdd": "POWER", "vss": "GROUND"}.get(name, "SIGNAL")
        rect = nets[name].extent
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT", f"      LAYER {LEF_METALS[nets[name].layer]} ;",
                  f"        RECT {rect.left:.3f} {rect.bottom:.3f} {rect.right:.3f} {rect.top:.3f} ;", "    END", f"  END {name}"]

    # every other metal is an obstruction, shape by shape around the pins on their layers
    lines.append("  OBS")
    pins = {}
    for name in ports:
        pins.setdefault(nets[name].layer, db.Region()).insert(nets[name].extent.to_itype(canvas.layout.dbu))
    for layer, name in LEF_METALS.items():
        region = db.Region(canvas.top.begin_shapes_rec(canvas.layout.layer(*layer)))
        if region.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        if layer in pins:
            rects = [piece.bbox().to_dtype(canvas.layout.dbu) for piece in (region - pins[layer]).merged().each()]
        else:
            rects = [region.bbox().to_dtype(canvas.layout.dbu)]
        lines += [f"      RECT {rect.left:.3f} {rect.bottom:.3f} {rect.right:.3f} {rect.top:.3f} ;" for rect in rects]
    lines += ["  END", "END opamp1", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))


def build(sizes_path, gds_path, lef_path):
    canvas, ports, nets = draw(netlist.render(sizes_path))

    # origin at the lower left corner, as in the LEF
    box = canvas.top.dbbox()
    move = shift(-box.left, -box.bottom)
    canvas.top.transform(move)
    for net in nets.values():
        if net.extent is not None:
            net.extent = net.extent.transformed(move)

    gds_path, lef_path = Path(gds_path), Path(lef_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(gds_path))
    write_lef(lef_path, canvas, ports, nets)
    return gds_path, lef_path
