import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from . import BUILD, TYPICAL, environment
from .libread import read, word
from ..char.corners import MODELS, CharError, Corner, corner as find_corner, kit_root, spiceinit
from ..char.deck import ports_of as subcircuit_ports, pwl, si
from ..char.ngspice import launch
from ..circuits import CircuitError, cell as describe
from ..circuits.function import Expression, function_of

BENCHES = Path(__file__).resolve().parents[2] / "benches"
BENCH = "cycle.sp.j2"
DECK = "cycle.sp"
LOG = "ngspice.log"

# the datasheet's point, s and F; a grid point of every table
SLEW = 0.0966e-9
LOAD = 0.0234e-12

# a straight ramp whose 20%-80% time is the slew takes slew / 0.6 for the full swing
SLEW_SHARE = 0.6

# the handshake as the input that moves, from both inputs low: the first input leads on the way
# up and down, then the second (A rise, B rise, A fall, B fall, B rise, A rise, B fall, A fall)
WALK = (0, 1, 0, 1, 1, 0, 1, 0)

# the starting state is held this long, and its static current averaged over the second half
QUIET = 1e-9

# the cycle runs once unmeasured before the measured pass, so that a floating stack node holds
# the level the handshake leaves it at, as the characteriser's edges are entered: from the
# operating point, c2asym_1's first lone A rise drew 0.73 fJ more than its Liberty figure at typ
LEAD_PASSES = 1

# each event has 4 ns from the start of its ramp: at the slow corner the output is within 0.1%
# of its rail 1.2 ns after the ramp starts, and doubling the window moves no event's energy by
# more than 0.04 fJ at any corner
WINDOW = 4e-9
# largest time step: 1 ps instead moves no event's energy by more than 0.01 fJ at the typical
# corner
STEP = 5e-12
# the output must end each window this close to its rail, as a share of the supply
SETTLE_SHARE = 0.01

# each event must agree with the Liberty within a share of the larger magnitude of its own
# energy, the load's C VDD^2 left out of a rise, or within the floor where that is wider, and the
# cycle total within its own share. the floor is for the lone edges, whose small figures hang on
# the level that the edge before left a floating stack node at: with every characterised edge
# entered as in a handshake, c2_1's lone edges agreed within 0.06 fJ at three corners. the load
# is left out because it is most of a rise: at 10% of the whole, a doubled or swapped rise
# energy of c2_1 passed at typ.
EVENT_SHARE = 0.10
EVENT_FLOOR = 0.1  # fJ
TOTAL_SHARE = 0.05

# ngspice reports a failed measurement or an error and still exits 0
FAILURES = re.compile(r"failed|error", re.I)
FJ = 1e15

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class HandCheckError(Exception):
    pass


@dataclass(frozen=True)
class Event:
    number: int
    pin: str
    edge: str
    # input levels and stored level before the edge, stored level after
    vector: tuple
    before: int
    after: int
    start: float
    end: float
    # every output's level before the edge and its voltage at the end of the window
    levels: dict
    rails: dict
    # (output, edge) of each output that the edge moves
    moves: tuple

    @property
    def action(self):
        # the output's edge where there is one output, else each moving output and its edge
        if not self.moves:
            return "hold"
        if len(self.rails) == 1:
            return self.moves[0][1]
        return ", ".join(f"{output} {edge}" for output, edge in self.moves)

    @property
    def shown(self):
        if len(self.rails) == 1:
            return f"{next(iter(self.rails))} {self.action}"
        return self.action


ENVIRONMENT = environment(BENCHES, si=si, pwl=pwl)


def events_of(description, vdd):
    name = description.name
    data = [pin for pin in description.inputs if pin not in description.resets]
    if len(data) != 2:
        raise HandCheckError(f"{name}: the handshake cycle takes cells of two data inputs")
    try:
        function = function_of(description)
        held = function.idle()
        moving = [description.inputs.index(pin) for pin in data]
        vector = tuple(held.get(pin, 0) for pin in description.inputs)
        # the cycle starts from a settled state with both data inputs and every output low; where
        # the inputs keep the stored level (mutex_1's IW), no output tells its levels apart
        states = [state for settled, state in function.settled() if settled == vector]
        if not states or any(any(function.levels(vector, state)) for state in states):
            raise HandCheckError(f"{name}: both inputs low do not clear the outputs, "
                                 f"where the handshake cycle starts")
        state = states[0]
        found = []
        for number, k in enumerate(WALK, 1):
            event = function.event(vector, moving[k], state)
            edge = "rise" if vector[event.pin] == 0 else "fall"
            start = QUIET + (LEAD_PASSES * len(WALK) + number - 1) * WINDOW
            levels = dict(zip(function.outputs, function.levels(vector, state)))
            rails = {output: level * vdd
                     for output, level in zip(function.outputs, function.levels(event.moved, event.after))}
            found.append(Event(number, description.inputs[event.pin], edge, vector, state, event.after,
                               start, start + WINDOW, levels, rails, tuple(function.moves(event))))
            vector, state = event.moved, event.after
    except CircuitError as error:
        raise HandCheckError(str(error)) from None
    for output in function.outputs:
        if {edge for event in found for moved, edge in event.moves if moved == output} != {"rise", "fall"}:
            raise HandCheckError(f"{name}: the handshake cycle does not move {output} both ways")
    return found


def lead(events):
    # the unmeasured passes before the measured one, the same edges a whole cycle earlier each
    span = len(events) * WINDOW
    return [replace(event, start=event.start - k * span, end=event.end - k * span)
            for k in range(LEAD_PASSES, 0, -1) for event in events]


def waves(inputs, events, vdd):
    ramp = SLEW / SLEW_SHARE
    shapes = {pin: [(0.0, level * vdd)] for pin, level in zip(inputs, events[0].vector)}
    for event in events:
        first, last = (0.0, vdd) if event.edge == "rise" else (vdd, 0.0)
        shapes[event.pin] += [(event.start, first), (event.start + ramp, last)]
    return shapes


def unit(text, what, base):
    # a Liberty unit such as "1ns", as a multiple of the SI unit base
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]*?)" + base + r"\s*", text, re.I)
    if not match or match.group(2).lower() not in PREFIXES:
        raise HandCheckError(f"the {what} {text!r} is not understood")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def truth(expression, levels):
    # a Liberty boolean expression of !, & and |, with parentheses, at the given levels
    try:
        return Expression(expression, tuple(levels), "the condition").value(levels)
    except CircuitError as error:
        raise HandCheckError(str(error)) from None


class Library:
    def __init__(self, path, name):
        self.path = Path(path)
        self.library = read(self.path, HandCheckError)
        cells = [group for group in self.library.get_groups("cell") if word(group.args[0]) == name]
        if len(cells) != 1:
            raise HandCheckError(f"{path} holds {len(cells)} cells named {name}")
        self.cell = cells[0]
        self.name = name

        # energy is in the load unit times the voltage unit squared
        load = self.attribute("capacitive_load_unit")
        if not isinstance(load, list) or len(load) != 2:
            raise HandCheckError(f"{path}: the capacitive_load_unit {load!r} is not understood")
        self.farad = unit(f"{load[0]}{word(load[1])}", "capacitive_load_unit", "f")
        self.volt = unit(word(self.attribute("voltage_unit")), "voltage_unit", "v")
        self.second = unit(word(self.attribute("time_unit")), "time_unit", "s")
        self.joule = self.farad * self.volt ** 2
        try:
            self.vdd = float(word(self.attribute("nom_voltage"))) * self.volt
        except ValueError:
            raise HandCheckError(f"{path}: nom_voltage is not a number") from None

    def attribute(self, name):
        value = self.library.get(name)
        if value is None:
            raise HandCheckError(f"{self.path}: the library has no {name}")
        return value

    def pin(self, name):
        pins = [group for group in self.cell.get_groups("pin") if word(group.args[0]) == name]
        if len(pins) != 1:
            raise HandCheckError(f"{self.path}: {self.name} has {len(pins)} pins named {name}")
        return pins[0]

    def power(self, pin, levels, related=None):
        # the one internal_power group of pin, towards related or passive, whose when holds
        found = []
        for group in self.pin(pin).get_groups("internal_power"):
            pins = word(group.get("related_pin") or "").split()
            if (related in pins) if related else not pins:
                when = group.get("when")
                if when is None or truth(word(when), levels):
                    found.append(group)
        if len(found) != 1:
            state = "&".join(("" if level else "!") + name for name, level in levels.items())
            towards = f" related to {related}" if related else " without a related pin"
            raise HandCheckError(f"{self.path}: pin {pin} has {len(found)} internal_power groups"
                                 f"{towards} that hold when {state}")
        return found[0]

    def index(self, table, name, scale, value, shown):
        words = table.get(name)
        if words is None:
            raise HandCheckError(f"{self.path}: a {table.group_name} table has no {name}")
        try:
            points = [float(v) * scale for v in ",".join(word(v) for v in words).split(",")]
        except ValueError:
            raise HandCheckError(f"{self.path}: a {table.group_name} {name} holds a word that is "
                                 f"not a number") from None
        for k, point in enumerate(points):
            if math.isclose(point, value, rel_tol=1e-6):
                return k, len(points)
        raise HandCheckError(f"{self.path}: a {table.group_name} table has no {shown} point")

    def energy(self, group, kind, slew, load=None):
        # one value of a rise_power or fall_power table, J; load None for a passive table
        tables = group.get_groups(kind)
        if len(tables) != 1:
            raise HandCheckError(f"{self.path}: an internal_power group has {len(tables)} {kind} tables")
        table = tables[0]
        try:
            rows = [[float(v) for v in word(row).split(",")] for row in table.get("values") or []]
        except ValueError:
            raise HandCheckError(f"{self.path}: a {kind} table holds a value that is not a number") from None
        i, count_1 = self.index(table, "index_1", self.second, slew, f"{slew * 1e9:g} ns")
        if load is None:
            shape, place = (1, count_1), (0, i)
        else:
            j, count_2 = self.index(table, "index_2", self.farad, load, f"{load * 1e12:g} pF")
            shape, place = (count_1, count_2), (i, j)
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            raise HandCheckError(f"{self.path}: a {kind} table is not {shape[0]} by {shape[1]}")
        return rows[place[0]][place[1]] * self.joule


def figure(library, description, event, vdd):
    # the Liberty's energy for one event, J, and where it was read: a lone edge's from the
    # input's own power, a moving one's from each output that it moves, with C VDD^2 for each rise
    levels = {name: level for name, level in zip(description.inputs, event.vector) if name != event.pin}
    levels.update(event.levels)
    if not event.moves:
        group = library.power(event.pin, levels)
        kind = f"{event.edge}_power"
        when = word(group.get("when") or "")
        return library.energy(group, kind, SLEW), f"{event.pin} {kind} {when}".strip()
    energy = 0.0
    sources = []
    for output, edge in event.moves:
        group = library.power(output, levels, related=event.pin)
        kind = f"{edge}_power"
        energy += library.energy(group, kind, SLEW, LOAD)
        sources.append(f"{output} {kind}")
        if edge == "rise":
            energy += LOAD * vdd ** 2
    rises = sum(edge == "rise" for _, edge in event.moves)
    plus = ", plus C VDD^2" if rises == 1 else f", plus {rises} C VDD^2" if rises else ""
    return energy, f"{' and '.join(sources)} related to {event.pin}{plus}"


def corner_of(corner):
    if isinstance(corner, Corner):
        return corner
    try:
        return find_corner(corner or TYPICAL)
    except CharError as error:
        raise HandCheckError(str(error)) from None


def liberty_figures(liberty_path, description, corner):
    # the events of the cycle and the Liberty's figure for each, J
    library = Library(liberty_path, description.name)
    if not math.isclose(library.vdd, corner.vdd, rel_tol=1e-6):
        raise HandCheckError(f"{liberty_path} is for {library.vdd:g} V, the corner {corner.name} "
                             f"for {corner.vdd:g} V")
    events = events_of(description, corner.vdd)
    return events, [figure(library, description, event, corner.vdd) for event in events]


def ports_of(netlist, name):
    try:
        return subcircuit_ports(netlist, name)
    except OSError as error:
        raise HandCheckError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    except CharError as error:
        raise HandCheckError(str(error)) from None


def render(description, corner, netlist, ports, events, models):
    return ENVIRONMENT.get_template(BENCH).render(
        cell=description.name, corner=corner, models=models, netlist=Path(netlist).resolve(),
        ports=ports, outputs=description.outputs, load=LOAD, slew_ns=f"{SLEW * 1e9:g}",
        load_pf=f"{LOAD * 1e12:g}", waves=waves(description.inputs, lead(events) + events, corner.vdd),
        step=STEP, stop=events[-1].end + 0.1e-9, quiet=(QUIET / 2, QUIET), events=events,
        margin=SETTLE_SHARE * corner.vdd,
    )


def simulate(text, folder, kit, program="ngspice"):
    try:
        log, status, _ = launch(text, folder, kit, spiceinit(kit), program, DECK)
    except CharError as error:
        raise HandCheckError(str(error)) from None
    if status != 0:
        lines = [line.strip() for line in log.splitlines() if line.strip()] or ["no output"]
        reason = next((line for line in lines if FAILURES.search(line)), lines[-1])
        raise HandCheckError(f"ngspice stopped with status {status} in {folder}: {reason}")
    return log


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise HandCheckError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise HandCheckError(f"{what} reads {text!r}")
    return value


def parse(text, events, vdd):
    # the static current and each event's supply charge, signed as ngspice gives them
    bad = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if bad:
        raise HandCheckError(f"ngspice reports: {bad[0]}")
    static = None
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["@static"] and len(words) == 2:
            static = number(words[1], "the static current")
        elif words[:1] == ["@event"] and len(words) == 3 + len(events[0].rails):
            found[words[1]] = words[2:]
    if static is None:
        raise HandCheckError("the log gives no static current")
    if not static < 0:
        raise HandCheckError(f"the supply gives {-static:.4g} A in the starting state")
    if sorted(found) != sorted(str(event.number) for event in events):
        raise HandCheckError(f"the log gives events {' '.join(sorted(found)) or 'none'}, "
                             f"not 1 to {len(events)}")
    charges = []
    for event in events:
        charge, *finals = found[str(event.number)]
        charges.append(number(charge, f"the charge of event {event.number}"))
        for (output, rail), final in zip(event.rails.items(), finals):
            shown = "the output" if len(event.rails) == 1 else output
            final = number(final, f"{shown} at the end of event {event.number}")
            if abs(final - rail) > SETTLE_SHARE * vdd:
                raise HandCheckError(f"{shown} is at {final:.4f} V at the end of event {event.number}, "
                                     f"not within {SETTLE_SHARE:.0%} of {rail:.3f} V")
    return static, charges


def allowed(simulated, liberty, load=0.0):
    return max(EVENT_SHARE * max(abs(simulated - load), abs(liberty - load)), EVENT_FLOOR)


def compare(rows):
    # rows in fJ; every event within its limit and the cycle total within its share
    misses = []
    for row in rows:
        if abs(row["simulated"] - row["liberty"]) > allowed(row["simulated"], row["liberty"], row["load"]):
            misses.append(f"event {row['event']} ({row['pin']} {row['edge']}, {row['moves']}) "
                          f"simulates {row['simulated']:.3f} fJ, the Liberty gives {row['liberty']:.3f} fJ")
    simulated = sum(row["simulated"] for row in rows)
    liberty = sum(row["liberty"] for row in rows)
    if abs(simulated - liberty) > TOTAL_SHARE * max(abs(simulated), abs(liberty)):
        misses.append(f"the cycle simulates {simulated:.3f} fJ, the Liberty gives {liberty:.3f} fJ")
    if misses:
        raise HandCheckError("; ".join(misses))
    return {"simulated": simulated, "liberty": liberty}


def cycle_check(cell_name, liberty_path, netlist, corner=None, folder=None, program="ngspice"):
    corner = corner_of(corner)
    where = f"{cell_name} at {corner.name}"
    try:
        description = describe(cell_name)
    except CircuitError as error:
        raise HandCheckError(str(error)) from None
    folder = Path(folder) if folder else BUILD / "handcheck" / cell_name / corner.name

    # the Liberty is read before anything is simulated
    events, figures = liberty_figures(liberty_path, description, corner)

    ports = ports_of(netlist, cell_name)
    if sorted(ports) != sorted(description.pins):
        raise HandCheckError(f"{netlist} has ports {' '.join(ports)}, the description "
                             f"{' '.join(description.pins)}")
    try:
        kit = kit_root()
    except CharError as error:
        raise HandCheckError(str(error)) from None
    text = render(description, corner, netlist, ports, events, kit / MODELS)
    try:
        static, charges = parse(simulate(text, folder, kit, program), events, corner.vdd)
    except HandCheckError as error:
        raise HandCheckError(f"{where}: {error}") from None

    # supply energy of each window less the starting state's leakage over it
    leakage = -corner.vdd * static
    rows = []
    for event, charge, (energy, source) in zip(events, charges, figures):
        simulated = -corner.vdd * charge - leakage * WINDOW
        load = LOAD * corner.vdd ** 2 * sum(edge == "rise" for _, edge in event.moves)
        rows.append({"event": event.number, "pin": event.pin, "edge": event.edge, "output": event.action,
                     "moves": event.shown, "transitions": len(event.moves),
                     "simulated": simulated * FJ, "liberty": energy * FJ, "load": load * FJ, "source": source})
    try:
        total = compare(rows)
    except HandCheckError as error:
        raise HandCheckError(f"{where}: {error}") from None
    return {"cell": cell_name, "outputs": description.outputs, "corner": corner.name, "slew": SLEW, "load": LOAD,
            "window": WINDOW,
            "leakage": leakage, "rows": rows, "total": total}


def table(result):
    outputs = result["outputs"]
    heading = outputs[0] if len(outputs) == 1 else "outputs"
    width = max([4, len(heading)] + [len(row["output"]) for row in result["rows"]])
    lines = [f"{result['cell']} at {result['corner']}, {result['slew'] * 1e9:g} ns, "
             f"{result['load'] * 1e12:g} pF, leakage {result['leakage'] * 1e12:.1f} pW",
             f"{'event':>5}  {'pin':<3}  {'edge':<4}  {heading:<{width}}  {'sim fJ':>8}  {'lib fJ':>8}  Liberty figure"]
    for row in result["rows"]:
        lines.append(f"{row['event']:>5}  {row['pin']:<3}  {row['edge']:<4}  {row['output']:<{width}}  "
                     f"{row['simulated']:>8.3f}  {row['liberty']:>8.3f}  {row['source']}")
    total = result["total"]
    lines.append(f"{'cycle':>5}  {'':<3}  {'':<4}  {'':<{width}}  {total['simulated']:>8.3f}  "
                 f"{total['liberty']:>8.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plmuller.views.handcheck")
    parser.add_argument("cell")
    parser.add_argument("--corner", default=TYPICAL)
    args = parser.parse_args(argv)
    liberty = BUILD / "views" / "lib" / args.corner / f"{args.cell}.lib"
    netlist = BUILD / "extracted" / f"{args.cell}.spice"
    try:
        result = cycle_check(args.cell, liberty, netlist, args.corner)
    except HandCheckError as error:
        print(error, file=sys.stderr)
        return 1
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
