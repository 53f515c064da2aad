import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from plmuller.char.corners import corner
from plmuller.circuits import Cell, Row, cell
from plmuller.views.handcheck import (QUIET, WINDOW, HandCheckError, compare, cycle_check, events_of, lead,
                                      liberty_figures, parse, waves)

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "handcheck_c2_1.lib"
NETLIST = ROOT / "build" / "extracted" / "c2_1.spice"
LIBERTY = ROOT / "build" / "views" / "lib" / "typ_1p20V_25C" / "c2_1.lib"
TYPICAL = corner("typ_1p20V_25C")
# C VDD^2 at 0.0234 pF and 1.2 V, fJ
LOAD_ENERGY = 0.0234 * 1.2 ** 2 * 1e3

built = pytest.mark.built


def row(simulated, liberty, number=1, load=0.0):
    return {"event": number, "pin": "A", "edge": "rise", "output": "rise", "moves": "Q rise", "transitions": 1,
            "simulated": simulated, "liberty": liberty, "load": load}


def judge(simulated, liberty):
    # beside a large event that agrees, so that the cycle total stays within its share
    return compare([row(simulated, liberty), row(1000.0, 1000.0, 2)])


# share: 10% of the larger; floor: 0.1 fJ where that is wider
@pytest.mark.parametrize("simulated, liberty", [
    (10.0, 9.01), (9.01, 10.0), (-10.0, -9.01), (-9.01, -10.0),
    (0.5, 0.59), (0.59, 0.5), (-0.5, -0.59),
    (4.0, 3.61), (3.61, 4.0),
])
def test_an_event_inside_its_limit_passes(simulated, liberty):
    judge(simulated, liberty)


@pytest.mark.parametrize("simulated, liberty", [
    (10.0, 8.99), (8.99, 10.0), (-10.0, -8.99), (-8.99, -10.0),
    (0.5, 0.61), (0.61, 0.5), (-0.5, -0.61),
    (4.0, 3.59), (3.59, 4.0),
])
def test_an_event_outside_its_limit_fails(simulated, liberty):
    with pytest.raises(HandCheckError, match=r"^event 1 \(A rise, Q rise\)"):
        judge(simulated, liberty)


# a rise is judged on its energy less the load's C VDD^2: 4 fJ of its own beside 33.7 fJ of load
@pytest.mark.parametrize("simulated, liberty, passes", [
    (4.0 + LOAD_ENERGY, 3.61 + LOAD_ENERGY, True), (3.61 + LOAD_ENERGY, 4.0 + LOAD_ENERGY, True),
    (4.0 + LOAD_ENERGY, 3.59 + LOAD_ENERGY, False), (3.59 + LOAD_ENERGY, 4.0 + LOAD_ENERGY, False),
    (4.0 + LOAD_ENERGY, 8.0 + LOAD_ENERGY, False),
])
def test_a_rise_is_judged_without_its_load(simulated, liberty, passes):
    rows = [row(simulated, liberty, load=LOAD_ENERGY), row(1000.0, 1000.0, 2)]
    if passes:
        compare(rows)
    else:
        with pytest.raises(HandCheckError, match=r"^event 1 "):
            compare(rows)


def test_the_cycle_total_passes_inside_its_share():
    assert compare([row(10.0, 9.55, n) for n in range(4)])["liberty"] == pytest.approx(38.2)
    compare([row(9.55, 10.0, n) for n in range(4)])


@pytest.mark.parametrize("simulated, liberty", [(10.0, 9.45), (9.45, 10.0)])
def test_the_cycle_total_fails_outside_its_share(simulated, liberty):
    # every event is within its own 10%
    with pytest.raises(HandCheckError, match=r"^the cycle simulates"):
        compare([row(simulated, liberty, n) for n in range(4)])


def test_each_event_reads_its_own_figure():
    events, figures = liberty_figures(CASE, cell("c2_1"), TYPICAL)
    assert [(event.pin, event.edge, event.action) for event in events] == [
        ("A", "rise", "hold"), ("B", "rise", "rise"), ("A", "fall", "hold"), ("B", "fall", "fall"),
        ("B", "rise", "hold"), ("A", "rise", "rise"), ("B", "fall", "hold"), ("A", "fall", "fall"),
    ]
    assert [energy * 1e15 for energy, _ in figures] == pytest.approx([
        -1.72123, 12.4665 + LOAD_ENERGY, 1.79916, 21.2146, -2.03156, 11.3867 + LOAD_ENERGY, 0.420567, 21.716,
    ])


def edited(tmp_path, pattern, replacement):
    text = CASE.read_text()
    changed, count = re.subn(pattern, replacement, text)
    assert count, pattern
    path = tmp_path / "c2_1.lib"
    path.write_text(changed)
    return path


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"fall_power \(power_2x2\) \{[^}]*0\.0212146[^}]*\}", "", "has 0 fall_power tables"),
    (r'related_pin : "B"', 'related_pin : "C"', "pin Q has 0 internal_power groups related to B"),
    (r'when : "B&Q"', 'when : "B&!Q"', "pin A has 0 internal_power groups without a related pin"),
    (r"0\.001, 0\.0234", "0.001, 0.0235", "no 0.0234 pF point"),
    (r'index_1 \("0\.0186, 0\.0966"\)', 'index_1 ("0.0186, 0.0967")', "no 0.0966 ns point"),
    (r'"0\.0113133, 0\.0115032", ', "", "is not 2 by 2"),
    (r"0\.0113867", "0.01138x67", "not a number"),
    (r'when : "!B&!Q"', 'when : "!B&!R"', "'R', not one of B, Q"),
    (r'time_unit : "1ns"', 'time_unit : "1nm"', "time_unit '1nm' is not understood"),
    (r"nom_voltage : 1\.2", "nom_voltage : 1.08", "is for 1.08 V"),
    (r"(?s)pin \(Q\) \{.*", "pin (Q) {", "cannot parse the Liberty"),
])
def test_a_broken_liberty_fails(tmp_path, pattern, replacement, message):
    path = edited(tmp_path, pattern, replacement)
    with pytest.raises(HandCheckError, match=re.escape(message)):
        liberty_figures(path, cell("c2_1"), TYPICAL)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(HandCheckError, match="cannot read the Liberty"):
        liberty_figures(tmp_path / "c2_1.lib", cell("c2_1"), TYPICAL)


def log(finals=None, static="-1.8e-10", drop=(), extra="", name="c2_1"):
    # finals: event number to the outputs' voltages at its end, one value for each output
    finals = finals or {}
    lines = [extra, f"@static {static}"]
    for event in events_of(cell(name), 1.2):
        if event.number not in drop:
            levels = finals.get(event.number, list(event.rails.values()))
            levels = levels if isinstance(levels, list) else [levels]
            lines.append(f"@event {event.number} -1e-15 " + " ".join(str(level) for level in levels))
    return "\n".join(lines) + "\n"


def test_a_clean_log_parses():
    static, charges = parse(log({2: 1.189, 4: 0.011}), events_of(cell("c2_1"), 1.2), 1.2)
    assert static == -1.8e-10 and charges == [-1e-15] * 8


@pytest.mark.parametrize("text, message", [
    (log(extra="Error: measure  final4  find(AT) : out of interval"), "ngspice reports: Error"),
    (log(extra="meas charge3 failed!"), "ngspice reports: meas charge3 failed"),
    (log(drop=(8,)), "gives events 1 2 3 4 5 6 7, not 1 to 8"),
    (log({2: 1.187}), "1.1870 V at the end of event 2"),
    (log({4: 0.013}), "0.0130 V at the end of event 4"),
    (log(static="2e-12"), "the supply gives -2e-12 A"),
    (log(static="nan"), "the static current reads 'nan'"),
])
def test_a_bad_log_fails(text, message):
    with pytest.raises(HandCheckError, match=re.escape(message)):
        parse(text, events_of(cell("c2_1"), 1.2), 1.2)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(HandCheckError, match="cannot read the netlist"):
        cycle_check("c2_1", CASE, tmp_path / "c2_1.spice", TYPICAL, tmp_path / "run")


def test_an_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "c2_1.spice"
    netlist.write_text(".subckt c2_1 A B Q VDD VSS\nX0 Q A VSS VSS nokit_nmos w=1u l=0.13u\n.ends c2_1\n")
    with pytest.raises(HandCheckError, match="ngspice stopped .* unknown subckt"):
        cycle_check("c2_1", CASE, netlist, TYPICAL, tmp_path / "run")


def test_a_missing_simulator_fails(tmp_path):
    netlist = tmp_path / "c2_1.spice"
    netlist.write_text(".subckt c2_1 A B Q VDD VSS\n.ends c2_1\n")
    with pytest.raises(HandCheckError, match="cannot start"):
        cycle_check("c2_1", CASE, netlist, TYPICAL, tmp_path / "run", program=str(tmp_path / "ngspice"))


@built
def test_the_typical_cycle_agrees_with_the_liberty(tmp_path):
    result = cycle_check("c2_1", LIBERTY, NETLIST, "typ_1p20V_25C", tmp_path / "run")
    assert [row["output"] for row in result["rows"]] == ["hold", "rise", "hold", "fall"] * 2
    assert result["total"]["simulated"] == pytest.approx(result["total"]["liberty"], rel=0.05)


def doubled(table):
    table.set_array("values", table.get_array("values") * 2)


def swapped(table):
    table.group_name = {"rise_power": "fall_power", "fall_power": "rise_power"}[table.group_name]


@built
@pytest.mark.parametrize("change", [doubled, swapped])
def test_a_planted_arc_energy_fails(tmp_path, change):
    library = parse_liberty(LIBERTY.read_text())
    for group in library.get_group("cell", "c2_1").get_group("pin", "Q").get_groups("internal_power"):
        for table in group.get_groups("rise_power") + group.get_groups("fall_power"):
            change(table)
    path = tmp_path / "c2_1.lib"
    path.write_text(str(library))
    with pytest.raises(HandCheckError) as error:
        cycle_check("c2_1", path, NETLIST, "typ_1p20V_25C", tmp_path / "run")
    for event in ("2 (B rise, Q rise)", "4 (B fall, Q fall)", "6 (A rise, Q rise)", "8 (A fall, Q fall)"):
        assert f"event {event}" in str(error.value)


def test_a_reset_is_held_idle_through_the_cycle():
    events = events_of(cell("c2r_1"), 1.2)
    assert [(event.pin, event.edge, event.action) for event in events] == [
        ("A", "rise", "hold"), ("B", "rise", "rise"), ("A", "fall", "hold"), ("B", "fall", "fall"),
        ("B", "rise", "hold"), ("A", "rise", "rise"), ("B", "fall", "hold"), ("A", "fall", "fall"),
    ]
    assert all(event.vector[2] == 1 for event in events)
    shapes = waves(cell("c2r_1").inputs, events, 1.2)
    assert shapes["RESET_B"] == [(0.0, 1.2)]


def test_the_mutex_cycle_moves_both_grants(mutex_liberty):
    events = events_of(cell("mutex_1"), 1.2)
    assert [(event.pin, event.edge, event.action) for event in events] == [
        ("R1", "rise", "G1 rise"), ("R2", "rise", "hold"), ("R1", "fall", "G1 fall, G2 rise"),
        ("R2", "fall", "G2 fall"), ("R2", "rise", "G2 rise"), ("R1", "rise", "hold"),
        ("R2", "fall", "G1 rise, G2 fall"), ("R1", "fall", "G1 fall"),
    ]
    assert events[2].levels == {"G1": 1, "G2": 0} and events[2].rails == {"G1": 0.0, "G2": 1.2}


@pytest.fixture(scope="module")
def mutex_liberty(tmp_path_factory):
    from tests.test_liberty import fabricated
    from plmuller.views.liberty import render_corners
    path = tmp_path_factory.mktemp("mutex") / "mutex_1.lib"
    path.write_text(render_corners(cell("mutex_1"), [fabricated(cell("mutex_1"))], 10.0)[0])
    return lambda: path


def test_the_mutex_figures_add_both_grants(mutex_liberty):
    events, figures = liberty_figures(mutex_liberty(), cell("mutex_1"), TYPICAL)
    # fabricated tables: every arc 10 fJ, lone rises -1 fJ and falls 1.5 fJ
    expected = [10 + LOAD_ENERGY, -1.0, 20 + LOAD_ENERGY, 10, 10 + LOAD_ENERGY, -1.0, 20 + LOAD_ENERGY, 10]
    assert [energy * 1e15 for energy, _ in figures] == pytest.approx(expected)
    assert figures[1][1] == "R2 rise_power R1&G1&!G2"
    assert figures[2][1] == "G1 fall_power and G2 rise_power related to R1, plus C VDD^2"


@pytest.mark.parametrize("finals, message", [
    ({3: [0.013, 1.2]}, "G1 is at 0.0130 V at the end of event 3"),
    ({3: [0.0, 1.187]}, "G2 is at 1.1870 V at the end of event 3"),
    ({3: [0.0]}, "gives events 1 2 4 5 6 7 8, not 1 to 8"),
    ({5: [0.0, "nan"]}, "G2 at the end of event 5 reads 'nan'"),
])
def test_a_mutex_log_needs_both_grants_at_their_rails(finals, message):
    events = events_of(cell("mutex_1"), 1.2)
    static, charges = parse(log(name="mutex_1"), events, 1.2)
    assert len(charges) == 8
    with pytest.raises(HandCheckError, match=re.escape(message)):
        parse(log(finals, name="mutex_1"), events, 1.2)


@pytest.mark.parametrize("functions, message", [
    ({"G1": "R1&(!R2|IW)"}, "output G2 has no function"),
    ({"G1": "R1&(!R2|IW)", "G2": "R2&&IW"}, "the function of G2 'R2&&IW' has '&' where a name is due"),
])
def test_a_grant_without_a_readable_function_has_no_cycle(functions, message):
    from dataclasses import replace
    with pytest.raises(HandCheckError, match=re.escape(message)):
        events_of(replace(cell("mutex_1"), functions=functions), 1.2)


def test_a_cycle_that_leaves_an_output_still_fails():
    from dataclasses import replace
    # a G2 held low never moves, so the cycle cannot check its energy
    with pytest.raises(HandCheckError, match="does not move G2 both ways"):
        events_of(replace(cell("mutex_1"), functions={"G1": "R1&(!R2|IW)", "G2": "R1&!R1"}), 1.2)


def test_a_cell_of_three_data_inputs_has_no_cycle():
    three = Cell(name="c3", inputs=("A", "B", "C"), outputs=("Q",), devices=(), node="IQ",
                 table=(Row("L L L", "-", "L"), Row("H H H", "-", "H")), functions={"Q": "IQ"})
    with pytest.raises(HandCheckError, match="two data inputs"):
        events_of(three, 1.2)


def test_the_measured_pass_follows_one_unmeasured_cycle():
    events = events_of(cell("c2asym_1"), 1.2)
    earlier = lead(events)
    span = len(events) * WINDOW
    assert [(e.pin, e.edge) for e in earlier] == [(e.pin, e.edge) for e in events]
    assert [e.start for e in earlier] == pytest.approx([e.start - span for e in events])
    assert earlier[0].start == pytest.approx(QUIET)
    shapes = waves(("A", "B"), earlier + events, 1.2)
    # A moves twice as often as the measured pass alone would make it, two points an edge
    assert len(shapes["A"]) == 1 + 2 * 2 * sum(e.pin == "A" for e in events)
