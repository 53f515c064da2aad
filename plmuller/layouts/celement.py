import math

from plmuller.circuits import cell as circuit
from plmuller.pcell.geometry import Canvas, pad_size
from plmuller.pcell.library import place
from plmuller.rules import rules, snap

from .template import template

# devices of each part, by their names in the circuit description
PARTS = {
    "c2_1": {
        "stack": ("MN0", "MN1", "MP0", "MP1"),
        "forward": ("MN2", "MP2"),
        "feedback": ("MN3", "MP3"),
        "output": ("MN4", "MP4"),
    },
}
CELLS = tuple(PARTS)


class GeneratorError(Exception):
    pass


def chain(devices, supply):
    # nets and gates of a series chain, from its supply end
    nets, gates = [supply], []
    rest = list(devices)
    while rest:
        for device in rest:
            if nets[-1] in (device.s, device.d):
                gates.append(device.g)
                nets.append(device.d if device.s == nets[-1] else device.s)
                rest.remove(device)
                break
        else:
            raise GeneratorError(f"devices {[d.name for d in rest]} do not continue the chain from {nets[-1]}")
    return nets, gates


def common(devices, attribute, what):
    values = {getattr(device, attribute) for device in devices}
    if len(values) != 1:
        raise GeneratorError(f"the {what} devices must share one {'width' if attribute == 'w' else 'length'}")
    return values.pop()


def shifted(anchors, dx, dy=0.0):
    columns = [(net, snap(x + dx)) for net, x in anchors["columns"]]
    metal = {snap(x + dx): (snap(low + dy), snap(high + dy)) for x, (low, high) in anchors["metal"].items()}
    fingers = [(gate, snap(left + dx), snap(right + dx)) for gate, left, right in anchors["fingers"]]
    left, low, right, high = anchors["activ"]
    return {"columns": columns, "metal": metal, "fingers": fingers,
            "activ": (snap(left + dx), snap(low + dy), snap(right + dx), snap(high + dy))}


def generate(layout, name):
    r = rules()
    cell = circuit(name)
    parts = {part: [cell.device(n) for n in names] for part, names in PARTS[name].items()}
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    half = r["Cnt_a"] / 2
    pitch = r.number("pin", "pitch")
    margin = r["Act_b"] / 2
    pad = pad_size()
    n_band = r.band("nmos")
    p_band = r.band("pmos")

    # series stacks; the first input's pin sits over its gate contact
    nmos = [d for d in parts["stack"] if d.kind.endswith("nmos")]
    pmos = [d for d in parts["stack"] if d.kind.endswith("pmos")]
    n_nets, n_gates = chain(nmos, "VSS")
    p_nets, p_gates = chain(pmos, "VDD")
    if n_gates != p_gates or n_nets[-1] != p_nets[-1]:
        raise GeneratorError("the NMOS and PMOS stacks must take their gates in one order onto one node")
    node = n_nets[-1]
    wn = common(nmos, "w", "NMOS stack")
    wp = common(pmos, "w", "PMOS stack")
    l = common(nmos + pmos, "l", "stack")
    for w, (low, high), kind in ((wn, n_band, "NMOS"), (wp, p_band, "PMOS")):
        if w > high - low + 1e-9:
            raise GeneratorError(f"the {kind} stack width {w:g} does not fit its band of {high - low:g}")
    end = r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"]
    first = end + l - pad / 2
    track = 1
    while pitch * track - first < margin - 1e-9:
        track += 1
    x0 = snap(pitch * track - first)
    stack_values = {"w": "", "l": f"{l:g}", "n": str(len(n_gates)), "gates": ",".join(n_gates),
                    "mode": "series"}
    n_stack = shifted(place(layout, top, "mos_stack", dict(stack_values, type="sg13_lv_nmos", w=f"{wn:g}",
                                                          contacts=f"VSS,{node}"), x0, n_band[0]).anchors,
                      x0, n_band[0])
    p_low = snap(p_band[1] - wp)
    p_stack = shifted(place(layout, top, "mos_stack", dict(stack_values, type="sg13_lv_pmos", w=f"{wp:g}",
                                                          contacts=f"VDD,{node}"), x0, p_low).anchors,
                      x0, p_low)
    gate_columns(canvas, n_stack, p_stack)

    # input pins over the gate contacts, pads turned away from the neighbouring gate
    mid_low = snap(max(high for _, high in n_stack["metal"].values()) + r["M1_b"])
    mid_high = snap(min(low for low, _ in p_stack["metal"].values()) - r["M1_b"])
    y_pin = snap((mid_low + mid_high) / 2)
    check_contact_row(y_pin, n_stack["activ"][3], p_stack["activ"][1])
    fingers = n_stack["fingers"]
    if len(fingers) != 2:
        raise GeneratorError("the pin scheme serves stacks of two gates")
    pins = []
    for k, (gate, left, right) in enumerate(fingers):
        x = snap(right - pad / 2) if k == 0 else snap(left + pad / 2)
        place(layout, top, "gate_contact", {"net": gate}, x, y_pin)
        pins.append((gate, x))
    for gate, x in pins:
        k = x / pitch
        if abs(k - round(k)) > 1e-6:
            raise GeneratorError(f"the contact of {gate} at x {x:g} is off the pin tracks")
        place(layout, top, "rail", {"name": gate, "track": str(round(k)), "span": f"{mid_low:g},{mid_high:g}"})

    # keeper beside the stacks, its node joined to theirs at both strips
    forward = parts["forward"]
    feedback = parts["feedback"]
    kn = [d for d in forward + feedback if d.kind.endswith("nmos")]
    kp = [d for d in forward + feedback if d.kind.endswith("pmos")]
    wkn = common(kn, "w", "keeper NMOS")
    wkp = common(kp, "w", "keeper PMOS")
    l_forward = common(forward, "l", "forward inverter")
    l_feedback = common(feedback, "l", "feedback inverter")
    inverse = forward[0].d
    x_keeper = snap(n_stack["activ"][2] + r["Act_b"])
    keeper = place(layout, top, "keeper", {"w_nmos": f"{wkn:g}", "w_pmos": f"{wkp:g}",
                                           "l_forward": f"{l_forward:g}", "l_feedback": f"{l_feedback:g}",
                                           "nets": f"{node},{inverse}"}, x_keeper, 0.0).anchors
    strap = snap(keeper["straps"][node] + x_keeper)
    stack_node = [x for net, x in n_stack["columns"] if net == node][0]
    strap_low = keeper["metal"]["nmos"][keeper["straps"][node]][0]
    strap_high = keeper["metal"]["pmos"][keeper["straps"][node]][1]
    for low, high in (n_stack["metal"][stack_node], p_stack["metal"][stack_node]):
        low, high = max(low, strap_low), min(high, strap_high)
        if high - low < r["M1_a"] - 1e-9:
            raise GeneratorError("the stack's node contacts lie beyond the keeper's strap")
        canvas.box("Metal1", stack_node - half, low, strap + half, high)

    # output inverter; its drain strap touches the output pin's track
    output = parts["output"]
    on = [d for d in output if d.kind.endswith("nmos")][0]
    op = [d for d in output if d.kind.endswith("pmos")][0]
    if on.g != node or op.g != node or on.d != op.d or on.l != op.l:
        raise GeneratorError("the output inverter must take the node and drive one output")
    out = on.d
    keeper_right = snap(x_keeper + keeper["length"])
    drain = end + on.l + r["Cnt_f"] + half
    reach = half + r.pin_width / 2
    x_output = snap(keeper_right + r["Act_b"])
    track = math.ceil((x_output + drain - reach) / pitch - 1e-9)
    x_output = snap(max(x_output, pitch * track - reach - drain))
    out_values = {"l": f"{on.l:g}", "n": "1", "gates": node, "mode": "series", "contacts": f"VSS,{out}"}
    n_out = shifted(place(layout, top, "mos_stack", dict(out_values, type="sg13_lv_nmos", w=f"{on.w:g}"),
                          x_output, n_band[0]).anchors, x_output, n_band[0])
    p_out_low = snap(p_band[1] - op.w)
    p_out = shifted(place(layout, top, "mos_stack", dict(out_values, type="sg13_lv_pmos", w=f"{op.w:g}",
                                                         contacts=f"VDD,{out}"), x_output, p_out_low).anchors,
                    x_output, p_out_low)
    gate_columns(canvas, n_out, p_out)

    # the forward gate's pad carries the node on to the output gate in GatPoly
    left, low, _, high = keeper["pads"][node]
    _, _, out_right = n_out["fingers"][0]
    if low - n_out["activ"][3] < r["Gat_d"] - 1e-9 or p_out["activ"][1] - high < r["Gat_d"] - 1e-9:
        raise GeneratorError("the GatPoly bar to the output gate comes too near the output's diffusion")
    canvas.box("GatPoly", left + x_keeper, low, out_right, high)

    # output pin beside or over the drain strap
    x_out = [x for net, x in n_out["columns"] if net == out][0]
    low = n_out["metal"][x_out][0]
    high = p_out["metal"][x_out][1]
    if abs(pitch * track - x_out) > reach + 1e-9:
        raise GeneratorError(f"the output pin's track {track} does not reach the drain at x {x_out:g}")
    canvas.box("Metal1", x_out - half, low, x_out + half, high)
    place(layout, top, "rail", {"name": out, "track": str(track), "span": f"{low:g},{high:g}"})

    # supply straps
    rails = {"VSS": r.number("rail", "vss"), "VDD": r.number("rail", "vdd")}
    supplies = [(x, n_stack["metal"][x]) for net, x in n_stack["columns"] if net == "VSS"]
    supplies += [(x, p_stack["metal"][x]) for net, x in p_stack["columns"] if net == "VDD"]
    supplies += [(x, n_out["metal"][x]) for net, x in n_out["columns"] if net == "VSS"]
    supplies += [(x, p_out["metal"][x]) for net, x in p_out["columns"] if net == "VDD"]
    x = snap(keeper["supply"] + x_keeper)
    supplies += [(x, keeper["metal"]["nmos"][keeper["supply"]]),
                 (x, keeper["metal"]["pmos"][keeper["supply"]])]
    for x, (low, high) in supplies:
        if high < r.height / 2:
            canvas.box("Metal1", x - half, rails["VSS"][0], x + half, high)
        else:
            canvas.box("Metal1", x - half, low, x + half, rails["VDD"][1])

    right = max(n_out["activ"][2], p_out["activ"][2]) + margin
    sites = math.ceil(right / r.site - 1e-9)
    if track > sites - 1:
        sites = track + 1
    template(layout, top, sites)
    return top


def gate_columns(canvas, nmos, pmos):
    r = rules()
    top = nmos["activ"][3] + r["Gat_c"]
    bottom = pmos["activ"][1] - r["Gat_c"]
    for (gate, left, right), (other, p_left, p_right) in zip(nmos["fingers"], pmos["fingers"]):
        if gate != other or abs(left - p_left) > 1e-6 or abs(right - p_right) > 1e-6:
            raise GeneratorError(f"gate {gate} does not line up across the strips")
        canvas.box("GatPoly", left, top, right, bottom)


def check_contact_row(y, n_high, p_low):
    r = rules()
    half = r["Cnt_a"] / 2
    if y - half - n_high < r["Cnt_e"] - 1e-9 or p_low - (y + half) < r["Cnt_e"] - 1e-9:
        raise GeneratorError(f"gate contacts at y {y:g} come too near the diffusion")
