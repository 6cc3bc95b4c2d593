#!/usr/bin/env python3
# Kreslo LEF abstract writer

import argparse
import os
import sys
import tempfile

import klayout.db as db

from kreslo_layout import LAYERS, PIN, TEXT

USES = ("POWER", "GROUND", "ANALOG", "SIGNAL")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# Top-level LEF statements that open a block closed by END
BLOCKS = ("LAYER", "VIA", "VIARULE", "SITE", "MACRO", "UNITS", "PROPERTYDEFINITIONS", "NONDEFAULTRULE",
          "SPACING", "ARRAY", "BEOL", "FEOL")


class LefError(Exception):
    """The abstract could not be written."""


class Metal:
    """A routing layer of the technology LEF, with its GDS numbers and spacing rules."""

    def __init__(self, name, width, spacing, table):
        if name not in LAYERS:
            raise LefError(f"routing layer {name} of the technology LEF has no GDS number in the layout's table")
        self.name = name
        self.number = LAYERS[name][0]
        self.width = width
        self.spacing = spacing
        self.table = table

    def clearance(self, width, run):
        """Space that a wire must keep from a shape of this width over this parallel run, in um."""
        if not self.table:
            return self.spacing
        runs, rows = self.table
        space = self.spacing or 0.0
        for row_width, spaces in rows:
            if width + 1e-9 < row_width:
                break
            for column, length in enumerate(runs):
                if run + 1e-9 >= length:
                    space = max(space, spaces[column])
        return space


class Port:
    def __init__(self, name, use, direction):
        self.name = name
        self.use = use
        self.direction = direction
        self.shapes = {}


def read_tech(path):
    """Return the routing layers of a technology LEF, bottom up."""
    if not os.path.isfile(path):
        raise LefError(f"technology LEF {path} not found")
    with open(path) as handle:
        lines = [line.split("#", 1)[0].split() for line in handle]

    metals = []
    end = None
    body = []
    name = None
    for tokens in lines:
        if not tokens:
            continue
        if end is None:
            if tokens[0] in BLOCKS and not tokens[-1].endswith(";"):
                end = tokens[1] if len(tokens) > 1 else tokens[0]
                name = tokens[1] if tokens[0] == "LAYER" and len(tokens) == 2 else None
                body = []
            continue
        if tokens == ["END", end]:
            if name:
                metal = parse_layer(name, " ".join(body))
                if metal:
                    metals.append(metal)
            end = None
            continue
        body += tokens

    if end is not None:
        raise LefError(f"technology LEF {path}: block {end} has no END")
    if not metals:
        raise LefError(f"technology LEF {path} defines no ROUTING layer")
    return metals


def parse_layer(name, text):
    """Return a Metal for a ROUTING layer's statements, or None for any other layer."""
    statements = [statement.split() for statement in text.split(";")]
    if ["TYPE", "ROUTING"] not in statements:
        return None
    width = None
    spacing = None
    table = None
    try:
        for words in statements:
            if len(words) == 2 and words[0] == "WIDTH":
                width = float(words[1])
            elif len(words) == 2 and words[0] == "SPACING":
                spacing = float(words[1])
            elif words[:2] == ["SPACINGTABLE", "PARALLELRUNLENGTH"]:
                cut = words.index("WIDTH")
                runs = [float(word) for word in words[2:cut]]
                rows = []
                while cut < len(words):
                    values = words[cut + 1:cut + 2 + len(runs)]
                    rows.append((float(values[0]), [float(value) for value in values[1:]]))
                    cut += 2 + len(runs)
                table = (runs, rows)
    except (ValueError, IndexError) as error:
        raise LefError(f"technology LEF: cannot read the spacing of layer {name} ({error})") from error
    if width is None:
        raise LefError(f"technology LEF: routing layer {name} has no WIDTH")
    if spacing is None and table is None:
        raise LefError(f"technology LEF: routing layer {name} has no SPACING or SPACINGTABLE")
    return Metal(name, width, spacing, table)


def read_ports(path):
    """Return the port table, one Port a pin, in file order."""
    if not os.path.isfile(path):
        raise LefError(f"port table {path} not found")
    ports = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            where = f"{path}:{number}"
            if len(words) != 3:
                raise LefError(f"{where}: expected NAME USE DIRECTION, found '{line.strip()}'")
            name, use, direction = words
            if use not in USES:
                raise LefError(f"{where}: USE {use} of {name} is none of {', '.join(USES)}")
            if direction not in DIRECTIONS:
                raise LefError(f"{where}: DIRECTION {direction} of {name} is none of {', '.join(DIRECTIONS)}")
            if name in ports:
                raise LefError(f"{where}: pin {name} is listed twice")
            ports[name] = Port(name, use, direction)
    if not ports:
        raise LefError(f"port table {path} lists no pin")
    return ports


def read_layout(path, name):
    if not os.path.isfile(path):
        raise LefError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LefError(f"cannot read the GDS {path} ({error})") from error
    if not layout.has_cell(name):
        tops = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise LefError(f"GDS {path} has no cell {name} (top cells: {tops})")
    top = layout.cell(name)
    if top.bbox().empty():
        raise LefError(f"cell {name} in {path} holds no shapes")
    return layout, top


def region(layout, top, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def rectangles(polygons):
    """Split Manhattan polygons into rectangles; anything else stays a polygon."""
    pieces = []
    for polygon in polygons.each():
        if polygon.is_box():
            pieces.append(polygon)
        else:
            pieces += list(polygon.decompose_trapezoids(db.Polygon.TD_simple))
    return pieces


def find_pins(layout, top, metals, ports):
    """Give each port the pin shapes under its labels, layer by layer."""
    dbu = layout.dbu
    for metal in metals:
        texts = layout.find_layer(metal.number, TEXT)
        if texts is None:
            continue
        pins = list(region(layout, top, metal.number, PIN).each())
        drawn = region(layout, top, metal.number, 0)
        for label in top.shapes(texts).each():
            if not label.is_text():
                continue
            name, point = label.text_string, label.text.position()
            where = f"label {name} on {metal.name} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"
            if name not in ports:
                raise LefError(f"{where} has no entry in the port table")
            under = [pin for pin in pins if pin.inside(point)]
            if not under:
                raise LefError(f"{where} lies on no {metal.name} pin shape")
            for pin in under:
                if not (db.Region(pin) - drawn).is_empty():
                    raise LefError(f"{where}: its pin shape is not covered by drawn {metal.name}")
            shapes = ports[name].shapes.setdefault(metal.name, db.Region())
            for pin in under:
                shapes.insert(pin)

    missing = [name for name, port in ports.items() if not port.shapes]
    if missing:
        raise LefError(f"no label on any metal for {', '.join(missing)} of the port table")


def channels(piece, boundary):
    """The strips from a rectangle to each side of the boundary, shortest first."""
    box = piece.bbox()
    strips = [
        (box.left - boundary.left, db.Box(boundary.left, box.bottom, box.left, box.top)),
        (boundary.right - box.right, db.Box(box.right, box.bottom, boundary.right, box.top)),
        (box.bottom - boundary.bottom, db.Box(box.left, boundary.bottom, box.right, box.bottom)),
        (boundary.top - box.top, db.Box(box.left, box.top, box.right, boundary.top)),
    ]
    return sorted(strips, key=lambda strip: strip[0])


def metal_regions(layout, top, metals):
    """Each routing layer's drawn and pin metal, merged."""
    return {metal.name: (region(layout, top, metal.number, 0) + region(layout, top, metal.number, PIN)).merged()
            for metal in metals}


def open_pins(layout, metals, ports, boundary, drawn):
    """Return the window that each layer opens around its pins, and add the pins' access strips.

    Each pin gets the shortest strip on its own layer from one of its rectangles to the cell's edge
    that keeps clear of other nets' metal. Its own metal inside that strip is written as part of the
    pin, because as OBS it would fence the pin off at the edge.
    """
    dbu = layout.dbu
    windows = {metal.name: db.Region() for metal in metals}
    for metal in metals:
        metal_region = drawn[metal.name]
        for port in ports.values():
            if metal.name not in port.shapes:
                continue
            pins = port.shapes[metal.name]
            own = metal_region.interacting(pins)
            foreign = metal_region - own
            best = None
            for piece in pins.each():
                box = piece.bbox()
                width, run = sorted((box.width() * dbu, box.height() * dbu))
                halo = round(metal.clearance(width, run) / dbu)
                windows[metal.name] += db.Region(piece).sized(halo)
                for length, strip in channels(piece, boundary):
                    if length < 0:
                        continue
                    corridor = db.Region(strip).sized(halo) & db.Region(boundary)
                    if foreign.overlapping(corridor).is_empty() and (best is None or length < best[0]):
                        best = (length, strip, halo)
            if best is None:
                raise LefError(f"pin {port.name} has no clear way on {metal.name} from its shapes to the cell's edge")
            length, strip, halo = best
            if length > 0:
                windows[metal.name] += db.Region(strip).sized(halo)
                port.shapes[metal.name] = pins + ((own & db.Region(strip)) - pins)
    for name in windows:
        windows[name] = windows[name].merged() & db.Region(boundary)
    return windows


def obstructions(layout, metals, ports, boundary, windows, drawn):
    """Cover the whole cell on every routing layer, less the pin windows, and keep all other metal covered."""
    blocked = {}
    for metal in metals:
        metal_region = drawn[metal.name]
        pins = db.Region()
        for port in ports.values():
            pins += port.shapes.get(metal.name, db.Region())

        # drop cover slivers narrower than a wire left between a window and the edge, then put back
        # every piece of metal that is not a pin
        half = round(metal.width / 2 / layout.dbu)
        cover = (db.Region(boundary) - windows[metal.name]).sized(-half).sized(half) & db.Region(boundary)
        blocked[metal.name] = (cover + (metal_region - pins)).merged()
    return blocked


def format_shape(polygon, dbu):
    if polygon.is_box():
        box = polygon.bbox()
        return f"RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"
    points = " ".join(f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in polygon.each_point_hull())
    return f"POLYGON {points} ;"


def write_lef(handle, name, layout, metals, ports, boundary, blocked):
    dbu = layout.dbu
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {-boundary.left * dbu:.3f} {-boundary.bottom * dbu:.3f} ;",
        f"  FOREIGN {name} ;",
        f"  SIZE {boundary.width() * dbu:.3f} BY {boundary.height() * dbu:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in ports.values():
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;", "    PORT"]
        for metal in metals:
            if metal.name in port.shapes:
                lines.append(f"      LAYER {metal.name} ;")
                lines += [f"        {format_shape(piece, dbu)}" for piece in rectangles(port.shapes[metal.name])]
        lines += ["    END", f"  END {port.name}"]
    lines.append("  OBS")
    for metal in metals:
        lines.append(f"    LAYER {metal.name} ;")
        lines += [f"      {format_shape(piece, dbu)}" for piece in rectangles(blocked[metal.name])]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    handle.write("\n".join(lines))


def build(gds, name, ports_path, output, tech):
    metals = read_tech(tech)
    print(f"lef: {len(metals)} routing layers in {tech}: {' '.join(metal.name for metal in metals)}")
    ports = read_ports(ports_path)
    layout, top = read_layout(gds, name)
    boundary = top.bbox()
    find_pins(layout, top, metals, ports)
    drawn = metal_regions(layout, top, metals)
    windows = open_pins(layout, metals, ports, boundary, drawn)
    blocked = obstructions(layout, metals, ports, boundary, windows, drawn)

    folder = os.path.dirname(output) or "."
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{name}.", suffix=".lef", dir=folder)
    try:
        with os.fdopen(handle, "w") as stream:
            write_lef(stream, name, layout, metals, ports, boundary, blocked)
        os.replace(temporary, output)
    except BaseException:
        os.unlink(temporary)
        raise
    dbu = layout.dbu
    print(f"lef: wrote {output}, {name} {boundary.width() * dbu:.3f} by {boundary.height() * dbu:.3f} um, "
          f"{len(ports)} pins, OBS on {len(blocked)} layers")


def main(argv):
    parser = argparse.ArgumentParser(description="Write a LEF abstract of a drawn block.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("ports")
    parser.add_argument("output")
    parser.add_argument("--tech", help="technology LEF (default: the kit's sg13g2_tech.lef under $PDK_ROOT)")
    options = parser.parse_args(argv)

    # Remove an earlier abstract first, so a failed run leaves none behind
    if os.path.lexists(options.output):
        os.remove(options.output)

    tech = options.tech
    try:
        if tech is None:
            if not os.environ.get("PDK_ROOT"):
                raise LefError("PDK_ROOT is not set and no --tech was given")
            tech = os.path.join(os.environ["PDK_ROOT"], TECH_LEF)
        build(options.gds, options.cell, options.ports, options.output, tech)
    except LefError as error:
        print(f"lef: error: {options.cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
