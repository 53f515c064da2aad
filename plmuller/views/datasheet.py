import json
import textwrap
from pathlib import Path

from . import COMMAND, ViewError, environment
from .handcheck import EVENT_FLOOR, EVENT_SHARE, TOTAL_SHARE
from .liberty import MAX_TRANSITION, LibertyError, bounded, max_capacitance
from .modelcheck import together
from ..char import corners
from ..char.grid import LOADS, SLEWS
from ..circuits.function import function_of
from ..circuits.model import CircuitError
from ..report import ReportError, commit, table

TEMPLATES = Path(__file__).with_name("templates")
ROOT = Path(__file__).resolve().parents[2]

# the point that the datasheet, the specify delays and the energy hand check quote
POINT_SLEW = 0.0966
POINT_LOAD = 0.0234
COUNTS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight")


class DatasheetError(ViewError):
    pass


ENVIRONMENT = environment(TEMPLATES, table=lambda rows, headers: table(headers, rows))


def at(arc, name, slew=POINT_SLEW, load=POINT_LOAD):
    try:
        i = arc["index_1"].index(slew)
        j = arc["index_2"].index(load)
    except ValueError:
        raise DatasheetError(f"the {arc['pin']} {arc['edge']} tables lack {slew} ns, {load} pF") from None
    return arc[name][i][j]


def read(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def arc_name(arc):
    when = f" when {arc['when']}" if arc["when"] else ""
    return f"{arc['pin']} {arc['edge']} to {arc['output']} {arc['output_edge']}{when}"


def sizing_title(name):
    # the title of the cell's sizing report, where there is one
    path = ROOT / "doc" / "sizing" / f"{name}.rst"
    if not path.is_file():
        return ""
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("..")]
    return lines[0] if lines else ""


def output_levels(function, vector, state):
    return " ".join(f"{output}={level}" for output, level in zip(function.outputs, function.levels(vector, state)))


def order_example(cell):
    # the first step of two inputs from a settled state whose two serial orders leave the outputs
    # apart, one that moves a reset input where there is one, or None
    try:
        function = function_of(cell)
        steps = together(function)
    except CircuitError as error:
        raise DatasheetError(str(error)) from None
    resets = [cell.inputs.index(pin) for pin in cell.resets]
    steps.sort(key=lambda step: not any(i in step.moved for i in resets))
    for step in steps:
        if len(step.moved) != 2:
            continue
        order = (step.moved[0], step.moved[1])
        results = [output_levels(function, step.after, step.serial[each]) for each in (order, order[::-1])]
        if results[0] == results[1]:
            continue
        first, second = (cell.inputs[i] for i in step.moved)
        edges = [f"{cell.inputs[i]} {'rising' if step.vector[i] == 0 else 'falling'}" for i in step.moved]
        return {"before": " ".join(f"{name}={level}" for name, level in zip(cell.inputs, step.vector)),
                "state": step.state, "moves": " and ".join(edges), "first": first, "second": second,
                "first_result": results[0], "second_result": results[1]}
    return None


# what a cell's own datasheet says beyond the common text
NOTES = {
    "mutex_1": {
        "verilog": """
            For mutex_1 two requests that rise together are its main case, and the circuit's
            answer depends on the skew between them. The model keeps IW where it was, which is
            the answer of one of the serial orders, and the project's model test requires one
            of the serial orders of every step in which inputs change together. In a zero-delay
            simulation the two grants can both read high for no time while IW settles; the
            block's testbench runs with the SDF's delays and checks the grants at every change.
        """,
        "metastability": """
            The metastability resolution constant tau, the balance skew and the exclusion level
            are measured by signoff's mutex bench on the extracted netlist, with one grant
            loaded by its load limit, into the spec rows mutex_1_tau and mutex_1_exclusive. The
            report "mutex_1 against the kit's NAND mutex" gives tau by both methods with its
            fit's intercept, residual and point count, the balance skew, the energy per grant and
            the area at the three corners beside two cross-coupled sg13g2_nand2_1, and the report
            "mutex_1 latch sizing" the latch widths that were swept.
        """,
    },
}


def prose(text):
    return textwrap.fill(" ".join(text.split()), width=92, break_on_hyphens=False)


def render_datasheet(cell, results, checks, area, width, revision):
    names = [result["corner"] for result in results]
    typical = results[0]
    several = len(cell.outputs) > 1
    arcs = []
    for k, arc in enumerate(typical["arcs"]):
        row = [arc_name(arc)]
        for result in results:
            other = result["arcs"][k]
            row += [f"{at(other, 'delay') * 1e12:.1f}", f"{at(other, 'slew') * 1e12:.1f}",
                    f"{at(other, 'energy') * 1e15:.2f}"]
        arcs.append(row)
    arc_headers = ["arc"] + [f"{short} {kind}" for short in ("typ", "slow", "fast")[:len(names)]
                             for kind in ("ps", "slew ps", "fJ")]

    lones = []
    for k, lone in enumerate(typical["lones"]):
        i = lone["index_1"].index(POINT_SLEW)
        lones.append([f"{lone['pin']} {lone['edge']} when {lone['when']}"]
                     + [f"{result['lones'][k]['energy'][i] * 1e15:.3f}" for result in results])

    pins = []
    for pin in cell.inputs:
        row = [pin, "input"]
        for result in results:
            edges = result["capacitance"][pin]
            mean = (sum(edges["rise"]) / len(edges["rise"]) + sum(edges["fall"]) / len(edges["fall"])) / 2
            row.append(f"{mean * 1e15:.3f}")
        pins.append(row)
    for pin in cell.outputs:
        pins.append([pin, "output"] + ["" for _ in results])
    try:
        limits = {output: [max_capacitance(result, output) for result in results] for output in cell.outputs}
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    capacitances = ", ".join(f"{limit:.4f} pF at {name}" for limit, name in zip(limits[cell.outputs[0]], names))
    limit_rows = [[output] + [f"{limit:.4f}" for limit in found] + [f"{bounded(cell, output, min(found)):.4f}"]
                  for output, found in limits.items()]
    bound_text = " and ".join(f"{output}'s to {load:g} pF" for output, load in cell.loads.items()
                              if load < min(limits[output]))

    # states that no pin tells apart are named with the stored level too
    leakage = []
    conditions = [state["when"] for state in typical["leakage"]]
    for k, state in enumerate(typical["leakage"]):
        label = state["when"]
        if conditions.count(label) > 1:
            label += f" ({cell.node}={state['node']})"
        leakage.append([label] + [f"{result['leakage'][k]['power'] * 1e12:.1f}" for result in results])

    cycles = []
    for check in checks:
        simulated, liberty = check["total"]["simulated"], check["total"]["liberty"]
        transitions = sum(row["transitions"] for row in check["rows"])
        cycles.append([check["corner"], f"{liberty:.2f}", f"{liberty / transitions:.2f}", f"{simulated:.2f}",
                       f"{(simulated - liberty) / liberty * 100:+.1f}"])
    moving = sum(1 for row in checks[0]["rows"] if row["transitions"])
    events = [[row["event"], row["pin"], row["edge"], row["output"], f"{row['liberty']:.3f}",
               f"{row['simulated']:.3f}"] for row in checks[0]["rows"]]

    added = []
    runs = []
    for result in results:
        for arc in result["arcs"]:
            slews = [value for value in arc["index_1"] if value not in SLEWS]
            loads = [value for value in arc["index_2"] if value not in LOADS]
            if slews or loads:
                label = f"{arc['pin']} {arc['edge']}" + (f" to {arc['output']}" if several else "")
                added.append([result["corner"], label,
                              ", ".join(f"{value:g}" for value in slews) or "none",
                              ", ".join(f"{value:g}" for value in loads) or "none"])
        steps = sorted({step for arc in result["arcs"] for step in arc["steps"]})
        runs.append([result["corner"], result["runs"], result["count"], f"{result['cpu_s']:.1f}",
                     f"{steps[0] * 1e12:g} to {steps[-1] * 1e12:g}"])

    devices = [[device.name, device.kind, device.d, device.g, device.s, f"{device.w:.2f}", f"{device.l:.2f}"]
               for device in cell.devices]
    return ENVIRONMENT.get_template("datasheet.rst.j2").render(
        command=f"{COMMAND} {cell.name}", revision=revision, cell=cell, names=names,
        table=[[row.inputs, row.state, row.next] for row in cell.table],
        devices=devices, area=area, width=width, sites=round(width / 0.48),
        slew=POINT_SLEW, load=POINT_LOAD, pins=pins, arcs=arcs, arc_headers=arc_headers, lones=lones,
        leakage=leakage, cycles=cycles, events=events, added=added, runs=runs,
        first=checks[0]["corner"], sizing=sizing_title(cell.name), example=order_example(cell),
        capacitances=capacitances, least=f"{bounded(cell, cell.outputs[0], min(limits[cell.outputs[0]])):.4f}",
        max_transition=MAX_TRANSITION,
        event_share=f"{EVENT_SHARE:.0%}", event_floor=f"{EVENT_FLOOR:g}", total_share=f"{TOTAL_SHARE:.0%}",
        several=several, limit_rows=limit_rows, shared=len(set(conditions)) < len(conditions),
        bounded=bound_text, notes={key: prose(text) for key, text in NOTES.get(cell.name, {}).items()},
        moving=COUNTS[moving] if moving < len(COUNTS) else str(moving),
    )


def write_datasheet(cell, build):
    from .handcheck import cycle_check
    from .liberty import size_of

    build = Path(build)
    results = []
    checks = []
    for corner in corners():
        results.append(read(build / "char" / cell.name / corner.name / "result.json"))
        liberty = build / "views" / "lib" / corner.name / f"{cell.name}.lib"
        checks.append(cycle_check(cell.name, liberty, build / "extracted" / f"{cell.name}.spice", corner,
                                  build / "handcheck" / cell.name / corner.name))
    lef = build / "views" / "lef" / f"{cell.name}.lef"
    width, height = size_of(lef, cell.name)
    try:
        revision = commit()
    except ReportError as error:
        raise DatasheetError(str(error)) from None
    text = render_datasheet(cell, results, checks, round(width * height, 4), width, revision)
    path = build / "views" / "doc" / "cells" / f"{cell.name}.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
