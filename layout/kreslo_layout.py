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


# ---- ldo_ea ---------------------------------------------------------------------------------

# Input pair and mirror load in common centroid, one letter a finger: A on the diode side (XM1, XM3),
# B on the output side (XM2, XM4). Both rows get a dummy at each end.
EA_ROWS = ["ABBA", "BAAB"]

# Pair fingers, each split-length side's top device (XCG1 on A, XCG on B) in one row above them
EA_PAIR = (1.5, 2.0)
EA_BUFFER = (6.0, 2.0)
EA_BUFFER_ROW = "ABBA"
EA_PAIR_PITCH = 3.2
EA_PAIR_HEIGHT = 2 * EA_PAIR[0] + EA_BUFFER[0] + 10.7

# Pair finger nets
PAIR_DRAIN = {"A": "DX", "B": "CC"}
PAIR_GATE = {"A": "FB", "B": "VREFI"}
BUFFER_DRAIN = {"A": "DIODE", "B": "GATE"}

# Adaptive tail in three rows, S the sense diode XMS in the centre, A its four copies XMA1 to XMA4 in a cross
EA_ADAPTIVE = ["DAD", "DASAD", "DAD"]
EA_ADAPTIVE_UNIT = (8.0, 4.0)
EA_ADAPTIVE_PITCH = 5.0
ADAPTIVE_NETS = {"A": ("TAIL", "ISNS", "CAP"), "S": ("ISNS", "ISNS", "SD")}

# Fixed tail mirror turned on its side: B the diodes XMB1 and XMB2, T a finger of XMT
EA_MIRROR = "DTBBTD"
EA_MIRROR_UNIT = (1.0, 4.0)
MIRROR_NETS = {"B": ("IB", "IB"), "T": ("TAIL", "IB")}

# Adaptive cap in two halves of XMCAP with its copy XMSD between them, a dummy at each end
EA_CAP_FINGER = (6.4, 2.0)
EA_CAP_HALF = 2

# Half widths: via pad, pad inside a via stack, wire, track
PAD = 0.145
STACK = 0.2
WIRE = 0.1
TRACK = 0.15
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# Block outline, shared rails, and the Metal4 risers that carry the bias currents to the switches.
# The amplifier is drawn down from the pair's ring, whose top edge the ramp capacitor's ties stand on.
EA_WIDTH = 32.88
EA_RING_TOP = 20.0
EA_RAIL = 0.8
EA_TOP_RAIL = (41.5, 42.5)
EA_WELL_MARGIN = 0.24
EA_HEIGHT = EA_TOP_RAIL[1] + EA_WELL_MARGIN
EA_BIAS_RISERS = {"IB": 31.0, "ISNS": 29.8}

# Metal3 columns of the tail nets and of the pair's outputs, and the enable's way down the right edge
EA_TAIL_RISER = 16.44
EA_OUTPUT_RISERS = {"DIODE": 13.84, "GATE": 19.04}
EA_JOINS = {"CAP": 2.5, "IB": 1.0, "SD": 27.5, "ISNS": EA_BIAS_RISERS["ISNS"]}
EA_ENABLE = 32.45
EA_ENABLE_CROSSING = 37.5

# Snap enable EA_NAND and ramp switches, one column a gate net: input, x, gate contact on the right.
# The ramp switches' gate ends face each other, so their diffusions sit 0.55 apart for the poly space.
EA_NAND = [("CLAMP_N", 28.85, False), ("PG", 30.2, True)]
EA_RAMP_SWITCHES = [("CLAMP_N", 28.42, False), ("SNB", 29.47, True)]


class Mos:
    """A kit MOS PCell placed by the lower left corner of its diffusion, with a contact on every gate."""

    def __init__(self, block, kind, w, l, x, y, rotation=0, mirror=False, ng=1):
        params = {"w": f"{w}u", "l": f"{l}u", "ng": ng}
        cell = block.layout.create_cell(kind, "SG13_dev", {k: v if k == "ng" else str(v) for k, v in params.items()})

        def boxes(layer):
            return sorted({(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top): s.dbox
                           for s in cell.shapes(block.layer(layer)).each()}.values(), key=lambda b: b.left)

        activ = pya.DBox()
        for part in boxes("Activ"):
            activ += part
        turn = pya.DCplxTrans(1.0, rotation, mirror, 0, 0)
        corner = turn * activ
        dx, dy = x - corner.left, y - corner.bottom
        self.trans = pya.DCplxTrans(dx, dy) * turn
        block.device(kind, params, dx, dy, rotation, mirror)
        self.block = block
        self.box = self.trans * activ
        self.strips = [self.trans * strip for strip in boxes("Metal1")]

        # contact each gate beyond the diffusion edge
        edge = activ.top
        self.gates = []
        for gate in boxes("GatPoly"):
            middle = gate.center().x
            self.draw("GatPoly", gate.left, edge, gate.right, edge + 0.2)
            self.draw("GatPoly", middle - 0.15, edge + 0.18, middle + 0.15, edge + 0.53)
            self.draw("Cont", middle - 0.08, edge + 0.30, middle + 0.08, edge + 0.46)
            self.draw("Metal1", middle - PAD, edge + 0.38 - PAD, middle + PAD, edge + 0.38 + PAD + 0.04)
            self.gates.append(self.trans * pya.DPoint(middle, edge + 0.38))

    def draw(self, layer, x1, y1, x2, y2):
        box = self.trans * pya.DBox(x1, y1, x2, y2)
        self.block.box(layer, box.left, box.bottom, box.right, box.top)

    def strip(self, index):
        return self.strips[index].center()

    def cover(self, *extra):
        """Short a dummy: one Metal1 plate over its strips and gate contacts, grown to the given boxes."""
        plate = pya.DBox()
        for strip in self.strips:
            plate += strip
        for gate in self.gates:
            plate += pya.DBox(gate.x - PAD, gate.y - PAD, gate.x + PAD, gate.y + PAD)
        for box in extra:
            plate += box
        self.block.box("Metal1", plate.left, plate.bottom, plate.right, plate.top)


def line(block, layer, x1, y1, x2, y2, half=WIRE):
    """A straight wire between two points."""
    if y1 == y2:
        block.box(layer, min(x1, x2), y1 - half, max(x1, x2), y1 + half)
    else:
        block.box(layer, x1 - half, min(y1, y2), x1 + half, max(y1, y2))


def route(block, layer, points, half=WIRE):
    """A wire through a list of points, each leg grown by its half width at both ends."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        block.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(block, x, y, lower="Metal1", upper="Metal2"):
    """A via stack between two metals, with landing pads on each."""
    metals = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in metals:
        half = PAD if metal in ("Metal1", upper) else STACK
        block.box(metal, x - half, y - half, x + half, y + half)
    for metal in metals[:-1]:
        block.box(CUTS[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tap(block, point, y, upper="Metal2"):
    """A Metal1 stub from a terminal to a track at y, and the via onto it."""
    line(block, "Metal1", point.x, point.y, point.x, y)
    via(block, point.x, y, "Metal1", upper)


def ties(block, kind, x1, y1, x2, y2):
    """A strip of substrate or well ties, covered by Metal1."""
    block.device(kind, {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
    block.box("Metal1", x1, y1, x2, y2)


def ring(block, kind, x1, y1, x2, y2, width):
    ties(block, kind, x1, y1, x2, y1 + width)
    ties(block, kind, x1, y2 - width, x2, y2)
    ties(block, kind, x1, y1 + width, x1 + width, y2 - width)
    ties(block, kind, x2 - width, y1 + width, x2, y2 - width)


def draw_pair(block, bottom):
    """Input pair in two mirrored rows around a shared drain channel, the buffer row above, ringed by ties."""
    width, length = EA_PAIR
    tall = EA_BUFFER[0]
    columns = [EA_TAIL_RISER - (5 * EA_PAIR_PITCH + length + 0.68) / 2 + EA_PAIR_PITCH * column for column in range(6)]
    span = (columns[0], columns[-1] + length + 0.68)
    ring(block, "ptap1", 0.0, bottom, EA_WIDTH, EA_RING_TOP, 0.5)

    # rows and tracks from the bottom up
    low = bottom + 2.0
    channel = low + width
    high = channel + 3.3
    top = high + width
    buffer = top + 2.78
    roof = buffer + tall
    rows = [high, low]
    gates = [{"FB": top + 0.38, "VREFI": top + 0.98}, {"FB": low - 0.38, "VREFI": low - 0.98}]
    drains = [{"DX": channel + 2.85, "CC": channel + 2.25}, {"DX": channel + 0.45, "CC": channel + 1.05}]
    tail = channel + 1.65
    sources = {"DX": buffer - 0.6, "CC": buffer - 1.2}
    outputs = {"VREFI": roof + 0.38, "DIODE": roof + 0.98, "GATE": roof + 1.58}

    # place the pair, each dummy shorted to the ring through the buffer row's dummy above it
    for row, pattern in enumerate(EA_ROWS):
        for column, unit in enumerate("D" + pattern + "D"):
            finger = Mos(block, "nmos", width, length, columns[column], rows[row], mirror=row == 1)
            if unit == "D":
                edge = EA_RING_TOP if row == 0 else bottom
                finger.cover(pya.DBox(finger.box.left + 0.07, edge, finger.box.right - 0.07, edge))
                continue
            tap(block, finger.strip(0), drains[row][PAIR_DRAIN[unit]])
            tap(block, finger.strip(1), tail)
            tap(block, finger.gates[0], gates[row][PAIR_GATE[unit]])

    # place the buffer row, drains up to the outputs and sources down onto DX and CC
    for column, unit in enumerate("D" + EA_BUFFER_ROW + "D"):
        finger = Mos(block, "nmos", tall, EA_BUFFER[1], columns[column], buffer)
        if unit == "D":
            finger.cover()
            continue
        tap(block, finger.strip(0), outputs[BUFFER_DRAIN[unit]])
        tap(block, finger.strip(1), sources[PAIR_DRAIN[unit]])
        tap(block, finger.gates[0], outputs["VREFI"])

    # run the tracks across the rows
    for row in range(2):
        for y in gates[row].values():
            line(block, "Metal2", span[0], y, span[1], y, TRACK)
        for y in drains[row].values():
            line(block, "Metal2", columns[1], y, columns[-1], y, TRACK)
    line(block, "Metal2", columns[1], tail, columns[-1], tail, TRACK)
    line(block, "Metal2", columns[1], outputs["DIODE"], columns[-1], outputs["DIODE"], TRACK)
    line(block, "Metal2", 0.0, outputs["GATE"], columns[-1], outputs["GATE"], TRACK)
    line(block, "Metal2", span[0], outputs["VREFI"], 31.7, outputs["VREFI"], TRACK)

    # join the rows on Metal3, and rise to the mirror
    centres = [x + length / 2 + 0.34 for x in columns]
    joins = {"FB": (centres[0], [gates[0]["FB"], gates[1]["FB"]]),
             "VREFI": (centres[-1], [gates[0]["VREFI"], gates[1]["VREFI"], outputs["VREFI"]]),
             "DX": (centres[1], [drains[0]["DX"], drains[1]["DX"], sources["DX"]]),
             "CC": (centres[-2], [drains[0]["CC"], drains[1]["CC"], sources["CC"]])}
    for x, levels in joins.values():
        line(block, "Metal3", x, min(levels), x, max(levels))
        for y in levels:
            via(block, x, y, "Metal2", "Metal3")
    risers = dict(EA_OUTPUT_RISERS, TAIL=EA_TAIL_RISER)
    for net in ("DIODE", "GATE"):
        via(block, risers[net], outputs[net], "Metal2", "Metal3")
    via(block, risers["TAIL"], tail, "Metal2", "Metal3")

    # hold DX and CC low in power-down, sources up to the ring and gates on the enable column
    switches = {"CC": 26.5, "DX": 29.0}
    y = buffer + 0.6
    for net, x in switches.items():
        switch = Mos(block, "nmos", 0.5, 0.13, x, y, rotation=90)
        tap(block, switch.strip(0), sources[net])
        source = switch.strip(1)
        if net == "CC":
            line(block, "Metal1", source.x, source.y, source.x, EA_RING_TOP - 0.25)
        else:
            line(block, "Metal1", source.x, source.y, EA_WIDTH - 0.25, source.y)
        via(block, switch.gates[0].x, switch.gates[0].y, "Metal1", "Metal3")
        line(block, "Metal2", columns[1], sources[net], source.x, sources[net], TRACK)
    enable = switch.gates[0].y
    line(block, "Metal3", min(switches.values()) - 0.38, enable, EA_ENABLE, enable)
    line(block, "Metal2", 0.0, sources["CC"], columns[1], sources["CC"], TRACK)

    # bring the inputs and outputs out on the left edge
    block.pin("Metal2", "FB", 0.0, gates[0]["FB"] - TRACK, span[0], gates[0]["FB"] + TRACK)
    block.pin("Metal2", "GATE", 0.0, outputs["GATE"] - TRACK, span[0], outputs["GATE"] + TRACK)
    block.pin("Metal2", "CC", 0.0, sources["CC"] - TRACK, span[0], sources["CC"] + TRACK)
    return risers, {"VREFI": outputs["VREFI"], "DIODE": outputs["DIODE"], "GATE": outputs["GATE"], "TAIL": tail,
                    "ENABLE": enable}


def draw_load(block, bottom, risers, starts):
    """Mirror load in an N-well: gates and diode drains meet on one bar between the rows."""
    pitch, left, length = 3.3, EA_WELL_MARGIN + 1.8, 8.0
    columns = [left + pitch * column for column in range(6)]
    right = columns[-1] + 2.68 + 1.8
    ring(block, "ntap1", EA_WELL_MARGIN, bottom, right, EA_TOP_RAIL[1], 1.0)
    rows = [bottom + 11.1, bottom + 1.8]
    tracks = [rows[0] + 4.0, rows[1] + 4.0]
    bar = (rows[1] + length + 0.38 - PAD, rows[0] - 0.38 + PAD)

    # place the fingers, sources out to the ring, each dummy shorted to it
    for row, pattern in enumerate(EA_ROWS):
        outer = EA_TOP_RAIL[0] + 0.5 if row == 0 else bottom + 0.5
        for column, unit in enumerate("D" + pattern + "D"):
            finger = Mos(block, "pmos", length, 2, columns[column], rows[row], mirror=row == 0)
            if unit == "D":
                finger.cover(pya.DBox(finger.box.left + 0.07, EA_TOP_RAIL[1], finger.box.right - 0.07, bottom))
                continue
            line(block, "Metal1", finger.strip(1).x, finger.strip(1).y, finger.strip(1).x, outer)
            if unit == "A":
                line(block, "Metal1", finger.strip(0).x, finger.strip(0).y, finger.strip(0).x, sum(bar) / 2)
            else:
                via(block, finger.strip(0).x, tracks[row])

    # merge the implant over each row, as the fingers sit closer than its spacing
    for row in rows:
        block.box("pSD", columns[0] - 0.18, row - 0.3, columns[-1] + 2.86, row + length + 0.3)

    # join the diode bar and the output tracks to the pair
    block.box("Metal1", columns[1] + 0.05, bar[0], columns[4] + 1.34 + PAD, bar[1])
    for y in tracks:
        line(block, "Metal2", columns[1], y, risers["GATE"] + STACK, y, TRACK)
        via(block, risers["GATE"], y, "Metal2", "Metal3")
    line(block, "Metal3", risers["GATE"], starts["GATE"], risers["GATE"], tracks[0])
    via(block, risers["DIODE"], sum(bar) / 2, "Metal1", "Metal3")
    line(block, "Metal3", risers["DIODE"], starts["DIODE"], risers["DIODE"], sum(bar) / 2)

    # share the well with the logic, and run the supply rail across the block
    block.box("NWell", 0.0, bottom - EA_WELL_MARGIN, right + EA_WELL_MARGIN, EA_HEIGHT)
    ties(block, "ntap1", right, EA_TOP_RAIL[0], EA_WIDTH - EA_WELL_MARGIN, EA_TOP_RAIL[1])
    block.box("NWell", right, EA_TOP_RAIL[0] - 2.01, EA_WIDTH, EA_HEIGHT)
    block.pin("Metal1", "VDD", EA_WELL_MARGIN, EA_TOP_RAIL[0] + 0.2, EA_WIDTH - EA_WELL_MARGIN, EA_TOP_RAIL[1] - 0.2)


def draw_tails(block, top):
    """Adaptive tail, fixed mirror and adaptive cap in bands down from top, each band on its own Metal2 tracks."""
    tracks = {}
    ends = {}

    def track(net, y, *xs):
        tracks.setdefault(net, []).append(y)
        ends.setdefault((net, y), []).extend(xs)

    # adaptive tail rows, tracks above each row and its sources on a track below it
    width, length = EA_ADAPTIVE_UNIT
    first = 1.1
    levels = []
    y = top
    for row in reversed(range(len(EA_ADAPTIVE))):
        above = {"ISNS": y + 0.38, "TAIL": y + 0.98}
        below = {"CAP": y - width - 0.6, "SD": y - width - 1.2}
        levels.append((y - width, above, below))
        y -= width + (2.78 if row == 1 else 2.18)
    for row, (bottom, above, below) in enumerate(reversed(levels)):
        # centre each row on the widest one
        shift = (max(map(len, EA_ADAPTIVE)) - len(EA_ADAPTIVE[row])) / 2
        for column, unit in enumerate(EA_ADAPTIVE[row]):
            finger = Mos(block, "nmos", width, length, first + EA_ADAPTIVE_PITCH * (column + shift), bottom)
            if unit == "D":
                finger.cover()
                edge = 0.0 if column == 0 else EA_WIDTH
                block.box("Metal1", min(edge, finger.box.left), bottom + 3.5, max(edge, finger.box.right), bottom + 4.5)
                continue
            drain, gate, source = ADAPTIVE_NETS[unit]
            tap(block, finger.strip(1), above[drain])
            tap(block, finger.gates[0], above[gate])
            tap(block, finger.strip(0), below[source])
            track(drain, above[drain], finger.strip(1).x)
            track(gate, above[gate], finger.gates[0].x)
            track(source, below[source], finger.strip(0).x)
    adaptive_bottom = levels[-1][0]

    # fixed mirror on its side, sources down to a tie strip
    width, length = EA_MIRROR_UNIT
    bottom = adaptive_bottom - 2.35 - length - 0.68
    strip = bottom - 1.7
    above = {"TAIL": bottom + length + 0.68 + 0.55, "IB": bottom + length + 0.68 + 1.15}
    for column, unit in enumerate(EA_MIRROR):
        finger = Mos(block, "nmos", width, length, 1.4 + 2.0 * column, bottom, rotation=90)
        if unit == "D":
            finger.cover(pya.DBox(finger.box.left, strip + 0.25, finger.box.right, strip + 0.25))
            continue
        drain, gate = MIRROR_NETS[unit]
        tap(block, finger.strip(1), above[drain])
        tap(block, finger.gates[0], above[gate])
        track(drain, above[drain], finger.strip(1).x)
        track(gate, above[gate], finger.gates[0].x)
        line(block, "Metal1", finger.strip(0).x, finger.strip(0).y, finger.strip(0).x, strip + 0.25)
    ties(block, "ptap1", 0.0, strip, EA_WIDTH, strip + 0.5)

    # adaptive cap halves around XMSD, sources down to the rail and drains up onto CAP and SD
    width, length = EA_CAP_FINGER
    pitch = length + 0.38
    half = EA_CAP_HALF * pitch + 0.3
    single = length + 0.68
    row = [("D", single), ("C", half), ("S", single), ("C", half), ("D", single)]
    x = (EA_WIDTH - sum(size for _, size in row) - 0.4 * (len(row) - 1)) / 2
    top = strip - 2.0
    bottom = top - width
    rail = bottom - 1.2
    above = {"IB": top + 0.38, "CAP": top + 0.98, "SD": top + 1.58}
    gates = []
    for unit, size in row:
        fingers = EA_CAP_HALF if unit == "C" else 1
        device = Mos(block, "nmos", width * fingers, length, x, bottom, ng=fingers)
        x += size + 0.4
        if unit == "D":
            device.cover(pya.DBox(device.box.left + 0.07, rail, device.box.right - 0.07, rail))
            continue
        drain = "CAP" if unit == "C" else "SD"
        for index, part in enumerate(device.strips):
            point = part.center()
            if index % 2:
                tap(block, point, above[drain])
                track(drain, above[drain], point.x)
            else:
                line(block, "Metal1", point.x, point.y, point.x, rail + 0.4)
        for gate in device.gates:
            via(block, gate.x, gate.y)
            gates.append(gate.x)
    track("IB", above["IB"], *gates)
    ties(block, "ptap1", 0.0, rail, EA_WIDTH, rail + EA_RAIL)
    block.pin("Metal1", "VSS", 0.0, rail + 0.2, EA_WIDTH, rail + EA_RAIL - 0.2)

    # tie the left and right edges from the rail to the pair's ring
    for x in (0.0, EA_WIDTH - 0.5):
        ties(block, "ptap1", x, rail + EA_RAIL, x + 0.5, strip)
        ties(block, "ptap1", x, strip + 0.5, x + 0.5, top_of(levels) + 1.4)

    # hold SD low in power-down, drain on the SD column, gate out to the enable column
    switch = Mos(block, "nmos", 0.5, 0.13, EA_JOINS["SD"] - 0.25, strip + 1.3, rotation=90, mirror=True)
    via(block, switch.strip(0).x, switch.strip(0).y, "Metal1", "Metal3")
    source = switch.strip(1)
    route(block, "Metal1", [(source.x, source.y), (source.x, source.y + 0.7), (EA_WIDTH - 0.25, source.y + 0.7)])
    gate = switch.gates[0]
    via(block, gate.x, gate.y, "Metal1", "Metal3")
    line(block, "Metal3", gate.x, gate.y, EA_ENABLE, gate.y)
    enable = gate.y

    # join each net's tracks on its Metal3 column, and bring IB and ISNS out on the left edge
    joins = dict(EA_JOINS, TAIL=EA_TAIL_RISER)
    for net, x in joins.items():
        levels_of = tracks[net]
        for y in levels_of:
            ends[(net, y)].append(x)
            via(block, x, y, "Metal2", "Metal3")
        line(block, "Metal3", x, min(levels_of), x, max(levels_of))
    line(block, "Metal3", EA_JOINS["SD"], switch.strip(0).y, EA_JOINS["SD"], max(tracks["SD"]))
    risers = {"IB": max(tracks["IB"]), "ISNS": max(tracks["ISNS"])}
    for net, x in EA_BIAS_RISERS.items():
        ends[(net, risers[net])].append(x)
        via(block, x, risers[net], "Metal2", "Metal4")
        ends[(net, risers[net])].append(0.0)
        block.pin("Metal2", net, 0.0, risers[net] - TRACK, 0.6, risers[net] + TRACK)
    for (net, y), xs in ends.items():
        line(block, "Metal2", min(xs) - PAD, y, max(xs) + PAD, y, TRACK)
    return {"TAIL": max(tracks["TAIL"]), "IB": risers["IB"], "ISNS": risers["ISNS"], "ENABLE": enable}


def top_of(levels):
    """The top edge of the adaptive tail's upper row."""
    return levels[0][0] + EA_ADAPTIVE_UNIT[0]


def draw_logic(block):
    """Enable and soft-start logic under the supply rail, with the power-down and ramp switches below it."""
    inverters = [("EN", "ENB", 0.5, 0.5, 25.0), ("CLAMP_N", "SSR", 0.3, 0.15, 27.6)]
    ground = (36.6, 37.1)
    ties(block, "ptap1", 23.8, ground[0], EA_WIDTH, ground[1])
    outputs, gates = {}, {}

    # place each inverter with its input from the top edge and its output on Metal3
    for port, net, upper_width, lower_width, x in inverters:
        upper = Mos(block, "pmos", upper_width, 0.13, x, 39.8, rotation=90)
        lower = Mos(block, "nmos", lower_width, 0.13, x, 38.0, rotation=90)
        gate, drain = upper.gates[0], upper.strip(0)
        line(block, "Metal1", gate.x, lower.gates[0].y, gate.x, gate.y)
        line(block, "Metal1", drain.x, lower.strip(1).y, drain.x, drain.y)
        line(block, "Metal1", upper.strip(1).x, upper.strip(1).y, upper.strip(1).x, sum(EA_TOP_RAIL) / 2)
        line(block, "Metal1", lower.strip(0).x, lower.strip(0).y, lower.strip(0).x, sum(ground) / 2)
        via(block, gate.x, gate.y)
        line(block, "Metal2", gate.x, gate.y, gate.x, EA_HEIGHT - 0.6)
        block.pin("Metal2", port, gate.x - WIRE, EA_HEIGHT - 0.6, gate.x + WIRE, EA_HEIGHT)
        via(block, drain.x, 39.3, "Metal1", "Metal3")
        outputs[net] = drain.x
        gates[port] = gate

    # place the snap enable EA_NAND, pull-ups in parallel from the rail and pull-downs in series
    pulls = {}
    for port, x, outside in EA_NAND:
        upper = Mos(block, "pmos", 0.3, 0.13, x, 39.8, rotation=90, mirror=outside)
        lower = Mos(block, "nmos", 0.3, 0.13, x, 38.0, rotation=90, mirror=outside)
        gate = upper.gates[0]
        line(block, "Metal1", gate.x, lower.gates[0].y, gate.x, gate.y)
        line(block, "Metal1", upper.strip(1).x, upper.strip(1).y, upper.strip(1).x, sum(EA_TOP_RAIL) / 2)
        via(block, gate.x, gate.y)
        pulls[port] = (upper, lower)
    inner_up, inner_down = pulls["CLAMP_N"]
    outer_up, outer_down = pulls["PG"]
    line(block, "Metal1", inner_down.strip(0).x, inner_down.strip(0).y, inner_down.strip(0).x, sum(ground) / 2)

    # join the drains onto SNB, and SNM between the pull-downs around the outer gate line
    snb = outer_up.strip(0).x
    route(block, "Metal1", [(inner_up.strip(0).x, inner_up.strip(0).y), (snb, outer_up.strip(0).y),
                            (snb, outer_down.strip(1).y)])
    bend = (inner_down.box.right + outer_down.box.left) / 2
    route(block, "Metal1", [(inner_down.strip(1).x, inner_down.strip(1).y), (bend, inner_down.strip(1).y),
                            (bend, outer_down.strip(0).y), (snb, outer_down.strip(0).y)])
    via(block, snb, 39.3, "Metal1", "Metal3")
    outputs["SNB"] = snb

    # bring PG in from the top edge, and CLAMP_N across from its inverter
    gate = outer_up.gates[0]
    line(block, "Metal2", gate.x, gate.y, gate.x, EA_HEIGHT - 0.6)
    block.pin("Metal2", "PG", gate.x - WIRE, EA_HEIGHT - 0.6, gate.x + WIRE, EA_HEIGHT)
    clamp = inner_up.gates[0]
    line(block, "Metal2", gates["CLAMP_N"].x, clamp.y, clamp.x, clamp.y)

    # place the power-down switches, sources up to the ground strip
    switches, enables = {}, []
    for drain, x, y in (("IB", 25.0, 34.3), ("ISNS", 27.0, 33.7)):
        switch = Mos(block, "nmos", 0.5, 0.13, x, 35.0, rotation=90)
        line(block, "Metal1", switch.strip(1).x, switch.strip(1).y, switch.strip(1).x, sum(ground) / 2)
        tap(block, switch.strip(0), y)
        switches[drain] = (switch.strip(0).x, y)
        via(block, switch.gates[0].x, switch.gates[0].y)
        enables.append(switch.gates[0])
    enable, level = outputs["ENB"], enables[0].y
    line(block, "Metal3", enable, 39.3, enable, level)
    via(block, enable, level, "Metal2", "Metal3")
    line(block, "Metal2", enables[0].x, level, enables[-1].x, level, TRACK)

    # place the ramp switches beside them, from RS1 through RS2 to the ground strip
    series = {net: Mos(block, "nmos", 0.5, 0.13, x, 35.0, rotation=90, mirror=outside)
              for net, x, outside in EA_RAMP_SWITCHES}
    upper, lower = series["CLAMP_N"], series["SNB"]
    line(block, "Metal1", upper.strip(0).x, upper.strip(0).y, lower.strip(0).x, lower.strip(0).y)
    line(block, "Metal1", lower.strip(1).x, lower.strip(1).y, lower.strip(1).x, sum(ground) / 2)

    # drive the ramp switches from CLAMP_N above, stepping over the ground strip, and SNB on its way down
    gate = upper.gates[0]
    via(block, gate.x, gate.y)
    step = sum(ground) / 2
    route(block, "Metal2", [(gate.x, gate.y), (gate.x, step), (clamp.x, step), (clamp.x, clamp.y)])
    gate = lower.gates[0]
    via(block, snb, gate.y, "Metal1", "Metal3")
    line(block, "Metal1", snb, gate.y, gate.x, gate.y)
    return outputs, switches, upper.strip(1)


def draw_reference(block, outputs, switches, rs1, tails, pair_vrefi):
    """Soft-start devices in their own VREF well, and the ramp capacitor over the amplifier."""
    block.box("NWell", 25.1, 23.6, 31.5, 33.24)
    ties(block, "ntap1", 25.6, 32.0, 31.0, 33.0)
    vrefi, bias = 22.5, 21.0

    # place the ramp mirror on one shared gate contact and the snap with its gate under SNB, sources up to the ties
    diode = Mos(block, "pmos", 0.5, 4, 25.5, 24.0, rotation=90, mirror=True)
    ramp = Mos(block, "pmos", 0.5, 4, 26.76, 24.0, rotation=90)
    snap = Mos(block, "pmos", 2, 0.13, round(outputs["SNB"] - 2.38, 3), 30.3, rotation=90, mirror=True)
    for device in (diode, ramp, snap):
        line(block, "Metal1", device.strip(1).x, device.strip(1).y, device.strip(1).x, 32.5)
    for device in (ramp, snap):
        tap(block, device.strip(0), vrefi)

    # merge the implant over the mirror, as its halves sit closer than its spacing
    block.box("pSD", diode.box.left - 0.3, diode.box.bottom - 0.18, ramp.box.right + 0.3, ramp.box.top + 0.18)

    # place the ramp sink outside the well, level with the mirror, so RD is one short Metal1 bend
    sink = Mos(block, "nmos", 0.5, 4, 23.9, 24.0, rotation=90, mirror=True)
    gate, level = diode.gates[0], diode.strip(0).y
    route(block, "Metal1", [(sink.strip(0).x, level), (gate.x, level), (gate.x, gate.y)])

    # place the precharge below the well
    precharge = Mos(block, "nmos", 0.5, 0.13, 27.9, 21.4, rotation=90)
    tap(block, precharge.strip(1), vrefi)
    tap(block, precharge.strip(0), bias)

    # drive the precharge from its inverter, and the snap from the EA_NAND
    ssr, snb = outputs["SSR"], outputs["SNB"]
    point = precharge.gates[0]
    line(block, "Metal3", ssr, 39.3, ssr, point.y)
    via(block, point.x, point.y)
    via(block, ssr, point.y, "Metal2", "Metal3")
    line(block, "Metal2", point.x, point.y, ssr, point.y, TRACK)
    point = snap.gates[0]
    line(block, "Metal3", snb, 39.3, snb, point.y)
    via(block, point.x, point.y, "Metal1", "Metal3")

    # carry the bias and sense currents up the right side
    for net, x in EA_BIAS_RISERS.items():
        start, y = switches[net]
        line(block, "Metal2", start, y, x, y, TRACK)
        via(block, x, y, "Metal2", "Metal4")
        line(block, "Metal4", x, tails[net], x, y, TRACK)
    line(block, "Metal2", precharge.strip(0).x, bias, EA_BIAS_RISERS["IB"], bias, TRACK)
    via(block, EA_BIAS_RISERS["IB"], bias, "Metal2", "Metal4")

    # feed the sink's gate from the IB switch, and join its source to the ramp switches over Metal4
    point, (start, y) = sink.gates[0], switches["IB"]
    via(block, point.x, point.y)
    route(block, "Metal2", [(point.x, point.y), (point.x, y), (start, y)])
    top = sink.strip(1)
    via(block, rs1.x, rs1.y, "Metal1", "Metal4")
    route(block, "Metal4", [(rs1.x, rs1.y), (top.x, rs1.y), (top.x, top.y)])
    via(block, top.x, top.y, "Metal1", "Metal4")

    # join VREFI from the pair, the soft-start drains and the top plate
    # The top plate comes down through a Metal5 island beside the bottom plate, which stays on VSS and
    # shields the amplifier's wiring under it.
    riser = 31.9
    line(block, "Metal2", ramp.strip(0).x, vrefi, riser, vrefi, TRACK)
    line(block, "Metal2", 31.7, pair_vrefi, riser, pair_vrefi, TRACK)
    via(block, riser, pair_vrefi, "Metal2", "Metal3")
    line(block, "Metal3", riser, pair_vrefi, riser, vrefi)
    via(block, riser, vrefi, "Metal2", "Metal5")
    block.box("Metal5", riser - 0.45, vrefi - 0.4, riser + 0.45, vrefi + 0.4)
    block.box("TopVia1", riser - 0.21, vrefi - 0.21, riser + 0.21, vrefi + 0.21)
    block.box("TopMetal1", 29.5, vrefi - 0.82, riser + 0.64, vrefi + 0.82)
    block.device("cmim", {"w": "30u", "l": "30u"}, 0.6, 11.6)

    # tie the bottom plate to the pair's ring
    for x in (2.0, 10.0):
        via(block, x, 19.75, "Metal1", "Metal5")

    # bring the reference in on the right edge
    via(block, 30.8, 32.5)
    block.pin("Metal2", "VREF", 30.8, 32.5 - TRACK, EA_WIDTH, 32.5 + TRACK)


def draw_ldo_ea():
    block = Block("ldo_ea")

    # draw the pair under the mirror, and the tail bands below it
    bottom = EA_RING_TOP - EA_PAIR_HEIGHT
    risers, starts = draw_pair(block, bottom)
    tails = draw_tails(block, bottom - 1.4)
    line(block, "Metal3", risers["TAIL"], tails["TAIL"], risers["TAIL"], starts["TAIL"])
    draw_load(block, 21.6, risers, starts)
    outputs, switches, rs1 = draw_logic(block)
    draw_reference(block, outputs, switches, rs1, tails, starts["VREFI"])

    # carry the enable over the bias risers and down the right edge to the power-down switches
    enable = outputs["ENB"]
    via(block, enable, EA_ENABLE_CROSSING, "Metal3", "Metal4")
    line(block, "Metal4", enable, EA_ENABLE_CROSSING, EA_ENABLE, EA_ENABLE_CROSSING)
    via(block, EA_ENABLE, EA_ENABLE_CROSSING, "Metal3", "Metal4")
    line(block, "Metal3", EA_ENABLE, tails["ENABLE"] - WIRE, EA_ENABLE, EA_ENABLE_CROSSING)

    # run the ground spine up the right edge to the logic
    ties(block, "ptap1", EA_WIDTH - 0.5, EA_RING_TOP, EA_WIDTH, 36.6)
    return block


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

# straps on stacked metal
PASS_VDD_STRAP = (2.9, 13.0)
PASS_VOUT_STRAP = (-11.0, 2.1)

# Compensation capacitor over the array, with its bottom plate on the VOUT strap's Metal5, and the
# snubber capacitor to the right, with its bottom plate on the VDD strap. The snubber resistor stands
# between the array and the snubber capacitor, GATE at its lower end.
PASS_CC_SIDE = 28.0
PASS_SNUB_SIDE = 42.0
PASS_SNUB_RES = (0.5, 6.0)
PASS_CAP_BOTTOM = PASS_VOUT_STRAP[0] + 0.6
PASS_CC = 1.6
PASS_RES = (PASS_END + 1.5, 7.6)
PASS_SNUB = PASS_END + 4.2
PASS_CC_PIN = (PASS_CC + PASS_CC_SIDE / 2 - 2.0, PASS_CC + PASS_CC_SIDE / 2 + 2.0)

PASS_RING = 1.0
PASS_BOTTOM = -12.5
PASS_TOP = PASS_CAP_BOTTOM + max(PASS_CC_SIDE, PASS_SNUB_SIDE) + 0.6 + 1.1 + PASS_RING
PASS_EDGE = PASS_SNUB + PASS_SNUB_SIDE + 0.6 + 1.0 + PASS_RING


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
    block.box("Metal1", PASS_CLAMP + 0.58, PASS_GATE_BAR[0], PASS_RES[0] + PASS_SNUB_RES[0], PASS_GATE_BAR[1])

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
        block.box(layer, 0.0, PASS_VDD_STRAP[0], PASS_SNUB + PASS_SNUB_SIDE, PASS_VDD_STRAP[1])
    vias("Via3", 0.3, PASS_VDD_STRAP[0], PASS_END, PASS_VDD_STRAP[1], pitch=0.96)

    # VOUT strap: Metal3, Metal4 and Metal5 in parallel, 13.1 um wide and 57.7 um long,
    # 0.088 * 57.7 / 13.1 / 3 = 0.13 ohm. The 868 Via4, 868 Via3, 448 Via2, 192 Via1, 672 contacts
    # and the finger Metal1 add 0.13 ohm, so 0.26 ohm in all.
    for layer in ("Metal3", "Metal4"):
        block.box(layer, 0.0, PASS_VOUT_STRAP[0], PASS_END + 0.3, PASS_VOUT_STRAP[1])
    block.box("Metal5", 0.0, PASS_VOUT_STRAP[0], PASS_END + 0.3, PASS_VOUT_STRAP[1])
    for layer in ("Via3", "Via4"):
        vias(layer, 0.3, PASS_VOUT_STRAP[0], PASS_END, PASS_VOUT_STRAP[1], pitch=0.96)
    block.pin("Metal4", "VDD", 0.0, PASS_VDD_STRAP[0], 2.0, PASS_VDD_STRAP[1])
    block.pin("Metal4", "VOUT", 0.0, PASS_VOUT_STRAP[0], 2.0, PASS_VOUT_STRAP[1])

    # compensation capacitor, top plate on CC and out to the top edge
    block.device("cmim", {"w": f"{PASS_CC_SIDE}u", "l": f"{PASS_CC_SIDE}u"}, PASS_CC, PASS_CAP_BOTTOM)
    plate_top = PASS_CAP_BOTTOM + PASS_CC_SIDE - 0.49
    block.box("TopMetal1", PASS_CC_PIN[0], plate_top - 1.0, PASS_CC_PIN[1], PASS_TOP - PASS_RING)
    block.pin("TopMetal1", "CC", PASS_CC_PIN[0], PASS_TOP - PASS_RING, PASS_CC_PIN[1], PASS_TOP)

    # snubber resistor, GATE from the gate bar up to its lower contact
    x, y = PASS_RES
    width, length = PASS_SNUB_RES
    block.device("rhigh", {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y)
    block.box("Metal1", x + 0.02, PASS_GATE_BAR[0], x + width - 0.02, y - 0.15)

    # SNB from the upper contact up a via stack to the snubber capacitor's top plate
    middle_x, middle_y = x + width / 2, y + length + 1.2
    x1, y1, x2, y2 = middle_x - 0.9, middle_y - 0.9, middle_x + 0.9, middle_y + 0.9
    block.box("Metal1", x + 0.02, y + length + 0.15, x + width - 0.02, y1 + 0.1)
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        block.box(layer, x1, y1, x2, y2)
    for layer in ("Via1", "Via2", "Via3", "Via4"):
        vias(layer, x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3)
    block.box("TopVia1", middle_x - 0.21, middle_y - 0.21, middle_x + 0.21, middle_y + 0.21)
    block.box("TopMetal1", x1, y1, PASS_SNUB + 1.0, y2)

    # snubber capacitor, top plate on SNB and bottom plate on the VDD strap
    block.device("cmim", {"w": f"{PASS_SNUB_SIDE}u", "l": f"{PASS_SNUB_SIDE}u"}, PASS_SNUB, PASS_CAP_BOTTOM)
    vias("Via4", PASS_SNUB, PASS_VDD_STRAP[0], PASS_SNUB + PASS_SNUB_SIDE, PASS_VDD_STRAP[1], pitch=0.96)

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


DRAWERS = [draw_ldo_ea, draw_ldo_pass, draw_ldo_div]

if __name__ == "__main__":
    main(sys.argv)
