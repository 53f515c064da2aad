import os
import re
import subprocess
import sys
from pathlib import Path

import pya
import pytest

ROOT = Path(__file__).resolve().parents[1]
STACK = ["--type", "sg13_lv_nmos", "--w", "0.42", "--l", "0.13", "--n", "3", "--gates", "A,B,C"]


def run(command, home):
    env = dict(os.environ, HOME=str(home))
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def pcell(arguments, home, out):
    return run([sys.executable, "-m", "plmuller.pcell", "mos_stack", *arguments, "--out", str(out)], home)


def klayout(cell, home, out):
    return run(["klayout", "-zz", "-r", "plmuller/lib.py", "-rd", f"cell={cell}", "-rd", f"out={out}"], home)


def read(path):
    layout = pya.Layout()
    layout.read(str(path))
    return layout


def test_pcell_command(home, tmp_path):
    out = tmp_path / "mos_stack.gds"
    result = pcell(STACK, home, out)
    assert result.returncode == 0, result.stderr
    assert out.is_file()

    layout = read(out)
    (top,) = layout.top_cells()
    assert top.name == "mos_stack"
    numbers = re.search(r"bbox (\S+) (\S+) (\S+) (\S+)", result.stdout)
    assert numbers, result.stdout
    box = top.dbbox()
    assert [float(v) for v in numbers.groups()] == pytest.approx([box.left, box.bottom, box.right, box.top])
    assert box.width() > 0 and box.height() > 0


@pytest.mark.parametrize("option, value, name", [
    ("--type", "nokit", "type"),
    ("--w", "0.4x", "w"),
    ("--w", "0.25", "w"),
    ("--l", "0.12", "l"),
    ("--gates", "A,B,C,D", "gates"),
    ("--type", "", "type"),
])
def test_pcell_command_refuses(home, tmp_path, option, value, name):
    arguments = list(STACK)
    at = arguments.index(option)
    if value is None:
        del arguments[at:at + 2]
    else:
        arguments[at + 1] = value
    out = tmp_path / "mos_stack.gds"
    result = pcell(arguments, home, out)
    assert result.returncode == 2
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert re.search(rf"\b{name}\b", lines[0]), lines[0]
    assert not out.exists()


def test_cell_command(home, tmp_path):
    out = tmp_path / "c2_1.gds"
    result = klayout("c2_1", home, out)
    assert result.returncode == 0, result.stderr
    assert out.is_file()
    layout = read(out)
    assert [top.name for top in layout.top_cells()] == ["c2_1"]


def test_cell_command_unknown_cell(home, tmp_path):
    out = tmp_path / "nokit_1.gds"
    result = klayout("nokit_1", home, out)
    assert result.returncode == 2
    assert "nokit_1" in result.stderr
    assert not out.exists()


def test_library_in_klayout(home):
    # the library as KLayout's library browser gets it: registered by a macro run at start-up
    result = run(["klayout", "-zz", "-rm", "plmuller/register.py", "-r", "tests/cases/list_pcells.py"], home)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^pcell (\S+) (.+)$", result.stdout, re.M))
    assert sorted(found) == ["gate_contact", "keeper", "mos_stack", "rail", "tie"], result.stdout
    assert all(size != "0.000 x 0.000" for size in found.values()), result.stdout


def test_library_needs_registering(home):
    result = run(["klayout", "-zz", "-r", "tests/cases/list_pcells.py"], home)
    assert "no library plmuller" in result.stdout
