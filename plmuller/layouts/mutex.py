import itertools
import math
from dataclasses import dataclass, field

from plmuller.circuits import cell as circuit
from plmuller.pcell.geometry import Canvas, between_length, column_pad, gate_contact, pad_size
from plmuller.rules import rules, snap

from .celement import GeneratorError, gate_columns, put, strip
from .template import template

CELLS = ("mutex_1",)
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
SUPPLIES = ("VDD", "VSS")

# strips from left to right by device names, each with the net that its NMOS diffusion starts
# from: the buffers, the output inverters, side 2's filter, the latch and side 1's filter; the
# order of the fingers and the PMOS twin of each NMOS follow from the description's nets
STRIPS = (
    (("MN5", "MN8"), ("MP5", "MP8"), "g2b"),
    (("MN6", "MN9"), ("MP6", "MP9"), "G1"),
    (("MN7",), ("MP7",), "f2"),
    (("MN0", "MN1", "MN2", "MN3"), ("MP0", "MP1", "MP2", "MP3"), "n1"),
    (("MN4",), ("MP4",), "VSS"),
)

# the row in um on which each net joins its contact columns, and where given, the Metal2 row
# of its gate contacts, which drops onto one of its column stubs; g1b and g2b share a row,
# as at most one of them leaves the output strip on Metal2
ROUTES = {
    "n1": ("Metal1", 2.62, 2.13),
    "n2": ("Metal1", 2.62, 1.72),
    "f1": ("Metal2", 2.60),
    "f2": ("Metal2", 1.30),
    "g1b": ("Metal2", 1.80),
    "g2b": ("Metal2", 1.80),
}

# pin tracks: an input's gate contact row and the pin's span, an output's end of its strap
PINS = {
    "G1": (4, "nmos"),
    "G2": (6, "nmos"),
    "R1": (10, (1.68, 1.115, 2.245)),
    "R2": (12, (1.68, 1.115, 2.245)),
}

# row of the poly that takes a gate at a strip's end to its net's drain strap across the break
LINK_ROW = 1.55


@dataclass
class Column:
    x: float
    nets: dict
    metal: dict
    strip: int


@dataclass
class Finger:
    devices: tuple
    gate: str
    left: float
    right: float
    strip: int
    columns: tuple

    @property
    def centre(self):
        return snap((self.left + self.right) / 2)


@dataclass
class Drawn:
    # what the generator drew, for the tests: pins by net, vias and Metal2 rows by net, and the
    # gates taken in poly to a drain strap
    top: object
    sites: int
    columns: list
    fingers: list
    pins: dict = field(default_factory=dict)
    vias: list = field(default_factory=list)
    rows: dict = field(default_factory=dict)
    links: list = field(default_factory=list)


def generate(layout, name):
    return draw(layout, circuit(name)).top


# the description's devices in strips

def chain(devices, left):
    # the devices in an order in which neighbours share diffusion, from the net left; returns
    # them with the diffusion nets from left to right
    for order in itertools.permutations(devices):
        nets = chain_nets(order, left)
        if nets:
            return list(order), nets
    names = ", ".join(device.name for device in devices)
    raise GeneratorError(f"{names} share no diffusion from {left} in one strip, as the floorplan draws them")


def chain_nets(order, start):
    nets = [start]
    for device in order:
        if nets[-1] == device.d:
            nets.append(device.s)
        elif nets[-1] == device.s:
            nets.append(device.d)
        else:
            return None
    return nets


def twins(nmos, n_nets, pmos):
    # the PMOS of each NMOS finger by gate net, in an order that makes one PMOS strip; of
    # several, the one with most columns on one signal net in both strips
    best = None
    for order in itertools.permutations(pmos):
        if any(p.g != n.g for n, p in zip(nmos, order)):
            continue
        for start in (order[0].d, order[0].s):
            nets = chain_nets(order, start)
            if nets is None:
                continue
            score = sum(1 for a, b in zip(n_nets, nets) if a == b and a not in SUPPLIES)
            if best is None or score > best[0]:
                best = (score, list(order), nets)
    if best is None:
        gates = ", ".join(f"{n.name} ({n.g})" for n in nmos)
        raise GeneratorError(f"no order of {', '.join(p.name for p in pmos)} twins {gates} in one strip")
    return best[1], best[2]


def one(values, what):
    values = set(values)
    if len(values) != 1:
        raise GeneratorError(f"{what} draws one size, not {sorted(values)}")
    return values.pop()


def strips_of(description):
    devices = {device.name: device for device in description.devices}
    used = [name for nmos, pmos, _ in STRIPS for name in nmos + pmos]
    missing = [name for name in used if name not in devices]
    if missing:
        raise GeneratorError(f"{description.name} has no device {', '.join(missing)} for the floorplan")
    unused = sorted(set(devices) - set(used))
    if unused:
        raise GeneratorError(f"{description.name}'s devices {', '.join(unused)} have no place in the floorplan")
    for nmos, pmos, _ in STRIPS:
        for name, kind in [(n, NMOS) for n in nmos] + [(p, PMOS) for p in pmos]:
            if devices[name].kind != kind:
                raise GeneratorError(f"{name} is drawn as {kind}, not {devices[name].kind}")
    length = one((device.l for device in description.devices), f"{description.name}'s gate length")

    found = []
    for nmos, pmos, left in STRIPS:
        n_order, n_nets = chain([devices[n] for n in nmos], left)
        p_order, p_nets = twins(n_order, n_nets, [devices[p] for p in pmos])
        found.append({
            "gates": [device.g for device in n_order],
            "devices": [(n.name, p.name) for n, p in zip(n_order, p_order)],
            "nmos": (one((d.w for d in n_order), f"the NMOS strip of {n_order[0].name}"), n_nets),
            "pmos": (one((d.w for d in p_order), f"the PMOS strip of {p_order[0].name}"), p_nets),
        })
    return found, length


# shapes kept by net

def box_gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def via_reach():
    r = rules()
    return r["V1_a"] / 2 + r["V1_c1"]


def via_side():
    r = rules()
    return r["V1_a"] / 2 + r["V1_c"]


class Sheet:
    # the canvas with its Metal1 and GatPoly boxes kept by net, so that each gate contact can
    # be placed where its own spacings to other nets hold
    def __init__(self, layout, top):
        self.canvas = Canvas(layout, top)
        self.metal = []
        self.poly = []

    def box(self, layer, net, box):
        # a wire that the floorplan's rows bring within spacing of another net is refused
        left, low, right, high = box
        box = (min(left, right), min(low, high), max(left, right), max(low, high))
        found = self.near(net, box, layer)
        if found:
            raise GeneratorError(f"the {layer} of {net} from ({box[0]:g}, {box[1]:g}) to ({box[2]:g}, {box[3]:g}) "
                                 f"comes too near {found}")
        self.canvas.box(layer, *box)
        if layer == "Metal1":
            self.metal.append((net, box))
        elif layer == "GatPoly":
            self.poly.append((net, box))
        return box

    def near(self, net, box, layer):
        r = rules()
        kept, space = {"Metal1": (self.metal, r["M1_b"]), "GatPoly": (self.poly, r["Gat_b"])}.get(layer, ([], 0))
        for other, found in kept:
            if other != net and box_gap(box, found) < space - 1e-9:
                return other
        return None

    def clear(self, net, metal, poly):
        found = [self.near(net, box, "Metal1") for box in metal] + [self.near(net, box, "GatPoly") for box in poly]
        return not any(found)

    def via(self, net, x, y):
        r = rules()
        half = r["V1_a"] / 2
        self.box("Metal1", net, (x - via_side(), y - via_reach(), x + via_side(), y + via_reach()))
        self.canvas.box("Via1", x - half, y - half, x + half, y + half)

    def contact(self, net, x, y):
        shapes = gate_contact(self.canvas, x, y, joined=True)
        self.poly.append((net, shapes["pad"]))
        self.metal.append((net, shapes["landing"]))


def draw(layout, description):
    # mutex_1 into layout from a description, which may be patched; returns what was drawn
    r = rules()
    parsed, length = strips_of(description)
    top = layout.create_cell(description.name)
    sheet = Sheet(layout, top)
    drawn = place(layout, top, sheet, parsed, length)
    straps = supplies_and_straps(sheet, drawn.columns)

    # a gate group at a strip's end reaches its net's drain strap across the break in poly
    landed = []
    for group in gate_groups(drawn.fingers):
        reached = link(sheet, group, drawn, straps)
        if reached:
            drawn.links.append(reached)
        else:
            landed.append(group)

    nets = terminals(drawn.columns, straps, landed)
    ports = set(description.ports)
    routed = {}
    for net, found in nets.items():
        if net in ports:
            port_terminals(net, found, description)
        elif any(kind == "gate" for kind, _ in found) or len({k for _, k in found}) > 1:
            if net not in ROUTES:
                raise GeneratorError(f"the net {net} joins several places and has no route in the floorplan")
            routed[net] = found

    stubs = {net: column_stubs(sheet, drawn.columns, net, found) for net, found in routed.items()}
    pins(layout, top, sheet, drawn, description, nets)

    # gate contacts on their net's row, each where its spacings hold
    contacts = {}
    for group in landed:
        net = group[0].gate
        if net in ports:
            track, (y, _, _) = PINS[net]
            to = snap(r.number("pin", "pitch") * track)
            contacts[net] = [land(sheet, group, y, "Metal1", parsed, to)]
        else:
            layer, y, *gates = ROUTES[net]
            contacts.setdefault(net, []).append(land(sheet, group, gates[0] if gates else y,
                                                     "Metal2" if gates else layer, parsed))

    for net in routed:
        rows(sheet, drawn, net, stubs[net], contacts.get(net, []))

    template(layout, top, drawn.sites)
    return drawn


def place(layout, top, sheet, parsed, length):
    # the strips flush right, half an Activ space from the side, each NMOS finger's poly joined
    # to its PMOS twin
    r = rules()
    n_low = r.band("nmos")[0]
    p_high = r.band("pmos")[1]
    for item in parsed:
        for kind in ("nmos", "pmos"):
            item[kind + "_piece"] = ((tuple(item["gates"]), "parallel", tuple(item[kind][1])),)
        item["length"] = strip(None, None, NMOS, item["nmos"][0], length, item["nmos_piece"], 0.0, n_low)["activ"][2]
    total = sum(item["length"] for item in parsed) + r["Act_b"] * (len(parsed) - 1)
    sites = math.ceil((total + r["Act_b"]) / r.site - 1e-9)
    x = snap(sites * r.site - r["Act_b"] / 2 - total)

    columns, fingers = [], []
    for index, item in enumerate(parsed):
        wn, wp = item["nmos"][0], item["pmos"][0]
        n_strip = strip(layout, top, NMOS, wn, length, item["nmos_piece"], x, n_low)
        p_strip = strip(layout, top, PMOS, wp, length, item["pmos_piece"], x, snap(p_high - wp))
        gate_columns(sheet.canvas, n_strip, p_strip)
        first = len(columns)
        for (n_net, cx), (p_net, _) in zip(n_strip["columns"], p_strip["columns"]):
            metal = {"n": column_pad(cx, n_low, snap(n_low + wn), NMOS),
                     "p": column_pad(cx, snap(p_high - wp), p_high, PMOS)}
            sheet.metal += [(n_net, metal["n"]), (p_net, metal["p"])]
            columns.append(Column(cx, {"n": n_net, "p": p_net}, metal, index))
        for k, (gate, left, right) in enumerate(n_strip["fingers"]):
            fingers.append(Finger(item["devices"][k], gate, left, right, index, (first + k, first + k + 1)))
            sheet.poly.append((gate, (left, n_strip["activ"][1], right, p_strip["activ"][3])))
        item["activ"] = {"n": n_strip["activ"], "p": p_strip["activ"]}
        x = snap(n_strip["activ"][2] + r["Act_b"])
    return Drawn(top, sites, columns, fingers)


def supplies_and_straps(sheet, columns):
    # supply columns to the rails, and a Metal1 strap across the strips where a column's NMOS
    # and PMOS diffusion share a net; returns the straps' nets by column
    r = rules()
    half = r["Cnt_a"] / 2
    rails = {"VSS": r.number("rail", "vss"), "VDD": r.number("rail", "vdd")}
    straps = {}
    for k, column in enumerate(columns):
        n_net, p_net = column.nets["n"], column.nets["p"]
        if n_net == "VDD" or p_net == "VSS":
            raise GeneratorError(f"the column at x {column.x:g} puts {n_net} and {p_net} on the wrong devices")
        if n_net == "VSS":
            sheet.box("Metal1", "VSS", (column.x - half, rails["VSS"][0], column.x + half, column.metal["n"][3]))
        if p_net == "VDD":
            sheet.box("Metal1", "VDD", (column.x - half, column.metal["p"][1], column.x + half, rails["VDD"][1]))
        if n_net == p_net and n_net not in SUPPLIES:
            sheet.box("Metal1", n_net, (column.x - half, column.metal["n"][1], column.x + half, column.metal["p"][3]))
            straps[k] = n_net
    return straps


def gate_groups(fingers):
    # neighbouring fingers on one net, within a strip or the facing end fingers of two strips,
    # whose poly is joined
    groups = []
    for finger in fingers:
        last = groups[-1] if groups else None
        if last and last[-1].gate == finger.gate and last[-1].columns[1] + 1 >= finger.columns[0]:
            last.append(finger)
        else:
            groups.append([finger])
    return groups


def terminals(columns, straps, landed):
    # every net's straps, contact columns of one strip and gate groups
    nets = {}
    for k, column in enumerate(columns):
        if k in straps:
            nets.setdefault(straps[k], []).append(("strap", k))
            continue
        for side in ("n", "p"):
            if column.nets[side] not in SUPPLIES:
                nets.setdefault(column.nets[side], []).append((side, k))
    for group in landed:
        nets.setdefault(group[0].gate, []).append(("gate", group))
    return nets


def bridge(sheet, group, y):
    r = rules()
    for first, second in zip(group, group[1:]):
        sheet.box("GatPoly", first.gate, (first.right, y - r["Gat_a"] / 2, second.left, y + r["Gat_a"] / 2))


def link(sheet, group, drawn, straps):
    # poly from the group's end finger under its strip's end column to a gate contact on its
    # net's drain strap across the break; the pad keeps Gat_b from that strip's last finger
    r = rules()
    net = group[0].gate
    y = LINK_ROW
    own = [f for f in drawn.fingers if f.strip == group[0].strip]
    ends = []
    if group[0] is own[0]:
        ends.append((group[0].columns[0] - 1, -1))
    if group[-1] is own[-1]:
        ends.append((group[-1].columns[1] + 1, 1))
    for k, side in ends:
        if not 0 <= k < len(drawn.columns) or straps.get(k) != net:
            continue
        column = drawn.columns[k]
        x = snap(column.x - side * (r["Gat_b"] + pad_size() / 2 - r["Cnt_a"] / 2 - r["Cnt_f"]))
        edge = group[0].left if side < 0 else group[-1].right
        bridge(sheet, group, y)
        sheet.box("GatPoly", net, (x, y - r["Gat_a"] / 2, edge, y + r["Gat_a"] / 2))
        sheet.contact(net, x, y)
        landing = r["Cnt_a"] / 2 + r["M1_c1"]
        sheet.box("Metal1", net, (min(x, column.x) - r["Cnt_a"] / 2, y - landing,
                                  max(x, column.x) + r["Cnt_a"] / 2, y + landing))
        return (net, x, y)
    return None


def column_stubs(sheet, columns, net, found):
    # each contact column of the net reaches its row: NMOS contacts up, PMOS contacts down;
    # returns each column with its Metal1 in the middle
    r = rules()
    half = r["Cnt_a"] / 2
    layer, y, *_ = ROUTES[net]
    reach = r["M1_a"] / 2 if layer == "Metal1" else via_reach()
    stubs = []
    for kind, k in found:
        column = columns[k] if kind != "gate" else None
        if kind == "n":
            box = sheet.box("Metal1", net, (column.x - half, column.metal["n"][3], column.x + half, y + reach))
        elif kind == "p":
            box = sheet.box("Metal1", net, (column.x - half, y - reach, column.x + half, column.metal["p"][1]))
        elif kind == "strap":
            box = (column.x - half, column.metal["n"][1], column.x + half, column.metal["p"][3])
        else:
            continue
        stubs.append((k, column.x, box))
    return stubs


def pins(layout, top, sheet, drawn, description, nets):
    # input pins where the table puts them, output pins over one end of their drain strap
    r = rules()
    for net in description.ports:
        track, how = PINS[net]
        x = snap(r.number("pin", "pitch") * track)
        if track > drawn.sites - 1:
            raise GeneratorError(f"the pin track {track} of {net} lies beyond the {drawn.sites}-site cell")
        if net in description.inputs:
            _, low, high = how
        else:
            ((_, k),) = nets[net]
            column = drawn.columns[k]
            if abs(column.x - x) > r.pin_width / 2 + r["Cnt_a"] / 2:
                raise GeneratorError(f"the pin track of {net} misses its drain strap at x {column.x:g}")
            low, high = pin_span(column.metal["n" if how == "nmos" else "p"], how)
        sheet.metal.append((net, (x - r.pin_width / 2, low, x + r.pin_width / 2, high)))
        put(layout, top, "rail", {"name": net, "track": str(track), "span": f"{low:g},{high:g}"})
        drawn.pins[net] = (track, (low, high))


def pin_span(metal, how):
    # two Via1 rows of a pin track over the NMOS end of a drain strap, or its PMOS end
    r = rules()
    pitch = r.number("pin", "via_pitch")
    reach = r.number("pin", "landing", "length") / 2
    _, low, _, high = metal
    if how == "nmos":
        j = math.ceil((low + reach) / pitch - 1e-9)
        return snap(min(low, pitch * j - reach)), snap(pitch * (j + 1) + reach)
    j = math.floor((high - reach) / pitch + 1e-9)
    return snap(pitch * (j - 1) - reach), snap(max(high, pitch * j + reach))


def land(sheet, group, y, layer, parsed, to=None):
    # the gate contact on one finger of the group: centred, or moved as far as Gat_b to the
    # next finger allows; with a via its Metal1 grows across to M1_d on a free side, and an
    # input's contact is joined to the pin track at to
    r = rules()
    pad = pad_size()
    half = r["Cnt_a"] / 2
    landing = half + r["M1_c1"]
    side, reach = via_side(), via_reach()
    grow = snap(math.ceil((r["M1_d"] / (2 * reach) - 2 * side) / r.grid - 1e-6) * r.grid)
    net = group[0].gate
    for finger in group:
        if not row_clears(finger, y, parsed):
            continue
        shift = snap((finger.right - finger.left) / 2 + between_length(True) - r["Gat_b"] - pad / 2)
        for offset in (0.0, shift, -shift):
            x = snap(finger.centre + offset)
            if layer == "Metal1":
                options = [(x - half, y - landing, x + half, y + landing)]
                if to is not None:
                    options = [(min(x, to) - half, y - landing, max(x, to) + half, y + landing)]
            else:
                options = [(x - side - grow, y - reach, x + side, y + reach),
                           (x - side, y - reach, x + side + grow, y + reach)]
            for metal in options:
                if sheet.clear(net, [metal], [(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)]):
                    bridge(sheet, group, y)
                    sheet.contact(net, x, y)
                    sheet.box("Metal1", net, metal)
                    if layer == "Metal2":
                        sheet.via(net, x, y)
                    return x
    names = ", ".join(f.devices[0] for f in group)
    raise GeneratorError(f"the gate of {names} finds no free place for its contact at y {y:g}")


def row_clears(finger, y, parsed):
    # a gate contact keeps Cnt_e from its own strip's diffusion
    r = rules()
    activ = parsed[finger.strip]["activ"]
    reach = r["Cnt_e"] + r["Cnt_a"] / 2
    return activ["n"][3] + reach - 1e-9 <= y <= activ["p"][1] - reach + 1e-9


def rows(sheet, drawn, net, stubs, contacts):
    # the net's row: a Metal1 wire across its column stubs, or Metal2 over vias on them; gate
    # contacts on a row of their own drop onto the nearest stub that passes it
    r = rules()
    layer, y, *gates = ROUTES[net]
    xs = [x for _, x, _ in stubs]
    if layer == "Metal1":
        points = xs + ([] if gates else contacts)
        if len(points) > 1:
            half = r["Cnt_a"] / 2
            sheet.box("Metal1", net, (min(points) - half, y - r["M1_a"] / 2, max(points) + half, y + r["M1_a"] / 2))
    else:
        xs = [via_on_column(sheet, drawn, net, x, y) for x in xs]
        if not gates:
            drawn.vias += [(net, x, y) for x in contacts]
            xs += contacts
        if len(xs) > 1:
            metal2(sheet, drawn, net, xs, y)
    if not gates or not contacts:
        return

    y_gates = gates[0]
    passing = [(abs(x - contacts[0]), x) for _, x, box in stubs
               if box[1] - 1e-6 <= y_gates - via_reach() and box[3] + 1e-6 >= y_gates + via_reach()]
    if not passing:
        raise GeneratorError(f"no contact column of {net} passes its gate row at y {y_gates:g}")
    _, x = min(passing)
    sheet.via(net, x, y_gates)
    drawn.vias += [(net, x_gate, y_gates) for x_gate in contacts + [x]]
    metal2(sheet, drawn, net + " gates", contacts + [x], y_gates)


def via_on_column(sheet, drawn, net, x, y):
    # a via on a contact column, moved in from a side so that Metal2 keeps half a site from it
    r = rules()
    margin = r.site / 2 + via_reach()
    inner = snap(min(max(x, margin), drawn.sites * r.site - margin))
    sheet.via(net, inner, y)
    if abs(inner - x) > 1e-6:
        sheet.box("Metal1", net, (min(x, inner), y - via_side(), max(x, inner), y + via_side()))
    drawn.vias.append((net, inner, y))
    return inner


def metal2(sheet, drawn, name, xs, y):
    r = rules()
    if len(xs) < 2:
        raise GeneratorError(f"the Metal2 row of {name} has {len(xs)} via")
    reach = r["V1_a"] / 2 + r["Mn_c1"]
    side = max(r["Mn_a"] / 2, r["V1_a"] / 2 + r["Mn_c"])
    box = (snap(min(xs) - reach), snap(y - side), snap(max(xs) + reach), snap(y + side))
    net = name.split()[0]
    for other, found in drawn.rows.items():
        if other.split()[0] != net and box_gap(found, box) < 1e-9:
            raise GeneratorError(f"the Metal2 rows of {other} and {name} meet at y {y:g}")
    drawn.rows[name] = box
    sheet.canvas.box("Metal2", *box)


def port_terminals(net, found, description):
    if net not in PINS:
        raise GeneratorError(f"the port {net} has no pin track in the floorplan")
    kinds = [kind for kind, _ in found]
    wanted = "gate" if net in description.inputs else "strap"
    if kinds != [wanted]:
        raise GeneratorError(f"the port {net} reaches {', '.join(sorted(kinds))}, where the floorplan has "
                             f"one {wanted}")
