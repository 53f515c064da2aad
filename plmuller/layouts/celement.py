import math

import pya

from plmuller.circuits import cell as circuit
from plmuller.pcell.geometry import Canvas, contact_rows, pad_size
from plmuller.pcell.library import place
from plmuller.rules import rules, snap

from .template import template

CELLS = ("c2_1", "c2r_1")

# gate columns of the majority strip and the output, left to right, and the diffusion
# between them: the Q branch pair (A, B), Q, the series stack (B, A) and the output
COLUMNS = ("A", "B", "Q", "B", "A", "s")
NMOS_NETS = ("m1", "VSS", "m1", "s", "n1", "VSS", "Q")
PMOS_NETS = ("q1", "VDD", "q1", "s", "p1", "VDD", "Q")

# the strip as three PCells sharing the s and supply contacts: the branch with every gap
# contacted, the stack contacted at its ends only, and the output device
PIECES = ((0, 3, "parallel"), (3, 5, "series"), (5, 6, "series"))

# tracks of the input pins, left of the strips
PIN_TRACKS = {"A": 1, "B": 2}


class GeneratorError(Exception):
    pass


def strip_devices(devices, nets):
    # the devices that the strip draws, as (gate, one side, other side)
    drawn = sorted((gate, *sorted((nets[k], nets[k + 1]))) for k, gate in enumerate(COLUMNS))
    found = sorted((d.g, *sorted((d.s, d.d))) for d in devices)
    return drawn == found


def width_of(devices, kind):
    values = {d.w for d in devices}
    if len(values) != 1:
        raise GeneratorError(f"the {kind} strip draws one width, not {sorted(values)}")
    lengths = {d.l for d in devices}
    if len(lengths) != 1:
        raise GeneratorError(f"the {kind} strip draws one length, not {sorted(lengths)}")
    return values.pop(), lengths.pop()


def shifted(anchors, dx, dy=0.0):
    columns = [(net, snap(x + dx)) for net, x in anchors["columns"]]
    metal = {snap(x + dx): (snap(low + dy), snap(high + dy)) for x, (low, high) in anchors["metal"].items()}
    fingers = [(gate, snap(left + dx), snap(right + dx)) for gate, left, right in anchors["fingers"]]
    left, low, right, high = anchors["activ"]
    return {"columns": columns, "metal": metal, "fingers": fingers, "length": anchors["length"],
            "activ": (snap(left + dx), snap(low + dy), snap(right + dx), snap(high + dy))}


def pieces_of(nets):
    # the c2_1 strip's pieces as (gates, mode, contacts)
    found = []
    for first, last, mode in PIECES:
        ends = nets[first:last + 1] if mode == "parallel" else (nets[first], nets[last])
        found.append((COLUMNS[first:last], mode, tuple(ends)))
    return found


def strip(layout, top, kind, w, l, pieces, x0, y, gaps=None, at=None):
    # one diffusion strip from PCells; a piece of None breaks the diffusion, gaps holds the
    # extra space at each break and at the origin of a piece by its index; returns its
    # fingers, contact columns, metal and the origin of each piece
    r = rules()
    half = r["Cnt_a"] / 2
    fingers, columns, metal, x = [], [], {}, x0
    right = x0
    breaks = list(gaps or [])
    origins = {}
    for index, piece in enumerate(pieces):
        if piece is None:
            x = snap(right + r["Act_b"] + (breaks.pop(0) if breaks else 0.0))
            continue
        if at and index in at:
            if at[index] < right + r["Act_b"] - 1e-9:
                raise GeneratorError(f"piece {index} of the {kind} strip comes within Act_b of the one before")
            x = at[index]
        origins[index] = x
        gates, mode, ends = piece
        values = {"type": kind, "w": f"{w:g}", "l": f"{l:g}", "n": str(len(gates)),
                  "gates": ",".join(gates), "mode": mode, "contacts": ",".join(ends)}
        drawn = shifted(place(layout, top, "mos_stack", values, x, y).anchors, x, y)
        fingers += drawn["fingers"]
        for net, cx in drawn["columns"]:
            if (net, cx) not in columns:
                columns.append((net, cx))
        metal.update(drawn["metal"])
        right = drawn["activ"][2]
        # the next piece starts on this piece's last contact
        x = snap(drawn["columns"][-1][1] - (r["Cnt_c"] + half))
    return {"fingers": fingers, "columns": columns, "metal": metal, "activ": (x0, y, right, y + w),
            "origins": origins}


def sizes(cell):
    # the strip widths and length of a description that this generator can draw
    r = rules()
    nmos = [d for d in cell.devices if d.kind.endswith("nmos")]
    pmos = [d for d in cell.devices if d.kind.endswith("pmos")]
    if not strip_devices(nmos, NMOS_NETS) or not strip_devices(pmos, PMOS_NETS):
        raise GeneratorError(f"{cell.name} is not the static C-element that this generator draws")
    wn, l = width_of(nmos, "NMOS")
    wp, lp = width_of(pmos, "PMOS")
    if lp != l:
        raise GeneratorError("the NMOS and PMOS strips must share one gate length")
    for w, kind in ((wn, "nmos"), (wp, "pmos")):
        low, high = r.band(kind)
        if w > high - low + 1e-9:
            raise GeneratorError(f"the {kind.upper()} width {w:g} does not fit its band of {high - low:g}")
    metal_rows(wn, wp)
    return wn, wp, l


def metal_rows(wn, wp):
    # heights of the Metal1 rows between the strips: s and the branch link next to each strip,
    # then B, Q and A
    r = rules()
    half = r["Cnt_a"] / 2
    wire = r["M1_a"] / 2
    landing = half + r["M1_c1"]
    clear = max(r["Cnt_e"] + half, r["Gat_d"] + pad_size() / 2)
    n_low, _ = r.band("nmos")
    _, p_high = r.band("pmos")
    n_metal = contact_rows(n_low, n_low + wn)[-1] + landing
    p_metal = contact_rows(p_high - wp, p_high)[0] - landing
    step = landing + r["M1_b"] + wire
    low_row = snap(max(n_metal + r["M1_b"] + landing, n_low + wn + clear), r.grid)
    high_row = snap(min(p_metal - r["M1_b"] - landing, p_high - wp - clear), r.grid)
    rows = [snap(low_row + k * step, r.grid) for k in range(4)] + [high_row]
    if rows[3] + step > high_row + 1e-9:
        raise GeneratorError(f"five metal rows do not fit between y {low_row:g} and {high_row:g}")
    return {"n": rows[0], "B": rows[1], "Q": rows[2], "A": rows[3], "p": rows[4]}


def generate(layout, name):
    if name == "c2r_1":
        return generate_reset(layout, name)
    return generate_static(layout, name)


def generate_static(layout, name):
    r = rules()
    cell = circuit(name)
    wn, wp, l = sizes(cell)
    n_band, p_band = r.band("nmos"), r.band("pmos")

    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    half = r["Cnt_a"] / 2
    pitch = r.number("pin", "pitch")
    pin_half = r.pin_width / 2
    pad = pad_size()

    x0 = strip_start()
    n_strip = strip(layout, top, "sg13_lv_nmos", wn, l, pieces_of(NMOS_NETS), x0, n_band[0])
    p_low = snap(p_band[1] - wp)
    p_strip = strip(layout, top, "sg13_lv_pmos", wp, l, pieces_of(PMOS_NETS), x0, p_low)
    gate_columns(canvas, n_strip, p_strip)

    row = metal_rows(wn, wp)

    hline, vline = wires(canvas)

    def column_x(strip_anchors, net, nth=0):
        found = [x for n, x in strip_anchors["columns"] if n == net]
        return found[nth]

    # output pin track right of the drain contacts
    x_q = column_x(n_strip, "Q")
    track = math.ceil(x_q / pitch - 1e-9)
    x_out = pitch * track
    if x_out - x_q > half + pin_half + 1e-9:
        raise GeneratorError(f"the output pin's track {track} does not reach the drain at x {x_q:g}")

    # gate contacts: the stack's adjacent B and A turn their pads away from each other, Q's
    # pad keeps its corner clear of B's, and s's pads lean towards the output pin
    fingers = n_strip["fingers"]
    centres = [(left + right) / 2 for _, left, right in fingers]
    centres[3] = fingers[3][2] - pad / 2
    centres[4] = fingers[4][1] + pad / 2
    centres[2] = min(centres[2], centres[3] - pad - corner(row["B"], row["Q"], pad))
    centres[5] = x_out - pin_half - r["M1_b"] - half
    if centres[5] - pad / 2 - (centres[4] + pad / 2) < corner(row["A"], row["p"], pad) - 1e-9:
        raise GeneratorError("the pads of A and s come within Gat_b of each other")
    contacts = {}
    for (gate, left, right), centre in zip(fingers, centres):
        x = snap(centre, r.grid)
        if x - pad / 2 > right - 1e-9 or x + pad / 2 < left + 1e-9:
            raise GeneratorError(f"the pad of {gate} leaves its finger")
        for y in ([row["n"], row["p"]] if gate == "s" else [row[gate]]):
            place(layout, top, "gate_contact", {"net": gate}, x, y)
            contacts.setdefault(gate, []).append((x, y))

    # branch links and s, next to each strip, s on to the output gate
    for anchors, link, y in ((n_strip, "m1", row["n"]), (p_strip, "q1", row["p"])):
        first, second = column_x(anchors, link, 0), column_x(anchors, link, 1)
        for x in (first, second):
            vline(x, (anchors["metal"][x][0] + anchors["metal"][x][1]) / 2, y)
        hline(first, second, y)
        x_s = column_x(anchors, "s")
        vline(x_s, (anchors["metal"][x_s][0] + anchors["metal"][x_s][1]) / 2, y)
        x_gate = [x for x, yy in contacts["s"] if abs(yy - y) < 1e-6][0]
        hline(x_s, x_gate, y)

    pins_and_straps(layout, top, n_strip, p_strip, contacts, row, x_out)
    template(layout, top, width_in_sites(n_strip, p_strip, track))
    return top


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
    return snap(x_pin + r.pin_width / 2 + r["M1_b"] + half - (r["Cnt_c"] + half))


def pins_and_straps(layout, top, n_strip, p_strip, contacts, row, x_out):
    # input links and pins left of the strips, the output pin on its track right of the drains
    # and joined to them, and the supply straps; returns the output pin's span
    r = rules()
    canvas = Canvas(layout, top)
    half = r["Cnt_a"] / 2
    wire = r["M1_a"] / 2
    pitch = r.number("pin", "pitch")

    hline, _ = wires(canvas)

    for gate in ("A", "B"):
        for x, y in contacts[gate]:
            hline(pitch * PIN_TRACKS[gate], x, y)

    # the output pin clears the s pads because it joins the drains beside them
    x_q = [x for net, x in n_strip["columns"] if net == "Q"][0]
    low, high = n_strip["metal"][x_q][0], p_strip["metal"][x_q][1]
    for bottom, high_ in (n_strip["metal"][x_q], p_strip["metal"][x_q]):
        canvas.box("Metal1", x_q - half, bottom, x_out, high_)
    (x_feedback, y_feedback), = contacts["Q"]
    hline(x_feedback, x_out, y_feedback)
    place(layout, top, "rail", {"name": "Q", "track": str(round(x_out / pitch)), "span": f"{low:g},{high:g}"})

    # input pins: B below the A row, A over its full row
    b_high = snap(row["A"] - wire - r["M1_b"], r.grid)
    b_low = snap(r.number("rail", "vss")[1] + r["M1_b"], r.grid)
    place(layout, top, "rail", {"name": "B", "track": str(PIN_TRACKS["B"]), "span": f"{b_low:g},{b_high:g}"})
    place(layout, top, "rail", {"name": "A", "track": str(PIN_TRACKS["A"]),
                                "span": f"{row['n'] - wire:g},{row['p'] + wire:g}"})

    rails = {"VSS": r.number("rail", "vss"), "VDD": r.number("rail", "vdd")}
    for x in [x for net, x in n_strip["columns"] if net == "VSS"]:
        canvas.box("Metal1", x - half, rails["VSS"][0], x + half, n_strip["metal"][x][1])
    for x in [x for net, x in p_strip["columns"] if net == "VDD"]:
        canvas.box("Metal1", x - half, p_strip["metal"][x][0], x + half, rails["VDD"][1])
    return low, high


def width_in_sites(n_strip, p_strip, last_track):
    r = rules()
    right = max(n_strip["activ"][2], p_strip["activ"][2]) + r["Act_b"] / 2
    return max(math.ceil(right / r.site - 1e-9), last_track + 1)


def gate_columns(canvas, nmos, pmos, alone=None):
    # each NMOS finger's poly up to its PMOS twin, or to the height in alone where it has none
    r = rules()
    top = nmos["activ"][3] + r["Gat_c"]
    bottom = pmos["activ"][1] - r["Gat_c"]
    twins = list(pmos["fingers"])
    for k, (gate, left, right) in enumerate(nmos["fingers"]):
        if alone and k in alone:
            canvas.box("GatPoly", left, top, right, alone[k])
            continue
        if not twins:
            raise GeneratorError(f"gate {gate} has no PMOS twin")
        other, p_left, p_right = twins.pop(0)
        if gate != other or abs(left - p_left) > 1e-6 or abs(right - p_right) > 1e-6:
            raise GeneratorError(f"gate {gate} does not line up across the strips")
        canvas.box("GatPoly", left, top, right, bottom)
    if twins:
        raise GeneratorError(f"{len(twins)} PMOS fingers have no NMOS twin")


def corner(low_row, high_row, pad):
    # least horizontal gap between pads in two rows so that their corners keep Gat_b
    r = rules()
    dy = abs(high_row - low_row) - pad
    if dy >= r["Gat_b"]:
        return 0.0
    return snap(math.sqrt(r["Gat_b"] ** 2 - max(dy, 0.0) ** 2) + r.grid / 2, r.grid)


# c2r_1: the static C-element over a footer f of two RESET_B fingers, with RESET_B pulling s
# high through one PMOS above the first finger; the output inverter stands apart because the
# footer's end is f and not VSS
RESET_COLUMNS = ("A", "B", "Q", "B", "A", "RESET_B", "RESET_B", "s")
RESET_NMOS = (
    (("A", "B", "Q"), "parallel", ("m1", "f", "m1", "s")),
    (("B", "A"), "series", ("s", "f")),
    (("RESET_B", "RESET_B"), "parallel", ("f", "VSS", "f")),
    None,
    (("s",), "series", ("VSS", "Q")),
)
RESET_PMOS = (
    (("A", "B", "Q"), "parallel", ("q1", "VDD", "q1", "s")),
    (("B", "A"), "series", ("s", "VDD")),
    (("RESET_B",), "series", ("VDD", "s")),
    None,
    (("s",), "series", ("VDD", "Q")),
)
# the second footer finger has no PMOS twin
RESET_ALONE = 6
INVERTER = 4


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


def reset_sizes(cell):
    nmos = [d for d in cell.devices if d.kind.endswith("nmos")]
    pmos = [d for d in cell.devices if d.kind.endswith("pmos")]
    drawn = (pieces_devices(RESET_NMOS, ("n1",)), pieces_devices(RESET_PMOS, ("p1",)))
    described = tuple(sorted((d.g, *sorted((d.s, d.d))) for d in devices) for devices in (nmos, pmos))
    if drawn != described:
        raise GeneratorError(f"{cell.name} is not the resettable C-element that this generator draws")
    wn, l = width_of(nmos, "NMOS")
    wp, lp = width_of(pmos, "PMOS")
    if lp != l:
        raise GeneratorError("the NMOS and PMOS strips must share one gate length")
    metal_rows(wn, wp)
    return wn, wp, l


def via_stack(canvas, x, y, along):
    # Via1 with its Metal1 enclosure, the wide ends along x or y and long enough for M1.d
    r = rules()
    half = r["V1_a"] / 2
    side = half + r["V1_c"]
    end = snap(max(half + r["V1_c1"], r["M1_d"] / (4 * side) + r.grid / 2), r.grid)
    if along == "x":
        canvas.box("Metal1", x - end, y - side, x + end, y + side)
    else:
        canvas.box("Metal1", x - side, y - end, x + side, y + end)
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    return half


def generate_reset(layout, name):
    r = rules()
    cell = circuit(name)
    wn, wp, l = reset_sizes(cell)
    n_band, p_band = r.band("nmos"), r.band("pmos")
    half = r["Cnt_a"] / 2
    pitch = r.number("pin", "pitch")
    pin_half = r.pin_width / 2
    pad = pad_size()
    row = metal_rows(wn, wp)
    x0 = strip_start()
    p_low = snap(p_band[1] - wp)

    # the output inverter moves right until its s pads sit between the drain and the pin track;
    # its finger and drain move with the gap before it
    dry = pya.Layout()
    dry.dbu = layout.dbu
    n_strip = strip(dry, dry.create_cell("scratch"), "sg13_lv_nmos", wn, l, RESET_NMOS, x0, n_band[0])
    (_, left, right) = n_strip["fingers"][7]
    x_q = [x for net, x in n_strip["columns"] if net == "Q"][0]
    for step in range(round(pitch / r.grid) + 1):
        shift = snap(step * r.grid)
        x_out = pitch * math.ceil((x_q + shift) / pitch - 1e-9)
        centre = x_out - pin_half - r["M1_b"] - half
        if x_out - (x_q + shift) <= half + pin_half + 1e-9 and left + shift - 1e-9 <= centre + pad / 2 \
                and centre - pad / 2 <= right + shift + 1e-9:
            gap = [shift]
            break
    else:
        raise GeneratorError("no place for the output inverter's s pads")

    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    n_strip = strip(layout, top, "sg13_lv_nmos", wn, l, RESET_NMOS, x0, n_band[0], gap)
    p_strip = strip(layout, top, "sg13_lv_pmos", wp, l, RESET_PMOS, x0, p_low,
                    at={INVERTER: n_strip["origins"][INVERTER]})
    gate_columns(canvas, n_strip, p_strip, {RESET_ALONE: row["B"] + pad / 2})

    hline, vline = wires(canvas)

    def columns_of(anchors, net):
        return [x for n, x in anchors["columns"] if n == net]

    def middle(anchors, x):
        return (anchors["metal"][x][0] + anchors["metal"][x][1]) / 2

    track = round(x_out / pitch)

    # gate pads: B1 and A1 turn away from each other, Q keeps its corner clear of B1's, the
    # RESET_B pair sits in the B row clear of A1's corner, and s leans towards the output pin
    fingers = n_strip["fingers"]
    centres = [(left + right) / 2 for _, left, right in fingers]
    centres[3] = fingers[3][2] - pad / 2
    centres[4] = fingers[4][1] + pad / 2
    centres[2] = min(centres[2], centres[3] - pad - corner(row["B"], row["Q"], pad))
    centres[5] = max(centres[5], centres[4] + pad + corner(row["A"], row["B"], pad))
    centres[6] = max(centres[6], centres[5] + pad + r["Gat_b"])
    centres[7] = x_out - pin_half - r["M1_b"] - half
    rows_of = {"A": ["A"], "B": ["B"], "Q": ["Q"], "RESET_B": ["B"], "s": ["n", "p"]}
    contacts = {}
    for (gate, left, right), centre in zip(fingers, centres):
        x = snap(centre, r.grid)
        if x - pad / 2 > right - 1e-9 or x + pad / 2 < left + 1e-9:
            raise GeneratorError(f"the pad of {gate} leaves its finger")
        for key in rows_of[gate]:
            place(layout, top, "gate_contact", {"net": gate}, x, row[key])
            contacts.setdefault(gate, []).append((x, row[key]))

    # branch links next to each strip, and s from both strips on to the output gate
    for anchors, link, y in ((n_strip, "m1", row["n"]), (p_strip, "q1", row["p"])):
        first, second = columns_of(anchors, link)
        for x in (first, second):
            vline(x, middle(anchors, x), y)
        hline(first, second, y)
        x_gate = [x for x, yy in contacts["s"] if abs(yy - y) < 1e-6][0]
        for x_s in columns_of(anchors, "s"):
            vline(x_s, middle(anchors, x_s), y)
            hline(x_s, x_gate, y)

    # footer: the f diffusions joined on Metal2 over the NMOS strip
    f_columns = columns_of(n_strip, "f")
    y_f = middle(n_strip, f_columns[0])
    for x in f_columns:
        end = via_stack(canvas, x, y_f, "x") + r["V1_c1"]
    side = max(r["Mn_a"] / 2, r["V1_a"] / 2 + r["Mn_c"])
    canvas.box("Metal2", f_columns[0] - end, y_f - side, f_columns[-1] + end, y_f + side)

    low, high = pins_and_straps(layout, top, n_strip, p_strip, contacts, row, x_out)

    # RESET_B pads joined in the B row, then on Metal2 over the output pin to a pin of their own
    (x_first, y_reset), (x_last, _) = sorted(contacts["RESET_B"])
    hline(x_first, x_last, y_reset)
    reset_track = track + 1
    x_reset = pitch * reset_track
    end = via_stack(canvas, x_last, y_reset, "x") + r["V1_c1"]
    via_stack(canvas, x_reset, y_reset, "y")
    canvas.box("Metal2", x_last - end, y_reset - side, x_reset + end, y_reset + side)
    place(layout, top, "rail", {"name": "RESET_B", "track": str(reset_track), "span": f"{low:g},{high:g}"})
    template(layout, top, width_in_sites(n_strip, p_strip, reset_track))
    return top
