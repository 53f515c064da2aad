from pathlib import Path

# the command named in the first line of every view; set before the writers import it
COMMAND = "python -m plmuller.views"

from .cdl import render_cdl, write_cdl  # noqa: E402
from .lef import LefError, render_lef, write_lef  # noqa: E402

BUILD = Path("build")


def cdl(cell, asked):
    return write_cdl(cell, BUILD / "views" / "cdl" / f"{cell.name}.cdl")


def lef(cell, asked):
    gds = BUILD / "gds" / f"{cell.name}.gds"
    if not gds.exists():
        if asked:
            raise LefError(f"no {gds} to write the LEF of {cell.name} from")
        return None
    return write_lef(cell, gds, BUILD / "views" / "lef" / f"{cell.name}.lef")


STEPS = [("cdl", cdl), ("lef", lef)]
