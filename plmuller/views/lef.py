from pathlib import Path

import pya

from . import COMMAND
from ..circuits import SUPPLIES
from ..rules import rules, snap

SITE = "CoreSite"
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def number(value, places=3):
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


class Drawing:
    def __init__(self, top, table, source):
        # the cell's layout is kept here, as pya frees it with its last python reference
        self.layout = top.layout()
        self.top = top
        self.table = table
        self.source = source
        self.dbu = self.layout.dbu
        self.grid = table.grid

    def index(self, name):
        return self.layout.find_layer(*self.table.layer(name))

    def region(self, name):
        index = self.index(name)
        if index is None:
            return pya.Region()
        return pya.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, name):
        index = self.index(name)
        if index is None:
            return []
        return list(pya.Texts(self.top.begin_shapes_rec(index)).each())

    def um(self, value):
        return snap(value * self.dbu, self.grid)

    def square_um(self, area):
        return area * self.dbu * self.dbu

    def where(self, point):
        return f"({number(self.um(point.x))}, {number(self.um(point.y))})"


def read_drawing(name, gds, table):
    gds = Path(gds)
    layout = pya.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds}: {str(error).splitlines()[0]}") from None
    top = layout.cell(name)
    if top is None:
        raise LefError(f"{gds} has no cell {name}")
    return Drawing(top, table, gds)


def rectangles(polygon):
    # trapezoids run horizontally only, so the polygon is also cut in its mirror to find
    # vertical bars, and the cut with fewer pieces is kept
    flip = pya.Trans.M45
    across = polygon.decompose_trapezoids()
    along = [piece.transformed(flip) for piece in polygon.transformed(flip).decompose_trapezoids()]
    pieces = min(across, along, key=len)
    for piece in pieces:
        if not piece.is_box():
            raise LefError(f"a polygon at {polygon.bbox()} is not Manhattan")
    return [piece.bbox() for piece in pieces]


def boundary(drawing, table):
    region = drawing.region("prBoundary")
    if region.is_empty():
        raise LefError(f"{drawing.source} has no prBoundary (189/4) in {drawing.top.name}")
    if not region.is_box():
        raise LefError(f"the prBoundary of {drawing.top.name} is not one rectangle")
    box = region.bbox()
    site = round(table.site / drawing.dbu)
    height = round(table.height / drawing.dbu)
    if box.width() % site or box.height() != height:
        raise LefError(
            f"{drawing.top.name} is {number(box.width() * drawing.dbu)} by "
            f"{number(box.height() * drawing.dbu)}, not whole {SITE} sites of "
            f"{number(site * drawing.dbu)} by {number(height * drawing.dbu)}"
        )
    return box


def pin_shapes(names, drawing):
    cell = drawing.top.name
    shapes = list(drawing.region("Metal1_pin").each())
    pins = {}
    for text in drawing.texts("Metal1_text"):
        point = text.trans.disp.to_p()
        under = [shape for shape in shapes if shape.inside(point)]
        if not under:
            raise LefError(f"label {text.string} at {drawing.where(point)} is on no Metal1 pin shape")
        if text.string not in names:
            raise LefError(f"label {text.string} is not a pin of {cell}")
        pins.setdefault(text.string, pya.Region()).insert(under)
    for name in names:
        if name not in pins:
            raise LefError(f"pin {name} of {cell} has no Metal1 label")
    return {name: pins[name].merged() for name in names}


def ports(names, drawing):
    metal = drawing.region("Metal1")
    found = {}
    for name, shapes in pin_shapes(names, drawing).items():
        port = metal.interacting(shapes)
        if port.is_empty():
            raise LefError(f"pin {name} has no Metal1 under its pin shape")
        for other, taken in found.items():
            if not (port & taken).is_empty():
                raise LefError(f"pins {other} and {name} share Metal1")
        found[name] = port
    pinned = pya.Region()
    for port in found.values():
        pinned += port
    return found, metal - pinned


# conductors joined where their shapes overlap; a Cont on GatPoly reaches the poly, one on
# Activ the diffusion beside the gates
JOINS = (("Metal1", "Cont"), ("Cont", "GatPoly"), ("Cont", "diffusion"), ("Metal1", "Via1"),
         ("Via1", "Metal2"))


def conductors(drawing):
    found = {name: drawing.region(name) for name in ("Metal1", "Cont", "GatPoly", "Via1", "Metal2")}
    found["diffusion"] = (drawing.region("Activ") - found["GatPoly"]).merged()
    return found


def net(port, layers):
    # grows the port's Metal1 over the joins until no layer gains a shape
    reached = {name: pya.Region() for name in layers}
    reached["Metal1"] = layers["Metal1"].interacting(port)
    grown = True
    while grown:
        grown = False
        for a, b in JOINS:
            for near, far in ((a, b), (b, a)):
                found = layers[far].overlapping(reached[near])
                if found.count() > reached[far].count():
                    reached[far] = found
                    grown = True
    return reached


def antennas(top, inputs, outputs, table=None):
    # gate area under the poly each input reaches, and diffusion area each output reaches, in um2
    drawing = Drawing(top, table or rules(), top.name)
    found, _ = ports(tuple(inputs) + tuple(outputs) + SUPPLIES, drawing)
    layers = conductors(drawing)
    activ = drawing.region("Activ")
    areas = {}
    for name in inputs:
        gates = net(found[name], layers)["GatPoly"] & activ
        if gates.is_empty():
            raise LefError(f"input {name} of {top.name} reaches no gate")
        areas[name] = drawing.square_um(gates.area())
    for name in outputs:
        diffusion = net(found[name], layers)["diffusion"]
        if diffusion.is_empty():
            raise LefError(f"output {name} of {top.name} reaches no diffusion")
        areas[name] = drawing.square_um(diffusion.area())
    return areas


def rects(region, drawing, shift, indent):
    boxes = []
    for polygon in region.moved(shift).each():
        boxes += rectangles(polygon)
    lines = []
    for box in sorted(boxes, key=lambda b: (b.left, b.bottom, b.right, b.top)):
        corners = (box.left, box.bottom, box.right, box.top)
        lines.append(indent + "RECT " + " ".join(number(drawing.um(v)) for v in corners) + " ;")
    return lines


def render_lef(cell, gds):
    table = rules()
    drawing = read_drawing(cell.name, gds, table)
    box = boundary(drawing, table)
    shift = pya.Vector(-box.left, -box.bottom)
    found, inner = ports(cell.pins, drawing)
    areas = antennas(drawing.top, cell.inputs, cell.outputs, table)

    lines = [
        f"# written by {COMMAND} {cell.name}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} {number(drawing.um(-box.left))} {number(drawing.um(-box.bottom))} ;",
        f"  SIZE {number(drawing.um(box.width()))} BY {number(drawing.um(box.height()))} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    for name in cell.pins:
        lines.append(f"  PIN {name}")
        if name in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {USES[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            direction = "INPUT" if name in cell.inputs else "OUTPUT"
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
            if name in cell.inputs:
                lines += ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {number(areas[name], 4)} LAYER Metal1 ;"]
            else:
                lines.append(f"    ANTENNADIFFAREA {number(areas[name], 4)} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rects(found[name], drawing, shift, "        ")
        lines += ["    END", f"  END {name}"]

    obstructions = [("Metal1", inner), ("Metal2", drawing.region("Metal2"))]
    if any(not region.is_empty() for _, region in obstructions):
        lines.append("  OBS")
        for layer, region in obstructions:
            if not region.is_empty():
                lines.append(f"    LAYER {layer} ;")
                lines += rects(region, drawing, shift, "      ")
        lines.append("  END")

    lines += [f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_lef(cell, gds, path):
    path = Path(path)
    text = render_lef(cell, gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
