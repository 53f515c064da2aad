import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..char.corners import CharError
from ..char.deck import ports_of
from ..char.plan import function_of
from ..circuits import cell as describe
from ..circuits.celement import C2_OUTPUT, C2_STRIP, conventional, resettable
from ..report import table
from . import drive, sizing
from .sizing import (BUFFERED, ROOT, Result, Run, SizingError, fj, footprint, hand_check, hand_rows,
                     leakage, prose, ps, run_all, same_devices)

BUILD = ROOT / "build" / "sizing" / "c2r_1"
COMMAND = "python -m plmuller.study.sizing c2r_1"

# footer fingers and RESET_B pull-ups of the sweep, at c2_1's strip widths
FOOTERS = (1, 2, 3)
PULLUPS = (1, 2)
CHOSEN = (2, 1)


@dataclass(frozen=True)
class Variant:
    footers: int
    pullups: int
    output: tuple = C2_OUTPUT

    @property
    def label(self):
        return f"{self.footers} / {self.pullups}"

    def cell(self, name="c2r_1"):
        return resettable(name, C2_STRIP, self.footers, self.pullups, output=self.output).check()


def variants():
    # the footer sweep at c2_1's output inverter, then the chosen footer with each output
    # inverter of c2_1's drawn grid, because RESET_B's own arcs load the drive floor too
    found = [Variant(f, p) for f in FOOTERS for p in PULLUPS]
    found += [Variant(*CHOSEN, output) for output in sizing.DRAWN_OUTPUTS if output != C2_OUTPUT]
    return found


def variant_drive(variant, corner, folder, inverter, program="ngspice"):
    # every arc of the variant, RESET_B's included, on the drive bench: slope over sg13g2_inv_1's
    cell = variant.cell()
    slopes = sizing.drive_of(sizing.schematic(cell, "c2r_1"), "c2r_1", cell.inputs, function_of(cell), corner,
                             folder, program)
    return {edge: slopes[edge] / inverter[corner.name][edge] for edge in drive.EDGES}


def choose(sweep, drives):
    # the least product among the chosen footer's variants within the drive floor
    within = [(variant, result) for variant, result in sweep
              if (variant.footers, variant.pullups) == CHOSEN and drive.judge(drives[variant]) == []]
    if not within:
        raise SizingError(f"no variant of {CHOSEN[0]} footers and {CHOSEN[1]} pull-up meets the drive floor")
    return min(within, key=lambda item: (item[1].cost, item[1].energy_cycle))[0]


def subckt(cell, name):
    # the cell's devices as a subcircuit with c2_1's ports, RESET_B tied to VDD
    lines = [f".subckt {name} A B Q VDD VSS"]
    for device in cell.devices:
        nets = ["VDD" if net == "RESET_B" else net for net in device.nets]
        lines.append(f"X{device.name} {' '.join(nets)} {device.kind} w={device.w:.3f}u l={device.l:.3f}u")
    lines.append(".ends")
    return "\n".join(lines)


def wrapped(path, name):
    # an extracted c2r_1 inside a subcircuit with c2_1's ports, RESET_B tied to VDD
    try:
        ports = ports_of(path, "c2r_1")
    except (OSError, CharError) as error:
        raise SizingError(f"no extracted netlist of c2r_1: {error}") from None
    if ports != ["A", "B", "RESET_B", "Q", "VDD", "VSS"]:
        raise SizingError(f"{path} holds no subcircuit c2r_1 with ports A B RESET_B Q VDD VSS")
    return "\n".join([Path(path).read_text(), f".subckt {name} A B Q VDD VSS", "X0 A B VDD Q VDD VSS c2r_1",
                      ".ends"])


@dataclass
class ResetStudy:
    typical: object
    corners: list
    sweep: list
    reference: Result
    matches: bool
    runs: dict
    leaks: dict
    hand: dict
    area: dict
    # sg13g2_inv_1's slopes by corner, and both cells' every arc on the drive bench
    inverter: dict
    drives: dict
    # each variant's drive ratios with every arc, and the variant chosen
    swept: dict
    chosen: Variant
    seconds: float = 0.0
    count: int = 0


def study(program="ngspice"):
    started = time.monotonic()
    every, typical = sizing.specified()
    inverter = sizing.references(every, program)

    # the variants and c2_1 on their schematic netlists at the typical corner, each variant with
    # every arc on the drive bench
    swept = variants()
    names = [f"f{v.footers}p{v.pullups}_{v.output[0]:g}_{v.output[1]:g}" for v in swept]
    jobs = [Run(sizing.Design("conventional"), "schematic", typical, BUFFERED, BUILD / "grid" / name,
                subckt(v.cell(), "dut"), "dut") for v, name in zip(swept, names)]
    jobs.append(Run(sizing.Design("conventional"), "schematic", typical, BUFFERED, BUILD / "grid" / "c2_1",
                    sizing.schematic(conventional("c2_1", C2_STRIP, output=C2_OUTPUT), "dut"), "dut"))
    outcomes = run_all(jobs, program, reference=inverter)
    sweep = list(zip(swept, outcomes[:-1]))
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        drives_of = dict(zip(swept, pool.map(
            lambda item: variant_drive(item[0], typical, BUILD / "drive_grid" / item[1], inverter, program),
            zip(swept, names))))
    chosen = choose(sweep, drives_of)
    matches = same_devices(describe("c2r_1"), chosen.cell())
    if not same_devices(describe("c2_1"), conventional("c2_1", C2_STRIP, output=C2_OUTPUT)):
        raise SizingError("c2_1's description no longer holds the strip and output widths of this study")

    # c2r_1 and c2_1 extracted at every corner
    netlists = {name: sizing.extract(name) for name in ("c2_1", "c2r_1")}
    texts = {"c2_1": sizing.extracted_text(netlists["c2_1"], "c2_1"),
             "c2r_1": wrapped(netlists["c2r_1"], "dut")}
    duts = {"c2_1": "c2_1", "c2r_1": "dut"}
    design = sizing.Design("conventional")
    jobs, keys = [], []
    for corner in every:
        for name in ("c2r_1", "c2_1"):
            jobs.append(Run(design, "extracted", corner, BUFFERED, BUILD / "corners" / corner.name / name,
                            texts[name], duts[name]))
            keys.append((name, corner.name))
    runs = dict(zip(keys, run_all(jobs, program)))
    inner = {"c2_1": "", "c2r_1": "X0."}
    leak_jobs = [Run(sizing.Design("conventional", inner=inner[name]), job.netlist, job.corner, job.bench,
                     job.folder.parent / f"{job.folder.name}_leakage", job.subckts, job.dut)
                 for (name, _), job in zip(keys, jobs)]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        leaks = dict(zip(keys, pool.map(lambda job: leakage(job, program), leak_jobs)))

    # both cells on the drive bench, c2r_1's reset arcs included
    drives = {}
    try:
        for corner in every:
            measured = drive.measure_all([drive.own(name, netlists[name]) for name in ("c2r_1", "c2_1")], corner,
                                         BUILD / "drive" / corner.name, program=program)
            drives.update({(m.subject.name, corner.name): m for m in measured})
    except drive.DriveError as error:
        raise SizingError(str(error)) from None

    # the energy hand check on c2r_1's extracted netlist
    hand = {"c2r_1": hand_check(Run(design, "extracted", typical, BUFFERED, BUILD / "hand" / "c2r_1",
                                    texts["c2r_1"], "dut"), program)}
    lef = ROOT / "build" / "views" / "lef"
    area = {name: footprint(lef / f"{name}.lef", [name]) for name in ("c2_1", "c2r_1")}
    count = len(every) + 3 * len(outcomes) + 2 * len(jobs) + 2 + len(drives)
    return ResetStudy(typical, every, sweep, outcomes[-1], matches, runs, leaks, hand, area, inverter, drives,
                      drives_of, chosen, time.monotonic() - started, count)


def sweep_row(variant, result, ratios):
    return (variant.label, "/".join(f"{w:g}" for w in variant.output), str(len(variant.cell().devices)),
            fj(result.energy_cell), fj(result.energy_pin), fj(result.energy_cycle), ps(result.delay(2)),
            ps(result.delay(6)), ps(result.delay(4)), ps(result.delay(8)), f"{ratios['rise']:.2f}",
            f"{ratios['fall']:.2f}", f"{result.cost * 1e27:.0f}")


def drive_rows(data):
    found = []
    for corner in data.corners:
        reference = data.inverter[corner.name]
        for name in ("c2r_1", "c2_1"):
            measured = data.drives[(name, corner.name)]
            for edge in drive.EDGES:
                slope = measured.worst[edge]
                found.append((corner.name, name, edge, f"{slope.pin} {slope.edge}",
                              drive.state(measured.subject, slope), f"{slope.ps_per_ff:.2f}",
                              f"{slope.value / reference[edge]:.3f}"))
    return found


def corner_row(name, result, leak):
    return (name, fj(result.energy_cell), fj(result.energy_pin), fj(result.energy_cycle), ps(result.delay(2)),
            ps(result.delay(6)), ps(result.delay(4)), ps(result.delay(8)), ps(result.slew_rise),
            ps(result.slew_fall), f"{leak.mean * 1e12:.1f}")


def report(data, commit):
    typ = data.typical.name
    headers = ("cell", "E cell", "E pins", "E cycle", "rise, B last", "rise, A last", "fall, A last",
               "fall, B last", "slew rise", "slew fall", "leakage pW")
    found = dict(data.sweep)

    def rise(footers, pullups):
        return found[Variant(footers, pullups)].delay_rise

    chosen = data.chosen

    sections = [
        f".. written by {COMMAND}",
        "c2r_1 reset study\n=================",
        prose(f"""
            c2r_1 is c2_1 with a reset. The majority gate's NMOS network stands on a footer node
            f, which RESET_B joins to VSS through footer fingers, and RESET_B pulls s high through
            PMOS devices beside the network, so that Q is cleared while RESET_B is low whatever A,
            B and Q were. The footer is in series with every path that pulls s low, so it slows
            Q's rise; its fingers take no switching energy of their own, because RESET_B stays
            high while the cell works. Every figure on this page was made by ``{COMMAND}`` at
            commit {commit}, in {data.count} single-threaded ngspice runs, each in its own folder
            under build/sizing/c2r_1, which took {data.seconds:.0f} s on {os.cpu_count()} workers.
        """),
        prose(f"""
            The bench is c2_1's (the c2_1 topology study, section "Bench") with RESET_B tied to
            VDD: A and B through sg13g2_buf_1, Q into two sg13g2_inv_1, eight handshake events.
            Energies are in fJ per output cycle and delays in ps, per input order.
        """),
        "Footer sweep\n------------",
        prose(f"""
            The stack, the Q branch, the footer and the pull-ups {C2_STRIP[0]:g} um wide in the NMOS
            strip and {C2_STRIP[1]:g} um in the PMOS strip, as in c2_1, on the schematic netlist
            at {typ}. The footer fingers and RESET_B pull-ups are swept at c2_1's output inverter
            ({C2_OUTPUT[0]:g}/{C2_OUTPUT[1]:g} um), and the chosen footer with each output inverter
            of c2_1's drawn grid. The drive columns give each Q edge's worst slope over
            {drive.REFERENCE}'s on the drive bench, over every arc of the cell with RESET_B's
            own. c2_1 itself gave
            {fj(data.reference.energy_cycle)} fJ per cycle, a rise of {ps(data.reference.delay_rise)} ps
            and a fall of {ps(data.reference.delay_fall)} ps on the same bench.
        """),
        table(("footer / pull-ups", "output", "devices", "E cell", "E pins", "E cycle", "rise, B last",
               "rise, A last", "fall, A last", "fall, B last", "drive rise", "drive fall", "EDP"),
              [sweep_row(v, r, data.swept[v]) for v, r in data.sweep]),
        prose(f"""
            c2r_1 takes {CHOSEN[0]} footer fingers and {CHOSEN[1]} pull-up. The second finger
            buys back {ps(rise(1, 1) - rise(2, 1))} ps of Q's rise at no cost in energy; a third
            would buy {ps(rise(2, 1) - rise(3, 1))} ps more but needs a second break in the NMOS
            strip, and a second pull-up loads s and slows both edges. The layout draws both
            fingers in the NMOS strip beside the stack and the pull-up above the first of them.
            Of that footer's variants within the drive floor, the least EDP has a
            {chosen.output[0]:g}/{chosen.output[1]:g} um output inverter, which c2r_1 takes.
        """),
        prose("c2r_1's circuit description holds this point." if data.matches else
              "c2r_1's circuit description does not hold this point."),
        "c2r_1 against c2_1\n------------------",
        prose(f"""
            Both on the netlists that ``signoff extract`` wrote from their layouts. c2r_1 is
            {data.area['c2r_1'][0]} sites ({data.area['c2r_1'][1]:.3f} um2) wide and c2_1
            {data.area['c2_1'][0]} sites ({data.area['c2_1'][1]:.3f} um2). Leakage is the mean
            static power over the eight states of the handshake (the c2_1 topology study,
            section "Bench").
        """),
    ]
    for corner in data.corners:
        rows = [corner_row(name, data.runs[(name, corner.name)], data.leaks[(name, corner.name)])
                for name in ("c2r_1", "c2_1")]
        sections += [f"{corner.name}\n{'~' * len(corner.name)}", table(headers, rows)]
    sections.append(table(("corner", "E cycle ratio", "rise ratio", "fall ratio"), [
        (corner.name, f"{r.energy_cycle / c.energy_cycle:.3f}", f"{r.delay_rise / c.delay_rise:.3f}",
         f"{r.delay_fall / c.delay_fall:.3f}")
        for corner in data.corners
        for r, c in [(data.runs[("c2r_1", corner.name)], data.runs[("c2_1", corner.name)])]]))
    sections += [
        "Drive\n-----",
        prose(f"""
            Both cells on the drive bench of the drive floor study (``{drive.COMMAND}``), on their
            extracted netlists, with every arc and side state that moves Q, c2r_1's RESET_B arcs
            included. The table gives the worst arc of each Q edge, its slope in ps/fF and the
            slope over {drive.REFERENCE}'s at the same corner. The drive floor bounds the ratio by
            {drive.FLOOR} at {typ}.
        """),
        table(("corner", "cell", "Q edge", "worst arc", "side state", "ps/fF", f"ratio to {drive.REFERENCE}"),
              drive_rows(data)),
        "Hand check\n----------",
        prose(f"""
            The energy figures of c2r_1 are checked at {typ} on its extracted netlist as c2_1's
            are (the c2_1 topology study, section "Hand checks"). Energies are in fJ over the
            handshake, times in ps.
        """),
        table(("quantity", "bench", "reference", "difference", "limit"), hand_rows(data.hand["c2r_1"])),
        table(("event", "input", "Q", "delay", "waveform delay", "slew", "waveform slew"),
              [(str(k), pin, action, ps(d), ps(rd), ps(s), ps(rs))
               for k, pin, action, d, rd, s, rs in data.hand["c2r_1"]["timing"]]),
    ]
    return "\n\n".join(sections) + "\n"
