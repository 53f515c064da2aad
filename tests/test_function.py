import tomllib
from itertools import product
from pathlib import Path

import pytest

from plmuller.circuits import CircuitError, Row, cell
from plmuller.circuits.function import Function, expression, sdf_condition
from plmuller.views.handcheck import truth

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "arcs.toml").read_text())


def rows(table):
    found = []
    for text in table:
        inputs, state, after = (part.strip() for part in text.split(":"))
        found.append(Row(inputs, state, after))
    return found


def function(name):
    case = CASES[name]
    return Function(case["inputs"], rows(case["table"]), name, case.get("resets", ()))


@pytest.mark.parametrize("name", sorted(CASES))
def test_arcs_match_the_expected_list(name):
    found = function(name)
    arcs = [
        {"pin": arc.pin, "edge": arc.edge, "output": arc.output, "type": arc.kind, "sense": arc.sense,
         "when": found.when(arc)}
        for arc in found.arcs()
    ]
    assert arcs == CASES[name]["arcs"]


@pytest.mark.parametrize("name", [name for name in sorted(CASES) if "lone" in CASES[name]])
def test_lone_edges_match_the_expected_list(name):
    found = function(name)
    output = CASES[name].get("output", "Q")
    lones = [{"pin": lone.pin, "edge": lone.edge, "states": [found.state_of(lone, side, output) for side in lone.sides]}
             for lone in found.lones()]
    assert lones == CASES[name]["lone"]


def test_c2_1_description_gives_the_case_table():
    description = cell("c2_1")
    assert [f"{row.inputs} : {row.state} : {row.next}" for row in description.table] == CASES["c2_1"]["table"]


def test_every_arc_starts_from_a_reachable_state():
    for name in CASES:
        found = function(name)
        settled = set(found.settled())
        for arc in found.arcs():
            for side in arc.sides:
                vector, state = found.start(arc, side)
                assert (vector, state) in settled
                (first, _), walk = found.path(vector, state)
                assert found.forced(first) is not None
                levels = dict(zip(found.inputs, first))
                for pin in walk:
                    levels[pin] = 1 - levels[pin]
                assert tuple(levels[pin] for pin in found.inputs) == vector


def test_disagreeing_rows_fail():
    broken = Function(["A", "B"], rows(["L L : - : L", "L L : - : H", "H H : - : H", "L H : - : N",
                                        "H L : - : N"]), "broken")
    with pytest.raises(CircuitError, match="disagree"):
        broken.arcs()


def test_a_missing_row_fails():
    broken = Function(["A", "B"], rows(["L L : - : L", "H H : - : H", "L H : - : N"]), "broken")
    with pytest.raises(CircuitError, match="no statetable row"):
        broken.arcs()


@pytest.mark.parametrize("table", [["L Q : - : L"], ["L L : - : X"], ["L : - : L"], []])
def test_garbled_tables_fail(table):
    with pytest.raises(CircuitError):
        Function(["A", "B"], rows(table), "broken")


def test_a_reset_pin_must_be_an_input():
    with pytest.raises(CircuitError, match="reset pin"):
        Function(["A", "B"], rows(CASES["c2_1"]["table"]), "broken", ("nokit",))


def test_no_forcing_vector_fails():
    holding = Function(["A"], rows(["L : - : N", "H : - : N"]), "latchless")
    with pytest.raises(CircuitError, match="sets the stored level"):
        holding.settled()


def test_expressions():
    assert expression(["A", "B"], [(1, 1)]) == "A&B"
    assert expression(["A"], [(0,), (1,)]) == ""
    assert expression(["A", "B"], [(0, 0), (1, 1)]) == "(!A&!B) | (A&B)"
    assert expression(["A", "B", "R"], [(0, 1, 1), (1, 0, 1), (1, 1, 1)]) == "(B&R) | (A&R)"


@pytest.mark.parametrize("name", sorted(CASES))
def test_a_when_holds_on_the_measured_side_states_only(name):
    # side states that no settled state reaches stay out as well; clear and preset arcs are
    # unconditional
    found = function(name)
    for arc in found.arcs():
        if arc.kind != "combinational":
            assert found.when(arc) == ""
            continue
        names = found.others(arc.pin)
        when = found.when(arc)
        for side in product((0, 1), repeat=len(names)):
            holds = not when or truth(when, dict(zip(names, side)))
            assert bool(holds) == (side in arc.sides), (arc, when, side)


def test_c2r_1_falls_name_the_idle_reset():
    found = function("c2r_1")
    falls = {arc.pin: found.when(arc) for arc in found.arcs() if arc.edge == "fall" and arc.kind == "combinational"}
    assert falls == {"A": "!B&RESET_B", "B": "!A&RESET_B"}


def test_sdf_conditions():
    assert sdf_condition("") == ""
    assert sdf_condition("B") == "B == 1'b1"
    assert sdf_condition("!B&RESET_B") == "B == 1'b0 && RESET_B == 1'b1"
    assert sdf_condition("(!A&!B) | C") == "(A == 1'b0 && B == 1'b0) || C == 1'b1"


def test_entered_walks_end_with_an_edge_into_the_state():
    for name in CASES:
        found = function(name)
        for vector, state in found.settled():
            (first, first_state), walk = found.path(vector, state, entered=True)
            assert walk, (name, vector, state)
            assert found.forced(first) == first_state
            levels, stored = dict(zip(found.inputs, first)), first_state
            for pin in walk:
                levels[pin] = 1 - levels[pin]
                stored = found.next(tuple(levels[p] for p in found.inputs), stored)
            assert (tuple(levels[pin] for pin in found.inputs), stored) == (vector, state)


def test_a_forcing_state_is_entered_from_elsewhere():
    found = function("c2_1")
    assert found.path((1, 1), 1) == (((1, 1), 1), [])
    (first, _), walk = found.path((1, 1), 1, entered=True)
    assert first != (1, 1) and len(walk) == 2


def test_c2r_1_description_gives_the_case_table():
    description = cell("c2r_1")
    assert [f"{row.inputs} : {row.state} : {row.next}" for row in description.table] == CASES["c2r_1"]["table"]
    assert description.resets == tuple(CASES["c2r_1"]["resets"])
    found = Function(description.inputs, description.table, "c2r_1", description.resets)
    (clear,) = [arc for arc in found.arcs() if arc.kind == "clear"]
    # a clear arc stays unconditional, though with A and B low the output is low already
    assert (clear.pin, clear.edge, clear.output, found.when(clear)) == ("RESET_B", "fall", "fall", "")


def test_a_reset_idles_at_the_level_that_frees_the_state():
    assert function("c2r_1").idle() == {"RESET_B": 1}
    assert function("c2_1").idle() == {}
    # a reset that forces the state at both levels has no idle level
    both = Function(["A", "R"], rows(["- L : - : L", "- H : - : H"]), "broken", ("R",))
    with pytest.raises(CircuitError, match="no single idle level"):
        both.idle()


def test_states_with_the_reset_idle_are_walked_to_as_in_a_handshake():
    found = function("c2r_1")
    for vector, state in found.settled():
        (first, _), walk = found.path(vector, state, entered=True)
        if vector[2] == 1:
            assert first[2] == 1 and "RESET_B" not in walk, (vector, state, walk)
    # a state under reset is still reached, through the reset where it must be
    (first, _), walk = found.path((0, 0, 0), 0, entered=True)
    assert walk == ["RESET_B"]
