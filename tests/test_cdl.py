import dataclasses
import os
import subprocess
import sys
from pathlib import Path

from plmuller.circuits import CELLS, cell
from plmuller.circuits.model import cdl_size
from plmuller.views.cdl import render_cdl

ROOT = Path(__file__).resolve().parents[1]
EXPECTED = ROOT / "tests" / "cases" / "c2_1.cdl"


def swapped(description, name, **nets):
    devices = tuple(
        dataclasses.replace(device, **nets) if device.name == name else device
        for device in description.devices
    )
    return dataclasses.replace(description, devices=devices)


def test_c2_1_matches_the_hand_written_netlist():
    assert render_cdl(cell("c2_1")) == EXPECTED.read_text()


def test_a_swapped_net_is_caught():
    assert render_cdl(swapped(cell("c2_1"), "MN4", g="A")) != EXPECTED.read_text()


def test_a_changed_length_is_caught():
    assert render_cdl(swapped(cell("c2_1"), "MP3", l=0.26)) != EXPECTED.read_text()


def test_every_device_at_the_least_length():
    # every circuit is sized for sg13_lv devices at L 0.13
    for description in CELLS.values():
        assert {device.l for device in description.devices} == {0.13}, description.name


def test_sizes_in_the_kit_style():
    assert [cdl_size(v) for v in (0.13, 0.42, 0.995, 0.999, 1.0, 1.045, 2.24, 10.0)] == [
        "130.00n", "420.00n", "995.00n", "999.00n", "1.00u", "1.045u", "2.24u", "10.00u"]


def test_command_writes_the_cdl(tmp_path):
    env = dict(os.environ, HOME=str(tmp_path), PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "plmuller.views", "c2_1", "--only", "cdl"],
                         cwd=tmp_path, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "build/views/cdl/c2_1.cdl").read_text() == EXPECTED.read_text()


def test_command_refuses_an_unknown_cell(tmp_path):
    env = dict(os.environ, HOME=str(tmp_path), PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "plmuller.views", "nocell"],
                         cwd=tmp_path, env=env, capture_output=True, text=True)
    assert run.returncode == 2
    assert len(run.stderr.splitlines()) == 1
    assert not (tmp_path / "build").exists()
