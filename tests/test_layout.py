import math

import pya
import pytest

from plmuller.circuits import cell
from plmuller.layouts import GENERATORS, generate
from plmuller.rules import rules

PINS = [(name, pin) for name in GENERATORS for pin in cell(name).ports]


def um(value):
    return int(round(value * 1000))


DRAWN = {}


def drawn(name):
    if name not in DRAWN:
        layout = pya.Layout()
        layout.dbu = 0.001
        top = generate(layout, name)
        top.flatten(-1, True)
        DRAWN[name] = layout, top
    return DRAWN[name]


@pytest.fixture(scope="module", params=sorted(GENERATORS))
def built(request):
    return drawn(request.param)


def boxes(built, name):
    layout, top = built
    index = layout.find_layer(*rules().layer(name))
    if index is None:
        return []
    return [shape.bbox() for shape in top.shapes(index).each() if not shape.is_text()]


def region(built, name):
    return pya.Region([pya.Box(box) for box in boxes(built, name)])


def texts(built):
    layout, top = built
    index = layout.find_layer(*rules().layer("Metal1_text"))
    return [shape.text for shape in top.shapes(index).each() if shape.is_text()]


@pytest.fixture(scope="module")
def width(built):
    (boundary,) = boxes(built, "prBoundary")
    return boundary.right


def test_boundary(built):
    r = rules()
    (boundary,) = boxes(built, "prBoundary")
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.height() == um(3.78) == um(r.height)
    assert boundary.width() % um(r.site) == 0
    assert boundary.width() >= 2 * um(r.site)


@pytest.mark.parametrize("name", ["VSS", "VDD"])
def test_rails(built, width, name):
    low, high = rules().number("rail", name.lower())
    rail = pya.Box(0, um(low), width, um(high))
    assert rail in boxes(built, "Metal1_pin")
    assert (region(built, "Metal1") & pya.Region(rail)).area() == rail.area()
    (label,) = [text for text in texts(built) if text.string == name]
    assert rail.contains(label.trans.disp)


@pytest.mark.parametrize("cell_name, name", PINS)
def test_pin_bars(cell_name, name):
    built = drawn(cell_name)
    (boundary,) = boxes(built, "prBoundary")
    width = boundary.right
    r = rules()
    pitch = r.number("pin", "via_pitch")
    half = r.number("pin", "landing", "length") / 2
    sites = width // um(r.site)

    (label,) = [text for text in texts(built) if text.string == name]
    (bar,) = [box for box in boxes(built, "Metal1_pin") if box.contains(label.trans.disp)]
    assert (region(built, "Metal1") & pya.Region(bar)).area() == bar.area()

    k, rest = divmod(bar.center().x, um(r.number("pin", "pitch")))
    assert rest == 0 and 1 <= k <= sites - 1
    assert bar.width() >= um(r.pin_width)
    assert bar.height() >= um(r.pin_least_length)

    low, high = bar.bottom / 1000, bar.top / 1000
    rows = [j for j in range(math.floor(low / pitch), math.ceil(high / pitch) + 1)
            if low - 1e-9 <= pitch * j - half and pitch * j + half <= high + 1e-9]
    assert len(rows) >= 2


def test_pin_names(built):
    layout, top = built
    assert sorted(text.string for text in texts(built)) == sorted(cell(top.name).pins)


def test_diffusion_in_the_bands(built):
    r = rules()
    gates = region(built, "GatPoly")
    transistors = region(built, "Activ").merged().interacting(gates)
    assert transistors.count() > 0
    bands = [tuple(um(y) for y in r.band(kind)) for kind in ("nmos", "pmos")]
    for polygon in transistors.each():
        box = polygon.bbox()
        assert any(low <= box.bottom and box.top <= high for low, high in bands), box


def test_diffusion_is_ties_or_transistors(built, width):
    r = rules()
    ties = [pya.Box(0, um(low), width, um(high))
            for low, high in (r.number("tie", "substrate_activ"), r.number("tie", "well_activ"))]
    activ = region(built, "Activ").merged()
    gates = region(built, "GatPoly")
    strips = [polygon.bbox() for polygon in activ.not_interacting(gates).each()]
    assert sorted(strips, key=lambda box: box.bottom) == ties


def test_gate_ends_clear_the_ties(built):
    r = rules()
    clear = r["Gat_d"]
    bottom = r.number("tie", "substrate_activ")[1] + clear
    top = r.number("tie", "well_activ")[0] - clear
    for box in boxes(built, "GatPoly"):
        assert box.bottom >= um(bottom) and box.top <= um(top), box


def test_shapes_within_the_sides(built, width):
    layout, top = built
    outside = {rules().layer(name) for name in ("NWell", "pSD")}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in outside:
            continue
        for shape in top.shapes(index).each():
            box = shape.bbox()
            assert 0 <= box.left and box.right <= width, (info.to_s(), box)


def test_metal2_only_inside_the_cell(built, width):
    # c2r_1 joins its footer and its RESET_B pads on Metal2; no Metal2 may reach a side
    for box in boxes(built, "Metal2"):
        assert box.left >= um(0.24) and box.right <= width - um(0.24), box
