# Kreslo core layout

import math
import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0), "RES": (24, 0), "PolyRes": (128, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN, TEXT = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class Block:
    """One block cell: kit PCells placed one at a time, wires, and labelled ports."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.top = self.layout.create_cell(name)

    def layer(self, name, datatype=None):
        number, base = LAYERS[name]
        return self.layout.layer(number, base if datatype is None else datatype)

    def device(self, pcell, params, x, y, rotation=0, mirror=False):
        """Place a kit PCell with its origin at (x, y) um and return its box in um."""
        cell = self.layout.create_cell(pcell, "SG13_dev", {k: str(v) if k != "ng" else v for k, v in params.items()})
        if cell is None:
            raise SystemExit(f"layout: no PCell {pcell} in SG13_dev")
        transform = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        instance = self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return instance.dbbox()

    def box(self, layer, x1, y1, x2, y2, datatype=None):
        self.top.shapes(self.layer(layer, datatype)).insert(pya.DBox(x1, y1, x2, y2))

    def pin(self, layer, net, x1, y1, x2, y2):
        """Draw a port on metal with its pin shape and its text label."""
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, x1, y1, x2, y2, PIN)
        text = pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.layer(layer, TEXT)).insert(text)

    def write(self, folder):
        """Flatten the PCells into the block and write its GDS."""
        self.top.flatten(True)
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{self.name}.gds")
        options = pya.SaveLayoutOptions()
        options.select_cell(self.top.cell_index())
        self.layout.write(path, options)
        print(f"layout: wrote {path}")
        return path


# ---- ldo_div --------------------------------------------------------------------------------

# Row order, one letter a unit: T from VOUT to PGTAP, U from PGTAP to FB, B from FB to VSS.
# U is a pair mirrored about the row centre, and T is five mirrored pairs plus one unit beside the
# centre. A linear gradient then leaves the U pair alone, so it shifts the FB and PGTAP ratios by the
# same amount, about 700 times less than with the sections drawn end to end.
DIV_ROW = "BBBTBBBBBBTBBBBBBTBBBBBBTBBBBBBTBBBBBUTBUBBBBBTBBBBBBTBBBBBBTBBBBBBTBBBBBBTBBB"

DIV_PITCH = 3.0
DIV_MIDDLE = 1.0
DIV_PAD = 1.28
DIV_TRACKS = [2.0, 2.6]
DIV_RAIL = [3.2, 3.82]
DIV_HALF = 0.145


def draw_ldo_div():
    block = Block("ldo_div")
    columns = len(DIV_ROW) + 2
    left, right = -1.6, columns * DIV_PITCH - 1.0 + 1.6

    def centre(column):
        return column * DIV_PITCH + 1.0

    def level(side, offset):
        return DIV_MIDDLE + side * offset

    def via(x, y):
        block.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stub(column, side, offset):
        x, y = centre(column), level(side, offset)
        pad = level(side, DIV_PAD)
        block.box("Metal1", x - DIV_HALF, min(pad, y + side * DIV_HALF), x + DIV_HALF, max(pad, y + side * DIV_HALF))
        via(x, y)

    def track(first, last, side, offset, net=None, edge=None):
        y = level(side, offset)
        xs = [centre(first), centre(last)]
        for column in (first, last):
            stub(column, side, offset)
        block.box("Metal2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        if net:
            x = centre(first)
            block.pin("Metal2", net, min(x, edge), y - 0.15, max(x, edge), y + 0.15)

    # units and shorted end dummies
    for column in range(columns):
        block.device("rhigh", {"w": "2u", "l": "2u"}, column * DIV_PITCH, 0.0)

    # chain: T right to left, U left to right, B right to left
    units = [column + 1 for column in range(len(DIV_ROW))]
    chain = [c for c in reversed(units) if DIV_ROW[c - 1] == "T"]
    chain += [c for c in units if DIV_ROW[c - 1] == "U"]
    chain += [c for c in reversed(units) if DIV_ROW[c - 1] == "B"]

    # series links, sides alternating along the chain
    side = -1
    track(chain[0], chain[0], side, DIV_TRACKS[1], "VOUT", right)
    for first, last in zip(chain, chain[1:]):
        side = -side
        kinds = DIV_ROW[first - 1] + DIV_ROW[last - 1]
        y = level(side, DIV_PAD)
        if abs(first - last) == 1:
            block.box("Metal1", min(centre(first), centre(last)), y - 0.13,
                      max(centre(first), centre(last)), y + 0.13)
        elif kinds == "BB":
            via(centre(first), y)
            via(centre(last), y)
            block.box("Metal2", min(centre(first), centre(last)) - 0.2, y - 0.145,
                      max(centre(first), centre(last)) + 0.2, y + 0.145)
        elif kinds == "TT":
            track(first, last, side, DIV_TRACKS[0])
        elif kinds == "TU":
            track(first, last, side, DIV_TRACKS[1], "PGTAP", left)
        elif kinds == "UB":
            track(first, last, side, DIV_TRACKS[1], "FB", right)
        else:
            track(first, last, side, DIV_TRACKS[1])

    # last B unit into the left dummy
    side = -side
    y = level(side, DIV_PAD)
    block.box("Metal1", centre(0), y - 0.13, centre(chain[-1]), y + 0.13)

    # substrate tie rails, joined at both ends
    for side in (-1, 1):
        bottom, top = sorted(level(side, offset) for offset in DIV_RAIL)
        rail = level(side, sum(DIV_RAIL) / 2)
        block.device("ptap1", {"w": f"{right - left:.2f}u", "l": f"{top - bottom:.2f}u"}, left, bottom)
        for column in (0, columns - 1):
            pad = level(side, DIV_PAD)
            block.box("Metal1", centre(column) - 0.3, min(pad, rail), centre(column) + 0.3, max(pad, rail))
    for x in (left + 0.1, right - 0.6):
        block.box("Metal1", x, level(-1, sum(DIV_RAIL) / 2), x + 0.5, level(1, sum(DIV_RAIL) / 2))
    rail = level(-1, sum(DIV_RAIL) / 2)
    block.pin("Metal1", "VSS", left + 0.1, rail - 0.13, right - 0.1, rail + 0.13)
    return block


# ---- ldo_pass -------------------------------------------------------------------------------

# One row of 5 um fingers on a 0.53 um pitch, all gates on one poly bar above the row:
# XMPA (48 fingers), the sense finger XMS, XMPB (48 fingers). The sense finger keeps the gate pitch
# and is aligned to the top of the row, so it sits on the same gate line as the pass.
PASS_FINGER = 5.0
PASS_PITCH = 0.53
PASS_FINGERS = 48
PASS_HALF_WIDTH = PASS_FINGERS * PASS_PITCH + 0.3
PASS_SENSE_WIDTH = 1.2

# x origins of the clamp, the two halves and the sense finger
PASS_CLAMP = 3.5
PASS_LEFT = 6.0
PASS_SENSE = PASS_LEFT + 50 * PASS_PITCH
PASS_RIGHT = PASS_LEFT + 53 * PASS_PITCH
PASS_END = PASS_RIGHT + PASS_HALF_WIDTH

# bands in y: drain collector, source collector, gate bar, well tie
PASS_DRAIN_BAND = (0.35, 2.1)
PASS_SOURCE_BAND = (2.9, 4.65)
PASS_GATE_BAR = (5.25, 5.51)
PASS_NTAP = 6.2

# straps on stacked metal, the Miller capacitor to the right
PASS_VDD_STRAP = (2.9, 13.0)
PASS_VOUT_STRAP = (-11.0, 2.1)
PASS_CAP = PASS_END + 4.2
PASS_CAP_SIDE = 23.1
PASS_STACK = (PASS_END + 1.0, 4.0, PASS_END + 2.8, 5.8)

PASS_RING = 1.0
PASS_BOTTOM, PASS_TOP = -12.5, 15.0
PASS_EDGE = PASS_CAP + PASS_CAP_SIDE + 0.6 + 1.0 + PASS_RING


def draw_ldo_pass():
    block = Block("ldo_pass")

    def vias(layer, x1, y1, x2, y2, pitch=0.48, size=0.19):
        columns = max(1, math.floor((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, math.floor((y2 - y1 - size) / pitch + 1e-6) + 1)
        x = (x1 + x2 - (columns - 1) * pitch - size) / 2
        y = (y1 + y2 - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                left, bottom = x + column * pitch, y + row * pitch
                block.box(layer, left, bottom, left + size, bottom + size)

    def column(x, y1, y2, band):
        # widen the finger's Metal1 for Via1 and drop it onto the band
        block.box("Metal1", x - 0.105, y1, x + 0.105, y2)
        for index in range(4):
            centre = band[0] + 0.25 + index * 0.45
            if y1 + 0.05 <= centre - 0.095 and centre + 0.095 <= y2 - 0.05:
                block.box("Via1", x - 0.095, centre - 0.095, x + 0.095, centre + 0.095)

    # pass halves and sense finger
    for origin in (PASS_LEFT, PASS_RIGHT):
        block.device("pmos", {"w": f"{PASS_FINGERS * PASS_FINGER:g}u", "l": "0.15u", "ng": PASS_FINGERS}, origin, 0.0)
        for index in range(PASS_FINGERS + 1):
            band = PASS_SOURCE_BAND if index % 2 == 0 else PASS_DRAIN_BAND
            column(origin + 0.15 + index * PASS_PITCH, 0.0, PASS_FINGER, band)
    block.device("pmos", {"w": f"{PASS_SENSE_WIDTH:g}u", "l": "0.15u", "ng": 1}, PASS_SENSE, PASS_FINGER - PASS_SENSE_WIDTH)
    column(PASS_SENSE + 0.15, PASS_FINGER - PASS_SENSE_WIDTH, PASS_FINGER, PASS_SOURCE_BAND)

    # gate bar over every pass and sense gate
    gates = [PASS_LEFT + 0.415 + index * PASS_PITCH for index in range(PASS_FINGERS)]
    gates += [PASS_SENSE + 0.415]
    gates += [PASS_RIGHT + 0.415 + index * PASS_PITCH for index in range(PASS_FINGERS)]
    block.box("GatPoly", gates[0] - 0.15, PASS_FINGER + 0.18, gates[-1] + 0.15, PASS_FINGER + 0.58)
    for x in gates:
        block.box("Cont", x - 0.08, PASS_FINGER + 0.3, x + 0.08, PASS_FINGER + 0.46)
    block.box("Metal1", PASS_CLAMP + 0.58, PASS_GATE_BAR[0], PASS_STACK[0], PASS_GATE_BAR[1])

    # gate clamp, source on VDD, drain on the gate bar, gate contacted below
    block.device("pmos", {"w": "2u", "l": "0.13u", "ng": 1}, PASS_CLAMP, 3.0)
    column(PASS_CLAMP + 0.15, 3.0, 5.0, PASS_SOURCE_BAND)
    block.box("Metal2", PASS_CLAMP - 0.1, 2.95, PASS_CLAMP + 0.4, 4.65)
    vias("Via2", PASS_CLAMP - 0.1, 2.95, PASS_CLAMP + 0.4, 4.65)
    block.box("Metal1", PASS_CLAMP + 0.58, 4.9, PASS_CLAMP + 0.74, PASS_GATE_BAR[1])
    block.box("GatPoly", PASS_CLAMP + 0.255, 2.35, PASS_CLAMP + 0.555, 2.85)
    block.box("Cont", PASS_CLAMP + 0.325, 2.45, PASS_CLAMP + 0.485, 2.61)
    block.box("Metal1", PASS_CLAMP - 0.8, 2.4, PASS_CLAMP + 0.535, 2.66)
    block.box("Via1", PASS_CLAMP - 0.745, 2.435, PASS_CLAMP - 0.555, 2.625)
    block.pin("Metal2", "CLAMP_N", 0.0, 2.36, PASS_CLAMP - 0.5, 2.7)

    # gate out to the left edge
    block.box("Via1", PASS_CLAMP + 1.305, 5.285, PASS_CLAMP + 1.495, 5.475)
    block.pin("Metal2", "GATE", 0.0, 5.21, PASS_CLAMP + 1.55, 5.55)

    # sense drain down under the row to the bottom edge
    drain = PASS_SENSE + 0.68
    block.box("Metal1", drain - 0.08, -0.9, drain + 0.08, PASS_FINGER - PASS_SENSE_WIDTH + 0.1)
    block.box("Metal1", drain - 0.105, -0.95, drain + 0.105, -0.45)
    block.box("Via1", drain - 0.095, -0.795, drain + 0.095, -0.605)
    block.box("Metal2", drain - 0.15, PASS_BOTTOM + PASS_RING, drain + 0.15, -0.5)
    block.pin("Metal2", "ISNS", drain - 0.15, PASS_BOTTOM, drain + 0.15, PASS_BOTTOM + PASS_RING)

    # source and drain collectors on Metal2
    for band in (PASS_SOURCE_BAND, PASS_DRAIN_BAND):
        block.box("Metal2", PASS_LEFT - 0.1, band[0], PASS_END + 0.1, band[1])
        vias("Via2", PASS_LEFT, band[0], PASS_END, band[1])

    # N-well and its tie along the top of the row
    block.box("NWell", PASS_CLAMP - 1.0, -0.6, PASS_END + 0.6, PASS_NTAP + 1.4)
    block.device("ntap1", {"w": f"{PASS_END - PASS_CLAMP + 0.5:.2f}u", "l": "1u"}, PASS_CLAMP - 0.5, PASS_NTAP)
    block.box("Metal2", PASS_CLAMP - 0.3, PASS_NTAP + 0.15, PASS_END - 0.3, PASS_NTAP + 0.85)
    vias("Via1", PASS_CLAMP - 0.3, PASS_NTAP + 0.15, PASS_END - 0.3, PASS_NTAP + 0.85, pitch=1.0)
    vias("Via2", PASS_CLAMP - 0.3, PASS_NTAP + 0.15, PASS_END - 0.3, PASS_NTAP + 0.85, pitch=1.0)

    # VDD strap: Metal3 and Metal4 in parallel, 10.1 um wide and 57.7 um from the pin to the last source,
    # 0.088 * 57.7 / 10.1 / 2 = 0.25 ohm. The 682 Via3, 448 Via2, 200 Via1 (9 ohm each), 700 contacts
    # (17 ohm each) and the finger Metal1 below it add 0.12 ohm, so 0.37 ohm in all.
    for layer in ("Metal3", "Metal4"):
        block.box(layer, 0.0, PASS_VDD_STRAP[0], PASS_END + 0.3, PASS_VDD_STRAP[1])
    vias("Via3", 0.3, PASS_VDD_STRAP[0], PASS_END, PASS_VDD_STRAP[1], pitch=0.96)

    # VOUT strap: Metal3, Metal4 and Metal5 in parallel, 13.1 um wide and 57.7 um long,
    # 0.088 * 57.7 / 13.1 / 3 = 0.13 ohm. The 868 Via4, 868 Via3, 448 Via2, 192 Via1, 672 contacts
    # and the finger Metal1 add 0.13 ohm, so 0.26 ohm in all.
    for layer in ("Metal3", "Metal4"):
        block.box(layer, 0.0, PASS_VOUT_STRAP[0], PASS_END + 0.3, PASS_VOUT_STRAP[1])
    block.box("Metal5", 0.0, PASS_VOUT_STRAP[0], PASS_CAP, PASS_VOUT_STRAP[1])
    for layer in ("Via3", "Via4"):
        vias(layer, 0.3, PASS_VOUT_STRAP[0], PASS_END, PASS_VOUT_STRAP[1], pitch=0.96)
    block.pin("Metal4", "VDD", 0.0, PASS_VDD_STRAP[0], 2.0, PASS_VDD_STRAP[1])
    block.pin("Metal4", "VOUT", 0.0, PASS_VOUT_STRAP[0], 2.0, PASS_VOUT_STRAP[1])

    # Miller capacitor, top plate on GATE and bottom plate (Metal5) on VOUT. The bottom plate has the
    # larger parasitic to the substrate: VOUT already drives the 20 pF load, whereas on GATE it would
    # add to the gate pole and slow the gate's slew.
    block.device("cmim", {"w": f"{PASS_CAP_SIDE}u", "l": f"{PASS_CAP_SIDE}u"}, PASS_CAP, PASS_VOUT_STRAP[0] + 0.6)

    # gate up to the top plate
    x1, y1, x2, y2 = PASS_STACK
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        block.box(layer, x1, y1, x2, y2)
    for layer in ("Via1", "Via2", "Via3", "Via4"):
        vias(layer, x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3)
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    block.box("TopVia1", middle_x - 0.21, middle_y - 0.21, middle_x + 0.21, middle_y + 0.21)
    block.box("TopMetal1", x1, y1, PASS_CAP + 1.0, y2)

    # substrate tie ring
    for y in (PASS_BOTTOM, PASS_TOP - PASS_RING):
        block.device("ptap1", {"w": f"{PASS_EDGE:.2f}u", "l": f"{PASS_RING:g}u"}, 0.0, y)
    for x in (0.0, PASS_EDGE - PASS_RING):
        block.device("ptap1", {"w": f"{PASS_RING:g}u", "l": f"{PASS_TOP - PASS_BOTTOM - 2 * PASS_RING - 1.0:.2f}u"}, x, PASS_BOTTOM + PASS_RING + 0.5)
        block.box("Metal1", x + 0.16, PASS_BOTTOM + 0.5, x + PASS_RING - 0.16, PASS_TOP - 0.5)
    block.pin("Metal1", "VSS", 2.0, PASS_BOTTOM + 0.1, 12.0, PASS_BOTTOM + PASS_RING - 0.1)
    return block


def main(argv):
    folder = os.environ.get("LAYOUT_OUT", "build/gds")
    for draw in DRAWERS:
        draw().write(folder)


DRAWERS = [draw_ldo_pass, draw_ldo_div]

if __name__ == "__main__":
    main(sys.argv)
