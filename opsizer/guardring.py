"""Guard-ring check of the input pair in a GDS."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb


class GuardRingError(Exception):
    pass


MAX_PITCH_UM = 2.0
CELL = "input_pair"

# SG13G2 drawing layers, as in the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
}
RING_LAYERS = ("Activ", "pSD", "Metal1")
DEVICE_LAYERS = ("Activ", "GatPoly")

# every GDSII stream opens with a HEADER record
GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass
class Side:
    name: str
    contacts: int
    largest_gap: float


@dataclass
class Placement:
    origin: tuple
    size: tuple
    closed: dict = field(default_factory=dict)
    sides: list = field(default_factory=list)
    problems: list = field(default_factory=list)


def check(gds_path, max_pitch_um=MAX_PITCH_UM):
    layout, top, pair = _open(Path(gds_path))
    dbu = layout.dbu

    devices_local = _device_box(layout, pair)
    if devices_local.empty():
        raise GuardRingError(f"{gds_path}: {CELL} has no Activ or GatPoly shapes")

    flat = {name: _region(layout, top, name) for name in RING_LAYERS + ("Cont",)}

    results = []
    for trans in _placements(layout, top.cell_index(), pair.cell_index(), kdb.ICplxTrans()):
        devices = devices_local.transformed(trans)
        origin = trans.disp
        placement = Placement((origin.x * dbu, origin.y * dbu), (devices.width() * dbu, devices.height() * dbu))
        where = f"{CELL} at ({origin.x * dbu:.3f}, {origin.y * dbu:.3f})"

        # closed rings
        rings = {}
        for name in RING_LAYERS:
            rings[name] = _ring_around(flat[name], devices)
            placement.closed[name] = rings[name] is not None
            if rings[name] is None:
                placement.problems.append(f"{where}: no closed {name} ring around the devices")

        # contacts along each side
        if rings["Activ"] is not None and rings["Metal1"] is not None:
            ring_activ, hole = rings["Activ"]
            ring_metal, _ = rings["Metal1"]
            contacts = flat["Cont"].inside(kdb.Region(ring_activ)).inside(kdb.Region(ring_metal))
            for side in _sides(ring_activ, hole, contacts, dbu):
                placement.sides.append(side)
                if side.contacts == 0:
                    placement.problems.append(f"{where}: no contacts on the {side.name} side of the ring")
                elif side.largest_gap > max_pitch_um + dbu / 2:
                    placement.problems.append(
                        f"{where}: {side.name} side has a {side.largest_gap:.3f} um gap between contacts,"
                        f" more than {max_pitch_um:g} um")
        results.append(placement)

    if not results:
        raise GuardRingError(f"{gds_path}: {CELL} is not placed under the top cell")
    return results


def report(gds_path, max_pitch_um=MAX_PITCH_UM):
    placements = check(gds_path, max_pitch_um)

    lines = []
    problems = []
    for placement in placements:
        x, y = placement.origin
        width, height = placement.size
        lines.append(f"{CELL} at ({x:.3f}, {y:.3f}) um, devices {width:.3f} x {height:.3f} um")
        for name, closed in placement.closed.items():
            lines.append(f"  {name:7} ring {'closed' if closed else 'OPEN'}")
        for side in placement.sides:
            lines.append(f"  {side.name:7} side {side.contacts:4d} contacts, largest gap {side.largest_gap:.3f} um")
        problems += placement.problems

    if problems:
        raise GuardRingError("\n".join([f"{gds_path}: guard ring check failed"] + problems))
    lines.append(f"guard ring of {CELL} is closed on {', '.join(RING_LAYERS)} with contacts at {max_pitch_um:g} um or less")
    return lines


def _open(path):
    if not path.is_file():
        raise GuardRingError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise GuardRingError(f"{path}: not a GDS stream")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"{path}: unreadable GDS ({error})") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise GuardRingError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    top = tops[0]

    pair = layout.cell(CELL)
    if pair is None:
        raise GuardRingError(f"{path}: no cell named {CELL}")
    if pair.cell_index() == top.cell_index() or pair.cell_index() not in top.called_cells():
        raise GuardRingError(f"{path}: {CELL} is not placed under the top cell {top.name}")
    return layout, top, pair


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _placements(layout, cell_index, target, trans):
    for inst in layout.cell(cell_index).each_inst():
        for element in inst.cell_inst.each_cplx_trans():
            full = trans * element
            if inst.cell_index == target:
                yield full
            else:
                yield from _placements(layout, inst.cell_index, target, full)


def _device_box(layout, pair):
    activ = _region(layout, pair, "Activ")
    shapes = activ + _region(layout, pair, "GatPoly")

    # A ring drawn inside the cell would make the device box the whole cell. We drop
    # every Activ polygon with a hole that holds all the other Activ and GatPoly shapes.
    for polygon in activ.each():
        others = shapes - kdb.Region(polygon)
        for hole in _holes(polygon):
            if not others.is_empty() and (others - kdb.Region(hole)).is_empty():
                shapes = others
                break
    return shapes.bbox()


def _holes(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(number))) for number in range(polygon.holes())]


def _ring_around(region, devices):
    # Cut the device box out first, so Metal1 straps from the ring into the array
    # do not split the hole.
    outside = region - kdb.Region(devices)

    best = None
    for polygon in outside.each():
        for hole in _holes(polygon):
            if (kdb.Region(devices) - kdb.Region(hole)).is_empty():
                if best is None or hole.area() < best[1].area():
                    best = (polygon, hole)
    return best


def _sides(ring, hole, contacts, dbu):
    # Sides are named in top-cell coordinates, as seen in the viewer, so a rotated
    # input_pair reports its own left arm as another side.
    inner = hole.bbox()
    outer = ring.bbox()
    ring_region = kdb.Region(ring)

    # side name, strip of the ring, thin box on the inner edge, axis along the side
    strips = (
        ("bottom", kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
         kdb.Box(inner.left, inner.bottom - 1, inner.right, inner.bottom), "x"),
        ("right", kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
         kdb.Box(inner.right, inner.bottom, inner.right + 1, inner.top), "y"),
        ("top", kdb.Box(inner.left, inner.top, inner.right, outer.top),
         kdb.Box(inner.left, inner.top, inner.right, inner.top + 1), "x"),
        ("left", kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
         kdb.Box(inner.left - 1, inner.bottom, inner.left, inner.top), "y"),
    )

    sides = []
    for name, strip, edge, axis in strips:
        # Only the arm that borders the hole counts, so contacts on shapes merged
        # with the ring further out never fill a gap.
        arm = (ring_region & kdb.Region(strip)).interacting(kdb.Region(edge))
        on_arm = contacts.interacting(arm)

        if axis == "x":
            start, end = inner.left, inner.right
            positions = [polygon.bbox().center().x for polygon in on_arm.each()]
        else:
            start, end = inner.bottom, inner.top
            positions = [polygon.bbox().center().y for polygon in on_arm.each()]

        # Gaps run centre to centre and from the inner corners, with corner contacts
        # clipped onto the ends.
        points = sorted([start, end] + [min(max(position, start), end) for position in positions])
        gap = max(after - before for before, after in zip(points, points[1:]))
        sides.append(Side(name, len(positions), gap * dbu))
    return sides
