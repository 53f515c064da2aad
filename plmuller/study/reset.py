import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..char.corners import CharError
from ..char.deck import ports_of
from ..circuits import cell as describe
from ..circuits.celement import conventional, resettable
from ..report import table
from . import sizing
from .sizing import (BUFFERED, ROOT, Result, Run, SizingError, fj, footprint, hand_check, hand_rows,
                     leakage, prose, ps, run_all, same_devices)

BUILD = ROOT / "build" / "sizing" / "c2r_1"
COMMAND = "python -m plmuller.study.sizing c2r_1"
STRIP = (0.30, 0.30)

# footer fingers and RESET_B pull-ups of the sweep, at c2_1's strip widths
FOOTERS = (1, 2, 3)
PULLUPS = (1, 2)
CHOSEN = (2, 1)


@dataclass(frozen=True)
class Variant:
    footers: int
    pullups: int

    @property
    def label(self):
        return f"{self.footers} / {self.pullups}"

    def cell(self, name="c2r_1"):
        return resettable(name, STRIP, self.footers, self.pullups).check()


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
    seconds: float = 0.0
    count: int = 0


def study(program="ngspice"):
    started = time.monotonic()
    every, typical = sizing.specified()

    # the variants and c2_1 on their schematic netlists at the typical corner
    variants = [Variant(f, p) for f in FOOTERS for p in PULLUPS]
    jobs = [Run(sizing.Design("conventional"), "schematic", typical, BUFFERED,
                BUILD / "grid" / f"f{v.footers}p{v.pullups}", subckt(v.cell(), "dut"), "dut") for v in variants]
    jobs.append(Run(sizing.Design("conventional"), "schematic", typical, BUFFERED, BUILD / "grid" / "c2_1",
                    sizing.schematic(conventional("c2_1", STRIP), "dut"), "dut"))
    outcomes = run_all(jobs, program)
    sweep = list(zip(variants, outcomes[:-1]))
    reference = outcomes[-1]
    matches = same_devices(describe("c2r_1"), Variant(*CHOSEN).cell())
    if not same_devices(describe("c2_1"), conventional("c2_1", STRIP)):
        raise SizingError("c2_1's description no longer holds the strip widths of this study")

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

    # the energy hand check on c2r_1's extracted netlist
    hand = {"c2r_1": hand_check(Run(design, "extracted", typical, BUFFERED, BUILD / "hand" / "c2r_1",
                                    texts["c2r_1"], "dut"), program)}
    lef = ROOT / "build" / "views" / "lef"
    area = {name: footprint(lef / f"{name}.lef", [name]) for name in ("c2_1", "c2r_1")}
    count = len(outcomes) + 2 * len(jobs) + 2
    return ResetStudy(typical, every, sweep, reference, matches, runs, leaks, hand, area,
                      time.monotonic() - started, count)


def sweep_row(variant, result):
    return (variant.label, str(len(variant.cell().devices)), fj(result.energy_cell), fj(result.energy_pin),
            fj(result.energy_cycle), ps(result.delay(2)), ps(result.delay(6)), ps(result.delay(4)),
            ps(result.delay(8)), f"{result.cost * 1e27:.0f}")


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
            Every device {STRIP[0]:g} um wide in the NMOS strip and {STRIP[1]:g} um in the PMOS
            strip, as in c2_1, on the schematic netlist at {typ}. The first column gives the
            footer fingers and the RESET_B pull-ups. c2_1 itself gave
            {fj(data.reference.energy_cycle)} fJ per cycle, a rise of {ps(data.reference.delay_rise)} ps
            and a fall of {ps(data.reference.delay_fall)} ps on the same bench.
        """),
        table(("footer / pull-ups", "devices", "E cell", "E pins", "E cycle", "rise, B last", "rise, A last",
               "fall, A last", "fall, B last", "EDP"), [sweep_row(v, r) for v, r in data.sweep]),
        prose(f"""
            c2r_1 takes {CHOSEN[0]} footer fingers and {CHOSEN[1]} pull-up. The second finger
            buys back {ps(rise(1, 1) - rise(2, 1))} ps of Q's rise at no cost in energy; a third
            would buy {ps(rise(2, 1) - rise(3, 1))} ps more but needs a second break in the NMOS
            strip, and a second pull-up loads s and slows both edges. The layout draws both
            fingers in the NMOS strip beside the stack and the pull-up above the first of them.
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
