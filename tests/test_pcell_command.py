import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from plmuller.pcell.__main__ import arguments, limits
from plmuller.pcell.cells import DEFAULTS, PCELLS, RAIL_WIDTH
from plmuller.pcell.params import ParameterError
from plmuller.rules import rules

ROOT = Path(__file__).resolve().parents[1]


def command(arguments, home, folder):
    # the command as typed, run in an empty folder, so that its default output lands there
    env = dict(os.environ, HOME=str(home), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "plmuller.pcell", *arguments], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def folder(tmp_path):
    path = tmp_path / "work"
    path.mkdir()
    return path


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def refused(arguments, home, folder, name):
    result = command(arguments, home, folder)
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"error: {name}: "), lines[0]
    assert files(folder) == []
    return lines[0]


def normal(text):
    return " ".join(text.split())


# help

@pytest.mark.parametrize("arguments", [["--help"], ["-h"]])
def test_help(home, folder, arguments):
    result = command(arguments, home, folder)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    for name in PCELLS:
        assert re.search(rf"^\s+{name}\s", result.stdout, re.MULTILINE), name
    assert files(folder) == []


@pytest.mark.parametrize("name", list(PCELLS))
@pytest.mark.parametrize("option", ["--help", "-h"])
def test_pcell_help(home, folder, name, option):
    result = command([name, option], home, folder)
    assert result.returncode == 0, result.stderr
    text = normal(result.stdout)
    for key, value in DEFAULTS[name].items():
        shown = re.search(rf"--{key} VALUE default (.+?);", text)
        assert shown, key
        if value:
            assert shown.group(1) == value
    assert "--out FILE default build/pcell/" + name + ".gds" in text
    assert files(folder) == []


def test_pcell_help_limits(home, folder):
    r = rules()
    text = normal(command(["mos_stack", "--help"], home, folder).stdout)
    assert "--w VALUE default 0.42; least 0.3 (0.15 with contacts none), greatest 0.96 for sg13_lv_nmos, " \
           "1.24 for sg13_lv_pmos;" in text
    assert "--l VALUE default 0.13; least 0.13, greatest 10;" in text
    assert "--n VALUE default 1; least 1, greatest 100; the whole stack at most 48 um long" in text
    assert "--type VALUE default sg13_lv_nmos; one of sg13_lv_nmos, sg13_lv_pmos" in text
    text = normal(command(["rail", "--help"], home, folder).stdout)
    assert f"--width VALUE default {RAIL_WIDTH} where neither track nor span is given" in text
    assert f"greatest {r.most_sites - 1:g}" in text
    assert "low least 0.4, high greatest 3.38" in text


@pytest.mark.parametrize("name", list(PCELLS))
def test_every_parameter_has_limits(name):
    assert set(limits(name)) == set(DEFAULTS[name])


# the probe's rows

def test_no_arguments(home, folder):
    refused([], home, folder, "name")


@pytest.mark.parametrize("arguments", [["mos_stack", "--help", "x"], ["mos_stack", "--w", "0.42", "--help"]])
def test_help_anywhere(home, folder, arguments):
    result = command(arguments, home, folder)
    assert result.returncode == 0, result.stderr
    assert "--w VALUE" in result.stdout
    assert files(folder) == []


@pytest.mark.parametrize("typed", ["０.42", "٠.٤٢", "0.4_2", "11", "1e3", "-0.42", "nan"])
def test_width_refused(home, folder, typed):
    refused(["mos_stack", "--w", typed], home, folder, "w")


def test_keeper_nets(home, folder):
    refused(["keeper", "--nets", "s,s"], home, folder, "nets")


def test_rail_width_sites(home, folder):
    refused(["rail", "--width", "0.5"], home, folder, "width")


@pytest.mark.parametrize("span", ["0.84,nan", "0.84,inf", "0,1e12", "0,1e6", "-50,50", "0.841,1.683"])
@pytest.mark.parametrize("before", [[], ["--name", "A", "--track", "1"]])
def test_rail_span(home, folder, span, before):
    line = refused(["rail", *before, "--span", span], home, folder, "span")
    if span == "0.841,1.683":
        assert line == "error: span: '0.841' is not on the 0.005 um grid"


def test_kit_device(home, folder):
    line = refused(["mos_stack", "--type", "sg13_hv_nmos"], home, folder, "type")
    assert "is a device of the kit" in line and "sg13_lv_nmos and sg13_lv_pmos" in line
    line = refused(["mos_stack", "--type", "nokit"], home, folder, "type")
    assert "not a device of the kit" in line


# other bad input

@pytest.mark.parametrize("arguments, name", [
    (["nokit"], "name"),
    (["--w", "0.42"], "name"),
    (["mos_stack", "--nokit", "1"], "nokit"),
    (["mos_stack", "--wi", "0.42"], "wi"),
    (["mos_stack", "-w", "0.42"], "w"),
    (["mos_stack", "--w", "0.42", "--w", "0.42"], "w"),
    (["mos_stack", "--out", "a.gds", "--out", "b.gds"], "out"),
    (["mos_stack", "--w"], "w"),
    (["mos_stack", "--w", "--l", "0.13"], "w"),
    (["mos_stack", "--w="], "w"),
    (["mos_stack", "--w", ""], "w"),
    (["mos_stack", "--out", ""], "out"),
    (["mos_stack", "0.42"], "'0.42'"),
    (["mos_stack", "--"], "'--'"),
    (["mos_stack", "--w", "0.4\n2"], "w"),
    (["mos_stack", "--n", "4"], "gates"),
    (["rail", "--span", "1.115,1.825"], "track"),
])
def test_bad_input(home, folder, arguments, name):
    refused(arguments, home, folder, name)


# defaults

@pytest.mark.parametrize("name", list(PCELLS))
def test_defaults_drawn(home, folder, name):
    result = command([name], home, folder)
    assert result.returncode == 0, result.stderr
    assert files(folder) == [f"build/pcell/{name}.gds"]


def test_left_out_takes_default():
    name, values, out = arguments(["mos_stack", "--w", "0.3"])
    declared = {key: value for key, value in DEFAULTS["mos_stack"].items() if value}
    assert (name, values) == ("mos_stack", dict(declared, w="0.3"))
    assert out == Path("build/pcell/mos_stack.gds")


def test_rail_pin_bar_defaults():
    _, values, _ = arguments(["rail", "--name", "A", "--track", "1", "--span", "1.115,1.825"])
    assert values == {"name": "A", "track": "1", "span": "1.115,1.825"}
    assert PCELLS["rail"][0](values) == {"name": "A", "track": 1, "low": 1.115, "high": 1.825}
    _, values, _ = arguments(["rail"])
    assert PCELLS["rail"][0](values) == {"name": "VSS", "width": float(RAIL_WIDTH)}


def test_arguments_refuse_before_drawing():
    with pytest.raises(ParameterError) as caught:
        arguments(["mos_stack", "--w", "0.42", "--w", "0.3"])
    assert caught.value.name == "w"
