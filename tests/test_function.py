import re
import tomllib
from dataclasses import replace
from itertools import product
from pathlib import Path

import pytest

from plmuller.circuits import CircuitError, Row, cell
from plmuller.circuits.function import Expression, Function, expression, function_of, sdf_condition
from plmuller.views.handcheck import truth

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "arcs.toml").read_text())


def rows(table):
    found = []
    for text in table:
        inputs, state, after = (part.strip() for part in text.split(":"))
        found.append(Row(inputs, state, after))
    return found


def outputs(case):
    node = case.get("node", "IQ")
    return node, case.get("outputs", {case.get("output", "Q"): node})


def function(name):
    case = CASES[name]
    node, functions = outputs(case)
    return Function(case["inputs"], rows(case["table"]), name, case.get("resets", ()), node, functions)


@pytest.mark.parametrize("name", sorted(CASES))
def test_arcs_match_the_expected_list(name):
    found = function(name)
    arcs = [
        {"pin": arc.pin, "edge": arc.edge, "output_pin": arc.output_pin, "output": arc.output, "type": arc.kind,
         "sense": arc.sense, "when": [when for when, _ in found.groups(arc)]}
        for arc in found.arcs()
    ]
    only = next(iter(outputs(CASES[name])[1]))
    assert arcs == [{"output_pin": only, **arc} for arc in CASES[name]["arcs"]]


@pytest.mark.parametrize("name", [name for name in sorted(CASES) if "lone" in CASES[name]])
def test_lone_edges_match_the_expected_list(name):
    found = function(name)
    lones = [{"pin": lone.pin, "edge": lone.edge, "states": [found.state_of(lone, side) for side in lone.sides]}
             for lone in found.lones()]
    assert lones == CASES[name]["lone"]


def test_c2_1_description_gives_the_case_table():
    description = cell("c2_1")
    assert [f"{row.inputs} : {row.state} : {row.next}" for row in description.table] == CASES["c2_1"]["table"]


def test_mutex_1_description_gives_the_case():
    description = cell("mutex_1")
    case = CASES["mutex_1"]
    assert [f"{row.inputs} : {row.state} : {row.next}" for row in description.table] == case["table"]
    assert (description.inputs, description.outputs, description.node) == (("R1", "R2"), ("G1", "G2"), "IW")
    assert description.functions == case["outputs"]
    assert function_of(description).arcs() == function("mutex_1").arcs()


def test_mutex_1_r1_rise_leaves_a_holding_g2_alone():
    # R2 high and G2 holding (IW low): R1's rise moves neither grant, so it is a lone edge
    found = function("mutex_1")
    assert not [arc for arc in found.arcs() if arc.pin == "R1" and arc.edge == "rise" and arc.output_pin == "G2"]
    assert not found.moves(found.event((0, 1), 0, 0))
    assert found.moves(found.event((1, 1), 0, 1)) == [("G1", "fall"), ("G2", "rise")]


def test_mutex_1_r1_fall_with_r2_high_starts_with_g1_holding():
    found = function("mutex_1")
    (arc,) = [arc for arc in found.arcs() if (arc.pin, arc.edge, arc.output_pin) == ("R1", "fall", "G1")]
    assert arc.sides == ((0,), (1,))
    assert found.start(arc, (1,)) == ((1, 1), 1)
    (first, state), walk = found.path((1, 1), 1, entered=True)
    assert (first, state, walk) == ((1, 0), 1, ["R2"])
    # both requests low keep IW at either level, which no grant shows, so the lower is taken
    (arc,) = [arc for arc in found.arcs() if (arc.pin, arc.edge) == ("R1", "rise")]
    assert found.start(arc, (0,)) == ((0, 0), 0)


def test_a_start_that_the_outputs_tell_apart_at_both_levels_fails():
    # Y follows A alone, so A's rise with B high moves it from IQ low and from IQ high, and Q
    # tells the two apart
    found = Function(["A", "B"], rows(CASES["c2_1"]["table"]), "split", functions={"Q": "IQ", "Y": "A"})
    (arc,) = [arc for arc in found.arcs() if (arc.pin, arc.edge, arc.output_pin) == ("A", "rise", "Y")]
    assert arc.sides == ((0,), (1,))
    assert found.start(arc, (0,)) == ((0, 0), 0)
    with pytest.raises(CircuitError, match="at both of its levels"):
        found.start(arc, (1,))


@pytest.mark.parametrize("text, message", [
    ("R1&&IW", "'&' where a name is due"),
    ("R1&(!R2|IW", "leaves a parenthesis open"),
    ("R1^IW", "holds '^'"),
    ("R1*IW", "holds '*'"),
    ("R1 IW", "cannot be read past 'IW'"),
    ("R1&nokit", "'nokit', not one of R1, R2, IW"),
    ("R1&", "ends early"),
    ("", "is empty"),
    ("   ", "is empty"),
])
def test_a_garbled_function_fails(text, message):
    with pytest.raises(CircuitError, match=re.escape(message)):
        Function(["R1", "R2"], rows(CASES["mutex_1"]["table"]), "broken", node="IW",
                 functions={"G1": text, "G2": "R2&(!R1|!IW)"})


def test_an_output_without_a_function_fails():
    table = rows(CASES["mutex_1"]["table"])
    with pytest.raises(CircuitError, match="output G2 has no function"):
        Function(["R1", "R2"], table, "broken", node="IW", functions={"G1": "R1"}, outputs=("G1", "G2"))
    with pytest.raises(CircuitError, match="G3 has a function but is not an output"):
        Function(["R1", "R2"], table, "broken", node="IW", functions={"G1": "R1", "G3": "R2"}, outputs=("G1",))
    with pytest.raises(CircuitError, match="no output"):
        Function(["R1", "R2"], table, "broken", node="IW", functions={})
    with pytest.raises(CircuitError, match="output R1 is also an input"):
        Function(["R1", "R2"], table, "broken", node="IW", functions={"R1": "IW"})
    with pytest.raises(CircuitError, match="output G2 has no function"):
        function_of(replace(cell("mutex_1"), functions={"G1": "R1&(!R2|IW)"}))


def test_expressions_evaluate_with_unknown_levels():
    grant = Expression("R1&(!R2|IW)", ("R1", "R2", "IW"))
    for r1, r2, iw in product((0, 1), repeat=3):
        assert grant.value({"R1": r1, "R2": r2, "IW": iw}) == (r1 & ((1 - r2) | iw))
    # an unknown node decides the grant only where both requests are high
    assert grant.value({"R1": 1, "R2": 0, "IW": None}) == 1
    assert grant.value({"R1": 0, "R2": 1, "IW": None}) == 0
    assert grant.value({"R1": 1, "R2": 1, "IW": None}) is None
    assert Expression("!IW", ("IW",)).value({"IW": None}) is None
    # & binds tighter than |, and ! tighter than both
    assert Expression("A|B&C", ("A", "B", "C")).value({"A": 1, "B": 0, "C": 0}) == 1
    assert Expression("!A&B", ("A", "B")).value({"A": 1, "B": 1}) == 0


def test_expressions_in_verilog():
    assert Expression("R1&(!R2|IW)", ("R1", "R2", "IW")).verilog({"IW": "iw"}) == "R1 & (~R2 | iw)"
    assert Expression("!(A&B)|C&D", ("A", "B", "C", "D")).verilog({}) == "~(A & B) | (C & D)"
    assert Expression("A&B&C", ("A", "B", "C")).verilog({}) == "A & B & C"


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
def test_a_when_holds_on_its_own_side_states_only(name):
    # the groups of an arc split its side states, and side states that no settled state reaches
    # stay out as well
    found = function(name)
    for arc in found.arcs():
        names = found.others(arc.pin)
        groups = found.groups(arc)
        assert sorted(side for _, sides in groups for side in sides) == sorted(arc.sides)
        for when, sides in groups:
            for side in product((0, 1), repeat=len(names)):
                holds = not when or truth(when, dict(zip(names, side)))
                assert bool(holds) == (side in sides), (arc, when, side)


@pytest.mark.parametrize("name", sorted(CASES))
def test_a_known_side_state_selects_groups_that_hold_each_edge_it_makes(name):
    # OpenSTA drops a group without a condition once a conditional one on the same pins is
    # known true, so every group of a pin and output has a condition or none has
    found = function(name)
    for arc in found.arcs():
        names = found.others(arc.pin)
        pair = [other for other in found.arcs() if (other.pin, other.output_pin) == (arc.pin, arc.output_pin)]
        whens = {when for other in pair for when, _ in found.groups(other)}
        assert "" not in whens or whens == {""}, (arc, whens)
        for side in arc.sides:
            levels = dict(zip(names, side))
            chosen = [(other, when) for other in pair for when, _ in found.groups(other)
                      if not when or truth(when, levels)]
            for other in pair:
                if side in other.sides:
                    assert [when for each, when in chosen if each == other], (other, side)
            assert all(side in each.sides for each, _ in chosen), (side, chosen)


def test_a_clear_beside_a_combinational_arc_of_one_class_takes_its_condition():
    # Q = A&RESET_B: RESET_B's rise and its clear both need A high, so both groups name it
    found = Function(["A", "RESET_B"], rows(["- L : - : L", "H H : - : H", "L H : - : L"]), "gate", ("RESET_B",))
    groups = {(arc.edge, arc.kind): found.groups(arc) for arc in found.arcs() if arc.pin == "RESET_B"}
    assert groups == {("rise", "combinational"): [("A", ((1,),))], ("fall", "clear"): [("A", ((1,),))]}


def test_c2r_1_falls_name_the_idle_reset():
    found = function("c2r_1")
    falls = {arc.pin: found.groups(arc) for arc in found.arcs() if arc.edge == "fall" and arc.kind == "combinational"}
    assert falls == {"A": [("!B&RESET_B", ((0, 1),))], "B": [("!A&RESET_B", ((0, 1),))]}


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
    # the clear arc takes the conditions of the combinational rise beside it, A&B, and the rest of
    # the states in which Q is high; with A and B low the output is low already
    assert (clear.pin, clear.edge, clear.output) == ("RESET_B", "fall", "fall")
    assert found.groups(clear) == [("(!A&B) | (A&!B)", ((0, 1), (1, 0))), ("A&B", ((1, 1),))]


def test_a_reset_presets_an_inverted_output():
    # QN follows !IQ, so the reset that clears Q presets QN, and its sense is negative
    found = Function(["A", "B", "RESET_B"], rows(CASES["c2r_1"]["table"]), "c2rn", ("RESET_B",),
                     functions={"Q": "IQ", "QN": "!IQ"})
    resets = {(arc.output_pin, arc.output, arc.kind, arc.sense) for arc in found.arcs() if arc.pin == "RESET_B"
              and arc.edge == "fall"}
    assert resets == {("Q", "fall", "clear", "positive_unate"), ("QN", "rise", "preset", "negative_unate")}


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
