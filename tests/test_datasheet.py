import pytest

from plmuller.char.grid import LOADS, SLEWS
from plmuller.circuits import cell
from plmuller.views.datasheet import POINT_LOAD, POINT_SLEW, DatasheetError, render_datasheet, table
from tests.test_liberty import fabricated

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


def results():
    found = []
    for k, corner in enumerate(CORNERS):
        result = fabricated(cell("c2_1"), delay=(100 + 50 * k) * 1e-12)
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
