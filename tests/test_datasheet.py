from dataclasses import replace

import pytest

from plmuller.char.grid import LOADS, SLEWS
from plmuller.circuits import Row, cell
from plmuller.views.datasheet import POINT_LOAD, POINT_SLEW, DatasheetError, render_datasheet, table
from tests.test_liberty import fabricated

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


def results(name="c2_1"):
    found = []
    for k, corner in enumerate(CORNERS):
        result = fabricated(cell(name), delay=(100 + 50 * k) * 1e-12)
        result["corner"] = corner
        for arc in result["arcs"]:
            arc["steps"] = [4e-12, 40e-12]
        result.update(runs=18, count=312, cpu_s=50.0)
        found.append(result)
    return found


def checks():
    rows = [{"event": 1, "pin": "A", "edge": "rise", "output": "hold", "simulated": -1.7, "liberty": -1.8},
            {"event": 2, "pin": "B", "edge": "rise", "output": "rise", "simulated": 46.1, "liberty": 46.0}]
    return [{"corner": corner, "rows": rows, "total": {"simulated": 44.4, "liberty": 44.2}} for corner in CORNERS]


def test_the_datasheet_names_its_command_and_commit():
    text = render_datasheet(cell("c2_1"), results(), checks(), 18.144, 4.8, "0123456789ab")
    assert text.splitlines()[0] == ".. written by python -m plmuller.views c2_1 at commit 0123456789ab"
    assert "10 sites" in text


def test_figures_are_read_at_the_datasheet_point():
    found = results()
    text = render_datasheet(cell("c2_1"), found, checks(), 18.144, 4.8, "0123456789ab")
    arc = found[1]["arcs"][0]
    delay = arc["delay"][SLEWS.index(POINT_SLEW)][LOADS.index(POINT_LOAD)]
    assert f"{delay * 1e12:.1f}" in text
    assert "44.20" in text and "+0.5" in text


def test_a_table_without_the_point_fails():
    found = results()
    found[2]["arcs"][1]["index_2"] = [load for load in LOADS if load != POINT_LOAD] + [0.5]
    with pytest.raises(DatasheetError, match="lack"):
        render_datasheet(cell("c2_1"), found, checks(), 18.144, 4.8, "0123456789ab")


def test_tables_are_simple_rst():
    assert table(("a", "bb"), [("1", "22")]).splitlines() == ["=  ==", "a  bb", "=  ==", "1  22", "=  =="]


def model_text(described, name="c2_1"):
    text = render_datasheet(described, results(name), checks(), 18.144, 4.8, "0123456789ab")
    start = text.index("Verilog model\n-------------")
    return " ".join(text[start:text.index("Pins\n----")].split())


@pytest.mark.parametrize("name, example", [
    ("c2_1", "From A=0 B=1 with IQ at 0, A rising and B falling in one step give Q=1 when A is assigned "
             "first and Q=0 when B is."),
    ("c2r_1", "From A=1 B=1 RESET_B=0 with IQ at 0, A falling and RESET_B rising in one step give Q=0 when A "
              "is assigned first and Q=1 when RESET_B is."),
])
def test_the_datasheet_states_the_order_hazard(name, example):
    text = model_text(cell(name), name)
    assert example in text
    assert "Such a step is not a legal handshake." in text
    assert "equal that of one of the serial orders" in text
    assert "depends on the skew between the edges" in text


def test_the_example_follows_an_inverted_output():
    text = model_text(replace(cell("c2_1"), functions={"Q": "!IQ"}))
    assert "give Q=0 when A is assigned first and Q=1 when B is." in text


def test_a_statetable_without_the_hazard_says_so():
    follower = replace(cell("c2_1"), table=(Row("L -", "-", "L"), Row("H -", "-", "H")))
    text = model_text(follower)
    assert "give the same result in either order of assignment" in text
    assert "assigned first" not in text


def test_an_output_function_other_than_the_node_fails():
    with pytest.raises(DatasheetError, match="function 'A&IQ' of Q"):
        model_text(replace(cell("c2_1"), functions={"Q": "A&IQ"}))


def test_the_load_limit_of_each_corner_and_the_least():
    from plmuller.views.liberty import max_capacitance
    found = results()
    limits = [max_capacitance(result) for result in found]
    text = " ".join(render_datasheet(cell("c2_1"), found, checks(), 18.144, 4.8, "0123456789ab").split())
    for limit, corner in zip(limits, CORNERS):
        assert f"{limit:.4f} pF at {corner}" in text
    assert f"gives the least of these, {min(limits):.4f} pF" in text
