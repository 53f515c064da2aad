import json
import re
from pathlib import Path

from . import COMMAND, environment
from ..char.grid import LOADS, SLEWS
from ..circuits.function import sdf_condition

TEMPLATES = Path(__file__).with_name("templates")

# Liberty units: ns, pF, pJ (pF V^2) and pW
NS = 1e9
PF = 1e12
PJ = 1e12
PW = 1e12


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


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


ENVIRONMENT = environment(TEMPLATES, number=number, lookup=lookup)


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


def timings(result):
    found = []
    for arc in result["arcs"]:
        key = (arc["pin"], arc["kind"], arc["when"], arc["sense"])
        group = next((timing for timing in found if timing["key"] == key), None)
        if group is None:
            group = {"key": key, "pin": arc["pin"], "kind": arc["kind"], "when": arc["when"],
                     "sdf_cond": sdf_condition(arc["when"]), "sense": arc["sense"], "tables": []}
            found.append(group)
        edge = arc["output_edge"]
        for name, values in ((f"cell_{edge}", arc["delay"]), (f"{edge}_transition", arc["slew"])):
            if any(table["name"] == name for table in group["tables"]):
                raise LibertyError(f"two {name} tables from {arc['pin']} under one condition")
            group["tables"].append({"name": name, "index_1": arc["index_1"], "index_2": arc["index_2"],
                                    "values": scaled(values, NS)})
    order = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for group in found:
        group["tables"].sort(key=lambda table: order.index(table["name"]))
    return found


def output_powers(result, inputs):
    # one internal_power a related pin, its rise and fall tables from the arcs that move the output
    found = []
    for pin in inputs:
        tables = []
        for edge in ("rise", "fall"):
            arcs = [arc for arc in result["arcs"] if arc["pin"] == pin and arc["output_edge"] == edge]
            if len(arcs) > 1:
                raise LibertyError(f"{pin} moves the output to {edge} from two edges; its power needs a condition")
            if arcs:
                arc = arcs[0]
                tables.append({"name": f"{edge}_power", "index_1": arc["index_1"], "index_2": arc["index_2"],
                               "values": scaled(arc["energy"], PJ)})
        if tables:
            found.append({"pin": pin, "tables": tables})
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
        for lone in result["lones"]:
            if lone["pin"] != pin:
                continue
            group = next((power for power in powers if power["when"] == lone["when"]), None)
            if group is None:
                group = {"when": lone["when"], "tables": []}
                powers.append(group)
            group["tables"].append({"name": f"{lone['edge']}_power", "index_1": lone["index_1"],
                                    "values": [value * PJ for value in lone["energy"]]})
        for group in powers:
            group["tables"].sort(key=lambda table: table["name"] != "rise_power")
        found.append({
            "name": pin, "capacitance": (mean(rise) + mean(fall)) / 2,
            "rise": mean(rise), "rise_range": (min(rise), max(rise)),
            "fall": mean(fall), "fall_range": (min(fall), max(fall)), "powers": powers,
        })
    return found


def render_liberty(cell, result, area):
    if result["cell"] != cell.name:
        raise LibertyError(f"the characterisation is of {result['cell']}, not {cell.name}")
    if list(result["inputs"]) != list(cell.inputs) or result["output"] != cell.outputs[0]:
        raise LibertyError(f"the characterisation's pins differ from the description of {cell.name}")
    if not result["leakage"]:
        raise LibertyError(f"{cell.name} at {result['corner']} has no leakage states")
    corner = {"name": result["corner"], "vdd": result["vdd"], "temp": result["temp"]}
    output = cell.outputs[0]
    leakage = [{"when": state["when"], "value": state["power"] * PW} for state in result["leakage"]]
    return ENVIRONMENT.get_template("cell.lib.j2").render(
        command=f"{COMMAND} {cell.name}",
        library=f"plmuller_{cell.name}_{result['corner']}",
        corner=corner, slews=[number(v) for v in SLEWS], loads=[number(v) for v in LOADS],
        cell=cell, area=area, footprint=re.sub(r"_\d+$", "", cell.name),
        leakage=leakage, leakage_mean=mean([state["value"] for state in leakage]),
        table=[f"{row.inputs} : {row.state} : {row.next}" for row in cell.table],
        output={"name": output, "function": cell.functions[output], "timings": timings(result),
                "powers": output_powers(result, cell.inputs)},
        inputs=input_pins(result, cell.inputs),
    )


def write_liberty(cell, result_path, lef, path):
    result = read_result(result_path)
    text = render_liberty(cell, result, area_of(lef, cell.name))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
