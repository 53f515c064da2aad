import dataclasses
import math

import pya
import pytest

from plmuller.circuits import cell
from plmuller.circuits.celement import asymmetric, conventional, output_keeper, resettable
from plmuller.layouts import GENERATORS, GeneratorError, celement as generator, generate
from plmuller.pcell.geometry import contact_rows
from plmuller.rules import rules

PINS = [(name, pin) for name in GENERATORS for pin in cell(name).ports]


def um(value):
    return int(round(value * 1000))


DRAWN = {}
SIZES = {"c2_1": generator.sizes, "c2r_1": generator.reset_sizes, "c2asym_1": generator.asymmetric_sizes}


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


# the C-elements, each with a node s and an output inverter on its own
@pytest.fixture(scope="module", params=sorted(generator.CELLS))
def element(request):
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


def transistor_diffusions(built, kind):
    # the Activ polygons under a gate in the band of kind, left to right
    gates = region(built, "GatPoly")
    low, high = (um(y) for y in rules().band(kind))
    found = [polygon.bbox() for polygon in region(built, "Activ").merged().interacting(gates).each()
             if low <= polygon.bbox().bottom and polygon.bbox().top <= high]
    return sorted(found, key=lambda box: box.left)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_output_diffusion_has_its_own_widths(element, kind):
    layout, top = element
    devices = [d for d in cell(top.name).devices if d.kind.endswith(kind)]
    (output,) = {d.w for d in devices if d.g == "s"}
    (width,) = {d.w for d in devices if d.g != "s"}
    *strips, last = transistor_diffusions(element, kind)
    assert strips
    assert last.height() == um(output)
    assert {box.height() for box in strips} == {um(width)}
    assert min(last.left - box.right for box in strips) >= um(rules()["Act_b"])


def test_the_jumper_crosses_no_activ(element):
    layout, top = element
    activ = region(element, "Activ").merged()
    poly = region(element, "GatPoly").merged()
    gates = poly & activ
    assert gates.count() == len(cell(top.name).devices)

    # the jumper is the poly left when each gate's whole column is taken away: its column from
    # row n to row p with its pads and its bar over to the output gate
    (boundary,) = boxes(element, "prBoundary")
    columns = pya.Region([pya.Box(gate.bbox().left, boundary.bottom, gate.bbox().right, boundary.top)
                          for gate in gates.each()])
    jumper = max((poly - columns).each(), key=lambda polygon: polygon.bbox().height())
    found = SIZES[top.name](cell(top.name))
    row = generator.metal_rows(found.nmos, found.pmos)
    assert jumper.bbox().height() >= um(row["p"] - row["n"])
    assert (pya.Region(jumper) & activ).is_empty()
    (output,) = [box for box in transistor_diffusions(element, "nmos")][-1:]
    assert jumper.bbox().right >= output.left


def test_the_output_pin_joins_both_drains(element):
    layout, top = element
    (label,) = [text for text in texts(element) if text.string == "Q"]
    (bar,) = [box for box in boxes(element, "Metal1_pin") if box.contains(label.trans.disp)]
    metal = region(element, "Metal1").merged()
    (net,) = [polygon for polygon in metal.each() if polygon.bbox().contains(label.trans.disp)
              and pya.Region(polygon).interacting(pya.Region(bar)).count()]
    for kind in ("nmos", "pmos"):
        last = transistor_diffusions(element, kind)[-1]
        contacts = pya.Region(boxes(element, "Cont")) & pya.Region(last)
        drain = max(contacts.each(), key=lambda polygon: polygon.bbox().left)
        assert not (pya.Region(drain) & pya.Region(net)).is_empty(), kind


# descriptions that the generator must refuse, each from sizes() before any drawing

def static(stack=(0.30, 0.44), output=(0.86, 0.95), branch=None):
    return conventional("c2_1", stack=stack, branch=branch, output=output)


def reset(stack=(0.30, 0.44), output=(0.86, 0.95)):
    return resettable("c2r_1", stack=stack, footers=2, presets=1, output=output)


def asym(stack=(0.30, 0.30), output=(0.86, 0.95)):
    return asymmetric("c2asym_1", stack=stack, output=output)


@pytest.mark.parametrize("check, form", [(generator.sizes, static), (generator.reset_sizes, reset),
                                         (generator.asymmetric_sizes, asym)])
@pytest.mark.parametrize("output, refused", [
    ((0.96, 1.24), None),
    ((0.96, 1.245), "the output PMOS width 1.245 does not fit its band"),
    ((0.965, 1.10), "the output NMOS width 0.965 does not fit its band"),
    ((0.30, 0.30), None),
    ((0.295, 0.30), "the output NMOS width 0.295 is below the least contacted width"),
    ((0.30, 0.295), "the output PMOS width 0.295 is below the least contacted width"),
    ((0.962, 1.10), "not on the 0.005 um grid"),
])
def test_sizes_refuse_an_output_it_cannot_draw(check, form, output, refused):
    description = form(output=output)
    if refused is None:
        assert check(description).output == output
        return
    with pytest.raises(GeneratorError, match=refused):
        check(description)


def test_sizes_give_the_strips_and_the_output_apart():
    found = generator.sizes(static(stack=(0.36, 0.40), output=(0.74, 1.12)))
    assert (found.nmos, found.pmos, found.length, found.output) == (0.36, 0.40, 0.13, (0.74, 1.12))
    found = generator.reset_sizes(reset(stack=(0.30, 0.30), output=(0.50, 0.70)))
    assert (found.nmos, found.pmos, found.output) == (0.30, 0.30, (0.50, 0.70))
    found = generator.asymmetric_sizes(asym(stack=(0.36, 0.40), output=(0.74, 1.12)))
    assert (found.nmos, found.pmos, found.length, found.output) == (0.36, 0.40, 0.13, (0.74, 1.12))


def test_resettable_output_defaults_to_the_stack():
    found = generator.reset_sizes(resettable("c2r_1", stack=(0.30, 0.36), footers=2, presets=1))
    assert found.output == (0.30, 0.36)


@pytest.mark.parametrize("description, refused", [
    (static(branch=(0.30, 0.60)), "the PMOS strip draws one width"),
    (static(branch=(0.36, 0.44)), "the NMOS strip draws one width"),
    (output_keeper("c2_1", (0.30, 0.44), (0.30, 2, 1), (0.96, 1.10)), "not the static C-element"),
    (reset(), "not the static C-element"),
])
def test_sizes_refuse_other_descriptions(description, refused):
    with pytest.raises(GeneratorError, match=refused):
        generator.sizes(description)


def test_reset_sizes_refuse_a_static_description():
    with pytest.raises(GeneratorError, match="not the resettable C-element"):
        generator.reset_sizes(static())


def with_devices(description, **changes):
    # the description with some devices changed, each by name to a dict of fields
    devices = tuple(dataclasses.replace(d, **changes.get(d.name, {})) for d in description.devices)
    return dataclasses.replace(description, devices=devices)


@pytest.mark.parametrize("description, refused", [
    (static(), "not the asymmetric C-element"),
    (reset(), "not the asymmetric C-element"),
    (with_devices(asym(), MN1={"w": 0.36}), "the NMOS strip draws one width"),
    (with_devices(asym(), MP2={"w": 0.36}), "the PMOS strip draws one width"),
    (with_devices(asym(), MN0={"g": "Q"}, MN2={"g": "B"}), r"gated by \['Q'\]"),
    (with_devices(asym(), MN1={"s": "VSS"}), r"gated by \['A', 'B'\]"),
    (with_devices(asym(), MN0={"g": "A"}), "not the asymmetric C-element"),
    (with_devices(asym(), MP2={"g": "B"}), "not the asymmetric C-element"),
    (with_devices(asym(), MN0={"l": 0.26}), "the NMOS strip draws one length"),
])
def test_asymmetric_sizes_refuse_other_descriptions(description, refused):
    with pytest.raises(GeneratorError, match=refused):
        generator.asymmetric_sizes(description)


def test_static_sizes_refuse_an_asymmetric_description():
    with pytest.raises(GeneratorError, match="not the static C-element"):
        generator.sizes(asym())


def swapped(description):
    # the plus and common inputs exchanged at every gate
    exchange = {"A": "B", "B": "A"}
    return with_devices(description, **{d.name: {"g": exchange[d.g]} for d in description.devices
                                        if d.g in exchange})


def test_asymmetric_inputs_follow_the_description():
    assert generator.asymmetric_inputs(cell("c2asym_1")) == ("A", "B")
    assert generator.asymmetric_inputs(swapped(cell("c2asym_1"))) == ("B", "A")


def test_sizes_refuse_an_output_of_another_length():
    description = static()
    devices = tuple(dataclasses.replace(d, l=0.26) if d.name == "MN5" else d for d in description.devices)
    with pytest.raises(GeneratorError, match="share one gate length"):
        generator.sizes(dataclasses.replace(description, devices=devices))


def sites(name):
    (boundary,) = boxes(drawn(name), "prBoundary")
    return boundary.width() // um(rules().site)


def test_asymmetric_is_narrower_than_c2_1():
    assert sites("c2asym_1") <= 10
    assert sites("c2asym_1") < sites("c2_1")


@pytest.mark.parametrize("name", ["A", "B"])
def test_asymmetric_inputs_on_the_pin_tracks_of_c2_1(name):
    def track(cell_name):
        built = drawn(cell_name)
        (label,) = [text for text in texts(built) if text.string == name]
        (bar,) = [box for box in boxes(built, "Metal1_pin") if box.contains(label.trans.disp)]
        return bar.center().x / um(rules().number("pin", "pitch"))
    assert track("c2asym_1") == track("c2_1") == generator.PIN_TRACKS[name]


def nmos_gates(built):
    # the NMOS gate areas, left to right
    high = um(rules().band("nmos")[1])
    gates = region(built, "GatPoly") & region(built, "Activ")
    return sorted((gate.bbox() for gate in gates.each() if gate.bbox().top <= high), key=lambda box: box.left)


def gates_of_pin(built, name):
    # the NMOS gates whose poly the Metal1 of pin name reaches through a gate contact
    (label,) = [text for text in texts(built) if text.string == name]
    (net,) = [polygon for polygon in region(built, "Metal1").merged().each() if polygon.inside(label.trans.disp)]
    contacts = (region(built, "Cont") & pya.Region(net)) - region(built, "Activ")
    poly = region(built, "GatPoly").merged().interacting(contacts)
    return [k for k, gate in enumerate(nmos_gates(built)) if poly.interacting(pya.Region(gate)).count()]


def draw_description(description):
    layout = pya.Layout()
    layout.dbu = 0.001
    found = generator.asymmetric_sizes(description)
    top = generator.draw_asymmetric(layout, description.name, found, generator.asymmetric_inputs(description))
    top.flatten(-1, True)
    return layout, top


@pytest.mark.parametrize("exchanged", [False, True])
def test_asymmetric_gate_nets_follow_the_description(exchanged):
    # the plus input gates the first finger and the common input the third, next to the jumper
    description = swapped(cell("c2asym_1")) if exchanged else cell("c2asym_1")
    built = draw_description(description)
    plus, common = ("B", "A") if exchanged else ("A", "B")
    assert len(nmos_gates(built)) == 4
    assert gates_of_pin(built, plus) == [0]
    assert gates_of_pin(built, common) == [2]
    assert gates_of_pin(built, "Q") == [1]


def supply_ends(output):
    # the inner Metal1 ends of the output's supply columns, as the mos_stack PCell draws them
    r = rules()
    landing = r["Cnt_a"] / 2 + r["M1_c1"]
    n_low = r.band("nmos")[0]
    p_high = r.band("pmos")[1]
    return (contact_rows(n_low, n_low + output[0])[-1] + landing,
            contact_rows(p_high - output[1], p_high)[0] - landing)


@pytest.mark.parametrize("past, refused", [
    (None, None),
    ("pmos", "the output PMOS of 1.24 brings its supply column within M1_b of the Q row"),
    ("nmos", "the output NMOS of 0.96 brings its supply column within M1_b of the Q row"),
])
def test_sizes_refuse_a_supply_column_on_the_q_row(monkeypatch, past, refused):
    # the Q row moved to each limit that the output's supply columns set, and one grid step past
    r = rules()
    output = (0.96, 1.24)
    clear = r["M1_a"] / 2 + r["M1_b"]
    n_end, p_end = supply_ends(output)
    rows = generator.metal_rows(0.30, 0.44)
    q = {None: round(p_end - clear, 3), "pmos": round(p_end - clear + r.grid, 3),
         "nmos": round(n_end + clear - r.grid, 3)}[past]
    monkeypatch.setattr(generator, "metal_rows", lambda wn, wp: dict(rows, Q=q))
    if refused is None:
        generator.sizes(static(output=output))
        return
    with pytest.raises(GeneratorError, match=refused):
        generator.sizes(static(output=output))


def test_beside_and_least_x():
    r = rules()
    space = r["Gat_b"]
    assert generator.beside(space, space) is None
    assert generator.beside(space - r.grid, space) > 0
    assert generator.beside(0.0, space) == space
    assert generator.beside(-1.0, space) == space
    near = ((0.0, 0.0, 1.0, 1.0), 0.18)
    far = ((0.0, 0.0, 1.2, 1.0), 0.07)
    clear = ((0.0, 3.0, 5.0, 4.0), 0.18)
    assert generator.least_x(0.5, 0.8, [near, far, clear]) == 1.27
    assert generator.least_x(0.5, 0.8, [clear, far, near]) == 1.27
    assert generator.least_x(0.5, 0.8, [clear]) == -math.inf
    assert generator.least_x(0.5, 0.8, [((0.0, 0.0, 1.0, 1.0), 0.40), far]) == 1.4
