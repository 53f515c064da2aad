import os
import subprocess
import sys
from pathlib import Path

import pya
import pytest

from plmuller.circuits import Cell, cell
from plmuller.layouts import generate
from plmuller.rules import read_table
from plmuller.views.lef import LefError, antennas, render_lef

ROOT = Path(__file__).resolve().parents[1]
LAYERS = read_table()["layers"]
TINY = Cell(name="tiny", inputs=("A",), outputs=(), devices=(), node="", table=())
LABELS = {"VSS": (480, 0), "VDD": (480, 3780), "A": (480, 1680)}

# A's gate: a poly pad under A's Metal1 with one Cont, its strip 0.13 by 0.5 over Activ
GATE = [("GatPoly", (380, 1580, 580, 1780)), ("Cont", (400, 1600, 560, 1760)),
        ("GatPoly", (415, 500, 545, 1580)), ("Activ", (200, 600, 760, 1100))]

# an output Y whose two Conts land on one drain of 0.4 by 0.6 below a poly strip
OUTPUT = Cell(name="tiny", inputs=("A",), outputs=("Y",), devices=(), node="", table=())
DRAIN = [("Metal1", (1100, 400, 1300, 3000)), ("Metal1_pin", (1100, 400, 1300, 3000)),
         ("Activ", (1000, 500, 1400, 1500)), ("GatPoly", (950, 1100, 1450, 1230)),
         ("Cont", (1120, 600, 1280, 760)), ("Cont", (1120, 900, 1280, 1060))]


def draw(folder, width=960, boundary=True, labels=LABELS, gate=GATE, extra=()):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")

    def put(layer, *box):
        shape = box[0] if isinstance(box[0], pya.Polygon) else pya.Box(*box)
        top.shapes(layout.layer(*LAYERS[layer])).insert(shape)

    if boundary:
        put("prBoundary", 0, 0, width, 3780)
    for rail in ((0, -220, width, 220), (0, 3560, width, 4000)):
        put("Metal1", *rail)
        put("Metal1_pin", *rail)
    put("Metal1", 150, 2500, 410, 3560)
    put("Metal1", 375, 1260, 585, 2100)
    put("Metal1_pin", 375, 1260, 585, 2100)
    put("Metal1", 700, 600, 900, 1200)
    for layer, shape in list(gate) + list(extra):
        put(layer, *(shape if isinstance(shape, tuple) else (shape,)))
    for name, (x, y) in labels.items():
        top.shapes(layout.layer(*LAYERS["Metal1_text"])).insert(pya.Text(name, x, y))

    path = folder / "tiny.gds"
    layout.write(str(path))
    return path


def block(text, start, end):
    lines = text.splitlines()
    first = lines.index(start)
    return lines[first:lines.index(end, first) + 1]


def rects(lines):
    return [line.strip() for line in lines if line.strip().startswith("RECT")]


def test_pins_obstructions_and_size(tmp_path):
    text = render_lef(TINY, draw(tmp_path))
    assert text.splitlines()[0] == "# written by python -m plmuller.views tiny"
    assert "  SIZE 0.96 BY 3.78 ;" in text
    assert "  SITE CoreSite ;" in text
    pin = block(text, "  PIN A", "  END A")
    assert "    DIRECTION INPUT ;" in pin
    assert pin[3:5] == ["    ANTENNAMODEL OXIDE1 ;", "      ANTENNAGATEAREA 0.065 LAYER Metal1 ;"]
    assert rects(pin) == ["RECT 0.375 1.26 0.585 2.1 ;"]
    power = block(text, "  PIN VDD", "  END VDD")
    assert "    USE POWER ;" in power and "    SHAPE ABUTMENT ;" in power
    assert rects(power) == ["RECT 0 3.56 0.96 4 ;", "RECT 0.15 2.5 0.41 3.56 ;"]
    ground = block(text, "  PIN VSS", "  END VSS")
    assert "    USE GROUND ;" in ground and "        RECT 0 -0.22 0.96 0.22 ;" in ground
    assert block(text, "  OBS", "  END") == [
        "  OBS", "    LAYER Metal1 ;", "      RECT 0.7 0.6 0.9 1.2 ;", "  END"]


@pytest.mark.parametrize("change, message", [
    (dict(boundary=False), "no prBoundary"),
    (dict(width=1000), "not whole CoreSite sites"),
    (dict(labels={**LABELS, "A": (800, 900)}), "label A at \\(0.8, 0.9\\) is on no Metal1 pin shape"),
    (dict(labels={**LABELS, "Z": (480, 1300)}), "label Z is not a pin of tiny"),
    (dict(labels={"VSS": (480, 0), "VDD": (480, 3780)}), "pin A of tiny has no Metal1 label"),
])
def test_drawing_errors(tmp_path, change, message):
    with pytest.raises(LefError, match=message):
        render_lef(TINY, draw(tmp_path, **change))


def test_command_without_gds_fails(tmp_path):
    env = dict(os.environ, HOME=str(tmp_path), PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "plmuller.views", "c2_1", "--only", "lef"],
                         cwd=tmp_path, env=env, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.splitlines() == ["no build/gds/c2_1.gds to write the LEF of c2_1 from"]


def figure(text, pin):
    lines = [line.split() for line in block(text, f"  PIN {pin}", f"  END {pin}")]
    found = [words[1] for words in lines if words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA")]
    assert len(found) == 1, f"pin {pin} has {len(found)} antenna figures"
    return float(found[0])


def test_unconnected_gate_does_not_count(tmp_path):
    loose = [("GatPoly", (620, 500, 750, 1200))]
    assert figure(render_lef(TINY, draw(tmp_path, extra=loose)), "A") == 0.065


def test_gate_reached_over_metal2(tmp_path):
    # Via1 from A's Metal1 to Metal2, and on to a second Metal1 with a Cont on a second gate
    far = [("Via1", (385, 1900, 575, 2090)), ("Metal2", (300, 1850, 1300, 2150)),
           ("Via1", (1100, 1900, 1290, 2090)), ("Metal1", (1050, 1800, 1350, 2200)),
           ("Cont", (1120, 1900, 1280, 2060)), ("GatPoly", (1080, 1860, 1320, 2100)),
           ("GatPoly", (1135, 500, 1265, 1860)), ("Activ", (1000, 600, 1400, 1100))]
    assert figure(render_lef(TINY, draw(tmp_path, width=1440, extra=far)), "A") == 0.13


def test_shared_drain_counts_once(tmp_path):
    text = render_lef(OUTPUT, draw(tmp_path, width=1440, labels={**LABELS, "Y": (1200, 2000)},
                                   extra=DRAIN))
    pin = block(text, "  PIN Y", "  END Y")
    assert pin[1:4] == ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;",
                        "    ANTENNADIFFAREA 0.24 LAYER Metal1 ;"]


@pytest.mark.parametrize("gate, message", [
    (GATE[:1] + GATE[2:], "input A of tiny reaches no gate"),
    (GATE[:3] + [("Activ", (200, 0, 760, 450))], "input A of tiny reaches no gate"),
])
def test_input_without_gate(tmp_path, gate, message):
    with pytest.raises(LefError, match=message):
        render_lef(TINY, draw(tmp_path, gate=gate))


def test_output_without_diffusion(tmp_path):
    bare = [shape for shape in DRAIN if shape[0] != "Cont"]
    with pytest.raises(LefError, match="output Y of tiny reaches no diffusion"):
        render_lef(OUTPUT, draw(tmp_path, width=1440, labels={**LABELS, "Y": (1200, 2000)}, extra=bare))


def test_garbled_gds(tmp_path):
    path = tmp_path / "tiny.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(LefError, match="cannot read"):
        render_lef(TINY, path)


def test_missing_gds(tmp_path):
    with pytest.raises(LefError, match="cannot read"):
        render_lef(TINY, tmp_path / "none.gds")


def test_pins_one_grid_apart(tmp_path):
    text = render_lef(TINY, draw(tmp_path, extra=[("Metal1", (375, 2100, 585, 2495))]))
    assert rects(block(text, "  PIN A", "  END A")) == ["RECT 0.375 1.26 0.585 2.495 ;"]


def test_pins_touching(tmp_path):
    with pytest.raises(LefError, match="pins A and VDD share Metal1"):
        render_lef(TINY, draw(tmp_path, extra=[("Metal1", (375, 2100, 585, 2500))]))


def test_manhattan_l_shape(tmp_path):
    corner = pya.Polygon([pya.Point(*p) for p in
                          ((650, 2300), (900, 2300), (900, 2500), (750, 2500), (750, 3000), (650, 3000))])
    text = render_lef(TINY, draw(tmp_path, extra=[("Metal1", corner)]))
    assert rects(block(text, "  OBS", "  END")) == [
        "RECT 0.65 2.3 0.9 2.5 ;", "RECT 0.65 2.5 0.75 3 ;", "RECT 0.7 0.6 0.9 1.2 ;"]


def test_45_degree_edge(tmp_path):
    cut = pya.Polygon([pya.Point(*p) for p in
                       ((650, 2300), (900, 2300), (900, 2800), (700, 3000), (650, 3000))])
    with pytest.raises(LefError, match="is not Manhattan"):
        render_lef(TINY, draw(tmp_path, extra=[("Metal1", cut)]))


# the kit's own cells against the kit's LEF

KIT_CELLS = {
    "sg13g2_inv_1": (("A",), ("Y",)),
    "sg13g2_inv_2": (("A",), ("Y",)),
    "sg13g2_nand2_1": (("A", "B"), ("Y",)),
}
KINDS = {"ANTENNAGATEAREA": "gate", "ANTENNADIFFAREA": "diffusion"}


def stdcell():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def kit_figures(path, names):
    # antenna figures of each pin of the named macros, as {macro: {pin: (kind, area)}}
    figures = {}
    macro = pin = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro, pin = words[1], None
        elif macro in names and words[:1] == ["PIN"]:
            pin = words[1]
        elif macro in names and words[:1] and words[0] in KINDS:
            if words[2:] != ["LAYER", "Metal1", ";"] or pin is None:
                pytest.fail(f"{path}:{number}: cannot read {line.strip()!r}")
            figures.setdefault(macro, {})[pin] = (KINDS[words[0]], float(words[1]))
    missing = [name for name in names if name not in figures]
    if missing:
        pytest.fail(f"{path} has no antenna figures for {', '.join(missing)}")
    return figures


def agrees(ours, kit, tolerance=0.05):
    return kit > 0 and abs(ours - kit) <= tolerance * kit


@pytest.mark.parametrize("ours, kit, expected", [
    (0.2418 * 1.049, 0.2418, True),
    (0.2418 * 0.951, 0.2418, True),
    (0.2418 * 1.051, 0.2418, False),
    (0.2418 * 0.949, 0.2418, False),
    (0.0, 0.0, False),
])
def test_agreement(ours, kit, expected):
    assert agrees(ours, kit) is expected


@pytest.fixture(scope="module")
def kit_layout():
    path = stdcell() / "gds" / "sg13g2_stdcell.gds"
    layout = pya.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def kit_lef():
    return kit_figures(stdcell() / "lef" / "sg13g2_stdcell.lef", KIT_CELLS)


@pytest.mark.parametrize("name", sorted(KIT_CELLS))
def test_kit_cells_agree_with_kit_lef(kit_layout, kit_lef, name):
    inputs, outputs = KIT_CELLS[name]
    top = kit_layout.cell(name)
    assert top is not None, f"the kit's GDS has no {name}"
    ours = antennas(top, inputs, outputs)
    kit = kit_lef[name]
    assert {pin: kind for pin, (kind, _) in kit.items()} == {
        **{pin: "gate" for pin in inputs}, **{pin: "diffusion" for pin in outputs}}
    for pin, (kind, area) in kit.items():
        assert agrees(ours[pin], area), f"{name} {pin}: {kind} {ours[pin]:.4f} against the kit's {area}"


@pytest.mark.parametrize("name", ["c2_1", "c2r_1"])
def test_cells_carry_figures(tmp_path, name):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = generate(layout, name)
    top.flatten(-1, True)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    circuit = cell(name)
    text = render_lef(circuit, path)
    for pin in circuit.inputs:
        drawn = sum(device.w * device.l for device in circuit.devices if device.g == pin)
        assert figure(text, pin) == round(drawn, 4)
    for pin in circuit.outputs:
        assert figure(text, pin) > 0
