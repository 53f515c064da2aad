import dataclasses
import itertools
import math
from pathlib import Path

import pya
import pytest

from plmuller.circuits import Device, cell
from plmuller.layouts import GENERATORS, GeneratorError, generate, mutex
from plmuller.rules import rules

ROOT = Path(__file__).resolve().parents[1]


def um(value):
    return int(round(value * 1000))


def with_devices(description, **changes):
    # the description with some devices changed, each by name to a dict of fields
    devices = tuple(dataclasses.replace(d, **changes.get(d.name, {})) for d in description.devices)
    return dataclasses.replace(description, devices=devices)


def tied():
    # the planned fault of the description: G2's output inverter takes g1b
    return with_devices(cell("mutex_1"), MN9={"g": "g1b"}, MP9={"g": "g1b"})


def draw(description):
    layout = pya.Layout()
    layout.dbu = 0.001
    drawn = mutex.draw(layout, description)
    drawn.top.flatten(-1, True)
    return layout, drawn


DRAWN = {}


def drawn_as(form):
    if form not in DRAWN:
        DRAWN[form] = draw(cell("mutex_1") if form == "described" else tied())
    return DRAWN[form]


def boxes(built, name):
    layout, drawn = built
    index = layout.find_layer(*rules().layer(name))
    if index is None:
        return []
    return [shape.bbox() for shape in drawn.top.shapes(index).each() if not shape.is_text()]


def region(built, name):
    return pya.Region([pya.Box(box) for box in boxes(built, name)])


def texts(built):
    layout, drawn = built
    index = layout.find_layer(*rules().layer("Metal1_text"))
    return [shape.text for shape in drawn.top.shapes(index).each() if shape.is_text()]


@pytest.fixture(scope="module", params=["described", "tied"])
def built(request):
    return drawn_as(request.param)


def test_registered():
    layout = pya.Layout()
    layout.dbu = 0.001
    assert GENERATORS["mutex_1"] is mutex.generate
    assert generate(layout, "mutex_1").name == "mutex_1"


def test_width_in_whole_sites(built):
    r = rules()
    _, drawn = built
    (boundary,) = boxes(built, "prBoundary")
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.height() == um(r.height)
    assert boundary.width() == um(r.site) * drawn.sites
    assert drawn.sites <= 16


def test_pins_keep_a_free_track_between_them(built):
    _, drawn = built
    tracks = sorted(track for track, _ in drawn.pins.values())
    assert len(tracks) == 4
    assert all(b - a >= 2 for a, b in zip(tracks, tracks[1:]))


def test_each_pin_keeps_a_via1_landing_clear_of_the_cells_metal2(built):
    # the router's Via1 with its Metal2 landing fits on at least one of each pin's via rows
    r = rules()
    _, drawn = built
    reach = r.number("pin", "landing", "length") / 2
    side = max(r["Mn_a"] / 2, r["V1_a"] / 2 + r["Mn_c"])
    for net, (track, (low, high)) in drawn.pins.items():
        x = r.number("pin", "pitch") * track
        free = [y for y in r.via_rows(low, high)
                if all(mutex.box_gap((x - side, y - reach, x + side, y + reach), row) >= r["Mn_b"] - 1e-9
                       for row in drawn.rows.values())]
        assert free, net


def test_metal2_keeps_half_a_site_from_the_sides(built):
    (boundary,) = boxes(built, "prBoundary")
    for box in boxes(built, "Metal2"):
        assert box.left >= um(rules().site / 2) and box.right <= boundary.right - um(rules().site / 2), box


# connectivity of the drawn poly, Metal1 and Metal2, joined by Cont and Via1

class Nodes:
    def __init__(self, built):
        self.layers = {name: list(region(built, name).merged().each()) for name in ("GatPoly", "Metal1", "Metal2")}
        self.parent = {}
        for cut, lower, upper in (("Cont", "GatPoly", "Metal1"), ("Via1", "Metal1", "Metal2")):
            for box in boxes(built, cut):
                hits = [(name, k) for name in (lower, upper) for k, polygon in enumerate(self.layers[name])
                        if not (pya.Region(polygon) & pya.Region(box)).is_empty()]
                for a, b in zip(hits, hits[1:]):
                    self.parent[self.find(a)] = self.find(b)

    def find(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def at(self, name, x, y):
        point = pya.Point(um(x), um(y))
        found = [k for k, polygon in enumerate(self.layers[name]) if polygon.inside(point)]
        assert len(found) == 1, (name, x, y)
        return self.find((name, found[0]))


def device_terminals(built, description):
    # each device's gate on its finger's poly and its drain and source on their contact column,
    # at the height of the column's Metal1 pad, from the floorplan that the generator reports
    _, drawn = built
    devices = {device.name: device for device in description.devices}
    nodes = Nodes(built)
    found = []
    for finger in drawn.fingers:
        for name, side in zip(finger.devices, ("n", "p")):
            device = devices[name]
            _, low, _, high = drawn.columns[finger.columns[0]].metal[side]
            y = (low + high) / 2
            found.append((name, "g", nodes.at("GatPoly", finger.centre, y)))
            for k in finger.columns:
                column = drawn.columns[k]
                term = "d" if column.nets[side] == device.d else "s"
                _, low, _, high = column.metal[side]
                found.append((name, term, nodes.at("Metal1", column.x, (low + high) / 2)))
    return found


@pytest.mark.parametrize("form", ["described", "tied"])
def test_drawn_connectivity_follows_the_nets(form):
    built = drawn_as(form)
    description = cell("mutex_1") if form == "described" else tied()
    devices = {device.name: device for device in description.devices}
    terms = device_terminals(built, description)
    assert len(terms) == 3 * len(devices)
    for (a, ta, node_a), (b, tb, node_b) in itertools.combinations(terms, 2):
        same = getattr(devices[a], ta) == getattr(devices[b], tb)
        assert (node_a == node_b) == same, (a, ta, b, tb)


def test_tied_grants_put_g2s_output_gate_on_g1b():
    # the planned fault of the description moves one gate, and the drawing follows it: the gate
    # of G2's output inverter reaches g1b's drain strap, and g2b no longer leaves its strap
    for form, net in (("described", "g2b"), ("tied", "g1b")):
        built = drawn_as(form)
        description = cell("mutex_1") if form == "described" else tied()
        terms = {(name, term): node for name, term, node in device_terminals(built, description)}
        assert terms[("MN9", "g")] == terms[("MN5" if net == "g1b" else "MN8", "d")], form
        assert terms[("MN9", "g")] != terms[("MN8" if net == "g1b" else "MN5", "d")], form
    assert "g2b" in drawn_as("described")[1].rows
    assert "g2b" not in drawn_as("tied")[1].rows


def test_each_transistor_has_its_described_width():
    built = drawn_as("described")
    gates = region(built, "GatPoly") & region(built, "Activ")
    widths = sorted(polygon.bbox().height() for polygon in gates.each())
    assert widths == sorted(um(device.w) for device in cell("mutex_1").devices)


# descriptions and inputs that the generator refuses

@pytest.mark.parametrize("changes, refused", [
    ({"MN9": {"g": "g1b"}}, "no order of MP6, MP9 twins"),
    ({"MN5": {"w": 0.36}}, r"the NMOS strip of MN8 draws one size, not \[0.3, 0.36\]"),
    ({"MP8": {"w": 0.40}}, r"the PMOS strip of MP8 draws one size"),
    ({"MN5": {"l": 0.26}}, "gate length draws one size"),
    ({"MN5": {"kind": "sg13_lv_pmos"}}, "MN5 is drawn as sg13_lv_nmos"),
    ({"MN5": {"s": "g2b"}}, "share no diffusion from g2b"),
    ({"MN4": {"d": "f9"}, "MP4": {"d": "f9"}, "MN5": {"g": "f9"}, "MP5": {"g": "f9"}},
     "the net f9 joins several places and has no route"),
    ({"MN6": {"g": "g2b"}, "MP6": {"g": "g2b"}, "MN9": {"g": "g1b"}, "MP9": {"g": "g1b"}},
     "the gate of MN9 finds no free place"),
])
def test_refuses_a_description_it_cannot_draw(changes, refused):
    with pytest.raises(GeneratorError, match=refused):
        draw(with_devices(cell("mutex_1"), **changes))


def test_refuses_a_missing_or_extra_device():
    description = cell("mutex_1")
    with pytest.raises(GeneratorError, match="has no device MP9"):
        draw(dataclasses.replace(description, devices=tuple(d for d in description.devices if d.name != "MP9")))
    extra = dataclasses.replace(description.devices[0], name="MN10")
    with pytest.raises(GeneratorError, match="MN10 have no place"):
        draw(dataclasses.replace(description, devices=description.devices + (extra,)))


def test_refuses_a_port_without_a_pin(monkeypatch):
    monkeypatch.setattr(mutex, "PINS", {k: v for k, v in mutex.PINS.items() if k != "R2"})
    with pytest.raises(GeneratorError, match="the port R2 has no pin track"):
        draw(cell("mutex_1"))


def test_refuses_a_pin_track_off_its_strap(monkeypatch):
    monkeypatch.setattr(mutex, "PINS", dict(mutex.PINS, G2=(7, "nmos")))
    with pytest.raises(GeneratorError, match="the pin track of G2 misses its drain strap"):
        draw(cell("mutex_1"))


def test_refuses_metal2_rows_of_two_nets_that_meet():
    # rows of one net may overlap; another net's row may come as near as touching, not closer
    layout = pya.Layout()
    layout.dbu = 0.001
    sheet = mutex.Sheet(layout, layout.create_cell("t"))
    drawn = mutex.Drawn(None, 16, [], [])
    mutex.metal2(sheet, drawn, "g1b", [1.0, 2.0], 1.80)
    mutex.metal2(sheet, drawn, "g1b gates", [1.5, 3.0], 1.80)
    mutex.metal2(sheet, drawn, "g2b", [3.295, 4.0], 1.80)
    mutex.metal2(sheet, drawn, "f2", [0.0, 2.5], 2.005)
    with pytest.raises(GeneratorError, match="the Metal2 rows of g2b and n1 meet"):
        mutex.metal2(sheet, drawn, "n1", [3.5, 4.0], 1.80)
    with pytest.raises(GeneratorError, match="the Metal2 rows of g1b and n2 meet"):
        mutex.metal2(sheet, drawn, "n2", [0.0, 0.8], 2.0)
    with pytest.raises(GeneratorError, match="has 1 via"):
        mutex.metal2(sheet, drawn, "f1", [0.0], 2.60)


@pytest.mark.parametrize("layer, space", [("Metal1", "M1_b"), ("GatPoly", "Gat_b")])
def test_sheet_keeps_other_nets_at_their_space(layer, space):
    r = rules()
    layout = pya.Layout()
    layout.dbu = 0.001
    sheet = mutex.Sheet(layout, layout.create_cell("t"))
    sheet.box(layer, "a", (0.0, 0.0, 1.0, 0.2))
    gap = r[space]
    assert sheet.near("b", (0.0, 0.2 + gap, 1.0, 0.4 + gap), layer) is None
    assert sheet.near("b", (0.0, 0.195 + gap, 1.0, 0.4 + gap), layer) == "a"
    assert sheet.near("a", (0.0, 0.1, 1.0, 0.3), layer) is None
    # diagonal neighbours count by their corners
    corner = gap / math.sqrt(2)
    assert sheet.near("b", (1.0 + corner + 0.005, 0.2 + corner + 0.005, 2.0, 1.0), layer) is None
    assert sheet.near("b", (1.0 + corner - 0.005, 0.2 + corner - 0.005, 2.0, 1.0), layer) == "a"
    with pytest.raises(GeneratorError, match="comes too near a"):
        sheet.box(layer, "b", (0.0, 0.195 + gap, 1.0, 0.4 + gap))


@pytest.mark.parametrize("metal, how, span", [
    ((0.0, 0.61, 0.16, 1.21), "nmos", (0.61, 1.405)),
    ((0.0, 0.695, 0.16, 1.21), "nmos", (0.695, 1.405)),
    ((0.0, 0.70, 0.16, 1.21), "nmos", (0.70, 1.825)),
    ((0.0, 2.525, 0.16, 3.125), "pmos", (2.375, 3.125)),
    ((0.0, 2.525, 0.16, 3.085), "pmos", (2.375, 3.085)),
    ((0.0, 2.525, 0.16, 3.08), "pmos", (1.955, 3.08)),
])
def test_pin_span_holds_two_via_rows(metal, how, span):
    assert mutex.pin_span(metal, how) == span


def device(name, d, g, s, kind="sg13_lv_pmos"):
    return Device(name, kind, d, g, s, 0.42, 0.13)


def test_twins_choose_the_pmos_order_that_lines_up_the_drains():
    nmos = [device("MN6", "G1", "g1b", "VSS", "sg13_lv_nmos"), device("MN9", "G2", "g1b", "VSS", "sg13_lv_nmos")]
    _, n_nets = mutex.chain(nmos, "G1")
    first, second = device("MP6", "G1", "g1b", "VDD"), device("MP9", "G2", "g1b", "VDD")
    for pmos in ([first, second], [second, first]):
        order, nets = mutex.twins(nmos, n_nets, pmos)
        assert [p.name for p in order] == ["MP6", "MP9"]
        assert nets == ["G1", "VDD", "G2"]


def test_chain_follows_the_shared_diffusion_from_its_left_net():
    devices = [device("MN1", "x1", "R1", "VSS"), device("MN0", "n1", "n2", "x1")]
    order, nets = mutex.chain(devices, "n1")
    assert [d.name for d in order] == ["MN0", "MN1"]
    assert nets == ["n1", "x1", "VSS"]
    with pytest.raises(GeneratorError, match="share no diffusion from n2"):
        mutex.chain(devices, "n2")


@pytest.mark.built
def test_the_built_gds_is_what_the_generator_draws():
    built = drawn_as("described")
    layout = pya.Layout()
    layout.read(str(ROOT / "build" / "gds" / "mutex_1.gds"))
    top = layout.cell("mutex_1")
    assert top is not None
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Metal1_pin"):
        index = layout.find_layer(*rules().layer(name))
        written = pya.Region(top.begin_shapes_rec(index)) if index is not None else pya.Region()
        assert (written ^ region(built, name)).is_empty(), name


@pytest.mark.parametrize("flip", [False, True])
def test_gate_row_drops_onto_the_nearest_stub_that_passes_it(flip):
    # n1's gate row at 2.13 joins the contact at x 2.6 to the stub at 3.0, not the one at 1.0,
    # nor the nearer one at 2.5 that stops short of the row
    layout = pya.Layout()
    layout.dbu = 0.001
    sheet = mutex.Sheet(layout, layout.create_cell("t"))
    drawn = mutex.Drawn(None, 16, [], [])
    stubs = [(0, 1.0, (0.92, 0.8, 1.08, 2.7)), (1, 3.0, (2.92, 0.8, 3.08, 2.7)), (2, 2.5, (2.42, 0.8, 2.58, 2.2))]
    if flip:
        stubs.reverse()
    mutex.rows(sheet, drawn, "n1", stubs, [2.6])
    assert ("n1", 3.0, 2.13) in drawn.vias
    assert ("n1", 1.0, 2.13) not in drawn.vias and ("n1", 2.5, 2.13) not in drawn.vias


def test_gate_row_with_no_stub_through_it_fails():
    layout = pya.Layout()
    layout.dbu = 0.001
    sheet = mutex.Sheet(layout, layout.create_cell("t"))
    drawn = mutex.Drawn(None, 16, [], [])
    with pytest.raises(GeneratorError, match="no contact column of n1 passes its gate row at y 2.13"):
        mutex.rows(sheet, drawn, "n1", [(0, 1.0, (0.92, 0.8, 1.08, 2.2)), (1, 3.0, (2.92, 2.10, 3.08, 2.7))], [2.6])
