from dataclasses import dataclass, field

from . import grid
from .corners import CharError
from ..circuits.function import function_of

NS = 1e-9
PF = 1e-12

# leakage: each state is held this long, so that floating stack nodes reach their level, and
# its current is read over the last two tenths
HOLD = 1e-3
HOLD_STEP = 10e-6
LEAK_LOAD = grid.LOADS[0]

MEASURES = {
    "arc": ("delay", "slew", "qvdd", "qin", "vbefore", "vafter", "inslew"),
    "lone": ("qvdd", "qin", "vbefore", "vafter", "inslew"),
    "leakage": ("ifirst", "isecond", "vafter"),
    "calibration": ("settle", "slew", "vbefore", "vafter"),
}


@dataclass
class Point:
    # output: the output whose delay and slew an arc or calibration point measures, the first
    # output otherwise; levels: every output's level before and after the edge, each output
    # loaded by load; before and after: the stored level
    kind: str
    tag: int
    key: tuple
    waves: dict
    load: float
    output: str
    slew: float = 0.0
    pin: str = ""
    edge: str = ""
    out_edge: str = ""
    tedge: float = 0.0
    tstop: float = 0.0
    tmax: float = 0.0
    before: int = 0
    after: int = 0
    # input levels just before the edge
    vector: tuple = ()
    levels: dict = field(default_factory=dict)

    @property
    def others(self):
        return [name for name in self.levels if name != self.output]

    @property
    def measures(self):
        # an output other than the point's own is read at its rails under names of its own
        if self.kind == "leakage":
            return (MEASURES[self.kind] + tuple(f"iin_{pin.lower()}_" for pin in self.waves)
                    + tuple(f"vafter_{name.lower()}_" for name in self.others))
        return MEASURES[self.kind] + tuple(f"{which}_{name.lower()}_" for name in self.others
                                           for which in ("vbefore", "vafter"))


@dataclass
class Run:
    name: str
    kind: str
    points: list = field(default_factory=list)
    # what the results hang on: an arc, a lone edge or nothing
    subject: object = None
    index_1: tuple = ()
    index_2: tuple = ()


def loaded(function, outputs):
    # the outputs that a run loads: every output of the function, given as a tuple or one name
    found = (outputs,) if isinstance(outputs, str) else tuple(outputs)
    if sorted(found) != sorted(function.outputs):
        raise CharError(f"{function.name}: the run loads {' '.join(found)}, the function gives outputs "
                        f"{' '.join(function.outputs)}")
    return found


def output_levels(function, outputs, event):
    # each output's level before an input edge and after it
    return {name: (function.level(name, event.vector, event.before), function.level(name, event.moved, event.after))
            for name in outputs}


def waves(inputs, vector, walk, vdd, gap, gaps=None):
    # piecewise-linear levels of every input: the start vector, then one edge per walk step,
    # each followed by its own gap where gaps are given
    levels = dict(zip(inputs, vector))
    shapes = {pin: [(0.0, levels[pin] * vdd)] for pin in inputs}
    rise = grid.ramp(grid.SETUP_SLEW) * NS
    t = grid.FIRST_EDGE * NS
    for k, pin in enumerate(walk):
        shapes[pin] += [(t, levels[pin] * vdd), (t + rise, (1 - levels[pin]) * vdd)]
        levels[pin] = 1 - levels[pin]
        t += gaps[k] if gaps else gap
    return shapes, levels, t


def walk_gaps(function, first, state, walk, moving, still):
    # a set-up edge that moves an output waits for it to settle at the load; one that leaves
    # every output alone waits only for the inner nodes, as at the least load. an output can
    # move while the node keeps its level (mutex_1's G2 as R2 falls with R1 low)
    vector = tuple(first)
    gaps = []
    for pin in walk:
        event = function.event(vector, function.inputs.index(pin), state)
        gaps.append(moving if function.moves(event) else still)
        vector, state = event.moved, event.after
    return gaps


def edge_point(kind, function, tag, key, start, pin, slew, load, vdd, outputs, settle, tmax, out_edge="",
               still=None, output=None):
    # one edge of pin from a settled state, entered by an edge from a forcing vector as in a
    # handshake. a state held from the start instead leaves a floating stack node (c2_1's q1) at
    # its leakage level, which moved a lone edge's energy by 0.33 fJ at the fast corner. output
    # names the measured output where out_edge is given
    outputs = loaded(function, outputs)
    vector, state = start
    (first, first_state), walk = function.path(vector, state, entered=True)
    setup = grid.ramp(grid.SETUP_SLEW)
    gap = (setup + settle) * NS
    gaps = walk_gaps(function, first, first_state, walk, gap, (setup + (settle if still is None else still)) * NS)
    shapes, levels, tedge = waves(function.inputs, first, walk, vdd, gap, gaps)
    if tuple(levels[name] for name in function.inputs) != tuple(vector):
        raise CharError(f"{function.name}: the walk to {vector} ends elsewhere")
    level = levels[pin]
    shapes[pin] = shapes[pin] + [(tedge, level * vdd), (tedge + grid.ramp(slew) * NS, (1 - level) * vdd)]
    event = function.event(vector, function.inputs.index(pin), state)
    rails = output_levels(function, outputs, event)
    output = output or outputs[0]
    if out_edge and rails[output][1] != int(out_edge == "rise"):
        raise CharError(f"{function.name}: {pin} from {vector} does not move {output} to {out_edge}")
    if not out_edge and any(before != after for before, after in rails.values()):
        raise CharError(f"{function.name}: {pin} from {vector} moves an output")
    return Point(
        kind=kind, tag=tag, key=key, waves=shapes, load=load * PF, output=output, slew=slew * NS,
        pin=pin, edge="rise" if level == 0 else "fall", out_edge=out_edge,
        tedge=tedge, tstop=tedge + (grid.ramp(slew) + settle) * NS, tmax=tmax * NS,
        before=state, after=event.after, vector=tuple(vector), levels=rails,
    )


def calibration_run(function, outputs, corner):
    # each edge of each output, through the first arc that gives it
    outputs = loaded(function, outputs)
    run = Run("calibration", "calibration")
    chosen = {}
    for arc in function.arcs():
        chosen.setdefault((arc.output_pin, arc.output), arc)
    tag = 0
    for output in outputs:
        for out_edge in ("rise", "fall"):
            if (output, out_edge) not in chosen:
                raise CharError(f"{function.name}: {output} does not both rise and fall")
            arc = chosen[(output, out_edge)]
            for load in (grid.LOADS[0], grid.LOADS[-1]):
                start = function.start(arc, arc.sides[0])
                run.points.append(edge_point("calibration", function, tag, (output, out_edge, load), start,
                                             arc.pin, grid.SLEWS[0], load, corner.vdd, outputs,
                                             grid.CALIBRATION_WINDOW, grid.CALIBRATION_STEP, out_edge,
                                             output=output))
                tag += 1
    return run


def arc_run(function, arc, outputs, corner, timing, pairs=None, name=None):
    # pairs of (slew, load), ns and pF; the kit's whole grid by default
    if pairs is None:
        pairs = [(slew, load) for slew in grid.SLEWS for load in grid.LOADS]
    run = Run(name or f"arc_{arc.pin}_{arc.edge}_{arc.output_pin}", "arc", subject=arc, index_1=grid.SLEWS,
              index_2=grid.LOADS)
    tag = 0
    for slew, load in pairs:
        for s, side in enumerate(arc.sides):
            run.points.append(edge_point("arc", function, tag, (slew, load, s), function.start(arc, side),
                                         arc.pin, slew, load, corner.vdd, outputs, timing.settle(load),
                                         timing.step(load), arc.output, timing.settle(grid.LOADS[0]),
                                         output=arc.output_pin))
            tag += 1
    return run


def lone_run(function, lone, outputs, corner, timing):
    run = Run(f"lone_{lone.pin}_{lone.edge}", "lone", subject=lone, index_1=grid.SLEWS)
    tag = 0
    for s, side in enumerate(lone.sides):
        for slew in grid.SLEWS:
            run.points.append(edge_point("lone", function, tag, (slew, s), function.lone_start(lone, side),
                                         lone.pin, slew, LEAK_LOAD, corner.vdd, outputs,
                                         timing.settle(LEAK_LOAD), grid.LONE_STEP))
            tag += 1
    return run


def leak_run(function, outputs, corner, timing):
    outputs = loaded(function, outputs)
    run = Run("leakage", "leakage")
    gap = (grid.ramp(grid.SETUP_SLEW) + timing.settle(LEAK_LOAD)) * NS
    for tag, (vector, state) in enumerate(function.settled()):
        (first, _), walk = function.path(vector, state)
        shapes, _, _ = waves(function.inputs, first, walk, corner.vdd, gap)
        levels = {name: (function.level(name, vector, state),) * 2 for name in outputs}
        run.points.append(Point(kind="leakage", tag=tag, key=(vector, state), waves=shapes,
                                load=LEAK_LOAD * PF, output=outputs[0], tstop=HOLD, tmax=HOLD_STEP,
                                before=state, after=state, vector=tuple(vector), levels=levels))
    return run


def runs(function, outputs, corner, timing):
    found = [arc_run(function, arc, outputs, corner, timing) for arc in function.arcs()]
    found += [lone_run(function, lone, outputs, corner, timing) for lone in function.lones()]
    found.append(leak_run(function, outputs, corner, timing))
    return found
