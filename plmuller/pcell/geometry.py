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

    @property
    def dry(self):
        return self.cell is None

    def index(self, name):
        if name not in self.layers:
            layer, datatype = rules().layer(name)
            self.layers[name] = self.layout.layer(layer, datatype)
        return self.layers[name]

    def box(self, name, x1, y1, x2, y2):
        if self.dry:
            return
        left, right = sorted((x1 + self.x, x2 + self.x))
        low, high = sorted((y1 + self.y, y2 + self.y))
        if right - left < 1e-6 or high - low < 1e-6:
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


def contact_column(canvas, x, low, high):
    # a column of Cont over a diffusion, with its Metal1; returns the Metal1 extent in y
    r = rules()
    half = r["Cnt_a"] / 2
    rows = contact_rows(low, high)
    for y in rows:
        canvas.box("Cont", x - half, y - half, x + half, y + half)
    bottom = rows[0] - half - r["M1_c1"]
    top = rows[-1] + half + r["M1_c1"]
    canvas.box("Metal1", x - half, bottom, x + half, top)
    return snap(bottom, r.grid), snap(top, r.grid)


def pad_size():
    r = rules()
    return r["Cnt_a"] + 2 * r["Cnt_d"]


def gate_contact(canvas, x, y):
    # a GatPoly pad with one Cont at (x, y) and its Metal1 landing, ends capped in y
    r = rules()
    half = r["Cnt_a"] / 2
    pad = pad_size() / 2
    canvas.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
    canvas.box("Cont", x - half, y - half, x + half, y + half)
    canvas.box("Metal1", x - half, y - half - r["M1_c1"], x + half, y + half + r["M1_c1"])
    return {"pad": (x - pad, y - pad, x + pad, y + pad),
            "landing": (x - half, y - half - r["M1_c1"], x + half, y + half + r["M1_c1"])}


def end_length(contacted):
    r = rules()
    if contacted:
        return snap(max(r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], r["Act_c"]), r.grid)
    return snap(r["Act_c"], r.grid)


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
    x = end_length(contacted[0])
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
    total = snap(x + end_length(contacted[-1]), r.grid)

    high = low + w
    canvas.box("Activ", 0, low, total, high)
    for _, left, right in fingers:
        canvas.box("GatPoly", left, low - r["Gat_c"], right, high + r["Gat_c"])
    metal = {}
    for net, cx in columns:
        metal[cx] = contact_column(canvas, cx, low, high)
    if kind.endswith("pmos"):
        canvas.box("pSD", -r["pSD_c"], low - r["pSD_i"], total + r["pSD_c"], high + r["pSD_i"])

    devices = []
    for k, (gate, left, right) in enumerate(fingers):
        devices.append({"kind": kind, "s": nets[k], "g": gate, "d": nets[k + 1],
                        "w": w, "l": snap(right - left, r.grid)})
    return Drawn(devices, {"length": total, "fingers": fingers, "columns": columns,
                           "metal": metal, "activ": (0.0, low, total, high)})
