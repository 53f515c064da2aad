import os
import stat
import subprocess
from pathlib import Path

import pytest

from plmuller.char.corners import corner
from plmuller.study import oncurrent, sizing
from plmuller.study.oncurrent import OncurrentError
from plmuller.study.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = corner("typ_1p20V_25C")
NAMES = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
LOG = "Circuit: on-current\n\nNo. of Data Rows : 1\n@ion {value}\nngspice-45 done\n"


# the bench's log

def test_read_ion():
    assert oncurrent.read_ion(LOG.format(value="-8.53864E-05")) == pytest.approx(-8.53864e-05)


@pytest.mark.parametrize("log, message", [
    ("Circuit: on-current\nngspice-45 done\n", "0 times"),
    (LOG.format(value="-8.5E-05") + "@ion -8.5E-05\n", "2 times"),
    (LOG.format(value="-8.5E-0x5"), "not a number"),
    (LOG.format(value="nan"), "nan"),
    (LOG.format(value="-8.5E-05") + "Error: no such vector i(vd)\n", "ngspice reports"),
    ("@ion\n", "0 times"),
])
def test_a_missing_or_garbled_result_fails(log, message):
    with pytest.raises(OncurrentError, match=message):
        oncurrent.read_ion(log)


def test_per_um_of_each_kind():
    nmos = oncurrent.stack("nmos_series_1")
    pmos = oncurrent.stack("pmos_series_1")
    assert oncurrent.per_um(nmos, -84e-6) == pytest.approx(200.0)
    assert oncurrent.per_um(pmos, 42e-6) == pytest.approx(100.0)


@pytest.mark.parametrize("name, current", [("nmos_series_2", 84e-6), ("pmos_series_2", -42e-6),
                                           ("nmos_series_2", 0.0), ("pmos_series_2", 0.0)])
def test_a_current_the_wrong_way_fails(name, current):
    with pytest.raises(OncurrentError, match="wrong way"):
        oncurrent.per_um(oncurrent.stack(name), current)


def test_levels_drive_each_gate_fully():
    assert oncurrent.levels(oncurrent.stack("nmos_series_4"), 1.2) == {"gate": 1.2, "source": 0.0, "drain": 1.2}
    assert oncurrent.levels(oncurrent.stack("pmos_series_4"), 1.08) == {"gate": 0.0, "source": 1.08, "drain": 0.0}


@pytest.mark.parametrize("name", ["keeper_default", "nmos_parallel_93", "rail_pin_least", "nokit"])
def test_only_series_stacks_are_measured(name):
    with pytest.raises(OncurrentError):
        oncurrent.stack(name)


def test_bench_deck_names_the_ports_and_the_header(tmp_path):
    text = oncurrent.render(oncurrent.stack("pmos_series_3"), tmp_path / "cells.spice", ["G", "S", "D", "VDD", "VSS"],
                            TYPICAL, header=tmp_path / "header.spice")
    assert f".include {tmp_path / 'header.spice'}" in text
    assert "Xdut G S D VDD VSS pmos_series_3" in text
    assert "VG G 0 0\nVS S 0 1.2\nVD D 0 0" in text
    assert ".lib" not in text


# the second simulation

def test_read_second():
    assert oncurrent.read_second("idrain              =  8.925918e-05\n") == pytest.approx(8.925918e-05)


@pytest.mark.parametrize("log, message", [
    ("Measurements for DC Analysis\n", "0 times"),
    ("idrain = 1e-4\nidrain = 1e-4\n", "2 times"),
    ("idrain = failed\n", "failed"),
    ("idrain = inf\n", "inf"),
])
def test_a_missing_or_garbled_second_result_fails(log, message):
    with pytest.raises(OncurrentError, match=message):
        oncurrent.read_second(log)


def test_schematic_device(tmp_path):
    path = tmp_path / "x.cdl"
    path.write_text(".SUBCKT x G S D VDD VSS\nMN0 D G S VSS sg13_lv_nmos m=1 w=420.00n l=1.50u ng=1\n.ENDS\n")
    assert oncurrent.schematic_device(path, "x") == ("sg13_lv_nmos", pytest.approx(0.42), pytest.approx(1.5))


@pytest.mark.parametrize("text, message", [
    (".SUBCKT x G S D VDD VSS\n.ENDS\n", "0 devices"),
    ("MN0 D G S VSS sg13_lv_nmos w=420.00n l=130.00n\nMN1 D G S VSS sg13_lv_nmos w=420.00n l=130.00n\n",
     "2 devices"),
    ("MN0 D G S VSS sg13_lv_nmos w=420.00x l=130.00n\n", "lengths"),
    ("MN0 D G S VSS sg13_lv_nmos l=130.00n\n", "lengths"),
])
def test_a_garbled_schematic_fails(tmp_path, text, message):
    path = tmp_path / "x.cdl"
    path.write_text(text)
    with pytest.raises(OncurrentError, match=message):
        oncurrent.schematic_device(path, "x")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(OncurrentError, match="no schematic"):
        oncurrent.schematic_device(tmp_path / "none.cdl", "x")


@pytest.mark.parametrize("factor", [1.0999, 0.9001])
def test_compare_just_inside(factor):
    assert oncurrent.compare(200.0 * factor, 200.0) == pytest.approx(factor)


@pytest.mark.parametrize("factor", [1.1001, 0.8999])
def test_compare_just_past(factor):
    with pytest.raises(OncurrentError, match="apart"):
        oncurrent.compare(200.0 * factor, 200.0)


def test_compare_catches_a_factor_of_two():
    with pytest.raises(OncurrentError, match="apart"):
        oncurrent.compare(400.0, 200.0)
    with pytest.raises(OncurrentError, match="apart"):
        oncurrent.compare(100.0, 200.0)


def test_compare_refuses_no_current():
    with pytest.raises(OncurrentError, match="not positive"):
        oncurrent.compare(0.0, 0.0)


# the command under signoff

def fake_ngspice(folder, lines, status=0):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines) + f"exit {status}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nmos_series_1 G S D VDD VSS\n.ends nmos_series_1\n")
    for key, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                       ("SIGNOFF_CORNER", "typ_1p20V_25C"), ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "1.2"),
                       ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(key, str(value))
    return tmp_path


def test_command_prints_the_figure(signoff_env, capsys):
    program = fake_ngspice(signoff_env, ["@ion -8.4e-05"])
    assert oncurrent.main(["--bench", "nmos_series_1"], program) == 0
    assert capsys.readouterr().out == "nmos_series_1_ion_ua_per_um = 200.00\n"


@pytest.mark.parametrize("lines, status", [([], 0), (["@ion garbled"], 0), (["@ion -8.4e-05"], 1),
                                           (["@ion 8.4e-05"], 0)])
def test_command_fails_on_a_missing_or_garbled_result(signoff_env, capsys, lines, status):
    program = fake_ngspice(signoff_env, lines, status)
    assert oncurrent.main(["--bench", "nmos_series_1"], program) == 1
    out = capsys.readouterr()
    assert out.out == "" and out.err.startswith("oncurrent stopped: ")


def test_command_fails_outside_signoff(home):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["HOME"] = str(home)
    result = subprocess.run([".venv/bin/python", "-m", "plmuller.study.oncurrent", "--bench", "nmos_series_1"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr.strip() == "oncurrent stopped: SIGNOFF_HEADER is not set; the bench runs under signoff"


def test_command_fails_on_wrong_ports(signoff_env):
    (signoff_env / "cells.spice").write_text(".subckt nmos_series_1 G S D VSS\n.ends nmos_series_1\n")
    program = fake_ngspice(signoff_env, ["@ion -8.4e-05"])
    assert oncurrent.main(["--bench", "nmos_series_1"], program) == 1


# the sizing runs read the figures

def values_csv(path, rows):
    lines = ["row,where,value,unit,netlist"] + [",".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def every_row(nmos="199.62", pmos="99.79"):
    return [(f"{kind}_series_2_ion", name, value, "uA/um", "layout")
            for name in NAMES for kind, value in (("nmos", nmos), ("pmos", pmos))]


def test_sizing_reads_the_two_high_stacks(tmp_path):
    rows = every_row() + [("nmos_series_1_ion", "typ_1p20V_25C", "382.25", "uA/um", "layout")]
    found = sizing.stack_currents(NAMES, values_csv(tmp_path / "values.csv", rows))
    assert found["slow_1p08V_125C"] == {"nmos": pytest.approx(199.62), "pmos": pytest.approx(99.79)}
    assert sizing.balance(found["typ_1p20V_25C"]) == pytest.approx(199.62 / 99.79)


@pytest.mark.parametrize("nmos, pmos", [("200", "100"), ("100", "200")])
def test_balance_in_both_orders(nmos, pmos, tmp_path):
    found = sizing.stack_currents(NAMES, values_csv(tmp_path / "values.csv", every_row(nmos, pmos)))
    assert sizing.balance(found["typ_1p20V_25C"]) == pytest.approx(float(nmos) / float(pmos))


def test_sizing_fails_without_the_gallerys_run(tmp_path):
    with pytest.raises(SizingError, match="run `signoff run signoff/pcells.toml` first") as caught:
        sizing.stack_currents(NAMES, tmp_path / "values.csv")
    assert "\n" not in str(caught.value)


def test_sizing_fails_on_a_missing_corner(tmp_path):
    rows = [row for row in every_row() if not (row[0].startswith("pmos") and row[1] == "fast_1p32V_m40C")]
    with pytest.raises(SizingError, match="lacks pmos_series_2_ion at fast_1p32V_m40C") as caught:
        sizing.stack_currents(NAMES, values_csv(tmp_path / "values.csv", rows))
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("change, message", [
    ((2, "1.9.9"), "not a number"),
    ((2, ""), "not a number"),
    ((2, "-5"), "not a positive current"),
    ((2, "nan"), "not a positive current"),
    ((3, "mA/um"), "not in uA/um"),
    ((4, "schematic"), "on the layout"),
])
def test_sizing_fails_on_a_garbled_value(tmp_path, change, message):
    rows = every_row()
    row = list(rows[0])
    row[change[0]] = change[1]
    rows[0] = tuple(row)
    with pytest.raises(SizingError, match=message):
        sizing.stack_currents(NAMES, values_csv(tmp_path / "values.csv", rows))


def test_sizing_fails_on_a_row_given_twice(tmp_path):
    rows = every_row() + [every_row()[0]]
    with pytest.raises(SizingError, match="given twice"):
        sizing.stack_currents(NAMES, values_csv(tmp_path / "values.csv", rows))


def test_sizing_fails_on_a_garbled_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row;where;value\n")
    with pytest.raises(SizingError, match="lacks the columns"):
        sizing.stack_currents(NAMES, path)


def test_strip_ratio():
    point = sizing.design("conventional", stack=(0.30, 0.44), output=(0.86, 1.24))
    assert sizing.strip_ratio(point) == pytest.approx(0.44 / 0.30)


# the figure's kind against a second simulation, on what `make gallery` built

@pytest.mark.built
@pytest.mark.parametrize("name", ["nmos_series_1", "pmos_series_1"])
def test_extracted_against_the_schematic(name, tmp_path):
    schematic = ROOT / "build" / "gallery" / f"{name}.cdl"
    if not (ROOT / "build" / "gallery" / f"{name}.gds").is_file() or not schematic.is_file():
        pytest.fail(f"build/gallery holds no {name}; run `make gallery` first")
    result = subprocess.run(["signoff", "extract", "signoff/pcells.toml", name, "--to", str(tmp_path / "extracted"),
                             "--out", str(tmp_path / "log")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    bench = oncurrent.measure(name, tmp_path / "extracted" / f"{name}.spice", TYPICAL, tmp_path / "bench")
    plain = oncurrent.second(name, schematic, TYPICAL, tmp_path / "second")
    assert oncurrent.compare(bench, plain) == pytest.approx(1.0, abs=oncurrent.SECOND_TOLERANCE)
