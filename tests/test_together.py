import re
import shutil
import tomllib
from pathlib import Path

import pytest

from plmuller.circuits import cell
from plmuller.circuits.function import Function
from plmuller.views.modelcheck import ModelCheckError, check_together, serial, together
from plmuller.views.verilog import write_verilog

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "tests" / "cases" / "verilog_c2_1_typ.lib"
CELLS = tomllib.loads((ROOT / "signoff" / "plmuller.toml").read_text())["library"]["cells"]
BUILT = ROOT / "build" / "views"

# a hand-written c2_1 whose row for A=1 B=1 at a stored 0 is given by {level}
PLANTED = """`timescale 1ns/1ps

primitive planted_iq (iq, A, B);
	output iq;
	reg iq;
	input A, B;

	table
		0 0 : ? : 0;
		0 1 : ? : -;
		1 0 : ? : -;
		1 1 : 0 : {level};
		1 1 : 1 : 1;
		1 1 : x : 1;
	endtable
endprimitive

module c2_1 (Q, A, B);
	output Q;
	input A, B;

	planted_iq (Q, A, B);
endmodule
"""


@pytest.fixture
def model(tmp_path):
    return write_verilog(cell("c2_1"), LIBERTY, tmp_path / "c2_1.v")


def planted(tmp_path, level):
    path = tmp_path / "planted.v"
    path.write_text(PLANTED.replace("{level}", level))
    return path


def edited(path, old, new, target):
    source = Path(path).read_text()
    assert source.count(old) == 1
    target.write_text(source.replace(old, new))
    return target


def check(model, folder):
    return check_together("c2_1", model, LIBERTY, folder)


def test_serial_orders_of_one_step_differ():
    function = Function(("A", "B"), cell("c2_1").table)
    assert serial(function, (1, 0), 1, (0, 1)) == 0
    assert serial(function, (1, 0), 1, (1, 0)) == 1
    assert serial(function, (0, 1), 0, (0, 1)) == 1
    assert serial(function, (0, 1), 0, (1, 0)) == 0


def test_every_settled_state_and_order_is_taken():
    c2r_1 = cell("c2r_1")
    function = Function(c2r_1.inputs, c2r_1.table, c2r_1.name, c2r_1.resets)
    steps = together(function)
    assert len(steps) == 4 * len(function.settled())
    assert {len(step.serial) for step in steps if len(step.moved) == 3} == {6}
    assert {len(step.serial) for step in steps if len(step.moved) == 2} == {2}


def test_the_model_gives_a_serial_order(tmp_path, model):
    summary = check(model, tmp_path / "run")
    assert (summary["cell"], summary["steps"], summary["runs"]) == ("c2_1", 6, 12)
    rows = {(row["state"], row["order"]): row["result"] for row in summary["rows"]}
    assert rows[("A=1 B=0 IQ=1", "A B")] == "Q=0"
    assert rows[("A=1 B=0 IQ=1", "B A")] == "Q=1"
    assert rows[("A=0 B=0 IQ=0", "B A")] == "Q=1"


def test_the_reset_cell_gives_a_serial_order(tmp_path):
    # the committed typical Liberty of c2r_1, with three inputs moving together in all six orders
    liberty = ROOT / "lib" / "typ_1p20V_25C" / "c2r_1.lib"
    path = write_verilog(cell("c2r_1"), liberty, tmp_path / "c2r_1.v")
    summary = check_together("c2r_1", path, liberty, tmp_path / "run")
    rows = {(row["state"], row["step"], row["order"]): row["result"] for row in summary["rows"]}
    assert rows[("A=1 B=1 RESET_B=0 IQ=0", "A=0 B=1 RESET_B=1", "A RESET_B")] == "Q=0"
    assert rows[("A=1 B=1 RESET_B=0 IQ=0", "A=0 B=1 RESET_B=1", "RESET_B A")] == "Q=1"
    triples = [key for key in rows if len(key[2].split()) == 3]
    assert len(triples) == 6 * len({key[0] for key in rows})


@pytest.mark.parametrize("level, result", [("0", "Q=0"), ("x", "Q=x")])
def test_a_model_that_gives_neither_order_fails(tmp_path, level, result):
    message = f"A=0 B=0 IQ=0, A and B moving together in that order: the model gives {result}, " \
              f"which no serial order gives: Q=1 (A then B) or Q=1 (B then A)"
    with pytest.raises(ModelCheckError, match=re.escape(message)):
        check(planted(tmp_path, level), tmp_path / "run")


def test_the_planted_model_passes_with_the_right_row(tmp_path):
    assert check(planted(tmp_path, "1"), tmp_path / "run")["runs"] == 12


def test_a_walk_that_misses_its_state_fails(tmp_path, model):
    broken = edited(model, "0 1 : ? : -;", "0 1 : 0 : 0;\n\t\t0 1 : 1 : 0;\n\t\t0 1 : x : x;", tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match=r"A=0 B=1 IQ=1, .*the walk to the settled state ends at 0 1 : Q=0"):
        check(broken, tmp_path / "run")


def test_an_unparsed_line_fails(tmp_path, model):
    broken = edited(model, "wire iq;", 'wire iq;\n\tinitial $display("iq settled");', tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match="cannot read line 1 of the simulation: 'iq settled'"):
        check(broken, tmp_path / "run")


def test_a_line_out_of_order_fails(tmp_path, model):
    broken = edited(model, "wire iq;", 'wire iq;\n\tinitial #1.5 $display("run 1 held 0 0 : 0");',
                    tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match="line 2 is the held line of run 1, not the moved line of run 0"):
        check(broken, tmp_path / "run")


def test_a_line_with_two_outputs_fails(tmp_path, model):
    broken = edited(model, "wire iq;", 'wire iq;\n\tinitial #1.5 $display("run 0 moved 1 1 : 1 1");',
                    tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match="run 0 printed 2 outputs, not 1"):
        check(broken, tmp_path / "run")


def test_no_output_fails(tmp_path, model):
    broken = edited(model, "wire iq;", "wire iq;\n\tinitial $finish(0);", tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match="printed no held line for run 0"):
        check(broken, tmp_path / "run")


def test_output_that_stops_early_fails(tmp_path, model):
    broken = edited(model, "wire iq;", "wire iq;\n\tinitial #2.5 $finish(0);", tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match="printed no held line for run 1"):
        check(broken, tmp_path / "run")


def test_one_line_too_many_fails(tmp_path, model):
    broken = edited(model, "wire iq;", 'wire iq;\n\tinitial #1000 $display("run 0 held 0 0 : 0");',
                    tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match="printed 36 lines for 12 runs"):
        check(broken, tmp_path / "run")


def test_a_missing_simulator_fails(tmp_path, model, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(ModelCheckError, match="vvp is not on the PATH"):
        check(model, tmp_path / "run")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelCheckError, match="iverilog is not on the PATH"):
        check(model, tmp_path / "run")


def test_missing_files_fail(tmp_path, model):
    with pytest.raises(ModelCheckError, match="no Verilog model"):
        check(tmp_path / "none.v", tmp_path / "run")
    with pytest.raises(ModelCheckError, match="cannot read the Liberty"):
        check_together("c2_1", model, tmp_path / "none.lib", tmp_path / "run")


@pytest.mark.built
@pytest.mark.parametrize("name", CELLS)
def test_the_built_model_gives_a_serial_order(tmp_path, name):
    described = cell(name)
    function = Function(described.inputs, described.table, described.name, described.resets)
    summary = check_together(name, BUILT / "verilog" / f"{name}.v",
                             BUILT / "lib" / "typ_1p20V_25C" / f"{name}.lib", tmp_path)
    assert summary["runs"] == sum(len(step.serial) for step in together(function))
