import json
import math
import textwrap
import tomllib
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

# the swept request-skew run whose tau a cell's datasheet gives, and the figures read from it
TAU = {"mutex_1": ROOT / "doc" / "mutex_kit.toml"}
TAU_FIGURES = ("step_ps", "balance_fs", "tau_sweep_ps", "tau_second_ps", "residual_ps", "intercept_ps")


class DatasheetError(ViewError):
    pass


ENVIRONMENT = environment(TEMPLATES, table=lambda rows, headers: table(headers, rows))


def at(arc, table, slew=POINT_SLEW, load=POINT_LOAD):
    # a value of one of the arc's tables
    try:
        i = arc["index_1"].index(slew)
        j = arc["index_2"].index(load)
    except ValueError:
        raise DatasheetError(f"the {arc['pin']} {arc['edge']} tables lack {slew} ns, {load} pF") from None
    return table[i][j]


def read(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def arc_name(arc, when):
    shown = f" when {when}" if when else ""
    return f"{arc['pin']} {arc['edge']} to {arc['output']} {arc['output_edge']}{shown}"


def groups_of(arc, result):
    found = arc.get("groups")
    if not isinstance(found, list) or not found or not all(isinstance(group, dict) for group in found):
        raise DatasheetError(f"{result['corner']}: the {arc['pin']} {arc['edge']} arc has no timing groups")
    return found


def read_tau(path, names):
    # the run's command, commit and loads on the grants, fF, and one row of figures a corner
    try:
        found = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the tau run {path}: {error}") from None
    for key in ("command", "commit"):
        if not isinstance(found.get(key), str) or not found[key]:
            raise DatasheetError(f"{path} names no {key}")
    loads = found.get("grant_loads_ff")
    if not isinstance(loads, dict) or not all(positive(value) for value in loads.values()):
        raise DatasheetError(f"{path}: grant_loads_ff is {loads!r}, not a table of loads in fF")
    entries = found.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise DatasheetError(f"{path}: corner is {entries!r}, not a list of tables")
    rows = {}
    for entry in entries:
        name = entry.get("name")
        if name not in names:
            raise DatasheetError(f"{path}: {name!r} is not one of the corners {', '.join(names)}")
        if name in rows:
            raise DatasheetError(f"{path} gives {name} twice")
        if entry.get("agree") is not True:
            raise DatasheetError(f"{path}: no tau at {name}: the sweep and the second method disagree")
        for key in TAU_FIGURES:
            if not positive(entry.get(key)) and not (key == "balance_fs" and finite(entry.get(key))):
                raise DatasheetError(f"{path}: {name}: {key} is {entry.get(key)!r}, not a figure")
        if isinstance(entry.get("points"), bool) or not isinstance(entry.get("points"), int) or entry["points"] < 2:
            raise DatasheetError(f"{path}: {name}: points is {entry.get('points')!r}, not a count")
        rows[name] = entry
    for name in names:
        if name not in rows:
            raise DatasheetError(f"{path}: no tau at {name}")
    return {"command": found["command"], "commit": found["commit"], "loads": loads,
            "rows": [rows[name] for name in names]}


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def positive(value):
    return finite(value) and value > 0


def loads_text(loads):
    if not loads:
        return "with no load on the grants"
    return "with " + " and ".join(f"{grant} loaded by {load:g} fF" for grant, load in sorted(loads.items()))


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
            The metastability resolution constant tau is the slope of the resolution time, from
            the later request to the first grant, against -ln of the request skew, taken about
            the balance skew at which the winner changes. The table gives it at each corner
            beside tau by the second method, from the growth of the latch nodes' difference,
            which must agree within 20%, and the fit's point count and residual. signoff's
            mutex bench measures tau, the balance skew and the exclusion level again on the
            extracted netlist, with one grant loaded by its load limit, into the spec rows
            mutex_1_tau and mutex_1_exclusive. The report "mutex_1 against the kit's NAND mutex"
            gives the same run's figures beside two cross-coupled sg13g2_nand2_1, with the
            energy per grant and the area, and the report "mutex_1 latch sizing" the latch
            widths that were swept.
        """,
    },
}


def prose(text):
    return textwrap.fill(" ".join(text.split()), width=92, break_on_hyphens=False)


def render_datasheet(cell, results, checks, area, width, revision, tau=None):
    # tau: read_tau's figures, which a cell of TAU needs
    names = [result["corner"] for result in results]
    if cell.name in TAU and tau is None:
        raise DatasheetError(f"{cell.name}'s datasheet needs tau at each corner from a swept request-skew run")
    if tau is not None and [row["name"] for row in tau["rows"]] != names:
        raise DatasheetError(f"the tau run gives corners {', '.join(row['name'] for row in tau['rows'])}, "
                             f"not {', '.join(names)}")
    taus = [] if tau is None else [[row["name"], f"{row['tau_sweep_ps']:.2f}", f"{row['tau_second_ps']:.2f}",
                                    str(row["points"]), f"{row['residual_ps']:.2f}", f"{row['balance_fs']:.2f}"]
                                   for row in tau["rows"]]
    typical = results[0]
    several = len(cell.outputs) > 1
    arcs = []
    # a row a timing group, with the energy of its arc
    for k, arc in enumerate(typical["arcs"]):
        for g, group in enumerate(groups_of(arc, typical)):
            row = [arc_name(arc, group.get("when"))]
            for result in results:
                other = result["arcs"][k]
                part = groups_of(other, result)
                if len(part) != len(groups_of(arc, typical)) or part[g].get("when") != group.get("when"):
                    raise DatasheetError(f"{result['corner']}: the {arc['pin']} {arc['edge']} arc's groups "
                                         f"differ from {typical['corner']}'s")
                row += [f"{at(other, part[g]['delay']) * 1e12:.1f}", f"{at(other, part[g]['slew']) * 1e12:.1f}",
                        f"{at(other, other['energy']) * 1e15:.2f}"]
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
        tau=tau, taus=taus, tau_loads=loads_text(tau["loads"]) if tau else "",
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
    tau = read_tau(TAU[cell.name], [result["corner"] for result in results]) if cell.name in TAU else None
    text = render_datasheet(cell, results, checks, round(width * height, 4), width, revision, tau)
    path = build / "views" / "doc" / "cells" / f"{cell.name}.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
