import subprocess
from pathlib import Path

import jinja2

# the command named in the first line of every view; set before the writers import it
COMMAND = "python -m plmuller.views"

from .cdl import render_cdl, write_cdl  # noqa: E402
from .lef import LefError, render_lef, write_lef  # noqa: E402

BUILD = Path("build")
LIB = Path(__file__).resolve().parents[1] / "lib.py"
CONFIG = "signoff/plmuller.toml"
TYPICAL = "typ_1p20V_25C"


class ViewError(Exception):
    pass


def environment(folder, **filters):
    found = jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    found.filters.update(filters)
    return found


def command(words, what):
    try:
        run = subprocess.run(words, capture_output=True, text=True)
    except OSError as error:
        raise ViewError(f"{what}: cannot start {words[0]}: {error}") from None
    if run.returncode != 0:
        lines = (run.stderr or run.stdout).strip().splitlines()[-5:]
        raise ViewError(f"{what} failed with status {run.returncode}: " + " / ".join(lines))
    return run.stdout


def needed(path, what):
    if not Path(path).is_file():
        raise ViewError(f"no {path} to {what} from")
    return Path(path)


def cdl(cell):
    return [write_cdl(cell, BUILD / "views" / "cdl" / f"{cell.name}.cdl")]


def gds(cell):
    out = BUILD / "gds" / f"{cell.name}.gds"
    command(["klayout", "-zz", "-r", str(LIB), "-rd", f"cell={cell.name}", "-rd", f"out={out}"],
            f"the layout of {cell.name}")
    return [out]


def lef(cell):
    source = needed(BUILD / "gds" / f"{cell.name}.gds", f"write the LEF of {cell.name}")
    return [write_lef(cell, source, BUILD / "views" / "lef" / f"{cell.name}.lef")]


def extract(cell):
    needed(BUILD / "gds" / f"{cell.name}.gds", f"extract {cell.name}")
    needed(BUILD / "views" / "cdl" / f"{cell.name}.cdl", f"extract {cell.name}")
    command(["signoff", "extract", CONFIG, cell.name], f"extraction of {cell.name}")
    return [needed(BUILD / "extracted" / f"{cell.name}.spice", f"characterise {cell.name}")]


def char(cell):
    from ..char import characterise
    return characterise(cell.name, build=BUILD)


def liberty(cell):
    # every corner is read first, because each file carries the least max_capacitance of all
    from ..char import corners
    from .liberty import write_liberties
    lef_path = needed(BUILD / "views" / "lef" / f"{cell.name}.lef", f"take the area of {cell.name}")
    results = []
    paths = []
    for corner in corners():
        results.append(needed(BUILD / "char" / cell.name / corner.name / "result.json",
                              f"write the {corner.name} Liberty of {cell.name}"))
        paths.append(BUILD / "views" / "lib" / corner.name / f"{cell.name}.lib")
    return write_liberties(cell, results, lef_path, paths)


def verilog(cell):
    from .modelcheck import SEEDS, check_model, check_together
    from .verilog import write_verilog
    typical = needed(BUILD / "views" / "lib" / TYPICAL / f"{cell.name}.lib", f"write the Verilog of {cell.name}")
    path = write_verilog(cell, typical, BUILD / "views" / "verilog" / f"{cell.name}.v")
    for seed in SEEDS:
        check_model(cell.name, path, typical, BUILD / "modelcheck" / cell.name / f"seed{seed}", seed)
    check_together(cell.name, path, typical, BUILD / "modelcheck" / cell.name / "together")
    return [path]


def datasheet(cell):
    from .datasheet import write_datasheet
    return [write_datasheet(cell, BUILD)]


STEPS = [("cdl", cdl), ("gds", gds), ("lef", lef), ("extract", extract), ("char", char),
         ("liberty", liberty), ("verilog", verilog), ("datasheet", datasheet)]
