# LEF writer test layouts

import klayout.db as db

# SG13G2 GDS numbers, typed from the kit's layer map
METAL = {"Metal1": 8, "Metal2": 10}
NWELL = (31, 0)
DRAWING, PIN, TEXT = 0, 2, 25


class Case:
    """A one-cell layout drawn in um, optionally turned about the diagonal (x and y swapped)."""

    def __init__(self, name, transposed=False):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.transposed = transposed

    def place(self, x1, y1, x2, y2):
        return db.DBox(y1, x1, y2, x2) if self.transposed else db.DBox(x1, y1, x2, y2)

    def box(self, number, datatype, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(number, datatype)).insert(self.place(x1, y1, x2, y2))

    def wire(self, metal, x1, y1, x2, y2):
        self.box(METAL[metal], DRAWING, x1, y1, x2, y2)

    def pin(self, metal, name, x1, y1, x2, y2, label=True):
        self.wire(metal, x1, y1, x2, y2)
        self.box(METAL[metal], PIN, x1, y1, x2, y2)
        if label:
            centre = self.place(x1, y1, x2, y2).center()
            self.top.shapes(self.layout.layer(METAL[metal], TEXT)).insert(db.DText(name, db.DTrans(centre)))

    def write(self, path):
        self.layout.write(path)
        return path


def pin_block(path, transposed=False, label=True):
    """A 10 by 6 um cell with its origin 1 um in from the left and 0.5 um up from the bottom.

    Pin A is 2.53 by 0.6 um on Metal2, 1 um in from the left edge, with its own wire running on
    into the cell and another net's wire above it. VSS is a Metal1 rail along the bottom edge.
    """
    case = Case("pinblock", transposed)
    case.box(*NWELL, -1.0, -0.5, 9.0, 5.5)
    case.pin("Metal2", "A", 0.0, 2.0, 2.53, 2.6, label)
    case.wire("Metal2", 2.53, 2.2, 6.0, 2.4)
    case.wire("Metal2", 0.0, 4.0, 8.0, 4.3)
    case.pin("Metal1", "VSS", -1.0, -0.5, 9.0, -0.1)
    return case.write(path)


def reach_block(path):
    """A pin 0.5 um in from the left edge, whose own track runs out to the edge."""
    case = Case("reach")
    case.box(*NWELL, 0.0, 0.0, 5.0, 3.0)
    case.wire("Metal2", 0.0, 1.0, 3.0, 1.3)
    case.pin("Metal2", "IB", 0.5, 1.0, 1.1, 1.3)
    return case.write(path)


def boxed_block(path):
    """A pin ringed by another net's Metal2, so no wire can reach it on its own layer."""
    case = Case("boxed")
    case.box(*NWELL, 0.0, 0.0, 6.0, 6.0)
    case.pin("Metal2", "IB", 2.5, 2.85, 3.5, 3.15)
    for x1, y1, x2, y2 in ((1.5, 1.5, 4.5, 2.0), (1.5, 4.0, 4.5, 4.5), (1.5, 2.0, 2.0, 4.0), (4.0, 2.0, 4.5, 4.0)):
        case.wire("Metal2", x1, y1, x2, y2)
    return case.write(path)


def garbled(path, source):
    """The first half of a good GDS, as a write cut short leaves it."""
    with open(source, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:len(data) // 2])
    return path
