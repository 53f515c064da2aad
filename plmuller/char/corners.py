import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "plmuller.limits.toml"
KIT = "ihp-sg13g2"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"


def corners(path=LIMITS):
    # the specification's corners, read from the locked limits
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read the corners from {path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CharError(f"{path}: corner {entry.get('name', '?')} lacks name, process, vdd or temp") from None
        if corner.process not in PROCESSES:
            raise CharError(f"{path}: corner {corner.name} has process {corner.process}")
        if not 0 < corner.vdd < 2:
            raise CharError(f"{path}: corner {corner.name} has vdd {corner.vdd}")
        found.append(corner)
    if not found:
        raise CharError(f"{path} names no corner")
    return found


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise CharError(f"no corner {name} in {path}")


def from_signoff():
    # the header, netlist, run folder and corner that signoff sets for a command bench
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        name = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise CharError(f"{error.args[0]} is not set; the bench runs under signoff") from None
    found = corner(name)
    if not header.is_file() or not netlist.is_file():
        raise CharError(f"signoff gave no header {header} or netlist {netlist}")
    return header, netlist, folder, found


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    root = Path(root)
    if not (root / MODELS).is_file():
        raise CharError(f"the kit's transistor models are missing: {root / MODELS}")
    return root


def spiceinit(root):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    osdi = sorted((root / OSDI).glob("*.osdi"))
    if not osdi:
        raise CharError(f"no compiled models in {root / OSDI}")
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"
