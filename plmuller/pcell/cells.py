from plmuller.rules import RuleError, rules, snap

from . import params as p
from .geometry import (Canvas, Drawn, between_length, column_pad, gate_contact as draw_contact, landing_size, pad_size,
                       stack)


# mos_stack

def parse_mos_stack(values):
    p.unknown(values, tuple(DEFAULTS["mos_stack"]))
    kind = p.device(values)
    mode = p.choice(values, "mode", MODES, "series")
    try:
        most = rules().greatest_fingers(kind)
    except RuleError as error:
        raise p.ParameterError("n", str(error)) from None
    n = p.count(values, "n", 1, most)
    gates = p.names(values, "gates", n)
    contacts = p.text(values, "contacts", "").strip()
    if contacts == "none":
        if mode == "parallel" and n > 1:
            raise p.ParameterError("contacts", "a parallel stack is contacted between fingers")
        nets = [f"x{k}" for k in range(n + 1)]
        contacted = [False] * (n + 1)
    else:
        ends = 2 if mode == "series" else n + 1
        if contacts:
            nets = p.names(values, "contacts", ends)
        else:
            nets = ["S" if k % 2 == 0 else "D" for k in range(ends)]
        if mode == "series":
            nets = [nets[0]] + [f"x{k}" for k in range(1, n)] + [nets[1]]
            contacted = [True] + [False] * (n - 1) + [True]
        else:
            contacted = [True] * (n + 1)
    w = p.width(values, "w", kind, contacts != "none")
    l = p.gate_length(values, "l", (kind,))
    spec = {"kind": kind, "w": w, "l": l, "n": n, "gates": gates, "mode": mode,
            "nets": nets, "contacted": contacted}

    # the whole stack fits the widest cell of the template
    r = rules()
    canvas = Canvas(None, None)
    draw_mos_stack(canvas, spec)
    left, _, right, _ = canvas.extent
    if right - left > r.widest + 1e-9:
        name = "l" if l > r.least_length(kind) + 1e-9 else "n"
        raise p.ParameterError(name, f"gives a stack {right - left:g} um long, longer than the widest cell's "
                                     f"{r.widest:g} um")
    return spec


def draw_mos_stack(canvas, spec, low=0.0):
    return stack(canvas, spec["kind"], spec["w"], [spec["l"]] * spec["n"], spec["gates"],
                 spec["nets"], spec["contacted"], low)


# keeper

def parse_keeper(values):
    p.unknown(values, tuple(DEFAULTS["keeper"]))
    r = rules()
    default = DEFAULTS["keeper"]
    spec = {
        "w_nmos": p.width(values, "w_nmos", "sg13_lv_nmos", True, default["w_nmos"]),
        "w_pmos": p.width(values, "w_pmos", "sg13_lv_pmos", True, default["w_pmos"]),
        "l_forward": p.gate_length(values, "l_forward", p.DEVICES, default["l_forward"]),
        "l_feedback": p.gate_length(values, "l_feedback", p.DEVICES, default["l_feedback"]),
        "nets": p.names(values, "nets", 2, default["nets"]),
    }
    # SPICE and LVS read net names without case
    node, inverse = (net.upper() for net in spec["nets"])
    if node == inverse:
        typed = p.text(values, "nets", default["nets"])
        raise p.ParameterError("nets", f"{typed!r} names one net twice; the keeper's two nodes must differ")
    if {node, inverse} & {"VDD", "VSS"}:
        raise p.ParameterError("nets", "names a supply; the keeper's sources are on VDD and VSS")
    # each gate pad reaches across the shared diffusion towards the other finger
    for key in ("l_feedback", "l_forward"):
        if between_length(True) + spec[key] - pad_size() < r["Gat_b"] - 1e-9:
            raise p.ParameterError(key, "brings its gate pad within Gat_b of the other finger")
    try:
        keeper_rows(spec)
    except RuleError as error:
        raise p.ParameterError("w_nmos", str(error)) from None
    return spec


def keeper_rows(spec):
    # heights of the two gate contacts between the strips
    r = rules()
    landing = landing_size(joined=True)[1] / 2
    pad = pad_size()
    n_high = r.band("nmos")[0] + spec["w_nmos"]
    p_low = r.band("pmos")[1] - spec["w_pmos"]
    n_metal = column_pad(0.0, r.band("nmos")[0], n_high, "sg13_lv_nmos")[3]
    p_metal = column_pad(0.0, p_low, r.band("pmos")[1], "sg13_lv_pmos")[1]
    low = max(n_metal + r["M1_b"] + landing, n_high + r["Cnt_e"] + r["Cnt_a"] / 2,
              n_high + r["Gat_d"] + pad / 2)
    high = min(p_metal - r["M1_b"] - landing, p_low - r["Cnt_e"] - r["Cnt_a"] / 2,
               p_low - r["Gat_d"] - pad / 2)
    step = max(pad + r["Gat_b"], 2 * landing + r["M1_b"])
    low, high = snap(low, r.grid), snap(high, r.grid)
    if high - low < step - 1e-9:
        raise RuleError(f"no room for the keeper's gate contacts between y {low:g} and {high:g}")
    return low, snap(low + step, r.grid)


def draw_keeper(canvas, spec):
    r = rules()
    node, inverse = spec["nets"]
    lengths = [spec["l_feedback"], spec["l_forward"]]
    gates = [inverse, node]
    n_low = r.band("nmos")[0]
    p_high = r.band("pmos")[1]
    p_low = p_high - spec["w_pmos"]
    nmos = stack(canvas, "sg13_lv_nmos", spec["w_nmos"], lengths, gates,
                 [node, "VSS", inverse], [True] * 3, n_low)
    pmos = stack(canvas, "sg13_lv_pmos", spec["w_pmos"], lengths, gates,
                 [node, "VDD", inverse], [True] * 3, p_low)

    # gate columns joined between the strips
    top = n_low + spec["w_nmos"] + r["Gat_c"]
    bottom = p_low - r["Gat_c"]
    for _, left, right in nmos.anchors["fingers"]:
        canvas.box("GatPoly", left, top, right, bottom)

    # straps of the two inverter outputs
    half = r["Cnt_a"] / 2
    columns = dict((net, x) for net, x in nmos.anchors["columns"])
    straps = {}
    for net in (node, inverse):
        x = columns[net]
        canvas.box("Metal1", x - half, nmos.anchors["metal"][x][0], x + half, pmos.anchors["metal"][x][1])
        straps[net] = x

    # the crossing: each output to the other inverter's gate
    low, high = keeper_rows(spec)
    back_x = snap(straps[node] + half + r["M1_b"] + half, r.grid)
    forward_x = snap(straps[inverse] - half - r["M1_b"] - half, r.grid)
    back = draw_contact(canvas, back_x, low, joined=True)
    forward = draw_contact(canvas, forward_x, high, joined=True)
    wire = r["M1_a"] / 2
    canvas.box("Metal1", back_x - half, low - wire, straps[inverse] + half, low + wire)
    canvas.box("Metal1", straps[node] - half, high - wire, forward_x + half, high + wire)

    supply = columns["VSS"]
    return Drawn(nmos.devices + pmos.devices, {
        "length": nmos.anchors["length"], "straps": straps, "rows": {inverse: low, node: high},
        "pads": {inverse: back["pad"], node: forward["pad"]}, "supply": supply,
        "fingers": nmos.anchors["fingers"],
        "metal": {"nmos": nmos.anchors["metal"], "pmos": pmos.anchors["metal"]},
        "activ": {"nmos": nmos.anchors["activ"], "pmos": pmos.anchors["activ"]},
    })


# gate_contact

def parse_gate_contact(values):
    p.unknown(values, tuple(DEFAULTS["gate_contact"]))
    return {"net": p.names(values, "net", 1)[0],
            "towards": p.choice(values, "towards", SIDES, DEFAULTS["gate_contact"]["towards"])}


def draw_gate_contact(canvas, spec):
    shapes = draw_contact(canvas, 0.0, 0.0, towards=spec["towards"])
    return Drawn([], dict(shapes, net=spec["net"]))


# tie

def parse_tie(values):
    p.unknown(values, tuple(DEFAULTS["tie"]))
    kind = p.choice(values, "kind", TIES)
    try:
        least = rules().least_tie_sites(kind)
    except RuleError as error:
        raise p.ParameterError("width", str(error)) from None
    return {"kind": kind, "width": p.sites(values, "width", least=least)}


def draw_tie(canvas, spec):
    r = rules()
    width = spec["width"]
    half = r["Cnt_a"] / 2
    if spec["kind"] == "substrate":
        low, high = r.number("tie", "substrate_activ")
        centre = 0.0
        psd = r.number("tie", "substrate_psd_top")
        beyond = r.number("psd", "beyond")
        canvas.box("pSD", -beyond, -psd, width + beyond, psd)
    else:
        low, high = r.number("tie", "well_activ")
        centre = r.height
        beyond = r.number("nwell", "beyond")
        canvas.box("NWell", -beyond, low - beyond, width + beyond, r.number("nwell", "y")[1])
    canvas.box("Activ", 0, low, width, high)
    x = r.number("tie", "first_contact")
    pitch = r.number("tie", "contact_pitch")
    columns = []
    while x + half <= width - r["Cnt_c"] + 1e-9:
        canvas.box("Cont", x - half, centre - half, x + half, centre + half)
        columns.append(snap(x, r.grid))
        x += pitch
    canvas.box("Metal1", 0, centre - half - r["M1_c1"], width, centre + half + r["M1_c1"])
    return Drawn([], {"columns": columns, "activ": (0.0, low, width, high)})


# rail

def parse_rail(values):
    p.unknown(values, tuple(DEFAULTS["rail"]))
    r = rules()
    name = p.names(values, "name", 1)[0]
    given = {key for key, value in values.items()
             if key in ("width", "track", "span") and (not isinstance(value, str) or value.strip())}
    if "width" in given and given - {"width"}:
        extra = "track" if "track" in given else "span"
        raise p.ParameterError(extra, "is given with width; a rail takes width, a pin bar a track and span")
    if not given - {"width"}:
        if name not in RAILS:
            raise p.ParameterError("name", f"{name!r} is no rail; rails are {' and '.join(RAILS)}, "
                                   "and a pin bar takes a track and span")
        return {"name": name, "width": p.sites(values, "width", RAIL_WIDTH)}

    # a pin bar; span before track, so that a bad span is named where the track is left out
    low, high = p.span(values, "span")
    track = p.count(values, "track", 1, r.most_sites - 1)
    if high - low < r.pin_least_length - 1e-9:
        raise p.ParameterError("span", f"{high - low:g} is shorter than a pin's {r.pin_least_length:g}")
    if len(r.via_rows(low, high)) < 2:
        raise p.ParameterError("span", f"{low:g} to {high:g} holds fewer than two Via1 landings")
    return {"name": name, "track": track, "low": low, "high": high}


def draw_rail(canvas, spec):
    r = rules()
    if "width" in spec:
        low, high = r.number("rail", spec["name"].lower())
        box = (0.0, low, spec["width"], high)
    else:
        x = r.number("pin", "pitch") * spec["track"]
        half = r.pin_width / 2
        box = (x - half, spec["low"], x + half, spec["high"])
    for layer in ("Metal1", "Metal1_pin"):
        canvas.box(layer, *box)
    canvas.label("Metal1_text", spec["name"], (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return Drawn([], {"box": box, "name": spec["name"]})


MODES = ("series", "parallel")
TIES = ("substrate", "well")
SIDES = ("both", "left", "right")
RAILS = ("VDD", "VSS")
# a rail's width where neither track nor span is given; blank in DEFAULTS, so that setting
# a pin bar's track and span needs no width cleared
RAIL_WIDTH = "0.96"

PCELLS = {
    "mos_stack": (parse_mos_stack, draw_mos_stack),
    "keeper": (parse_keeper, draw_keeper),
    "gate_contact": (parse_gate_contact, draw_gate_contact),
    "tie": (parse_tie, draw_tie),
    "rail": (parse_rail, draw_rail),
}

DEFAULTS = {
    "mos_stack": {"type": "sg13_lv_nmos", "w": "0.42", "l": "0.13", "n": "1", "gates": "G",
                  "mode": "series", "contacts": ""},
    "keeper": {"w_nmos": "0.3", "w_pmos": "0.3", "l_forward": "0.13", "l_feedback": "0.26",
               "nets": "s,k"},
    "gate_contact": {"net": "G", "towards": "both"},
    "tie": {"kind": "substrate", "width": "0.96"},
    "rail": {"name": "VSS", "width": "", "track": "", "span": ""},
}
