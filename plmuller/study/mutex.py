import argparse
import math
import os
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from ..char.corners import MODELS, CharError, corners, from_signoff, kit_root, spiceinit
from ..char.deck import ports_of
from ..char.ngspice import POINT, launch, parse, tail
from ..circuits import CircuitError, cell as describe
from ..circuits.mutex import MUTEX_BUFFER, MUTEX_FILTER, MUTEX_LATCH, MUTEX_OUTPUT, mutex
from ..report import ReportError, commit
from ..views import environment

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
TEMPLATE = "mutex.sp.j2"
HAND_TEMPLATE = "mutex_hand.sp.j2"
BUILD = ROOT / "build" / "mutex"
EXTRACTED = ROOT / "build" / "extracted"
COMMAND = "python -m plmuller.study.mutex"
CELL = "mutex_1"
PORTS = ("R1", "R2", "G1", "G2", "VDD", "VSS")

# the kit's reference mutex: two cross-coupled sg13g2_nand2_1, each request on the input A
# at the top of the NMOS stack as in mutex_1; its grants are the NAND outputs falling
NAND = "sg13g2_nand2_1"
# the kit's mutex has no filter, so a grant is taken where its NAND output has fallen to this
# share of the supply, below the latch's metastable level of about half of it: at half, the
# sweep's tau and the second method's were 30% apart at typ in the kit comparison's run
KIT_GRANT = 0.2
KIT_MUTEX = "kit_mutex"

# requests: straight ramps from 0 to 100%, the earlier one's midpoint at START
RAMP = 20e-12
START = 50e-12
# a transient with no grant past half of VDD within WINDOW of the later request is undecided
WINDOW = 5e-9
# every transient's largest step, pinned through the print step, and the keep rule's rerun.
# 2 ps: on mutex_1's extracted netlist at typ the balance moved by 54 fs from 1 ps to 5 ps,
# and the fit at 5 ps kept 7 points and gave tau 10% over the 1 ps run; at 2 ps it kept 9 and
# came within 1%, at 0.3 s a transient against 0.2 s at 5 ps and 0.44 s at 1 ps
STEP = 2e-12
FINE = 10
# a mismatch sample runs no tau sweep, so its deck takes 10 ps: the balance moves with the step,
# but its exclusion skews are centred on the balance found in the same deck. Against 5 ps, one
# sample's exclusion level moved by 0.012% of VDD or less at the three corners, for 17 to 32%
# less CPU
SAMPLE_STEP = 10e-12

# balance: bracket ends, widenings of the bracket and the bisection's resolution. 30 samples at
# the slow corner balanced between -3.4 and +15.0 ps on the extracted netlist. The bracket
# is centred a third of the resolution off zero, because a probe on the exact balance of a
# symmetric netlist never resolves (the schematic stayed metastable for 3 ns at 0 fs)
BRACKET = 20e-12
RESOLUTION = 1e-15
CENTRE = RESOLUTION / 3
WIDENINGS = 2
WIDEN = 10

# exclusion: 13 skews about the balance, the limit on the lower grant's highest level, % of
# VDD, the client's hold of a granted request, and the level under which a grant counts as low
EXCLUSION = (0.0,) + tuple(sign * 10.0 ** -exponent for exponent in range(10, 16) for sign in (1, -1))
OVERLAP_LIMIT = 10.0
HOLD = 100e-12
LOW = 0.05

# tau sweep: 50 skews about the balance, the keep rule and the fit window rule
SWEEP = tuple(sign * 1e-9 * 10.0 ** (-k / 4) for k in range(25) for sign in (1, -1))
KEEP = 0.02
# the fit window: the kept skews within half the request ramp of balance. A tenth of the ramp
# kept 6 points at the slow corner on mutex_1's extracted netlist, the least the fit takes; half
# kept 10 there, moved tau by 1.3% and left residuals under 2 ps at the three corners
SPAN = RAMP / 2
LEAST = 6
# the intercept is read off the fit at this distance from balance
INTERCEPT_AT = 1e-12

# second method: the latch nodes' starting difference, the span of the fit of its growth, V,
# and where the transient stops
DIFFERENCE = 4e-6
GROWTH = (1e-3, 50e-3)
LEVELS = tuple(GROWTH[0] * (GROWTH[1] / GROWTH[0]) ** (i / 8) for i in range(9))
REACH = 0.2
AGREE = 0.20

# energy: one side's request, grant and release, over a window that holds the cycle
ENERGY_WINDOW = 1.5e-9
# a skew that keeps the other request low through the energy window, ps
FAR = 1e6

# mismatch samples that the bench draws for itself where signoff draws none
SAMPLES = 30
# the sections that signoff takes the mismatch twin of, on .lib lines, and the seed's token
SECTION = re.compile(r"^(\s*\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_[a-z]+)(?:_mismatch)?\s*$", re.I | re.M)
SEED = re.compile(r"^(\s*\.option\b.*?\bseed\s*=\s*)\S+", re.I | re.M)

TRANSIENT = ("ska", "skb", "winner", "tres", "level", "handed")
OPERATING = ("vn1", "vn2")
GROWING = ("d0",) + tuple(f"c{i}" for i in range(len(LEVELS)))
ENERGY = ("energy", "g1", "g1end", "g2")

# the designer's study: latch widths, um, NMOS and PMOS, and the template's site and row
STUDY_NMOS = (0.30, 0.42, 0.64, 0.96)
STUDY_PMOS = (0.30, 0.42, 0.64)
SITE = 0.48
ROW = 3.78
# the template's largest width of one finger, um
FINGER = {"sg13_lv_nmos": 0.96, "sg13_lv_pmos": 1.24}


class MutexError(Exception):
    pass


class Undecided(MutexError):
    # a point with no grant or with both: the lower grant's highest level goes with it
    def __init__(self, message, level, both=False):
        super().__init__(message)
        self.level = level
        self.both = both


# balance

def bisect(decide, bracket=BRACKET, widenings=WIDENINGS, factor=WIDEN, resolution=RESOLUTION, centre=CENTRE):
    # the skew at which the winner changes: decide(skew) gives 1 or 2; both ends first, the
    # bracket widened while they agree, then halved until it is narrower than resolution.
    # The deck runs the same steps in ngspice's own arithmetic, which this replays
    low, high = centre - bracket, centre + bracket
    skews = []

    def ask(skew):
        skews.append(skew)
        winner = decide(skew)
        if winner not in (1, 2):
            raise MutexError(f"the winner at skew {skew * 1e15:.3f} fs reads {winner!r}")
        return winner

    at_low, at_high = ask(low), ask(high)
    widened = 0
    while at_low == at_high and widened < widenings:
        low, high = low * factor, high * factor
        at_low, at_high = ask(low), ask(high)
        widened += 1
    if at_low == at_high:
        raise MutexError(f"side {at_low} wins at both ends of the bracket {low * 1e12:g} to {high * 1e12:g} ps "
                         f"after {widened} widenings")
    while high - low >= resolution:
        middle = (low + high) / 2
        if ask(middle) == at_low:
            low = middle
        else:
            high = middle
    return Balance((low + high) / 2, low, high, at_low, at_high, tuple(skews))


@dataclass(frozen=True)
class Balance:
    skew: float
    low: float
    high: float
    below: int
    above: int
    skews: tuple

    @property
    def count(self):
        return len(self.skews)


def applied(point):
    # the skew that the deck gave its sources, from the two parts it substituted
    return (point["ska"] + point["skb"] * 1e-6) * 1e-12


def skew_parts(skew):
    # the parts that the deck computes from a skew, for the replay's check
    value = skew * 1e12
    whole = math.floor(value)
    return whole, (value - whole) * 1e6


def same_skew(point, skew):
    # ngspice substitutes each part with six digits, so the applied skew lies within half an
    # attosecond of the one the bisection computed
    return abs(applied(point) - skew) <= 2e-18


# the deck's log

def scan(log):
    # the tagged lines in order, read leniently, to replay the deck's own decisions
    found = []
    for line in log.splitlines():
        match = POINT.match(line)
        if match:
            words = match.group(2).split()
            try:
                found.append((int(match.group(1)), [float(word) for word in words]))
            except ValueError:
                raise MutexError(f"the log has an unreadable result line: {line.strip()}") from None
    return found


@dataclass(frozen=True)
class Plan:
    exclusion: tuple = EXCLUSION
    sweep: tuple = ()
    second: bool = False
    energy: bool = False
    step: float = STEP

    @property
    def fine(self):
        return self.step / FINE


def undecided(point, skew):
    if point["winner"] == 0:
        return Undecided(f"no grant within {WINDOW * 1e9:g} ns of the later request at skew "
                         f"{skew * 1e15:.3f} fs (the lower grant reached {point['level']:.1f}% of VDD)", point["level"])
    if point["winner"] == 3:
        return Undecided(f"both grants rose past half of VDD at skew {skew * 1e15:.3f} fs "
                         f"(the lower reached {point['level']:.1f}% of VDD)", point["level"], both=True)
    return MutexError(f"the winner at skew {skew * 1e15:.3f} fs reads {point['winner']!r}")


def ends_undecided(points):
    # the bracket's two ends, which the deck runs both before an undecided one stops it: both
    # grants high at either end is the measured outcome, else no grant at one end fails
    if len(points) < 2:
        raise MutexError(f"the log ends after {len(points)} points of the bisection")
    ends = [(point, skew) for point, skew in zip(points[:2], (CENTRE - BRACKET, CENTRE + BRACKET))]
    for point, skew in ends:
        if not same_skew(point, skew):
            raise MutexError(f"an end of the bracket ran skew {applied(point) * 1e15:.4f} fs where "
                             f"{skew * 1e15:.4f} fs was due")
    both = [(point, skew) for point, skew in ends if point["winner"] == 3]
    if both:
        return undecided(*max(both, key=lambda item: item[0]["level"]))
    for point, skew in ends:
        if point["winner"] not in (1, 2):
            return undecided(point, skew)
    return None


def probed(stopped, found, points, plan):
    # the exclusion skews that the deck ran about the bracket's centre after an undecided end:
    # both grants high at an end or past the limit in the probe is a measured overlap, else the
    # cell granted nobody and the run fails
    probe = points[2:]
    if any(len(words) != len(TRANSIENT) for _, words in found[2:]):
        raise MutexError(f"a probe point gives other than {len(TRANSIENT)} values")
    if len(probe) != len(plan.exclusion):
        raise MutexError(f"the probe after an undecided end of the bracket gives {len(probe)} points, "
                         f"not {len(plan.exclusion)}")
    for point, offset in zip(probe, plan.exclusion):
        if not same_skew(point, CENTRE + offset):
            raise MutexError(f"a probe point ran skew {applied(point) * 1e15:.4f} fs where "
                             f"{(CENTRE + offset) * 1e15:.4f} fs was due")
    level = max(point["level"] for point in probe)
    if stopped.both and stopped.level >= level:
        return stopped
    if level >= OVERLAP_LIMIT or stopped.both:
        return Undecided(f"{stopped}; the probe's exclusion skews about {CENTRE * 1e15:.3f} fs took the lower "
                         f"grant to {level:.1f}% of VDD", level, both=True)
    return stopped


def replay(found, plan=None):
    # the bisection that the deck ran, checked against bisect(); returns it and its count
    points = [dict(zip(TRANSIENT, words)) for _, words in found]
    if any(len(words) != len(TRANSIENT) for _, words in found[:2]):
        raise MutexError(f"an end of the bracket gives other than {len(TRANSIENT)} values")
    stopped = ends_undecided(points)
    if stopped is not None:
        raise probed(stopped, found, points, plan or Plan())
    position = 0

    def decide(skew):
        nonlocal position
        if position >= len(points):
            raise MutexError(f"the log ends after {position} points of the bisection")
        point = points[position]
        if len(found[position][1]) != len(TRANSIENT):
            raise MutexError(f"point {position} of the bisection gives {len(found[position][1])} values")
        if not same_skew(point, skew):
            raise MutexError(f"point {position} ran skew {applied(point) * 1e15:.4f} fs where the bisection "
                             f"was due at {skew * 1e15:.4f} fs")
        position += 1
        if point["winner"] not in (1, 2):
            raise undecided(point, skew)
        return int(point["winner"])

    return bisect(decide)


def expected(balance, plan):
    # every point of the deck in order, with its measures
    names = [TRANSIENT] * balance.count + [TRANSIENT] * len(plan.exclusion) + [TRANSIENT] * (2 * len(plan.sweep))
    if plan.energy:
        names.append(ENERGY)
    if plan.second:
        names += [OPERATING, GROWING]
    return list(enumerate(names))


@dataclass
class Point:
    skew: float
    offset: float
    winner: int
    tres: float
    level: float
    handed: bool = False


@dataclass
class Run:
    balance: Balance
    exclusion: list
    sweep: list
    second: dict = None
    energy: dict = None
    transients: int = 0
    cpu: float = 0.0
    step: float = STEP


def read(log, plan):
    # the whole log: the bisection replayed, then every point parsed strictly
    found = scan(log)
    try:
        balance = replay(found, plan)
    except MutexError as error:
        # a point whose section shows a failure says more than the bisection's complaint
        try:
            parse(log, [(tag, TRANSIENT) for tag, _ in found])
        except CharError as failure:
            raise MutexError(str(failure)) from None
        raise error
    # the deck quits at a point with no grant or with both, so name it before the count
    for tag, words in found[balance.count:balance.count + len(plan.exclusion) + 2 * len(plan.sweep)]:
        point = dict(zip(TRANSIENT, words))
        if len(words) == len(TRANSIENT) and point["winner"] not in (1, 2):
            raise undecided(point, applied(point))
    try:
        values = parse(log, expected(balance, plan))
    except CharError as error:
        raise MutexError(str(error)) from None
    run = Run(balance, [], [], step=plan.step)
    tag = balance.count

    def point(offset):
        nonlocal tag
        value = values[tag]
        skew = balance.skew + offset
        if not same_skew(value, skew):
            raise MutexError(f"point {tag} ran skew {applied(value) * 1e15:.4f} fs where "
                             f"{skew * 1e15:.4f} fs was due")
        tag += 1
        return Point(skew, offset, int(value["winner"]), value["tres"], value["level"], value["handed"] > 0.5)

    for offset in plan.exclusion:
        found_point = point(offset)
        if not found_point.handed:
            raise MutexError(f"exclusion at {offset * 1e15:+g} fs from balance: the grants were not both given "
                             "and released in turn")
        run.exclusion.append(found_point)
    for offset in plan.sweep:
        coarse, fine = point(offset), point(offset)
        run.sweep.append((coarse, fine))
    if plan.energy:
        run.energy = values[tag]
        tag += 1
    if plan.second:
        run.second = {**values[tag], **values[tag + 1]}
        tag += 2
    run.transients = tag - (1 if plan.second else 0)
    return run


# exclusion

def overlap(points):
    # the lower grant's highest level over the skews, % of VDD, and the skew that gave it
    if not points:
        raise MutexError("no exclusion point")
    worst = max(points, key=lambda point: point.level)
    return worst.level, worst.offset


def worst_sample(levels):
    # the greatest overlap over samples: (sample, level) pairs
    if not levels:
        raise MutexError("no sample")
    return max(levels, key=lambda pair: pair[1])


def exclusive(level, limit=OVERLAP_LIMIT):
    return level <= limit


# tau sweep

def kept(coarse, fine, share=KEEP):
    # a skew counts where its resolution time moves by less than share between the two steps
    if coarse.winner != fine.winner:
        return False
    return abs(fine.tres - coarse.tres) < share * abs(coarse.tres)


def window(points, span=SPAN, least=LEAST):
    # the kept points at or within span of balance, both signs together
    # the sweep's own skew at 10 ps reads a hair over it in floating point
    chosen = [point for point in points if abs(point.offset) <= span * (1 + 1e-9)]
    if len(chosen) < least:
        raise MutexError(f"no tau: {len(chosen)} kept points lie within {span * 1e12:g} ps of balance, "
                         f"fewer than {least}")
    return chosen


@dataclass(frozen=True)
class Fit:
    tau: float
    # the fitted times at INTERCEPT_AT below and above balance; the two sides reach their grants
    # through different paths and loads, so each side has its own line of one slope
    intercepts: tuple
    residual: float
    nearest: float
    farthest: float
    count: int

    @property
    def intercept(self):
        # the later side's
        return max(value for value in self.intercepts if value is not None)


def fit(points):
    # least-squares slope of resolution time against -ln|s - s0|, common to both signs of the
    # skew, each sign with its own offset; the times read off the lines at INTERCEPT_AT and the
    # RMS residual
    sides = {sign: [point for point in points if (point.offset > 0) == (sign > 0)] for sign in (-1, 1)}
    sums = []
    for sign, group in sides.items():
        xs = [-math.log(abs(point.offset)) for point in group]
        ys = [point.tres for point in group]
        if xs:
            mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
            sums.append((sign, xs, ys, mean_x, mean_y))
    sxx = sum((x - mean_x) ** 2 for _, xs, _, mean_x, _ in sums for x in xs)
    if len(points) < 2 or sxx <= 0:
        raise MutexError("the fit needs two distinct skews on one side of balance")
    slope = sum((x - mean_x) * (y - mean_y) for _, xs, ys, mean_x, mean_y in sums for x, y in zip(xs, ys)) / sxx
    offsets = {sign: mean_y - slope * mean_x for sign, _, _, mean_x, mean_y in sums}
    residual = math.sqrt(sum((y - offsets[sign] - slope * x) ** 2 for sign, xs, ys, _, _ in sums
                             for x, y in zip(xs, ys)) / len(points))
    at = {sign: offsets[sign] - slope * math.log(INTERCEPT_AT) if sign in offsets else None for sign in (-1, 1)}
    distances = [abs(point.offset) for point in points]
    return Fit(slope, (at[-1], at[1]), residual, min(distances), max(distances), len(points))


def tau_of(sweep, span=SPAN, least=LEAST, share=KEEP):
    survivors = [coarse for coarse, fine in sweep if kept(coarse, fine, share)]
    return fit(window(survivors, span, least)), len(survivors)


# second method

def growth(times, levels=LEVELS):
    # tau from the times at which the latch nodes' difference passes each level: the slope of
    # ln(level) against time
    if len(times) != len(levels):
        raise MutexError(f"{len(times)} crossing times for {len(levels)} levels")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MutexError("the latch nodes' difference does not grow through its levels in turn")
    xs, ys = list(times), [math.log(level) for level in levels]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    if not slope > 0:
        raise MutexError("the latch nodes' difference does not grow")
    return 1 / slope


def second_tau(values, supply):
    spread = abs(values["vn1"] - values["vn2"])
    if spread > 0.05 * supply or not 0.1 * supply < values["vn1"] < 0.9 * supply:
        raise MutexError(f"the operating point with both requests high is not metastable: n1 {values['vn1']:.4f} V, "
                         f"n2 {values['vn2']:.4f} V")
    if not values["d0"] < LEVELS[0]:
        raise MutexError(f"the latch nodes start {values['d0'] * 1e3:.3f} mV apart, not under {LEVELS[0] * 1e3:g} mV")
    return growth([values[f"c{i}"] for i in range(len(LEVELS))])


def agree(first, second, share=AGREE):
    return abs(first - second) <= share * second


# energy

def energy_of(values, supply):
    if not values["g1"] > 0.5 * supply:
        raise MutexError(f"the energy cycle's grant reached {values['g1']:.3f} V only")
    if not (values["g1end"] < LOW * supply and values["g2"] < LOW * supply):
        raise MutexError("the energy cycle did not end with both grants low")
    if not values["energy"] > 0:
        raise MutexError(f"the energy cycle drew {values['energy']:.4g} J")
    return values["energy"]


# subjects and decks

@dataclass(frozen=True)
class Subject:
    # a mutex on the bench: the netlist lines, the instance's nets and cell, its latch nodes and
    # its grants as expressions of the supply
    name: str
    netlist: str
    instance: str
    latch: tuple
    grants: tuple
    # capacitors on the instance's nets, F
    loads: tuple = ()


def loaded(subject, seed=0):
    # one grant at its load limit, so that the hand-over after its release falls into it: G1 in
    # the nominal run and in odd samples, G2 in even ones
    try:
        limits = describe(subject.name).loads
    except CircuitError:
        return subject
    grant = "G2" if seed and seed % 2 == 0 else "G1"
    if grant not in limits:
        return subject
    return replace(subject, loads=((grant, limits[grant] * 1e-12),))


def own(netlist, name=CELL):
    try:
        ports = ports_of(netlist, name)
    except (OSError, CharError) as error:
        raise MutexError(f"no netlist of {name}: {error}") from None
    if sorted(ports) != sorted(PORTS):
        raise MutexError(f"{netlist} gives {name} ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return Subject(name, f".include {Path(netlist).resolve()}", f"{' '.join(ports)} {name}",
                   ("xdut.n1", "xdut.n2"), ("v(G1)", "v(G2)"))


def schematic(cell, name):
    # the description's devices as instances of the kit's model subcircuits
    lines = [f".subckt {name} {' '.join(cell.pins)}"]
    for device in cell.devices:
        lines.append(f"X{device.name} {' '.join(device.nets)} {device.kind} w={device.w:.3f}u l={device.l:.3f}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_schematic(cell, folder):
    path = Path(folder) / f"{cell.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* written by {COMMAND}, schematic of {cell.name}\n" + schematic(cell, cell.name))
    return path


def kit(netlist=EXTRACTED / f"{NAND}.spice"):
    try:
        ports = ports_of(netlist, NAND)
    except (OSError, CharError) as error:
        raise MutexError(f"no netlist of {NAND}: {error}; run `signoff extract signoff/plmuller.toml {NAND}`") from None
    if sorted(ports) != ["A", "B", "VDD", "VSS", "Y"]:
        raise MutexError(f"{netlist} gives {NAND} ports {' '.join(ports)}")

    def gate(output, request, other):
        nets = {"Y": output, "A": request, "B": other, "VDD": "VDD", "VSS": "VSS"}
        return " ".join(nets[port] for port in ports)

    lines = [f".include {Path(netlist).resolve()}", f".subckt {KIT_MUTEX} R1 R2 N1 N2 VDD VSS",
             f"Xnand1 {gate('N1', 'R1', 'N2')} {NAND}", f"Xnand2 {gate('N2', 'R2', 'N1')} {NAND}", ".ends"]
    # a grant reads past half where its NAND output is below KIT_GRANT of the supply
    scale = 0.5 / KIT_GRANT
    return Subject(KIT_MUTEX, "\n".join(lines), f"R1 R2 n1 n2 VDD VSS {KIT_MUTEX}", ("n1", "n2"),
                   tuple(f"max({{supply}}-{scale:g}*v({node}),0)" for node in ("n1", "n2")))


def number(value):
    return repr(float(value))


def render(subject, corner, plan, header=None):
    root = kit_root()
    supply = corner.vdd
    return environment(BENCHES).get_template(TEMPLATE).render(
        cell=subject.name, corner=corner.name, header=Path(header).resolve() if header else None,
        models=root / MODELS, section=corner.section,
        temp=f"{corner.temp:g}", netlist=subject.netlist, instance=subject.instance, supply=f"{supply:g}",
        grant1=subject.grants[0], grant2=subject.grants[1], latch1=subject.latch[0], latch2=subject.latch[1],
        loads=[(net, number(value)) for net, value in subject.loads],
        half=f"{supply / 2:g}", low=f"{LOW * supply:g}", ramp=number(RAMP), start=number(START),
        hold=number(HOLD), window=number(WINDOW), step=f"{plan.step:g}", fine=f"{plan.fine:g}",
        below=number(CENTRE - BRACKET), above=number(CENTRE + BRACKET), centre=number(CENTRE),
        widenings=WIDENINGS, factor=WIDEN,
        resolution=number(RESOLUTION),
        exclusion=[number(offset) for offset in plan.exclusion], sweep=[number(offset) for offset in plan.sweep],
        second=plan.second, difference=number(DIFFERENCE), reach=f"{REACH:g}",
        levels=[number(level) for level in LEVELS], rest=f"{supply * 1e3:g}",
        energy=plan.energy, energy_window=number(ENERGY_WINDOW), far=f"{FAR:g}",
    )


def simulate(subject, corner, plan, folder, header=None, program="ngspice"):
    root = kit_root()
    text = render(subject, corner, plan, header)
    log, status, cpu = launch(text, folder, root, spiceinit(root), program, "mutex.sp")
    where = f"{subject.name} at {corner.name} in {folder}"
    try:
        run = read(log, plan)
    except Undecided as error:
        raise Undecided(f"{where}: {error}\n{tail(log)}", error.level, error.both) from None
    except MutexError as error:
        raise MutexError(f"{where}: {error}\n{tail(log)}") from None
    if status != 0:
        raise MutexError(f"{where}: ngspice exited with status {status}\n{tail(log)}")
    run.cpu = cpu
    return run


# results of one netlist at one corner

@dataclass
class Result:
    subject: str
    corner: object
    run: Run
    level: float = 0.0
    worst_offset: float = 0.0
    fit: Fit = None
    survivors: int = 0
    tau_second: float = None
    energy: float = None
    agreed: bool = False
    reason: str = ""
    # capacitors on the grants, F
    loads: tuple = ()

    @property
    def balance(self):
        return self.run.balance.skew


def judge(subject, corner, run):
    result = Result(subject, corner, run)
    result.level, result.worst_offset = overlap(run.exclusion)
    if run.second is not None:
        result.tau_second = second_tau(run.second, corner.vdd)
    if run.sweep:
        try:
            result.fit, result.survivors = tau_of(run.sweep)
        except MutexError as error:
            result.reason = str(error)
    if run.energy is not None:
        result.energy = energy_of(run.energy, corner.vdd)
    if result.fit and result.tau_second:
        result.agreed = agree(result.fit.tau, result.tau_second)
        if not result.agreed:
            result.reason = (f"no tau: the sweep gives {result.fit.tau * 1e12:.2f} ps and the second method "
                             f"{result.tau_second * 1e12:.2f} ps, more than {AGREE:.0%} apart")
    return result


def measure(subject, corner, plan, folder, header=None, program="ngspice"):
    result = judge(subject.name, corner, simulate(subject, corner, plan, folder, header, program))
    result.loads = subject.loads
    return result


# mismatch samples that the bench draws itself

def sample_header(text, seed):
    # the corner's header with the mismatch twin of each device section, as signoff's samples
    # take them, and a fixed seed in place of the seed's token only
    changed, count = SECTION.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    if not re.search(r"\bmos_[a-z]+_mismatch\b", changed):
        raise MutexError("the corner's header names no mos_ section")
    changed, seeds = SEED.subn(lambda match: f"{match.group(1)}{seed}", changed)
    if seeds == 0:
        changed += f"\n.option seed={seed}\n"
    return changed


def workers():
    return len(os.sched_getaffinity(0)) or 1


def samples(subject, corner, header_text, folder, count=SAMPLES, program="ngspice", limit=OVERLAP_LIMIT,
            pool_size=None):
    # balance and exclusion of count samples over a pool; stops at the first sample past the limit
    plan = Plan(step=SAMPLE_STEP)
    results = {}

    def one(seed):
        place = Path(folder) / f"sample_{seed:02d}"
        place.mkdir(parents=True, exist_ok=True)
        header = place / "header.spice"
        header.write_text(sample_header(header_text, seed))
        return seed, measure(loaded(subject, seed), corner, plan, place / "run", header, program)

    with ThreadPoolExecutor(max_workers=pool_size or workers()) as pool:
        futures = [pool.submit(one, seed) for seed in range(1, count + 1)]
        try:
            for future in futures:
                seed, result = future.result()
                results[seed] = result
                if not exclusive(result.level, limit):
                    pool.shutdown(cancel_futures=True)
                    break
        except MutexError:
            pool.shutdown(cancel_futures=True)
            raise
    return results


def spread(values):
    return min(values), max(values), statistics.pstdev(values)


# signoff's command bench

def figures(name, result):
    lines = [f"{name}_overlap_pct = {result.level:.4g}", f"{name}_balance_fs = {result.balance * 1e15:.4f}",
             f"{name}_step_ps = {result.run.step * 1e12:g}"]
    if result.tau_second is not None:
        lines.append(f"{name}_tau_second_ps = {result.tau_second * 1e12:.4f}")
    if result.fit is not None:
        if result.agreed:
            lines.append(f"{name}_tau_ps = {result.fit.tau * 1e12:.4f}")
        lines += [f"{name}_tau_sweep_ps = {result.fit.tau * 1e12:.4f}",
                  f"{name}_tau_intercept_ps = {result.fit.intercept * 1e12:.4f}",
                  *(f"{name}_tau_intercept_{side}_ps = {value * 1e12:.4f}"
                    for side, value in zip(("below", "above"), result.fit.intercepts) if value is not None),
                  f"{name}_tau_residual_ps = {result.fit.residual * 1e12:.4f}",
                  f"{name}_tau_window_near_fs = {result.fit.nearest * 1e15:.4g}",
                  f"{name}_tau_window_far_fs = {result.fit.farthest * 1e15:.4g}",
                  f"{name}_tau_points = {result.fit.count}"]
    return lines


def bench(name, program="ngspice"):
    # one run under signoff: a mismatch sample when SIGNOFF_SEED is set, else the nominal
    # netlist with its own samples at a corner that signoff draws none at; returns the printed
    # lines, the reasons to exit non-zero, and the counts
    started = time.process_time()
    try:
        header, netlist, folder, corner = from_signoff()
    except CharError as error:
        raise MutexError(str(error)) from None
    subject = own(netlist, name)
    try:
        return measure_bench(name, subject, header, folder, corner, program, started)
    except Undecided as error:
        # both grants high is a measured outcome, not a failed simulation: the level that the
        # lower grant reached is printed and fails the row on its figure. No grant at all
        # leaves no figure, so the run fails instead
        if error.both:
            print(f"mutex: {error}", file=sys.stderr)
            return [f"{name}_overlap_pct = {error.level:.4g}"], [], None, 1, time.process_time() - started
        return [], [str(error)], None, 1, time.process_time() - started


def measure_bench(name, subject, header, folder, corner, program, started):
    seeded = os.environ.get("SIGNOFF_SEED", "").strip()
    folder = Path(folder) / "mutex"
    reasons = []
    if seeded:
        try:
            seed = int(seeded)
        except ValueError:
            raise MutexError(f"SIGNOFF_SEED reads {seeded!r}, not a whole number") from None
        result = measure(loaded(subject, seed), corner, Plan(step=SAMPLE_STEP), folder / "run", header, program)
        lines = figures(name, result)
        count, cpu = result.run.transients, result.run.cpu
        return lines, reasons, count, 1, cpu + time.process_time() - started

    plan = Plan(sweep=SWEEP, second=True)
    result = measure(loaded(subject), corner, plan, folder / "nominal", header, program)
    lines = figures(name, result)
    if result.reason:
        reasons.append(result.reason)
    count, processes, cpu = result.run.transients, 1, result.run.cpu
    if corner.process != "tt":
        found = samples(subject, corner, Path(header).read_text(), folder / "samples", program=program)
        count += sum(each.run.transients for each in found.values())
        processes += len(found)
        cpu += sum(each.run.cpu for each in found.values())
        seed, level = worst_sample([(seed, each.level) for seed, each in found.items()])
        worst = max(result.level, level)
        lines[0] = f"{name}_overlap_pct = {worst:.4g}"
        least, greatest, sigma = spread([each.balance for each in found.values()])
        lines += [f"{name}_samples = {len(found)}", f"{name}_sample_step_ps = {SAMPLE_STEP * 1e12:g}",
                  f"{name}_balance_least_fs = {least * 1e15:.4f}",
                  f"{name}_balance_greatest_fs = {greatest * 1e15:.4f}",
                  f"{name}_balance_sigma_fs = {sigma * 1e15:.4f}"]
        if len(found) < SAMPLES:
            print(f"mutex: sample {seed} reached {level:.1f}% of VDD, past {OVERLAP_LIMIT:g}%, so the other samples "
                  "were not run", file=sys.stderr)
    return lines, reasons, count, processes, cpu + time.process_time() - started


# the hand check: tau from C over gm at the latch's metastable point

def hand(cell, corner, folder, program="ngspice"):
    # gm of the cross-coupled pair onto n1 and the capacitance on n1, from an operating point
    # with both requests high and the latch at its metastable point
    root = kit_root()
    text = environment(BENCHES).get_template(HAND_TEMPLATE).render(
        cell=cell.name, corner=corner.name, models=root / MODELS, section=corner.section, temp=f"{corner.temp:g}",
        netlist=schematic(cell, cell.name), supply=f"{corner.vdd:g}", half=f"{corner.vdd / 2:g}",
        devices=hand_devices(cell), capacitances=CAPACITANCES)
    log, status, _ = launch(text, folder, root, spiceinit(root), program, "hand.sp")
    if status != 0:
        raise MutexError(f"the hand check's operating point failed in {folder}\n{tail(log)}")
    return hand_tau(log, hand_devices(cell), corner.vdd)


def hand_devices(cell):
    # the pair that n2 drives onto n1 (a device below n1 in its NMOS stack counts), and every
    # device with a terminal on n1
    below = {device.s for device in cell.devices if device.d == "n1" and device.kind == "sg13_lv_nmos"}
    pair = [device for device in cell.devices if device.g == "n2" and device.d in {"n1"} | below]
    touching = [device for device in cell.devices if "n1" in (device.g, device.d, device.s)]
    return {"pair": pair, "touching": touching}


HAND_LINE = re.compile(r"^@hand (\S+) (\S+) (\S+)\s*$")
CAPACITANCES = ("cgg", "cdd", "css", "cjd", "cjs", "cgsol", "cgdol")


def node_capacitance(device, values):
    # the capacitance that n1 sees through one device: each terminal's own, with its overlaps,
    # and once more each overlap to a terminal on n2, which the two nodes' opposite swings double
    total = 0.0
    if device.g == "n1":
        total += values["cgg"] + values["cgsol"] + values["cgdol"]
        total += values["cgdol"] * (device.d == "n2") + values["cgsol"] * (device.s == "n2")
    if device.d == "n1":
        total += values["cdd"] + values["cjd"] + values["cgdol"] * (1 + (device.g == "n2"))
    if device.s == "n1":
        total += values["css"] + values["cjs"] + values["cgsol"] * (1 + (device.g == "n2"))
    return total


def hand_tau(log, devices, supply):
    found = {}
    for line in log.splitlines():
        match = HAND_LINE.match(line)
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise MutexError(f"the hand check's log reads {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MutexError(f"the hand check's log reads {line.strip()!r}")
            found[(match.group(1).lower(), match.group(2))] = value
    try:
        n1, n2 = found[("latch", "n1")], found[("latch", "n2")]
        gm = sum(found[(device.name.lower(), "gm")] for device in devices["pair"])
        capacitance = sum(node_capacitance(device, {name: found[(device.name.lower(), name)] for name in CAPACITANCES})
                          for device in devices["touching"])
    except KeyError as error:
        raise MutexError(f"the hand check's log lacks {' '.join(error.args[0])}") from None
    if abs(n1 - n2) > 0.01 * supply or not 0.1 * supply < n1 < 0.9 * supply:
        raise MutexError(f"the hand check's operating point is not metastable: n1 {n1:.4f} V, n2 {n2:.4f} V")
    if not gm > 0 or not capacitance > 0:
        raise MutexError(f"the hand check reads gm {gm:.4g} S and C {capacitance:.4g} F")
    return capacitance / gm, capacitance, gm


# the designer's study and the kit's figures

def latch_columns(nmos, pmos):
    # the latch's four gate columns, each NMOS and PMOS of one gate sharing a column, with a
    # column more for each finger past the template's widest one
    fingers = max(math.ceil(nmos / FINGER["sg13_lv_nmos"] - 1e-9), math.ceil(pmos / FINGER["sg13_lv_pmos"] - 1e-9))
    return 4 * fingers


def study_subjects(folder):
    found = []
    for nmos in STUDY_NMOS:
        for pmos in STUDY_PMOS:
            label = f"n{nmos:.2f}_p{pmos:.2f}"
            cell = mutex(CELL, (nmos, pmos), MUTEX_FILTER, MUTEX_BUFFER, MUTEX_OUTPUT).check()
            found.append(((nmos, pmos), own(write_schematic(cell, Path(folder) / "netlists" / label))))
    return found


def run_all(jobs, pool_size=None):
    # jobs: (key, subject, corner, plan, folder); returns key to result
    with ThreadPoolExecutor(max_workers=pool_size or workers()) as pool:
        futures = {key: pool.submit(measure, subject, corner, plan, folder)
                   for key, subject, corner, plan, folder in jobs}
        try:
            return {key: future.result() for key, future in futures.items()}
        except MutexError:
            pool.shutdown(cancel_futures=True)
            raise


def ps(value):
    return "-" if value is None else f"{value * 1e12:.2f}"


def fj(value):
    return "-" if value is None else f"{value * 1e15:.2f}"


def row(label, result):
    fit = result.fit
    return (label, result.corner.name, f"{result.balance * 1e15:.2f}", ps(fit.tau if fit else None),
            ps(result.tau_second), "yes" if result.agreed else "no", ps(fit.intercept if fit else None),
            ps(fit.residual if fit else None), str(fit.count if fit else 0), f"{result.level:.2f}", fj(result.energy))


HEADERS = ("netlist", "corner", "balance fs", "tau sweep ps", "tau second ps", "agree", "intercept at 1 ps",
           "residual ps", "fit points", "overlap %", "energy fJ")


def study(folder=BUILD / "study", pool_size=None):
    started = time.monotonic()
    plan = Plan(sweep=SWEEP, second=True, energy=True)
    jobs = []
    subjects = study_subjects(folder)
    every = corners()
    for (nmos, pmos), subject in subjects:
        for corner in every:
            place = Path(folder) / f"n{nmos:.2f}_p{pmos:.2f}" / corner.name
            jobs.append(((nmos, pmos, corner.name), subject, corner, plan, place))
    reference = kit()
    for corner in every:
        jobs.append((("kit", corner.name), reference, corner, plan, Path(folder) / "kit" / corner.name))
    results = run_all(jobs, pool_size)
    return results, time.monotonic() - started


def kit_figures(folder=BUILD / "kit", pool_size=None):
    # the kit's NAND mutex and mutex_1's extracted netlist, both with no load on the grants
    started = time.monotonic()
    plan = Plan(sweep=SWEEP, second=True, energy=True)
    subjects = {KIT_MUTEX: kit(), CELL: own(EXTRACTED / f"{CELL}.spice")}
    jobs = [((name, corner.name), subject, corner, plan, Path(folder) / name / corner.name)
            for name, subject in subjects.items() for corner in corners()]
    return run_all(jobs, pool_size), time.monotonic() - started


def areas():
    # mutex_1 from its LEF, the kit's mutex as two sg13g2_nand2_1 from the kit's LEF; um2
    from .sizing import KIT_LEF, SizingError, footprint
    own_lef = ROOT / "build" / "views" / "lef" / f"{CELL}.lef"
    try:
        return {CELL: footprint(own_lef, [CELL])[1], KIT_MUTEX: footprint(kit_root() / KIT_LEF, [NAND, NAND])[1]}
    except SizingError as error:
        raise MutexError(f"no area: {error}") from None


def totals(results):
    return (sum(result.run.transients for result in results), len(results),
            sum(result.run.cpu for result in results))


def method(count, processes, cpu, seconds):
    from .sizing import prose
    return prose(f"""
        Each netlist and corner ran in one ngspice process: the balance bisection, the 13
        exclusion skews, the 50 sweep skews at the step and at a tenth of it, the energy
        cycle and the second method, with every transient's largest step pinned at
        {STEP * 1e12:g} ps. The requests are straight ramps of {RAMP * 1e12:g} ps from both low.
        The resolution time runs from the later request's 50% point to the first grant's 50%
        point. A sweep skew is kept where its resolution time moves by less than {KEEP:.0%} at
        the tenth step, and the fit takes the kept skews within {SPAN * 1e12:g} ps of balance
        (half the ramp), one slope for both signs with a line each, and needs {LEAST}; its intercept is the
        fitted time at {INTERCEPT_AT * 1e12:g} ps from balance. The second method starts the
        latch nodes {DIFFERENCE * 1e6:g} uV apart about the operating point with both requests
        high and fits the growth of their difference from {GROWTH[0] * 1e3:g} to
        {GROWTH[1] * 1e3:g} mV. The two must agree within {AGREE:.0%}. The energy per grant is
        the energy drawn from VDD over one cycle of request 1 alone (request, grant, a hold of
        {HOLD * 1e12:g} ps, release) in a window of {ENERGY_WINDOW * 1e9:g} ns. The overlap is
        the lower grant's highest level over the exclusion skews, in % of VDD. The run took
        {count} transients in {processes} processes, {cpu / 60:.1f} CPU-minutes and
        {seconds / 60:.1f} minutes of wall time.
    """)


KIT_NOTE = f"""
    The kit's mutex is two cross-coupled {NAND} from the netlist that ``signoff extract``
    wrote, each request on input A above the other NAND's output on B. It has no filter, so
    its grants are taken where the NAND outputs fall through {KIT_GRANT:.0%} of VDD, below the
    latch's metastable level. Its overlap column is read on that scale, on which the level
    of both outputs together at the metastable point is zero, so it cannot be compared with
    mutex_1's.
"""


def product(result):
    # tau by the sweep times the energy per grant, fJ ps
    return result.fit.tau * result.energy * 1e27


def choice(results):
    # the description's latch against the least product of tau and energy at the typical corner
    typical = next(corner.name for corner in corners() if corner.process == "tt")
    points = {key[:2]: result for key, result in results.items()
              if key[0] != "kit" and key[2] == typical and result.fit and result.energy}
    if not points:
        raise MutexError("no point of the study has both a tau and an energy at the typical corner")
    best = min(points, key=lambda key: product(points[key]))
    chosen = tuple(MUTEX_LATCH)
    if chosen not in points:
        raise MutexError(f"the description's latch {chosen[0]:.2f}/{chosen[1]:.2f} is not a point of the study")
    return (f"At {typical} the least product of tau and energy per grant is "
            f"{product(points[best]):.0f} fJ ps, at {best[0]:.2f}/{best[1]:.2f} um. The circuit description "
            f"takes {chosen[0]:.2f}/{chosen[1]:.2f} um, whose product is {product(points[chosen]):.0f} fJ ps.")


def write_study(results, seconds, made_at, path=BUILD / "mutex_1.rst"):
    from ..report import table
    from .sizing import prose
    rows = []
    for key, result in sorted(results.items(), key=lambda item: (str(item[0][0]), item[0][1:])):
        if key[0] == "kit":
            rows.append(("kit", "-", "-", "-") + row(KIT_MUTEX, result)[1:])
            continue
        nmos, pmos, _ = key
        columns = latch_columns(nmos, pmos)
        rows.append((f"{nmos:.2f}", f"{pmos:.2f}", str(columns), f"{columns * SITE * ROW:.2f}")
                    + row(CELL, result)[1:])
    count, processes, cpu = totals(list(results.values()))
    text = "\n\n".join([
        f".. written by {COMMAND} --study",
        "mutex_1 latch sizing\n====================",
        prose(f"""
            The latch's NMOS and PMOS widths (um, L 0.13 um) were swept on the schematic netlist
            with the filter ({MUTEX_FILTER[0]:.2f}/{MUTEX_FILTER[1]:.2f}), the buffer
            ({MUTEX_BUFFER[0]:.2f}/{MUTEX_BUFFER[1]:.2f}) and the output inverter
            ({MUTEX_OUTPUT[0]:.2f}/{MUTEX_OUTPUT[1]:.2f}) of the circuit description, at the
            three corners, beside the kit's NAND mutex. The latch's area is estimated as its
            gate columns times the {SITE} um site and the {ROW} um row: four columns, each holding
            one NMOS and one PMOS that share a gate, and four more for each finger that a width
            past the template's band ({FINGER['sg13_lv_nmos']} um NMOS, {FINGER['sg13_lv_pmos']} um
            PMOS) needs. It is not drawn. Every figure was made at commit {made_at}.
        """),
        method(count, processes, cpu, seconds),
        prose(KIT_NOTE),
        table(("latch N um", "latch P um", "latch columns", "latch area um2") + HEADERS[1:], rows),
        prose(choice(results)),
    ]) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path.relative_to(ROOT)}: {count} transients in {processes} ngspice processes, "
          f"{cpu:.0f} s of CPU, {seconds:.0f} s")
    return 0


def tau_file(results, made_at):
    # mutex_1's figures at each corner, which its datasheet reads
    own = {corner: result for (name, corner), result in results.items() if name == CELL}
    loads = {result.loads for result in own.values()}
    if len(loads) != 1:
        raise MutexError(f"the corners of {CELL} ran with different loads on the grants")
    shown = ", ".join(f"{grant} = {load * 1e15:.6g}" for grant, load in loads.pop())
    lines = [f"# written by {COMMAND} --kit", f'command = "{COMMAND} --kit"', f'commit = "{made_at}"',
             f"grant_loads_ff = {{{shown}}}"]
    for corner in corners():
        result = own.get(corner.name)
        if result is None or result.fit is None or result.tau_second is None:
            raise MutexError(f"{CELL} has no tau at {corner.name}")
        fit = result.fit
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f"step_ps = {result.run.step * 1e12:g}",
                  f"balance_fs = {result.balance * 1e15:.4f}", f"tau_sweep_ps = {fit.tau * 1e12:.4f}",
                  f"tau_second_ps = {result.tau_second * 1e12:.4f}", f"agree = {'true' if result.agreed else 'false'}",
                  f"points = {fit.count}", f"residual_ps = {fit.residual * 1e12:.4f}",
                  f"intercept_ps = {fit.intercept * 1e12:.4f}"]
    return "\n".join(lines) + "\n"


def write_kit(results, seconds, made_at, path=BUILD / "kit.rst"):
    from ..report import table
    from .sizing import prose
    area = areas()
    rows = [row(name, result) + (f"{area[name]:.2f}",)
            for (name, _), result in sorted(results.items(), key=lambda item: (item[0][1], item[0][0] != CELL))]
    count, processes, cpu = totals(list(results.values()))
    text = "\n\n".join([
        f".. written by {COMMAND} --kit",
        "mutex_1 against the kit's NAND mutex\n====================================",
        prose(f"""
            mutex_1 on the netlist that ``signoff extract`` wrote from its layout, beside the
            kit's mutex, both with no load on the grants (signoff's exclusion bench loads one
            grant of mutex_1 with its load limit). Every figure was made at commit {made_at}.
        """),
        prose(KIT_NOTE),
        method(count, processes, cpu, seconds),
        table(HEADERS + ("area um2",), rows),
    ]) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    path.with_suffix(".toml").write_text(tau_file(results, made_at))
    print(text)
    print(f"wrote {path.relative_to(ROOT)} and {path.with_suffix('.toml').relative_to(ROOT)}: {count} transients in "
          f"{processes} ngspice processes, {cpu:.0f} s of CPU, {seconds:.0f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="balance skew, exclusion and tau of the mutex")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--bench", metavar="CELL", help="run as signoff's command bench for one cell")
    mode.add_argument("--study", action="store_true", help="the latch sizing grid on the schematic at three corners")
    mode.add_argument("--kit", action="store_true", help="mutex_1 extracted against the kit's NAND mutex at three corners")
    parser.add_argument("--workers", type=int,
                        help="ngspice processes at once (default: the cores this process may use)")
    args = parser.parse_args(argv)
    try:
        if args.bench:
            lines, reasons, count, processes, cpu = bench(args.bench)
            for line in lines:
                print(line)
            counted = "an undecided point stopped the run" if count is None else f"{count} transients"
            print(f"{COMMAND} --bench {args.bench}: {counted} in {processes} ngspice processes, "
                  f"{cpu:.1f} s of CPU", file=sys.stderr)
            for reason in reasons:
                print(f"mutex: {reason}", file=sys.stderr)
            return 1 if reasons else 0
        made_at = commit()
        if args.study:
            return write_study(*study(pool_size=args.workers), made_at)
        return write_kit(*kit_figures(pool_size=args.workers), made_at)
    except (MutexError, CharError, CircuitError, ReportError) as error:
        print(f"mutex stopped: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
