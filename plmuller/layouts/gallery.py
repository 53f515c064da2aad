import math
import sys
from dataclasses import dataclass
from pathlib import Path

import pya

from plmuller.circuits.model import cdl_size
from plmuller.pcell.cells import DEFAULTS, PCELLS
from plmuller.pcell.geometry import Canvas, end_caps
from plmuller.pcell.library import place
from plmuller.pcell.params import ParameterError
from plmuller.rules import RuleError, rules, snap

from .template import template

COMMAND = "python -m plmuller.layouts.gallery"
OUT = Path("build/gallery")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


# the gate contact of every stack, at its defaults, and its net
CONTACT = dict(DEFAULTS["gate_contact"])
GATE = CONTACT["net"]

# the on-current stacks share one width
STACK_WIDTH = "0.42"
STACK_COUNTS = (1, 2, 3, 4)

# pin bars: the least length, lowest in the row (Via1 landings centred on y 0.84 and 1.26), and
# the whole span between the rails
PIN_LEAST = "0.695,1.405"
PIN_LONGEST = "0.4,3.38"


class GalleryError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    name: str
    pcell: str
    values: tuple
    about: str
    # a pin bar joined to one end of the stack: (rail values, the stack's end "first" or "last")
    pin: tuple = ()
    # a cell as wide as the template's widest, for its ties and rails
    widest: bool = False

    @property
    def parameters(self):
        return dict(self.values)

    @property
    def kind(self):
        return self.parameters.get("type", "")


def stack(name, kind, about, pin=(), widest=False, **values):
    found = {"type": kind, "w": STACK_WIDTH, "l": "0.13", "n": "1", "mode": "series"}
    found.update(values)
    # every finger on the one gate net that the gallery's poly bar joins
    found["gates"] = ",".join([GATE] * int(found["n"]))
    return Entry(name, "mos_stack", tuple(sorted(found.items())), about, pin, widest)


def stacks(short, kind, widest, most_series, most_parallel):
    found = [stack(f"{short}_series_{n}", kind, f"{n} in series, the on-current bench's", n=str(n))
             for n in STACK_COUNTS]
    return found + [
        stack(f"{short}_least", kind, "least contacted width", w="0.3"),
        stack(f"{short}_widest", kind, "the band's whole width", w=widest),
        stack(f"{short}_longest", kind, "greatest length", l="10"),
        stack(f"{short}_series_{most_series}", kind, "most fingers in series", n=str(most_series)),
        stack(f"{short}_parallel_{most_parallel}", kind, "most fingers in parallel that the widest cell holds",
              n=str(most_parallel), mode="parallel"),
        stack(f"{short}_uncontacted", kind, "least width, with no contacts", w="0.15", contacts="none"),
        stack(f"{short}_uncontacted_2", kind, "least width, with no contacts, two fingers", w="0.15",
              contacts="none", n="2"),
    ]


def keeper(name, about, **values):
    found = dict(DEFAULTS["keeper"])
    found.update(values)
    return Entry(name, "keeper", tuple(sorted(found.items())), about)


ENTRIES = tuple(
    stacks("nmos", NMOS, "0.96", 100, 93) + stacks("pmos", PMOS, "1.24", 100, 92) + [
        keeper("keeper_default", "the PCell's defaults"),
        keeper("keeper_least", "least widths and lengths", l_feedback="0.13"),
        keeper("keeper_widest_nmos", "the NMOS band's whole width", w_nmos="0.96"),
        keeper("keeper_widest_pmos", "the PMOS band's whole width", w_pmos="1.24"),
        keeper("keeper_longest", "greatest lengths", l_forward="10", l_feedback="10"),
        stack("rail_pin_least", NMOS, "a pin bar of the least length on the first track, on the source",
              pin=((("name", "P"), ("span", PIN_LEAST)), "first")),
        stack("rail_pin_longest", PMOS, "a pin bar over the whole span on the last track, on the drain",
              pin=((("name", "P"), ("span", PIN_LONGEST)), "last")),
        stack("template_widest", NMOS, "both ties and both rails at the widest cell's width", widest=True),
    ])

BY_NAME = {entry.name: entry for entry in ENTRIES}


@dataclass
class Gallery:
    # a gallery cell: its top cell, ports in order and the devices it drew
    cell: object
    ports: list
    devices: list


def find(name):
    try:
        return BY_NAME[name]
    except KeyError:
        raise GalleryError(f"no gallery entry {name}") from None


def put(layout, top, name, values, x=0.0, y=0.0):
    try:
        return place(layout, top, name, values, x, y)
    except (ParameterError, RuleError) as error:
        raise GalleryError(f"the {name} PCell refuses {error}") from None


def dry(name, values):
    # what a PCell draws at the origin, without a cell
    parse, draw = PCELLS[name]
    try:
        return draw(Canvas(None, None), parse(values))
    except (ParameterError, RuleError) as error:
        raise GalleryError(f"the {name} PCell refuses {error}") from None


def extents(name, values):
    # the bounding box of each layer that a PCell draws at the origin, in um
    layout = pya.Layout()
    layout.dbu = 0.001
    scratch = layout.create_cell("scratch")
    put(layout, scratch, name, values)
    scratch.flatten(-1, True)
    found = {}
    for layer in ("Activ", "GatPoly", "Metal1", "pSD"):
        index = layout.find_layer(*rules().layer(layer))
        if index is None:
            continue
        box = scratch.bbox_per_layer(index)
        if not box.empty():
            found[layer] = (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
    return found


def x_extent(boxes):
    # the x extent of boxes, pSD counted only where it passes the template's own
    r = rules()
    beyond = r.number("psd", "beyond")
    lefts, rights = [], []
    for layer, (left, _, right, _) in boxes:
        if layer == "pSD":
            left, right = left + beyond, right - beyond
        lefts.append(left)
        rights.append(right)
    return min(lefts), max(rights)


def centred(left, right):
    # the least whole number of sites that holds left..right, and the shift that centres it there
    r = rules()
    sites = max(1, math.ceil((right - left) / r.site - 1e-9))
    if sites > r.most_sites:
        raise GalleryError(f"the cell needs {sites} sites, more than the widest cell's {r.most_sites}")
    return sites, snap((sites * r.site - (right - left)) / 2 - left, r.grid)


def label(canvas, net, x, y):
    canvas.label("Metal1_text", net, x, y)


# mos_stack: one stack in its band, its fingers joined by a poly bar to one gate contact

def gate_place(kind, fingers, activ, metal):
    # the gate contact's centre and the poly bar from the finger ends to it, at the origin's stack;
    # the contact sits over the first finger, its landing clear of every contact column
    r = rules()
    contact = dry("gate_contact", CONTACT).anchors
    half_pad = (contact["pad"][3] - contact["pad"][1]) / 2
    half_landing = (contact["landing"][3] - contact["landing"][1]) / 2
    x = snap((fingers[0][1] + fingers[0][2]) / 2, r.grid)
    _, low, _, high = activ
    # the bar starts where the fingers' caps end, which a short finger grows towards it
    below, above = end_caps(kind, high - low, fingers[0][2] - fingers[0][1])
    if kind == PMOS:
        end = low - below
        y = end - half_pad
        if metal:
            y = min(y, metal[1] - r["M1_b"] - half_landing)
        y = snap(y, r.grid)
        bar = (fingers[0][1], y, fingers[-1][2], end)
    else:
        end = high + above
        y = end + half_pad
        if metal:
            y = max(y, metal[3] + r["M1_b"] + half_landing)
        y = snap(y, r.grid)
        bar = (fingers[0][1], end, fingers[-1][2], y)
    pad = tuple(value + offset for value, offset in zip(contact["pad"], (x, y, x, y)))
    landing = tuple(value + offset for value, offset in zip(contact["landing"], (x, y, x, y)))
    return (x, y), bar, pad, landing


def pin_wire(entry, columns, metal, y0):
    # the stack's end column that the pin bar joins, and the wire's heights across to it
    r = rules()
    values, end = entry.pin
    low, high = (float(value) for value in dict(values)["span"].split(","))
    net, x = columns[0] if end == "first" else columns[-1]
    bottom, top = (y0 + value for value in metal[x])
    half = r["M1_a"] / 2
    y = min(max((bottom + top) / 2, low + half), high - half)
    if y - half >= top - 1e-9 or y + half <= bottom + 1e-9:
        raise GalleryError(f"{entry.name}: the pin bar from {low:g} to {high:g} cannot meet the {net} column")
    return net, x, (snap(y - half, r.grid), snap(y + half, r.grid))


def draw_stack(layout, top, entry):
    r = rules()
    values = entry.parameters
    kind = entry.kind
    shape = dry("mos_stack", values)
    fingers = shape.anchors["fingers"]
    activ = shape.anchors["activ"]
    boxes = extents("mos_stack", values)
    metal = boxes.get("Metal1")
    (x_pad, y_pad), bar, pad, landing = gate_place(kind, fingers, activ, metal)
    left, right = x_extent(list(boxes.items()) + [("GatPoly", pad), ("Metal1", landing)])
    sites, x0 = centred(left, right)

    # a pin bar on the first track left of the stack, or on the last track right of it
    pitch = r.number("pin", "pitch")
    clear = r.pin_width / 2 + r["M1_b"]
    if entry.pin and entry.pin[1] == "first":
        track = 1
        x0 = snap(math.ceil((pitch * track + clear - left) / r.grid - 1e-6) * r.grid, r.grid)
        sites = math.ceil((x0 + right) / r.site - 1e-9)
    elif entry.pin:
        track = math.ceil((x0 + right + clear) / pitch - 1e-9)
        sites = track + 1
    if entry.widest:
        sites = max(sites, r.most_sites)
    if sites > r.most_sites:
        raise GalleryError(f"{entry.name} needs {sites} sites, more than the widest cell's {r.most_sites}")

    low_band, high_band = r.band(kind)
    y0 = snap(high_band - activ[3], r.grid) if kind == PMOS else low_band
    drawn = put(layout, top, "mos_stack", values, x0, y0)
    canvas = Canvas(layout, top)
    canvas.box("GatPoly", x0 + bar[0], y0 + bar[1], x0 + bar[2], y0 + bar[3])
    put(layout, top, "gate_contact", CONTACT, x0 + x_pad, y0 + y_pad)
    label(canvas, GATE, x0 + x_pad, y0 + y_pad)

    # the pin bar takes the name of the diffusion net that its wire joins
    renamed = {}
    if entry.pin:
        rail = dict(entry.pin[0])
        net, x, (low, high) = pin_wire(entry, drawn.anchors["columns"], drawn.anchors["metal"], y0)
        put(layout, top, "rail", dict(rail, track=str(track)))
        half = r["Cnt_a"] / 2
        x_track = pitch * track
        canvas.box("Metal1", min(x0 + x - half, x_track), low, max(x0 + x + half, x_track), high)
        renamed[net] = rail["name"]

    # every other contact column labelled; a parallel stack's pieces of one net are joined by
    # the level above
    ports = [GATE]
    for net, x in drawn.anchors["columns"]:
        name = renamed.get(net, net)
        if name not in ports:
            ports.append(name)
        if net not in renamed:
            bottom, upper = drawn.anchors["metal"][x]
            label(canvas, net, x0 + x, y0 + (bottom + upper) / 2)
    devices = [dict(device, s=renamed.get(device["s"], device["s"]), d=renamed.get(device["d"], device["d"]))
               for device in drawn.devices]
    return ports, devices, sites


# keeper: both inverters, their sources strapped to the rails

def draw_keeper(layout, top, entry):
    r = rules()
    values = entry.parameters
    boxes = extents("keeper", values)
    sites, x0 = centred(*x_extent(boxes.items()))
    drawn = put(layout, top, "keeper", values, x0, 0.0)
    canvas = Canvas(layout, top)
    half = r["Cnt_a"] / 2

    supply = drawn.anchors["supply"]
    x = x0 + supply
    n_metal = drawn.anchors["metal"]["nmos"][supply]
    p_metal = drawn.anchors["metal"]["pmos"][supply]
    canvas.box("Metal1", x - half, r.number("rail", "vss")[1], x + half, n_metal[0])
    canvas.box("Metal1", x - half, p_metal[1], x + half, r.number("rail", "vdd")[0])

    ports = []
    for net, strap in drawn.anchors["straps"].items():
        bottom, upper = drawn.anchors["metal"]["nmos"][strap]
        label(canvas, net, x0 + strap, (bottom + upper) / 2)
        ports.append(net)
    return ports, drawn.devices, sites


DRAWERS = {"mos_stack": draw_stack, "keeper": draw_keeper}


def generate(layout, name):
    entry = find(name)
    top = layout.create_cell(name)
    ports, devices, sites = DRAWERS[entry.pcell](layout, top, entry)
    try:
        template(layout, top, sites)
    except (ParameterError, RuleError) as error:
        raise GalleryError(f"{name}: the template refuses {error}") from None
    return Gallery(top, ports + ["VDD", "VSS"], devices)


# CDL in the kit's style

def render_cdl(name, gallery):
    directions = [f"{port}:I" if port == GATE else f"{port}:B" for port in gallery.ports]
    lines = [
        f"* written by {COMMAND} {name}",
        f".SUBCKT {name} {' '.join(gallery.ports)}",
        f"*.PININFO {' '.join(directions)}",
    ]
    counts = {NMOS: 0, PMOS: 0}
    for device in gallery.devices:
        kind = device["kind"]
        if kind not in counts:
            raise GalleryError(f"{name}: a device of unknown kind {kind}")
        prefix, bulk = ("MP", "VDD") if kind == PMOS else ("MN", "VSS")
        lines.append(f"{prefix}{counts[kind]} {device['d']} {device['g']} {device['s']} {bulk} {kind} "
                     f"m=1 w={cdl_size(device['w'])} l={cdl_size(device['l'])} ng=1")
        counts[kind] += 1
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def build(name, out=OUT):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = rules().text("row", "technology")
    gallery = generate(layout, name)
    gallery.cell.flatten(-1, True)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(gallery.cell.cell_index())
    layout.write(str(out / f"{name}.gds"), options)
    (out / f"{name}.cdl").write_text(render_cdl(name, gallery))
    box = gallery.cell.dbbox()
    return (f"{out / name}.gds: {find(name).about}, {box.width():.2f} x {box.height():.2f} um, "
            f"{len(gallery.devices)} devices")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = OUT
    if argv[:1] == ["--out"]:
        if len(argv) < 2:
            print("error: --out needs a folder", file=sys.stderr)
            return 2
        out, argv = Path(argv[1]), argv[2:]
    try:
        names = [find(name).name for name in argv] or [entry.name for entry in ENTRIES]
        for name in names:
            print(build(name, out))
    except (GalleryError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
