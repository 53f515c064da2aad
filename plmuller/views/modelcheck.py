import random
import re
import subprocess
from itertools import product
from pathlib import Path

from .libread import named, read, word

STEPS = 400
# seed 4 starts c2_1 where the statetable leaves the node unknown, so the x rows are checked too
SEEDS = (1, 2, 3, 4)
LEVELS = {"L": 0, "H": 1}
STEP = re.compile(r"step (\d+)((?: [01xz])+) :((?: [01xz])+)")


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
        self.outputs = {}
        for pin in pins:
            if word(pin.get("direction") or "") != "output":
                continue
            output = name_of(pin)
            function = re.sub(r"\s+", "", word(pin.get("function") or ""))
            if function not in (self.node, f"!{self.node}"):
                raise ModelCheckError(f"{cell_name}: the function '{function}' of {output} "
                                      f"is not {self.node} or !{self.node}")
            self.outputs[output] = function.startswith("!")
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

    def run(self, vectors):
        # the node starts unknown (None) and an N keeps it, unknown or not
        state = None
        found = []
        for vector in vectors:
            after = self.table[vector]
            if after != "N":
                state = LEVELS[after]
            found.append({output: "x" if state is None else str(state ^ inverted)
                          for output, inverted in self.outputs.items()})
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


def bench(reference, vectors, seed):
    inputs = reference.inputs
    outputs = list(reference.outputs)
    formats = " ".join(["%b"] * len(inputs)) + " : " + " ".join(["%b"] * len(outputs))
    signals = ", ".join(inputs + outputs)
    ports = ", ".join(f".{name}({name})" for name in outputs + inputs)
    lines = [
        f"// written by plmuller.views.modelcheck for {reference.name}, seed {seed}",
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


def check_model(cell_name, verilog_path, liberty_path, folder, seed=1, steps=STEPS):
    if steps < 1:
        raise ModelCheckError(f"{cell_name}: {steps} steps check nothing")
    reference = Reference(cell_name, liberty_path)
    model = Path(verilog_path).resolve()
    if not model.is_file():
        raise ModelCheckError(f"no Verilog model {verilog_path}")

    vectors = sequence(len(reference.inputs), seed, steps)
    expected = reference.run(vectors)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{cell_name}_bench.v"
    source.write_text(bench(reference, vectors, seed))
    # no -gspecify, so that the model runs at zero delay
    run(["iverilog", "-g2012", "-o", f"{cell_name}_bench.vvp", source.name, str(model)], folder)
    printed = run(["vvp", f"{cell_name}_bench.vvp"], folder)
    (folder / f"{cell_name}_bench.log").write_text(printed)

    compare(reference, vectors, expected, printed)
    return {"cell": cell_name, "seed": seed, "steps": steps, "mismatches": 0}
