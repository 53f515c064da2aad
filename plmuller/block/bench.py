import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = "pipe4"
CORNER = "typ_1p20V_25C"
BENCH = ROOT / "block" / f"{DESIGN}_tb.v"
SCRIPT = ROOT / "block" / "write_sdf.tcl"
NETLIST = ROOT / "build" / "block" / "6_final.v"
SPEF = ROOT / "build" / "block" / "6_final.spef"
FOLDER = ROOT / "build" / "block" / "bench"
VIEWS = ROOT / "build" / "views"
KIT_PREFIX = "sg13g2_"
VERDICT = re.compile(rf"{DESIGN}_tb (PASS|FAIL): (.*)")
INSTANCE = re.compile(r"^\s*(\S+)\s+(\\\S+ |[A-Za-z_][\w$]*)\s*\(", re.MULTILINE)


class BenchError(Exception):
    pass


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = folder / "lib" / f"sg13g2_stdcell_{CORNER}.lib"
    return liberty, [folder / "verilog" / "sg13g2_stdcell.v", folder / "verilog" / "sg13g2_udp.v"]


def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} {path}")
    if path.stat().st_size == 0:
        raise BenchError(f"the {what} {path} is empty")
    return path


def instances(netlist):
    # masters and names of the cells that the top module instantiates
    text = netlist.read_text()
    module = re.search(rf"^\s*module\s+{DESIGN}\b(.*?)^\s*endmodule\b", text, re.MULTILINE | re.DOTALL)
    if not module:
        raise BenchError(f"{netlist} holds no module {DESIGN}")
    found = {}
    for master, name in INSTANCE.findall(module.group(1)):
        if master in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        found[name.strip().lstrip("\\")] = master
    if not found:
        raise BenchError(f"{netlist}: module {DESIGN} instantiates no cell")
    return found


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on the PATH") from None
    output = done.stdout + done.stderr
    (folder / log).write_text(output)
    if done.returncode != 0:
        lines = [line for line in output.strip().splitlines() if line.strip()]
        shown = next((line for line in lines if re.search(r"error", line, re.IGNORECASE)),
                     lines[-1] if lines else "no message")
        raise BenchError(f"{command[0]} failed with status {done.returncode}: {shown.strip()}")
    return output


def write_sdf(netlist, spef, liberties, folder):
    sdf = folder / f"{DESIGN}.sdf"
    sdf.unlink(missing_ok=True)
    env = dict(os.environ, DESIGN=DESIGN, NETLIST=str(netlist), SPEF=str(spef), SDF=str(sdf),
               LIBERTY=" ".join(str(path) for path in liberties))
    command = ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    try:
        done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("sta is not on the PATH") from None
    output = done.stdout + done.stderr
    (folder / f"{DESIGN}_sdf.log").write_text(output)
    problems = [line for line in output.splitlines() if re.match(r"\s*(Error|Warning)", line)]
    if problems:
        raise BenchError(f"sta: {problems[0].strip()}")
    if done.returncode != 0 or "sdf written" not in output.splitlines():
        raise BenchError(f"sta stopped before it wrote the SDF (status {done.returncode})")
    return sdf


def triples(values, where):
    found = re.findall(r"\(([^()]*)\)", values)
    if not 1 <= len(found) <= 2 or re.sub(r"\([^()]*\)|\s", "", values):
        raise BenchError(f"{where}: cannot read the delays '{values.strip()}'")
    for triple in found:
        if triple.strip() and not re.fullmatch(r"\s*-?[\d.]+:-?[\d.]*:-?[\d.]+\s*", triple):
            raise BenchError(f"{where}: cannot read the delay '({triple})'")
    return [triple.strip() or None for triple in found]


def latest(values):
    return max(values, key=lambda triple: float(triple.split(":")[-1]))


def merge(entries, where):
    # an entry of one value is OpenSTA's rise only when another entry of the path gives the fall
    rises, falls, singles = [], [], []
    for values in entries:
        if len(values) == 1:
            singles.append(values[0])
        else:
            rises += [values[0]] if values[0] else []
            falls += [values[1]] if values[1] else []
    rises += singles
    if not falls:
        falls = singles
    if not rises or not falls:
        raise BenchError(f"{where}: the conditional delays give no {'rise' if not rises else 'fall'}")
    return f"({latest(rises)}) ({latest(falls)})"


def unconditional(sdf, target):
    # Icarus skips every IOPATH under a COND without a word, and the project's Liberty gives
    # the C-element arcs an sdf_cond, so every path that has one gets its delays merged into
    # one IOPATH, the latest of each edge, which the models' unconditional paths take. A
    # condition of several terms holds one level of parentheses (c2r_1's clear arc)
    entry = re.compile(r"[ \t]*(\(COND\s+(?:[^()]|\([^()]*\))*?)?\(IOPATH\s+(\S+)\s+(\S+)\s+"
                       r"((?:\([^()]*\)\s*)+)\)(?(1)\s*\))[ \t]*\n?")
    blocks = re.split(r"(?=\(CELL\b)", sdf.read_text(errors="replace"))
    written = [blocks[0]]
    for block in blocks[1:]:
        instance = re.search(r"\(INSTANCE\s*([^)\s]*)\s*\)", block)
        where = f"{sdf.name}, instance {instance.group(1) if instance else '?'}"
        found = list(entry.finditer(block))
        conditional = {(match.group(2), match.group(3)) for match in found if match.group(1)}
        if not conditional:
            written.append(block)
            continue
        paths = {}
        for match in found:
            if (match.group(2), match.group(3)) in conditional:
                paths.setdefault((match.group(2), match.group(3)), []).append(triples(match.group(4), where))
        merged = "".join(f"    (IOPATH {start} {end} {merge(entries, f'{where} {start} to {end}')})\n"
                         for (start, end), entries in paths.items())
        first = found[0].start()
        rest = entry.sub(lambda match: "" if (match.group(2), match.group(3)) in conditional else match.group(0),
                         block[first:])
        written.append(block[:first] + merged + rest)
    text = "".join(written)
    if "COND" in text:
        raise BenchError(f"{sdf} holds a COND that is not a conditional IOPATH")
    target.write_text(text)
    return target


def check_sdf(sdf, cells):
    # every instance of the netlist must have its delays in the SDF, none of them zero
    text = sdf.read_text(errors="replace")
    design = re.search(r'\(DESIGN\s+"([^"]*)"\)', text)
    if not design or design.group(1) != DESIGN:
        raise BenchError(f"{sdf} is not an SDF of {DESIGN}")
    if text.count("(") != text.count(")"):
        raise BenchError(f"{sdf} has unbalanced parentheses")
    named = set()
    for block in re.split(r"(?=\(CELL\b)", text)[1:]:
        instance = re.search(r"\(INSTANCE\s*([^)\s]*)\s*\)", block)
        if not instance:
            raise BenchError(f"{sdf}: a CELL names no INSTANCE")
        name = instance.group(1).replace("\\", "")
        for start, end, values in re.findall(r"\(IOPATH\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)", block):
            delays = [float(part) for triple in triples(values, f"{sdf.name}, {name}") if triple
                      for part in triple.split(":") if part]
            if not delays or max(delays) <= 0:
                raise BenchError(f"{sdf} gives {name} no delay from {start} to {end}")
            named.add(name)
    missing = sorted(name for name in cells if name not in named)
    if missing:
        raise BenchError(f"{sdf} gives no delays for {', '.join(missing[:5])}")


def simulate(bench, netlist, sdf, models, folder):
    compiled = f"{DESIGN}_tb.vvp"
    (folder / compiled).unlink(missing_ok=True)
    # the max of each min:typ:max, because OpenSTA's header gives no typ and Icarus reports
    # the missing value as an SDF ERROR
    run(["iverilog", "-Tmax", "-g2012", "-gspecify", "-ginterconnect", f'-DSDF="{sdf}"', "-s", f"{DESIGN}_tb",
         "-o", compiled, str(bench), str(netlist), *map(str, models)], folder, f"{DESIGN}_tb_compile.log")
    output = run(["vvp", "-n", compiled], folder, f"{DESIGN}_tb.log")

    # annotation that fails leaves the delays at zero, and the simulation runs on regardless
    problems = [line for line in output.splitlines()
                if re.search(r"SDF (ERROR|WARNING)|error", line, re.IGNORECASE)]
    if problems:
        raise BenchError(f"vvp: {problems[0].strip()}")
    verdicts = [VERDICT.search(line) for line in output.splitlines()]
    verdicts = [match for match in verdicts if match]
    if len(verdicts) != 1:
        raise BenchError(f"the testbench printed {len(verdicts)} verdicts, not one")
    return verdicts[0].group(1) == "PASS", verdicts[0].group(2)


def check_block(netlist=NETLIST, spef=SPEF, sdf=None, bench=BENCH, folder=FOLDER):
    netlist = need(netlist, "routed netlist").resolve()
    bench = need(bench, "testbench").resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = instances(netlist)

    own = sorted({master for master in cells.values() if not master.startswith(KIT_PREFIX)})
    kit_liberty, kit_models = kit_files()
    liberties = [need(kit_liberty, "kit Liberty")]
    liberties += [need(VIEWS / "lib" / CORNER / f"{cell}.lib", "Liberty") for cell in own]
    models = [need(VIEWS / "verilog" / f"{cell}.v", "Verilog model") for cell in own]
    models += [need(path, "kit Verilog model") for path in kit_models]

    if sdf is None:
        sdf = write_sdf(netlist, need(spef, "SPEF").resolve(), liberties, folder)
    sdf = need(sdf, "SDF").resolve()
    check_sdf(sdf, cells)
    annotated = unconditional(sdf, folder / f"{DESIGN}_icarus.sdf")
    check_sdf(annotated, cells)
    return simulate(bench, netlist, annotated, models, folder)
