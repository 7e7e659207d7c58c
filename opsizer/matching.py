"""Matching checks: common centroids of matched devices in the GDS, equal wiring of differential nets."""

import math
import re
from pathlib import Path

import klayout.db as kdb

# Every transistor PCell instance that the layout generator places carries this GDS property, a
# comma-separated list of the devices that its fingers belong to, from left to right in the cell.
DEVICES_PROPERTY = 1
ACTIV = (1, 0)
GATPOLY = (5, 0)
GDS_HEADER = b"\x00\x06\x00\x02"

CENTROID_BOUND_UM = 1.0
RELATIVE_BOUND = 0.02
ABSOLUTE_BOUND_FF = 1.0

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class MatchingError(Exception):
    pass


# placement

def _open(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise MatchingError(f"{path}: no such GDS")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise MatchingError(f"{path}: not a GDS stream")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MatchingError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def _gates(layout, cell):
    activ = kdb.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
    return sorted((activ & poly).merged().each(), key=lambda gate: gate.bbox().center().x)


def gate_centroids(gds_path):
    """{device: (x, y, gate area)} in um, from the gates of every attributed transistor instance."""
    layout, top = _open(gds_path)
    dbu = layout.dbu
    sums = {}
    attributed = kdb.Region()
    found = kdb.RecursiveInstanceIterator(layout, top)
    while not found.at_end():
        element = found.current_inst_element()
        instance = element.inst()
        names = instance.property(DEVICES_PROPERTY)
        if names is not None:
            cell = layout.cell(instance.cell_index)
            gates = _gates(layout, cell)
            names = str(names).split(",")
            if len(gates) != len(names):
                raise MatchingError(f"{cell.name} at {instance.dbbox().center()} has {len(gates)} gates and names {len(names)} devices")
            trans = found.trans() * element.specific_cplx_trans()
            for name, gate in zip(names, gates):
                placed = gate.transformed(trans)
                attributed.insert(placed)
                area = placed.area() * dbu * dbu
                center = placed.bbox().center()
                x, y, total = sums.get(name, (0.0, 0.0, 0.0))
                sums[name] = (x + center.x * dbu * area, y + center.y * dbu * area, total + area)
        found.next()

    stray = _gates(layout, top)
    stray = kdb.Region(stray) - attributed
    if not stray.is_empty():
        first = stray.bbox().center()
        raise MatchingError(f"{stray.count()} gates belong to no named device, the first near ({first.x * dbu:.2f}, {first.y * dbu:.2f}) um")
    return {name: (x / total, y / total, total) for name, (x, y, total) in sums.items()}


def placement(gds_path, pairs, bound=CENTROID_BOUND_UM):
    """(lines, misses): the centroid distance of every pair against the bound."""
    centroids = gate_centroids(gds_path)
    lines, misses = [], []
    for first, second in pairs:
        missing = [name for name in (first, second) if name not in centroids]
        if missing:
            raise MatchingError(f"{gds_path}: no gates of {', '.join(missing)}")
        (x1, y1, _), (x2, y2, _) = centroids[first], centroids[second]
        distance = math.hypot(x1 - x2, y1 - y2)
        line = f"{first}/{second}: centroids {distance:.3f} um apart ({x1:.3f}, {y1:.3f}) and ({x2:.3f}, {y2:.3f})"
        lines.append(line)
        if not distance <= bound:
            misses.append(line)
    return lines, misses


# wiring

def _value(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not found or found[2][:1].lower() not in SCALE:
        raise ValueError(text)
    return float(found[1]) * SCALE[found[2][:1].lower()]


def wiring_capacitance(netlist_path, cell="opamp1"):
    """{net: fF}: every capacitor of the cell's extracted netlist counted on each of the nets it touches."""
    path = Path(netlist_path)
    if not path.is_file():
        raise MatchingError(f"{path}: no such netlist")
    inside, seen, totals = False, False, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = seen = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            try:
                first, second, farads = words[1], words[2], _value(words[3])
            except (IndexError, ValueError):
                raise MatchingError(f"{path}:{number}: unreadable capacitor: {line.strip()}") from None
            if not math.isfinite(farads) or farads < 0:
                raise MatchingError(f"{path}:{number}: capacitor of {farads:g} F")
            nets = {node.split("__")[0] for node in (first, second)}
            for net in nets if len(nets) == 2 else ():
                totals[net] = totals.get(net, 0.0) + farads * 1e15
    if not seen:
        raise MatchingError(f"{path}: no subcircuit {cell}")
    return totals


def symmetry(netlist_path, pairs, relative=RELATIVE_BOUND, absolute_ff=ABSOLUTE_BOUND_FF, cell="opamp1"):
    """(lines, misses): the wiring capacitance of every net pair against the larger of the two bounds."""
    totals = wiring_capacitance(netlist_path, cell)
    lines, misses = [], []
    for first, second in pairs:
        missing = [name for name in (first, second) if name not in totals]
        if missing:
            raise MatchingError(f"{netlist_path}: no wiring capacitance on {', '.join(missing)}")
        a, b = totals[first], totals[second]
        bound = max(relative * max(a, b), absolute_ff)
        line = f"{first}/{second}: {a:.2f} fF and {b:.2f} fF, {abs(a - b):.2f} fF apart (at most {bound:.2f})"
        lines.append(line)
        if not abs(a - b) <= bound:
            misses.append(line)
    return lines, misses
