import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from plmuller.char.corners import corner
from plmuller.study import sizing
from plmuller.study.sizing import EVENTS, FALLS, LONE, RISES, NoSwitch, SizingError

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.2
PERIOD = sizing.BUFFERED.tper
RAIL = sizing.RAIL * SUPPLY
TYPICAL = corner("typ_1p20V_25C")
POINT = sizing.design("conventional", stack=(0.30, 0.30))


def measures(**changes):
    values = {name: -1e-15 for name in sizing.measures()}
    for k, _, _, action in EVENTS:
        if action == "rise":
            values[f"qend{k}"] = SUPPLY
        if action == "fall":
            values[f"qend{k}"] = 0.0
        if action == "held low":
            values[f"qpeak{k}"] = 0.0
        if action == "held high":
            values[f"qpeak{k}"] = SUPPLY
    for k in RISES + FALLS:
        values[f"delay{k}"] = 120e-12
        values[f"slew{k}"] = 90e-12
    values.update(inslew1=20e-12, inslew4=18e-12)
    values.update(changes)
    return values


def log(values):
    lines = ["Circuit: C-element sizing bench", "  Measurements for Transient Analysis"]
    for name, value in values.items():
        lines.append(f"{name:<20}=  {value:e} from=  0.00000e+00 to=  1.00000e-09")
    return "\n".join(lines) + "\n"


# sg13g2_inv_1's slopes, s/F
REFERENCE = {"rise": 2.8e3, "fall": 2.2e3}


def result(energy, delay, stack=(0.30, 0.30), drive=(1.2, 1.2)):
    values = measures(**{f"delay{k}": delay for k in RISES + FALLS})
    for k, *_ in EVENTS:
        values[f"qcell{k}"] = -energy / SUPPLY / len(EVENTS)
        values[f"qin{k}"] = values[f"qref{k}"] = 0.0
    slopes = {edge: ratio * REFERENCE[edge] for edge, ratio in zip(("rise", "fall"), drive)}
    return sizing.Result(sizing.design("conventional", stack=stack), "typ", SUPPLY, values, slopes, REFERENCE)


# parser


def test_parse_reads_every_measure():
    values = measures()
    assert sizing.parse_log(log(values), sizing.measures()) == pytest.approx(values)


def test_missing_measure_fails():
    text = "\n".join(line for line in log(measures()).splitlines() if not line.startswith("delay4 "))
    with pytest.raises(SizingError, match="delay4"):
        sizing.parse_log(text, sizing.measures())


def test_failed_measure_fails():
    failed = ("Error: measure  delay4  trig(TARG) : out of interval\n"
              " .meas tran delay4 trig v(a) val= 6.0e-01 td= 3.9e-09 fall=1 failed!")
    text = "\n".join(failed if line.startswith("delay4 ") else line for line in log(measures()).splitlines())
    with pytest.raises(SizingError, match="no measurement of delay4"):
        sizing.parse_log(text, sizing.measures())


@pytest.mark.parametrize("word", ["1.2.3e-15", "nan", "inf", "-", "failed"])
def test_garbled_number_fails(word):
    line = f"{'qcell3':<20}=  "
    text = log(measures()).replace(line + "-1.000000e-15", line + word)
    assert line + word + " from" in text
    with pytest.raises(SizingError, match="qcell3"):
        sizing.parse_log(text, sizing.measures())


def test_measure_twice_fails():
    text = log(measures()) + "delay2              =  1.300000e-10\n"
    with pytest.raises(SizingError, match="twice"):
        sizing.parse_log(text, sizing.measures())


# runs


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    (kit / sizing.SPICEINIT).parent.mkdir(parents=True)
    (kit / sizing.SPICEINIT).write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    return kit


def program(tmp_path, text, status):
    (tmp_path / "out.txt").write_text(text)
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat {tmp_path / 'out.txt'}\nexit {status}\n")
    script.chmod(0o755)
    return str(script)


def job(tmp_path, design=POINT, bench=sizing.BUFFERED):
    return sizing.schematic_job(design, TYPICAL, bench, tmp_path / "run")


def test_fake_run_reads_measures(tmp_path, fake_kit):
    found = sizing.run(job(tmp_path), program(tmp_path, log(measures()), 0))
    assert found.values == pytest.approx(measures())


def test_failed_run_fails(tmp_path, fake_kit):
    with pytest.raises(SizingError, match="status 1"):
        sizing.run(job(tmp_path), program(tmp_path, log(measures()), 1))


def test_run_without_measures_fails(tmp_path, fake_kit):
    text = "Error: incomplete or empty netlist\n"
    with pytest.raises(SizingError, match="incomplete or empty netlist") as caught:
        sizing.run(job(tmp_path), program(tmp_path, text, 0))
    assert not isinstance(caught.value, NoSwitch)


def test_stuck_q_is_no_switch(tmp_path, fake_kit):
    values = measures(qend2=0.0)
    del values["delay2"]
    with pytest.raises(NoSwitch, match="event 2"):
        sizing.run(job(tmp_path), program(tmp_path, log(values), 0))


def test_missing_delay_of_a_switching_q_fails(tmp_path, fake_kit):
    values = measures()
    del values["delay6"]
    with pytest.raises(SizingError, match="delay6") as caught:
        sizing.run(job(tmp_path), program(tmp_path, log(values), 0))
    assert not isinstance(caught.value, NoSwitch)


def test_sweep_keeps_a_point_that_does_not_switch(tmp_path, fake_kit):
    values = measures(qend4=SUPPLY)
    outcome, = sizing.run_sweep([job(tmp_path)], program(tmp_path, log(values), 0), workers=1)
    assert outcome.startswith("Q did not fall at event 4")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match="set-up is missing"):
        sizing.run(job(tmp_path), "true")


# function limits


@pytest.mark.parametrize(
    "name, good, bad",
    [
        ("qend2", SUPPLY - RAIL + 1e-4, SUPPLY - RAIL - 1e-4),
        ("qend6", SUPPLY - RAIL + 1e-4, SUPPLY - RAIL - 1e-4),
        ("qend4", RAIL - 1e-4, RAIL + 1e-4),
        ("qend8", RAIL - 1e-4, RAIL + 1e-4),
        ("qpeak1", RAIL - 1e-4, RAIL + 1e-4),
        ("qpeak5", RAIL - 1e-4, RAIL + 1e-4),
        ("qpeak3", SUPPLY - RAIL + 1e-4, SUPPLY - RAIL - 1e-4),
        ("qpeak7", SUPPLY - RAIL + 1e-4, SUPPLY - RAIL - 1e-4),
    ],
)
def test_function_limits(name, good, bad):
    sizing.check_function(measures(**{name: good}), SUPPLY)
    with pytest.raises(NoSwitch, match=f"event {name[-1]}"):
        sizing.check_function(measures(**{name: bad}), SUPPLY)


# worst and least


@pytest.mark.parametrize("first, second", [(2, 6), (6, 2), (4, 8), (8, 4)])
def test_summary_takes_the_slower_order(first, second):
    values = measures(**{f"delay{first}": 150e-12, f"delay{second}": 110e-12,
                         f"slew{first}": 95e-12, f"slew{second}": 70e-12})
    found = sizing.Result(POINT, "typ", SUPPLY, values)
    edge = "rise" if first in RISES else "fall"
    assert getattr(found, f"delay_{edge}") == 150e-12
    assert getattr(found, f"slew_{edge}") == 95e-12


def test_energies_per_output_cycle():
    values = measures(qcell2=-20e-15, qcell6=-22e-15, qcell4=-18e-15, qcell8=-16e-15)
    for k in LONE:
        values[f"qcell{k}"] = 0.5e-15
    for k, *_ in EVENTS:
        values[f"qin{k}"] = -3e-15
        values[f"qref{k}"] = -1e-15
    found = sizing.Result(POINT, "typ", SUPPLY, values)
    assert found.energy_rise == pytest.approx(SUPPLY * 21e-15)
    assert found.energy_fall == pytest.approx(SUPPLY * 17e-15)
    assert found.energy_lone == pytest.approx(-SUPPLY * 0.5e-15)
    # two output cycles in the eight events
    assert found.energy_cell == pytest.approx(SUPPLY * (76e-15 - 2e-15) / 2)
    assert found.energy_pin == pytest.approx(SUPPLY * 16e-15 / 2)
    assert found.energy_cycle == pytest.approx(found.energy_cell + found.energy_pin)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_least_product(order):
    cheap = result(20e-15, 150e-12, (0.30, 0.30))
    fast = result(30e-15, 90e-12, (0.30, 0.42))
    dear = result(25e-15, 130e-12, (0.30, 0.36))
    assert sizing.pick([cheap, fast, dear][::order]) is fast


def test_pick_of_nothing_fails():
    with pytest.raises(SizingError):
        sizing.pick([])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("edge", [0, 1])
def test_pick_leaves_out_a_point_just_past_the_drive_floor(order, edge):
    past = [1.2, 1.2]
    past[edge] = sizing.drive.FLOOR * 1.001
    best = result(20e-15, 90e-12, (0.30, 0.42), drive=tuple(past))
    within = [1.2, 1.2]
    within[edge] = sizing.drive.FLOOR * 0.999
    next_best = result(30e-15, 100e-12, (0.30, 0.36), drive=tuple(within))
    assert not best.meets_floor and next_best.meets_floor
    assert sizing.pick([best, next_best][::order]) is next_best


def test_pick_with_no_point_within_the_drive_floor_fails():
    with pytest.raises(SizingError, match="drive floor"):
        sizing.pick([result(20e-15, 90e-12, drive=(1.6, 1.0)), result(20e-15, 90e-12, drive=(1.0, 1.6))])


def test_a_point_without_drive_figures_fails():
    plain = sizing.Result(POINT, "typ", SUPPLY, measures())
    with pytest.raises(SizingError, match="no drive figures"):
        plain.drive("rise")
    with pytest.raises(SizingError, match="no reference"):
        sizing.Result(POINT, "typ", SUPPLY, measures(), {"rise": 1.0, "fall": 1.0}).drive("fall")


# hand check limits


@pytest.mark.parametrize(
    "ratio, passes",
    [(1.099, True), (0.901, True), (1.101, False), (0.899, False), (2.0, False), (0.5, False)],
)
def test_load_share_limit(ratio, passes):
    step = 10e-15
    unloaded = result(16e-15, 100e-12)
    loaded = sizing.Result(unloaded.design, "typ", SUPPLY, dict(unloaded.values))
    for k in RISES:
        loaded.values[f"qcell{k}"] -= ratio * step / SUPPLY
    if passes:
        sizing.compare_load(loaded, unloaded, step)
    else:
        with pytest.raises(SizingError, match="rising Q"):
            sizing.compare_load(loaded, unloaded, step)


@pytest.mark.parametrize("share, passes", [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False)])
def test_load_share_of_a_fall_limit(share, passes):
    step = 10e-15
    unloaded = result(16e-15, 100e-12)
    loaded = sizing.Result(unloaded.design, "typ", SUPPLY, dict(unloaded.values))
    for k in RISES:
        loaded.values[f"qcell{k}"] -= step / SUPPLY
    for k in FALLS:
        loaded.values[f"qcell{k}"] -= share * step / SUPPLY
    if passes:
        sizing.compare_load(loaded, unloaded, step)
    else:
        with pytest.raises(SizingError, match="falling Q"):
            sizing.compare_load(loaded, unloaded, step)


def test_load_share_without_step_fails():
    with pytest.raises(SizingError, match="positive"):
        sizing.compare_load(result(20e-15, 1e-10), result(10e-15, 1e-10), -10e-15)


def pin_values(ratio):
    # drivers spend ratio times the charge of the high pins
    values = measures()
    high = 0
    for k, levels in sizing.pin_states():
        for pin in "AB":
            values[f"qpin{pin.lower()}{k}"] = 1e-15
        high += sum(levels.values())
    for k, *_ in EVENTS:
        values[f"qref{k}"] = -1e-15
        values[f"qin{k}"] = -1e-15 - ratio * high * 1e-15 / len(EVENTS)
    return values


@pytest.mark.parametrize("ratio, passes", [(1.19, True), (0.81, True), (1.21, False), (0.79, False)])
def test_pin_energy_limit(ratio, passes):
    if passes:
        drivers, reference = sizing.compare_pins(pin_values(ratio), SUPPLY)
        assert drivers == pytest.approx(ratio * reference)
    else:
        with pytest.raises(SizingError, match="drivers spend"):
            sizing.compare_pins(pin_values(ratio), SUPPLY)


def test_pin_states_follow_the_handshake():
    states = dict(sizing.pin_states())
    assert states[1] == {"A": True, "B": False}
    assert states[2] == {"A": True, "B": True}
    assert states[4] == {"A": False, "B": False}
    assert states[8] == {"A": False, "B": False}


# leakage


def leak_values(**changes):
    values = {}
    for name, _, _, q in sizing.STATES:
        values[f"op{name}"] = 50e-12
        values[f"hold{name}"] = -50e-12
        values[f"level{name}"] = q * SUPPLY
    values.update(changes)
    return values


@pytest.mark.parametrize("ratio, passes", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_leakage_hold_limit(ratio, passes):
    values = leak_values(holda1b0q1=-50e-12 * ratio)
    if passes:
        sizing.check_leakage(values, SUPPLY)
    else:
        with pytest.raises(SizingError, match="a1b0q1"):
            sizing.check_leakage(values, SUPPLY)


@pytest.mark.parametrize("name, good, bad", [("levela1b0q1", SUPPLY - RAIL + 1e-4, SUPPLY - RAIL - 1e-4),
                                             ("levela0b1q0", RAIL - 1e-4, RAIL + 1e-4)])
def test_leakage_state_limit(name, good, bad):
    sizing.check_leakage(leak_values(**{name: good}), SUPPLY)
    with pytest.raises(SizingError, match="Q sits"):
        sizing.check_leakage(leak_values(**{name: bad}), SUPPLY)


def test_leakage_without_current_fails():
    with pytest.raises(SizingError, match="not a positive"):
        sizing.check_leakage(leak_values(opa0b0q0=0.0, holda0b0q0=0.0), SUPPLY)


def test_leakage_mean_weighs_the_handshake():
    values = leak_values(opa1b1q1=80e-12)
    found = sizing.Leakage(POINT, "typ", SUPPLY, values)
    # a1b1q1 holds after two of the eight events
    assert found.mean == pytest.approx(SUPPLY * (6 * 50e-12 + 2 * 80e-12) / 8)


def test_missing_leakage_measure_fails(tmp_path, fake_kit):
    values = leak_values()
    del values["holda0b1q1"]
    with pytest.raises(SizingError, match="holda0b1q1"):
        sizing.leakage(job(tmp_path), program(tmp_path, log(values), 0))


def test_nodesets_follow_the_state():
    assert sizing.nodesets(POINT, 1, 0, 1) == {"Q": 1, "s": 0}
    assert sizing.nodesets(sizing.KIT_DESIGN, 1, 0, 1) == {"Q": 1, "x": 1, "y": 0}
    assert sizing.nodesets(sizing.KIT_DESIGN, 0, 0, 0) == {"Q": 0, "x": 1, "y": 1}


# netlists and layouts


def test_kit_netlist_renamed():
    text = ".subckt sg13g2_nand2_1 Y A B VDD VSS\nX0 Y A n VSS sg13_lv_nmos\n.ends sg13g2_nand2_1\n"
    assert sizing.renamed(text, "sg13g2_nand2_1", "x_sg13g2_nand2_1").splitlines()[::2] == [
        ".subckt x_sg13g2_nand2_1 Y A B VDD VSS", ".ends x_sg13g2_nand2_1"]


def test_kit_netlist_without_its_subckt_fails():
    with pytest.raises(SizingError, match="one .subckt and one .ends"):
        sizing.renamed(".subckt other Y A VDD VSS\n.ends other\n", "sg13g2_nand2_1", "x")


def test_extracted_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "c2_1.spice"
    path.write_text(".subckt c2_1 A B VDD VSS Q\n.ends c2_1\n")
    with pytest.raises(SizingError, match="ports A B Q VDD VSS"):
        sizing.extracted_text(path, "c2_1")
    with pytest.raises(SizingError, match="no extracted netlist"):
        sizing.extracted_text(tmp_path / "missing.spice", "c2_1")


def test_footprint_from_the_lef(tmp_path):
    path = tmp_path / "c.lef"
    path.write_text("MACRO c2_1\n  SIZE 4.8 BY 3.78 ;\nEND c2_1\n")
    assert sizing.footprint(path, ["c2_1"]) == (10, pytest.approx(18.144))
    path.write_text("MACRO c2_1\nEND c2_1\n")
    with pytest.raises(SizingError, match="SIZE"):
        sizing.footprint(path, ["c2_1"])


def test_kit_footprint():
    kinds = [kind for _, _, kind in sizing.KIT_INSTANCES]
    count, area = sizing.footprint(sizing.kit_root() / sizing.KIT_LEF, kinds)
    assert (count, area) == (13, pytest.approx(23.587, abs=1e-3))


def test_drawable_points():
    assert sizing.drawable(POINT) is None
    assert "five metal rows" in sizing.drawable(sizing.design("conventional", stack=(0.42, 0.84)))
    assert "one width" in sizing.drawable(sizing.design("conventional", stack=(0.30, 0.42), branch=(0.30, 0.30)))


def test_c2_1_is_a_drawn_point_of_the_conventional_grid():
    from plmuller.circuits import cell
    grid = [d for t in sizing.STUDIED if t.name == "conventional" for d in t.grid()]
    assert any(sizing.same_devices(cell("c2_1"), d.cell("c2_1")) for d in grid if sizing.drawable(d) is None)


# raw waveform


def waves(shift=0.0):
    # inputs ramp over 50 ps, Q over 100 ps starting 100 ps later
    times = np.arange(0, 9e-9, 1e-12)
    levels = {"A": 0.0, "B": 0.0}
    a = np.zeros_like(times)
    b = np.zeros_like(times)
    q = np.zeros_like(times)
    state = 0.0
    for k, pin, edge, action in EVENTS:
        start = k * 1e-9
        target = SUPPLY if edge == "rise" else 0.0
        wave = a if pin == "A" else b
        ramp = np.clip((times - start) / 50e-12, 0, 1)
        wave[times >= start] = (levels[pin] + (target - levels[pin]) * ramp)[times >= start]
        levels[pin] = target
        other = b if pin == "A" else a
        other[times >= start] = levels["B" if pin == "A" else "A"]
        if action in ("rise", "fall"):
            final = SUPPLY if action == "rise" else 0.0
            ramp = np.clip((times - start - 100e-12 - shift) / 100e-12, 0, 1)
            q[times >= start] = (state + (final - state) * ramp)[times >= start]
            state = final
        else:
            q[times >= start] = state
    return {"time": times, "v(a)": a, "v(b)": b, "v(q)": q}


def timing_values(delay=125e-12, slew=60e-12):
    events = RISES + FALLS
    return measures(**{f"delay{k}": delay for k in events}, **{f"slew{k}": slew for k in events})


def test_timing_agrees_with_the_waveform():
    rows = sizing.compare_timing(timing_values(), waves(), PERIOD, SUPPLY)
    expected = [(2, "B", "rise"), (4, "A", "fall"), (6, "A", "rise"), (8, "B", "fall")]
    assert [(k, pin, action) for k, pin, action, *_ in rows] == expected
    for *_, delay, raw_delay, slew, raw_slew in rows:
        assert raw_delay == pytest.approx(125e-12, abs=1e-14)
        assert raw_slew == pytest.approx(60e-12, abs=1e-14)


@pytest.mark.parametrize(
    "shift, passes", [(0.9e-12, True), (-0.9e-12, True), (1.1e-12, False), (-1.1e-12, False)]
)
def test_timing_limit(shift, passes):
    if passes:
        sizing.compare_timing(timing_values(), waves(shift=shift), PERIOD, SUPPLY)
    else:
        with pytest.raises(SizingError, match="delay"):
            sizing.compare_timing(timing_values(), waves(shift=shift), PERIOD, SUPPLY)


def test_swapped_edge_fails():
    inverted = {**waves(), "v(q)": SUPPLY - waves()["v(q)"]}
    with pytest.raises(SizingError, match="moving Q to fall"):
        sizing.compare_timing(timing_values(), inverted, PERIOD, SUPPLY)


def test_wrong_input_fails():
    swapped = {**waves(), "v(a)": waves()["v(b)"], "v(b)": waves()["v(a)"]}
    with pytest.raises(SizingError, match="the waveform has"):
        sizing.compare_timing(timing_values(), swapped, PERIOD, SUPPLY)


def raw_text(columns, points=None):
    names = list(columns)
    count = len(names)
    points = len(columns["time"]) if points is None else points
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real"]
    lines += [f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    for i, name in enumerate(names):
        lines.append(f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    lines.append("Values:")
    for i in range(len(columns["time"])):
        lines.append(f" {i}\t{columns[names[0]][i]:.15e}")
        lines += [f"\t{columns[name][i]:.15e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def test_raw_reads_back(tmp_path):
    columns = {"time": np.array([0.0, 1e-12, 2e-12]), "v(a)": np.array([0.0, 0.6, 1.2])}
    (tmp_path / "w.raw").write_text(raw_text(columns))
    read = sizing.read_raw(tmp_path / "w.raw")
    assert np.array_equal(read["v(a)"], columns["v(a)"])


@pytest.mark.parametrize("damage", ["truncated", "word", "header", "missing"])
def test_garbled_raw_fails(tmp_path, damage):
    columns = {"time": np.array([0.0, 1e-12, 2e-12]), "v(a)": np.array([0.0, 0.6, 1.2])}
    text = raw_text(columns)
    if damage == "truncated":
        text = text[: text.rindex("\t")]
    if damage == "word":
        text = text.replace("6.000000000000000e-01", "6.0000x0e-01")
    if damage == "header":
        text = text.replace("No. Points: 3", "No. Points: three")
    if damage != "missing":
        (tmp_path / "w.raw").write_text(text)
    with pytest.raises(SizingError):
        sizing.read_raw(tmp_path / "w.raw")


# command line


def test_command_rejects_another_cell(tmp_path):
    process = subprocess.run(
        [sys.executable, "-m", "plmuller.study.sizing", "c3_1"],
        cwd=ROOT, env={**os.environ, "HOME": str(tmp_path)}, capture_output=True, text=True,
    )
    assert process.returncode == 2
    assert "c3_1" in process.stderr


# ngspice


def test_hand_check_of_the_kit_c_element(tmp_path):
    netlist = {name: tmp_path / f"{name}.spice" for name in sizing.KIT_CELLS}
    stdcell = sizing.kit_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = stdcell.read_text()
    for name, path in netlist.items():
        start = text.index(f".subckt {name} ")
        path.write_text(text[start:text.index(".ends", start)] + f".ends {name}\n")
    check = sizing.hand_check(sizing.extracted_job(sizing.KIT_DESIGN, TYPICAL, sizing.BUFFERED, tmp_path / "kit",
                                                   netlist))
    assert check["rise"] == pytest.approx(check["step"], rel=sizing.LOAD_TOLERANCE)
    assert abs(check["fall"]) < sizing.LOAD_TOLERANCE * check["step"]
    assert [row[:3] for row in check["timing"]] == [(2, "B", "rise"), (4, "A", "fall"),
                                                     (6, "A", "rise"), (8, "B", "fall")]


def test_keeper_that_wins_is_no_switch(tmp_path):
    strong = sizing.design("weak_feedback", stack=(0.30, 0.42), keeper=(0.30, 1, 1), output=(0.30, 0.45))
    with pytest.raises(NoSwitch):
        sizing.run(sizing.schematic_job(strong, TYPICAL, sizing.BUFFERED, tmp_path / "strong"))


def test_leakage_of_the_schematic(tmp_path):
    found = sizing.leakage(sizing.schematic_job(POINT, TYPICAL, sizing.BUFFERED, tmp_path / "leak"))
    assert 1e-12 < found.mean < 1e-9
