import hashlib
import json
import os
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from . import grid, results
from .corners import MODELS, CharError, corners, kit_root, spiceinit
from .deck import ports_of, render
from .ngspice import simulate
from .plan import arc_run, calibration_run, function_of, runs as plan_runs
from ..circuits import cell as describe

BUILD = Path("build")
RESULT = "result.json"


def workers():
    # as nproc counts them: the cores that this process may run on
    return len(os.sched_getaffinity(0)) or 1


class Job:
    def __init__(self, corner, run, folder, text):
        self.corner = corner
        self.run = run
        self.folder = folder
        self.text = text
        self.expected = [(point.tag, point.measures) for point in run.points]
        self.cpu = 0.0


class Cell:
    def __init__(self, name, build=BUILD, netlist=None, limits=None):
        self.description = describe(name)
        self.name = name
        self.build = Path(build)
        self.netlist = Path(netlist) if netlist else self.build / "extracted" / f"{name}.spice"
        if not self.netlist.is_file():
            raise CharError(f"no extracted netlist {self.netlist}; run `signoff extract signoff/plmuller.toml {name}`")
        self.ports = ports_of(self.netlist, name)
        if self.ports != list(self.description.pins):
            raise CharError(f"{self.netlist} has ports {' '.join(self.ports)}, "
                            f"the description {' '.join(self.description.pins)}")
        self.corners = corners(limits) if limits else corners()
        self.digest = hashlib.sha256(self.netlist.read_bytes()).hexdigest()
        self.outputs = self.description.outputs
        self.function = function_of(self.description)

    @property
    def output(self):
        if len(self.outputs) != 1:
            raise CharError(f"{self.name} has outputs {' '.join(self.outputs)}, not one")
        return self.outputs[0]

    def job(self, corner, run, models):
        text = render(run, self.name, corner, self.netlist.resolve(), self.ports,
                      self.description.inputs, self.outputs, models)
        return Job(corner, run, self.build / "char" / self.name / corner.name / run.name, text)


class Pool:
    def __init__(self, kit, count, program):
        self.kit = kit
        self.init = spiceinit(kit)
        self.count = count
        self.program = program
        self.done = []

    def __call__(self, jobs):
        # every job to its end, or the first failure with the rest cancelled
        found = {}
        if not jobs:
            return found
        with ThreadPoolExecutor(max_workers=self.count) as executor:
            futures = {executor.submit(simulate, job.text, job.folder, job.expected, self.kit, self.init,
                                       self.program): job for job in jobs}
            done, pending = wait(futures, return_when=FIRST_EXCEPTION)
            for future in pending:
                future.cancel()
            for future in done:
                if future.exception() is not None:
                    executor.shutdown(cancel_futures=True)
                    raise future.exception()
            for future, job in futures.items():
                found[job], job.cpu = future.result()
        self.done += jobs
        return found


def processed(job, values, leaks=None):
    vdd = job.corner.vdd
    found = {}
    for point in job.run.points:
        where = f"{job.folder} point {point.tag}"
        measured = values[point.tag]
        if job.run.kind == "leakage":
            found[point.key] = results.leakage(point, measured, vdd, where)
        elif job.run.kind == "calibration":
            found[point.key] = results.calibration(point, measured, vdd, where)
        else:
            found[point.key] = results.edge(point, measured, vdd, where, leaks)
    return found


class Refinement:
    # one arc's grid while sharp bends are probed and lines added
    def __init__(self, run, measured):
        self.run = run
        self.measured = measured
        self.index = [list(run.index_1), list(run.index_2)]
        self.added = [0, 0]
        self.pending = [self.suspects(axis) for axis in (0, 1)]
        self.rounds = 0

    def sides(self):
        return range(len(self.run.subject.sides))

    def known(self, pair):
        return all((pair[0], pair[1], s) in self.measured for s in self.sides())

    def worst(self, pair, name):
        return max(self.measured[(pair[0], pair[1], s)][name] for s in self.sides())

    def suspects(self, axis):
        # the first interval, and any other whose neighbours' parabolas miss its midpoint
        index, other = self.index[axis], self.index[1 - axis]
        found = [(index[0], index[1])]
        for low in range(1, len(index) - 1):
            for line in other:
                pairs = [(x, line) if axis == 0 else (line, x) for x in index]
                if not all(self.known(pair) for pair in pairs):
                    continue
                if any(grid.estimate(index, [self.worst(pair, name) for pair in pairs], low) > 1
                       for name in ("delay", "slew")):
                    found.append((index[low], index[low + 1]))
                    break
        return found

    def probes(self):
        found = []
        for axis in (0, 1):
            found += grid.probes(axis, self.pending[axis], *self.index)
        return [pair for pair in dict.fromkeys(found) if not self.known(pair)]

    def judge(self):
        # add the lines that the probes call for, worst first, within each axis's cap
        halves = [[], []]
        for axis in (0, 1):
            misses = []
            lines = (self.index[1][0], self.index[1][-1]) if axis == 0 else (self.index[0][0], self.index[0][-1])
            for low, high in self.pending[axis]:
                middle = grid.midpoint(low, high)
                miss = 0.0
                for line in lines:
                    at = (lambda x: (x, line)) if axis == 0 else (lambda x: (line, x))
                    for name in ("delay", "slew"):
                        miss = max(miss, grid.missed(self.worst(at(low), name), self.worst(at(high), name),
                                                     self.worst(at(middle), name)))
                if miss > 1:
                    misses.append((miss, low, high, middle))
            for miss, low, high, middle in sorted(misses, reverse=True):
                if self.added[axis] >= grid.BEND_MOST:
                    break
                self.index[axis] = sorted(self.index[axis] + [middle])
                self.added[axis] += 1
                if miss > grid.BEND_HALVES:
                    halves[axis] += [(low, middle), (middle, high)]
        self.rounds += 1
        self.pending = halves if self.rounds < grid.BEND_ROUNDS else [[], []]

    def fill(self):
        return [(slew, load) for slew in self.index[0] for load in self.index[1] if not self.known((slew, load))]


def characterise(name, corner_names=None, count_workers=None, build=BUILD, netlist=None,
                 program="ngspice", limits=None, say=print):
    cell = Cell(name, build, netlist, limits)
    chosen = [corner for corner in cell.corners if not corner_names or corner.name in corner_names]
    missing = set(corner_names or ()) - {corner.name for corner in chosen}
    if missing:
        raise CharError(f"no corner {', '.join(sorted(missing))}")
    kit = kit_root()
    models = kit / MODELS
    pool = Pool(kit, count_workers or workers(), program)
    started = time.monotonic()

    # window and step sizes from the cell's own output
    calibrations = [cell.job(corner, calibration_run(cell.function, cell.outputs, corner), models)
                    for corner in chosen]
    values = pool(calibrations)
    timings = {job.corner.name: results.timing(processed(job, values[job])) for job in calibrations}

    plans = {corner.name: plan_runs(cell.function, cell.outputs, corner, timings[corner.name])
             for corner in chosen}
    jobs = [cell.job(corner, run, models) for corner in chosen for run in plans[corner.name]]
    say(f"{name}: {len(jobs)} runs, {sum(len(job.run.points) for job in jobs)} points "
        f"at {len(chosen)} corners on {pool.count} workers")
    values = pool(jobs)
    measured = {}
    leaks = {}
    for job in jobs:
        if job.run.kind == "leakage":
            leaks[job.corner.name] = measured[(job.corner.name, job.run.name)] = processed(job, values[job])
    for job in jobs:
        if job.run.kind != "leakage":
            measured[(job.corner.name, job.run.name)] = processed(job, values[job], leaks.get(job.corner.name))

    # sharp bends: probe, add lines, fill them in, with the next round's probes in the same pass
    refinements = {(corner.name, run.name): Refinement(run, measured[(corner.name, run.name)])
                   for corner in chosen for run in plans[corner.name] if run.kind == "arc"}
    for step in range(grid.BEND_ROUNDS + 1):
        extra = []
        for corner in chosen:
            for run in plans[corner.name]:
                refinement = refinements.get((corner.name, run.name))
                if refinement is None:
                    continue
                pairs = refinement.fill() if step else []
                pairs += [pair for pair in refinement.probes() if pair not in pairs]
                if pairs:
                    more = arc_run(cell.function, run.subject, cell.outputs, corner, timings[corner.name],
                                   pairs, name=f"{run.name}_bends{step + 1}")
                    job = cell.job(corner, more, models)
                    job.refinement = refinement
                    extra.append(job)
        if not extra:
            break
        say(f"{name}: {len(extra)} runs for sharp bends, {sum(len(job.run.points) for job in extra)} points")
        values = pool(extra)
        for job in extra:
            job.refinement.measured.update(processed(job, values[job], leaks[job.corner.name]))
        for job in extra:
            job.refinement.judge()

    for corner in chosen:
        jobs = [job for job in pool.done if job.corner is corner]
        result = write(cell, corner, plans[corner.name], measured, refinements, jobs, timings[corner.name])
        say(f"{name} {corner.name}: {result['count']} points in {result['runs']} runs, "
            f"{result['cpu_s']:.1f} s of CPU")
    say(f"{name}: {time.monotonic() - started:.1f} s wall")
    return [cell.build / "char" / name / corner.name / RESULT for corner in chosen]


def write(cell, corner, runs, measured, refinements, jobs, timing):
    function = cell.function
    arcs = []
    lones = []
    leakage = []
    counted = set()
    capacitance = {pin: {"rise": [], "fall": []} for pin in cell.description.inputs}
    for run in runs:
        found = measured[(corner.name, run.name)]
        if run.kind == "arc":
            refinement = refinements[(corner.name, run.name)]
            index_1, index_2 = refinement.index
            arc = run.subject
            groups = function.groups(arc)
            tables = results.arc_tables(run, found, index_1, index_2,
                                        [[arc.sides.index(side) for side in sides] for _, sides in groups])
            arcs.append({
                "pin": arc.pin, "edge": arc.edge, "output": arc.output_pin, "output_edge": arc.output,
                "kind": arc.kind, "sense": arc.sense, "sides": [list(side) for side in arc.sides],
                "index_1": list(index_1), "index_2": list(index_2),
                "delay": tables["delay"], "slew": tables["slew"], "energy": tables["energy"],
                "groups": [{"when": when, "sides": [list(side) for side in sides], **values}
                           for (when, sides), values in zip(groups, tables["groups"])],
                "steps": sorted({point.tmax for job in jobs if job.run.subject is arc for point in job.run.points}),
            })
            # an input edge that moves two outputs is counted once
            first = (grid.SLEWS[0], grid.LOADS[0])
            for s, side in enumerate(arc.sides):
                start = (arc.pin, function.start(arc, side))
                if start not in counted:
                    counted.add(start)
                    capacitance[arc.pin][arc.edge].append(found[first + (s,)]["capacitance"])
        elif run.kind == "lone":
            lone = run.subject
            table = results.lone_tables(run, found)
            for s, side in enumerate(lone.sides):
                lones.append({
                    "pin": lone.pin, "edge": lone.edge, "when": function.state_of(lone, side),
                    "index_1": list(run.index_1), "energy": table[s],
                })
                capacitance[lone.pin][lone.edge].append(found[(grid.SLEWS[0], s)]["capacitance"])
        elif run.kind == "leakage":
            for point in run.points:
                vector, state = point.key
                leakage.append({"when": function.condition(vector, state), "node": state,
                                "power": found[point.key]["total"], "supply": found[point.key]["vdd"]})

    for pin, edges in capacitance.items():
        for edge, values in edges.items():
            if not values:
                raise CharError(f"{cell.name} {corner.name}: no {edge} edge of {pin} was simulated")

    result = {
        "cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
        "temp": corner.temp, "netlist": str(cell.netlist), "netlist_sha256": cell.digest,
        "inputs": list(cell.description.inputs), "outputs": list(cell.outputs),
        "timing_ns": {"settle_low": timing.settle_low, "settle_high": timing.settle_high,
                      "slew_high": timing.slew_high},
        "arcs": arcs, "lones": lones, "leakage": leakage, "capacitance": capacitance,
        "runs": len(jobs), "count": sum(len(job.run.points) for job in jobs),
        "cpu_s": round(sum(job.cpu for job in jobs), 2),
        "run_list": [{"name": job.run.name, "points": len(job.run.points), "cpu_s": round(job.cpu, 2)}
                     for job in jobs],
    }
    path = cell.build / "char" / cell.name / corner.name / RESULT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return result
