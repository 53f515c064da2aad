import random
import re
import subprocess
from dataclasses import dataclass
from itertools import combinations, permutations, product
from pathlib import Path

from .libread import named, read, word
from ..circuits.function import Expression, Function
from ..circuits.model import CircuitError, Row

STEPS = 400
# seed 4 starts c2_1 where the statetable leaves the node unknown, so the x rows are checked too
SEEDS = (1, 2, 3, 4)
LEVELS = {"L": 0, "H": 1}
STEP = re.compile(r"step (\d+)((?: [01xz])+) :((?: [01xz])+)")
RUN = re.compile(r"run (\d+) (held|moved)((?: [01xz])+) :((?: [01xz])+)")


class ModelCheckError(Exception):
    pass


def name_of(group):
    return word(group.args[0]) if group.args else ""


class Reference:
    # the cell's behaviour as its Liberty statetable and output functions give it

    def __init__(self, cell_name, liberty_path):
        self.name = cell_name
        path = Path(liberty_path)
        library = read(path, ModelCheckError)
        cell = named(library.get_groups("cell"), cell_name)
        if cell is None:
            raise ModelCheckError(f"{path} has no cell {cell_name}")

        self.inputs, self.node, rows = self.statetable(cell)
        pins = cell.get_groups("pin")
        given = sorted(name_of(pin) for pin in pins if word(pin.get("direction") or "") == "input")
        if given != sorted(self.inputs):
            raise ModelCheckError(f"{cell_name}: the statetable inputs {' '.join(self.inputs)} "
                                  f"are not the input pins {' '.join(given)}")
        # each output's function of the inputs and the node
        self.outputs = {}
        for pin in pins:
            if word(pin.get("direction") or "") != "output":
                continue
            output = name_of(pin)
            function = word(pin.get("function") or "")
            try:
                self.outputs[output] = Expression(function, tuple(self.inputs) + (self.node,),
                                                  f"{cell_name}: the function of {output}")
            except CircuitError as error:
                raise ModelCheckError(str(error)) from None
        if not self.outputs:
            raise ModelCheckError(f"{cell_name}: the Liberty gives no output pin")

        # next state of every input vector, so that a missing or contradicting row fails at once
        self.table = {}
        for vector in product((0, 1), repeat=len(self.inputs)):
            shown = " ".join("LH"[level] for level in vector)
            found = {after for words, after in rows
                     if all(entry == "-" or LEVELS[entry] == level for entry, level in zip(words, vector))}
            if not found:
                raise ModelCheckError(f"{cell_name}: no statetable row takes inputs {shown}")
            if len(found) > 1:
                raise ModelCheckError(f"{cell_name}: statetable rows disagree on inputs {shown}")
            self.table[vector] = found.pop()
        try:
            self.function = Function(self.inputs, [Row(" ".join(words), "-", after) for words, after in rows],
                                     cell_name, node=self.node,
                                     functions={output: found.text for output, found in self.outputs.items()})
        except CircuitError as error:
            raise ModelCheckError(str(error)) from None

    def statetable(self, cell):
        groups = cell.get_groups("statetable")
        if len(groups) != 1:
            raise ModelCheckError(f"{self.name}: the Liberty gives {len(groups)} statetables, not one")
        group = groups[0]
        if len(group.args) != 2:
            raise ModelCheckError(f"{self.name}: the statetable has {len(group.args)} arguments, not 2")
        inputs = word(group.args[0]).split()
        nodes = word(group.args[1]).split()
        if len(nodes) != 1:
            raise ModelCheckError(f"{self.name}: the statetable names nodes '{' '.join(nodes)}'; one is supported")
        if not inputs or len(set(inputs)) != len(inputs):
            raise ModelCheckError(f"{self.name}: the statetable inputs '{' '.join(inputs)}' are empty or repeat")
        if group.get("table") is None:
            raise ModelCheckError(f"{self.name}: the statetable has no table")

        text = re.sub(r"\\\s*\n", " ", word(group.get("table")))
        rows = []
        for row in text.split(","):
            row = " ".join(row.split())
            fields = row.split(":")
            if len(fields) != 3:
                raise ModelCheckError(f"{self.name}: statetable row '{row}' is not inputs : state : next")
            words, state, after = (field.split() for field in fields)
            if len(words) != len(inputs):
                raise ModelCheckError(f"{self.name}: statetable row '{row}' gives {len(words)} "
                                      f"input entries for {len(inputs)} inputs")
            for entry in words:
                if entry not in ("L", "H", "-"):
                    raise ModelCheckError(f"{self.name}: statetable row '{row}' holds input entry '{entry}'; "
                                          f"only L, H and - are supported")
            if state != ["-"]:
                raise ModelCheckError(f"{self.name}: statetable row '{row}' holds state entry "
                                      f"'{' '.join(state)}'; only - is supported")
            if len(after) != 1 or after[0] not in ("L", "H", "N"):
                raise ModelCheckError(f"{self.name}: statetable row '{row}' holds next state entry "
                                      f"'{' '.join(after)}'; only L, H and N are supported")
            rows.append((words, after[0]))
        return inputs, nodes[0], rows

    def shown(self, vector):
        return " ".join(f"{name}={level}" for name, level in zip(self.inputs, vector))

    def levels(self, vector, state):
        # each output as the model prints it, where the node may be unknown (None)
        levels = dict(zip(self.inputs, vector))
        levels[self.node] = state
        found = {}
        for output, function in self.outputs.items():
            level = function.value(levels)
            found[output] = "x" if level is None else str(level)
        return found

    def run(self, vectors):
        # the node starts unknown (None) and an N keeps it, unknown or not
        state = None
        found = []
        for vector in vectors:
            after = self.table[vector]
            if after != "N":
                state = LEVELS[after]
            found.append(self.levels(vector, state))
        return found


def sequence(width, seed, steps):
    # a random start, then one input toggled per step, the legal moves of a handshake
    rng = random.Random(seed)
    vector = [rng.randint(0, 1) for _ in range(width)]
    found = [tuple(vector)]
    for _ in range(steps):
        vector[rng.randrange(width)] ^= 1
        found.append(tuple(vector))
    return found


def single_steps(reference, vectors):
    # refuse a step that moves more inputs than one before anything is simulated, because the
    # model's answer to inputs moving together depends on the order of their assignments
    for step, vector in enumerate(vectors):
        if len(vector) != len(reference.inputs) or set(vector) - {0, 1}:
            raise ModelCheckError(f"{reference.name}: vector {step} is {vector}, not a 0 or 1 "
                                  f"for each of {' '.join(reference.inputs)}")
        if step == 0:
            continue
        changed = [name for name, before, after in zip(reference.inputs, vectors[step - 1], vector)
                   if before != after]
        if len(changed) != 1:
            raise ModelCheckError(f"{reference.name}: step {step} changes {' and '.join(changed) or 'no input'}; "
                                  f"the check takes exactly one input a step")


def bench(reference, vectors, title):
    inputs = reference.inputs
    outputs = list(reference.outputs)
    formats = " ".join(["%b"] * len(inputs)) + " : " + " ".join(["%b"] * len(outputs))
    signals = ", ".join(inputs + outputs)
    ports = ", ".join(f".{name}({name})" for name in outputs + inputs)
    lines = [
        f"// written by plmuller.views.modelcheck for {reference.name}, {title}",
        "`timescale 1ns/1ps",
        "",
        f"module {reference.name}_bench;",
        f"\treg {', '.join(inputs)};",
        f"\twire {', '.join(outputs)};",
        "",
        f"\t{reference.name} dut ({ports});",
        "",
        "\tinitial begin",
    ]
    for step, vector in enumerate(vectors):
        lines.append(f"\t\t{{{', '.join(inputs)}}} = {len(inputs)}'b{''.join(str(level) for level in vector)};")
        lines.append(f'\t\t#1 $display("step {step} {formats}", {signals});')
    lines += ["\tend", "endmodule", ""]
    return "\n".join(lines)


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelCheckError(f"{command[0]} is not on the PATH") from None
    if done.returncode != 0:
        lines = (done.stderr + done.stdout).strip().splitlines()
        raise ModelCheckError(f"{command[0]} failed with status {done.returncode}: {lines[0] if lines else 'no message'}")
    return done.stdout


def compare(reference, vectors, expected, printed):
    lines = printed.splitlines()
    for step, (vector, outputs) in enumerate(zip(vectors, expected)):
        if step >= len(lines):
            raise ModelCheckError(f"{reference.name}: the simulation printed no line for step {step}")
        match = STEP.fullmatch(lines[step].strip())
        if not match:
            raise ModelCheckError(f"{reference.name}: cannot read the line for step {step}: '{lines[step].strip()}'")
        if int(match.group(1)) != step:
            raise ModelCheckError(f"{reference.name}: the line for step {step} is numbered {match.group(1)}")
        levels = match.group(2).split()
        shown = " ".join(f"{name}={level}" for name, level in zip(reference.inputs, vector))
        if levels != [str(level) for level in vector]:
            raise ModelCheckError(f"{reference.name}: step {step} applied {' '.join(levels)}, not {shown}")
        levels = match.group(3).split()
        if len(levels) != len(reference.outputs):
            raise ModelCheckError(f"{reference.name}: step {step} printed {len(levels)} outputs, "
                                  f"not {len(reference.outputs)}")
        for name, level in zip(reference.outputs, levels):
            if level != outputs[name]:
                raise ModelCheckError(f"{reference.name}: step {step} ({shown}): the model gives {name}={level}, "
                                      f"the statetable {name}={outputs[name]}")
    if len(lines) != len(vectors):
        raise ModelCheckError(f"{reference.name}: the simulation printed {len(lines)} lines for {len(vectors)} steps")


def simulate(model, text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{name}.v"
    source.write_text(text)
    # no -gspecify, so that the model runs at zero delay
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", source.name, str(model)], folder)
    printed = run(["vvp", f"{name}.vvp"], folder)
    (folder / f"{name}.log").write_text(printed)
    return printed


def model_path(verilog_path):
    model = Path(verilog_path).resolve()
    if not model.is_file():
        raise ModelCheckError(f"no Verilog model {verilog_path}")
    return model


def check_model(cell_name, verilog_path, liberty_path, folder, seed=1, steps=STEPS, vectors=None):
    # vectors, where given, take the place of the seeded sequence
    reference = Reference(cell_name, liberty_path)
    if vectors is None:
        vectors, title = sequence(len(reference.inputs), seed, max(steps, 0)), f"seed {seed}"
    else:
        vectors, seed, title = [tuple(vector) for vector in vectors], None, "given vectors"
    steps = len(vectors) - 1
    if steps < 1:
        raise ModelCheckError(f"{cell_name}: {steps} steps check nothing")
    single_steps(reference, vectors)
    model = model_path(verilog_path)

    expected = reference.run(vectors)
    printed = simulate(model, bench(reference, vectors, title), folder, f"{cell_name}_bench")
    compare(reference, vectors, expected, printed)
    return {"cell": cell_name, "seed": seed, "steps": steps, "mismatches": 0}


@dataclass(frozen=True)
class Together:
    # a zero-delay step from a settled state in which the inputs numbered in moved change
    # together, with the stored level after each serial order of them
    vector: tuple
    state: int
    moved: tuple
    serial: dict

    @property
    def after(self):
        return tuple(1 - level if i in self.moved else level for i, level in enumerate(self.vector))

    @property
    def levels(self):
        return sorted(set(self.serial.values()))


def serial(function, vector, state, order):
    # the stored level after the inputs in order move one at a time, each through the statetable
    vector = list(vector)
    for i in order:
        vector[i] = 1 - vector[i]
        state = function.next(tuple(vector), state)
    return state


def together(function):
    # every step of two or more inputs from every settled state, each in all its orders
    width = len(function.inputs)
    found = []
    for vector, state in function.settled():
        for count in range(2, width + 1):
            for moved in combinations(range(width), count):
                found.append(Together(vector, state, moved,
                                      {order: serial(function, vector, state, order) for order in permutations(moved)}))
    return found


@dataclass(frozen=True)
class Run:
    # one assignment order of a step, driven into its own instance after a walk of single steps
    step: Together
    order: tuple
    start: tuple
    walk: tuple


def runs_of(reference):
    found = []
    try:
        steps = together(reference.function)
        for step in steps:
            (start, _), pins = reference.function.path(step.vector, step.state)
            for order in step.serial:
                found.append(Run(step, order, start, tuple(reference.inputs.index(pin) for pin in pins)))
    except CircuitError as error:
        raise ModelCheckError(str(error)) from None
    return found


def together_bench(reference, runs):
    inputs = reference.inputs
    outputs = list(reference.outputs)
    formats = " ".join(["%b"] * len(inputs)) + " : " + " ".join(["%b"] * len(outputs))
    lines = [
        f"// written by plmuller.views.modelcheck for {reference.name}, inputs moving together",
        "`timescale 1ns/1ps",
        "",
        f"module {reference.name}_together;",
    ]
    for k in range(len(runs)):
        ports = ", ".join([f".{name}(w{k}_{name})" for name in outputs] + [f".{name}(r{k}_{name})" for name in inputs])
        lines.append(f"\treg {', '.join(f'r{k}_{name}' for name in inputs)};")
        lines.append(f"\twire {', '.join(f'w{k}_{name}' for name in outputs)};")
        lines.append(f"\t{reference.name} dut{k} ({ports});")
    lines += ["", "\tinitial begin"]
    for k, item in enumerate(runs):
        signals = ", ".join([f"r{k}_{name}" for name in inputs] + [f"w{k}_{name}" for name in outputs])
        vector = list(item.start)
        lines.append(f"\t\t{{{', '.join(f'r{k}_{name}' for name in inputs)}}} = "
                     f"{len(inputs)}'b{''.join(str(level) for level in vector)};")
        lines.append("\t\t#1;")
        for i in item.walk:
            vector[i] = 1 - vector[i]
            lines.append(f"\t\tr{k}_{inputs[i]} = 1'b{vector[i]};")
            lines.append("\t\t#1;")
        lines.append(f'\t\t$display("run {k} held {formats}", {signals});')
        # the assignments of one step, one after the other within one time step
        for i in item.order:
            lines.append(f"\t\tr{k}_{inputs[i]} = 1'b{1 - vector[i]};")
        lines.append(f'\t\t#1 $display("run {k} moved {formats}", {signals});')
    lines += ["\tend", "endmodule", ""]
    return "\n".join(lines)


def settled_state(reference, step):
    return f"{reference.shown(step.vector)} {reference.node}={step.state}"


def describe(reference, item):
    names = [reference.inputs[i] for i in item.order]
    return (f"{reference.name} from {settled_state(reference, item.step)}, {' and '.join(names)} "
            f"moving together in that order")


def shown_outputs(levels):
    return " ".join(f"{name}={level}" for name, level in levels.items())


def compare_together(reference, runs, printed):
    lines = printed.splitlines()
    found = []
    for k, item in enumerate(runs):
        parsed = {}
        for index, kind in ((2 * k, "held"), (2 * k + 1, "moved")):
            if index >= len(lines):
                raise ModelCheckError(f"{describe(reference, item)}: the simulation printed no {kind} line "
                                      f"for run {k}")
            match = RUN.fullmatch(lines[index].strip())
            if not match:
                raise ModelCheckError(f"{reference.name}: cannot read line {index + 1} of the simulation: "
                                      f"'{lines[index].strip()}'")
            if int(match.group(1)) != k or match.group(2) != kind:
                raise ModelCheckError(f"{reference.name}: line {index + 1} is the {match.group(2)} line of run "
                                      f"{match.group(1)}, not the {kind} line of run {k}")
            printed_inputs = match.group(3).split()
            printed_outputs = match.group(4).split()
            if len(printed_outputs) != len(reference.outputs):
                raise ModelCheckError(f"{reference.name}: run {k} printed {len(printed_outputs)} outputs, "
                                      f"not {len(reference.outputs)}")
            parsed[kind] = (printed_inputs, dict(zip(reference.outputs, printed_outputs)))

        inputs, outputs = parsed["held"]
        held = reference.levels(item.step.vector, item.step.state)
        if inputs != [str(level) for level in item.step.vector] or outputs != held:
            raise ModelCheckError(f"{describe(reference, item)}: the walk to the settled state ends at "
                                  f"{' '.join(inputs)} : {shown_outputs(outputs)}, not "
                                  f"{reference.shown(item.step.vector)} : {shown_outputs(held)}")

        inputs, outputs = parsed["moved"]
        if inputs != [str(level) for level in item.step.after]:
            raise ModelCheckError(f"{describe(reference, item)}: the step applied {' '.join(inputs)}, "
                                  f"not {reference.shown(item.step.after)}")
        after = item.step.after
        allowed = [reference.levels(after, level) for level in item.step.levels]
        if outputs not in allowed:
            orders = " or ".join(f"{shown_outputs(reference.levels(after, level))} "
                                 f"({' then '.join(reference.inputs[i] for i in order)})"
                                 for order, level in item.step.serial.items())
            raise ModelCheckError(f"{describe(reference, item)}: the model gives {shown_outputs(outputs)}, "
                                  f"which no serial order gives: {orders}")
        found.append({"state": settled_state(reference, item.step),
                      "step": reference.shown(item.step.after),
                      "order": " ".join(reference.inputs[i] for i in item.order),
                      "result": shown_outputs(outputs),
                      "serial": ", ".join(f"{' then '.join(reference.inputs[i] for i in order)} "
                                          f"{shown_outputs(reference.levels(after, level))}"
                                          for order, level in item.step.serial.items())})
    if len(lines) != 2 * len(runs):
        raise ModelCheckError(f"{reference.name}: the simulation printed {len(lines)} lines for {len(runs)} runs "
                              f"of two lines")
    return found


def check_together(cell_name, verilog_path, liberty_path, folder):
    # each step of inputs moving together, in every order of assignment, must give the result of
    # one of the serial orders
    reference = Reference(cell_name, liberty_path)
    model = model_path(verilog_path)
    runs = runs_of(reference)
    if not runs:
        raise ModelCheckError(f"{cell_name}: no settled state has two inputs to move together")
    printed = simulate(model, together_bench(reference, runs), folder, f"{cell_name}_together")
    rows = compare_together(reference, runs, printed)
    return {"cell": cell_name, "steps": len({(item.step.vector, item.step.state, item.step.moved) for item in runs}),
            "runs": len(runs), "rows": rows}
