import argparse
import json
import sys
import tomllib
from pathlib import Path

from .corners import CharError, corners
from ..circuits import CELLS as DESCRIBED, CircuitError, Row, cell as describe
from ..circuits.function import Function, function_of
from ..report import ReportError, commit, table as rst_table

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python -m plmuller.char.budget"
CONFIG = ROOT / "signoff" / "plmuller.toml"

# the library of the plan, by function; cells that are not built are counted from these
PLANNED = {
    "c2_1": (("A", "B"), ("L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"), ()),
    "c2_2": (("A", "B"), ("L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"), ()),
    "c2asym_1": (("A", "B"), ("H H : - : H", "- L : - : L", "L H : - : N"), ()),
    "c2r_1": (("A", "B", "RESET_B"),
              ("- - L : - : L", "L L H : - : L", "H H H : - : H", "L H H : - : N", "H L H : - : N"), ("RESET_B",)),
    "c3_1": (("A", "B", "C"), ("L L L : - : L", "H H H : - : H", "L L H : - : N", "L H L : - : N",
                               "L H H : - : N", "H L L : - : N", "H L H : - : N", "H H L : - : N"), ()),
    "hs_1": (("RI", "AO", "RESET_B"),
             ("- - L : - : L", "H L H : - : H", "L H H : - : L", "L L H : - : N", "H H H : - : N"), ("RESET_B",)),
}
# flip-flops, from the plan's run list: clock-to-Q 2 x 49 points, constraints 8 tables x 16 points x
# about 8 transients; a 32-transistor event costs about twice a C-element's. A clock-to-Q point
# is costed as an arc point, and a constraint transient, whose output is lightly loaded, as a
# lone edge
FLOPS = ("detff_c_1", "detff_hc_1")
FLOP_CLOCK = 98
FLOP_CONSTRAINT = 8 * 16 * 8
FLOP_COST = 2.0

# the rest of the plan's budget, in serial minutes and CPU-minutes. make block is recounted
# from its runs now that it exists: the interim block took 45 to 57 s of wall time on two
# cores, most of it the flow's own start-up at each step, so it is budgeted at one minute
# The drive floor row counts make's study, whose control takes 17 CPU-s, and signoff's bench of
# each cell at the typical corner, each with the reference: about 10 CPU-s a cell in each (c2_1
# 6 s, c2r_1 16 s) for the nine cells. The PCell gallery's signoff run took 41 to 47 s of wall
# time on two cores, with its on-current benches at three corners. The mutex bench, whole under
# signoff (a nominal run at each corner with its tau sweep, 30 samples of signoff's at the
# typical corner and 30 of its own at each of the others), took 741 CPU-s in
# `signoff sim signoff/plmuller.toml mutex --samples 30`
OTHER = (
    ("set-up, pytest, GDS, CDL, LEF, extraction", 4, 2),
    ("drive floor, make's study and signoff's benches", 0, 4),
    ("PCell gallery and its signoff run", 1, 1),
    ("make block", 1, 0),
    ("mutex bench: 3 nominal runs, 90 mismatch samples", 0, 12.5),
    ("signoff run, whole, with faults and the other benches", 1, 30),
)
LIMIT = 60
CORES = 2


class BudgetError(Exception):
    pass


def function(name):
    inputs, table, resets = PLANNED[name]
    rows = []
    for text in table:
        words = [part.strip() for part in text.split(":")]
        rows.append(Row(*words))
    return Function(inputs, rows, name, resets)


def shape(name):
    # arc side states and lone side states, from the description of a cell that has one, else
    # from its statetable in PLANNED
    found = function_of(describe(name)) if name in DESCRIBED else function(name)
    arcs = sum(len(arc.sides) for arc in found.arcs())
    lones = sum(len(lone.sides) for lone in found.lones())
    return arcs, lones


def measured(build, cells):
    # per listed cell and corner: points and CPU by kind of run
    found = {}
    for name in cells:
        for corner in corners():
            path = Path(build) / "char" / name / corner.name / "result.json"
            try:
                result = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise BudgetError(f"cannot read {path}: {error}") from None
            kinds = {}
            for run in result["run_list"]:
                kind = "arc" if run["name"].startswith("arc_") else run["name"].split("_")[0]
                points, cpu = kinds.get(kind, (0, 0.0))
                kinds[kind] = (points + run["points"], cpu + run["cpu_s"])
            arcs, lones = shape(name)
            found[(name, corner.name)] = {"result": result, "kinds": kinds, "arcs": arcs, "lones": lones}
    if not found:
        raise BudgetError("no cell was measured")
    return found


def rates(found):
    # CPU seconds a point by kind, and arc points a side state with the bends, over every measured run
    totals = {}
    arc_points = arc_sides = 0
    for entry in found.values():
        for kind, (points, cpu) in entry["kinds"].items():
            count, seconds = totals.get(kind, (0, 0.0))
            totals[kind] = (count + points, seconds + cpu)
        arc_points += entry["kinds"].get("arc", (0, 0))[0]
        arc_sides += entry["arcs"]
    for kind in ("arc", "lone", "leakage", "calibration"):
        if not totals.get(kind, (0, 0))[0]:
            raise BudgetError(f"no {kind} run was measured")
    per_point = {kind: seconds / count for kind, (count, seconds) in totals.items()}
    return per_point, arc_points / arc_sides


def project(per_point, arc_per_side, count_corners, leakage_states=8):
    # CPU minutes of characterisation for each planned cell at every corner
    rows = []
    for name in list(PLANNED) + [name for name in DESCRIBED if name not in PLANNED]:
        arcs, lones = shape(name)
        cpu = (arcs * arc_per_side * per_point["arc"] + lones * 7 * per_point["lone"]
               + leakage_states * per_point["leakage"] + 4 * per_point["calibration"])
        rows.append((name, round(arcs * arc_per_side + lones * 7), cpu * count_corners / 60))
    for name in FLOPS:
        cpu = (FLOP_CLOCK * per_point["arc"] + FLOP_CONSTRAINT * per_point["lone"]) * FLOP_COST
        rows.append((name, FLOP_CLOCK + FLOP_CONSTRAINT, cpu * count_corners / 60))
    return rows


def render(found, per_point, arc_per_side, rows, count_corners, revision=""):
    lines = [f".. written by {COMMAND} at commit {revision}", "", "Characterisation budget",
             "=======================", ""]
    lines += [
        "The characteriser prints the count of its runs and points and their CPU time for each cell and",
        "corner. The figures below were read from the results of the last characterisation of the",
        f"listed cells, read at commit {revision}, and the whole library of the plan is projected",
        "from them, cell by cell, from the arc lists that each cell's function gives.",
        "",
        "Measured",
        "--------",
        "",
    ]
    table = [("cell", "corner", "runs", "points", "CPU s")]
    for (name, corner), entry in found.items():
        result = entry["result"]
        table.append((name, corner, str(result["runs"]), str(result["count"]), f"{result['cpu_s']:.1f}"))
    lines += rst(table) + [""]
    lines += [
        "CPU time a point, by kind of run, over the measured runs: "
        + ", ".join(f"{kind} {seconds:.3f} s" for kind, seconds in sorted(per_point.items())) + ".",
        f"An arc side state took {arc_per_side:.1f} points with the lines added at sharp bends.",
        "",
        "Projection",
        "----------",
        "",
        f"Each cell at {count_corners} corners, in CPU-minutes. The flip-flops follow the plan's run list",
        "(clock-to-Q 98 points and 8 constraint tables of 16 points at about 8 transients). A",
        "clock-to-Q point is costed as a C-element arc point and a constraint transient, whose output",
        "is lightly loaded, as a lone input edge, each at twice the C-element's cost, because a",
        "flip-flop netlist is about three times larger.",
        "",
    ]
    table = [("cell", "points a corner", "CPU-min")]
    total = 0.0
    for name, points, cpu in rows:
        table.append((name, str(points), f"{cpu:.1f}"))
        total += cpu
    table.append(("characterisation", "", f"{total:.1f}"))
    lines += rst(table) + [""]
    serial = sum(row[1] for row in OTHER)
    cpu = total + sum(row[2] for row in OTHER)
    wall = serial + cpu / CORES
    table = [("step", "serial min", "CPU-min")] + [(step, str(s), str(c)) for step, s, c in OTHER]
    table.append(("characterisation, whole library", "0", f"{total:.1f}"))
    table.append(("total", str(serial), f"{cpu:.1f}"))
    lines += [
        "Against the rest of the plan's budget, in serial minutes and CPU-minutes. The make block row",
        "is recounted from the interim block's runs, which took 45 to 57 s on two cores.",
        "",
    ] + rst(table) + [
        "",
        f"On {CORES} cores that is {serial} + {cpu:.1f} / {CORES} = {wall:.1f} minutes against a limit of "
        f"{LIMIT}, so the projection {'fits' if wall <= LIMIT else 'does not fit'}.",
        "",
    ]
    return "\n".join(lines), wall


def rst(rows):
    return rst_table(rows[0], rows[1:]).splitlines()


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]
        found = measured(args.build, cells)
        per_point, arc_per_side = rates(found)
        count_corners = len(corners())
        rows = project(per_point, arc_per_side, count_corners)
        text, wall = render(found, per_point, arc_per_side, rows, count_corners, commit())
    except (BudgetError, CharError, CircuitError, ReportError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    path = Path(args.build) / "views" / "doc" / "characterisation.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}: {wall:.1f} minutes on {CORES} cores projected for the library")
    return 0


if __name__ == "__main__":
    sys.exit(main())
