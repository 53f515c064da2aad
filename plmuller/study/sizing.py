import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..report import table

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "c2_1_sizing.sp"
BUILD = ROOT / "build" / "sizing" / "c2_1"
REPORT = ROOT / "doc" / "sizing" / "c2_1.rst"
COMMAND = "python -m plmuller.study.sizing c2_1"
KIT = "ihp-sg13g2"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
RAW = "c2_1_sizing.raw"
LOG = "ngspice.log"

SUPPLY = 1.2
WORKERS = 4
TAIL = 20

# handshake events of the bench
EVENTS = (
    (1, "A", "rise", "held low"),
    (2, "B", "rise", "rise"),
    (3, "B", "fall", "held high"),
    (4, "A", "fall", "fall"),
    (5, "B", "rise", "held low"),
    (6, "A", "rise", "rise"),
    (7, "A", "fall", "held high"),
    (8, "B", "fall", "fall"),
)
RISES = (2, 6)
FALLS = (4, 8)
LONE = (1, 3, 5, 7)
EVENT_COUNT = len(EVENTS)

MEASURES = (
    [f"q{kind}{k}" for kind in ("cell", "in", "ref", "pina", "pinb") for k, *_ in EVENTS]
    + ["qstep"]
    + [f"{kind}{k}" for kind in ("delay", "slew", "qend") for k in RISES + FALLS]
    + ["inslew1", "inslew4"]
    + [f"qpeak{k}" for k in LONE]
)

# margin of Q from its rail
RAIL = 0.10

# grid, widths and lengths in um
STACKS = ((0.30, 0.70), (0.42, 1.00), (0.60, 1.24))
KEEPERS = ((0.30, 0.60), (0.30, 0.80), (0.30, 1.00), (0.40, 1.00))
OUTPUTS = ((0.30, 0.45), (0.42, 0.64), (0.64, 0.96))
FORWARD = (0.30, 0.30)

# buffered drive
PERIOD = 1e-9
RAMP = 50e-12

# keeper check at the kit's largest table slew
SLOW_SLEW = 2.5074e-9
SLOW_RAMP = SLOW_SLEW / 0.6
SLOW_PERIOD = 10e-9
SLOW_SLEW_TOLERANCE = 0.02

# hand check limits
LOAD_TOLERANCE = 0.10
PIN_TOLERANCE = 0.20
TIME_TOLERANCE = 1e-12


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    wsn: float
    wsp: float
    wk: float
    lk: float
    won: float
    wop: float

    def defines(self):
        names = ("wsn", "wsp", "wk", "lk", "won", "wop")
        return {name: f"{getattr(self, name):.3f}" for name in names}


GRID = tuple(
    Point(wsn, wsp, wk, lk, won, wop)
    for wsn, wsp in STACKS
    for wk, lk in KEEPERS
    for won, wop in OUTPUTS
)


@dataclass(frozen=True)
class Result:
    point: Point
    energy_rise: float
    energy_fall: float
    energy_lone: float
    energy_pin: float
    energy_cycle: float
    delay_rise: float
    delay_fall: float
    slew_rise: float
    slew_fall: float
    input_slew_rise: float
    input_slew_fall: float

    @property
    def energy_mean(self):
        return (self.energy_rise + self.energy_fall) / 2

    @property
    def delay_mean(self):
        return (self.delay_rise + self.delay_fall) / 2

    @property
    def cost(self):
        return self.energy_cycle * self.delay_mean


def tail(text, count=TAIL):
    return "\n".join(text.splitlines()[-count:])


def parse_log(text, names=MEASURES):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise SizingError(f"{name} is measured twice\n{tail(text)}")
        try:
            value = float(word)
        except ValueError:
            raise SizingError(f"{name} reads {word!r}, not a number\n{tail(text)}") from None
        if not math.isfinite(value):
            raise SizingError(f"{name} reads {word!r}, not a finite number\n{tail(text)}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError(f"no measurement of {', '.join(missing)}\n{tail(text)}")
    return found


def check_function(values, supply=SUPPLY):
    limit = RAIL * supply
    for k, _, _, action in EVENTS:
        if action == "rise" and values[f"qend{k}"] < supply - limit:
            raise SizingError(f"Q did not rise at event {k}: {values[f'qend{k}']:.3f} V")
        if action == "fall" and values[f"qend{k}"] > limit:
            raise SizingError(f"Q did not fall at event {k}: {values[f'qend{k}']:.3f} V")
        if action == "held low" and values[f"qpeak{k}"] > limit:
            raise SizingError(f"Q left its low state at event {k}: {values[f'qpeak{k}']:.3f} V")
        if action == "held high" and values[f"qpeak{k}"] < supply - limit:
            raise SizingError(f"Q left its high state at event {k}: {values[f'qpeak{k}']:.3f} V")


def summarise(point, values, supply=SUPPLY):
    cell = {k: -supply * values[f"qcell{k}"] for k, *_ in EVENTS}
    pin = {k: -supply * (values[f"qin{k}"] - values[f"qref{k}"]) for k, *_ in EVENTS}
    return Result(
        point=point,
        energy_rise=float(np.mean([cell[k] for k in RISES])),
        energy_fall=float(np.mean([cell[k] for k in FALLS])),
        energy_lone=float(np.mean([cell[k] for k in LONE])),
        energy_pin=sum(pin.values()) / EVENT_COUNT,
        energy_cycle=(sum(cell.values()) + sum(pin.values())) / len(RISES + FALLS),
        delay_rise=max(values[f"delay{k}"] for k in RISES),
        delay_fall=max(values[f"delay{k}"] for k in FALLS),
        slew_rise=max(values[f"slew{k}"] for k in RISES),
        slew_fall=max(values[f"slew{k}"] for k in FALLS),
        input_slew_rise=values["inslew1"],
        input_slew_fall=values["inslew4"],
    )


def pick(results):
    if not results:
        raise SizingError("no results to pick from")
    return min(results, key=lambda result: (result.cost, result.energy_cycle))


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    if not (Path(root) / SPICEINIT).is_file():
        raise SizingError(f"the kit's ngspice set-up is missing: {Path(root) / SPICEINIT}")
    return Path(root)


def run_point(point, folder, program="ngspice", period=PERIOD, ramp=RAMP, **defines):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_root() / SPICEINIT, folder / ".spiceinit")
    shutil.copy(BENCH, folder / BENCH.name)

    defines = {
        **point.defines(),
        "wfn": f"{FORWARD[0]:.3f}",
        "wfp": f"{FORWARD[1]:.3f}",
        "tper": f"{period:.6g}",
        "tin": f"{ramp:.6g}",
        **defines,
    }
    command = [program, "-b"]
    for name, value in defines.items():
        command += ["-D", f"{name}={value}"]
    command.append(BENCH.name)
    env = {**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"}
    with open(folder / LOG, "w") as log:
        process = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)

    text = (folder / LOG).read_text(errors="replace")
    if process.returncode != 0:
        status = process.returncode
        raise SizingError(f"ngspice failed in {folder} with status {status}\n{tail(text)}")
    try:
        values = parse_log(text)
        check_function(values)
    except SizingError as error:
        raise SizingError(f"{folder}: {error}") from None
    return values


def run_grid(points, root, program="ngspice"):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [
            pool.submit(run_point, point, Path(root) / f"p{index:02d}", program)
            for index, point in enumerate(points)
        ]
        try:
            return [summarise(point, future.result()) for point, future in zip(points, futures)]
        except SizingError:
            pool.shutdown(cancel_futures=True)
            raise


def keeper_check(point, root, program="ngspice"):
    values = run_point(point, root, program, period=SLOW_PERIOD, ramp=SLOW_RAMP, drive="1")
    for name in ("inslew1", "inslew4"):
        if abs(values[name] - SLOW_SLEW) > SLOW_SLEW_TOLERANCE * SLOW_SLEW:
            slew = values[name] * 1e9
            raise SizingError(f"the keeper check ran at an input slew of {slew:.4f} ns")
    return values


def read_raw(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    head, marker, body = text.partition("Values:")
    lines = head.splitlines()
    header = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SizingError(f"{path} has a garbled header") from None
    names = [line.split()[1].lower() for line in lines if line.startswith("\t")]
    words = body.split()
    if not marker or len(names) != count or len(words) != points * (count + 1):
        raise SizingError(f"{path} does not hold {points} points of {count} values")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise SizingError(f"{path} holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise SizingError(f"{path} is garbled")
    return {name: table[:, i + 1] for i, name in enumerate(names)}


def crossings(times, wave, level, start, stop):
    above = wave > level
    found = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        t = times[i] + (level - wave[i]) * (times[i + 1] - times[i]) / (wave[i + 1] - wave[i])
        if start <= t < stop:
            found.append((float(t), "rise" if above[i + 1] else "fall"))
    return found


def raw_timing(waves, period=PERIOD, supply=SUPPLY):
    times = waves["time"]
    timing = {}
    for k, _, _, action in EVENTS:
        if action not in ("rise", "fall"):
            continue
        start, stop = (k - 0.1) * period, (k + 0.9) * period
        edges = {
            pin: crossings(times, waves[f"v({pin.lower()})"], supply / 2, start, stop)
            for pin in "AB"
        }
        moved = [pin for pin in "AB" if edges[pin]]
        if len(moved) != 1 or len(edges[moved[0]]) != 1:
            count = sum(map(len, edges.values()))
            raise SizingError(f"event {k}: the inputs cross 50% {count} times")
        trigger = edges[moved[0]][0][0]
        output = {
            fraction: crossings(times, waves["v(q)"], fraction * supply, trigger, stop)
            for fraction in (0.2, 0.5, 0.8)
        }
        if any(len(found) != 1 for found in output.values()):
            raise SizingError(f"event {k}: Q does not cross 20%, 50% and 80% once after the input")
        middle, sense = output[0.5][0]
        slew = abs(output[0.8][0][0] - output[0.2][0][0])
        timing[k] = (moved[0], sense, middle - trigger, slew)
    return timing


def compare_timing(values, waves, period=PERIOD, tolerance=TIME_TOLERANCE):
    timing = raw_timing(waves, period)
    rows = []
    for k, pin, _, action in EVENTS:
        if action not in ("rise", "fall"):
            continue
        raw_pin, sense, delay, slew = timing[k]
        if (raw_pin, sense) != (pin, action):
            raise SizingError(
                f"event {k}: the waveform has {raw_pin} moving Q to {sense}, "
                f"the bench {pin} to {action}"
            )
        pairs = (("delay", values[f"delay{k}"], delay), ("slew", values[f"slew{k}"], slew))
        for name, measured, read in pairs:
            if abs(measured - read) > tolerance:
                raise SizingError(
                    f"event {k}: the {name} is {measured * 1e12:.2f} ps by .meas "
                    f"and {read * 1e12:.2f} ps in the waveform"
                )
        rows.append((k, pin, action, values[f"delay{k}"], delay, values[f"slew{k}"], slew))
    return rows


def compare_load(loaded, unloaded, reference, tolerance=LOAD_TOLERANCE):
    if not reference > 0:
        raise SizingError(f"the step bench gives {reference:.3g} J, not a positive energy")
    rise = loaded.energy_rise - unloaded.energy_rise
    fall = loaded.energy_fall - unloaded.energy_fall
    step = f"{reference * 1e15:.2f} fJ"
    if abs(rise - reference) > tolerance * reference:
        raise SizingError(f"the load adds {rise * 1e15:.2f} fJ to a rising Q, the step {step}")
    if abs(fall) > tolerance * reference:
        raise SizingError(f"the load adds {fall * 1e15:.2f} fJ to a falling Q, against {step}")
    return rise, fall


def pin_states():
    # input levels after each event
    levels = {"A": False, "B": False}
    for k, pin, edge, _ in EVENTS:
        levels[pin] = edge == "rise"
        yield k, dict(levels)


def compare_pins(values, supply=SUPPLY, tolerance=PIN_TOLERANCE):
    # a driver pays for the charge of its pin only while it pulls the pin up
    drivers = sum(-supply * (values[f"qin{k}"] - values[f"qref{k}"]) for k, *_ in EVENTS)
    charge = sum(
        values[f"qpin{pin.lower()}{k}"]
        for k, levels in pin_states()
        for pin, high in levels.items()
        if high
    )
    reference = supply * charge
    if not reference > 0:
        raise SizingError(f"the pins take {reference:.3g} J from the drivers, not positive")
    if abs(drivers - reference) > tolerance * reference:
        raise SizingError(
            f"the drivers spend {drivers * 1e15:.2f} fJ on the pins, "
            f"the pin charge gives {reference * 1e15:.2f} fJ"
        )
    return drivers, reference


def hand_check(point, root, program="ngspice"):
    root = Path(root)
    loaded_values = run_point(point, root / "loaded", program, raw="1")
    unloaded_values = run_point(point, root / "unloaded", program, load="0")
    loaded = summarise(point, loaded_values)
    unloaded = summarise(point, unloaded_values)
    step = -SUPPLY * loaded_values["qstep"]
    rise, fall = compare_load(loaded, unloaded, step)
    drivers, pins = compare_pins(loaded_values)
    timing = compare_timing(loaded_values, read_raw(root / "loaded" / RAW))
    return {
        "rise": rise,
        "fall": fall,
        "step": step,
        "drivers": drivers,
        "pins": pins,
        "timing": timing,
    }


def prose(text):
    # keep each inline literal on one line
    words = " ".join(text.split())
    words = re.sub(r"``[^`]+``", lambda match: match.group(0).replace(" ", "\0"), words)
    return textwrap.fill(words, width=92).replace("\0", " ")


def fj(value):
    return f"{value * 1e15:.2f}"


def ps(value):
    return f"{value * 1e12:.1f}"


def pair(first, second):
    return f"{first:.2f}/{second:.2f}"


def result_row(index, result):
    point = result.point
    return (
        f"p{index:02d}",
        pair(point.wsn, point.wsp),
        pair(point.wk, point.lk),
        pair(point.won, point.wop),
        fj(result.energy_rise),
        fj(result.energy_fall),
        fj(result.energy_mean),
        fj(result.energy_lone),
        fj(result.energy_pin),
        fj(result.energy_cycle),
        ps(result.delay_rise),
        ps(result.delay_fall),
        ps(result.slew_rise),
        ps(result.slew_fall),
        f"{result.cost * 1e27:.0f}",
    )


def report(results, chosen, keeper, check):
    point = chosen.point
    slow = summarise(point, keeper)
    low = RAIL * SUPPLY
    high = SUPPLY - low

    grid_rows = [
        ("stack, NMOS/PMOS width", ", ".join(pair(*choice) for choice in STACKS)),
        ("keeper, width/length", ", ".join(pair(*choice) for choice in KEEPERS)),
        ("output inverter, NMOS/PMOS width", ", ".join(pair(*choice) for choice in OUTPUTS)),
    ]
    device_rows = [
        ("MN0, MN1", "NMOS stack", point.wsn, 0.13),
        ("MP0, MP1", "PMOS stack", point.wsp, 0.13),
        ("MN2", "forward inverter of the keeper", FORWARD[0], 0.13),
        ("MP2", "forward inverter of the keeper", FORWARD[1], 0.13),
        ("MN3, MP3", "keeper", point.wk, point.lk),
        ("MN4", "output inverter", point.won, 0.13),
        ("MP4", "output inverter", point.wop, 0.13),
    ]
    keeper_rows = [
        ("Q after rising", f"{min(keeper[f'qend{k}'] for k in RISES):.3f}", f"at least {high:.2f}"),
        ("Q after falling", f"{max(keeper[f'qend{k}'] for k in FALLS):.3f}", f"at most {low:.2f}"),
        ("Q held low, one input moving", f"{max(keeper['qpeak1'], keeper['qpeak5']):.3f}",
         f"at most {low:.2f}"),
        ("Q held high, one input moving", f"{min(keeper['qpeak3'], keeper['qpeak7']):.3f}",
         f"at least {high:.2f}"),
    ]
    step = check["step"]
    energy_rows = [
        ("load share of a rising Q", fj(check["rise"]), fj(step),
         f"{check['rise'] / step - 1:+.1%}", f"{LOAD_TOLERANCE:.0%}"),
        ("load share of a falling Q", fj(check["fall"]), "0.00",
         f"{check['fall'] / step:+.1%}", f"{LOAD_TOLERANCE:.0%}"),
        ("pin energy over the handshake", fj(check["drivers"]), fj(check["pins"]),
         f"{check['drivers'] / check['pins'] - 1:+.1%}", f"{PIN_TOLERANCE:.0%}"),
    ]
    timing_rows = [
        (str(k), pin, action, ps(delay), ps(raw_delay), ps(slew), ps(raw_slew))
        for k, pin, action, delay, raw_delay, slew, raw_slew in check["timing"]
    ]

    sections = [
        f".. written by {COMMAND}",
        "c2_1 sizing, typical corner\n===========================",
        prose(f"""
            c2_1 is sized on its schematic netlist at the typical corner (mos_tt, {SUPPLY} V,
            25 C) with the bench benches/c2_1_sizing.sp. Every figure on this page was made by
            ``{COMMAND}``, which runs one single-threaded ngspice process per point, four at a
            time, each in its own folder under build/sizing/c2_1.
        """),
        "Bench\n-----",
        prose(f"""
            Q drives the inputs of two sg13g2_inv_1, whose supply is not counted. A and B are
            driven by sg13g2_buf_1 cells on a supply of their own, each fed from an ideal ramp of
            {RAMP * 1e12:.0f} ps. At the chosen point this gives A a slew of
            {ps(chosen.input_slew_rise)} ps rising and {ps(chosen.input_slew_fall)} ps falling
            (20% to 80%). The handshake has eight events {PERIOD * 1e9:.0f} ns apart, so that each
            input is the later one once for each edge of Q.
        """),
        table(("event", "input", "edge", "Q"), [(str(k), *rest) for k, *rest in EVENTS]),
        prose(f"""
            Energy is the charge drawn from the VDD of the cell times {SUPPLY} V, over a window
            from {0.1 * PERIOD * 1e9:.1f} ns before the event to {0.9 * PERIOD * 1e9:.1f} ns after
            it. The rise and fall energies are the means of the two events of each edge, and lone
            is the mean of the four events that leave Q unchanged. Input pin energy is not part
            of the cell energy. It is the energy of the buffer supply less that of two unloaded
            twin buffers fed from the same ramps, given per input edge (pin). Lone can be
            negative, because a rising input pushes charge through the PMOS gate capacitance into
            the VDD of the cell, and its driver pays for that charge in the pin column. The cycle
            energy is all the energy of the cell and of its pins over the eight events, divided
            by the four output transitions.
        """),
        prose("""
            Delay is taken from the later input at 50% to Q at 50%, and the slew of Q from 20% to
            80%. Each is the slower of the two events of its edge.
        """),
        "Grid\n----",
        prose(f"""
            The grid is the product of the choices below, {len(results)} points, with widths and
            lengths in um. Every length other than the keeper length is 0.13, and the forward
            inverter of the keeper is fixed at {pair(*FORWARD)}. The largest stack puts the PMOS
            at the one-finger limit of 1.24.
        """),
        table(("device group", "choices"), grid_rows),
        "Rule\n----",
        prose(f"""
            The chosen point has the least product of cycle energy and mean delay, the mean of
            the rise and fall delays. The cycle energy is used because it carries the input pin
            energy, which grows with the stack. Every point must switch Q to
            within {RAIL:.0%} of its rail and hold it there while one input changes, or the run
            stops.
        """),
        "Results\n-------",
        prose("""
            Sizes are NMOS/PMOS width for the stack and the output inverter and width/length for
            the keeper, in um. Energies are in fJ, delays and slews in ps, and the energy-delay
            product (EDP) in fJ ps.
        """),
        table(
            ("point", "stack", "keeper", "output", "E rise", "E fall", "E mean", "lone", "pin",
             "cycle", "d rise", "d fall", "slew rise", "slew fall", "EDP"),
            [result_row(index, result) for index, result in enumerate(results)],
        ),
        "Chosen point\n------------",
        prose(f"""
            Point p{results.index(chosen):02d} has the least product, {chosen.cost * 1e27:.0f} fJ
            ps, with a cycle energy of {fj(chosen.energy_cycle)} fJ and a mean delay of
            {ps(chosen.delay_mean)} ps. Its sizes are below in um.
        """),
        table(("device", "role", "w", "l"),
              [(name, role, f"{w:.2f}", f"{l:.2f}") for name, role, w, l in device_rows]),
        prose(f"""
            The keeper check runs the chosen point with A and B driven by straight ramps of
            {SLOW_SLEW * 1e9:.4f} ns from 20% to 80% (the largest slew of the kit's tables), with
            events {SLOW_PERIOD * 1e9:.0f} ns apart. The input slew measured
            {slow.input_slew_rise * 1e9:.4f} ns. The stacks overpowered the keeper, with delays of
            {ps(slow.delay_rise)} ps rising and {ps(slow.delay_fall)} ps falling, and the held
            state held. Levels are in V.
        """),
        table(("case", "level", "limit"), keeper_rows),
        "Hand check\n----------",
        prose(f"""
            The energy check runs the chosen point a second time with no load. The share of the
            load in a rising Q (loaded less unloaded) must agree with {SUPPLY} V times the charge
            that an ideal source puts into two sg13g2_inv_1 inputs over a full swing, measured by
            the step circuit of the same deck. The share in a falling Q must lie within the same
            fraction of that figure from zero, because a falling Q returns the load charge to
            VSS. The pin energy that the drivers spend over the handshake (drivers less twins)
            must agree with {SUPPLY} V times the charge into each pin while it is high or rising,
            measured by zero-volt sources in series with the pins. Energies are in fJ.
        """),
        table(("quantity", "bench", "reference", "difference", "limit"), energy_rows),
        prose(f"""
            The timing check reads the raw waveform of the loaded run in Python. For each event it
            finds which input crosses 50%, the crossings of Q after it and their direction, and
            requires the input and direction of the bench and a delay and slew within
            {TIME_TOLERANCE * 1e12:.0f} ps of those from the .meas lines. Times are in ps.
        """),
        table(("event", "input", "Q", "delay", "waveform delay", "slew", "waveform slew"),
              timing_rows),
    ]
    return "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plmuller.study.sizing")
    parser.add_argument("cell", choices=["c2_1"])
    parser.parse_args(argv)

    started = time.monotonic()
    try:
        results = run_grid(GRID, BUILD / "grid")
        chosen = pick(results)
        keeper = keeper_check(chosen.point, BUILD / "keeper")
        check = hand_check(chosen.point, BUILD / "check")
    except SizingError as error:
        print(f"sizing stopped: {error}", file=sys.stderr)
        return 1

    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report(results, chosen, keeper, check))
    seconds = time.monotonic() - started
    print(f"wrote {REPORT.relative_to(ROOT)} from {len(results) + 3} runs in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
