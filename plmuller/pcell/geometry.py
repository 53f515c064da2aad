import math
from dataclasses import dataclass, field

import pya

from plmuller.rules import rules, snap


def um(value):
    return int(round(value * 1000))


class Canvas:
    # draws boxes in um into one cell, shifted by an origin

    def __init__(self, layout, cell, x=0.0, y=0.0):
        self.layout = layout
        self.cell = cell
        self.x = x
        self.y = y
        self.layers = {}
        # what a dry canvas would have drawn: left, low, right, high in um
        self.extent = None

    @property
    def dry(self):
        return self.cell is None

    def index(self, name):
        if name not in self.layers:
            layer, datatype = rules().layer(name)
            self.layers[name] = self.layout.layer(layer, datatype)
        return self.layers[name]

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((x1 + self.x, x2 + self.x))
        low, high = sorted((y1 + self.y, y2 + self.y))
        if right - left < 1e-6 or high - low < 1e-6:
            return
        if self.dry:
            found = self.extent or (left, low, right, high)
            self.extent = (min(found[0], left), min(found[1], low), max(found[2], right), max(found[3], high))
            return
        self.cell.shapes(self.index(name)).insert(pya.Box(um(left), um(low), um(right), um(high)))

    def label(self, name, net, x, y):
        if self.dry:
            return
        text = pya.Text(net, pya.Trans(um(x + self.x), um(y + self.y)))
        self.cell.shapes(self.index(name)).insert(text)


@dataclass
class Drawn:
    devices: list = field(default_factory=list)
    anchors: dict = field(default_factory=dict)


def contact_rows(low, high):
    # Cont centres in y across a diffusion from low to high
    r = rules()
    inner = high - low - 2 * r["Cnt_c"]
    number = max(1, int((inner - r["Cnt_a"]) / (r["Cnt_a"] + r["Cnt_b"]) + 1e-9) + 1)
    span = number * r["Cnt_a"] + (number - 1) * r["Cnt_b"]
    first = snap((low + high - span) / 2 + r["Cnt_a"] / 2, r.grid)
    pitch = r["Cnt_a"] + r["Cnt_b"]
    return [snap(first + k * pitch, r.grid) for k in range(number)]


def widest_pad():
    # a pad between two contacted fingers of the least length keeps M1_b to its neighbours
    r = rules()
    pitch = between_length(True) + min(r.least_length("nmos"), r.least_length("pmos"))
    return snap(pitch - r["M1_b"], r.grid)


def pad(box, most=None, towards=0):
    # a Metal1 box grown to M1_d: across, up to a width of most, then in y towards -1 (down),
    # +1 (up) or 0 (both ways)
    r = rules()
    left, low, right, high = box
    area = r["M1_d"] - 1e-9
    while (right - left) * (high - low) < area:
        if most is None or right - left + 2 * r.grid <= most + 1e-9:
            left, right = snap(left - r.grid, r.grid), snap(right + r.grid, r.grid)
        elif towards < 0:
            low = snap(low - r.grid, r.grid)
        elif towards > 0:
            high = snap(high + r.grid, r.grid)
        else:
            low, high = snap(low - r.grid, r.grid), snap(high + r.grid, r.grid)
    return left, low, right, high


def column_pad(x, low, high, kind):
    # the Metal1 over a contact column of a diffusion from low to high; what it lacks of M1_d
    # it gains towards the device's rail, away from the wiring between the strips
    r = rules()
    rows = contact_rows(low, high)
    half = r["Cnt_a"] / 2
    box = (x - half, rows[0] - half - r["M1_c1"], x + half, rows[-1] + half + r["M1_c1"])
    return pad(box, widest_pad(), 1 if kind.endswith("pmos") else -1)


def contact_column(canvas, x, low, high, kind):
    # a column of Cont over a diffusion, with its Metal1; returns the Metal1 extent in y
    r = rules()
    half = r["Cnt_a"] / 2
    for y in contact_rows(low, high):
        canvas.box("Cont", x - half, y - half, x + half, y + half)
    box = column_pad(x, low, high, kind)
    canvas.box("Metal1", *box)
    return box[1], box[3]


def pad_size():
    r = rules()
    return r["Cnt_a"] + 2 * r["Cnt_d"]


def landing(x, y, joined=False, towards="both"):
    # the Metal1 over a gate contact, ends capped in y, and grown across to M1_d; a landing
    # whose wire leaves to one side gains the area in a stub of wire width on that side instead,
    # so that it adds no metal beside its wire; one that a wire joins in the same PCell needs
    # no area of its own
    r = rules()
    half, length = r["Cnt_a"] / 2, r["Cnt_a"] / 2 + r["M1_c1"]
    box = (x - half, y - length, x + half, y + length)
    if joined:
        return [box]
    if towards == "both":
        return [pad(box)]
    wire = r["M1_a"] / 2
    lacking = max(0.0, r["M1_d"] - 4 * half * length)
    stub = snap(math.ceil(lacking / (2 * wire) / r.grid - 1e-6) * r.grid, r.grid)
    if towards == "left":
        return [box, (snap(x - half - stub, r.grid), y - wire, x, y + wire)]
    return [box, (x, y - wire, snap(x + half + stub, r.grid), y + wire)]


def landing_size(joined=False):
    left, low, right, high = landing(0.0, 0.0, joined)[0]
    return right - left, high - low


def gate_contact(canvas, x, y, joined=False, towards="both"):
    # a GatPoly pad with one Cont at (x, y) and its Metal1 landing
    r = rules()
    half = r["Cnt_a"] / 2
    poly = pad_size() / 2
    metal = landing(x, y, joined, towards)
    canvas.box("GatPoly", x - poly, y - poly, x + poly, y + poly)
    canvas.box("Cont", x - half, y - half, x + half, y + half)
    for box in metal:
        canvas.box("Metal1", *box)
    return {"pad": (x - poly, y - poly, x + poly, y + poly), "landing": metal[0]}


def end_length(contacted):
    r = rules()
    if contacted:
        return snap(max(r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], r["Act_c"]), r.grid)
    return snap(r["Act_c"], r.grid)


def end_caps(kind, w, l):
    # a finger's poly beyond its diffusion, below and above; one short of Gat_e by itself gains
    # the area on the cap towards the other strip, where the cells' gate columns run
    r = rules()
    lacking = r["Gat_e"] / l - w - 2 * r["Gat_c"]
    inner = r["Gat_c"] + max(0.0, snap(math.ceil(lacking / r.grid - 1e-6) * r.grid, r.grid))
    return (inner, r["Gat_c"]) if kind.endswith("pmos") else (r["Gat_c"], inner)


def end_extra(w, lengths, contacted):
    # what each end of a narrow strip gains so that its Activ holds Act_d by itself
    r = rules()
    total = end_length(contacted[0]) + sum(lengths) + end_length(contacted[-1])
    total += sum(between_length(c) for c in contacted[1:-1])
    lacking = r["Act_d"] / w - total
    if lacking <= 0:
        return 0.0
    return snap(math.ceil(lacking / 2 / r.grid - 1e-6) * r.grid, r.grid)


def between_length(contacted):
    r = rules()
    if contacted:
        return snap(r["Cnt_a"] + 2 * r["Cnt_f"], r.grid)
    return snap(r["Gat_b"], r.grid)


def stack(canvas, kind, w, lengths, gates, nets, contacted, low=0.0):
    # one Activ strip with straight fingers from x = 0, its diffusion from y = low;
    # nets names the n + 1 diffusion regions and contacted says which carry Cont
    r = rules()
    n = len(lengths)
    x = end_length(contacted[0]) + end_extra(w, lengths, contacted)
    fingers = []
    columns = []
    if contacted[0]:
        columns.append((nets[0], snap(x - r["Cnt_f"] - r["Cnt_a"] / 2, r.grid)))
    for k, l in enumerate(lengths):
        fingers.append((gates[k], snap(x, r.grid), snap(x + l, r.grid)))
        x += l
        if k < n - 1:
            gap = between_length(contacted[k + 1])
            if contacted[k + 1]:
                columns.append((nets[k + 1], snap(x + gap / 2, r.grid)))
            x += gap
    if contacted[-1]:
        columns.append((nets[-1], snap(x + r["Cnt_f"] + r["Cnt_a"] / 2, r.grid)))
    total = snap(x + end_length(contacted[-1]) + end_extra(w, lengths, contacted), r.grid)

    high = low + w
    canvas.box("Activ", 0, low, total, high)
    for _, left, right in fingers:
        below, above = end_caps(kind, w, right - left)
        canvas.box("GatPoly", left, low - below, right, high + above)
    metal = {}
    for net, cx in columns:
        metal[cx] = contact_column(canvas, cx, low, high, kind)
    if kind.endswith("pmos"):
        canvas.box("pSD", -r["pSD_c"], low - r["pSD_i"], total + r["pSD_c"], high + r["pSD_i"])

    devices = []
    for k, (gate, left, right) in enumerate(fingers):
        devices.append({"kind": kind, "s": nets[k], "g": gate, "d": nets[k + 1],
                        "w": w, "l": snap(right - left, r.grid)})
    return Drawn(devices, {"length": total, "fingers": fingers, "columns": columns,
                           "metal": metal, "activ": (0.0, low, total, high)})
