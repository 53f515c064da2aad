import math
from dataclasses import dataclass

from plmuller.circuits import cell as circuit
from plmuller.pcell.cells import PCELLS
from plmuller.pcell.geometry import Canvas, column_pad, landing, landing_size, pad_size, widest_pad
from plmuller.pcell.library import place
from plmuller.pcell.params import ParameterError
from plmuller.rules import rules, snap

from .template import template

CELLS = ("c2_1", "c2r_1", "c2asym_1")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# c2_1's strips as two PCells sharing the s contact: the Q branch pair (A, B) and Q with
# every gap contacted, then the series stack (B, A) contacted at its ends; each strip ends at
# the stack's supply contact
STATIC_NMOS = (
    (("A", "B", "Q"), "parallel", ("m1", "VSS", "m1", "s")),
    (("B", "A"), "series", ("s", "VSS")),
)
STATIC_PMOS = (
    (("A", "B", "Q"), "parallel", ("q1", "VDD", "q1", "s")),
    (("B", "A"), "series", ("s", "VDD")),
)

# the output inverter, a piece of its own width after a diffusion break
OUTPUT_NMOS = (("s",), "series", ("VSS", "Q"))
OUTPUT_PMOS = (("s",), "series", ("VDD", "Q"))

# tracks of the input pins, left of the strips
PIN_TRACKS = {"A": 1, "B": 2}


class GeneratorError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    # the strips' widths, the one gate length and the output inverter's (NMOS, PMOS) widths
    nmos: float
    pmos: float
    length: float
    output: tuple


def width_of(devices, kind):
    values = {d.w for d in devices}
    if len(values) != 1:
        raise GeneratorError(f"the {kind} strip draws one width, not {sorted(values)}")
    lengths = {d.l for d in devices}
    if len(lengths) != 1:
        raise GeneratorError(f"the {kind} strip draws one length, not {sorted(lengths)}")
    return values.pop(), lengths.pop()


def pieces_devices(pieces, inner):
    # (gate, one side, other side) of every device that the pieces draw; series pieces of two
    # name their inner diffusion after the description
    found = []
    for piece in pieces:
        if piece is None:
            continue
        gates, mode, ends = piece
        if mode == "parallel":
            nets = ends
        else:
            nets = (ends[0],) + tuple(inner[:len(gates) - 1]) + (ends[-1],)
        for k, gate in enumerate(gates):
            found.append((gate, *sorted((nets[k], nets[k + 1]))))
    return sorted(found)


def described(cell, nmos_pieces, pmos_pieces, form):
    # the strip widths, the length and the output inverter's widths of a description whose
    # devices are those that the pieces and the output inverter draw
    r = rules()
    kinds = {"nmos": [], "pmos": []}
    for d in cell.devices:
        kinds["pmos" if d.kind.endswith("pmos") else "nmos"].append(d)
    drawn = (pieces_devices(nmos_pieces + (OUTPUT_NMOS,), ("n1",)),
             pieces_devices(pmos_pieces + (OUTPUT_PMOS,), ("p1",)))
    found = tuple(sorted((d.g, *sorted((d.s, d.d))) for d in kinds[kind]) for kind in ("nmos", "pmos"))
    if drawn != found:
        raise GeneratorError(f"{cell.name} is not the {form} C-element that this generator draws")

    # the output inverter is the one pair whose gate is s
    strips, output = {}, {}
    for kind, devices in kinds.items():
        strips[kind] = [d for d in devices if d.g != "s"]
        (output[kind],) = [d for d in devices if d.g == "s"]
    wn, l = width_of(strips["nmos"], "NMOS")
    wp, lp = width_of(strips["pmos"], "PMOS")
    lengths = {l, lp, output["nmos"].l, output["pmos"].l}
    if len(lengths) != 1:
        raise GeneratorError(f"the strips and the output inverter must share one gate length, "
                             f"not {sorted(lengths)}")

    least = r.least_contacted_width()
    widths = ((wn, "nmos", "NMOS strip"), (wp, "pmos", "PMOS strip"),
              (output["nmos"].w, "nmos", "output NMOS"), (output["pmos"].w, "pmos", "output PMOS"))
    for w, kind, what in widths:
        low, high = r.band(kind)
        if abs(w - snap(w, r.grid)) > 1e-9:
            raise GeneratorError(f"the {what} width {w:g} is not on the {r.grid:g} um grid")
        if w < least - 1e-9:
            raise GeneratorError(f"the {what} width {w:g} is below the least contacted width {least:g}")
        if w > high - low + 1e-9:
            raise GeneratorError(f"the {what} width {w:g} does not fit its band of {high - low:g}")
    return Sizes(wn, wp, l, (output["nmos"].w, output["pmos"].w))


def sizes(cell):
    # the sizes of a c2_1 description that this generator can draw; the layout is run through
    # without drawing, so that any reason it cannot be drawn is raised here
    found = described(cell, STATIC_NMOS, STATIC_PMOS, "static")
    draw_static(None, cell.name, found)
    return found


def reset_sizes(cell):
    found = described(cell, RESET_NMOS, RESET_PMOS, "resettable")
    draw_reset(None, cell.name, found)
    return found


def asymmetric_sizes(cell):
    inputs = asymmetric_inputs(cell)
    found = described(cell, *asymmetric_pieces(*inputs), "asymmetric")
    draw_asymmetric(None, cell.name, found, inputs)
    return found


def put(layout, top, name, values, x=0.0, y=0.0):
    # one PCell placed at (x, y), or only measured where top is None
    try:
        if top is None:
            parse, draw = PCELLS[name]
            return draw(Canvas(None, None, x, y), parse(values))
        return place(layout, top, name, values, x, y)
    except ParameterError as error:
        raise GeneratorError(f"the {name} PCell refuses {error}") from None


def shifted(anchors, dx, dy=0.0):
    columns = [(net, snap(x + dx)) for net, x in anchors["columns"]]
    metal = {snap(x + dx): (snap(low + dy), snap(high + dy)) for x, (low, high) in anchors["metal"].items()}
    fingers = [(gate, snap(left + dx), snap(right + dx)) for gate, left, right in anchors["fingers"]]
    left, low, right, high = anchors["activ"]
    return {"columns": columns, "metal": metal, "fingers": fingers, "length": anchors["length"],
            "activ": (snap(left + dx), snap(low + dy), snap(right + dx), snap(high + dy))}


def strip(layout, top, kind, w, l, pieces, x0, y, gaps=None):
    # one diffusion strip from PCells; a piece of None breaks the diffusion, gaps holds the
    # extra space at each break; returns its fingers, contact columns, metal and Activ box
    r = rules()
    half = r["Cnt_a"] / 2
    fingers, columns, metal, x = [], [], {}, x0
    right = x0
    breaks = list(gaps or [])
    for piece in pieces:
        if piece is None:
            x = snap(right + r["Act_b"] + (breaks.pop(0) if breaks else 0.0))
            continue
        gates, mode, ends = piece
        values = {"type": kind, "w": f"{w:g}", "l": f"{l:g}", "n": str(len(gates)),
                  "gates": ",".join(gates), "mode": mode, "contacts": ",".join(ends)}
        drawn = shifted(put(layout, top, "mos_stack", values, x, y).anchors, x, y)
        fingers += drawn["fingers"]
        for net, cx in drawn["columns"]:
            if (net, cx) not in columns:
                columns.append((net, cx))
        metal.update(drawn["metal"])
        right = drawn["activ"][2]
        # the next piece starts on this piece's last contact
        x = snap(drawn["columns"][-1][1] - (r["Cnt_c"] + half))
    return {"fingers": fingers, "columns": columns, "metal": metal, "activ": (x0, y, right, snap(y + w))}


def strips(layout, top, canvas, found, nmos_pieces, pmos_pieces):
    # one strip a side from the cell's left edge, the NMOS at its band's foot and the PMOS at its
    # band's head, and the poly columns that join their gates
    r = rules()
    x0 = strip_start()
    n_strip = strip(layout, top, NMOS, found.nmos, found.length, nmos_pieces, x0, r.band("nmos")[0])
    p_strip = strip(layout, top, PMOS, found.pmos, found.length, pmos_pieces, x0,
                    snap(r.band("pmos")[1] - found.pmos))
    return n_strip, p_strip, gate_columns(canvas, n_strip, p_strip)


def joined(first, second):
    # the anchors of two strips on one side as one
    return {"fingers": first["fingers"] + second["fingers"], "columns": first["columns"] + second["columns"],
            "metal": {**first["metal"], **second["metal"]},
            "activ": (min(first["activ"][0], second["activ"][0]), min(first["activ"][1], second["activ"][1]),
                      max(first["activ"][2], second["activ"][2]), max(first["activ"][3], second["activ"][3]))}


def metal_rows(wn, wp):
    # heights of the Metal1 rows between the strips: s and the branch link next to each strip,
    # then B, Q and A
    r = rules()
    half = r["Cnt_a"] / 2
    wire = r["M1_a"] / 2
    reach = landing_size()[1] / 2
    clear = max(r["Cnt_e"] + half, r["Gat_d"] + pad_size() / 2)
    n_low, _ = r.band("nmos")
    _, p_high = r.band("pmos")
    n_metal = column_pad(0.0, n_low, n_low + wn, "sg13_lv_nmos")[3]
    p_metal = column_pad(0.0, p_high - wp, p_high, "sg13_lv_pmos")[1]
    step = reach + r["M1_b"] + wire
    low_row = snap(max(n_metal + r["M1_b"] + reach, n_low + wn + clear), r.grid)
    high_row = snap(min(p_metal - r["M1_b"] - reach, p_high - wp - clear), r.grid)
    rows = [snap(low_row + k * step, r.grid) for k in range(4)] + [high_row]
    if rows[3] + step > high_row + 1e-9:
        raise GeneratorError(f"five metal rows do not fit between y {low_row:g} and {high_row:g}")
    return {"n": rows[0], "B": rows[1], "Q": rows[2], "A": rows[3], "p": rows[4]}


def generate(layout, name):
    if name == "c2r_1":
        return generate_reset(layout, name)
    if name == "c2asym_1":
        return generate_asymmetric(layout, name)
    return generate_static(layout, name)


def generate_static(layout, name):
    return draw_static(layout, name, sizes(circuit(name)))


def draw_static(layout, name, found):
    # c2_1 into layout, or with layout None only its geometry and checks
    r = rules()
    top = layout.create_cell(name) if layout is not None else None
    canvas = Canvas(layout, top)
    pad = pad_size()
    row = metal_rows(found.nmos, found.pmos)

    n_strip, p_strip, poly = strips(layout, top, canvas, found, STATIC_NMOS, STATIC_PMOS)

    hline, vline = wires(canvas)

    # gate contacts: the stack's adjacent B and A turn their pads away from each other, and Q's
    # pad keeps its corner clear of B's
    fingers = n_strip["fingers"]
    centres = [(left + right) / 2 for _, left, right in fingers]
    centres[3] = fingers[3][2] - pad / 2
    centres[4] = fingers[4][1] + pad / 2
    centres[2] = min(centres[2], centres[3] - pad - corner(row["B"], row["Q"], pad))
    contacts = gate_pads(layout, top, fingers, centres, {gate: [gate] for gate in ("A", "B", "Q")}, row, poly)

    n_out, p_out, contacts["s"], track = output_stage(layout, top, canvas, found, n_strip, p_strip, poly, row)
    x_out = r.number("pin", "pitch") * track

    # branch links and s, next to each strip, s on to the jumper's pads
    for anchors, link, y in ((n_strip, "m1", row["n"]), (p_strip, "q1", row["p"])):
        first, second = column_x(anchors, link, 0), column_x(anchors, link, 1)
        for x in (first, second):
            vline(x, middle(anchors, x), y)
        hline(first, second, y)
        x_s = column_x(anchors, "s")
        vline(x_s, middle(anchors, x_s), y)
        hline(x_s, s_pad(contacts, y), y)

    pins_and_straps(layout, top, joined(n_strip, n_out), joined(p_strip, p_out), contacts, row, x_out)
    sites = width_in_sites(n_out, p_out, track)
    if top is not None:
        template(layout, top, sites)
    return top


def column_x(anchors, net, nth=0):
    found = [x for n, x in anchors["columns"] if n == net]
    if len(found) <= nth:
        raise GeneratorError(f"the strip has no contact column {nth + 1} of {net}")
    return found[nth]


def middle(anchors, x):
    return snap((anchors["metal"][x][0] + anchors["metal"][x][1]) / 2)


def s_pad(contacts, y):
    return [x for x, yy in contacts["s"] if abs(yy - y) < 1e-6][0]


# the side where each gate's wire leaves its contacts, in finger order: the input pins lie
# left, Q's pin right, and the RESET_B pads are joined to each other
WIRED = {"A": ("left",), "B": ("left",), "Q": ("right",), "RESET_B": ("right", "left")}


def gate_pads(layout, top, fingers, centres, rows_of, row, poly):
    # a gate contact on each finger at its centre, in each of its rows; adds the pads to poly
    # and returns the contact centres by net
    r = rules()
    pad = pad_size()
    contacts = {}
    for (gate, left, right), centre in zip(fingers, centres):
        x = snap(centre, r.grid)
        if x - pad / 2 > right - 1e-9 or x + pad / 2 < left + 1e-9:
            raise GeneratorError(f"the pad of {gate} leaves its finger")
        sides = WIRED[gate]
        towards = sides[min(len(contacts.get(gate, [])), len(sides) - 1)]
        for key in rows_of[gate]:
            put(layout, top, "gate_contact", {"net": gate, "towards": towards}, x, row[key])
            contacts.setdefault(gate, []).append((x, row[key]))
            poly.append((x - pad / 2, row[key] - pad / 2, x + pad / 2, row[key] + pad / 2))
    return contacts


def beside(dy, space):
    # least horizontal gap between two boxes dy apart in y that keeps them space apart, or None
    # when dy alone does
    r = rules()
    if dy >= space - 1e-9:
        return None
    if dy <= 0:
        return space
    return snap(math.ceil(math.sqrt(space ** 2 - dy ** 2) / r.grid - 1e-6) * r.grid, r.grid)


def least_x(low, high, obstacles):
    # least left edge of a box from y low to high right of each (box, space) of obstacles
    found = -math.inf
    for (_, bottom, right, top), space in obstacles:
        gap = beside(max(bottom - high, low - top), space)
        if gap is not None:
            found = max(found, right + gap)
    return found if found == -math.inf else snap(found)


def output_stage(layout, top, canvas, found, n_strip, p_strip, poly, row, pins_after=0):
    # the output inverter at its own widths after a diffusion break, where a GatPoly jumper
    # carries s from pads in rows n and p to its gate; returns the output's anchors, the
    # jumper's contacts and the output pin's track, which pins_after tracks follow
    r = rules()
    pad = pad_size()
    g = r["Gat_a"]
    half = r["Cnt_a"] / 2
    wire = r["M1_a"] / 2
    pin_half = r.pin_width / 2
    pitch = r.number("pin", "pitch")
    wn, wp = found.output
    n_low = r.band("nmos")[0]
    n_high = snap(n_low + wn)
    p_high = r.band("pmos")[1]
    p_low = snap(p_high - wp)

    # the jumper keeps Gat_b from the strips' poly and Gat_d from their diffusion; each pad
    # holds the whole column
    strips = [n_strip["activ"], p_strip["activ"]]
    clear = [(box, r["Gat_b"]) for box in poly] + [(box, r["Gat_d"]) for box in strips]
    ends = {key: (row[key] - pad / 2, row[key] + pad / 2) for key in ("n", "p")}
    lefts = {key: least_x(*ends[key], clear) for key in ends}
    column = max(least_x(row["n"], row["p"], clear), *lefts.values())
    lefts = {key: snap(max(left, column + g - pad)) for key, left in lefts.items()}
    jumper = [(column, row["n"], column + g, row["p"])]
    jumper += [(lefts[key], low, lefts[key] + pad, high) for key, (low, high) in ends.items()]

    # the output diffusion keeps Act_b from the strips and Gat_d from every poly, and its supply
    # pads keep M1_b from the jumper's landings
    apart = [(box, r["Act_b"]) for box in strips] + [(box, r["Gat_d"]) for box in poly + jumper]
    x = max(least_x(n_low, n_high, apart), least_x(p_low, p_high, apart))
    landings = [(box, r["M1_b"]) for key in ends
                for box in landing(snap(lefts[key] + pad / 2), row[key], towards="left")]
    pads = {NMOS: column_pad(0.0, n_low, n_high, NMOS), PMOS: column_pad(0.0, p_low, p_high, PMOS)}
    first = column_x(strip(None, None, NMOS, wn, found.length, (OUTPUT_NMOS,), 0.0, n_low), "VSS")
    for _, low, right, high in pads.values():
        x = max(x, least_x(low, high, landings) - (first - right))
    pad_half = max(right - left for left, _, right, _ in pads.values()) / 2

    # the bar between the output diffusions
    bar = snap((n_high + p_low) / 2) - g / 2, snap((n_high + p_low) / 2) + g / 2
    if bar[0] < max(n_high + r["Gat_d"], row["n"]) - 1e-9 or bar[1] > min(p_low - r["Gat_d"], row["p"]) + 1e-9:
        raise GeneratorError(f"the jumper's bar finds no room between the output diffusions "
                             f"at y {n_high:g} and {p_low:g}")

    # the output's supply columns end clear of the Q row
    n_out = strip(None, None, NMOS, wn, found.length, (OUTPUT_NMOS,), x, n_low)
    p_out = strip(None, None, PMOS, wp, found.length, (OUTPUT_PMOS,), x, p_low)
    n_supply = n_out["metal"][column_x(n_out, "VSS")][1]
    p_supply = p_out["metal"][column_x(p_out, "VDD")][0]
    if n_supply + r["M1_b"] > row["Q"] - wire + 1e-9:
        raise GeneratorError(f"the output NMOS of {wn:g} brings its supply column within M1_b of the Q row")
    if p_supply - r["M1_b"] < row["Q"] + wire - 1e-9:
        raise GeneratorError(f"the output PMOS of {wp:g} brings its supply column within M1_b of the Q row")

    # the output moves right until a pin track lies between its supply column and its drain
    x_supply, x_q = column_x(n_out, "VSS"), column_x(n_out, "Q")
    for step in range(round(pitch / r.grid) + 1):
        shift = snap(step * r.grid)
        least = x_supply + shift + pad_half + r["M1_b"] + pin_half
        if pins_after:
            least = max(least, x_q + shift + pad_half + r["M1_b"] + pin_half - pitch * pins_after)
        track = math.ceil(least / pitch - 1e-9)
        if pitch * track - pin_half <= x_q + shift + half + 1e-9:
            break
    else:
        raise GeneratorError("no pin track joins the output drains clear of the supply columns")
    x = snap(x + shift)

    n_out = strip(layout, top, NMOS, wn, found.length, (OUTPUT_NMOS,), x, n_low)
    p_out = strip(layout, top, PMOS, wp, found.length, (OUTPUT_PMOS,), x, p_low)
    gate_columns(canvas, n_out, p_out)

    # the jumper: its column, the bar over to the output gate and its pads
    (_, _, right), = n_out["fingers"]
    canvas.box("GatPoly", column, row["n"], column + g, row["p"])
    canvas.box("GatPoly", column, bar[0], right, bar[1])
    contacts = []
    for key in ("n", "p"):
        centre = snap(lefts[key] + pad / 2)
        put(layout, top, "gate_contact", {"net": "s", "towards": "left"}, centre, row[key])
        contacts.append((centre, row[key]))
    return n_out, p_out, contacts, track


def wires(canvas):
    # Metal1 wires of the least width between contact centres, across and along the rows
    r = rules()
    half = r["Cnt_a"] / 2
    wire = r["M1_a"] / 2

    def hline(x1, x2, y):
        left, right = sorted((x1, x2))
        canvas.box("Metal1", left - half, y - wire, right + half, y + wire)

    def vline(x, y1, y2):
        low, high = sorted((y1, y2))
        canvas.box("Metal1", x - half, low, x + half, high)

    return hline, vline


def strip_start():
    # the strips' first contact clears the input pins
    r = rules()
    half = r["Cnt_a"] / 2
    x_pin = max(r.number("pin", "pitch") * track for track in PIN_TRACKS.values())
    return snap(x_pin + r.pin_width / 2 + r["M1_b"] + widest_pad() / 2 - (r["Cnt_c"] + half))


def pins_and_straps(layout, top, nmos, pmos, contacts, row, x_out):
    # input links and pins left of the strips, the output pin on its track joined to the
    # drains, and the supply straps; returns the output pin's span
    r = rules()
    canvas = Canvas(layout, top)
    half = r["Cnt_a"] / 2
    wire = r["M1_a"] / 2
    pitch = r.number("pin", "pitch")

    hline, _ = wires(canvas)

    for gate in ("A", "B"):
        for x, y in contacts[gate]:
            hline(pitch * PIN_TRACKS[gate], x, y)

    # the output pin joins both drains, and the Q row runs on to it
    x_q = column_x(nmos, "Q")
    if abs(column_x(pmos, "Q") - x_q) > 1e-6:
        raise GeneratorError("the output drains do not line up across the strips")
    low, high = nmos["metal"][x_q][0], pmos["metal"][x_q][1]
    for bottom, high_ in (nmos["metal"][x_q], pmos["metal"][x_q]):
        canvas.box("Metal1", min(x_q - half, x_out), bottom, max(x_q + half, x_out), high_)
    (x_feedback, y_feedback), = contacts["Q"]
    hline(x_feedback, x_out, y_feedback)
    put(layout, top, "rail", {"name": "Q", "track": str(round(x_out / pitch)), "span": f"{low:g},{high:g}"})

    # input pins: B below the A row, A over its full row
    b_high = snap(row["A"] - wire - r["M1_b"], r.grid)
    b_low = snap(r.number("rail", "vss")[1] + r["M1_b"], r.grid)
    put(layout, top, "rail", {"name": "B", "track": str(PIN_TRACKS["B"]), "span": f"{b_low:g},{b_high:g}"})
    put(layout, top, "rail", {"name": "A", "track": str(PIN_TRACKS["A"]),
                              "span": f"{row['n'] - wire:g},{row['p'] + wire:g}"})

    rails = {"VSS": r.number("rail", "vss"), "VDD": r.number("rail", "vdd")}
    for x in [x for net, x in nmos["columns"] if net == "VSS"]:
        canvas.box("Metal1", x - half, rails["VSS"][0], x + half, nmos["metal"][x][1])
    for x in [x for net, x in pmos["columns"] if net == "VDD"]:
        canvas.box("Metal1", x - half, pmos["metal"][x][0], x + half, rails["VDD"][1])
    return low, high


def width_in_sites(nmos, pmos, last_track):
    r = rules()
    right = max(nmos["activ"][2], pmos["activ"][2]) + r["Act_b"] / 2
    return max(math.ceil(right / r.site - 1e-9), last_track + 1)


def gate_columns(canvas, nmos, pmos, alone=None):
    # each NMOS finger's poly up to its PMOS twin, or to the height in alone where it has none;
    # returns each finger's whole poly column
    r = rules()
    top = nmos["activ"][3] + r["Gat_c"]
    bottom = pmos["activ"][1] - r["Gat_c"]
    foot = nmos["activ"][1] - r["Gat_c"]
    head = pmos["activ"][3] + r["Gat_c"]
    twins = list(pmos["fingers"])
    columns = []
    for k, (gate, left, right) in enumerate(nmos["fingers"]):
        if alone and k in alone:
            canvas.box("GatPoly", left, top, right, alone[k])
            columns.append((left, foot, right, alone[k]))
            continue
        if not twins:
            raise GeneratorError(f"gate {gate} has no PMOS twin")
        other, p_left, p_right = twins.pop(0)
        if gate != other or abs(left - p_left) > 1e-6 or abs(right - p_right) > 1e-6:
            raise GeneratorError(f"gate {gate} does not line up across the strips")
        canvas.box("GatPoly", left, top, right, bottom)
        columns.append((left, foot, right, head))
    if twins:
        raise GeneratorError(f"{len(twins)} PMOS fingers have no NMOS twin")
    return columns


def corner(low_row, high_row, pad):
    # least horizontal gap between pads in two rows so that their corners keep Gat_b
    gap = beside(abs(high_row - low_row) - pad, rules()["Gat_b"])
    return 0.0 if gap is None else gap


# c2r_1: the static C-element over a footer f of two RESET_B fingers, with RESET_B pulling s
# high through one PMOS above the first finger; the footer's second finger ends the NMOS strip
# and the preset's s contact the PMOS strip
RESET_NMOS = (
    (("A", "B", "Q"), "parallel", ("m1", "f", "m1", "s")),
    (("B", "A"), "series", ("s", "f")),
    (("RESET_B", "RESET_B"), "parallel", ("f", "VSS", "f")),
)
RESET_PMOS = (
    (("A", "B", "Q"), "parallel", ("q1", "VDD", "q1", "s")),
    (("B", "A"), "series", ("s", "VDD")),
    (("RESET_B",), "series", ("VDD", "s")),
)
# the second footer finger has no PMOS twin
RESET_ALONE = 6


def via_stack(canvas, x, y, along, alone=True):
    # Via1 with its Metal1 enclosure, the wide ends along x or y, and long enough for M1.d
    # unless it sits alone
    r = rules()
    half = r["V1_a"] / 2
    side = half + r["V1_c"]
    end = snap(half + r["V1_c1"], r.grid)
    if alone:
        end = snap(max(end, r["M1_d"] / (4 * side) + r.grid / 2), r.grid)
    if along == "x":
        canvas.box("Metal1", x - end, y - side, x + end, y + side)
    else:
        canvas.box("Metal1", x - side, y - end, x + side, y + end)
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    return half


def metal2_link(canvas, anchors, net):
    # the contact columns of net in one strip joined on Metal2 over the strip; returns the
    # Metal2 bar's half width
    r = rules()
    columns = [x for n, x in anchors["columns"] if n == net]
    if len(columns) < 2:
        raise GeneratorError(f"the strip has {len(columns)} contact columns of {net}; a Metal2 link needs two")
    y = middle(anchors, columns[0])
    for x in columns:
        end = via_stack(canvas, x, y, "x", alone=False) + r["V1_c1"]
    side = max(r["Mn_a"] / 2, r["V1_a"] / 2 + r["Mn_c"])
    canvas.box("Metal2", columns[0] - end, y - side, columns[-1] + end, y + side)
    return side


def generate_reset(layout, name):
    return draw_reset(layout, name, reset_sizes(circuit(name)))


def draw_reset(layout, name, found):
    # c2r_1 into layout, or with layout None only its geometry and checks
    r = rules()
    n_band, p_band = r.band("nmos"), r.band("pmos")
    pitch = r.number("pin", "pitch")
    pad = pad_size()
    row = metal_rows(found.nmos, found.pmos)
    x0 = strip_start()
    p_low = snap(p_band[1] - found.pmos)

    top = layout.create_cell(name) if layout is not None else None
    canvas = Canvas(layout, top)
    n_strip = strip(layout, top, NMOS, found.nmos, found.length, RESET_NMOS, x0, n_band[0])
    p_strip = strip(layout, top, PMOS, found.pmos, found.length, RESET_PMOS, x0, p_low)
    poly = gate_columns(canvas, n_strip, p_strip, {RESET_ALONE: row["B"] + pad / 2})

    hline, vline = wires(canvas)

    # gate pads: B1 and A1 turn away from each other, Q keeps its corner clear of B1's, and the
    # RESET_B pair sits in the B row clear of A1's corner
    fingers = n_strip["fingers"]
    centres = [(left + right) / 2 for _, left, right in fingers]
    centres[3] = fingers[3][2] - pad / 2
    centres[4] = fingers[4][1] + pad / 2
    centres[2] = min(centres[2], centres[3] - pad - corner(row["B"], row["Q"], pad))
    centres[5] = max(centres[5], centres[4] + pad + corner(row["A"], row["B"], pad))
    centres[6] = max(centres[6], centres[5] + pad + r["Gat_b"])
    rows_of = {"A": ["A"], "B": ["B"], "Q": ["Q"], "RESET_B": ["B"]}
    contacts = gate_pads(layout, top, fingers, centres, rows_of, row, poly)

    # the output's pin has RESET_B's on the next track
    n_out, p_out, contacts["s"], track = output_stage(layout, top, canvas, found, n_strip, p_strip, poly,
                                                      row, pins_after=1)
    x_out = pitch * track

    def columns_of(anchors, net):
        return [x for n, x in anchors["columns"] if n == net]

    # branch links next to each strip, and s from both strips on to the jumper's pads
    for anchors, link, y in ((n_strip, "m1", row["n"]), (p_strip, "q1", row["p"])):
        first, second = columns_of(anchors, link)
        for x in (first, second):
            vline(x, middle(anchors, x), y)
        hline(first, second, y)
        for x_s in columns_of(anchors, "s"):
            vline(x_s, middle(anchors, x_s), y)
            hline(x_s, s_pad(contacts, y), y)

    # footer: the f diffusions joined on Metal2 over the NMOS strip
    side = metal2_link(canvas, n_strip, "f")

    nmos, pmos = joined(n_strip, n_out), joined(p_strip, p_out)
    low, high = pins_and_straps(layout, top, nmos, pmos, contacts, row, x_out)

    # RESET_B pads joined in the B row, then on Metal2 over the output pin to a pin of their own
    (x_first, y_reset), (x_last, _) = sorted(contacts["RESET_B"])
    hline(x_first, x_last, y_reset)
    reset_track = track + 1
    x_reset = pitch * reset_track
    end = via_stack(canvas, x_last, y_reset, "x") + r["V1_c1"]
    via_stack(canvas, x_reset, y_reset, "y")
    canvas.box("Metal2", x_last - end, y_reset - side, x_reset + end, y_reset + side)
    put(layout, top, "rail", {"name": "RESET_B", "track": str(reset_track), "span": f"{low:g},{high:g}"})
    sites = width_in_sites(n_out, p_out, reset_track)
    if top is not None:
        template(layout, top, sites)
    return top


# c2asym_1: s = !(common & (plus | Q)) on one strip a side, every gap contacted so that the
# fingers line up; plus and Q join n1 to s with common from n1 to VSS, and plus and Q in series
# beside common on the PMOS side, where p1 is contacted only to keep the pitch
def asymmetric_pieces(plus, common):
    nmos = (((plus, "Q", common), "parallel", ("n1", "s", "n1", "VSS")),)
    pmos = (((plus, "Q", common), "parallel", ("VDD", "p1", "s", "VDD")),)
    return nmos, pmos


def asymmetric_inputs(cell):
    # (plus, common) as the description wires them: common is the input that gates the NMOS
    # at VSS
    at_rail = {d.g for d in cell.devices if d.kind == NMOS and "VSS" in (d.s, d.d) and d.g != "s"}
    common = at_rail & set(PIN_TRACKS)
    if len(at_rail) != 1 or len(common) != 1:
        raise GeneratorError(f"{cell.name} is not the asymmetric C-element that this generator draws: "
                             f"the NMOS at VSS is gated by {sorted(at_rail)}, not by one of {sorted(PIN_TRACKS)}")
    (common,) = common
    (plus,) = set(PIN_TRACKS) - {common}
    return plus, common


def generate_asymmetric(layout, name):
    description = circuit(name)
    return draw_asymmetric(layout, name, asymmetric_sizes(description), asymmetric_inputs(description))


def draw_asymmetric(layout, name, found, inputs=("A", "B")):
    # c2asym_1 into layout with inputs (plus, common), or with layout None only its geometry and
    # checks
    r = rules()
    top = layout.create_cell(name) if layout is not None else None
    canvas = Canvas(layout, top)
    row = metal_rows(found.nmos, found.pmos)
    n_pieces, p_pieces = asymmetric_pieces(*inputs)

    n_strip, p_strip, poly = strips(layout, top, canvas, found, n_pieces, p_pieces)

    hline, vline = wires(canvas)

    # gate contacts: the common input's pad turns away from the jumper, and Q's and the plus
    # input's keep their corners clear of the pad in the next row
    pad = pad_size()
    fingers = n_strip["fingers"]
    gates = [gate for gate, _, _ in fingers]
    centres = [(left + right) / 2 for _, left, right in fingers]
    centres[2] = fingers[2][2] - pad / 2
    centres[1] = min(centres[1], centres[2] - pad - corner(row[gates[2]], row["Q"], pad))
    centres[0] = min(centres[0], centres[1] - pad - corner(row["Q"], row[gates[0]], pad))
    contacts = gate_pads(layout, top, fingers, centres, {gate: [gate] for gate in ("A", "B", "Q")}, row, poly)

    n_out, p_out, contacts["s"], track = output_stage(layout, top, canvas, found, n_strip, p_strip, poly, row)
    x_out = r.number("pin", "pitch") * track

    # s next to each strip on to the jumper's pads; the NMOS s lies between the n1 columns,
    # so n1 crosses it on Metal2
    for anchors, y in ((n_strip, row["n"]), (p_strip, row["p"])):
        x_s = column_x(anchors, "s")
        vline(x_s, middle(anchors, x_s), y)
        hline(x_s, s_pad(contacts, y), y)
    metal2_link(canvas, n_strip, "n1")

    pins_and_straps(layout, top, joined(n_strip, n_out), joined(p_strip, p_out), contacts, row, x_out)
    sites = width_in_sites(n_out, p_out, track)
    if top is not None:
        template(layout, top, sites)
    return top
