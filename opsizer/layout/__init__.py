"""Layout and LEF abstract of an opamp, drawn from its rendered netlist with the SG13_dev PCells."""

from pathlib import Path

from .. import netlist
from . import opamp1
from .canvas import Canvas, shift
from .devices import parse
from .lef import write_lef
from .rows import draw_implants
from .routing import collect, draw_routes, draw_shields, draw_stars, plan_routes, stack

FLOORPLANS = {"opamp1": opamp1}
CANOPY_CLEAR = 1.0


def draw_rows(canvas, plan):
    """Every row and ring; the terminals of each row."""
    terminals = [row.draw(canvas, plan.tap_net) for row in plan.rows]
    for ring in plan.rings:
        terminals[plan.rows.index(ring.rows[0])] += ring.draw(canvas)
    return terminals


def draw(text, floorplan=opamp1):
    ports, devices = parse(text)
    canvas = Canvas(floorplan.NAME)
    plan = floorplan.plan(devices, canvas)
    for row in plan.rows:
        row.prepare(canvas)
    for ring in plan.rings:
        ring.attach()
    for row in plan.rows:
        row.prepare(canvas)

    # a sketch with every row at y = 0 gives the x of all terminals, which is all the router needs
    sketch = Canvas(floorplan.NAME)
    nets = collect(draw_rows(sketch, plan), ports)
    lanes, counts = plan_routes(nets, ports, plan.wiring)
    bases = stack(plan.rows, counts)

    final = collect(draw_rows(canvas, plan), ports)
    for name, net in final.items():
        net.trunk, net.twin = nets[name].trunk, nets[name].twin
    trunks = draw_routes(canvas, final, lanes, bases, plan.wiring)
    draw_shields(canvas, final, lanes, bases, plan.wiring)
    bars = draw_stars(canvas, final, plan.wiring)

    # the capacitors start at their row, clear of the vss bar below them and of the vdd bar above
    anchor = plan.canopy_row
    plan.canopy.y = max(anchor.y - anchor.below, bars["vss"][1] + CANOPY_CLEAR)
    if plan.canopy.y + plan.canopy.height > bars["vdd"][0] - CANOPY_CLEAR:
        raise RuntimeError("the capacitors reach the vdd bar")
    plan.canopy.draw(canvas, trunks)

    draw_implants(canvas, plan.rows, plan.rings)
    for name in ports:
        if final[name].extent is None:
            raise RuntimeError(f"the port {name} got no trunk")
        canvas.label(final[name].layer, name, final[name].trunk, final[name].extent.center().y)
    return canvas, ports, final, plan


def build(sizes_path, gds_path, lef_path, cell="opamp1"):
    canvas, ports, nets, plan = draw(netlist.render(sizes_path, cell), FLOORPLANS[cell])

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
    write_lef(lef_path, canvas, ports, nets, plan.directions)
    return gds_path, lef_path
