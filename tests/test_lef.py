import os
import subprocess
import sys
from pathlib import Path

import pya
import pytest

from plmuller.circuits import Cell
from plmuller.rules import read_table
from plmuller.views.lef import LefError, render_lef

ROOT = Path(__file__).resolve().parents[1]
LAYERS = read_table()["layers"]
TINY = Cell(name="tiny", inputs=("A",), outputs=(), devices=(), node="", table=())
LABELS = {"VSS": (480, 0), "VDD": (480, 3780), "A": (480, 1680)}


def draw(folder, width=960, boundary=True, labels=LABELS):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")

    def put(layer, *box):
        top.shapes(layout.layer(*LAYERS[layer])).insert(pya.Box(*box))

    if boundary:
        put("prBoundary", 0, 0, width, 3780)
    for rail in ((0, -220, width, 220), (0, 3560, width, 4000)):
        put("Metal1", *rail)
        put("Metal1_pin", *rail)
    put("Metal1", 150, 2500, 410, 3560)
    put("Metal1", 375, 1260, 585, 2100)
    put("Metal1_pin", 375, 1260, 585, 2100)
    put("Metal1", 700, 600, 900, 1200)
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
