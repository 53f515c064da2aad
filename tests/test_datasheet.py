import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from plmuller.char.grid import LOADS, SLEWS
from plmuller.circuits import Row, cell
from plmuller.views.datasheet import POINT_LOAD, POINT_SLEW, DatasheetError, read_tau, render_datasheet, table
from tests.test_liberty import fabricated

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
TAU = ROOT / "tests" / "cases" / "mutex_tau.toml"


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
    rows = [{"event": 1, "pin": "A", "edge": "rise", "output": "hold", "transitions": 0, "simulated": -1.7,
             "liberty": -1.8},
            {"event": 2, "pin": "B", "edge": "rise", "output": "rise", "transitions": 1, "simulated": 46.1,
             "liberty": 46.0}]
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


def test_a_garbled_output_function_fails():
    with pytest.raises(DatasheetError, match="the function of Q 'A\\^IQ' holds '\\^'"):
        model_text(replace(cell("c2_1"), functions={"Q": "A^IQ"}))
    with pytest.raises(DatasheetError, match="output Q has no function"):
        model_text(replace(cell("c2_1"), functions={}))


def test_the_example_follows_an_output_of_the_inputs_and_the_node():
    text = model_text(replace(cell("c2_1"), functions={"Q": "A&IQ"}))
    assert "give Q=1 when A is assigned first and Q=0 when B is." in text


def test_the_load_limit_of_each_corner_and_the_least():
    from plmuller.views.liberty import max_capacitance
    found = results()
    limits = [max_capacitance(result) for result in found]
    text = " ".join(render_datasheet(cell("c2_1"), found, checks(), 18.144, 4.8, "0123456789ab").split())
    for limit, corner in zip(limits, CORNERS):
        assert f"{limit:.4f} pF at {corner}" in text
    assert f"gives the least of these, {min(limits):.4f} pF" in text


# a cell of two outputs


def mutex_checks():
    rows = [{"event": 1, "pin": "R1", "edge": "rise", "output": "G1 rise", "transitions": 1, "simulated": 40.0,
             "liberty": 40.2},
            {"event": 2, "pin": "R2", "edge": "rise", "output": "hold", "transitions": 0, "simulated": 1.0,
             "liberty": 1.1},
            {"event": 3, "pin": "R1", "edge": "fall", "output": "G1 fall, G2 rise", "transitions": 2,
             "simulated": 50.0, "liberty": 49.7}]
    return [{"corner": corner, "rows": rows, "total": {"simulated": 91.0, "liberty": 91.0}} for corner in CORNERS]


def mutex_text(found=None, tau=None):
    found = found or results("mutex_1")
    tau = tau or read_tau(TAU, CORNERS)
    return " ".join(render_datasheet(cell("mutex_1"), found, mutex_checks(), 20.0, 5.28, "0123456789ab",
                                     tau=tau).split())


def metastability(text):
    return text[text.index("Metastability -------------"):text.index("Energy per handshake cycle")]


def test_the_mutex_datasheet_gives_tau_at_each_corner_from_the_sweep():
    section = metastability(mutex_text())
    case = tomllib.loads(TAU.read_text())
    for corner in case["corner"]:
        found = re.search(rf"{corner['name']} (\S+) (\S+) (\S+) (\S+)", section)
        assert found, corner["name"]
        assert [float(value) for value in found.groups()] == [
            corner["tau_sweep_ps"], corner["tau_second_ps"], corner["points"], corner["residual_ps"]]
    assert "``python -m plmuller.study.mutex --kit`` at commit 9e75f9a96c14" in section
    assert "with no load on the grants" in section


def test_the_mutex_datasheet_names_the_load_on_the_grants():
    tau = read_tau(TAU, CORNERS)
    tau["loads"] = {"G1": 10.0}
    assert "with G1 loaded by 10 fF" in metastability(mutex_text(tau=tau))


def test_a_mutex_datasheet_without_tau_fails():
    with pytest.raises(DatasheetError, match="mutex_1's datasheet needs tau at each corner"):
        render_datasheet(cell("mutex_1"), results("mutex_1"), mutex_checks(), 20.0, 5.28, "0123456789ab")


def test_the_committed_mutex_datasheet_gives_tau_at_each_corner():
    text = " ".join((ROOT / "doc" / "cells" / "mutex_1.rst").read_text().split())
    section = metastability(text)
    for corner in CORNERS:
        found = re.search(rf"{corner} (\d+\.\d+) (\d+\.\d+) (\d+) (\d+\.\d+)", section)
        assert found, corner
        assert float(found.group(1)) > 0


def changed(tmp_path, old, new):
    path = tmp_path / "tau.toml"
    text = TAU.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("agree = true", "agree = false", "no tau at typ_1p20V_25C: the sweep and the second method disagree"),
    ("tau_sweep_ps = 136.24", "tau_sweep_ps = \"136.24\"", "slow_1p08V_125C: tau_sweep_ps"),
    ("tau_second_ps = 39.42", "tau_second_ps = nan", "fast_1p32V_m40C: tau_second_ps"),
    ("tau_sweep_ps = 70.66", "tau_sweep_ps = 0", "typ_1p20V_25C: tau_sweep_ps"),
    ("points = 12", "points = 1.5", "slow_1p08V_125C: points"),
    ('name = "fast_1p32V_m40C"', 'name = "typ_1p20V_25C"', "typ_1p20V_25C twice"),
    ('name = "fast_1p32V_m40C"', 'name = "nokit_corner"', "nokit_corner"),
    ('commit = "9e75f9a96c14"', "", "no commit"),
    ("grant_loads_ff = {}", 'grant_loads_ff = {G1 = "10"}', "grant_loads_ff"),
    ("residual_ps = 1.89\n", "", "typ_1p20V_25C: residual_ps"),
    ("[[corner]]", "[[corner]", "cannot read"),
    ('grant_loads_ff = {}', 'grant_loads_ff = {}\ncorner = "typ_1p20V_25C"', "cannot read"),
])
def test_a_garbled_tau_file_fails(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=re.escape(message)):
        read_tau(changed(tmp_path, old, new), CORNERS)


def test_a_missing_corner_or_file_fails(tmp_path):
    text = TAU.read_text()
    path = tmp_path / "tau.toml"
    path.write_text(text[:text.rindex("[[corner]]")])
    with pytest.raises(DatasheetError, match="no tau at fast_1p32V_m40C"):
        read_tau(path, CORNERS)
    with pytest.raises(DatasheetError, match="cannot read"):
        read_tau(tmp_path / "none.toml", CORNERS)


def test_the_mutex_datasheet_gives_both_grants():
    text = mutex_text()
    assert "with G1 = R1&(!R2|IW) and G2 = R2&(!R1|!IW)." in text
    assert ("From R1=0 R2=0 with IW at 0, R1 rising and R2 rising in one step give G1=1 G2=0 when R1 is "
            "assigned first and G1=0 G2=1 when R2 is.") in text
    assert "R1 fall to G2 rise when R2" in text and "R2 fall to G1 rise when R1" in text
    assert "two of which move an output, with the load of 0.0234 pF on each output" in text
    assert "gives each of their arcs half of its energy" in text
    # three output edges in the cycle: 91 fJ over them
    assert "91.00 30.33 91.00" in text
    # both stored levels with both requests low are named apart
    assert "!R1&!R2&!G1&!G2 (IW=0)" in text and "!R1&!R2&!G1&!G2 (IW=1)" in text


@pytest.mark.parametrize("order", [1, -1])
def test_the_mutex_datasheet_gives_each_grant_its_least_load_limit(order):
    from tests.test_liberty import CROSSING, LATE, NEVER, transitions
    from plmuller.views.liberty import max_capacitance
    found = results("mutex_1")
    for result in found:
        for arc in result["arcs"]:
            transitions(arc, NEVER)
    rows = (CROSSING, LATE)[::order]
    for result, row in zip(found[:2], rows):
        transitions(next(arc for arc in result["arcs"] if arc["output"] == "G2"), row)
    limits = [max_capacitance(result, "G2") for result in found]
    text = mutex_text(found)
    # the corners' figures, and in the Liberty column each grant's load limit, which is less
    assert "G1 0.3000 0.3000 0.3000 0.0100" in text
    assert "G2 " + " ".join(f"{limit:.4f}" for limit in limits) + " 0.0100" in text
    assert f"{min(limits):.4f}" == "0.1537"
    assert "bounds G1's to 0.01 pF and G2's to 0.01 pF lower still" in text


def test_only_the_mutex_datasheet_has_a_metastability_section():
    text = mutex_text()
    assert "Metastability -------------" in text
    assert "two requests that rise together are its main case" in text
    assert "Such a step is not a legal handshake" not in text
    assert "report \"mutex_1 against the kit's NAND mutex\"" in text


def test_a_tau_run_of_other_corners_fails():
    tau = read_tau(TAU, CORNERS)
    tau["rows"] = tau["rows"][::-1]
    with pytest.raises(DatasheetError, match="the tau run gives corners fast_1p32V_m40C"):
        mutex_text(tau=tau)


def test_arcs_are_given_once_a_timing_group():
    found = results("c2asym_1")
    text = " ".join(render_datasheet(cell("c2asym_1"), found, checks(), 16.33, 4.32, "0123456789ab").split())
    (fall,) = [arc for arc in found[0]["arcs"] if (arc["pin"], arc["edge"]) == ("B", "fall")]
    for group in fall["groups"]:
        delay = group["delay"][SLEWS.index(POINT_SLEW)][LOADS.index(POINT_LOAD)]
        assert f"B fall to Q fall when {group['when']} {delay * 1e12:.1f}" in text


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc.pop("groups"), "has no timing groups"),
    (lambda arc: arc["groups"].pop(), "groups differ from typ_1p20V_25C's"),
    (lambda arc: arc["groups"][0].update(when="A"), "groups differ from typ_1p20V_25C's"),
])
def test_groups_that_differ_between_corners_fail(change, message):
    found = results("c2asym_1")
    (fall,) = [arc for arc in found[2]["arcs"] if (arc["pin"], arc["edge"]) == ("B", "fall")]
    change(fall)
    with pytest.raises(DatasheetError, match=re.escape(message)):
        render_datasheet(cell("c2asym_1"), found, checks(), 16.33, 4.32, "0123456789ab")
