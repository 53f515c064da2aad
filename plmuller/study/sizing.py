import argparse
import csv
import itertools
import math
import os
import re
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import views
from ..char import ngspice
from ..char.corners import CharError, Corner, corners
from ..char.deck import ports_of
from ..circuits import CircuitError, cell as describe
from ..circuits.celement import C2_TABLE, C2ASYM_TABLE, TOPOLOGIES
from ..circuits.function import Function
from ..layouts import celement as generator, gallery
from ..report import ReportError, commit, table
from ..rules import rules
from ..views import environment
from ..views.liberty import LibertyError, size_of
from . import drive

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
TEMPLATE = "c2_sizing.sp.j2"
BUILD = ROOT / "build" / "sizing" / "c2_1"
COMMAND = "python -m plmuller.study.sizing c2_1"
KIT = "ihp-sg13g2"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
DECK = "bench.sp"
RAW = "sizing.raw"
LOG = "ngspice.log"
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
CYCLES = len(RISES)
# c2asym_1's order: A falls before B, because B alone clears Q; the event numbers and what Q
# does at each are c2_1's, so the figures of both orders read alike
ASYM_EVENTS = (
    (1, "A", "rise", "held low"),
    (2, "B", "rise", "rise"),
    (3, "A", "fall", "held high"),
    (4, "B", "fall", "fall"),
    (5, "B", "rise", "held low"),
    (6, "A", "rise", "rise"),
    (7, "A", "fall", "held high"),
    (8, "B", "fall", "fall"),
)


@dataclass(frozen=True)
class Sequence:
    # the bench's handshake: event number, the input that moves, its edge and what Q does
    events: tuple

    def __post_init__(self):
        actions = tuple((k, action) for k, _, _, action in self.events)
        if actions != tuple((k, action) for k, _, _, action in EVENTS):
            raise ValueError("a handshake order must number its events and move Q as c2_1's does")

    @property
    def moves(self):
        return tuple((k, pin, edge) for k, pin, edge, action in self.events if action in ("rise", "fall"))

    @property
    def holds(self):
        return tuple((k, "max" if action == "held low" else "min") for k, _, _, action in self.events
                     if action.startswith("held"))

    def levels(self):
        # input levels and Q after each event
        found = {"A": 0, "B": 0}
        q = 0
        for k, pin, edge, action in self.events:
            found[pin] = 1 if edge == "rise" else 0
            q = {"rise": 1, "fall": 0}.get(action, q)
            yield k, dict(found), q

    def held(self):
        # the state after each event, by name
        return {k: f"a{levels['A']}b{levels['B']}q{q}" for k, levels, q in self.levels()}

    def states(self):
        # the held states of the order, as STATES names them
        names = set(self.held().values())
        return tuple(state for state in STATES if state[0] in names)

    def toggles(self):
        # each input's edges as (event number, level after)
        found = {"A": [], "B": []}
        for k, pin, edge, _ in self.events:
            found[pin].append((k, 1 if edge == "rise" else 0))
        return found


C2_SEQUENCE = Sequence(EVENTS)
ASYM_SEQUENCE = Sequence(ASYM_EVENTS)
MOVES = C2_SEQUENCE.moves
HOLDS = C2_SEQUENCE.holds


def measures(buffered=True):
    kinds = ("cell", "in", "ref", "pina", "pinb") if buffered else ("cell", "pina", "pinb")
    return (
        [f"q{kind}{k}" for kind in kinds for k, *_ in EVENTS]
        + ["qstep"]
        + [f"{kind}{k}" for kind in ("delay", "slew", "qend") for k in RISES + FALLS]
        + ["inslew1", "inslew4"]
        + [f"qpeak{k}" for k in LONE]
    )


# margin of Q from its rail
RAIL = 0.10

# the kit's C-element: Q = NAND(NAND(A, B), O21AI(A, B, Q))
KIT_CELLS = ("sg13g2_nand2_1", "sg13g2_o21ai_1")
KIT_INSTANCES = (
    ("Xnab", "x A B VDD VSS", "sg13g2_nand2_1"),
    ("Xoai", "y A B Q VDD VSS", "sg13g2_o21ai_1"),
    ("Xout", "Q x y VDD VSS", "sg13g2_nand2_1"),
)
KIT_NAME = "kit_c2"

# the kit's largest table slew, 20% to 80%, from a straight ramp
SLOW_SLEW = 2.5074e-9
SLOW_SLEW_TOLERANCE = 0.02

# corners where a ratioed stack is weakest against its keeper
SKEWED = (Corner("sf_1p08V_125C", "sf", 1.08, 125.0), Corner("fs_1p08V_125C", "fs", 1.08, 125.0))

# hand check limits
LOAD_TOLERANCE = 0.10
PIN_TOLERANCE = 0.20
TIME_TOLERANCE = 1e-12


class SizingError(Exception):
    pass


class NoSwitch(SizingError):
    # the run was sound but Q did not follow the handshake
    pass


@dataclass(frozen=True)
class Bench:
    tper: float
    tin: float
    buffered: bool = True
    load: bool = True
    raw: bool = False
    sequence: Sequence = C2_SEQUENCE

    @property
    def step(self):
        # largest step, pinned through the print step
        return self.tper / 500


BUFFERED = Bench(1e-9, 50e-12)
SLOW = Bench(10e-9, SLOW_SLEW / 0.6, buffered=False)
# held states for leakage: name, A, B, Q; and the event after which each holds
STATES = (("a0b0q0", 0, 0, 0), ("a1b1q1", 1, 1, 1), ("a1b0q0", 1, 0, 0), ("a1b0q1", 1, 0, 1),
          ("a0b1q0", 0, 1, 0), ("a0b1q1", 0, 1, 1))
HELD = C2_SEQUENCE.held()
LEAKAGE_TEMPLATE = "c2_leakage.sp.j2"
HOLD = 1e-3
LEAK_TOLERANCE = 0.05


# per-um on-current of the two-high stacks, from the PCell gallery's run
GALLERY_VALUES = ROOT / "build" / "signoff" / "pcells" / "spec" / "values.csv"
GALLERY_RUN = "signoff run signoff/pcells.toml"
STACK_ROWS = {"nmos": "nmos_series_2_ion", "pmos": "pmos_series_2_ion"}
STACK_UNIT = "uA/um"


def stack_currents(names, path=GALLERY_VALUES):
    # uA/um of the two-high NMOS and PMOS stacks at each named corner, on their extracted netlists
    try:
        text = Path(path).read_text()
    except OSError:
        raise SizingError(f"no on-currents of the PCell gallery in {path}; run `{GALLERY_RUN}` first") from None
    reader = csv.DictReader(text.splitlines())
    if not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames or ()):
        raise SizingError(f"{path} lacks the columns row, where, value, unit and netlist")
    rows = {row: kind for kind, row in STACK_ROWS.items()}
    found = {}
    for line in reader:
        kind = rows.get(line["row"])
        if kind is None or line["where"] not in names:
            continue
        where = f"{path}: {line['row']} at {line['where']}"
        if line["unit"] != STACK_UNIT or line["netlist"] != "layout":
            raise SizingError(f"{where} is in {line['unit']} on the {line['netlist']}, not in {STACK_UNIT} "
                              "on the layout")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise SizingError(f"{where} reads {line['value']!r}, not a number") from None
        if not math.isfinite(value) or not value > 0:
            raise SizingError(f"{where} reads {line['value']!r}, not a positive current")
        if (line["where"], kind) in found:
            raise SizingError(f"{where} is given twice")
        found[(line["where"], kind)] = value
    missing = [f"{STACK_ROWS[kind]} at {name}" for name in names for kind in STACK_ROWS if (name, kind) not in found]
    if missing:
        raise SizingError(f"{path} lacks {', '.join(missing)}; run `{GALLERY_RUN}` first")
    return {name: {kind: found[(name, kind)] for kind in STACK_ROWS} for name in names}


def balance(currents):
    # the PMOS width over the NMOS width at which the two-high stacks carry equal currents
    return currents["nmos"] / currents["pmos"]


# designs: a topology and its sizes, widths in um

@dataclass(frozen=True)
class Design:
    topology: str
    sizes: tuple = ()
    # the path to s from the bench's instance, where the cell sits inside a wrapper
    inner: str = ""

    @property
    def kit(self):
        return self.topology == "kit"

    def cell(self, name):
        if self.kit:
            raise SizingError("the kit's C-element has no circuit description of the project")
        return TOPOLOGIES[self.topology](name, **dict(self.sizes)).check()

    def label(self, group):
        values = dict(self.sizes).get(group)
        if values is None:
            return "-"
        if group == "keeper":
            w, count_n, count_p = values
            return f"{w:.2f} x {count_n}/{count_p}"
        return "/".join(f"{value:.2f}" for value in values)


# the statetable of a topology that is not a two-input C-element
TABLES = {"asymmetric": C2ASYM_TABLE}


def design(topology, **sizes):
    return Design(topology, tuple(sorted(sizes.items())))


STACKS = ((0.30, 0.42), (0.30, 0.60), (0.42, 0.84), (0.60, 1.24))
# output inverters from below sg13g2_inv_1's 0.74/1.12 to the full diffusion bands; the NMOS
# side weighs more, because Q falls behind the slower rise of s through the PMOS stack
OUTPUTS = ((0.60, 0.90), (0.74, 1.12), (0.86, 1.24), (0.96, 0.95), (0.96, 1.24))
DRAWN_OUTPUTS = OUTPUTS + ((0.86, 0.95), (0.96, 0.80), (0.96, 1.10))
KEEPERS = ((0.30, 3, 2), (0.30, 4, 2))
BRANCHES = ((0.30, 0.30),)

GROUPS = {
    "stack": "stack, NMOS/PMOS width",
    "keeper": "keeper, width x NMOS/PMOS series count",
    "branch": "Q branch, NMOS/PMOS width",
    "output": "output inverter, NMOS/PMOS width",
}


@dataclass(frozen=True)
class Topology:
    name: str
    title: str
    choices: dict
    ratioed: bool
    # further points beyond the product of the choices, and whether a layout generator draws it
    extra: tuple = ()
    drawn: bool = False

    def grid(self):
        groups = list(self.choices)
        return tuple(design(self.name, **dict(zip(groups, values)))
                     for values in itertools.product(*(self.choices[g] for g in groups))) + self.extra

    def groups(self):
        found = list(self.choices)
        for point in self.extra:
            found += [group for group, _ in point.sizes if group not in found]
        return found


def drawable(design):
    # the reason why the layout generator cannot draw a point, or None
    try:
        generator.sizes(design.cell("c2_1"))
    except generator.GeneratorError as error:
        return str(error)
    return None


# one strip a side for the stack and the Q branch: a single NMOS and PMOS width, narrow enough
# for five Metal1 rows; the output inverter is a piece of its own
STRIPS = ((0.30, 0.30), (0.30, 0.36), (0.30, 0.40), (0.30, 0.44), (0.36, 0.40))
WIDE_STACKS = ((0.42, 0.60), (0.42, 0.84))

STUDIED = (
    Topology("weak_feedback", "weak feedback: a forward inverter and a weak stacked inverter hold s",
             {"stack": STACKS, "keeper": KEEPERS, "output": OUTPUTS}, True),
    Topology("output_keeper", "weak feedback from the output: the output inverter drives a weak stacked "
             "inverter back onto s", {"stack": STACKS, "keeper": KEEPERS, "output": OUTPUTS}, True),
    Topology("conventional", "conventional static: a majority gate whose Q branch holds s",
             {"stack": STRIPS, "output": DRAWN_OUTPUTS}, False,
             tuple(design("conventional", stack=stack, branch=branch, output=output)
                   for stack in WIDE_STACKS for branch in BRANCHES for output in ((0.74, 1.12), (0.96, 1.24))),
             True),
    Topology("symmetric", "symmetric: A or B, then Q or B and A in series, onto s",
             {"stack": STACKS, "output": OUTPUTS}, False),
)
KIT_DESIGN = Design("kit")


# results

@dataclass(frozen=True)
class Result:
    design: Design
    corner: str
    supply: float
    values: dict = field(repr=False)
    # the drive bench's worst slope of each Q edge, and sg13g2_inv_1's on the same bench
    slopes: dict = None
    reference: dict = None

    def slope(self, edge):
        if self.slopes is None:
            raise SizingError(f"{self.design.topology} at {self.corner} has no drive figures")
        return self.slopes[edge]

    def drive(self, edge):
        # the slope over sg13g2_inv_1's, which the drive floor bounds
        slope = self.slope(edge)
        if self.reference is None:
            raise SizingError(f"{self.design.topology} at {self.corner} has no reference slope")
        return slope / self.reference[edge]

    @property
    def meets_floor(self):
        return all(self.drive(edge) <= drive.FLOOR for edge in drive.EDGES)

    def cell(self, k):
        return -self.supply * self.values[f"qcell{k}"]

    def pin(self, k):
        return -self.supply * (self.values[f"qin{k}"] - self.values[f"qref{k}"])

    @property
    def energy_rise(self):
        return float(np.mean([self.cell(k) for k in RISES]))

    @property
    def energy_fall(self):
        return float(np.mean([self.cell(k) for k in FALLS]))

    @property
    def energy_lone(self):
        return float(np.mean([self.cell(k) for k in LONE]))

    @property
    def energy_cell(self):
        # per output cycle, a rise and a fall of Q
        return sum(self.cell(k) for k, *_ in EVENTS) / CYCLES

    @property
    def energy_pin(self):
        return sum(self.pin(k) for k, *_ in EVENTS) / CYCLES

    @property
    def energy_cycle(self):
        return self.energy_cell + self.energy_pin

    def delay(self, k):
        return self.values[f"delay{k}"]

    @property
    def delay_rise(self):
        return max(self.delay(k) for k in RISES)

    @property
    def delay_fall(self):
        return max(self.delay(k) for k in FALLS)

    @property
    def delay_mean(self):
        return (self.delay_rise + self.delay_fall) / 2

    @property
    def slew_rise(self):
        return max(self.values[f"slew{k}"] for k in RISES)

    @property
    def slew_fall(self):
        return max(self.values[f"slew{k}"] for k in FALLS)

    @property
    def cost(self):
        return self.energy_cycle * self.delay_mean


def pick(results):
    # the least energy-delay product among the points that meet the drive floor
    if not results:
        raise SizingError("no results to pick from")
    meeting = [result for result in results if result.meets_floor]
    if not meeting:
        raise SizingError("no point meets the drive floor")
    return min(meeting, key=lambda result: (result.cost, result.energy_cycle))


# decks and runs

def tail(text, count=TAIL):
    return "\n".join(text.splitlines()[-count:])


def parse_log(text, names):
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


LEVELS = [f"qend{k}" for k in RISES + FALLS] + [f"qpeak{k}" for k in LONE]


def check_function(values, supply):
    limit = RAIL * supply
    for k, _, _, action in EVENTS:
        if action == "rise" and values[f"qend{k}"] < supply - limit:
            raise NoSwitch(f"Q did not rise at event {k}: {values[f'qend{k}']:.3f} V")
        if action == "fall" and values[f"qend{k}"] > limit:
            raise NoSwitch(f"Q did not fall at event {k}: {values[f'qend{k}']:.3f} V")
        if action == "held low" and values[f"qpeak{k}"] > limit:
            raise NoSwitch(f"Q left its low state at event {k}: {values[f'qpeak{k}']:.3f} V")
        if action == "held high" and values[f"qpeak{k}"] < supply - limit:
            raise NoSwitch(f"Q left its high state at event {k}: {values[f'qpeak{k}']:.3f} V")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    if not (Path(root) / SPICEINIT).is_file():
        raise SizingError(f"the kit's ngspice set-up is missing: {Path(root) / SPICEINIT}")
    return Path(root)


def schematic(cell, name):
    lines = [f".subckt {name} {' '.join(cell.pins)}"]
    for device in cell.devices:
        lines.append(f"X{device.name} {' '.join(device.nets)} {device.kind} "
                     f"w={device.w:.3f}u l={device.l:.3f}u")
    lines.append(".ends")
    return "\n".join(lines)


def kit_schematic(prefix=""):
    lines = [f".subckt {KIT_NAME} A B Q VDD VSS"]
    lines += [f"{name} {nets} {prefix}{kind}" for name, nets, kind in KIT_INSTANCES]
    lines.append(".ends")
    return "\n".join(lines)


def renamed(text, old, new):
    # an extracted subcircuit under another name, beside the kit's schematic one
    pattern = re.compile(rf"^(\.subckt|\.ends)\s+{re.escape(old)}\b", re.IGNORECASE | re.MULTILINE)
    text, count = pattern.subn(lambda match: f"{match.group(1)} {new}", text)
    if count != 2:
        raise SizingError(f"the extracted netlist of {old} does not hold one .subckt and one .ends")
    return text


def extracted_text(path, name):
    try:
        ports = ports_of(path, name)
    except (OSError, CharError) as error:
        raise SizingError(f"no extracted netlist of {name}: {error}") from None
    if ports != ["A", "B", "Q", "VDD", "VSS"]:
        raise SizingError(f"{path} holds no subcircuit {name} with ports A B Q VDD VSS")
    return Path(path).read_text()


def render(dut, subckts, netlist, corner, bench):
    template = environment(BENCHES).get_template(TEMPLATE)
    return template.render(
        dut=dut, subckts=subckts, corner=corner.name, netlist=netlist, section=corner.section,
        temp=f"{corner.temp:g}", supply=f"{corner.vdd:g}", tper=f"{bench.tper:.6g}",
        tin=f"{bench.tin:.6g}", step=f"{bench.step:.6g}", buffered=bench.buffered, load=bench.load,
        raw=bench.raw, events=[k for k, *_ in bench.sequence.events], moves=bench.sequence.moves,
        holds=bench.sequence.holds, toggles=bench.sequence.toggles(),
    )


def launch(deck, folder, program="ngspice"):
    # the characteriser's single-threaded run, with the kit's own set-up so that the decks find
    # the kit's model and standard-cell files by name; returns its log
    root = kit_root()
    try:
        text, status, _ = ngspice.launch(deck, folder, root, (root / SPICEINIT).read_text(), program, DECK)
    except CharError as error:
        raise SizingError(str(error)) from None
    if status != 0:
        raise SizingError(f"ngspice failed in {folder} with status {status}\n{tail(text)}")
    return text


def simulate(deck, folder, supply, names, program="ngspice"):
    text = launch(deck, folder, program)
    # levels first, so that a Q that never moved reads as such and not as a missing delay
    try:
        check_function(parse_log(text, LEVELS), supply)
        return parse_log(text, names)
    except SizingError as error:
        raise type(error)(f"{folder}: {error}") from None


@dataclass(frozen=True)
class Run:
    design: Design
    netlist: str
    corner: Corner
    bench: Bench
    folder: Path
    subckts: str
    dut: str

    def deck(self):
        return render(self.dut, self.subckts, self.netlist, self.corner, self.bench)


@dataclass(frozen=True)
class Leakage:
    design: Design
    corner: str
    supply: float
    values: dict = field(repr=False)
    sequence: Sequence = C2_SEQUENCE

    def state(self, name):
        return self.supply * self.values[f"op{name}"]

    @property
    def mean(self):
        # static power over the eight states of the handshake
        held = self.sequence.held()
        return float(np.mean([self.state(held[k]) for k, *_ in self.sequence.events]))


def nodesets(design, a, b, q):
    # levels of the stored nodes in a held state, so that the operating point finds that state
    if design.kit:
        return {"Q": q, "x": 1 - a * b, "y": 1 - (max(a, b) * q)}
    levels = {"Q": q, f"{design.inner}s": 1 - q}
    if design.topology == "weak_feedback":
        levels["k"] = q
    return levels


def leakage_names(states=STATES):
    return [f"{kind}{name}" for kind in ("op", "level", "hold") for name, *_ in states]


def check_leakage(values, supply, tolerance=LEAK_TOLERANCE, states=STATES):
    # each state holds its level, and the operating point agrees with the hold that follows it
    limit = RAIL * supply
    for name, _, _, q in states:
        level = values[f"level{name}"]
        if abs(level - q * supply) > limit:
            raise SizingError(f"state {name}: Q sits at {level:.3f} V")
        point, hold = values[f"op{name}"], -values[f"hold{name}"]
        if not point > 0:
            raise SizingError(f"state {name}: the operating point draws {point:.3g} A, not a positive current")
        if abs(hold - point) > tolerance * point:
            raise SizingError(f"state {name}: the operating point draws {point:.4g} A and the "
                              f"{HOLD * 1e3:g} ms hold {hold:.4g} A")


def leakage(job, program="ngspice"):
    states = job.bench.sequence.states()
    deck = environment(BENCHES).get_template(LEAKAGE_TEMPLATE).render(
        dut=job.dut, subckts=job.subckts, corner=job.corner.name, netlist=job.netlist, section=job.corner.section,
        temp=f"{job.corner.temp:g}", supply=f"{job.corner.vdd:g}", hold=HOLD,
        states=[(name, a, b, q, nodesets(job.design, a, b, q)) for name, a, b, q in states])
    text = launch(deck, job.folder, program)
    try:
        values = parse_log(text, leakage_names(states))
        check_leakage(values, job.corner.vdd, states=states)
    except SizingError as error:
        raise SizingError(f"{job.folder}: {error}") from None
    return Leakage(job.design, job.corner.name, job.corner.vdd, values, job.bench.sequence)


def drive_of(text, name, inputs, function, corner, folder, program="ngspice"):
    # the drive bench on a netlist's subcircuit name, run in folder with the netlist beside it;
    # the worst slope of each Q edge, s/F
    netlist = folder.parent / f"{folder.name}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text + "\n")
    subject = drive.Subject(name, netlist, tuple(inputs), "Q", function)
    try:
        measured = drive.measure(subject, corner, folder, program=program)
    except drive.DriveError as error:
        raise SizingError(str(error)) from None
    return {edge: measured.worst[edge].value for edge in drive.EDGES}


def drive_slopes(job, program="ngspice"):
    # the drive bench on the job's own netlist, beside the job's folder
    table = TABLES.get(job.design.topology, C2_TABLE)
    return drive_of(job.subckts, job.dut, ("A", "B"), Function(("A", "B"), table, job.dut), job.corner,
                    job.folder.parent / f"{job.folder.name}_drive", program)


def run(job, program="ngspice", reference=None):
    # reference: sg13g2_inv_1's slopes by corner name, where the point runs the drive bench too
    values = simulate(job.deck(), job.folder, job.corner.vdd, measures(job.bench.buffered), program)
    result = Result(job.design, job.corner.name, job.corner.vdd, values)
    if reference is None:
        return result
    return replace(result, slopes=drive_slopes(job, program), reference=reference[job.corner.name])


def run_all(jobs, program="ngspice", workers=None, misses=False, reference=None):
    # each job's result; with misses, a point whose Q did not follow the handshake gives the reason
    def attempt(job):
        try:
            return run(job, program, reference)
        except NoSwitch as error:
            if not misses:
                raise
            return str(error).splitlines()[0].split(": ", 1)[-1]

    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(attempt, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except SizingError:
            pool.shutdown(cancel_futures=True)
            raise


def run_sweep(jobs, program="ngspice", workers=None, reference=None):
    return run_all(jobs, program, workers, misses=True, reference=reference)


def references(every, program="ngspice"):
    # sg13g2_inv_1's slopes on the drive bench at each corner, from its extracted netlist
    try:
        netlist = drive.kit_netlists()[drive.REFERENCE]
        subject = drive.kit(drive.REFERENCE, netlist)
        found = {}
        for corner in every:
            measured = drive.measure(subject, corner, BUILD / "reference" / corner.name, program=program)
            found[corner.name] = {edge: measured.worst[edge].value for edge in drive.EDGES}
    except drive.DriveError as error:
        raise SizingError(str(error)) from None
    return found


def schematic_job(design, corner, bench, folder, name="dut"):
    if design.kit:
        return Run(design, "schematic", corner, bench, folder, kit_schematic(), KIT_NAME)
    return Run(design, "schematic", corner, bench, folder, schematic(design.cell(name), name), name)


# extracted netlists

def extract(cell):
    # c2_1 through its own views, the kit's cells through signoff's extraction
    try:
        description = describe(cell)
        for step in (views.cdl, views.gds, views.lef, views.extract):
            step(description)
    except (CircuitError, views.ViewError, views.LefError) as error:
        raise SizingError(f"cannot extract {cell}: {error}") from None
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def extract_kit():
    try:
        views.command(["signoff", "extract", views.CONFIG, *KIT_CELLS], "extraction of the kit's cells")
    except views.ViewError as error:
        raise SizingError(str(error)) from None
    return {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in KIT_CELLS}


def extracted_job(design, corner, bench, folder, netlist):
    if design.kit:
        texts = [renamed(Path(path).read_text(), name, f"x_{name}") for name, path in netlist.items()]
        return Run(design, "extracted", corner, bench, folder,
                   "\n".join(texts + [kit_schematic("x_")]), KIT_NAME)
    return Run(design, "extracted", corner, bench, folder, extracted_text(netlist, "c2_1"), "c2_1")


def footprint(lef, names):
    # width in sites and area in um2 of cells side by side, from their LEF
    try:
        sizes = [size_of(lef, name) for name in names]
    except LibertyError as error:
        raise SizingError(str(error)) from None
    return round(sum(width for width, _ in sizes) / rules().site), sum(width * height for width, height in sizes)


# hand checks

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


def raw_timing(waves, period, supply):
    times = waves["time"]
    timing = {}
    for k, *_ in MOVES:
        start, stop = (k - 0.1) * period, (k + 0.9) * period
        edges = {pin: crossings(times, waves[f"v({pin.lower()})"], supply / 2, start, stop) for pin in "AB"}
        moved = [pin for pin in "AB" if edges[pin]]
        if len(moved) != 1 or len(edges[moved[0]]) != 1:
            count = sum(map(len, edges.values()))
            raise SizingError(f"event {k}: the inputs cross 50% {count} times")
        trigger = edges[moved[0]][0][0]
        output = {fraction: crossings(times, waves["v(q)"], fraction * supply, trigger, stop)
                  for fraction in (0.2, 0.5, 0.8)}
        if any(len(found) != 1 for found in output.values()):
            raise SizingError(f"event {k}: Q does not cross 20%, 50% and 80% once after the input")
        middle, sense = output[0.5][0]
        slew = abs(output[0.8][0][0] - output[0.2][0][0])
        timing[k] = (moved[0], sense, middle - trigger, slew)
    return timing


def compare_timing(values, waves, period, supply, tolerance=TIME_TOLERANCE):
    timing = raw_timing(waves, period, supply)
    rows = []
    for k, pin, action in MOVES:
        raw_pin, sense, delay, slew = timing[k]
        if (raw_pin, sense) != (pin, action):
            raise SizingError(f"event {k}: the waveform has {raw_pin} moving Q to {sense}, "
                              f"the bench {pin} to {action}")
        for name, measured, read in (("delay", values[f"delay{k}"], delay), ("slew", values[f"slew{k}"], slew)):
            if abs(measured - read) > tolerance:
                raise SizingError(f"event {k}: the {name} is {measured * 1e12:.2f} ps by .meas "
                                  f"and {read * 1e12:.2f} ps in the waveform")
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


def compare_pins(values, supply, tolerance=PIN_TOLERANCE):
    # a driver pays for the charge of its pin only while it pulls the pin up
    drivers = sum(-supply * (values[f"qin{k}"] - values[f"qref{k}"]) for k, *_ in EVENTS)
    charge = sum(values[f"qpin{pin.lower()}{k}"] for k, levels in pin_states()
                 for pin, high in levels.items() if high)
    reference = supply * charge
    if not reference > 0:
        raise SizingError(f"the pins take {reference:.3g} J from the drivers, not positive")
    if abs(drivers - reference) > tolerance * reference:
        raise SizingError(f"the drivers spend {drivers * 1e15:.2f} fJ on the pins, "
                          f"the pin charge gives {reference * 1e15:.2f} fJ")
    return drivers, reference


def hand_check(job, program="ngspice"):
    # the job again with its waveform written, and once more with no load
    loaded_job = Run(job.design, job.netlist, job.corner, Bench(job.bench.tper, job.bench.tin, raw=True),
                     job.folder / "loaded", job.subckts, job.dut)
    unloaded_job = Run(job.design, job.netlist, job.corner, Bench(job.bench.tper, job.bench.tin, load=False),
                       job.folder / "unloaded", job.subckts, job.dut)
    loaded, unloaded = run_all([loaded_job, unloaded_job], program)
    supply = job.corner.vdd
    step = -supply * loaded.values["qstep"]
    rise, fall = compare_load(loaded, unloaded, step)
    drivers, pins = compare_pins(loaded.values, supply)
    timing = compare_timing(loaded.values, read_raw(loaded_job.folder / RAW), job.bench.tper, supply)
    return {"rise": rise, "fall": fall, "step": step, "drivers": drivers, "pins": pins, "timing": timing,
            "result": loaded}


# the study

@dataclass
class Study:
    typical: Corner
    corners: list
    sweep: dict
    best: dict
    chosen: str
    matches: bool
    runs: dict
    checks: dict
    hand: dict
    area: dict
    leaks: dict
    undrawn: dict
    # topologies with no point that meets the drive floor
    unmet: list = field(default_factory=list)
    # sg13g2_inv_1's slopes on the drive bench by corner, s/F
    reference: dict = field(default_factory=dict)
    seconds: float = 0.0
    count: int = 0
    # the two-high stacks' per-um on-currents by corner, uA/um
    currents: dict = field(default_factory=dict)


def same_devices(first, second):
    def key(cell):
        return sorted((d.kind, d.g, *sorted((d.s, d.d)), round(d.w, 3), round(d.l, 3)) for d in cell.devices)
    return key(first) == key(second)


def specified():
    # the specification's corners, and the typical one among them
    try:
        every = corners()
    except CharError as error:
        raise SizingError(str(error)) from None
    typical = next((c for c in every if c.process == "tt"), None)
    if typical is None:
        raise SizingError("the specification names no typical corner")
    return every, typical


def study(program="ngspice"):
    started = time.monotonic()
    every, typical = specified()
    currents = stack_currents([corner.name for corner in every])
    reference = references(every, program)

    # schematic sweep of every topology at the typical corner, each point that switches on the
    # drive bench too
    jobs = [schematic_job(d, typical, BUFFERED, BUILD / "grid" / f"{t.name}_{i:02d}")
            for t in STUDIED for i, d in enumerate(t.grid())]
    outcomes = run_sweep(jobs, program, reference=reference)
    sweep = {t.name: [] for t in STUDIED}
    for job, outcome in zip(jobs, outcomes):
        sweep[job.design.topology].append((job.design, outcome))
    best, undrawn, unmet = {}, {}, []
    for topology in STUDIED:
        rows = sweep[topology.name]
        if topology.drawn:
            undrawn.update({design: reason for design, _ in rows if (reason := drawable(design))})
        switched = [outcome for design, outcome in rows if isinstance(outcome, Result) and design not in undrawn]
        if not switched:
            raise SizingError(f"no point of {topology.name} follows the handshake")
        if not any(result.meets_floor for result in switched):
            unmet.append(topology.name)
            continue
        best[topology.name] = pick(switched)
    if not best:
        raise SizingError("no topology has a point that meets the drive floor")
    # only a topology that a layout generator draws can be the cell
    drawn = [topology.name for topology in STUDIED if topology.drawn and topology.name in best]
    if not drawn:
        raise SizingError("no topology that a layout generator draws has a point that meets the drive floor")
    chosen = min(drawn, key=lambda name: (best[name].cost, best[name].energy_cycle))
    matches = same_devices(describe("c2_1"), best[chosen].design.cell("c2_1"))

    # c2_1 and the kit's C-element extracted, the other topologies' best points on the schematic
    netlist = extract("c2_1")
    kit_netlist = extract_kit()
    c2 = best[chosen].design
    jobs, keys = [], []
    for corner in every:
        for name, result in best.items():
            folder = BUILD / "corners" / corner.name / name
            if name == chosen:
                jobs.append(extracted_job(c2, corner, BUFFERED, folder, netlist))
            else:
                jobs.append(schematic_job(result.design, corner, BUFFERED, folder))
            keys.append((name, corner.name))
        jobs.append(extracted_job(KIT_DESIGN, corner, BUFFERED, BUILD / "corners" / corner.name / "kit",
                                  kit_netlist))
        keys.append(("kit", corner.name))
    runs = dict(zip(keys, run_all(jobs, program, reference=reference)))
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        leak_jobs = [Run(job.design, job.netlist, job.corner, job.bench,
                         job.folder.parent / f"{job.folder.name}_leakage", job.subckts, job.dut) for job in jobs]
        leaks = dict(zip(keys, pool.map(lambda job: leakage(job, program), leak_jobs)))

    # switching at the skewed corners and holding at the largest slew
    check_jobs, check_keys = [], []
    for topology in STUDIED:
        if topology.name not in best:
            continue
        design = best[topology.name].design
        extracted = topology.name == chosen
        for corner in every + list(SKEWED):
            for bench, kind in ((BUFFERED, "buffered"), (SLOW, "slow")):
                if bench is BUFFERED and corner in every:
                    continue
                if not topology.ratioed and not extracted:
                    continue
                folder = BUILD / "checks" / topology.name / f"{corner.name}_{kind}"
                check_jobs.append(extracted_job(design, corner, bench, folder, netlist) if extracted
                                  else schematic_job(design, corner, bench, folder))
                check_keys.append((topology.name, corner.name, kind))
    checks = dict(zip(check_keys, run_sweep(check_jobs, program)))
    for (name, corner, kind), outcome in checks.items():
        if kind == "slow" and isinstance(outcome, Result):
            for key in ("inslew1", "inslew4"):
                if abs(outcome.values[key] - SLOW_SLEW) > SLOW_SLEW_TOLERANCE * SLOW_SLEW:
                    raise SizingError(f"the slow bench ran {name} at an input slew of "
                                      f"{outcome.values[key] * 1e9:.4f} ns")

    # hand checks of the energy figures of the kit's C-element and of c2_1
    hand = {
        "kit": hand_check(extracted_job(KIT_DESIGN, typical, BUFFERED, BUILD / "hand" / "kit", kit_netlist),
                          program),
        "c2_1": hand_check(extracted_job(c2, typical, BUFFERED, BUILD / "hand" / "c2_1", netlist), program),
    }
    area = {"c2_1": footprint(ROOT / "build" / "views" / "lef" / "c2_1.lef", ["c2_1"]),
            "kit": footprint(kit_root() / KIT_LEF, [kind for _, _, kind in KIT_INSTANCES])}
    switched = sum(isinstance(outcome, Result) for outcome in outcomes)
    count = len(every) + len(outcomes) + switched + 3 * len(jobs) + len(check_jobs) + 4
    return Study(typical, every, sweep, best, chosen, matches, runs, checks, hand, area, leaks, undrawn,
                 unmet, reference, time.monotonic() - started, count, currents)


# report

AIM_ENERGY = 0.6
AIM_SITES = 8


def prose(text):
    # keep each inline literal on one line
    words = " ".join(text.split())
    words = re.sub(r"``[^`]+``", lambda match: match.group(0).replace(" ", "\0"), words)
    return textwrap.fill(words, width=92, break_on_hyphens=False).replace("\0", " ")


def fj(value):
    return f"{value * 1e15:.2f}"


def ps(value):
    return f"{value * 1e12:.1f}"


def per_ff(value):
    # s/F as ps/fF
    return f"{value * 1e-3:.2f}"


def sweep_row(index, design, outcome, groups, drawn):
    sizes = [design.label(group) for group in groups]
    if not isinstance(outcome, Result):
        return (f"p{index:02d}", *sizes, "does not switch: " + outcome, *[""] * 10)
    return (f"p{index:02d}", *sizes, fj(outcome.energy_cell), fj(outcome.energy_pin), fj(outcome.energy_cycle),
            ps(outcome.delay_rise), ps(outcome.delay_fall), ps(outcome.slew_rise), ps(outcome.slew_fall),
            f"{outcome.drive('rise'):.2f}", f"{outcome.drive('fall'):.2f}", f"{outcome.cost * 1e27:.0f}",
            drawn if outcome.meets_floor else f"{drawn}, past the floor")


def corner_row(name, netlist, result, leak):
    return (name, netlist, fj(result.energy_cell), fj(result.energy_pin), fj(result.energy_cycle),
            ps(result.delay(2)), ps(result.delay(6)), ps(result.delay(4)), ps(result.delay(8)),
            ps(result.slew_rise), ps(result.slew_fall), per_ff(result.slope("rise")), per_ff(result.slope("fall")),
            f"{leak.mean * 1e12:.1f}")


def check_row(name, corner, kind, outcome):
    bench = "2.5074 ns ramps" if kind == "slow" else "buffered"
    if not isinstance(outcome, Result):
        return (name, corner, bench, "fails: " + outcome, "", "", "")
    return (name, corner, bench, "switches and holds", ps(outcome.delay_rise), ps(outcome.delay_fall),
            f"{min(outcome.values['qpeak3'], outcome.values['qpeak7']):.3f} / "
            f"{max(outcome.values['qpeak1'], outcome.values['qpeak5']):.3f}")


def aims(data):
    cell = data.runs[(data.chosen, data.typical.name)]
    kit = data.runs[("kit", data.typical.name)]
    ratio = cell.energy_cycle / kit.energy_cycle
    count, _ = data.area["c2_1"]
    slopes = ", ".join(f"{edge} {cell.slope(edge) / kit.slope(edge):.2f}" for edge in drive.EDGES)
    return [
        ("Q slope on the drive bench over sg13g2_inv_1's",
         ", ".join(f"{edge} {cell.drive(edge):.3f}" for edge in drive.EDGES), f"at most {drive.FLOOR}",
         "met" if cell.meets_floor else "missed"),
        ("cell-plus-pin energy per output cycle",
         f"{fj(cell.energy_cycle)} fJ, {ratio:.3f} of the kit's, slopes {slopes} of the kit's",
         f"at most {AIM_ENERGY} of the kit's", "met" if ratio <= AIM_ENERGY else "missed"),
        ("Q rise delay, slower input order", f"{ps(cell.delay_rise)} ps against {ps(kit.delay_rise)} ps",
         "no worse than the kit's", "met" if cell.delay_rise <= kit.delay_rise else "missed"),
        ("Q fall delay, slower input order", f"{ps(cell.delay_fall)} ps against {ps(kit.delay_fall)} ps",
         "no worse than the kit's", "met" if cell.delay_fall <= kit.delay_fall else "missed"),
        ("width", f"{count} sites", f"at most {AIM_SITES} sites", "met" if count <= AIM_SITES else "missed"),
    ]


def hand_rows(check):
    step = check["step"]
    return [
        ("load share of a rising Q", fj(check["rise"]), fj(step), f"{check['rise'] / step - 1:+.1%}",
         f"{LOAD_TOLERANCE:.0%}"),
        ("load share of a falling Q", fj(check["fall"]), "0.00", f"{check['fall'] / step:+.1%}",
         f"{LOAD_TOLERANCE:.0%}"),
        ("pin energy over the handshake", fj(check["drivers"]), fj(check["pins"]),
         f"{check['drivers'] / check['pins'] - 1:+.1%}", f"{PIN_TOLERANCE:.0%}"),
    ]


def strip_ratio(design):
    nmos, pmos = dict(design.sizes)["stack"]
    return pmos / nmos


def report(data, commit):
    typ = data.typical.name
    chosen = data.best[data.chosen]
    gallery_stack = gallery.find(STACK_ROWS["nmos"].removesuffix("_ion")).parameters
    topologies = {t.name: t for t in STUDIED}
    headers = ("cell", "netlist", "E cell", "E pins", "E cycle", "rise, B last", "rise, A last",
               "fall, A last", "fall, B last", "slew rise", "slew fall", "slope rise", "slope fall", "leakage pW")
    sections = [
        f".. written by {COMMAND}",
        "c2_1 topology study\n===================",
        prose(f"""
            c2_1 is the conventional static C-element: a majority gate onto the node s, whose
            output inverter drives Q and whose Q branch holds s while A and B disagree. It was
            chosen from four topologies, every device at L 0.13, against a C-element of kit cells
            (Q = NAND(NAND(A, B), O21AI(A, B, Q)), two sg13g2_nand2_1 and one sg13g2_o21ai_1).
            Each topology's output inverter is sized together with its stack and the devices on
            s, and every point must meet the drive floor of a _1 output. Every figure on this page was made by ``{COMMAND}`` at commit {commit}, in
            {data.count} single-threaded ngspice runs, each in its own folder under
            build/sizing/c2_1, which took {data.seconds:.0f} s on {os.cpu_count()} workers.
        """),
        "Bench\n-----",
        prose(f"""
            The bench is benches/c2_sizing.sp.j2. A and B are driven by sg13g2_buf_1 cells on a
            supply of their own, each fed from an ideal ramp of {BUFFERED.tin * 1e12:.0f} ps, and Q
            drives the inputs of two sg13g2_inv_1, whose supply is not counted. The handshake has
            eight events {BUFFERED.tper * 1e9:.0f} ns apart, so that each input is the later one
            once for each edge of Q. The largest time step is {BUFFERED.step * 1e12:.0f} ps.
        """),
        table(("event", "input", "edge", "Q"), [(str(k), *rest) for k, *rest in EVENTS]),
        prose(f"""
            Cell energy is the charge drawn from the cell's VDD times the supply over the eight
            events, given per output cycle (one rise and one fall of Q). Pin energy is the energy
            of the buffer supply less that of two unloaded twin buffers fed from the same ramps,
            per output cycle. The figure of merit is the cycle energy (cell plus pins) times the
            mean delay, the mean of the rise and fall delays, each the slower of its two input
            orders. Delay is taken from the later input at 50% to Q at 50%, and the slew of Q
            from 20% to 80%. Leakage is the mean static power of the cell over the eight states
            of the handshake, from a DC operating point of each state (benches/c2_leakage.sp.j2,
            one copy of the cell a state, Q set by a nodeset). A {HOLD * 1e3:g} ms transient hold
            from that point is the second simulation: each state must keep Q within {RAIL:.0%} of
            its rail and draw within {LEAK_TOLERANCE:.0%} of its operating-point current over the
            last tenth of the hold. Every point must switch Q to within {RAIL:.0%} of its rail
            and hold it there while one input changes.
        """),
        prose(f"""
            Every point that switches also runs the drive bench of the drive floor study
            (``{drive.COMMAND}``): at {typ}, each edge of A and B that moves Q, driven by a
            straight ramp of {drive.SLEW * 1e3:.1f} ps (20% to 80%) with Q on lumped
            {drive.LOADS[0] * 1e3:g} and {drive.LOADS[1] * 1e3:g} fF, gives the growth of its
            delay per fF, and the worst of each Q edge is divided by what {drive.REFERENCE} gives
            on the same bench from its extracted netlist ({per_ff(data.reference[typ]['rise'])}
            ps/fF rising and {per_ff(data.reference[typ]['fall'])} falling). The drive floor
            bounds both ratios by {drive.FLOOR}.
        """),
        "Topologies\n----------",
        table(("topology", "structure", "devices", "ratioed"),
              [(t.name, t.title, str(len(t.grid()[0].cell("x").devices)), "yes" if t.ratioed else "no")
               for t in STUDIED]),
        prose("""
            A weak keeper inverter is made weak by stacking devices of the least length in series;
            its size is given as width x the NMOS and PMOS series counts. The conventional form's
            layout draws the stack and the Q branch in one diffusion strip a side, so they share
            one NMOS and one PMOS width, and the strips must leave room for five Metal1 rows
            between them. The output inverter is a piece of its own with its own widths, up to the
            full diffusion bands. Its grid is the strip widths and output inverters that the
            generator draws, where a dash means the stack's widths, and beside them points of
            wider stacks that it cannot draw, which are simulated for comparison but never chosen.
            The other topologies have no layout generator. Widths are in um.
        """),
        table(("topology", "device group", "choices"),
              [(t.name, GROUPS[group], ", ".join("/".join(f"{v:g}" for v in choice) if group != "keeper"
                                                  else f"{choice[0]:g} x {choice[1]}/{choice[2]}"
                                                  for choice in choices))
               for t in STUDIED for group, choices in t.choices.items()]),
        "Sweep\n-----",
        prose(f"""
            Each topology's grid on its schematic netlist at {typ}. Energies are in fJ per output
            cycle, delays and slews in ps, and the energy-delay product (EDP) in fJ ps. The drive
            columns give each Q edge's slope over {drive.REFERENCE}'s. A point whose keeper wins
            against its stack does not switch and is listed as such.
        """),
    ]
    for topology in STUDIED:
        groups = topology.groups()
        rows = [sweep_row(i, design, outcome, groups,
                          ("no" if design in data.undrawn else "yes") if topology.drawn else "no generator")
                for i, (design, outcome) in enumerate(data.sweep[topology.name])]
        sections.append(f"{topology.name}\n{'~' * len(topology.name)}")
        sections.append(table(("point", *groups, "E cell", "E pins", "E cycle", "d rise", "d fall", "slew rise",
                               "slew fall", "drive rise", "drive fall", "EDP", "layout"), rows))
    kit_typ = data.runs[("kit", typ)]
    sections += [
        "Best points\n-----------",
        prose(f"""
            The best point of each topology has the least EDP of its sweep, among the points that
            meet the drive floor and that its layout generator draws where it has one. For scale,
            the kit's C-element on the same bench gave {fj(kit_typ.energy_cycle)} fJ per cycle at
            {typ} on its extracted netlist (below). Only a topology that a layout generator
            draws can be the cell. Of those, the topology with the least EDP, {data.chosen}, is
            c2_1's; its best point has {chosen.design.label('stack')} um wide NMOS/PMOS devices in
            the strips and a {chosen.design.label('output')} um output inverter.
        """),
        *[prose(f"""
            {name}, which has no layout generator, reached a lower EDP ({result.cost * 1e27:.0f}
            fJ ps against {chosen.cost * 1e27:.0f}) at {result.energy_cycle / chosen.energy_cycle:.2f}
            times the cycle energy of c2_1's point.
          """) for name, result in data.best.items()
          if name != data.chosen and result.cost < chosen.cost],
        table(("topology", "sizes", "E cycle", "d rise", "d fall", "drive rise", "drive fall", "EDP"),
              [(name, ", ".join(f"{g} {result.design.label(g)}" for g in topologies[name].choices),
                fj(result.energy_cycle), ps(result.delay_rise), ps(result.delay_fall),
                f"{result.drive('rise'):.2f}", f"{result.drive('fall'):.2f}", f"{result.cost * 1e27:.0f}")
               for name, result in data.best.items()]),
        *([prose(f"No point of {', '.join(data.unmet)} meets the drive floor.")] if data.unmet else []),
        prose("c2_1's circuit description holds this point." if data.matches else
              "c2_1's circuit description does not hold this point; the figures below are of the "
              "description as it stands."),
        prose(f"""
            The stack of B and A is two high on each side. The PCell gallery's bench gives the
            on-current per um of width of two-high stacks of the same PCell at w {gallery_stack['w']}
            and L {gallery_stack['l']} on their extracted netlists, with the whole supply from gate
            to source and across the stack. The values below were read from the last
            ``{GALLERY_RUN}`` ({GALLERY_VALUES.relative_to(ROOT)}). The balancing ratio is the PMOS
            width over the NMOS width at which the two stacks carry the same current, and the last
            column gives the ratio of the strips chosen ({chosen.design.label('stack')} um).
        """),
        table(("corner", "NMOS uA/um", "PMOS uA/um", "balancing PMOS/NMOS width", "chosen PMOS/NMOS width"),
              [(name, f"{values['nmos']:.1f}", f"{values['pmos']:.1f}", f"{balance(values):.2f}",
                f"{strip_ratio(chosen.design):.2f}") for name, values in data.currents.items()]),
        "Corners\n-------",
        prose(f"""
            Each best point at the three corners of the specification. c2_1 ({data.chosen}) and
            the kit's C-element run on the netlists that ``signoff extract`` wrote from their
            layouts (c2_1's from build/gds/c2_1.gds, the kit's cells from the kit). The other
            topologies have no layout, so their best points run on the schematic. Energies are in
            fJ per output cycle, delays in ps, per input order, and slopes in ps/fF, each the
            worst of its Q edge on the drive bench at that corner.
        """),
    ]
    for corner in data.corners:
        rows = [corner_row(name, "extracted" if name == data.chosen else "schematic", data.runs[(name, corner.name)],
                           data.leaks[(name, corner.name)]) for name in data.best]
        rows.append(corner_row("kit C-element", "extracted", data.runs[("kit", corner.name)],
                               data.leaks[("kit", corner.name)]))
        sections += [f"{corner.name}\n{'~' * len(corner.name)}", table(headers, rows)]
    sections += [
        "Switching and holding\n---------------------",
        prose(f"""
            A ratioed form must switch with its stack at its weakest against the keeper, at the
            kit's skewed corners {SKEWED[0].section} and {SKEWED[1].section} at {SKEWED[0].vdd:g} V
            and {SKEWED[0].temp:g} C, and hold with its inputs moving at the kit's largest table
            slew, {SLOW_SLEW * 1e9:.4f} ns from 20% to 80% (straight ramps, events
            {SLOW.tper * 1e9:.0f} ns apart). c2_1 runs the same checks on its extracted netlist.
            Delays are in ps; the last column gives the lowest held-high and the highest
            held-low level of Q in V.
        """),
        table(("topology", "corner", "drive", "outcome", "d rise", "d fall", "held high / low"),
              [check_row(name, corner, kind, outcome) for (name, corner, kind), outcome in data.checks.items()]),
        "c2_1 against the kit's C-element\n--------------------------------",
        prose(f"""
            Both on their extracted netlists. c2_1 is {data.area['c2_1'][0]} sites
            ({data.area['c2_1'][1]:.3f} um2) wide; the kit's C-element takes
            {data.area['kit'][0]} sites ({data.area['kit'][1]:.3f} um2) in its three cells. Its
            output is an sg13g2_nand2_1's, so each energy ratio stands beside the ratios of the
            Q slopes on the drive bench, c2_1's over the kit C-element's.
        """),
        table(("corner", "E cell", "E pins", "E cycle", "ratio", "slope rise ratio", "slope fall ratio",
               "d rise", "ratio", "d fall", "ratio"),
              [(corner.name, fj(c.energy_cell), fj(c.energy_pin), fj(c.energy_cycle),
                f"{c.energy_cycle / k.energy_cycle:.3f}", f"{c.slope('rise') / k.slope('rise'):.3f}",
                f"{c.slope('fall') / k.slope('fall'):.3f}", ps(c.delay_rise), f"{c.delay_rise / k.delay_rise:.3f}",
                ps(c.delay_fall), f"{c.delay_fall / k.delay_fall:.3f}")
               for corner in data.corners
               for c, k in [(data.runs[(data.chosen, corner.name)], data.runs[("kit", corner.name)])]]),
        prose(f"""
            The layout's wiring weighs on every figure. The table compares c2_1's best point at
            {typ} on its schematic netlist (the sweep) with its extracted netlist; the ratio is
            extracted over schematic.
        """),
        table(("figure", "schematic", "extracted", "ratio"), [
            (label, text(value(chosen)), text(value(data.runs[(data.chosen, typ)])),
             f"{value(data.runs[(data.chosen, typ)]) / value(chosen):.3f}")
            for label, value, text in (
                ("cell energy per cycle, fJ", lambda r: r.energy_cell, fj),
                ("pin energy per cycle, fJ", lambda r: r.energy_pin, fj),
                ("Q rise delay, ps", lambda r: r.delay_rise, ps),
                ("Q fall delay, ps", lambda r: r.delay_fall, ps),
            )]),
        prose(f"The aims are judged at {typ} on the extracted netlists."),
        table(("aim", "measured", "limit", "outcome"), aims(data)),
        "Hand checks\n-----------",
        prose(f"""
            The energy figures of the kit's C-element and of c2_1 are checked at {typ} on their
            extracted netlists by running each again with no load. The share of the load in a
            rising Q (loaded less unloaded) must agree with the supply times the charge that an
            ideal source puts into two sg13g2_inv_1 inputs over a full swing, measured by the step
            circuit of the same deck, within {LOAD_TOLERANCE:.0%}. The share in a falling Q must
            lie within the same fraction of that figure from zero. The pin energy that the
            drivers spend over the handshake must agree with the supply times the charge into
            each pin while it is high or rising, within {PIN_TOLERANCE:.0%}. The timing check
            reads the raw waveform and requires the bench's input and direction for each edge and
            a delay and slew within {TIME_TOLERANCE * 1e12:.0f} ps of the .meas lines. Energies
            are in fJ over the handshake, times in ps.
        """),
    ]
    for name, check in data.hand.items():
        title = "kit C-element" if name == "kit" else name
        sections += [
            f"{title}\n{'~' * len(title)}",
            table(("quantity", "bench", "reference", "difference", "limit"), hand_rows(check)),
            table(("event", "input", "Q", "delay", "waveform delay", "slew", "waveform slew"),
                  [(str(k), pin, action, ps(d), ps(rd), ps(s), ps(rs))
                   for k, pin, action, d, rd, s, rs in check["timing"]]),
        ]
    return "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plmuller.study.sizing")
    parser.add_argument("cell", choices=["c2_1", "c2r_1"])
    args = parser.parse_args(argv)
    if args.cell == "c2r_1":
        from . import reset as module
    else:
        module = sys.modules[__name__]
    try:
        made_at = commit()
        data = module.study()
    except (SizingError, ReportError) as error:
        print(f"sizing stopped: {error}", file=sys.stderr)
        return 1
    module.BUILD.mkdir(parents=True, exist_ok=True)
    path = module.BUILD / f"{args.cell}.rst"
    path.write_text(module.report(data, made_at))
    print(f"wrote {path.relative_to(ROOT)} from {data.count} runs in {data.seconds:.0f} s")
    if not data.matches:
        print(f"{args.cell}'s circuit description does not hold the chosen point", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
