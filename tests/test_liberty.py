import json
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from plmuller.char.grid import LOADS, SLEWS
from plmuller.circuits import Cell, CircuitError, Row, cell
from plmuller.circuits.function import function_of
from plmuller.views.liberty import (MAX_TRANSITION, NS, LibertyError, area_of, below, max_capacitance, read_result,
                                    render_corners, render_liberty, write_liberties)

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "arcs.toml").read_text())
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
# a load line where the characteriser adds one at a bend, and another for a second 7x8 set
ADDED_LOAD = 0.0122
OTHER_LOAD = 0.0506
ADDED_SLEW = 0.05


def description(name):
    case = CASES[name]
    rows = []
    for text in case["table"]:
        inputs, state, after = (part.strip() for part in text.split(":"))
        rows.append(Row(inputs, state, after))
    node = case.get("node", "IQ")
    functions = case.get("outputs", {case.get("output", "Q"): node})
    return Cell(name=name, inputs=tuple(case["inputs"]), outputs=tuple(functions), devices=(), node=node,
                table=tuple(rows), functions=dict(functions), resets=tuple(case.get("resets", ())))


def fabricated(described, delay=100e-12):
    # a result with distinct, known numbers: delay grows with slew and load, by 0.5 ps more in each
    # further group of an arc, energy 10 fJ
    function = function_of(described)
    arcs = []
    for k, arc in enumerate(function.arcs()):
        groups = []
        for g, (when, sides) in enumerate(function.groups(arc)):
            table = [[delay + k * 1e-12 + g * 0.5e-12 + slew * 1e-10 + load * 1e-9 for load in LOADS]
                     for slew in SLEWS]
            groups.append({"when": when, "sides": [list(side) for side in sides], "delay": table,
                           "slew": [[value / 2 for value in row] for row in table]})
        worst = groups[-1]
        arcs.append({"pin": arc.pin, "edge": arc.edge, "output": arc.output_pin, "output_edge": arc.output,
                     "kind": arc.kind, "sense": arc.sense, "sides": [list(side) for side in arc.sides],
                     "index_1": list(SLEWS), "index_2": list(LOADS), "delay": worst["delay"],
                     "slew": worst["slew"], "energy": [[10e-15] * len(LOADS) for _ in SLEWS], "groups": groups})
    lones = [{"pin": lone.pin, "edge": lone.edge, "when": function.state_of(lone, side),
              "index_1": list(SLEWS), "energy": [-1e-15 if lone.edge == "rise" else 1.5e-15] * len(SLEWS)}
             for lone in function.lones() for side in lone.sides]
    leakage = [{"when": function.condition(vector, state), "node": state,
                "power": 200e-12 + k * 1e-12, "supply": 200e-12}
               for k, (vector, state) in enumerate(function.settled())]
    capacitance = {pin: {"rise": [2e-15, 3e-15], "fall": [2.5e-15]} for pin in described.inputs}
    return {"cell": described.name, "corner": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25.0,
            "inputs": list(described.inputs), "outputs": list(described.outputs), "arcs": arcs, "lones": lones,
            "leakage": leakage, "capacitance": capacitance}


def reindexed(arc, slews, loads, k=0):
    # an arc's tables on other indexes, by the same formula as fabricated()
    for g, group in enumerate(arc["groups"]):
        table = [[100e-12 + k * 1e-12 + g * 0.5e-12 + slew * 1e-10 + load * 1e-9 for load in loads]
                 for slew in slews]
        group.update(delay=table, slew=[[value / 2 for value in row] for row in table])
    worst = arc["groups"][-1]
    arc.update(index_1=list(slews), index_2=list(loads), delay=worst["delay"], slew=worst["slew"],
               energy=[[10e-15] * len(loads) for _ in slews])


def transitions(arc, last, first=None):
    # an arc's transition rows at the largest slew (and the least, if given), in ns
    arc["slew"][-1] = [value / NS for value in last]
    if first is not None:
        arc["slew"][0] = [value / NS for value in first]


def read(text, name):
    return parse_liberty(text).get_group("cell", name)


def unquote(value):
    return str(value).strip('"')


def groups(found, output):
    pin = [group for group in found.get_groups("pin") if group.args[0] == output][0]
    arcs = []
    for timing in pin.get_groups("timing"):
        tables = sorted(group.group_name for group in timing.groups)
        for name in tables:
            if name.startswith("cell_"):
                arcs.append({"pin": unquote(timing["related_pin"]), "output": name[5:],
                             "type": str(timing["timing_type"]), "sense": str(timing["timing_sense"]),
                             "when": unquote(timing.get("when") or "")})
    return sorted(arcs, key=lambda arc: (arc["pin"], arc["output"], arc["when"]))


def expected_groups(name, output):
    # the case's arcs to output, one entry a condition, in the order of groups()
    return sorted(({"pin": arc["pin"], "output": arc["output"], "type": arc["type"], "sense": arc["sense"],
                    "when": when} for arc in CASES[name]["arcs"] for when in arc["when"]
                   if arc.get("output_pin", output) == output),
                  key=lambda arc: (arc["pin"], arc["output"], arc["when"]))


@pytest.mark.parametrize("name", sorted(CASES))
def test_arcs_in_the_liberty_follow_the_statetable(name):
    described = description(name)
    text = render_corners(described, [fabricated(described)], 10.0)[0]
    found = read(text, name)
    for output in described.outputs:
        assert groups(found, output) == expected_groups(name, output)


def test_units_and_scaling():
    described = description("c2_1")
    result = fabricated(described)
    found = read(render_corners(described, [result], 18.144)[0], "c2_1")
    assert float(found["area"]) == pytest.approx(18.144)
    pin = [group for group in found.get_groups("pin") if group.args[0] == "Q"][0]
    timing = pin.get_groups("timing")[0]
    values = timing.get_groups("cell_rise")[0].get_array("values")
    assert values[1][2] == pytest.approx(result["arcs"][0]["delay"][1][2] * 1e9, rel=1e-5)
    power = pin.get_groups("internal_power")[0]
    assert power.get_groups("rise_power")[0].get_array("values")[0][0] == pytest.approx(0.01)
    a = [group for group in found.get_groups("pin") if group.args[0] == "A"][0]
    assert float(a["rise_capacitance"]) == pytest.approx(0.0025)
    assert float(a["fall_capacitance"]) == pytest.approx(0.0025)
    assert float(a["capacitance"]) == pytest.approx(0.0025)
    leak = [float(group["value"]) for group in found.get_groups("leakage_power")]
    assert float(found["cell_leakage_power"]) == pytest.approx(sum(leak) / len(leak))
    assert leak[0] == pytest.approx(200.0)
    statetable = found.get_groups("statetable")[0]
    assert [row.strip() for row in unquote(statetable["table"]).replace("\\", "").split(",")] == CASES["c2_1"]["table"]


def test_first_line_names_the_command():
    described = description("c2_1")
    assert render_corners(described, [fabricated(described)], 1.0)[0].splitlines()[0] == \
        "/* written by python -m plmuller.views c2_1 */"


def test_two_timings_under_one_condition_fail():
    described = description("c2_1")
    result = fabricated(described)
    result["arcs"].append(dict(result["arcs"][0]))
    with pytest.raises(LibertyError, match="two cell_rise"):
        render_liberty(described, result, 1.0, {"Q": 0.3})


def b_groups(text):
    pin = [group for group in read(text, "c2asym_1").get_groups("pin") if group.args[0] == "Q"][0]
    return {unquote(timing.get("when") or ""): timing for timing in pin.get_groups("timing")
            if unquote(timing["related_pin"]) == "B"}


def test_each_condition_holds_every_edge_of_its_side_states():
    # c2asym_1's B falls Q in either state of A and raises it only with A high: the A group takes
    # both edges, !A the fall alone, each table from its own side state
    described = description("c2asym_1")
    result = fabricated(described)
    found = b_groups(render_corners(described, [result], 1.0)[0])
    assert sorted(found) == ["!A", "A"]
    assert sorted(group.group_name for group in found["A"].groups) == \
        ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert sorted(group.group_name for group in found["!A"].groups) == ["cell_fall", "fall_transition"]
    assert [unquote(found[when]["sdf_cond"]) for when in ("A", "!A")] == ["A == 1'b1", "A == 1'b0"]
    (fall,) = [arc for arc in result["arcs"] if (arc["pin"], arc["edge"]) == ("B", "fall")]
    for when, timing in found.items():
        (group,) = [group for group in fall["groups"] if group["when"] == when]
        values = timing.get_groups("cell_fall")[0].get_array("values").tolist()
        assert [value for row in values for value in row] == pytest.approx(
            [v * 1e9 for row in group["delay"] for v in row], rel=1e-5)
    assert fall["groups"][0]["delay"] != fall["groups"][1]["delay"]


@pytest.mark.parametrize("first", ["", "A"])
def test_a_group_without_a_condition_beside_a_conditional_one_fails(first):
    # either order of the two groups on B to Q
    described = description("c2asym_1")
    result = fabricated(described)
    (fall,) = [arc for arc in result["arcs"] if (arc["pin"], arc["edge"]) == ("B", "fall")]
    whole = dict(fall["groups"][-1], when="")
    (rise,) = [arc for arc in result["arcs"] if (arc["pin"], arc["edge"]) == ("B", "rise")]
    fall["groups"] = [whole]
    if first == "":
        result["arcs"].remove(fall)
        result["arcs"].insert(result["arcs"].index(rise), fall)
    with pytest.raises(LibertyError, match="from B to Q has no condition beside groups that have one"):
        render_liberty(described, result, 1.0, {"Q": 0.3})


def test_groups_of_one_condition_each_pass_without_it():
    # every group of a pin unconditional is no default arc: a lone unconditional B fall passes
    described = description("c2asym_1")
    result = fabricated(described)
    result["arcs"] = [arc for arc in result["arcs"] if arc["pin"] != "B" or arc["edge"] == "fall"]
    (fall,) = [arc for arc in result["arcs"] if arc["pin"] == "B"]
    fall["groups"] = [dict(fall["groups"][-1], when="")]
    text = render_liberty(described, result, 1.0, {"Q": 0.3})
    assert sorted(b_groups(text)) == [""]


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc.pop("groups"), "has no timing groups"),
    (lambda arc: arc.update(groups=[]), "has no timing groups"),
    (lambda arc: arc["groups"][0].pop("when"), "has no condition"),
    (lambda arc: arc["groups"][0].update(when=None), "has no condition"),
    (lambda arc: arc["groups"][0].pop("delay"), "not 7 rows"),
    (lambda arc: arc["groups"][0]["slew"].pop(), "not 7 rows"),
    (lambda arc: arc["groups"][0]["delay"][2].pop(), f"has not {len(LOADS)} values"),
    (lambda arc: arc["groups"][0]["delay"][0].__setitem__(0, math.nan), "not a finite number"),
    (lambda arc: arc["groups"][0]["slew"][1].__setitem__(3, "0.2"), "not a finite number"),
])
def test_a_missing_or_garbled_group_fails(change, message):
    described = description("c2asym_1")
    result = fabricated(described)
    (fall,) = [arc for arc in result["arcs"] if (arc["pin"], arc["edge"]) == ("B", "fall")]
    change(fall)
    with pytest.raises(LibertyError, match=message):
        render_liberty(described, result, 1.0, {"Q": 0.3})


@pytest.mark.parametrize("change, message", [
    (lambda result: result.update(cell="nokit_1"), "not c2_1"),
    (lambda result: result.update(inputs=["B", "A"]), "pins differ"),
    (lambda result: result.update(leakage=[]), "no leakage"),
    (lambda result: result["capacitance"].pop("B"), "no capacitance of B"),
    (lambda result: result.update(outputs=["Q", "QN"]), "pins differ"),
    (lambda result: result.pop("outputs"), "pins differ"),
])
def test_a_result_that_does_not_fit_fails(change, message):
    described = description("c2_1")
    result = fabricated(described)
    change(result)
    with pytest.raises(LibertyError, match=message):
        render_liberty(described, result, 1.0, {"Q": 0.3})


def test_a_garbled_or_missing_result_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        read_result(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{\"cell\": ")
    with pytest.raises(LibertyError, match="cannot read"):
        read_result(tmp_path / "garbled.json")
    (tmp_path / "short.json").write_text(json.dumps({"cell": "c2_1"}))
    with pytest.raises(LibertyError, match="has no corner"):
        read_result(tmp_path / "short.json")


def test_area_comes_from_the_lef(tmp_path):
    lef = tmp_path / "c2_1.lef"
    lef.write_text("MACRO c2_1\n  SIZE 4.8 BY 3.78 ;\nEND c2_1\n")
    assert area_of(lef, "c2_1") == pytest.approx(18.144)
    with pytest.raises(LibertyError, match="no SIZE"):
        area_of(lef, "nokit_1")
    with pytest.raises(LibertyError, match="cannot read"):
        area_of(tmp_path / "none.lef", "c2_1")


@pytest.mark.built
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", ["c2_1", "c2r_1", "c2asym_1", "mutex_1"])
def test_the_built_liberty_reads_back(name, corner):
    path = ROOT / "build" / "views" / "lib" / corner / f"{name}.lib"
    result = json.loads((ROOT / "build" / "char" / name / corner / "result.json").read_text())
    found = read(path.read_text(), name)
    described = cell(name)
    for output in described.outputs:
        assert groups(found, output) == expected_groups(name, output)
        pin = [group for group in found.get_groups("pin") if group.args[0] == output][0]
        for timing in pin.get_groups("timing"):
            when = unquote(timing.get("when") or "")
            for table in timing.get_groups("cell_rise") + timing.get_groups("cell_fall"):
                arc = next(arc for arc in result["arcs"] if arc["pin"] == unquote(timing["related_pin"])
                           and arc["output"] == output and f"cell_{arc['output_edge']}" == table.group_name)
                (group,) = [group for group in arc["groups"] if group["when"] == when]
                values = table.get_array("values").tolist()
                assert [value for row in values for value in row] == pytest.approx(
                    [v * 1e9 for row in group["delay"] for v in row], rel=1e-5)
    # states that no pin tells apart share one leakage group
    assert [unquote(group["when"]) for group in found.get_groups("leakage_power")] == \
        list(dict.fromkeys(state["when"] for state in result["leakage"]))


def q_limit(text, name):
    pin = [group for group in read(text, name).get_groups("pin") if group.args[0] == "Q"][0]
    return float(pin["max_capacitance"])


# rows at the largest slew, ns, on LOADS (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CROSSING = [0.1, 0.5, 0.9, 1.5, 2.0, 2.8, 4.0]
LATE = [0.1, 0.5, 0.9, 1.5, 2.0, 2.3, 2.6]
NEVER = [0.1, 0.3, 0.5, 0.8, 1.2, 1.8, 2.5]


def test_max_capacitance_where_the_transition_passes_the_limit():
    result = fabricated(description("c2_1"))
    transitions(result["arcs"][0], CROSSING)
    # between 0.108 pF (2.0 ns) and 0.18 pF (2.8 ns): 0.108 + 0.072 * 0.5074 / 0.8
    assert max_capacitance(result) == pytest.approx(0.153666, abs=1e-9)
    # the least slew's row plays no part
    transitions(result["arcs"][0], CROSSING, first=[3.0] * len(LOADS))
    assert max_capacitance(result) == pytest.approx(0.153666, abs=1e-9)


def test_max_capacitance_where_the_transition_never_reaches_the_limit():
    result = fabricated(description("c2_1"))
    for arc in result["arcs"]:
        transitions(arc, NEVER)
    assert max_capacitance(result) == 0.3
    described = description("c2_1")
    assert q_limit(render_corners(described, [result], 1.0)[0], "c2_1") == 0.3


@pytest.mark.parametrize("at_0108, expected", [
    # equal at 0.108 pF gives that load
    (MAX_TRANSITION, 0.108),
    # a hair above: 0.108 - 0.0432 * 1e-6 / (2.5074 + 1e-6 - 1.5)
    (MAX_TRANSITION + 1e-6, 0.108 - 0.0432e-6 / 1.007401),
    # a hair below: 0.108 + 0.072 * 1e-6 / (2.8 - 2.5074 + 1e-6)
    (MAX_TRANSITION - 1e-6, 0.108 + 0.072e-6 / 0.292601),
])
def test_max_capacitance_just_past_the_limit(at_0108, expected):
    assert (MAX_TRANSITION / NS) * NS == MAX_TRANSITION
    result = fabricated(description("c2_1"))
    transitions(result["arcs"][2], [0.1, 0.5, 0.9, 1.5, at_0108, 2.8, 4.0])
    found = max_capacitance(result)
    assert found == pytest.approx(expected, abs=1e-12)
    if at_0108 > MAX_TRANSITION:
        assert found < 0.108
    elif at_0108 < MAX_TRANSITION:
        assert found > 0.108


@pytest.mark.parametrize("first, second", [(CROSSING, LATE), (LATE, CROSSING)])
def test_max_capacitance_takes_the_least_table(first, second):
    result = fabricated(description("c2_1"))
    transitions(result["arcs"][0], first)
    transitions(result["arcs"][3], second)
    assert max_capacitance(result) == pytest.approx(0.153666, abs=1e-9)


def test_the_written_limit_is_rounded_down():
    described = description("c2_1")
    result = fabricated(described)
    transitions(result["arcs"][0], [0.1, 0.5, 0.9, 1.5, 2.0, 2.7, 4.0])
    # 0.108 + 0.072 * 0.5074 / 0.7 = 0.16018971..., which rounds to 0.16019
    assert max_capacitance(result) == pytest.approx(0.108 + 0.072 * 0.5074 / 0.7, abs=1e-12)
    assert "max_capacitance : 0.160189;" in render_corners(described, [result], 1.0)[0]
    assert [below(value) for value in (0.3, 0.153666, 0.1069119221808967, 0.0012345678)] == \
        ["0.3", "0.153666", "0.106911", "0.00123456"]


def test_a_late_crossing_alone():
    result = fabricated(description("c2_1"))
    transitions(result["arcs"][3], LATE)
    # between 0.18 pF (2.3 ns) and 0.3 pF (2.6 ns): 0.18 + 0.12 * 0.2074 / 0.3
    assert max_capacitance(result) == pytest.approx(0.26296, abs=1e-9)


def corner_results(described, rows):
    found = []
    for corner, row in zip(CORNERS, rows):
        result = fabricated(described)
        result["corner"] = corner
        transitions(result["arcs"][1], row)
        found.append(result)
    return found


@pytest.mark.parametrize("rows", [(CROSSING, LATE, NEVER), (NEVER, LATE, CROSSING), (LATE, CROSSING, NEVER)])
def test_every_corner_takes_the_least_max_capacitance(rows):
    described = description("c2r_1")
    results = corner_results(described, rows)
    figures = [max_capacitance(result) for result in results]
    assert len(set(figures)) == 3
    texts = render_corners(described, results, 1.0)
    for text, result in zip(texts, results):
        assert f"operating_conditions ({result['corner']})" in text
        assert q_limit(text, "c2r_1") == pytest.approx(0.153666, rel=1e-5)


def test_the_written_corners_carry_the_least(tmp_path):
    described = description("c2_1")
    results = corner_results(described, (LATE, NEVER, CROSSING))
    sources = []
    for result in results:
        sources.append(tmp_path / f"{result['corner']}.json")
        sources[-1].write_text(json.dumps(result))
    lef = tmp_path / "c2_1.lef"
    lef.write_text("MACRO c2_1\n  SIZE 4.8 BY 3.78 ;\nEND c2_1\n")
    targets = [tmp_path / "lib" / corner / "c2_1.lib" for corner in CORNERS]
    assert write_liberties(described, sources, lef, targets) == targets
    for target in targets:
        assert q_limit(target.read_text(), "c2_1") == pytest.approx(0.153666, rel=1e-5)
    # a missing corner fails and writes nothing
    for target in targets:
        target.unlink()
    with pytest.raises(LibertyError, match="cannot read"):
        write_liberties(described, sources[:2] + [tmp_path / "none.json"], lef, targets)
    assert not any(target.exists() for target in targets)


def ragged(arc):
    arc["slew"][3].pop()


def short(arc):
    arc["slew"].pop()


def word(arc):
    arc["slew"][-1][2] = "0.4"


def empty(arc):
    arc["slew"][-1][2] = None


def unindexed(arc):
    arc.pop("index_2")


def untabled(arc):
    arc.pop("slew")


def unsorted_loads(arc):
    arc["index_2"][2], arc["index_2"][3] = arc["index_2"][3], arc["index_2"][2]


def repeated_load(arc):
    arc["index_2"][3] = arc["index_2"][2]


def unsorted_slews(arc):
    arc["index_1"][0], arc["index_1"][1] = arc["index_1"][1], arc["index_1"][0]


def not_a_number(arc):
    arc["slew"][-1][4] = math.nan


def infinite(arc):
    arc["slew"][-1][6] = math.inf


def infinite_load(arc):
    arc["index_2"][-1] = math.inf


def past_at_the_least_load(arc):
    arc["slew"][-1][0] = 3.0 / NS


@pytest.mark.parametrize("change, message", [
    (ragged, "has not 7 values"), (short, "has not 7 rows"), (word, "not a finite number"),
    (empty, "not a finite number"), (unindexed, "no index_2"), (untabled, "no slew"),
    (unsorted_loads, "index_2 does not increase"), (repeated_load, "index_2 does not increase"),
    (unsorted_slews, "index_1 does not increase"), (not_a_number, "not a finite number"),
    (infinite, "not a finite number"), (infinite_load, "not a finite number"),
    (past_at_the_least_load, "past 2.5074 ns already"),
])
def test_a_garbled_transition_table_fails(change, message):
    described = description("c2_1")
    result = fabricated(described)
    change(result["arcs"][1])
    with pytest.raises(LibertyError, match=message):
        max_capacitance(result)
    with pytest.raises(LibertyError, match=message):
        render_corners(described, [fabricated(described), result], 1.0)


def test_no_transition_tables_fail():
    result = fabricated(description("c2_1"))
    result["arcs"] = []
    with pytest.raises(LibertyError, match="no transition tables"):
        max_capacitance(result)
    with pytest.raises(LibertyError, match="no corners"):
        render_corners(description("c2_1"), [], 1.0)


def indexes(group):
    return tuple(tuple(float(v) for v in group.get_array(key).flatten())
                 for key in ("index_1", "index_2") if group.get(key) is not None)


def tables(group):
    for child in group.groups:
        if child.get("values") is not None:
            yield child
        else:
            yield from tables(child)


def test_every_table_names_a_template_of_its_own_indexes():
    described = description("c2r_1")
    result = fabricated(described)
    loads = sorted(LOADS + (ADDED_LOAD,))
    for k, arc in enumerate(result["arcs"][:3]):
        reindexed(arc, SLEWS, loads, k)
    reindexed(result["arcs"][3], sorted(SLEWS + (ADDED_SLEW,)), LOADS, 3)
    reindexed(result["arcs"][4], SLEWS, sorted(LOADS + (OTHER_LOAD,)), 4)
    for lone in result["lones"]:
        if lone["pin"] == "B":
            lone["index_1"] = sorted(SLEWS + (ADDED_SLEW,))
            lone["energy"] = lone["energy"] + [lone["energy"][-1]]
    text = render_corners(described, [result], 1.0)[0]
    library = parse_liberty(text)
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            name = unquote(group.args[0])
            assert name not in templates
            templates[name] = indexes(group)
    used = set()
    found = tables(library.get_group("cell", "c2r_1"))
    for table in found:
        name = unquote(table.args[0])
        used.add(name)
        assert indexes(table) == templates[name], (table.group_name, name)
    assert used == set(templates)
    assert set(templates) == {"TIMING_DELAY_7x8ds1", "TIMING_DELAY_8x7ds1", "TIMING_DELAY_7x8ds1_2",
                              "TIMING_DELAY_7x7ds1", "POWER_7x8ds1", "POWER_8x7ds1", "POWER_7x8ds1_2",
                              "POWER_7x7ds1", "passive_POWER_7x1ds1", "passive_POWER_8x1ds1"}
    assert templates["TIMING_DELAY_7x8ds1"][1] == pytest.approx(loads)


def test_the_kit_grid_keeps_the_kit_template_names():
    described = description("c2_1")
    library = parse_liberty(render_corners(described, [fabricated(described)], 1.0)[0])
    names = [unquote(group.args[0]) for kind in ("lu_table_template", "power_lut_template")
             for group in library.get_groups(kind)]
    assert names == ["TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "passive_POWER_7x1ds1"]


def crossings(result):
    # numpy.interp along each transition row at the largest slew; past the row's end it gives
    # the largest load
    figures = []
    for arc in result["arcs"]:
        row = numpy.array(arc["slew"][-1]) * 1e9
        assert numpy.all(numpy.diff(row) > 0)
        figures.append(float(numpy.interp(MAX_TRANSITION, row, arc["index_2"])))
    return min(figures)


@pytest.mark.built
def test_the_built_max_capacitance_of_c2_1_at_typ():
    result = json.loads((ROOT / "build" / "char" / "c2_1" / "typ_1p20V_25C" / "result.json").read_text())
    assert max_capacitance(result) == pytest.approx(crossings(result), rel=1e-9)


@pytest.mark.built
def test_the_built_liberty_carries_the_least_max_capacitance_and_its_own_templates():
    figures = [crossings(json.loads((ROOT / "build" / "char" / "c2_1" / corner / "result.json").read_text()))
               for corner in CORNERS]
    for corner in CORNERS:
        text = (ROOT / "build" / "views" / "lib" / corner / "c2_1.lib").read_text()
        assert q_limit(text, "c2_1") == pytest.approx(min(figures), rel=1e-5)
        library = parse_liberty(text)
        templates = {unquote(group.args[0]): indexes(group)
                     for kind in ("lu_table_template", "power_lut_template") for group in library.get_groups(kind)}
        for table in tables(library.get_group("cell", "c2_1")):
            assert indexes(table) == templates[unquote(table.args[0])], (corner, table.group_name)


# cells of several outputs


def pin_of(text, name, output):
    return [group for group in read(text, name).get_groups("pin") if group.args[0] == output][0]


def test_the_mutex_liberty_reads_back_with_a_pin_a_grant():
    described = cell("mutex_1")
    text = render_corners(described, [fabricated(described)], 10.0)[0]
    found = read(text, "mutex_1")
    statetable = found.get_groups("statetable")[0]
    assert [unquote(arg) for arg in statetable.args] == ["R1 R2", "IW"]
    assert [row.strip() for row in unquote(statetable["table"]).replace("\\", "").split(",")] == \
        CASES["mutex_1"]["table"]
    pins = {unquote(group.args[0]): group for group in found.get_groups("pin")}
    assert str(pins["IW"]["direction"]) == "internal"
    assert {name: unquote(pins[name]["function"]) for name in ("G1", "G2")} == CASES["mutex_1"]["outputs"]
    powers = {(output, unquote(group["related_pin"])): sorted(table.group_name for table in group.groups)
              for output in ("G1", "G2") for group in pins[output].get_groups("internal_power")}
    assert powers == {("G1", "R1"): ["fall_power", "rise_power"], ("G1", "R2"): ["rise_power"],
                      ("G2", "R1"): ["rise_power"], ("G2", "R2"): ["fall_power", "rise_power"]}
    lones = {unquote(group["when"]) for group in pins["R1"].get_groups("internal_power")}
    assert lones == {"R2&!G1&G2"}


def test_states_that_no_pin_tells_apart_share_one_leakage_figure():
    # IW is kept at either level with both requests low, where both grants are low
    described = cell("mutex_1")
    for order in (1, -1):
        result = fabricated(described)
        both = [state for state in result["leakage"] if state["when"] == "!R1&!R2&!G1&!G2"]
        assert [state["node"] for state in both] == [0, 1]
        for state, power in zip(both, (100e-12, 300e-12)[::order]):
            state["power"] = power
        found = read(render_corners(described, [result], 10.0)[0], "mutex_1")
        leak = {unquote(group["when"]): float(group["value"]) for group in found.get_groups("leakage_power")}
        assert len(leak) == len(result["leakage"]) - 1
        assert leak["!R1&!R2&!G1&!G2"] == pytest.approx(200.0)
        assert float(found["cell_leakage_power"]) == pytest.approx(sum(leak.values()) / len(leak))


def test_lone_edges_that_share_a_condition_take_the_mean():
    described = cell("mutex_1")
    result = fabricated(described)
    twin = dict(next(lone for lone in result["lones"] if lone["pin"] == "R1" and lone["edge"] == "rise"))
    twin["energy"] = [-3e-15] * len(SLEWS)
    result["lones"].append(twin)
    pin = pin_of(render_corners(described, [result], 10.0)[0], "mutex_1", "R1")
    (group,) = [group for group in pin.get_groups("internal_power") if unquote(group["when"]) == "R2&!G1&G2"]
    assert group.get_groups("rise_power")[0].get_array("values")[0][0] == pytest.approx(-0.002)
    twin["index_1"] = list(SLEWS[:-1])
    with pytest.raises(LibertyError, match="two indexes"):
        render_corners(described, [result], 10.0)


@pytest.mark.parametrize("first, second", [(CROSSING, LATE), (LATE, CROSSING)])
def test_each_output_takes_its_own_least_max_capacitance(first, second):
    # the grants' own load limit left out, so that the transitions decide
    described = replace(cell("mutex_1"), loads={})
    result = fabricated(described)
    for arc in result["arcs"]:
        transitions(arc, NEVER)
    g1 = next(arc for arc in result["arcs"] if arc["output"] == "G1")
    g2 = next(arc for arc in result["arcs"] if arc["output"] == "G2")
    transitions(g1, first)
    transitions(g2, second)
    limits = {"G1": max_capacitance(result, "G1"), "G2": max_capacitance(result, "G2")}
    assert sorted(limits.values()) == [pytest.approx(0.153666, abs=1e-9), pytest.approx(0.26296, abs=1e-9)]
    text = render_corners(described, [result], 10.0)[0]
    for output in ("G1", "G2"):
        assert float(pin_of(text, "mutex_1", output)["max_capacitance"]) == pytest.approx(limits[output], rel=1e-5)
    with pytest.raises(LibertyError, match="arcs to G1 G2; name one"):
        max_capacitance(result)


@pytest.mark.parametrize("rows", [(CROSSING, LATE, NEVER), (NEVER, LATE, CROSSING)])
def test_each_output_takes_the_least_of_the_corners(rows):
    described = replace(cell("mutex_1"), loads={})
    results = []
    for corner, row in zip(CORNERS, rows):
        result = fabricated(described)
        result["corner"] = corner
        for arc in result["arcs"]:
            transitions(arc, NEVER)
        transitions(next(arc for arc in result["arcs"] if arc["output"] == "G2"), row)
        results.append(result)
    for text in render_corners(described, results, 10.0):
        assert float(pin_of(text, "mutex_1", "G2")["max_capacitance"]) == pytest.approx(0.153666, rel=1e-5)
        assert float(pin_of(text, "mutex_1", "G1")["max_capacitance"]) == 0.3


def test_an_output_without_a_function_or_arcs_fails():
    described = cell("mutex_1")
    result = fabricated(described)
    with pytest.raises(LibertyError, match="output G2 has no function"):
        render_liberty(replace(described, functions={"G1": "R1&(!R2|IW)"}), result, 1.0, {"G1": 0.3, "G2": 0.3})
    garbled = replace(described, functions={"G1": "R1&(!R2|IW)", "G2": "R2&(!R1|!IW"})
    with pytest.raises(LibertyError, match="the function of G2 'R2&\\(!R1\\|!IW' leaves a parenthesis open"):
        render_liberty(garbled, result, 1.0, {"G1": 0.3, "G2": 0.3})
    with pytest.raises(LibertyError, match="no max_capacitance for G2"):
        render_liberty(described, result, 1.0, {"G1": 0.3})
    result["arcs"] = [arc for arc in result["arcs"] if arc["output"] != "G2"]
    with pytest.raises(LibertyError, match="no transition tables of G2"):
        render_corners(described, [result], 1.0)
    with pytest.raises(LibertyError, match="no arcs to G2"):
        render_liberty(described, result, 1.0, {"G1": 0.3, "G2": 0.3})


def pin_limit(text, name, output):
    pin = [group for group in read(text, name).get_groups("pin") if group.args[0] == output][0]
    return float(pin["max_capacitance"])


@pytest.mark.parametrize("limit, expected", [(0.010, 0.010), (0.2999, 0.2999), (0.3001, 0.3)])
def test_a_load_limit_of_the_description_bounds_max_capacitance(limit, expected):
    described = replace(cell("c2_1"), loads={"Q": limit}).check()
    result = fabricated(described)
    for arc in result["arcs"]:
        transitions(arc, NEVER)
    assert q_limit(render_corners(described, [result], 1.0)[0], "c2_1") == pytest.approx(expected)


def test_mutex_grants_take_their_load_limit():
    described = cell("mutex_1")
    text = render_corners(described, [fabricated(described)], 1.0)[0]
    for output in ("G1", "G2"):
        assert pin_limit(text, "mutex_1", output) == pytest.approx(described.loads[output])


@pytest.mark.parametrize("loads, message", [({"Z": 0.01}, "Z, which is no output"),
                                            ({"Q": 0.0}, "not positive"), ({"Q": -0.01}, "not positive")])
def test_a_garbled_load_limit_fails(loads, message):
    with pytest.raises(CircuitError, match=message):
        replace(cell("c2_1"), loads=loads).check()
