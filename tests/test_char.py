import json
import shutil
from pathlib import Path

import pytest

from plmuller.char import CharError, grid, results
from plmuller.char.characterise import Cell, Refinement, characterise
from plmuller.char.corners import corner, corners, from_signoff, kit_root, spiceinit
from plmuller.char.deck import ports_of
from plmuller.char.ngspice import parse, simulate
from plmuller.char.plan import MEASURES, Point, Run, arc_run, calibration_run, function_of, leak_run, lone_run, runs
from plmuller.circuits import cell

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "c2_1.spice"
TIMING = grid.Timing(settle_low=0.16, settle_high=5.5, slew_high=1.6)
built = pytest.mark.built


def log(points, names=("delay", "slew"), extra=None):
    lines = ["Circuit: c2_1 arc_A_rise at typ_1p20V_25C", "Doing analysis at TEMP = 25.000000"]
    for tag in range(points):
        lines.append(f"@begin {tag}")
        lines.append("Initial Transient Solution")
        lines += (extra or {}).get(tag, [])
        lines.append(f"@point {tag} " + " ".join(f"{1.5e-10 + tag * 1e-12:g}" for _ in names))
    return "\n".join(lines) + "\n"


def expected(points, names=("delay", "slew")):
    return [(tag, names) for tag in range(points)]


# parser


def test_parse_reads_each_point():
    values = parse(log(3), expected(3))
    assert values[2] == {"delay": 1.52e-10, "slew": 1.52e-10}


@pytest.mark.parametrize("line", [
    " meas tran delay1 trig v(a) val=0.6 td=2n rise=1 targ v(q) val=0.6 td=2n rise=1 failed!",
    "Error: measure  delay1  trig(TARG) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1.0179e-09",
    "Transient op started",
    "Warning: gmin stepping failed",
])
def test_a_failure_in_one_point_fails(line):
    with pytest.raises(CharError, match="point 1"):
        parse(log(3, extra={1: [line]}), expected(3))


def test_a_failure_before_the_points_fails():
    text = "Error: unable to find definition of model sg13_lv_nmos\n" + log(2)
    with pytest.raises(CharError, match="before the first point"):
        parse(text, expected(2))


@pytest.mark.parametrize("points", [2, 4])
def test_the_count_of_points_is_exact(points):
    with pytest.raises(CharError, match="points, not 3"):
        parse(log(points), expected(3))


def test_a_missing_value_fails():
    text = log(2).replace("@point 1 1.51e-10 1.51e-10", "@point 1 1.51e-10")
    with pytest.raises(CharError, match="gives 1 values, not 2"):
        parse(text, expected(2))


def test_a_word_for_a_number_fails():
    text = log(2).replace("@point 1 1.51e-10 1.51e-10", "@point 1 1.51e-10 nan")
    with pytest.raises(CharError, match="slew reads 'nan'"):
        parse(text, expected(2))


def test_points_out_of_order_fail():
    text = log(2).replace("@begin 1", "@begin 7").replace("@point 1", "@point 7")
    with pytest.raises(CharError, match="point 7 where point 1"):
        parse(text, expected(2))


def test_a_result_line_without_its_point_fails():
    text = log(2).replace("@begin 1\n", "")
    with pytest.raises(CharError, match="stray"):
        parse(text, expected(2))


def test_an_empty_log_fails():
    with pytest.raises(CharError, match="0 points"):
        parse("", expected(1))


# measurement checks


def arc_point(**changes):
    values = dict(kind="arc", tag=0, key=(0.0186, 0.001, 0), waves={"A": [], "B": []}, load=1e-15, output="Q",
                  slew=18.6e-12, pin="A", edge="rise", out_edge="rise", tedge=1e-9, tstop=2e-9, tmax=4e-12,
                  before=0, after=1, vector=(0, 1), levels={"Q": (0, 1)})
    values.update(changes)
    return Point(**values)


LEAKS = {((0, 1), 0): {"vdd": 2e-10, "total": 2.1e-10}, ((1, 1), 1): {"vdd": 3e-10, "total": 3.1e-10}}


def arc_values(**changes):
    values = {"delay": 80e-12, "slew": 25e-12, "qvdd": -20e-15, "qin": -2.4e-15, "vbefore": 0.0,
              "vafter": 1.2, "inslew": 18.6e-12}
    values.update(changes)
    return values


def test_edge_energy_and_capacitance():
    found = results.edge(arc_point(), arc_values(), 1.2, "here", LEAKS)
    span = 1e-9 - 1e-12
    assert found["energy"] == pytest.approx(1.2 * 20e-15 - 2.5e-10 * span - 1e-15 * 1.2 * 1.2)
    assert found["capacitance"] == pytest.approx(2e-15)
    assert found["delay"] == 80e-12


def test_a_falling_output_pays_no_load():
    point = arc_point(out_edge="fall", before=1, after=0, vector=(0, 1), levels={"Q": (1, 0)})
    leaks = {((0, 1), 1): {"vdd": 0.0}, ((1, 1), 0): {"vdd": 0.0}}
    found = results.edge(point, arc_values(vbefore=1.2, vafter=0.0), 1.2, "here", leaks)
    assert found["energy"] == pytest.approx(1.2 * 20e-15)


@pytest.mark.parametrize("name, value, fails", [
    ("vafter", 1.2 - 0.0239, False), ("vafter", 1.2 - 0.0241, True),
    ("vbefore", 0.0239, False), ("vbefore", 0.0241, True),
    ("inslew", 18.6e-12 * 1.0199, False), ("inslew", 18.6e-12 * 1.0201, True),
    ("inslew", 18.6e-12 * 0.9801, False), ("inslew", 18.6e-12 * 0.9799, True),
    ("delay", -1e-12, True), ("slew", 0.0, True),
])
def test_edge_limits(name, value, fails):
    values = arc_values(**{name: value})
    if fails:
        with pytest.raises(CharError):
            results.edge(arc_point(), values, 1.2, "here", LEAKS)
    else:
        results.edge(arc_point(), values, 1.2, "here", LEAKS)


def test_an_edge_without_its_leakage_fails():
    with pytest.raises(CharError, match="no leakage"):
        results.edge(arc_point(), arc_values(), 1.2, "here", {})
    with pytest.raises(CharError, match="no leakage"):
        results.edge(arc_point(), arc_values(), 1.2, "here", None)


def leak_point():
    return Point(kind="leakage", tag=0, key=((1, 0), 0), waves={"A": [], "B": []}, load=1e-15, output="Q",
                 tstop=1e-3, tmax=1e-5, before=0, after=0, vector=(1, 0), levels={"Q": (0, 0)})


@pytest.mark.parametrize("first, fails", [(-1e-10 * 1.0099, False), (-1e-10 * 1.0101, True),
                                          (-1e-10 * 0.9901, False), (-1e-10 * 0.9899, True)])
def test_leakage_must_have_settled(first, fails):
    values = {"ifirst": first, "isecond": -1e-10, "vafter": 0.0, "iin_a_": -1e-12, "iin_b_": 0.0}
    if fails:
        with pytest.raises(CharError, match="moved"):
            results.leakage(leak_point(), values, 1.2, "here")
    else:
        found = results.leakage(leak_point(), values, 1.2, "here")
        # A is high and feeds gate leakage; B is low and adds nothing
        assert found["total"] == pytest.approx(found["vdd"] + 1.2e-12)


def test_leakage_must_be_positive():
    values = {"ifirst": 1e-10, "isecond": 1e-10, "vafter": 0.0, "iin_a_": 0.0, "iin_b_": 0.0}
    with pytest.raises(CharError, match="leakage power"):
        results.leakage(leak_point(), values, 1.2, "here")


def calibration(rise_low=0.1e-9, fall_low=0.2e-9, rise_high=5e-9, fall_high=4e-9, slew_rise=2e-9, slew_fall=1.5e-9,
                output="Q"):
    return {(output, "rise", 0.001): {"settle": rise_low, "slew": 1e-11},
            (output, "fall", 0.001): {"settle": fall_low, "slew": 1e-11},
            (output, "rise", 0.3): {"settle": rise_high, "slew": slew_rise},
            (output, "fall", 0.3): {"settle": fall_high, "slew": slew_fall}}


@pytest.mark.parametrize("order", [0, 1])
def test_timing_takes_the_slower_settle_and_the_faster_slew(order):
    values = [(0.1e-9, 0.2e-9, 5e-9, 4e-9, 2e-9, 1.5e-9), (0.2e-9, 0.1e-9, 4e-9, 5e-9, 1.5e-9, 2e-9)][order]
    found = results.timing(calibration(*values))
    assert found.settle_low == pytest.approx(0.2)
    assert found.settle_high == pytest.approx(5.0)
    assert found.slew_high == pytest.approx(1.5)


def test_timing_needs_four_points():
    values = calibration()
    del values[("Q", "fall", 0.3)]
    with pytest.raises(CharError, match="both edges of every output"):
        results.timing(values)
    with pytest.raises(CharError, match="both edges of every output"):
        results.timing({})


@pytest.mark.parametrize("order", [0, 1])
def test_timing_takes_the_slowest_and_fastest_of_every_output(order):
    first = calibration(output="G1")
    second = calibration(0.1e-9, 0.1e-9, 6e-9, 4e-9, 1.2e-9, 1.9e-9, output="G2")
    found = results.timing({**first, **second} if order else {**second, **first})
    assert (found.settle_low, found.settle_high, found.slew_high) == pytest.approx((0.2, 6.0, 1.2))
    del second[("G2", "rise", 0.001)]
    with pytest.raises(CharError, match="both edges of every output"):
        results.timing({**first, **second})


# an edge that moves two outputs


def grant_point(**changes):
    # R1 falls with R2 high: G1 falls and G2 rises, each output loaded
    values = dict(kind="arc", tag=0, key=(0.0186, 0.001, 0), waves={"R1": [], "R2": []}, load=1e-15, output="G1",
                  slew=18.6e-12, pin="R1", edge="fall", out_edge="fall", tedge=1e-9, tstop=2e-9, tmax=4e-12,
                  before=1, after=0, vector=(1, 1), levels={"G1": (1, 0), "G2": (0, 1)})
    values.update(changes)
    return Point(**values)


GRANT_LEAKS = {((1, 1), 1): {"vdd": 2e-10}, ((0, 1), 0): {"vdd": 4e-10}}


def grant_values(**changes):
    values = {"delay": 80e-12, "slew": 25e-12, "qvdd": -30e-15, "qin": 2.4e-15, "vbefore": 1.2, "vafter": 0.0,
              "inslew": 18.6e-12, "vbefore_g2_": 0.0, "vafter_g2_": 1.19}
    values.update(changes)
    return values


def test_an_edge_that_moves_two_outputs_shares_its_energy():
    assert grant_point().measures == MEASURES["arc"] + ("vbefore_g2_", "vafter_g2_")
    found = results.edge(grant_point(), grant_values(), 1.2, "here", GRANT_LEAKS)
    span = 1e-9 - 1e-12
    # G2's load charge comes off, and what is left is split between G1's and G2's arcs
    whole = 1.2 * 30e-15 - 3e-10 * span - 1e-15 * 1.2 * 1.19
    assert found["energy"] == pytest.approx(whole / 2)
    assert found["capacitance"] == pytest.approx(2e-15)
    # the G2 arc of the same edge gives the same share
    other = results.edge(grant_point(output="G2", out_edge="rise"), grant_values(
        vbefore=0.0, vafter=1.19, vbefore_g1_=1.2, vafter_g1_=0.0), 1.2, "here", GRANT_LEAKS)
    assert other["energy"] == pytest.approx(whole / 2)


@pytest.mark.parametrize("name, value, fails", [
    ("vafter_g2_", 1.2 - 0.0239, False), ("vafter_g2_", 1.2 - 0.0241, True),
    ("vbefore_g2_", 0.0239, False), ("vbefore_g2_", 0.0241, True),
])
def test_the_other_output_must_be_at_its_rails(name, value, fails):
    values = grant_values(**{name: value})
    if fails:
        with pytest.raises(CharError, match="the output G2 is at"):
            results.edge(grant_point(), values, 1.2, "here", GRANT_LEAKS)
    else:
        results.edge(grant_point(), values, 1.2, "here", GRANT_LEAKS)


def test_a_point_without_its_levels_or_its_output_moving_fails():
    with pytest.raises(CharError, match="no output levels"):
        results.edge(grant_point(levels={}), grant_values(), 1.2, "here", GRANT_LEAKS)
    with pytest.raises(CharError, match="arc's output G1 does not move"):
        results.edge(grant_point(levels={"G1": (0, 0), "G2": (0, 1)}), grant_values(vbefore=0.0), 1.2, "here",
                     GRANT_LEAKS)


MUTEX = cell("mutex_1")


def test_the_mutex_plan_loads_and_checks_both_grants():
    found = function_of(MUTEX)
    planned = runs(found, MUTEX.outputs, corner("typ_1p20V_25C"), TIMING)
    names = [run.name for run in planned]
    assert names == ["arc_R1_rise_G1", "arc_R1_fall_G1", "arc_R1_fall_G2", "arc_R2_rise_G2", "arc_R2_fall_G1",
                     "arc_R2_fall_G2", "lone_R1_rise", "lone_R1_fall", "lone_R2_rise", "lone_R2_fall", "leakage"]
    assert sum(len(run.points) for run in planned if run.kind == "arc") == 8 * 49
    (grant,) = [run for run in planned if run.name == "arc_R1_fall_G2"]
    point = grant.points[0]
    assert (point.output, point.vector, point.before, point.levels) == ("G2", (1, 1), 1, {"G1": (1, 0), "G2": (0, 1)})
    leak = planned[-1]
    assert [point.levels for point in leak.points][:2] == [{"G1": (0, 0), "G2": (0, 0)}] * 2
    assert leak.points[0].measures[-1] == "vafter_g2_"
    calibration = calibration_run(found, MUTEX.outputs, corner("typ_1p20V_25C"))
    assert [point.key[:2] for point in calibration.points[::2]] == [("G1", "rise"), ("G1", "fall"), ("G2", "rise"),
                                                                    ("G2", "fall")]


def test_a_run_must_load_every_output():
    found = function_of(MUTEX)
    with pytest.raises(CharError, match="loads G1, the function gives outputs G1 G2"):
        leak_run(found, "G1", corner("typ_1p20V_25C"), TIMING)
    with pytest.raises(CharError, match="loads Q"):
        lone_run(found, found.lones()[0], ("Q",), corner("typ_1p20V_25C"), TIMING)


def test_the_mutex_deck_loads_and_reads_both_grants(tmp_path):
    netlist = tmp_path / "mutex_1.spice"
    netlist.write_text(".subckt mutex_1 R1 R2 G1 G2 VDD VSS\n.ends mutex_1\n")
    mutex = Cell("mutex_1", build=tmp_path, netlist=netlist)
    assert mutex.outputs == ("G1", "G2")
    with pytest.raises(CharError, match="outputs G1 G2, not one"):
        mutex.output
    arc = [arc for arc in mutex.function.arcs() if arc.output_pin == "G2"][0]
    run = arc_run(mutex.function, arc, mutex.outputs, corner("typ_1p20V_25C"), TIMING, [(0.0186, 0.001)])
    text = mutex.job(corner("typ_1p20V_25C"), run, Path("models.lib")).text
    for line in ("cload_g1 G1 0 1f", "cload_g2 G2 0 1f", "alter @cload_g1[capacitance] = 1e-15",
                 "alter @cload_g2[capacitance] = 1e-15", "meas tran delay0 trig v(r1) val=0.6",
                 "targ v(g2) val=0.6", "meas tran vbefore_g1_0 find v(g1)", "meas tran vafter_g1_0 find v(g1)"):
        assert line in text
    for name in run.points[0].measures:
        assert f"$&{name}0" in text


def test_only_the_leakage_deck_integrates_by_gear(tmp_path):
    netlist = tmp_path / "mutex_1.spice"
    netlist.write_text(".subckt mutex_1 R1 R2 G1 G2 VDD VSS\n.ends mutex_1\n")
    mutex = Cell("mutex_1", build=tmp_path, netlist=netlist)
    typical = corner("typ_1p20V_25C")
    leak = mutex.job(typical, leak_run(mutex.function, mutex.outputs, typical, TIMING), Path("models.lib")).text
    arc = arc_run(mutex.function, mutex.function.arcs()[0], mutex.outputs, typical, TIMING, [(0.0186, 0.001)])
    edge = mutex.job(typical, arc, Path("models.lib")).text
    assert ".option method=gear" in leak
    assert "method=gear" not in edge


def test_step_and_settle_bounds():
    assert TIMING.step(0.001) == grid.STEP_MIN
    assert TIMING.step(0.3) == grid.STEP_MAX
    assert grid.STEP_MIN < TIMING.step(0.039) < grid.STEP_MAX
    assert TIMING.settle(0.001) == pytest.approx(grid.SETTLE_FLOOR + grid.SETTLE_MARGIN * 0.16)
    assert TIMING.settle(0.3) == pytest.approx(grid.SETTLE_FLOOR + grid.SETTLE_MARGIN * 5.5)


# tables


class Subject:
    sides = ((0,), (1,))


class Triple:
    sides = ((0, 1), (1, 0), (1, 1))


def test_arc_tables_take_the_worst_side_in_either_order():
    run = Run("arc_B_fall", "arc", subject=Subject())
    for first, second in ((1e-10, 2e-10), (2e-10, 1e-10)):
        measured = {(0.0186, 0.001, 0): {"delay": first, "slew": second, "energy": 1e-15},
                    (0.0186, 0.001, 1): {"delay": second, "slew": first, "energy": 3e-15}}
        tables = results.arc_tables(run, measured, [0.0186], [0.001])
        assert tables["delay"] == [[2e-10]]
        assert tables["slew"] == [[2e-10]]
        assert tables["energy"] == [[pytest.approx(2e-15)]]


def test_group_tables_take_the_worst_of_their_own_side_states_in_either_order():
    run = Run("arc_B_fall", "arc", subject=Triple())
    for low, high in ((1e-10, 3e-10), (3e-10, 1e-10)):
        measured = {(0.0186, 0.001, 0): {"delay": low, "slew": high, "energy": 1e-15},
                    (0.0186, 0.001, 1): {"delay": high, "slew": low, "energy": 2e-15},
                    (0.0186, 0.001, 2): {"delay": 2e-10, "slew": 2e-10, "energy": 3e-15}}
        tables = results.arc_tables(run, measured, [0.0186], [0.001], [[0, 2], [1]])
        assert tables["delay"] == [[max(low, high)]]
        assert tables["groups"] == [{"delay": [[max(low, 2e-10)]], "slew": [[max(high, 2e-10)]]},
                                    {"delay": [[high]], "slew": [[low]]}]
        assert tables["energy"] == [[pytest.approx(2e-15)]]


@pytest.mark.parametrize("chosen", [[], [3], [0, -1]])
def test_a_group_outside_the_side_states_fails(chosen):
    run = Run("arc_B_fall", "arc", subject=Triple())
    measured = {(0.0186, 0.001, s): {"delay": 1e-10, "slew": 1e-10, "energy": 1e-15} for s in range(3)}
    with pytest.raises(CharError, match="a group takes side states"):
        results.arc_tables(run, measured, [0.0186], [0.001], [chosen])


def test_a_hole_in_a_table_fails():
    run = Run("arc_B_fall", "arc", subject=Subject())
    measured = {(0.0186, 0.001, 0): {"delay": 1e-10, "slew": 1e-10, "energy": 1e-15}}
    with pytest.raises(CharError, match="no delay"):
        results.arc_tables(run, measured, [0.0186], [0.001])


# sharp bends


class Line:
    sides = ((1,),)


def refinement(middle_delay, index_1=(0.1, 0.3), index_2=(0.01, 0.03)):
    run = Run("arc_A_rise", "arc", subject=Line(), index_1=index_1, index_2=index_2)
    measured = {}
    for slew in index_1:
        for load in index_2:
            measured[(slew, load, 0)] = {"delay": 100e-12 + 1e-9 * load, "slew": 50e-12}
    found = Refinement(run, measured)
    for pair in found.probes():
        slew, load = pair
        delay = 100e-12 + 1e-9 * load
        if slew == index_1[0] and load not in index_2:
            delay = middle_delay
        measured[(slew, load, 0)] = {"delay": delay, "slew": 50e-12}
    return found


def test_probes_cover_each_interval_on_both_extreme_lines():
    found = refinement(120e-12)
    assert sorted(found.probes()) == []
    run = Run("arc_A_rise", "arc", subject=Line(), index_1=(0.1, 0.3), index_2=(0.01, 0.03))
    fresh = Refinement(run, {})
    assert sorted(fresh.probes()) == [(0.1, 0.02), (0.2, 0.01), (0.2, 0.03), (0.3, 0.02)]


@pytest.mark.parametrize("miss, added", [(0.99, False), (1.01, True)])
def test_a_line_is_added_just_past_the_tolerance(miss, added):
    # the tolerance is a share of the simulated midpoint, which lies above the line here
    line = 100e-12 + 1e-9 * 0.02
    middle = line / (1 - grid.BEND_SHARE * miss)
    assert grid.missed(100e-12 + 1e-9 * 0.01, 100e-12 + 1e-9 * 0.03, middle) == pytest.approx(miss)
    found = refinement(middle)
    found.judge()
    assert (0.02 in found.index[1]) is added
    assert found.index[0] == [0.1, 0.3]


def test_the_cap_keeps_the_worst_bends_in_either_order():
    index_2 = tuple(round(0.01 * k, 6) for k in range(1, 2 * grid.BEND_MOST + 3))
    intervals = list(zip(index_2, index_2[1:]))
    for order in (1, -1):
        run = Run("arc_A_rise", "arc", subject=Line(), index_1=(0.1, 0.3), index_2=index_2)
        measured = {(s, l, 0): {"delay": 100e-12, "slew": 50e-12} for s in (0.1, 0.3) for l in index_2}
        found = Refinement(run, measured)
        found.pending = [[], intervals]
        ranked = intervals[::order]
        for rank, (low, high) in enumerate(ranked):
            for slew in (0.1, 0.3):
                measured[(slew, grid.midpoint(low, high), 0)] = {"delay": 100e-12 + (rank + 1) * 10e-12,
                                                                  "slew": 50e-12}
        found.judge()
        worst = sorted(grid.midpoint(low, high) for low, high in ranked[-grid.BEND_MOST:])
        assert [load for load in found.index[1] if load not in index_2] == worst


@pytest.mark.parametrize("miss, halves", [(grid.BEND_HALVES - 0.01, False), (grid.BEND_HALVES + 0.01, True)])
def test_halves_are_probed_only_after_a_large_miss(miss, halves):
    line = 100e-12 + 1e-9 * 0.02
    found = refinement(line / (1 - grid.BEND_SHARE * miss))
    found.judge()
    assert 0.02 in found.index[1]
    assert found.pending == [[], [(0.01, 0.02), (0.02, 0.03)] if halves else []]
    for slew, load in found.probes():
        found.measured[(slew, load, 0)] = {"delay": 100e-12 + 1e-9 * load, "slew": 50e-12}
    found.judge()
    assert found.rounds == grid.BEND_ROUNDS
    assert found.pending == [[], []]


def test_the_first_interval_is_always_a_suspect_and_others_only_when_bent():
    index_1, index_2 = (0.1, 0.2, 0.3, 0.4), (0.01, 0.02, 0.03, 0.04)
    run = Run("arc_A_rise", "arc", subject=Line(), index_1=index_1, index_2=index_2)
    straight = {(s, l, 0): {"delay": 100e-12 + 1e-9 * l + 1e-10 * s, "slew": 50e-12}
                for s in index_1 for l in index_2}
    assert Refinement(run, straight).pending == [[(0.1, 0.2)], [(0.01, 0.02)]]
    bent = dict(straight)
    for s in index_1:
        bent[(s, 0.04, 0)] = {"delay": 100e-12 + 1e-9 * 0.04 + 1e-10 * s + 40e-12, "slew": 50e-12}
    assert Refinement(run, bent).pending == [[(0.1, 0.2)], [(0.01, 0.02), (0.02, 0.03), (0.03, 0.04)]]


# corners and netlists


def test_corners_come_from_the_locked_limits():
    names = [entry.name for entry in corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert corner("slow_1p08V_125C").section == "mos_ss"


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "x"\nprocess = "tt"\ntemp = 25\n', "lacks"),
    ('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 1.2\ntemp = 25\n', "process"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 2.0\ntemp = 25\n', "vdd"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 0\ntemp = 25\n', "vdd"),
    ("", "names no corner"),
    ("[[corner]\n", "cannot read"),
])
def test_bad_corners_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharError, match=message):
        corners(path)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(CharError, match="cannot read"):
        corners(tmp_path / "none.toml")


def test_ports_must_match_the_description(tmp_path):
    netlist = tmp_path / "c2_1.spice"
    netlist.write_text(".subckt c2_1 B A Q VDD VSS\n.ends c2_1\n")
    assert ports_of(netlist, "c2_1") == ["B", "A", "Q", "VDD", "VSS"]
    with pytest.raises(CharError, match="has ports B A Q"):
        Cell("c2_1", build=tmp_path, netlist=netlist)
    with pytest.raises(CharError, match="no subcircuit"):
        ports_of(netlist, "nokit_1")
    with pytest.raises(CharError, match="no extracted netlist"):
        Cell("c2_1", build=tmp_path)


# ngspice, on the extracted c2_1


@built
def test_a_planted_failed_point_in_a_loop_stops_the_run(tmp_path):
    c2_1 = Cell("c2_1", build=tmp_path, netlist=NETLIST)
    typical = corner("typ_1p20V_25C")
    arc = c2_1.function.arcs()[0]
    run = arc_run(c2_1.function, arc, "Q", typical, TIMING, [(0.0186, 0.001), (0.0186, 0.0234), (0.0966, 0.001)])
    kit = kit_root()
    job = c2_1.job(typical, run, kit / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    good, _ = simulate(job.text, tmp_path / "good", job.expected, kit, spiceinit(kit))
    assert len(good) == 3 and all(values["delay"] > 0 for values in good.values())

    # deliberate test bug: the second point stops before its edge, so its measurements fail
    second = run.points[1]
    planted = job.text.replace(f"tran {second.tmax:.9g} {second.tstop:.9g} ", f"tran {second.tmax:.9g} {second.tedge / 2:.9g} ", 1)
    assert planted != job.text
    with pytest.raises(CharError, match="point 1"):
        simulate(planted, tmp_path / "planted", job.expected, kit, spiceinit(kit))


@built
def test_a_cell_whose_point_fails_stops_and_writes_nothing(tmp_path):
    # deliberate test bug: a copy of the netlist with Q tied to VSS through 1 kOhm, so Q never rises
    netlist = tmp_path / "c2_1.spice"
    text = NETLIST.read_text()
    netlist.write_text(text.replace(".ends c2_1", "Rplanted Q VSS 1k\n.ends c2_1"))
    with pytest.raises(CharError):
        characterise("c2_1", ["typ_1p20V_25C"], 2, build=tmp_path, netlist=netlist, say=lambda text: None)
    assert not list(tmp_path.glob("char/c2_1/*/result.json"))


@built
def test_measures_in_the_deck_are_the_ones_parsed(tmp_path):
    c2_1 = Cell("c2_1", build=tmp_path, netlist=NETLIST)
    typical = corner("typ_1p20V_25C")
    run = arc_run(c2_1.function, c2_1.function.arcs()[0], "Q", typical, TIMING, [(0.0186, 0.001)])
    text = c2_1.job(typical, run, Path("models.lib")).text
    for name in MEASURES["arc"]:
        assert f"meas tran {name}0 " in text
        assert f"$&{name}0" in text


def test_a_corner_just_inside_the_supply_range_reads(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "x"\nprocess = "ff"\nvdd = 1.99\ntemp = -40\n')
    assert corners(path)[0].vdd == 1.99


# set-up walks


def test_a_set_up_edge_that_moves_the_output_waits_for_it():
    from plmuller.char.plan import walk_gaps
    found = function_of(cell("c2_1"))
    # into A and B high with Q high from both low: A rises alone, then B moves Q
    (first, state), walk = found.path((1, 1), 1, entered=True)
    assert walk_gaps(found, first, state, walk, 9.0, 1.0) == [1.0, 9.0]
    # into A low, B high with Q low: B rises alone
    (first, state), walk = found.path((0, 1), 0, entered=True)
    assert walk_gaps(found, first, state, walk, 9.0, 1.0) == [1.0]


def test_a_set_up_edge_that_moves_a_grant_and_keeps_the_node_waits_for_it():
    from plmuller.char.plan import walk_gaps
    found = function_of(cell("mutex_1"))
    # into both requests low with IW low: R2 falls from R2 alone high, and G2 falls with it
    (first, state), walk = found.path((0, 0), 0, entered=True)
    assert (first, state, walk) == ((0, 1), 0, ["R2"])
    assert walk_gaps(found, first, state, walk, 9.0, 1.0) == [9.0]
    # into both requests high with IW high: R2's rise after R1's moves no grant
    (first, state), walk = found.path((1, 1), 1, entered=True)
    assert walk_gaps(found, first, state, walk, 9.0, 1.0) == [1.0]


def test_an_arc_point_waits_the_short_gap_before_its_edge():
    found = function_of(cell("c2_1"))
    timing = grid.Timing(settle_low=0.25, settle_high=11.0, slew_high=2.3)
    arc = [a for a in found.arcs() if a.pin == "A" and a.output == "rise"][0]
    point = arc_run(found, arc, "Q", corner("typ_1p20V_25C"), timing, [(0.0186, 0.3)]).points[0]
    # one set-up edge (B rise) that leaves Q alone, then A at its own slew
    short = (grid.ramp(grid.SETUP_SLEW) + timing.settle(grid.LOADS[0])) * 1e-9
    assert point.tedge == pytest.approx(grid.FIRST_EDGE * 1e-9 + short)
    assert point.tstop - point.tedge == pytest.approx((grid.ramp(0.0186) + timing.settle(0.3)) * 1e-9)


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* x\n")
    values = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
              "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "slow_1p08V_125C"}
    for key, value in values.items():
        monkeypatch.setenv(key, str(value))
    return tmp_path


def test_from_signoff(signoff_files):
    header, netlist, folder, found = from_signoff()
    assert (header.name, netlist.name, folder) == ("header.spice", "cells.spice", signoff_files)
    assert (found.process, found.vdd, found.temp) == ("ss", 1.08, 125)


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_CORNER": "nokit"}, "no corner nokit"),
    ({"SIGNOFF_NETLIST": "missing.spice"}, "no header"),
])
def test_from_signoff_fails(signoff_files, monkeypatch, change, message):
    for key, value in change.items():
        if value is None:
            monkeypatch.delenv(key)
        else:
            monkeypatch.setenv(key, str(signoff_files / value) if value.endswith(".spice") else value)
    with pytest.raises(CharError, match=message):
        from_signoff()


@pytest.mark.parametrize("functions, message", [
    ({"G1": "R1&(!R2|IW)"}, "output G2 has no function"),
    ({"G1": "R1&(!R2|IW)", "G2": "R2+!IW"}, "the function of G2 'R2+!IW' holds '+'"),
])
def test_a_grant_without_a_readable_function_is_not_characterised(tmp_path, monkeypatch, functions, message):
    import importlib
    import re
    from dataclasses import replace
    from plmuller.circuits import CircuitError
    module = importlib.import_module("plmuller.char.characterise")
    netlist = tmp_path / "mutex_1.spice"
    netlist.write_text(".subckt mutex_1 R1 R2 G1 G2 VDD VSS\n.ends mutex_1\n")
    monkeypatch.setattr(module, "describe", lambda name: replace(cell("mutex_1"), functions=functions))
    with pytest.raises(CircuitError, match=re.escape(message)):
        Cell("mutex_1", build=tmp_path, netlist=netlist)
