from pathlib import Path

import pya

from . import COMMAND
from ..circuits import SUPPLIES
from ..rules import rules, snap

SITE = "CoreSite"
USES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


class Drawing:
    def __init__(self, name, gds, table):
        self.gds = Path(gds)
        self.table = table
        self.layout = pya.Layout()
        try:
            self.layout.read(str(self.gds))
        except RuntimeError as error:
            raise LefError(f"cannot read {self.gds}: {str(error).splitlines()[0]}") from None
        self.top = self.layout.cell(name)
        if self.top is None:
            raise LefError(f"{self.gds} has no cell {name}")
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

    def where(self, point):
        return f"({number(self.um(point.x))}, {number(self.um(point.y))})"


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
        raise LefError(f"{drawing.gds} has no prBoundary (189/4) in {drawing.top.name}")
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


def pin_shapes(cell, drawing):
    shapes = list(drawing.region("Metal1_pin").each())
    pins = {}
    for text in drawing.texts("Metal1_text"):
        point = text.trans.disp.to_p()
        under = [shape for shape in shapes if shape.inside(point)]
        if not under:
            raise LefError(f"label {text.string} at {drawing.where(point)} is on no Metal1 pin shape")
        if text.string not in cell.pins:
            raise LefError(f"label {text.string} is not a pin of {cell.name}")
        pins.setdefault(text.string, pya.Region()).insert(under)
    for name in cell.pins:
        if name not in pins:
            raise LefError(f"pin {name} of {cell.name} has no Metal1 label")
    return {name: pins[name].merged() for name in cell.pins}


def ports(cell, drawing):
    metal = drawing.region("Metal1")
    found = {}
    for name, shapes in pin_shapes(cell, drawing).items():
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
    drawing = Drawing(cell.name, gds, table)
    box = boundary(drawing, table)
    shift = pya.Vector(-box.left, -box.bottom)
    found, inner = ports(cell, drawing)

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
