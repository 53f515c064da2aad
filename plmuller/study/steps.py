import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..char import CharError, grid, results
from ..char.characterise import Cell, processed
from ..char.corners import MODELS, corner as find_corner, kit_root, spiceinit
from ..char.ngspice import simulate
from ..char.plan import arc_run, calibration_run, leak_run, lone_run
from ..report import table

COMMAND = "python -m plmuller.study.steps"
BUILD = Path("build") / "study" / "steps"

# a reference at a fine pinned step and a doubled settle margin
REFERENCE_STEP = 0.0005
REFERENCE_MARGIN = 3.0
PAIRS = [(slew, load) for slew in (0.0186, 0.174, 0.6408, 2.5074) for load in (0.001, 0.0234, 0.039, 0.3)]


def jobs_for(cell, corner, timing, models, label, step=None, margin=None):
    # every arc at the study's pairs and every lone edge, at the characteriser's rule or a fixed step
    saved = grid.SETTLE_MARGIN
    if margin:
        grid.SETTLE_MARGIN = margin
    try:
        found = []
        for arc in cell.function.arcs():
            run = arc_run(cell.function, arc, cell.output, corner, timing, PAIRS, name=f"{label}_arc_{arc.pin}_{arc.edge}")
            found.append(run)
        for lone in cell.function.lones():
            run = lone_run(cell.function, lone, cell.output, corner, timing)
            run.name = f"{label}_{run.name}"
            found.append(run)
    finally:
        grid.SETTLE_MARGIN = saved
    if step:
        for run in found:
            for point in run.points:
                point.tmax = step * 1e-9
    jobs = []
    for run in found:
        job = cell.job(corner, run, models)
        job.folder = BUILD / cell.name / corner.name / run.name
        jobs.append(job)
    return jobs


def study(name, corner_name, workers):
    cell = Cell(name)
    corner = find_corner(corner_name)
    kit = kit_root()
    init = spiceinit(kit)
    models = kit / MODELS

    def go(job, leaks=None):
        values, cpu = simulate(job.text, job.folder, job.expected, kit, init)
        return processed(job, values, leaks), cpu

    calibration = cell.job(corner, calibration_run(cell.function, cell.output, corner), models)
    calibration.folder = BUILD / name / corner.name / "calibration"
    timing = results.timing(go(calibration)[0])
    leak = cell.job(corner, leak_run(cell.function, cell.output, corner, timing), models)
    leak.folder = BUILD / name / corner.name / "leakage"
    leaks = go(leak)[0]

    rule = jobs_for(cell, corner, timing, models, "rule")
    reference = jobs_for(cell, corner, timing, models, "reference", REFERENCE_STEP, REFERENCE_MARGIN)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(lambda job: go(job, leaks), rule + reference))
    ruled, referred = found[:len(rule)], found[len(rule):]

    rows = []
    for kind in ("arc", "lone"):
        worst = {}
        cpu = points = 0
        for job, (values, seconds), (fine, _) in zip(rule, ruled, referred):
            if job.run.kind != kind:
                continue
            cpu += seconds
            points += len(job.run.points)
            for key, measured in values.items():
                for figure, scale in (("delay", 1e12), ("slew", 1e12), ("energy", 1e15), ("capacitance", 1e15)):
                    # an arc's capacitance is read at the first grid point only
                    if figure not in measured or (figure == "capacitance" and kind == "arc"
                                                  and key[:2] != (grid.SLEWS[0], grid.LOADS[0])):
                        continue
                    miss = abs(measured[figure] - fine[key][figure]) * scale
                    share = miss / (abs(fine[key][figure]) * scale) * 100
                    old = worst.get(figure, (0.0, 0.0))
                    worst[figure] = (max(old[0], miss), max(old[1], share))
        for figure, (miss, share) in worst.items():
            unit = {"delay": "ps", "slew": "ps", "energy": "fJ", "capacitance": "fF"}[figure]
            rows.append((kind, figure, f"{miss:.3f} {unit}", f"{share:.2f}", f"{cpu / points:.3f}"))
    return timing, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cell")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        timing, rows = study(args.cell, args.corner, args.workers)
    except CharError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"{COMMAND} {args.cell} --corner {args.corner}: the characteriser's pinned steps against "
          f"{REFERENCE_STEP * 1e3:g} ps with a settle margin of {REFERENCE_MARGIN:g}; {timing}")
    print(table(("runs", "figure", "largest miss", "largest share %", "CPU s a point at the rule"), rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
