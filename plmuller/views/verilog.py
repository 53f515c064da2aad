import re
from itertools import product
from pathlib import Path

from . import COMMAND, environment
from .libread import named, read, word
from ..circuits.function import function_of
from ..circuits.model import CircuitError

TEMPLATES = Path(__file__).with_name("templates")

# specify delays are read at this input slew (ns) and load (pF), grid points of every table
SLEW = 0.0966
LOAD = 0.0234
SENSES = {"positive_unate": "+=>", "negative_unate": "-=>"}
LEVELS = ("0", "1", "x")

ENVIRONMENT = environment(TEMPLATES)


class VerilogError(Exception):
    pass


def resolve(level):
    return (0, 1) if level == "x" else (int(level),)


def entry(function, vector, state):
    # the udp output for one input and state combination, x's resolved both ways
    pairs = [(stored, function.next(resolved, stored))
             for resolved in product(*(resolve(level) for level in vector))
             for stored in resolve(state)]
    if all(after == stored for stored, after in pairs):
        return "-"
    found = {after for _, after in pairs}
    return str(found.pop()) if len(found) == 1 else "x"


def udp_rows(cell):
    try:
        function = function_of(cell)
        rows = []
        for vector in product(LEVELS, repeat=len(cell.inputs)):
            results = {function.next(resolved, stored)
                       for resolved in product(*(resolve(level) for level in vector))
                       for stored in (0, 1)}
            entries = [entry(function, vector, state) for state in LEVELS]
            # one row with state ? when the inputs set one level or every state gives the same
            if len(results) == 1:
                rows.append((vector, "?", str(results.pop())))
            elif len(set(entries)) == 1:
                rows.append((vector, "?", entries[0]))
            else:
                rows.extend((vector, state, after) for state, after in zip(LEVELS, entries))
    except CircuitError as error:
        raise VerilogError(str(error)) from None
    return [{"inputs": " ".join(vector), "state": state, "next": after} for vector, state, after in rows]


def point(table, where):
    # the table entry at SLEW and LOAD, found by value in the table's own indices
    try:
        slews = [float(v) for v in table.get_array("index_1").flatten()]
        loads = [float(v) for v in table.get_array("index_2").flatten()]
        values = table.get_array("values")
    except (TypeError, ValueError) as error:
        raise VerilogError(f"{where}: cannot read the table: {error}") from None
    if values.shape != (len(slews), len(loads)):
        shape = "x".join(str(size) for size in values.shape)
        raise VerilogError(f"{where}: values are {shape} for indices of {len(slews)} and {len(loads)} points")
    row = [k for k, v in enumerate(slews) if abs(v - SLEW) < 1e-9]
    column = [k for k, v in enumerate(loads) if abs(v - LOAD) < 1e-9]
    if len(row) != 1:
        raise VerilogError(f"{where}: index_1 has no single {SLEW} ns point")
    if len(column) != 1:
        raise VerilogError(f"{where}: index_2 has no single {LOAD} pF point")
    return float(values[row[0]][column[0]])


def paths(cell, group, output, moving):
    # moving: the inputs that the function says move the output, each of which needs a delay
    pin = named(group.get_groups("pin"), output)
    if pin is None:
        raise VerilogError(f"the Liberty cell {cell.name} has no pin {output}")
    found = {name: {"senses": set(), "rise": [], "fall": []} for name in cell.inputs}
    for timing in pin.get_groups("timing"):
        related = word(timing.get("related_pin") or "")
        sense = word(timing.get("timing_sense") or "")
        if not related.split():
            raise VerilogError(f"{cell.name}: a timing group of {output} has no related_pin")
        for name in related.split():
            if name not in found:
                raise VerilogError(f"{cell.name}: timing of {output} is related to {name}, which is not an input")
            if sense not in ("positive_unate", "negative_unate", "non_unate"):
                raise VerilogError(f"{cell.name}: timing from {name} to {output} has timing_sense '{sense}'")
            found[name]["senses"].add(sense)
            for edge in ("rise", "fall"):
                for table in timing.get_groups(f"cell_{edge}"):
                    found[name][edge].append(point(table, f"{cell.name} cell_{edge} from {name} to {output}"))

    lines = []
    for name in cell.inputs:
        arcs = found[name]
        if not arcs["rise"] and not arcs["fall"]:
            if name in moving:
                raise VerilogError(f"{cell.name}: the Liberty gives no delay from {name} to {output}")
            continue
        if name not in moving:
            raise VerilogError(f"{cell.name}: the Liberty gives a delay from {name} to {output}, "
                               f"which no edge of {name} moves")
        rise = max(arcs["rise"] or arcs["fall"])
        fall = max(arcs["fall"] or arcs["rise"])
        senses = arcs["senses"]
        arrow = SENSES.get(senses.pop(), "=>") if len(senses) == 1 else "=>"
        lines.append({"pin": name, "arrow": arrow, "output": output, "rise": f"{rise:.3f}", "fall": f"{fall:.3f}"})
    return lines


def conditions(library):
    found = library.get("default_operating_conditions")
    if found is None and library.args:
        found = library.args[0]
    return word(found) if found is not None else "the Liberty"


def drivers(cell, function, wire):
    # a buffer or inverter where an output follows the node, else a continuous assignment of
    # the output's function
    found = []
    for output in cell.outputs:
        text = re.sub(r"\s+", "", cell.functions.get(output, ""))
        if text == cell.node:
            found.append({"gate": "buf", "output": output})
        elif text == f"!{cell.node}":
            found.append({"gate": "not", "output": output})
        else:
            found.append({"gate": "assign", "output": output,
                          "expression": function.functions[output].verilog({cell.node: wire})})
    return found


def render_verilog(cell, liberty_path):
    library = read(liberty_path, VerilogError)
    group = named(library.get_groups("cell"), cell.name)
    if group is None:
        raise VerilogError(f"{liberty_path} has no cell {cell.name}")
    wire = cell.node.lower()
    if wire in cell.ports:
        raise VerilogError(f"{cell.name}: the node wire {wire} clashes with a port")
    try:
        function = function_of(cell)
        arcs = function.arcs()
    except CircuitError as error:
        raise VerilogError(str(error)) from None

    specify = []
    for output in cell.outputs:
        specify.extend(paths(cell, group, output, {arc.pin for arc in arcs if arc.output_pin == output}))

    return ENVIRONMENT.get_template("cell.v.j2").render(
        command=f"{COMMAND} {cell.name}",
        cell=cell,
        udp=f"{cell.name}_{wire}",
        wire=wire,
        rows=udp_rows(cell),
        drivers=drivers(cell, function, wire),
        specify=specify,
        conditions=conditions(library),
        slew=SLEW,
        load=LOAD,
    )


def write_verilog(cell, liberty_path, path):
    path = Path(path)
    rendered = render_verilog(cell, liberty_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(rendered)
    return path
