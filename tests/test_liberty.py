import json
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from plmuller.char.grid import LOADS, SLEWS
from plmuller.circuits import Cell, Row, cell
from plmuller.circuits.function import Function
from plmuller.views.liberty import LibertyError, area_of, read_result, render_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "arcs.toml").read_text())
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


def description(name):
    case = CASES[name]
    rows = []
    for text in case["table"]:
        inputs, state, after = (part.strip() for part in text.split(":"))
        rows.append(Row(inputs, state, after))
    output = case.get("output", "Q")
    return Cell(name=name, inputs=tuple(case["inputs"]), outputs=(output,), devices=(), node="IQ",
                table=tuple(rows), functions={output: "IQ"}, resets=tuple(case.get("resets", ())))


def fabricated(described, delay=100e-12):
    # a result with distinct, known numbers: delay grows with slew and load, energy 10 fJ
    function = Function(described.inputs, described.table, described.name, described.resets)
    output = described.outputs[0]
    arcs = []
    for k, arc in enumerate(function.arcs()):
        table = [[delay + k * 1e-12 + slew * 1e-10 + load * 1e-9 for load in LOADS] for slew in SLEWS]
        arcs.append({"pin": arc.pin, "edge": arc.edge, "output": output, "output_edge": arc.output,
                     "kind": arc.kind, "when": function.when(arc), "sense": arc.sense,
                     "index_1": list(SLEWS), "index_2": list(LOADS), "delay": table,
                     "slew": [[value / 2 for value in row] for row in table],
                     "energy": [[10e-15] * len(LOADS) for _ in SLEWS]})
    lones = [{"pin": lone.pin, "edge": lone.edge, "when": function.state_of(lone, side, output),
              "index_1": list(SLEWS), "energy": [-1e-15 if lone.edge == "rise" else 1.5e-15] * len(SLEWS)}
             for lone in function.lones() for side in lone.sides]
    leakage = [{"when": "&".join(("" if level else "!") + pin for pin, level in
                                 zip(described.inputs + (output,), vector + (state,))),
                "power": 200e-12 + k * 1e-12, "supply": 200e-12}
               for k, (vector, state) in enumerate(function.settled())]
    capacitance = {pin: {"rise": [2e-15, 3e-15], "fall": [2.5e-15]} for pin in described.inputs}
    return {"cell": described.name, "corner": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25.0,
            "inputs": list(described.inputs), "output": output, "arcs": arcs, "lones": lones,
            "leakage": leakage, "capacitance": capacitance}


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
    return sorted(arcs, key=lambda arc: (arc["pin"], arc["output"]))


@pytest.mark.parametrize("name", sorted(CASES))
def test_arcs_in_the_liberty_follow_the_statetable(name):
    described = description(name)
    text = render_liberty(described, fabricated(described), 10.0)
    found = read(text, name)
    expected = sorted(({"pin": arc["pin"], "output": arc["output"], "type": arc["type"], "sense": arc["sense"],
                        "when": arc["when"]} for arc in CASES[name]["arcs"]),
                      key=lambda arc: (arc["pin"], arc["output"]))
    assert groups(found, described.outputs[0]) == expected


def test_units_and_scaling():
    described = description("c2_1")
    result = fabricated(described)
    found = read(render_liberty(described, result, 18.144), "c2_1")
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
    assert render_liberty(described, fabricated(described), 1.0).splitlines()[0] == \
        "/* written by python -m plmuller.views c2_1 */"


def test_two_timings_under_one_condition_fail():
    described = description("c2_1")
    result = fabricated(described)
    result["arcs"].append(dict(result["arcs"][0]))
    with pytest.raises(LibertyError, match="two cell_rise"):
        render_liberty(described, result, 1.0)


@pytest.mark.parametrize("change, message", [
    (lambda result: result.update(cell="nokit_1"), "not c2_1"),
    (lambda result: result.update(inputs=["B", "A"]), "pins differ"),
    (lambda result: result.update(leakage=[]), "no leakage"),
    (lambda result: result["capacitance"].pop("B"), "no capacitance of B"),
])
def test_a_result_that_does_not_fit_fails(change, message):
    described = description("c2_1")
    result = fabricated(described)
    change(result)
    with pytest.raises(LibertyError, match=message):
        render_liberty(described, result, 1.0)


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
def test_the_built_liberty_reads_back(corner):
    path = ROOT / "build" / "views" / "lib" / corner / "c2_1.lib"
    result = json.loads((ROOT / "build" / "char" / "c2_1" / corner / "result.json").read_text())
    found = read(path.read_text(), "c2_1")
    expected = sorted(({"pin": arc["pin"], "output": arc["output"], "type": arc["type"], "sense": arc["sense"],
                        "when": arc["when"]} for arc in CASES["c2_1"]["arcs"]),
                      key=lambda arc: (arc["pin"], arc["output"]))
    assert groups(found, "Q") == expected
    pin = [group for group in found.get_groups("pin") if group.args[0] == "Q"][0]
    for timing in pin.get_groups("timing"):
        table = timing.get_groups("cell_rise") or timing.get_groups("cell_fall")
        arc = next(arc for arc in result["arcs"] if arc["pin"] == unquote(timing["related_pin"])
                   and f"cell_{arc['output_edge']}" == table[0].group_name)
        values = table[0].get_array("values").tolist()
        assert [value for row in values for value in row] == pytest.approx(
            [v * 1e9 for row in arc["delay"] for v in row], rel=1e-5)
    assert [unquote(group["when"]) for group in found.get_groups("leakage_power")] == \
        [state["when"] for state in result["leakage"]]
    assert cell("c2_1").inputs == ("A", "B")
