from pathlib import Path

import pytest

from plmuller.char.corners import corner
from plmuller.circuits.function import Arc
from plmuller.study import drive
from plmuller.study.drive import DriveError

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = corner("typ_1p20V_25C")
LOW, HIGH = drive.LOADS
SPAN = (HIGH - LOW) * 1e-12
RISE = Arc("A", "rise", "rise", "combinational", ((1,),), "Q")
FALL = Arc("A", "fall", "fall", "combinational", ((0,),), "Q")


def delays(arc, side, low, high):
    return {(arc, side, LOW): low, (arc, side, HIGH): high}


# slopes and the worst of each edge

def test_slope_per_ff():
    (found,) = drive.slopes(delays(RISE, (1,), 100e-12, 118e-12))
    # 18 ps over 6 fF
    assert found.ps_per_ff == pytest.approx(3.0)
    assert (found.pin, found.edge, found.output, found.side) == ("A", "rise", "rise", (1,))


def test_slope_without_a_load_fails():
    with pytest.raises(DriveError, match="lacks a load"):
        drive.slopes({(RISE, (1,), LOW): 100e-12})


@pytest.mark.parametrize("high", [100e-12, 99e-12])
def test_a_delay_that_does_not_grow_fails(high):
    with pytest.raises(DriveError, match="falls"):
        drive.slopes(delays(RISE, (1,), 100e-12, high))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_greatest_slope_of_each_edge(order):
    other = Arc("B", "rise", "rise", "combinational", ((1,),), "Q")
    found = {**delays(RISE, (1,), 100e-12, 118e-12), **delays(other, (1,), 100e-12, 124e-12),
             **delays(FALL, (0,), 100e-12, 112e-12)}
    slopes = drive.slopes(found)[::order]
    worst = drive.worst(slopes)
    assert worst["rise"].pin == "B" and worst["rise"].ps_per_ff == pytest.approx(4.0)
    assert worst["fall"].ps_per_ff == pytest.approx(2.0)


def test_worst_of_one_edge_only_fails():
    with pytest.raises(DriveError, match="fall"):
        drive.worst(drive.slopes(delays(RISE, (1,), 100e-12, 118e-12)))


# ratios and the floor

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_floor_limit(edge):
    just = {"rise": 1.0, "fall": 1.0, edge: drive.FLOOR}
    assert drive.judge(just) == []
    past = {"rise": 1.0, "fall": 1.0, edge: drive.FLOOR * 1.0001}
    assert drive.judge(past) == [edge]


def test_ratios_keep_the_edges_apart():
    cell = drive.worst(drive.slopes({**delays(RISE, (1,), 0.0, 24e-12), **delays(FALL, (0,), 0.0, 12e-12)}))
    reference = drive.worst(drive.slopes({**delays(RISE, (1,), 0.0, 12e-12), **delays(FALL, (0,), 0.0, 12e-12)}))
    assert drive.ratios(cell, reference) == {"rise": pytest.approx(2.0), "fall": pytest.approx(1.0)}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_control_limit(edge):
    near = dict(drive.CONTROL_RATIOS)
    near[edge] *= 1 + drive.CONTROL_TOLERANCE * 0.99
    drive.check_control(near)
    for factor in (1 + drive.CONTROL_TOLERANCE * 1.01, 1 - drive.CONTROL_TOLERANCE * 1.01):
        off = dict(drive.CONTROL_RATIOS)
        off[edge] *= factor
        with pytest.raises(DriveError, match=edge):
            drive.check_control(off)


# the levels of each point

def point_values(run, **changes):
    values = {}
    for point in run.points:
        values[point.tag] = {"delay": 50e-12 * (1 + point.load * 1e12), "slew": 40e-12, "qvdd": 0.0, "qin": 0.0,
                             "inslew": point.slew}
        for output, (before, after) in point.levels.items():
            suffix = "" if output == point.output else f"_{output.lower()}_"
            values[point.tag][f"vbefore{suffix}"] = before * TYPICAL.vdd
            values[point.tag][f"vafter{suffix}"] = after * TYPICAL.vdd
        values[point.tag].update(changes)
    return values


def inverter():
    return drive.kit(drive.REFERENCE, ROOT / "nowhere.spice")


def test_points_of_the_reference():
    run = drive.plan(inverter(), TYPICAL)
    # each of two arcs at two loads
    assert len(run.points) == 4
    assert {point.load for point in run.points} == {LOW * 1e-12, HIGH * 1e-12}
    assert {point.tmax for point in run.points} == {drive.STEP * 1e-9}
    found = drive.delays(run, point_values(run), TYPICAL.vdd)
    assert len(found) == 4


@pytest.mark.parametrize("name, share", [("vbefore", 0.021), ("vafter", 0.021)])
def test_an_output_off_its_rail_fails(name, share):
    run = drive.plan(inverter(), TYPICAL)
    values = point_values(run)
    point = run.points[0]
    level = point.levels["Y"][0 if name == "vbefore" else 1]
    values[0][name] = abs(level - share) * TYPICAL.vdd
    with pytest.raises(DriveError, match="before the edge" if name == "vbefore" else "at the end"):
        drive.delays(run, values, TYPICAL.vdd)
    values[0][name] = abs(level - 0.019) * TYPICAL.vdd
    drive.delays(run, values, TYPICAL.vdd)


@pytest.mark.parametrize("factor, passes", [(1.019, True), (0.981, True), (1.021, False), (0.979, False)])
def test_input_slew_limit(factor, passes):
    run = drive.plan(inverter(), TYPICAL)
    values = point_values(run)
    values[1]["inslew"] = run.points[1].slew * factor
    if passes:
        drive.delays(run, values, TYPICAL.vdd)
    else:
        with pytest.raises(DriveError, match="input slew"):
            drive.delays(run, values, TYPICAL.vdd)


def test_a_missing_point_or_a_negative_delay_fails():
    run = drive.plan(inverter(), TYPICAL)
    values = point_values(run)
    del values[3]
    with pytest.raises(DriveError, match="point 3"):
        drive.delays(run, values, TYPICAL.vdd)
    with pytest.raises(DriveError, match="delay"):
        drive.delays(run, point_values(run, delay=-1e-12), TYPICAL.vdd)


def test_clear_arcs_of_c2r_1_are_on_the_bench():
    subject = drive.own("c2r_1", ROOT / "nowhere.spice")
    run = drive.plan(subject, TYPICAL)
    arcs = {(arc.pin, arc.edge, arc.kind) for arc, _, _ in (point.key for point in run.points)}
    assert ("RESET_B", "fall", "clear") in arcs
    assert ("RESET_B", "rise", "combinational") in arcs


# cells of several outputs

def mutex():
    return drive.own("mutex_1", ROOT / "nowhere.spice")


def test_every_grant_arc_is_on_the_bench_with_both_grants_loaded():
    run = drive.plan(mutex(), TYPICAL)
    keys = [(arc.pin, arc.edge, arc.output_pin, side) for arc, side, load in (point.key for point in run.points)
            if load == LOW]
    assert keys == [("R1", "rise", "G1", (0,)), ("R1", "fall", "G1", (0,)), ("R1", "fall", "G1", (1,)),
                    ("R1", "fall", "G2", (1,)), ("R2", "rise", "G2", (0,)), ("R2", "fall", "G1", (1,)),
                    ("R2", "fall", "G2", (0,)), ("R2", "fall", "G2", (1,))]
    # R1 fall with R2 high passes the grant: G1 falls and G2 rises in the same point
    point = next(point for point in run.points if point.key[0].output_pin == "G2" and point.key[0].pin == "R1")
    assert (point.output, point.levels) == ("G2", {"G1": (1, 0), "G2": (0, 1)})
    assert "vbefore_g1_" in point.measures and "vafter_g1_" in point.measures
    assert len(drive.delays(run, point_values(run), TYPICAL.vdd)) == 16


@pytest.mark.parametrize("name", ["vbefore_g1_", "vafter_g1_"])
def test_the_other_grant_off_its_rail_fails(name):
    run = drive.plan(mutex(), TYPICAL)
    values = point_values(run)
    (k,) = [point.tag for point in run.points
            if point.output == "G2" and point.pin == "R1" and point.load == LOW * 1e-12]
    values[k][name] = 0.6
    words = "before the edge" if name.startswith("vbefore") else "at the end"
    with pytest.raises(DriveError, match=f"the output G1 is at 0.6000 V {words}"):
        drive.delays(run, values, TYPICAL.vdd)


def grants(g1, g2):
    # G1 from R1 and G2 from R2 on each edge, ps/fF
    arcs = {("G1", "rise"): Arc("R1", "rise", "rise", "combinational", ((0,),), "G1"),
            ("G1", "fall"): Arc("R1", "fall", "fall", "combinational", ((0,),), "G1"),
            ("G2", "rise"): Arc("R2", "rise", "rise", "combinational", ((0,),), "G2"),
            ("G2", "fall"): Arc("R2", "fall", "fall", "combinational", ((0,),), "G2")}
    found = {}
    for (output, edge), arc in arcs.items():
        slope = (g1 if output == "G1" else g2)[edge]
        found.update(delays(arc, (0,), 0.0, slope * 6e-12))
    return drive.slopes(found)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_each_edge_over_both_grants(order):
    g1, g2 = {"rise": 3.0, "fall": 2.0}, {"rise": 2.5, "fall": 2.6}
    slopes = grants(g1, g2)[::order]
    worst = drive.worst(slopes)
    assert (worst["rise"].output_pin, worst["rise"].ps_per_ff) == ("G1", pytest.approx(3.0))
    assert (worst["fall"].output_pin, worst["fall"].ps_per_ff) == ("G2", pytest.approx(2.6))
    assert drive.worst(slopes, "G2")["rise"].ps_per_ff == pytest.approx(2.5)
    assert drive.worst(slopes, "G1")["fall"].ps_per_ff == pytest.approx(2.0)
    with pytest.raises(DriveError, match="no arc makes G3 rise or fall"):
        drive.worst(slopes, "G3")


def test_the_bench_gives_each_grant_and_the_worst_of_both():
    slopes = grants({"rise": 3.0, "fall": 2.0}, {"rise": 2.5, "fall": 2.6})
    subject = mutex()
    cell = drive.Measured(subject, slopes, drive.worst(slopes), outputs=drive.worst_by_output(subject, slopes))
    reference = drive.Measured(inverter(), [], worst_of(2.0, 2.0))
    lines = dict(line.split(" = ") for line in drive.bench_lines("mutex_1", reference, cell))
    assert lines["mutex_1_rise_ratio"] == "1.5000" and lines["mutex_1_fall_ratio"] == "1.3000"
    assert lines["mutex_1_G1_fall_ratio"] == "1.0000" and lines["mutex_1_G2_rise_ratio"] == "1.2500"
    assert lines["mutex_1_G2_fall_ps_per_ff"] == "2.6000"
    assert drive.judge(drive.ratios(cell.worst, reference.worst)) == []
    # one output past the floor puts the cell past it
    slopes = grants({"rise": 3.0, "fall": 2.0}, {"rise": 2.5, "fall": 3.01})
    assert drive.judge(drive.ratios(drive.worst(slopes), reference.worst)) == ["fall"]


def test_a_bench_whose_loads_miss_an_output_fails():
    subject = drive.Subject("mutex_1", ROOT / "nowhere.spice", ("R1", "R2"), "G1", mutex().function)
    with pytest.raises(DriveError, match="loads G1, the function gives G1 G2"):
        drive.plan(subject, TYPICAL)


# netlists and commands

def test_unknown_kit_cell_fails():
    with pytest.raises(DriveError, match="nokit_inv_1"):
        drive.kit("nokit_inv_1", "x.spice")


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A VDD\n.ends\n")
    with pytest.raises(DriveError, match="ports"):
        drive.with_ports(drive.kit(drive.REFERENCE, path))
    with pytest.raises(DriveError, match="no netlist"):
        drive.with_ports(drive.kit(drive.REFERENCE, tmp_path / "missing.spice"))


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(DriveError, match="not set"):
        drive.bench("c2_1")


def test_missing_kit_netlists_fail_without_extraction(tmp_path):
    with pytest.raises(DriveError, match="no extracted netlist"):
        drive.kit_netlists(tmp_path, extract=False)


# second simulation

SECOND = """rlow                =  2.788000e-11 targ=  2.031000e-09 trig=  2.003000e-09
rhigh               =  4.480000e-11 targ=  2.048000e-09 trig=  2.003000e-09
flow                =  2.470000e-11 targ=  5.400000e-10 trig=  5.150000e-10
fhigh               =  3.820000e-11 targ=  5.540000e-10 trig=  5.150000e-10
"""


def test_second_reads_both_edges():
    found = drive.read_second(SECOND)
    assert found["rise"] == pytest.approx((44.80 - 27.88) / 6)
    assert found["fall"] == pytest.approx((38.20 - 24.70) / 6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "negative"])
def test_second_garbled_fails(damage):
    text = SECOND
    if damage == "missing":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("fhigh"))
    elif damage == "garbled":
        text = text.replace("4.480000e-11", "nan(x)")
    else:
        text = text.replace("4.480000e-11", "1.000000e-11")
    with pytest.raises(DriveError):
        drive.read_second(text)


def worst_of(rise, fall):
    return drive.worst(drive.slopes({**delays(RISE, (1,), 0.0, rise * 6e-12), **delays(FALL, (0,), 0.0, fall * 6e-12)}))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor, passes", [(1.019, True), (0.981, True), (1.021, False), (0.979, False)])
def test_second_limit(edge, factor, passes):
    plain = {"rise": 2.8, "fall": 2.2}
    bench = dict(plain)
    bench[edge] *= factor
    measured = worst_of(bench["rise"], bench["fall"])
    if passes:
        drive.compare_second(measured, plain)
    else:
        with pytest.raises(DriveError, match=edge):
            drive.compare_second(measured, plain)


def test_second_catches_swapped_edges():
    with pytest.raises(DriveError):
        drive.compare_second(worst_of(2.2, 2.8), {"rise": 2.8, "fall": 2.2})


@pytest.mark.built
def test_bench_agrees_with_the_second_simulation_and_the_control(tmp_path):
    netlists = drive.kit_netlists()
    reference, control = drive.measure_all([drive.kit(drive.REFERENCE, netlists[drive.REFERENCE]),
                                             drive.kit(drive.CONTROL, netlists[drive.CONTROL])],
                                            TYPICAL, tmp_path)
    plain = drive.second(netlists[drive.REFERENCE], TYPICAL, tmp_path / "second")
    drive.compare_second(reference.worst, plain)
    drive.check_control(drive.ratios(control.worst, reference.worst))


def test_a_grant_without_a_readable_function_is_not_benched(monkeypatch):
    from dataclasses import replace
    from plmuller.circuits import CircuitError, cell
    broken = replace(cell("mutex_1"), functions={"G1": "R1&(!R2|IW)", "G2": "R2|"})
    monkeypatch.setattr(drive, "describe", lambda name: broken)
    with pytest.raises(CircuitError, match="the function of G2 'R2\\|' ends early"):
        drive.own("mutex_1", ROOT / "nowhere.spice")
