import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .corners import CharError

DECK = "run.sp"
LOG = "ngspice.log"
TAIL = 20

# ngspice goes on after these inside a .control loop and still exits 0
FAILURES = re.compile(r"failed|error|transient op|timestep too small", re.I)
BEGIN = re.compile(r"^@begin (\d+)\s*$")
POINT = re.compile(r"^@point (\d+)(.*)$")


def tail(text, count=TAIL):
    return "\n".join(text.splitlines()[-count:])


def parse(text, expected):
    # expected: (tag, measure names) in the order the deck runs them
    sections = []
    current = None
    preamble = []
    for line in text.splitlines():
        begin = BEGIN.match(line)
        if begin:
            current = [int(begin.group(1)), [], None]
            sections.append(current)
            continue
        point = POINT.match(line)
        if point:
            if current is None or current[2] is not None or int(point.group(1)) != current[0]:
                raise CharError(f"the log has a stray result line: {line.strip()}")
            current[2] = point.group(2).split()
            continue
        if current is None:
            preamble.append(line)
        else:
            current[1].append(line)

    bad = [line for line in preamble if FAILURES.search(line)]
    if bad:
        raise CharError(f"ngspice reports, before the first point: {bad[0].strip()}")
    if len(sections) != len(expected):
        raise CharError(f"the log holds {len(sections)} points, not {len(expected)}")

    values = {}
    for (tag, names), (found, body, words) in zip(expected, sections):
        if found != tag:
            raise CharError(f"the log holds point {found} where point {tag} was due")
        bad = [line for line in body if FAILURES.search(line)]
        if bad:
            raise CharError(f"point {tag}: ngspice reports: {bad[0].strip()}")
        if words is None:
            raise CharError(f"point {tag} has no result line")
        if len(words) != len(names):
            raise CharError(f"point {tag} gives {len(words)} values, not {len(names)}")
        numbers = {}
        for name, word in zip(names, words):
            try:
                number = float(word)
            except ValueError:
                raise CharError(f"point {tag}: {name} reads {word!r}, not a number") from None
            if not math.isfinite(number):
                raise CharError(f"point {tag}: {name} reads {word!r}")
            numbers[name] = number
        values[tag] = numbers
    return values


def launch(text, folder, kit, init, program="ngspice", deck=DECK):
    # one single-threaded ngspice run in a fresh folder: its log, exit status and CPU seconds
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / deck).write_text(text)
    (folder / ".spiceinit").write_text(init)
    env = {**os.environ, "PDK_ROOT": str(kit), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1",
           "SPICE_USERINIT_DIR": str(folder.resolve())}
    with open(folder / LOG, "w") as log:
        try:
            process = subprocess.Popen([program, "-b", deck], cwd=folder, env=env, stdout=log,
                                       stderr=subprocess.STDOUT)
        except OSError as error:
            raise CharError(f"cannot start {program}: {error}") from None
        _, status, usage = os.wait4(process.pid, 0)
    return (folder / LOG).read_text(errors="replace"), os.waitstatus_to_exitcode(status), \
        usage.ru_utime + usage.ru_stime


def simulate(text, folder, expected, kit, init, program="ngspice"):
    log, status, cpu = launch(text, folder, kit, init, program)
    if status != 0:
        raise CharError(f"ngspice failed in {folder} with status {status}\n{tail(log)}")
    try:
        return parse(log, expected), cpu
    except CharError as error:
        raise CharError(f"{folder}: {error}\n{tail(log)}") from None
