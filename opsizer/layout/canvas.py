"""Drawing on a KLayout layout with the kit's SG13_dev PCells."""

import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..matching import DEVICES_PROPERTY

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

GRID = 0.005
CUT = 0.19
CUT_SPACE = 0.29
CUT_ENCLOSURE = 0.06


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 4)


def micron(value):
    return f"{round(value, 3):g}u"


def shift(x, y):
    return db.DTrans(db.DVector(x, y))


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


@dataclass
class Terminal:
    """A point that the router joins to its net: a Metal1 pad, or with layer set a metal the router
    reaches by a stack of vias from Metal3."""
    net: str
    x: float
    y: float
    up: bool
    layer: tuple = METAL1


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

    def cuts(self, layer, x1, y1, x2, y2, size=CUT, space=CUT_SPACE, enclosure=CUT_ENCLOSURE):
        """As many cuts as fit in the overlap of two metals, at least one."""
        pitch = size + space
        columns = max(1, int((abs(x2 - x1) - 2 * enclosure - size) / pitch + 1e-6) + 1)
        rows = max(1, int((abs(y2 - y1) - 2 * enclosure - size) / pitch + 1e-6) + 1)
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        for column in range(columns):
            for row in range(rows):
                self.cut(layer, middle_x + (column - (columns - 1) / 2) * pitch, middle_y + (row - (rows - 1) / 2) * pitch, size)

    def variant(self, name, params):
        found = self.layout.create_cell(name, "SG13_dev", params)
        if found is None:
            raise RuntimeError(f"the PCell {name} is not in SG13_dev")
        return found

    def pcell(self, name, params, trans, cell=None, devices=None):
        """One PCell instance; a transistor's carries the names of its fingers' devices for the matching check."""
        array = db.DCellInstArray(self.variant(name, params).cell_index(), trans)
        if devices is None:
            (cell or self.top).insert(array)
        else:
            (cell or self.top).insert(array, self.layout.properties_id([(DEVICES_PROPERTY, ",".join(devices))]))

    def boxes(self, cell, layer):
        return sorted((shape.dbbox() for shape in cell.shapes(self.layout.layer(*layer)).each() if shape.is_box()),
                      key=lambda box: (box.left, box.bottom))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], LABEL)).insert(db.DText(text, snap(x), snap(y)))
