import json
import math
import re
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

from . import COMMAND, environment
from ..circuits.function import function_of, sdf_condition
from ..circuits.model import CircuitError

TEMPLATES = Path(__file__).with_name("templates")

# Liberty units: ns, pF, pJ (pF V^2) and pW
NS = 1e9
PF = 1e12
PJ = 1e12
PW = 1e12

# the kit's limit on every pin's transition, ns
MAX_TRANSITION = 2.5074


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def below(value):
    # a limit to six significant digits, rounded down, so that the written load stays within it
    exact = Decimal(repr(float(value)))
    return number(float(exact.quantize(Decimal(1).scaleb(exact.adjusted() - 5), rounding=ROUND_FLOOR)))


def lookup(table, indent):
    pad = " " * indent
    lines = [f'{pad}index_1 ("{", ".join(number(v) for v in table["index_1"])}");']
    if "index_2" in table:
        lines.append(f'{pad}index_2 ("{", ".join(number(v) for v in table["index_2"])}");')
        rows = table["values"]
    else:
        rows = [table["values"]]
    lines.append(f"{pad}values ( \\")
    for k, row in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        lines.append(f'{pad}  "{", ".join(number(v) for v in row)}"{end}')
    lines.append(f"{pad});")
    return "\n".join(lines)


ENVIRONMENT = environment(TEMPLATES, number=number, below=below, lookup=lookup)


def templates(tables, stem):
    # one template per distinct index set, in the order first used, named by the kit's pattern
    # with its counts; a second set of the same counts takes a number after the name
    found = []
    for table in tables:
        index_1 = [number(v) for v in table["index_1"]]
        index_2 = [number(v) for v in table.get("index_2", ())]
        template = next((t for t in found if (t["index_1"], t["index_2"]) == (index_1, index_2)), None)
        if template is None:
            name = f"{stem}_{len(index_1)}x{len(index_2) or 1}ds1"
            same = sum(t["base"] == name for t in found)
            template = {"base": name, "name": f"{name}_{same + 1}" if same else name,
                        "index_1": index_1, "index_2": index_2}
            found.append(template)
        table["template"] = template["name"]
    return found


def read_result(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise LibertyError(f"cannot read the characterisation {path}: {error}") from None
    for key in ("cell", "corner", "vdd", "temp", "arcs", "lones", "leakage", "capacitance"):
        if key not in result:
            raise LibertyError(f"{path} has no {key}")
    return result


def size_of(lef, name):
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read the LEF {lef}: {error}") from None
    block = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    size = block and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.M)
    if not size:
        raise LibertyError(f"{lef} gives no SIZE for {name}")
    return float(size.group(1)), float(size.group(2))


def area_of(lef, name):
    width, height = size_of(lef, name)
    return round(width * height, 6)


def scaled(rows, factor):
    return [[value * factor for value in row] for row in rows]


def of_output(result, output):
    return [arc for arc in result["arcs"] if arc["output"] == output]


def timings(result, output):
    # one timing group a pin, kind, condition and sense, from the arcs' groups
    found = []
    for arc in of_output(result, output):
        where = f"{result['cell']} at {result['corner']}, {arc['pin']} {arc['edge']} to {output}"
        parts = arc.get("groups")
        if not isinstance(parts, list) or not parts:
            raise LibertyError(f"{where} has no timing groups")
        for part in parts:
            if not isinstance(part, dict) or not isinstance(part.get("when"), str):
                raise LibertyError(f"{where}: a timing group has no condition")
            key = (arc["pin"], arc["kind"], part["when"], arc["sense"])
            group = next((timing for timing in found if timing["key"] == key), None)
            if group is None:
                group = {"key": key, "pin": arc["pin"], "kind": arc["kind"], "when": part["when"],
                         "sdf_cond": sdf_condition(part["when"]), "sense": arc["sense"], "tables": []}
                found.append(group)
            edge = arc["output_edge"]
            for name, values in ((f"cell_{edge}", part.get("delay")), (f"{edge}_transition", part.get("slew"))):
                if any(table["name"] == name for table in group["tables"]):
                    raise LibertyError(f"two {name} tables from {arc['pin']} to {output} under one condition")
                group["tables"].append({"name": name, "index_1": arc["index_1"], "index_2": arc["index_2"],
                                        "values": scaled(shaped(arc, values, f"{where} when {part['when']}"), NS)})
    # a group without a condition beside conditional ones is OpenSTA's default arc, which it
    # drops once one of the conditions is known true
    for pin in sorted({group["pin"] for group in found}):
        conditions = {group["when"] for group in found if group["pin"] == pin}
        if "" in conditions and len(conditions) > 1:
            raise LibertyError(f"{result['cell']}: a timing group from {pin} to {output} has no condition "
                               f"beside groups that have one")
    order = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for group in found:
        group["tables"].sort(key=lambda table: order.index(table["name"]))
    return found


def shaped(arc, values, where):
    # a table of finite numbers, one row a point of index_1 and one column a point of index_2
    if not isinstance(values, list) or len(values) != len(arc["index_1"]):
        raise LibertyError(f"{where}: a table has not {len(arc['index_1'])} rows for index_1")
    for row in values:
        if not isinstance(row, list) or len(row) != len(arc["index_2"]):
            raise LibertyError(f"{where}: a table row {row!r} has not {len(arc['index_2'])} values for index_2")
    return [[finite(value, where, "a table") for value in row] for row in values]


def output_powers(result, inputs, output):
    # one internal_power a related pin, its rise and fall tables from the arcs that move the output
    found = []
    for pin in inputs:
        tables = []
        for edge in ("rise", "fall"):
            arcs = [arc for arc in of_output(result, output) if arc["pin"] == pin and arc["output_edge"] == edge]
            if len(arcs) > 1:
                raise LibertyError(f"{pin} moves {output} to {edge} from two edges; its power needs a condition")
            if arcs:
                arc = arcs[0]
                tables.append({"name": f"{edge}_power", "index_1": arc["index_1"], "index_2": arc["index_2"],
                               "values": scaled(arc["energy"], PJ)})
        if tables:
            found.append({"pin": pin, "tables": tables})
    return found


def axis(values, where, name):
    # an index as floats, strictly increasing
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: {name} is {values!r}, not a list of numbers")
    found = [finite(value, where, name) for value in values]
    for low, high in zip(found, found[1:]):
        if not high > low:
            raise LibertyError(f"{where}: {name} does not increase at {low} then {high}")
    return found


def finite(value, where, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {name} holds {value!r}, not a finite number")
    return float(value)


def transition_table(arc, where):
    # the output transition of one arc, ns, checked against its indexes
    for key in ("index_1", "index_2", "slew"):
        if key not in arc:
            raise LibertyError(f"{where}: no {key}")
    slews = axis(arc["index_1"], where, "index_1")
    loads = axis(arc["index_2"], where, "index_2")
    return slews, loads, scaled(shaped(arc, arc["slew"], where), NS)


def crossing(loads, transitions, limit, where):
    # the load at which the transition first reaches limit, on the straight line between the
    # table's loads, or the largest load where it never does
    if transitions[0] > limit:
        raise LibertyError(f"{where}: the transition {number(transitions[0])} ns at the least load "
                           f"{number(loads[0])} pF is past {number(limit)} ns already")
    for k, value in enumerate(transitions):
        if value >= limit:
            if k == 0:
                return loads[0]
            low = transitions[k - 1]
            return loads[k] - (value - limit) / (value - low) * (loads[k] - loads[k - 1])
    return loads[-1]


def max_capacitance(result, output=None):
    # the least load, pF, at which one of the output's transition tables reaches MAX_TRANSITION
    # at its largest input slew; a result of one output needs no name
    arcs = result.get("arcs", [])
    if output is None:
        named = sorted({arc.get("output") for arc in arcs})
        if len(named) > 1:
            raise LibertyError(f"{result.get('cell')} at {result.get('corner')} has arcs to {' '.join(named)}; "
                               f"name one")
        output = named[0] if named else None
    arcs = [arc for arc in arcs if arc.get("output") == output]
    if not arcs:
        raise LibertyError(f"{result.get('cell')} at {result.get('corner')} has no transition tables of {output}")
    found = []
    for arc in arcs:
        where = (f"{result.get('cell')} at {result.get('corner')}, {arc.get('output_edge')}_transition "
                 f"from {arc.get('pin')} {arc.get('edge')}")
        _, loads, rows = transition_table(arc, where)
        found.append(crossing(loads, rows[-1], MAX_TRANSITION, where))
    return min(found)


def least_capacitance(results, output=None):
    # the least of the corners' figures, since the flow repairs against the typical file only
    if not results:
        raise LibertyError("no corners to take the max_capacitance from")
    return min(max_capacitance(result, output) for result in results)


def by_condition(entries, key):
    # entries grouped by key, in the order first seen; two stored levels that no pin tells apart
    # (mutex_1's IW with both requests low) share a condition
    found = {}
    for entry in entries:
        found.setdefault(key(entry), []).append(entry)
    return found


def leakage_states(result):
    # one figure a condition, the mean where states share one
    return [{"when": when, "value": mean([state["power"] for state in states]) * PW}
            for when, states in by_condition(result["leakage"], lambda state: state["when"]).items()]


def lone_energies(result, pin):
    # (edge, condition, index, energy row) of the input's lone edges, the mean where states share a condition
    found = []
    groups = by_condition([lone for lone in result["lones"] if lone["pin"] == pin],
                          lambda lone: (lone["edge"], lone["when"]))
    for (edge, when), lones in groups.items():
        index = lones[0]["index_1"]
        if any(lone["index_1"] != index for lone in lones):
            raise LibertyError(f"{pin} {edge} when {when} has lone tables on two indexes")
        found.append((edge, when, index, [mean(values) for values in zip(*(lone["energy"] for lone in lones))]))
    return found


def mean(values):
    return sum(values) / len(values)


def input_pins(result, inputs):
    found = []
    for pin in inputs:
        edges = result["capacitance"].get(pin)
        if not edges or not edges.get("rise") or not edges.get("fall"):
            raise LibertyError(f"no capacitance of {pin} on both edges")
        rise = [value * PF for value in edges["rise"]]
        fall = [value * PF for value in edges["fall"]]
        powers = []
        for edge, when, index, energy in lone_energies(result, pin):
            group = next((power for power in powers if power["when"] == when), None)
            if group is None:
                group = {"when": when, "tables": []}
                powers.append(group)
            group["tables"].append({"name": f"{edge}_power", "index_1": index,
                                    "values": [value * PJ for value in energy]})
        for group in powers:
            group["tables"].sort(key=lambda table: table["name"] != "rise_power")
        found.append({
            "name": pin, "capacitance": (mean(rise) + mean(fall)) / 2,
            "rise": mean(rise), "rise_range": (min(rise), max(rise)),
            "fall": mean(fall), "fall_range": (min(fall), max(fall)), "powers": powers,
        })
    return found


def render_liberty(cell, result, area, limits):
    # limits: each output's max_capacitance, pF, the least over the corners
    if result["cell"] != cell.name:
        raise LibertyError(f"the characterisation is of {result['cell']}, not {cell.name}")
    if list(result["inputs"]) != list(cell.inputs) or list(result.get("outputs", ())) != list(cell.outputs):
        raise LibertyError(f"the characterisation's pins differ from the description of {cell.name}")
    if not result["leakage"]:
        raise LibertyError(f"{cell.name} at {result['corner']} has no leakage states")
    try:
        function_of(cell)
    except CircuitError as error:
        raise LibertyError(str(error)) from None
    corner = {"name": result["corner"], "vdd": result["vdd"], "temp": result["temp"]}
    leakage = leakage_states(result)
    outputs = []
    for output in cell.outputs:
        if output not in limits:
            raise LibertyError(f"{cell.name}: no max_capacitance for {output}")
        groups = timings(result, output)
        if not groups:
            raise LibertyError(f"{cell.name} at {result['corner']} has no arcs to {output}")
        outputs.append({"name": output, "function": cell.functions[output], "timings": groups,
                        "powers": output_powers(result, cell.inputs, output), "max_capacitance": limits[output]})
    inputs = input_pins(result, cell.inputs)
    return ENVIRONMENT.get_template("cell.lib.j2").render(
        command=f"{COMMAND} {cell.name}",
        library=f"plmuller_{cell.name}_{result['corner']}",
        corner=corner, max_transition=MAX_TRANSITION,
        delay_templates=templates([table for output in outputs for group in output["timings"]
                                   for table in group["tables"]], "TIMING_DELAY"),
        power_templates=templates([table for output in outputs for power in output["powers"]
                                   for table in power["tables"]], "POWER"),
        passive_templates=templates([table for pin in inputs for power in pin["powers"]
                                     for table in power["tables"]], "passive_POWER"),
        cell=cell, area=area, footprint=re.sub(r"_\d+$", "", cell.name),
        leakage=leakage, leakage_mean=mean([state["value"] for state in leakage]),
        table=[f"{row.inputs} : {row.state} : {row.next}" for row in cell.table],
        outputs=outputs, inputs=inputs,
    )


def bounded(cell, output, least):
    # the max_capacitance that the Liberty gives: the least of the corners, or the description's
    # load limit where that is less
    return min(least, cell.loads.get(output, math.inf))


def render_corners(cell, results, area):
    # every corner's text, each output with the least max_capacitance of all
    limits = {output: bounded(cell, output, least_capacitance(results, output)) for output in cell.outputs}
    return [render_liberty(cell, result, area, limits) for result in results]


def write_liberties(cell, result_paths, lef, paths):
    # reads every corner before it writes any
    results = [read_result(path) for path in result_paths]
    texts = render_corners(cell, results, area_of(lef, cell.name))
    written = []
    for text, path in zip(texts, paths, strict=True):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
