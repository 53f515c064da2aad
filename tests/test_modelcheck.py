import re
from pathlib import Path

import pytest

from plmuller.circuits import cell
from plmuller.views.modelcheck import STEPS, ModelCheckError, check_model
from plmuller.views.verilog import write_verilog

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "tests" / "cases" / "verilog_c2_1_typ.lib"

# seed 4 starts at A=0 B=1, where the node is still unknown
UNKNOWN_START = 4


@pytest.fixture
def model(tmp_path):
    return write_verilog(cell("c2_1"), LIBERTY, tmp_path / "c2_1.v")


def edited(path, old, new, target):
    source = Path(path).read_text()
    assert source.count(old) == 1
    target.write_text(source.replace(old, new))
    return target


def liberty(tmp_path, old, new):
    return edited(LIBERTY, old, new, tmp_path / "edited.lib")


def check(model, liberty_path, folder, **options):
    return check_model("c2_1", model, liberty_path, folder, **options)


@pytest.mark.parametrize("seed", [1, UNKNOWN_START])
def test_the_model_passes(tmp_path, model, seed):
    summary = check(model, LIBERTY, tmp_path / "run", seed=seed)
    assert summary == {"cell": "c2_1", "seed": seed, "steps": STEPS, "mismatches": 0}
    log = (tmp_path / "run" / "c2_1_bench.log").read_text().splitlines()
    assert len(log) == STEPS + 1
    assert log[0].endswith(": x") == (seed == UNKNOWN_START)


def test_a_changed_udp_row_fails(tmp_path, model):
    broken = edited(model, "1 1 : ? : 1;", "1 1 : ? : 0;", tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match=r"step \d+ \(A=1 B=1\)"):
        check(broken, LIBERTY, tmp_path / "run")


def test_a_model_that_settles_the_unknown_node_fails(tmp_path, model):
    rows = "0 1 : 0 : -;\n\t\t0 1 : 1 : -;\n\t\t0 1 : x : 0;"
    broken = edited(model, "0 1 : ? : -;", rows, tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match=r"step 0 .*Q=0, the statetable Q=x"):
        check(broken, LIBERTY, tmp_path / "run", seed=UNKNOWN_START)


def test_a_differing_statetable_row_fails(tmp_path, model):
    changed = liberty(tmp_path, "H L : - : N", "H L : - : L")
    with pytest.raises(ModelCheckError, match=r"step \d+ \(A=1 B=0\)"):
        check(model, changed, tmp_path / "run")


@pytest.mark.parametrize("old, new, message", [
    ("L L : - : L,", "L Q : - : L,", "input entry 'Q'"),
    ("H H : - : H,", "R H : - : H,", "input entry 'R'"),
    ("L L : - : L,", "L L : L : L,", "state entry 'L'"),
    ("H H : - : H,", "H H : - : X,", "next state entry 'X'"),
    ("L L : - : L,", "L : - : L,", "1 input entries for 2 inputs"),
    ("L L : - : L,", "L L - L,", "not inputs : state : next"),
    ("L H : - : N,", "L H : - : N, L - : - : L,", "disagree on inputs L H"),
    ("L H : - : N,", "", "no statetable row takes inputs L H"),
    ('statetable ("A B", "IQ")', 'statetable ("A B", "IQ IQN")', "nodes 'IQ IQN'"),
    ('function : "IQ"', 'function : "A&IQ"', "function 'A&IQ'"),
])
def test_a_garbled_statetable_fails(tmp_path, model, old, new, message):
    with pytest.raises(ModelCheckError, match=re.escape(message)):
        check(model, liberty(tmp_path, old, new), tmp_path / "run")


def test_an_inverted_output_is_followed(tmp_path, model):
    changed = liberty(tmp_path, 'function : "IQ"', 'function : "!IQ"')
    with pytest.raises(ModelCheckError, match=r"step 0 .*the statetable Q="):
        check(model, changed, tmp_path / "run")


def test_a_missing_statetable_fails(tmp_path, model):
    source = re.sub(r"statetable \(.*?\}", "", LIBERTY.read_text(), count=1, flags=re.S)
    assert "statetable" not in source
    path = tmp_path / "edited.lib"
    path.write_text(source)
    with pytest.raises(ModelCheckError, match="0 statetables"):
        check(model, path, tmp_path / "run")


def test_missing_files_fail(tmp_path, model):
    with pytest.raises(ModelCheckError, match="no Verilog model"):
        check(tmp_path / "none.v", LIBERTY, tmp_path / "run")
    with pytest.raises(ModelCheckError, match="cannot read the Liberty"):
        check(model, tmp_path / "none.lib", tmp_path / "run")
    with pytest.raises(ModelCheckError, match="no cell nokit_c2"):
        check_model("nokit_c2", model, LIBERTY, tmp_path / "run")


def test_a_model_that_does_not_compile_fails(tmp_path, model):
    broken = edited(model, "endprimitive", "", tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match="iverilog failed"):
        check(broken, LIBERTY, tmp_path / "run")


def test_a_missing_simulator_fails(tmp_path, model, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelCheckError, match="iverilog is not on the PATH"):
        check(model, LIBERTY, tmp_path / "run")


def test_one_line_too_many_fails(tmp_path, model):
    extra = f'wire iq;\n\tinitial #{STEPS + 2} $display("step {STEPS + 1} 1 1 : 1");'
    broken = edited(model, "wire iq;", extra, tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match=f"printed {STEPS + 2} lines for {STEPS + 1} steps"):
        check(broken, LIBERTY, tmp_path / "run")


def test_one_line_too_few_fails(tmp_path, model):
    broken = edited(model, "wire iq;", f"wire iq;\n\tinitial #{STEPS}.5 $finish(0);", tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match=f"no line for step {STEPS}"):
        check(broken, LIBERTY, tmp_path / "run")


def test_the_seeds_reach_an_unknown_node():
    from plmuller.circuits import cell
    from plmuller.circuits.function import Function
    from plmuller.views.modelcheck import SEEDS, sequence

    c2_1 = cell("c2_1")
    function = Function(c2_1.inputs, c2_1.table, c2_1.name)
    starts = [sequence(len(c2_1.inputs), seed, 1)[0] for seed in SEEDS]
    assert any(function.forced(start) is None for start in starts)


@pytest.mark.parametrize("width", [2, 3])
def test_the_sequence_moves_one_input_a_step(width):
    from plmuller.views.modelcheck import sequence

    for seed in range(1000):
        vectors = sequence(width, seed, STEPS)
        assert len(vectors) == STEPS + 1
        for before, after in zip(vectors, vectors[1:]):
            assert sum(a != b for a, b in zip(before, after)) == 1, (seed, before, after)


def test_given_single_steps_pass(tmp_path, model):
    vectors = [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0)]
    summary = check(model, LIBERTY, tmp_path / "run", vectors=vectors)
    assert summary == {"cell": "c2_1", "seed": None, "steps": 4, "mismatches": 0}
    assert (tmp_path / "run" / "c2_1_bench.log").read_text().split("\n")[2] == "step 2 1 1 : 1"


@pytest.mark.parametrize("vectors, message", [
    ([(0, 0), (0, 1), (1, 0), (0, 0)], "step 2 changes A and B"),
    ([(1, 1), (0, 0)], "step 1 changes A and B"),
    ([(0, 0), (0, 1), (0, 1)], "step 2 changes no input"),
    ([(0, 0), (0, 1, 1)], "vector 1 is (0, 1, 1)"),
    ([(0, 0), (0, 2)], "vector 1 is (0, 2)"),
    ([(0, 0)], "0 steps check nothing"),
])
def test_a_list_with_other_than_one_input_a_step_is_refused(tmp_path, model, vectors, message):
    with pytest.raises(ModelCheckError, match=re.escape(message)):
        check(model, LIBERTY, tmp_path / "run", vectors=vectors)
    # refused before any bench is written or simulated, not judged
    assert not (tmp_path / "run").exists()
