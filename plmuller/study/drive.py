import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import views
from ..char import grid
from ..char.corners import MODELS, CharError, corner as find_corner, from_signoff, kit_root, spiceinit
from ..char.deck import ports_of, render
from ..char.ngspice import launch, simulate
from ..char.plan import Run, edge_point, function_of
from ..char.results import SLEW_MATCH, rail_checks
from ..circuits import CircuitError, Row, cell as describe
from ..circuits.function import Function
from ..report import ReportError, commit, table

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "drive"
EXTRACTED = ROOT / "build" / "extracted"
COMMAND = "python -m plmuller.study.drive"
TYPICAL = "typ_1p20V_25C"

# the bench of the drive floor: an 18.6 ps straight ramp (20% to 80%) and lumped loads, pF
SLEW = grid.SLEWS[0]
LOADS = (0.004, 0.010)
FLOOR = 1.5
# every point settles well within this, ns, and the largest step is pinned, ns
SETTLE = 0.8
STEP = 0.001

# kit cells on the same bench: the reference whose slope sets the floor, and the control
REFERENCE = "sg13g2_inv_1"
CONTROL = "sg13g2_mux2_1"
KIT = {
    "sg13g2_inv_1": (("A",), "Y", (Row("L", "-", "H"), Row("H", "-", "L"))),
    "sg13g2_mux2_1": (("A0", "A1", "S"), "X", (Row("L - L", "-", "L"), Row("H - L", "-", "H"),
                                               Row("- L H", "-", "L"), Row("- H H", "-", "H"))),
}
# the control's expected ratios to the reference on this bench, and how far it may come out
CONTROL_RATIOS = {"rise": 1.14, "fall": 1.43}
CONTROL_TOLERANCE = 0.10

# second simulation: the reference in a plain deck, two loaded copies from one ramp
SECOND_TOLERANCE = 0.02
SECOND_TEMPLATE = "drive_second.sp.j2"

EDGES = ("rise", "fall")


class DriveError(Exception):
    pass


@dataclass(frozen=True)
class Subject:
    # a cell on the bench: its netlist, ports, inputs, output (a name, or a tuple of several) and
    # function
    name: str
    netlist: Path
    inputs: tuple
    output: object
    function: Function
    ports: tuple = ()

    @property
    def outputs(self):
        return (self.output,) if isinstance(self.output, str) else tuple(self.output)


def own(name, netlist):
    description = describe(name)
    return Subject(name, Path(netlist), description.inputs, description.outputs, function_of(description))


def kit(name, netlist):
    try:
        inputs, output, rows = KIT[name]
    except KeyError:
        raise DriveError(f"{name} is not a kit cell of the drive bench") from None
    return Subject(name, Path(netlist), inputs, output, Function(inputs, rows, name, functions={output: "IQ"}))


def with_ports(subject):
    try:
        ports = tuple(ports_of(subject.netlist, subject.name))
    except (OSError, CharError) as error:
        raise DriveError(f"no netlist of {subject.name}: {error}") from None
    wanted = set(subject.inputs) | set(subject.outputs) | {"VDD", "VSS"}
    if set(ports) != wanted:
        raise DriveError(f"{subject.netlist} gives {subject.name} ports {' '.join(ports)}, "
                         f"not {' '.join(sorted(wanted))}")
    return Subject(subject.name, subject.netlist, subject.inputs, subject.output, subject.function, ports)


def plan(subject, corner):
    # every arc in every side state that moves an output, at each load on every output
    if sorted(subject.outputs) != sorted(subject.function.outputs):
        raise DriveError(f"{subject.name}: the bench loads {' '.join(subject.outputs)}, the function gives "
                         f"{' '.join(subject.function.outputs)}")
    run = Run(f"drive_{subject.name}", "arc")
    tag = 0
    try:
        for arc in subject.function.arcs():
            for side in arc.sides:
                for load in LOADS:
                    run.points.append(edge_point(
                        "arc", subject.function, tag, (arc, side, load), subject.function.start(arc, side),
                        arc.pin, SLEW, load, corner.vdd, subject.outputs, SETTLE, STEP, arc.output,
                        output=arc.output_pin))
                    tag += 1
    except (CharError, CircuitError) as error:
        raise DriveError(f"{subject.name}: {error}") from None
    if not run.points:
        raise DriveError(f"{subject.name}: no input edge moves {' or '.join(subject.outputs)}")
    return run


def delays(run, values, vdd):
    # the delay of each point, once its levels and input slew are what the point asks for
    found = {}
    for point in run.points:
        measured = values.get(point.tag)
        if measured is None:
            raise DriveError(f"{run.name}: point {point.tag} has no result")
        arc, side, load = point.key
        where = f"{run.name} {arc.pin} {arc.edge} to {arc.output_pin} side {side} at {load * 1e3:g} fF"
        try:
            rail_checks(point, measured, vdd, where)
        except CharError as error:
            raise DriveError(str(error)) from None
        if abs(measured["inslew"] - point.slew) > SLEW_MATCH * point.slew:
            raise DriveError(f"{where}: the input slew is {measured['inslew'] * 1e12:.2f} ps, "
                             f"not {point.slew * 1e12:.2f} ps")
        if not measured["delay"] > 0:
            raise DriveError(f"{where}: the delay is {measured['delay']:.4g} s")
        found[point.key] = measured["delay"]
    return found


@dataclass(frozen=True)
class Slope:
    # output is the output's edge, output_pin the output
    pin: str
    edge: str
    output: str
    kind: str
    side: tuple
    low: float
    high: float
    output_pin: str = ""

    @property
    def value(self):
        # s/F, which is ps/fF times 1e3
        return (self.high - self.low) / ((LOADS[1] - LOADS[0]) * 1e-12)

    @property
    def ps_per_ff(self):
        return self.value * 1e-3


def slopes(found):
    # each arc and side state's growth of delay between the two loads
    pairs = {}
    for (arc, side, load), delay in found.items():
        pairs.setdefault((arc, side), {})[load] = delay
    result = []
    for (arc, side), by_load in pairs.items():
        if set(by_load) != set(LOADS):
            raise DriveError(f"{arc.pin} {arc.edge} side {side} lacks a load")
        slope = Slope(arc.pin, arc.edge, arc.output, arc.kind, side, by_load[LOADS[0]], by_load[LOADS[1]],
                      arc.output_pin)
        if not slope.value > 0:
            raise DriveError(f"{arc.pin} {arc.edge} side {side}: the delay falls from "
                             f"{slope.low * 1e12:.2f} ps to {slope.high * 1e12:.2f} ps as the load grows")
        result.append(slope)
    return result


def worst(found, output=None):
    # the greatest slope of each output edge over every arc and side state that moves it, of one
    # output or of them all
    result = {}
    for slope in found:
        if output is not None and slope.output_pin != output:
            continue
        if slope.output not in EDGES:
            raise DriveError(f"an arc moves the output to {slope.output!r}")
        if slope.output not in result or slope.value > result[slope.output].value:
            result[slope.output] = slope
    missing = [edge for edge in EDGES if edge not in result]
    if missing:
        raise DriveError(f"no arc makes {output or 'the output'} {' or '.join(missing)}")
    return result


def worst_by_output(subject, found):
    return {output: worst(found, output) for output in subject.outputs}


def ratios(cell, reference):
    return {edge: cell[edge].value / reference[edge].value for edge in EDGES}


def judge(found, floor=FLOOR):
    # the edges whose ratio lies past the floor
    return [edge for edge in EDGES if not found[edge] <= floor]


@dataclass
class Measured:
    # worst: each edge's greatest slope over every output; outputs: the same for each output
    subject: Subject
    slopes: list
    worst: dict
    cpu: float = 0.0
    points: int = 0
    outputs: dict = field(default_factory=dict)


def measure(subject, corner, folder, header=None, program="ngspice"):
    subject = with_ports(subject)
    run = plan(subject, corner)
    root = kit_root()
    text = render(run, subject.name, corner, subject.netlist.resolve(), subject.ports, subject.inputs,
                  subject.outputs, root / MODELS, header)
    expected = [(point.tag, point.measures) for point in run.points]
    try:
        values, cpu = simulate(text, folder, expected, root, spiceinit(root), program)
        found = slopes(delays(run, values, corner.vdd))
        return Measured(subject, found, worst(found), cpu, len(run.points), worst_by_output(subject, found))
    except (CharError, DriveError) as error:
        raise DriveError(f"{subject.name} at {corner.name}: {error}") from None


def measure_all(subjects, corner, folder, header=None, program="ngspice", workers=None):
    workers = workers or len(os.sched_getaffinity(0)) or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(measure, subject, corner, Path(folder) / subject.name, header, program)
                   for subject in subjects]
        try:
            return [future.result() for future in futures]
        except DriveError:
            pool.shutdown(cancel_futures=True)
            raise


# second simulation of the reference

def second(netlist, corner, folder, program="ngspice"):
    # the reference's slope from one transient of two copies at the two loads, read by .meas
    # from a plain deck; returns ps/fF per output edge
    from ..views import environment
    root = kit_root()
    try:
        ports = ports_of(netlist, REFERENCE)
    except (OSError, CharError) as error:
        raise DriveError(f"no netlist of {REFERENCE}: {error}") from None
    if ports != ["Y", "A", "VDD", "VSS"]:
        raise DriveError(f"{netlist} gives {REFERENCE} ports {' '.join(ports)}, not Y A VDD VSS")
    text = environment(ROOT / "benches").get_template(SECOND_TEMPLATE).render(
        models=root / MODELS, section=corner.section, temp=f"{corner.temp:g}", supply=f"{corner.vdd:g}",
        half=f"{corner.vdd / 2:g}",
        netlist=Path(netlist).resolve(), ramp=f"{grid.ramp(SLEW) * 1e-9:.6g}", step=f"{STEP * 1e-9:.6g}",
        low=f"{LOADS[0] * 1e-12:.6g}", high=f"{LOADS[1] * 1e-12:.6g}")
    log, status, _ = launch(text, folder, root, spiceinit(root), program, "second.sp")
    if status != 0:
        raise DriveError(f"the second simulation failed in {folder} with status {status}")
    return read_second(log)


def read_second(log):
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("rlow", "rhigh", "flow", "fhigh") and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise DriveError(f"the second simulation gives {words[0]} = {words[2]!r}") from None
    missing = [name for name in ("rlow", "rhigh", "flow", "fhigh") if name not in values]
    if missing:
        raise DriveError(f"the second simulation gives no {', '.join(missing)}")
    span = (LOADS[1] - LOADS[0]) * 1e-12
    found = {"rise": (values["rhigh"] - values["rlow"]) / span * 1e-3,
             "fall": (values["fhigh"] - values["flow"]) / span * 1e-3}
    for edge, value in found.items():
        if not value > 0:
            raise DriveError(f"the second simulation gives a {edge} slope of {value:.4g} ps/fF")
    return found


def compare_second(measured, plain, tolerance=SECOND_TOLERANCE):
    # the bench's worst slope of each edge against the plain deck's
    for edge in EDGES:
        bench, other = measured[edge].ps_per_ff, plain[edge]
        if abs(bench - other) > tolerance * other:
            raise DriveError(f"the bench gives the reference a {edge} slope of {bench:.3f} ps/fF, "
                             f"the second simulation {other:.3f} ps/fF")


def check_control(found, tolerance=CONTROL_TOLERANCE):
    for edge in EDGES:
        expected = CONTROL_RATIOS[edge]
        if abs(found[edge] - expected) > tolerance * expected:
            raise DriveError(f"the control {CONTROL} comes out at {found[edge]:.3f} of {REFERENCE} on "
                             f"its {edge}, not near {expected:.2f}")


# the kit cells' netlists

def kit_netlists(folder=EXTRACTED, extract=True):
    # signoff's extraction of the kit's cells, into its own report folder so that it never empties
    # the one of a sign-off run
    found = {name: Path(folder) / f"{name}.spice" for name in (REFERENCE, CONTROL)}
    if not extract:
        found = {REFERENCE: found[REFERENCE]}
    missing = [name for name, path in found.items() if not path.is_file()]
    if missing and extract:
        try:
            views.command(["signoff", "extract", views.CONFIG, *missing, "--to", str(folder),
                           "--out", str(BUILD / "extraction")], "extraction of the kit's cells")
        except views.ViewError as error:
            raise DriveError(str(error)) from None
    for name, path in found.items():
        if not path.is_file():
            raise DriveError(f"no extracted netlist of {name} at {path}")
    return found


# signoff's command bench: one cell at the corner that signoff sets, with the reference; the
# control and the second simulation run in make's study, once for every cell

def bench(name):
    try:
        header, netlist, folder, corner = from_signoff()
    except CharError as error:
        raise DriveError(str(error)) from None
    netlists = kit_netlists(extract=False)
    reference, cell = measure_all([kit(REFERENCE, netlists[REFERENCE]), own(name, netlist)], corner, folder,
                                  header)
    return bench_lines(name, reference, cell)


def bench_lines(name, reference, cell):
    # the figures of one cell: a cell of several outputs also gives each output's slope and ratio,
    # and its ratio of each edge is the worst of its outputs
    lines = []
    for measured in (reference, cell):
        short = measured.subject.name.removeprefix("sg13g2_")
        for edge in EDGES:
            lines.append(f"{short}_{edge}_ps_per_ff = {measured.worst[edge].ps_per_ff:.4f}")
    if len(cell.outputs) > 1:
        for output, found in cell.outputs.items():
            for edge in EDGES:
                lines.append(f"{name}_{output}_{edge}_ps_per_ff = {found[edge].ps_per_ff:.4f}")
            for edge, ratio in ratios(found, reference.worst).items():
                lines.append(f"{name}_{output}_{edge}_ratio = {ratio:.4f}")
    for edge, ratio in ratios(cell.worst, reference.worst).items():
        lines.append(f"{name}_{edge}_ratio = {ratio:.4f}")
    return lines


# the designer's report over the listed cells

def listed():
    import tomllib
    try:
        return tomllib.loads((ROOT / views.CONFIG).read_text())["library"]["cells"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DriveError(f"cannot read the cell list from {views.CONFIG}: {error}") from None


@dataclass
class Report:
    corner: object
    reference: Measured
    control: Measured
    cells: list
    plain: dict
    seconds: float = 0.0
    runs: int = 0
    misses: list = field(default_factory=list)


def study(names, folder=BUILD, program="ngspice"):
    started = time.monotonic()
    corner = find_corner(TYPICAL)
    netlists = kit_netlists()
    subjects = [kit(REFERENCE, netlists[REFERENCE]), kit(CONTROL, netlists[CONTROL])]
    subjects += [own(name, EXTRACTED / f"{name}.spice") for name in names]
    measured = measure_all(subjects, corner, folder, None, program)
    reference, control, *cells = measured
    plain = second(netlists[REFERENCE], corner, Path(folder) / "second", program)
    compare_second(reference.worst, plain)
    control_ratios = ratios(control.worst, reference.worst)
    check_control(control_ratios)
    misses = [(cell.subject.name, edge) for cell in cells for edge in judge(ratios(cell.worst, reference.worst))]
    return Report(corner, reference, control, cells, plain, time.monotonic() - started, len(subjects) + 1,
                  misses)


def state(subject, slope):
    names = [pin for pin in subject.inputs if pin != slope.pin]
    return " ".join(f"{name}={level}" for name, level in zip(names, slope.side)) or "-"


def rows(report):
    # one row a cell and edge; a cell of several outputs has a row for each output's worst
    # before the row of its worst over them all
    found = []
    for measured in [report.reference, report.control] + report.cells:
        several = len(measured.subject.outputs) > 1
        groups = [(output, measured.outputs[output]) for output in measured.subject.outputs] if several else []
        for output, worsts in groups + [("", measured.worst)]:
            for edge in EDGES:
                slope = worsts[edge]
                ratio = slope.value / report.reference.worst[edge].value
                name = f"{measured.subject.name} {output}".strip()
                arc = f"{slope.pin} {slope.edge}" + (f" to {slope.output_pin}" if several and not output else "")
                found.append((name, edge, arc, state(measured.subject, slope), f"{slope.low * 1e12:.2f}",
                              f"{slope.high * 1e12:.2f}", f"{slope.ps_per_ff:.3f}", f"{ratio:.3f}"))
    return found


def render_report(report, made_at):
    from .sizing import prose
    reference = report.reference.worst
    sections = [
        f".. written by {COMMAND}",
        "Drive floor\n===========",
        prose(f"""
            A drive suffix names a floor on an output's strength. Each output of a _1 cell, at
            {report.corner.name} on its extracted netlist, driven by a straight ramp of
            {SLEW * 1e3:.1f} ps (20% to 80%) and loaded by lumped {LOADS[0] * 1e3:g} and
            {LOADS[1] * 1e3:g} fF, grows its delay per fF by at most {FLOOR} times what
            {REFERENCE} does on the same bench, on each edge, judged at the worst of every arc
            and side state that moves that edge. {CONTROL}, whose output inverter is
            {REFERENCE}'s behind two-high stacks, is the control. Every figure on this page was
            made by ``{COMMAND}`` at commit {made_at}, in {report.runs} single-threaded ngspice
            runs ({report.seconds:.0f} s), with each transient's largest step pinned at
            {STEP * 1e3:g} ps; the kit's cells ran on the netlists that ``signoff extract``
            wrote from the kit's layouts.
        """),
        table(("cell", "output edge", "worst arc", "side state", "delay 4 fF ps", "delay 10 fF ps", "ps/fF",
               f"ratio to {REFERENCE}"), rows(report)),
        prose(f"""
            The second simulation runs {REFERENCE} again in a plain deck, two copies loaded by
            the two loads and driven by one ramp, and reads the slopes by .meas. It gave
            {report.plain['rise']:.3f} ps/fF rising and {report.plain['fall']:.3f} falling, against
            {reference['rise'].ps_per_ff:.3f} and {reference['fall'].ps_per_ff:.3f} on the bench,
            which must agree within {SECOND_TOLERANCE:.0%}. The control must come out within
            {CONTROL_TOLERANCE:.0%} of {CONTROL_RATIOS['rise']} rising and {CONTROL_RATIOS['fall']}
            falling.
        """),
    ]
    if report.misses:
        sections.append(prose("Past the floor: " + ", ".join(f"{name} {edge}" for name, edge in report.misses)
                              + "."))
    else:
        sections.append(prose("Every listed cell's output meets the floor on both edges."))
    return "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the drive floor of the listed cells against "
                                     f"{REFERENCE}, with {CONTROL} as the control")
    parser.add_argument("--bench", metavar="CELL", help="run as signoff's command bench for one cell")
    args = parser.parse_args(argv)
    try:
        if args.bench:
            for line in bench(args.bench):
                print(line)
            return 0
        made_at = commit()
        report = study(listed())
    except (DriveError, CharError, CircuitError, ReportError) as error:
        print(f"drive stopped: {error}", file=sys.stderr)
        return 1
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "drive.rst"
    path.write_text(render_report(report, made_at))
    print(f"wrote {path.relative_to(ROOT)}")
    for name, edge in report.misses:
        print(f"{name}: the {edge} edge is past the drive floor", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
