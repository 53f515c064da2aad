import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

from ..circuits import cell as describe
from ..circuits.celement import C2_OUTPUT, C2_STRIP
from ..report import ReportError, commit, table
from . import drive, sizing
from .sizing import (BUFFERED, ROOT, Result, Run, SizingError, fj, footprint, leakage, pick, prose, ps,
                     same_devices)

BUILD = ROOT / "build" / "sizing" / "c2asym_1"
COMMAND = "python -m plmuller.study.asym"

# the bench of the c2_1 topology study in c2asym_1's order of events, for both cells
BENCH = replace(BUFFERED, sequence=sizing.ASYM_SEQUENCE)

# c2_1's drawn strips, and output inverters about c2_1's
STRIPS = sizing.STRIPS
OUTPUTS = ((0.74, 1.12), (0.86, 0.95), (0.96, 1.10))
NAMES = ("c2asym_1", "c2_1")


@dataclass
class AsymStudy:
    typical: object
    corners: list
    sweep: list
    reference: Result
    chosen: object
    matches: bool
    runs: dict
    leaks: dict
    area: dict
    netlists: dict
    seconds: float = 0.0
    count: int = 0


def c2_design():
    return sizing.design("conventional", stack=C2_STRIP, output=C2_OUTPUT)


def study(program="ngspice"):
    started = time.monotonic()
    every, typical = sizing.specified()
    reference = sizing.references(every, program)

    # the sweep on the schematic at the typical corner, each point on the drive bench too, and
    # c2_1 at its own sizes on the same bench
    designs = [sizing.design("asymmetric", stack=stack, output=output) for stack in STRIPS for output in OUTPUTS]
    jobs = [sizing.schematic_job(d, typical, BENCH, BUILD / "grid" / f"p{i:02d}") for i, d in enumerate(designs)]
    jobs.append(sizing.schematic_job(c2_design(), typical, BENCH, BUILD / "grid" / "c2_1"))
    outcomes = sizing.run_sweep(jobs, program, reference=reference)
    if not isinstance(outcomes[-1], Result):
        raise SizingError(f"c2_1 does not follow c2asym_1's handshake: {outcomes[-1]}")
    sweep = list(zip(designs, outcomes[:-1]))
    within = [result for _, result in sweep if isinstance(result, Result) and result.meets_floor]
    if not within:
        raise SizingError("no point of c2asym_1 meets the drive floor")
    chosen = pick(within).design
    matches = same_devices(describe("c2asym_1"), chosen.cell("c2asym_1"))
    if not same_devices(describe("c2_1"), c2_design().cell("c2_1")):
        raise SizingError("c2_1's description no longer holds the strip and output widths of this study")

    # both cells extracted at every corner, with leakage over the handshake's held states
    netlists = {name: sizing.extract(name) for name in NAMES}
    designs_of = {"c2asym_1": sizing.design("asymmetric"), "c2_1": sizing.Design("conventional")}
    jobs, keys = [], []
    for corner in every:
        for name in NAMES:
            jobs.append(Run(designs_of[name], "extracted", corner, BENCH, BUILD / "corners" / corner.name / name,
                            sizing.extracted_text(netlists[name], name), name))
            keys.append((name, corner.name))
    runs = dict(zip(keys, sizing.run_all(jobs, program, reference=reference)))
    leak_jobs = [replace(job, folder=job.folder.parent / f"{job.folder.name}_leakage") for job in jobs]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        leaks = dict(zip(keys, pool.map(lambda job: leakage(job, program), leak_jobs)))

    lef = ROOT / "build" / "views" / "lef"
    area = {name: footprint(lef / f"{name}.lef", [name]) for name in NAMES}
    count = len(every) + 2 * len(outcomes) + 3 * len(jobs)
    return AsymStudy(typical, every, sweep, outcomes[-1], chosen, matches, runs, leaks, area, netlists,
                     time.monotonic() - started, count)


def label(values):
    return "/".join(f"{value:.2f}" for value in values)


def sweep_row(index, design, outcome):
    sizes = dict(design.sizes)
    head = (f"p{index:02d}", label(sizes["stack"]), label(sizes["output"]))
    if not isinstance(outcome, Result):
        return (*head, "does not switch: " + outcome, *[""] * 9)
    return (*head, fj(outcome.energy_cell), fj(outcome.energy_pin), fj(outcome.energy_cycle),
            ps(outcome.delay_rise), ps(outcome.delay_fall), f"{outcome.drive('rise'):.2f}",
            f"{outcome.drive('fall'):.2f}", f"{outcome.cost * 1e27:.0f}",
            "" if outcome.meets_floor else "past the floor")


def corner_row(name, result, leak):
    return (name, fj(result.energy_cell), fj(result.energy_pin), fj(result.energy_cycle), ps(result.delay(2)),
            ps(result.delay(6)), ps(result.delay(4)), ps(result.delay(8)), ps(result.slew_rise),
            ps(result.slew_fall), f"{result.drive('rise'):.3f}", f"{result.drive('fall'):.3f}",
            f"{leak.mean * 1e12:.1f}")


def report(data, made_at):
    typ = data.typical.name
    chosen = dict(data.chosen.sizes)
    reference = data.reference
    events = table(("event", "input", "edge", "Q"), [(str(k), *rest) for k, *rest in sizing.ASYM_EVENTS])
    sections = [
        f".. written by {COMMAND} at commit {made_at}",
        "c2asym_1 sizing study\n=====================",
        prose(f"""
            c2asym_1 holds Q on a node s = !(B & (A | Q)): B from VSS in series with A or Q, and
            B from VDD beside A and Q in series, then an output inverter from s to Q. A is the
            plus input, so only Q's rise waits on it. Every figure on this page was made by
            ``{COMMAND}`` at commit {made_at}, in {data.count} single-threaded ngspice runs, each
            in its own folder under build/sizing/c2asym_1, which took {data.seconds:.0f} s on
            {os.cpu_count()} workers.
        """),
        prose("""
            The bench is the c2_1 topology study's (section "Bench"): A and B through
            sg13g2_buf_1, Q into two sg13g2_inv_1, eight handshake events, energies in fJ per
            output cycle and delays in ps. Its order of events is changed so that A falls before
            B, because B's fall alone clears c2asym_1's Q; c2_1 follows the same order, so both
            cells run the same handshake. The drive columns give each Q edge's worst slope over
            every arc and side state on the drive bench, over sg13g2_inv_1's.
        """),
        events,
        "Sweep\n-----",
        prose(f"""
            One NMOS and one PMOS width for the six devices of s, as c2_1's strips, and the
            output inverter, on the schematic netlist at {typ}. c2_1 at its own sizes gave
            {fj(reference.energy_cycle)} fJ per cycle, a rise of {ps(reference.delay_rise)} ps
            and a fall of {ps(reference.delay_fall)} ps on the same bench. The point chosen is
            the least product of cycle energy and mean delay (EDP, fJ ps) within the drive floor.
        """),
        table(("point", "s NMOS/PMOS", "output", "E cell", "E pins", "E cycle", "rise", "fall", "drive rise",
               "drive fall", "EDP", "note"),
              [sweep_row(i, d, o) for i, (d, o) in enumerate(data.sweep)]),
        prose(f"""
            The point chosen has s devices of {label(chosen['stack'])} um and an output inverter of
            {label(chosen['output'])} um. """ + ("c2asym_1's circuit description holds this point." if data.matches
                                              else "c2asym_1's circuit description does not hold this point.")),
        "c2asym_1 against c2_1\n---------------------",
        prose(f"""
            Both on the netlists that ``signoff extract`` wrote from their layouts. c2asym_1 is
            {data.area['c2asym_1'][0]} sites ({data.area['c2asym_1'][1]:.3f} um2) wide and c2_1
            {data.area['c2_1'][0]} sites ({data.area['c2_1'][1]:.3f} um2). Leakage is the mean
            static power over the states after the eight events. Rises are at events 2 (B last)
            and 6 (A last), falls at events 4 and 8 (B last in both).
        """),
    ]
    headers = ("cell", "E cell", "E pins", "E cycle", "rise, B last", "rise, A last", "fall 4", "fall 8",
               "slew rise", "slew fall", "drive rise", "drive fall", "leakage pW")
    for corner in data.corners:
        rows = [corner_row(name, data.runs[(name, corner.name)], data.leaks[(name, corner.name)]) for name in NAMES]
        sections += [f"{corner.name}\n{'~' * len(corner.name)}", table(headers, rows)]
    sections.append(table(("corner", "E cycle ratio", "rise ratio", "fall ratio"), [
        (corner.name, f"{a.energy_cycle / c.energy_cycle:.3f}", f"{a.delay_rise / c.delay_rise:.3f}",
         f"{a.delay_fall / c.delay_fall:.3f}")
        for corner in data.corners
        for a, c in [(data.runs[("c2asym_1", corner.name)], data.runs[("c2_1", corner.name)])]]))
    sections.append(prose(f"""
        The drive ratios at the slow and fast corners are over sg13g2_inv_1's at the same corner;
        the drive floor bounds them by {drive.FLOOR} at {typ} only.
    """))
    return "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)
    try:
        made_at = commit()
        data = study()
    except (SizingError, ReportError) as error:
        print(f"sizing stopped: {error}", file=sys.stderr)
        return 1
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "c2asym_1.rst"
    path.write_text(report(data, made_at))
    print(f"wrote {path.relative_to(ROOT)} from {data.count} runs in {data.seconds:.0f} s")
    if not data.matches:
        print("c2asym_1's circuit description does not hold the chosen point", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
