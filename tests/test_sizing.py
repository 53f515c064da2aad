import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from plmuller.study import sizing
from plmuller.study.sizing import EVENTS, FALLS, LONE, MEASURES, RISES, SUPPLY, Point, SizingError

ROOT = Path(__file__).resolve().parents[1]
POINT = Point(0.60, 1.24, 0.30, 0.80, 0.42, 0.64)
RAIL = sizing.RAIL * SUPPLY


def measures(**changes):
    values = {name: -1e-15 for name in MEASURES}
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
    lines = ["Circuit: c2_1 sizing bench", "  Measurements for Transient Analysis"]
    for name, value in values.items():
        lines.append(f"{name:<20}=  {value:e} from=  0.00000e+00 to=  1.00000e-09")
    return "\n".join(lines) + "\n"


# parser


def test_parse_reads_every_measure():
    values = measures()
    assert sizing.parse_log(log(values)) == pytest.approx(values)


def test_missing_measure_fails():
    lines = log(measures()).splitlines()
    text = "\n".join(line for line in lines if not line.startswith("delay4 "))
    with pytest.raises(SizingError, match="delay4"):
        sizing.parse_log(text)


def test_failed_measure_fails():
    failed = (
        "Error: measure  delay4  trig(TARG) : out of interval\n"
        " .meas tran delay4 trig v(a) val= 6.0e-01 td= 3.9e-09 fall=1"
        " targ v(q) val= 6.0e-01 td= 3.9e-09 fall=1 failed!"
    )
    text = "\n".join(
        failed if line.startswith("delay4 ") else line for line in log(measures()).splitlines()
    )
    with pytest.raises(SizingError, match="no measurement of delay4"):
        sizing.parse_log(text)


@pytest.mark.parametrize("word", ["1.2.3e-15", "nan", "inf", "-", "failed"])
def test_garbled_number_fails(word):
    line = f"{'qcell3':<20}=  "
    text = log(measures()).replace(line + "-1.000000e-15", line + word)
    assert line + word + " from" in text
    with pytest.raises(SizingError, match="qcell3"):
        sizing.parse_log(text)


def test_measure_twice_fails():
    text = log(measures()) + "delay2              =  1.300000e-10\n"
    with pytest.raises(SizingError, match="twice"):
        sizing.parse_log(text)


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


def test_fake_run_reads_measures(tmp_path, fake_kit):
    values = sizing.run_point(POINT, tmp_path / "run", program(tmp_path, log(measures()), 0))
    assert values == pytest.approx(measures())


def test_failed_run_fails(tmp_path, fake_kit):
    with pytest.raises(SizingError, match="status 1"):
        sizing.run_point(POINT, tmp_path / "run", program(tmp_path, log(measures()), 1))


def test_run_without_measures_fails(tmp_path, fake_kit):
    text = "Error: incomplete or empty netlist\n"
    with pytest.raises(SizingError, match="incomplete or empty netlist"):
        sizing.run_point(POINT, tmp_path / "run", program(tmp_path, text, 0))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match="set-up is missing"):
        sizing.run_point(POINT, tmp_path / "run", "true")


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
    sizing.check_function(measures(**{name: good}))
    with pytest.raises(SizingError, match=f"event {name[-1]}"):
        sizing.check_function(measures(**{name: bad}))


# worst and least


@pytest.mark.parametrize("first, second", [(2, 6), (6, 2), (4, 8), (8, 4)])
def test_summary_takes_the_slower_event(first, second):
    values = measures(**{f"delay{first}": 150e-12, f"delay{second}": 110e-12,
                         f"slew{first}": 95e-12, f"slew{second}": 70e-12})
    result = sizing.summarise(POINT, values)
    edge = "rise" if first in RISES else "fall"
    assert getattr(result, f"delay_{edge}") == 150e-12
    assert getattr(result, f"slew_{edge}") == 95e-12


def test_summary_energies():
    values = measures(qcell2=-20e-15, qcell6=-22e-15, qcell4=-18e-15, qcell8=-16e-15)
    for k in LONE:
        values[f"qcell{k}"] = 0.5e-15
    for k, *_ in EVENTS:
        values[f"qin{k}"] = -3e-15
        values[f"qref{k}"] = -1e-15
    result = sizing.summarise(POINT, values)
    assert result.energy_rise == pytest.approx(SUPPLY * 21e-15)
    assert result.energy_fall == pytest.approx(SUPPLY * 17e-15)
    assert result.energy_lone == pytest.approx(-SUPPLY * 0.5e-15)
    assert result.energy_pin == pytest.approx(SUPPLY * 2e-15)
    cycle = SUPPLY * (76e-15 - 2e-15 + 16e-15) / 4
    assert result.energy_cycle == pytest.approx(cycle)


def result(energy, delay, wsn=0.42):
    return sizing.Result(
        point=replace(POINT, wsn=wsn), energy_rise=energy, energy_fall=energy, energy_lone=0.0,
        energy_pin=0.0, energy_cycle=energy, delay_rise=delay, delay_fall=delay, slew_rise=delay,
        slew_fall=delay, input_slew_rise=20e-12, input_slew_fall=20e-12,
    )


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_least_product(order):
    cheap = result(20e-15, 150e-12, wsn=0.30)
    fast = result(30e-15, 90e-12, wsn=0.60)
    dear = result(25e-15, 130e-12, wsn=0.42)
    assert sizing.pick([cheap, fast, dear][::order]) is fast


def test_pick_of_nothing_fails():
    with pytest.raises(SizingError):
        sizing.pick([])


# hand check limits


@pytest.mark.parametrize(
    "ratio, passes",
    [(1.099, True), (0.901, True), (1.101, False), (0.899, False), (2.0, False), (0.5, False)],
)
def test_load_share_limit(ratio, passes):
    step = 10e-15
    unloaded = result(10e-15, 100e-12)
    loaded = replace(unloaded, energy_rise=10e-15 + ratio * step)
    if passes:
        sizing.compare_load(loaded, unloaded, step)
    else:
        with pytest.raises(SizingError, match="rising Q"):
            sizing.compare_load(loaded, unloaded, step)


@pytest.mark.parametrize(
    "share, passes", [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False)]
)
def test_load_share_of_a_fall_limit(share, passes):
    step = 10e-15
    unloaded = result(10e-15, 100e-12)
    loaded = replace(unloaded, energy_rise=20e-15, energy_fall=10e-15 + share * step)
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


@pytest.mark.parametrize(
    "ratio, passes", [(1.19, True), (0.81, True), (1.21, False), (0.79, False)]
)
def test_pin_energy_limit(ratio, passes):
    if passes:
        drivers, reference = sizing.compare_pins(pin_values(ratio))
        assert drivers == pytest.approx(ratio * reference)
    else:
        with pytest.raises(SizingError, match="drivers spend"):
            sizing.compare_pins(pin_values(ratio))


def test_pin_states_follow_the_handshake():
    states = dict(sizing.pin_states())
    assert states[1] == {"A": True, "B": False}
    assert states[2] == {"A": True, "B": True}
    assert states[4] == {"A": False, "B": False}
    assert states[8] == {"A": False, "B": False}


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
    rows = sizing.compare_timing(timing_values(), waves())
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
        sizing.compare_timing(timing_values(), waves(shift=shift))
    else:
        with pytest.raises(SizingError, match="delay"):
            sizing.compare_timing(timing_values(), waves(shift=shift))


def test_swapped_edge_fails():
    inverted = {**waves(), "v(q)": SUPPLY - waves()["v(q)"]}
    with pytest.raises(SizingError, match="moving Q to fall"):
        sizing.compare_timing(timing_values(), inverted)


def test_wrong_input_fails():
    swapped = {**waves(), "v(a)": waves()["v(b)"], "v(b)": waves()["v(a)"]}
    with pytest.raises(SizingError, match="the waveform has"):
        sizing.compare_timing(timing_values(), swapped)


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


def test_hand_check(tmp_path):
    check = sizing.hand_check(POINT, tmp_path)
    assert check["rise"] == pytest.approx(check["step"], rel=sizing.LOAD_TOLERANCE)
    assert abs(check["fall"]) < sizing.LOAD_TOLERANCE * check["step"]
    assert [row[:3] for row in check["timing"]] == [(2, "B", "rise"), (4, "A", "fall"),
                                                     (6, "A", "rise"), (8, "B", "fall")]


def test_keeper_that_wins_stops_the_run(tmp_path):
    strong = Point(0.30, 0.45, 0.30, 0.13, 0.42, 0.64)
    with pytest.raises(SizingError):
        sizing.run_point(strong, tmp_path / "strong")
