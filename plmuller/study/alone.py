import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pya

from plmuller.layouts import celement
from plmuller.layouts.celement import Sizes
from plmuller.pcell.cells import DEFAULTS, PCELLS
from plmuller.pcell.params import ParameterError
from plmuller.pcell.library import place
from plmuller.rules import rules, snap

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "alone"
COMMAND = "python -m plmuller.study.alone"
DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
WORKERS = 2
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


# PCells with PMOS, also drawn in the PMOS band under the template's NWell, as a cell holds them
WELLED = (("stack_pmos", "mos_stack", {"type": PMOS}), ("keeper", "keeper", {}))


class AloneError(Exception):
    pass


def fingers(n):
    return {"n": str(n), "gates": ",".join(f"G{k}" for k in range(n))}


def most(kind, mode):
    # the most fingers that the PCell draws at its least length
    for n in range(rules().greatest_fingers(kind), 0, -1):
        try:
            PCELLS["mos_stack"][0]({**DEFAULTS["mos_stack"], "type": kind, "mode": mode, **fingers(n)})
            return n
        except ParameterError:
            continue
    raise AloneError(f"the PCell draws no {mode} stack of {kind}")


def variants():
    # each PCell at its defaults and at the extremes of its parameters, as (name, pcell, values)
    r = rules()
    found = [(f"{name}_defaults", name, {}) for name in DEFAULTS]
    found += [(f"{name}_in_nwell", pcell, values) for name, pcell, values in WELLED]
    for kind, short in ((NMOS, "nmos"), (PMOS, "pmos")):
        widest = f"{r.greatest_width(kind):g}"
        longest = f"{r.greatest_length(kind):g}"
        found += [
            (f"stack_{short}_least", "mos_stack", {"type": kind, "w": "0.3"}),
            (f"stack_{short}_widest", "mos_stack", {"type": kind, "w": widest}),
            (f"stack_{short}_longest", "mos_stack", {"type": kind, "l": longest}),
            (f"stack_{short}_series_most", "mos_stack", {"type": kind, **fingers(most(kind, "series"))}),
            (f"stack_{short}_parallel_most", "mos_stack", {"type": kind, "mode": "parallel",
                                                            **fingers(most(kind, "parallel"))}),
            (f"stack_{short}_uncontacted", "mos_stack",
             {"type": kind, "w": f"{r['Act_a']:g}", "contacts": "none", **fingers(2)}),
        ]
    longest = f"{r.greatest_length(NMOS):g}"
    found += [
        ("keeper_least", "keeper", {"l_feedback": "0.13"}),
        ("keeper_widest_nmos", "keeper", {"w_nmos": f"{r.greatest_width(NMOS):g}"}),
        ("keeper_widest_pmos", "keeper", {"w_pmos": f"{r.greatest_width(PMOS):g}"}),
        ("keeper_longest", "keeper", {"l_forward": longest, "l_feedback": longest}),
        ("gate_contact_left", "gate_contact", {"towards": "left"}),
        ("gate_contact_right", "gate_contact", {"towards": "right"}),
    ]
    for kind in ("substrate", "well"):
        least = f"{r.site * r.least_tie_sites(kind):g}"
        found += [(f"tie_{kind}_least", "tie", {"kind": kind, "width": least}),
                  (f"tie_{kind}_widest", "tie", {"kind": kind, "width": f"{r.widest:g}"})]
    low, high = r.pin_span()
    found += [
        ("rail_vdd_least", "rail", {"name": "VDD", "width": f"{r.site:g}"}),
        ("rail_vss_widest", "rail", {"name": "VSS", "width": f"{r.widest:g}"}),
        ("rail_pin_least", "rail", {"name": "P", "track": "1", "span": "{:g},{:g}".format(*shortest_pin())}),
        ("rail_pin_longest", "rail", {"name": "P", "track": str(r.most_sites - 1), "span": f"{low:g},{high:g}"}),
    ]
    return found


def shortest_pin():
    # the lowest pin bar of the least length that holds two Via1 landings
    r = rules()
    low, high = r.pin_span()
    start = low
    while start + r.pin_least_length <= high + 1e-9:
        end = snap(start + r.pin_least_length, r.grid)
        if len(r.via_rows(start, end)) >= 2:
            return start, end
        start = snap(start + r.grid, r.grid)
    raise AloneError("no pin bar of the least length holds two Via1 landings")


def draw(name, pcell, values, folder):
    # the PCell alone, flat, in a GDS of its own; one "in NWell" sits in the PMOS band under the
    # template's NWell
    r = rules()
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = r.text("row", "technology")
    top = layout.create_cell(name)
    given = {key: value for key, value in {**DEFAULTS[pcell], **values}.items() if value != ""}
    welled = name.endswith("_in_nwell")
    y = 0.0
    if welled and pcell == "mos_stack":
        y = r.band(PMOS)[1] - float(given["w"])
    place(layout, top, pcell, given, 0.0, y)
    top.flatten(-1, True)
    if welled:
        box = top.dbbox()
        low, high = r.number("nwell", "y")
        beyond = r.number("nwell", "beyond")
        well = pya.DBox(box.left - beyond, low, box.right + beyond, high)
        layer = layout.layer(*r.layer("NWell"))
        top.shapes(layer).insert(well.to_itype(layout.dbu))
    return write(layout, top, folder / f"{name}.gds")


def write(layout, top, path):
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    return path


def sizes():
    # every size of the one-strip c2_1 that the topology study draws, with the reset cell at the
    # same sizes
    from . import sizing

    r = rules()
    length = r.least_length(NMOS)
    points = [(stack, output) for stack in sizing.STRIPS for output in sizing.DRAWN_OUTPUTS]
    return [Sizes(nmos, pmos, length, output) for (nmos, pmos), output in points]


DRAWERS = {"c2_1": celement.draw_static, "c2r_1": celement.draw_reset, "c2asym_1": celement.draw_asymmetric}


def draw_cell(cell, found, folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = rules().text("row", "technology")
    drawer = DRAWERS[cell]
    try:
        top = drawer(layout, cell, found)
    except celement.GeneratorError as error:
        raise AloneError(f"{cell} at {found}: {error}") from None
    top.flatten(-1, True)
    name = f"{cell}_{found.nmos:g}_{found.pmos:g}_{found.output[0]:g}_{found.output[1]:g}"
    return name, write(layout, top, folder / f"{name}.gds")


def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AloneError("PDK_ROOT is not set")
    path = Path(root) / DECK
    if not path.is_file():
        raise AloneError(f"the kit's DRC runner {path} is missing")
    return path


def counts(folder):
    # rule name to marker count from the one report database in folder
    found = sorted(Path(folder).glob("*.lyrdb"))
    if len(found) != 1:
        raise AloneError(f"{folder} holds {len(found)} DRC report databases, not one")
    database = pya.ReportDatabase("")
    try:
        database.load(str(found[0]))
    except RuntimeError as error:
        raise AloneError(f"cannot read {found[0]}: {str(error).splitlines()[0]}") from None
    if database.num_items() == 0 and not list(database.each_category()):
        raise AloneError(f"{found[0]} holds no rule categories; the deck did not run")
    result = {}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        result[rule] = result.get(rule, 0) + 1
    return result


def check(gds, folder):
    # the kit's deck without density, in a run folder of its own
    folder.mkdir(parents=True, exist_ok=True)
    command = ["python3", str(deck()), f"--path={gds}", "--no_density", f"--run_dir={folder}"]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    # the runner ends with status 1 where it found markers, and 0 where it found none
    if done.returncode not in (0, 1):
        raise AloneError(f"the kit's DRC ended with status {done.returncode} on {gds}; see {folder / 'run.log'}")
    found = counts(folder)
    if bool(found) != (done.returncode == 1):
        raise AloneError(f"the kit's DRC ended with status {done.returncode} but its report holds "
                         f"{sum(found.values())} markers for {gds}")
    return found


def describe(values):
    return ", ".join(f"{key} {value}" for key, value in values.items()) or "defaults"


def markers(found):
    return ", ".join(f"{rule} ({count})" for rule, count in sorted(found.items())) or "clean"


def names(cell_rows):
    found = list(dict.fromkeys(cell for cell, _, _ in cell_rows))
    return found[0] if len(found) == 1 else ", ".join(found[:-1]) + " and " + found[-1]


def render(rows, commit, cell_rows=()):
    lines = [
        f".. generated by {COMMAND} at commit {commit}",
        "",
        "PCells alone in the kit's DRC",
        "=============================",
        "",
        f"Each PCell was placed alone, flat, and run through the kit's {DECK.split('/')[-1]} without density",
        f"by ``{COMMAND}`` at commit {commit}. A variant whose name ends in in_nwell lies in the",
        "PMOS band under the template's NWell, with no ties. A rule that a PCell leaves to its",
        "neighbours is named with the neighbour in the PCell documentation.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - variant",
        "     - PCell",
        "     - parameters",
        "     - rules with markers",
    ]
    for name, pcell, values, found in rows:
        lines += [f"   * - {name}", f"     - {pcell}", f"     - {describe(values)}", f"     - {markers(found)}"]
    if cell_rows:
        lines += [
            "",
            f"The same run drew {names(cell_rows)} at every size that the c2_1 topology study draws",
            "(strip widths and output widths in um, L 0.13) and ran each through the same deck.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - cell",
            "     - NMOS / PMOS strip",
            "     - NMOS / PMOS output",
            "     - rules with markers",
        ]
        for cell, found, result in cell_rows:
            lines += [f"   * - {cell}", f"     - {found.nmos:g} / {found.pmos:g}",
                      f"     - {found.output[0]:g} / {found.output[1]:g}", f"     - {markers(result)}"]
    return "\n".join(lines) + "\n"


def commit_of():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise AloneError("git cannot name the commit")
    state = subprocess.run(["git", "status", "--porcelain", "--", "plmuller"], cwd=ROOT,
                           capture_output=True, text=True)
    dirty = " with uncommitted changes" if state.stdout.strip() else ""
    return done.stdout.strip() + dirty


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Runs each PCell alone through the kit's DRC.")
    parser.add_argument("--out", type=Path, default=BUILD)
    arguments = parser.parse_args(argv)
    out = arguments.out
    try:
        deck()
        out.mkdir(parents=True, exist_ok=True)
        drawn = [(name, pcell, values, draw(name, pcell, values, out)) for name, pcell, values in variants()]
        cells = [(cell, found, *draw_cell(cell, found, out)) for found in sizes() for cell in celement.CELLS]
        jobs = [(name, path) for name, _, _, path in drawn] + [(name, path) for _, _, name, path in cells]
        with ThreadPoolExecutor(WORKERS) as pool:
            results = dict(zip([name for name, _ in jobs],
                               pool.map(lambda job: check(job[1], out / job[0]), jobs)))
        rows = [(name, pcell, values, results[name]) for name, pcell, values, _ in drawn]
        cell_rows = [(cell, found, results[name]) for cell, found, name, _ in cells]
        report = out / "alone.rst"
        report.write_text(render(rows, commit_of(), cell_rows))
    except AloneError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, _ in jobs:
        print(f"{name}: {', '.join(f'{k} {v}' for k, v in sorted(results[name].items())) or 'clean'}")
    print(f"wrote {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
