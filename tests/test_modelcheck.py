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
    ('function : "IQ"', 'function : "A^IQ"', "the function of Q 'A^IQ' holds '^'"),
    ('function : "IQ"', 'function : "A&IQN"', "'IQN', not one of A, B, IQ"),
    ('function : "IQ";', "", "the function of Q is empty"),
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


# a cell of two outputs, each a function of the inputs and the node


@pytest.fixture(scope="module")
def mutex(tmp_path_factory):
    from plmuller.views.liberty import render_corners
    from tests.test_liberty import fabricated
    folder = tmp_path_factory.mktemp("mutex")
    liberty = folder / "mutex_1.lib"
    liberty.write_text(render_corners(cell("mutex_1"), [fabricated(cell("mutex_1"))], 10.0)[0])
    return write_verilog(cell("mutex_1"), liberty, folder / "mutex_1.v"), liberty


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_the_mutex_model_passes(tmp_path, mutex, seed):
    model, liberty = mutex
    summary = check_model("mutex_1", model, liberty, tmp_path / "run", seed=seed)
    assert summary == {"cell": "mutex_1", "seed": seed, "steps": STEPS, "mismatches": 0}


def test_the_mutex_model_follows_its_grants(tmp_path, mutex):
    model, liberty = mutex
    # R1 takes the grant, R2 waits, R1 leaves and G2 takes it; then R2 first and R1 waits
    vectors = [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0)]
    check_model("mutex_1", model, liberty, tmp_path / "run", vectors=vectors)
    log = (tmp_path / "run" / "mutex_1_bench.log").read_text().splitlines()
    assert [line.split(" : ")[1] for line in log] == ["0 0", "1 0", "1 0", "0 1", "0 0", "0 1", "0 1", "1 0", "0 0"]


def test_an_unknown_node_shows_only_where_both_requests_are_high(tmp_path, mutex):
    # the node starts unknown, and both requests low give low grants whatever it is
    model, liberty = mutex
    check_model("mutex_1", model, liberty, tmp_path / "run", vectors=[(0, 0), (0, 1), (0, 0)])
    log = (tmp_path / "run" / "mutex_1_bench.log").read_text().splitlines()
    assert log[0] == "step 0 0 0 : 0 0"


def test_a_swapped_grant_fails(tmp_path, mutex):
    model, liberty = mutex
    broken = edited(model, "assign G1 = R1 & (~R2 | iw);", "assign G1 = R1 & (~R2 | ~iw);", tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match=r"the model gives G1=., the statetable G1="):
        check_model("mutex_1", broken, liberty, tmp_path / "run")


def test_a_mutex_liberty_without_a_grant_function_fails(tmp_path, mutex):
    model, liberty = mutex
    changed = edited(liberty, 'function : "R2&(!R1|!IW)";', "", tmp_path / "edited.lib")
    with pytest.raises(ModelCheckError, match="the function of G2 is empty"):
        check_model("mutex_1", model, changed, tmp_path / "run")


def test_requests_rising_together_give_a_serial_order(tmp_path, mutex):
    from plmuller.circuits.function import function_of
    from plmuller.views.modelcheck import check_together, together

    model, liberty = mutex
    summary = check_together("mutex_1", model, liberty, tmp_path / "run")
    assert summary["runs"] == sum(len(step.serial) for step in together(function_of(cell("mutex_1"))))
    rows = {(row["state"], row["order"]): row for row in summary["rows"]}
    for order in ("R1 R2", "R2 R1"):
        row = rows[("R1=0 R2=0 IW=0", order)]
        assert row["step"] == "R1=1 R2=1"
        assert row["result"] in ("G1=1 G2=0", "G1=0 G2=1")
        assert row["serial"] == "R1 then R2 G1=1 G2=0, R2 then R1 G1=0 G2=1"


def test_a_mutex_that_grants_both_fails_the_serial_orders(tmp_path, mutex):
    from plmuller.views.modelcheck import check_together

    model, liberty = mutex
    broken = edited(model, "assign G2 = R2 & (~R1 | ~iw);", "assign G2 = R2;", tmp_path / "broken.v")
    with pytest.raises(ModelCheckError, match=r"the model gives G1=1 G2=1, which no serial order gives"):
        check_together("mutex_1", broken, liberty, tmp_path / "run")
