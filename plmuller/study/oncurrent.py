import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..char.corners import MODELS, CharError, from_signoff, kit_root, spiceinit
from ..char.deck import ports_of
from ..char.ngspice import FAILURES, launch, tail
from ..layouts import gallery
from ..views import environment

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
TEMPLATE = "oncurrent.sp.j2"
SECOND_TEMPLATE = "oncurrent_second.sp.j2"
COMMAND = "python -m plmuller.study.oncurrent"
PORTS = ("G", "S", "D", "VDD", "VSS")
FIGURE = "{name}_ion_ua_per_um"

# the second simulation's drain sweep, V, and how far the bench's figure may lie from it
SWEEP_STEP = 0.01
SECOND_TOLERANCE = 0.10

ION = re.compile(r"^@ion\s+(\S+)\s*$")
MEASURED = re.compile(r"^\s*idrain\s*=\s*(\S+)")
DEVICE = re.compile(r"^M\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)


class OncurrentError(Exception):
    pass


@dataclass(frozen=True)
class Stack:
    # a series stack of the gallery: its kind and width in um
    name: str
    kind: str
    w: float

    @property
    def pmos(self):
        return self.kind == gallery.PMOS


def stack(name):
    try:
        entry = gallery.find(name)
    except gallery.GalleryError as error:
        raise OncurrentError(str(error)) from None
    values = entry.parameters
    if entry.pcell != "mos_stack" or values.get("mode") != "series" or entry.pin:
        raise OncurrentError(f"{name} is not a series stack of the gallery")
    return Stack(name, values["type"], float(values["w"]))


def levels(found, vdd):
    # the whole supply from gate to source, the source at its rail and the drain at the other one
    if found.pmos:
        return {"gate": 0.0, "source": vdd, "drain": 0.0}
    return {"gate": vdd, "source": 0.0, "drain": vdd}


def per_um(found, current):
    # uA per um of width from the drain source's current in A. ngspice counts a source's current
    # from its + node through it, so the source that feeds an NMOS drain reads negative and the
    # one that a PMOS drain feeds reads positive; the other sign means the bench is miswired
    if not math.isfinite(current):
        raise OncurrentError(f"{found.name}: the drain current reads {current!r}")
    if (current > 0) != found.pmos or current == 0:
        raise OncurrentError(f"{found.name}: the drain current is {current:.4g} A, which flows the wrong way")
    return abs(current) * 1e6 / found.w


def read_ion(log):
    # the one tagged result of the bench's log, once ngspice reports nothing amiss
    bad = [line for line in log.splitlines() if FAILURES.search(line)]
    if bad:
        raise OncurrentError(f"ngspice reports: {bad[0].strip()}")
    return one_value(log, ION, "the log's result")


def one_value(log, pattern, what):
    # the one finite number that pattern's lines of the log give
    found = [pattern.match(line) for line in log.splitlines()]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise OncurrentError(f"{what} comes {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise OncurrentError(f"{what} reads {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise OncurrentError(f"{what} reads {found[0]!r}")
    return value


def render(found, netlist, ports, corner, header=None, models=None):
    values = {key: f"{value:g}" for key, value in levels(found, corner.vdd).items()}
    return environment(BENCHES).get_template(TEMPLATE).render(
        cell=found.name, corner=corner.name, header=header, models=models, section=corner.section,
        temp=f"{corner.temp:g}", netlist=Path(netlist).resolve(), supply=f"{corner.vdd:g}",
        ports=" ".join(ports), **values)


def measure(name, netlist, corner, folder, header=None, program="ngspice"):
    # uA per um of the stack on a netlist of it, at a corner
    found = stack(name)
    try:
        ports = ports_of(netlist, name)
    except (OSError, CharError) as error:
        raise OncurrentError(f"no netlist of {name}: {error}") from None
    if sorted(ports) != sorted(PORTS):
        raise OncurrentError(f"{netlist} gives {name} ports {' '.join(ports)}, not {' '.join(PORTS)}")
    try:
        root = kit_root()
        text = render(found, netlist, ports, corner, header, root / MODELS)
        log, status, _ = launch(text, folder, root, spiceinit(root), program, "oncurrent.sp")
    except CharError as error:
        raise OncurrentError(str(error)) from None
    if status != 0:
        raise OncurrentError(f"{name}: ngspice failed in {folder} with status {status}\n{tail(log)}")
    try:
        return per_um(found, read_ion(log))
    except OncurrentError as error:
        raise OncurrentError(f"{name} in {folder}: {error}\n{tail(log)}") from None


# second simulation: the schematic's one device alone in a plain deck, read by .meas

def schematic_device(path, name):
    # kind, w and l of the one device of a gallery CDL, um
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OncurrentError(f"no schematic of {name}: {error}") from None
    devices = [DEVICE.match(line) for line in text.splitlines()]
    devices = [match for match in devices if match]
    if len(devices) != 1:
        raise OncurrentError(f"{path} holds {len(devices)} devices, not one")
    sizes = dict(word.split("=", 1) for word in devices[0].group(6).split() if "=" in word)
    try:
        w, l = (length(sizes[key]) for key in ("w", "l"))
    except (KeyError, ValueError):
        raise OncurrentError(f"{path}: the device's w and l do not read as lengths") from None
    return devices[0].group(5).lower(), w, l


def length(text):
    scale = {"n": 1e-3, "u": 1.0}
    if text[-1:] not in scale:
        raise ValueError(text)
    return float(text[:-1]) * scale[text[-1]]


def read_second(log):
    return one_value(log, MEASURED, "the second simulation's idrain")


def second(name, schematic, corner, folder, program="ngspice"):
    # uA per um of the schematic's device, w and l read from its CDL, at a corner
    found = stack(name)
    kind, w, l = schematic_device(schematic, name)
    if kind != found.kind:
        raise OncurrentError(f"{schematic} holds an {kind}, not the {found.kind} of {name}")
    values = levels(found, corner.vdd)
    step = SWEEP_STEP if values["drain"] > values["source"] else -SWEEP_STEP
    try:
        root = kit_root()
        text = environment(BENCHES).get_template(SECOND_TEMPLATE).render(
            cell=name, models=root / MODELS, section=corner.section, temp=f"{corner.temp:g}", kind=kind,
            w=f"{w:g}", l=f"{l:g}", gate=f"{values['gate']:g}", source=f"{values['source']:g}",
            bulk=f"{corner.vdd if found.pmos else 0.0:g}", drain_start=f"{values['source']:g}",
            drain=f"{values['drain']:g}", step=f"{step:g}")
        log, status, _ = launch(text, folder, root, spiceinit(root), program, "second.sp")
    except CharError as error:
        raise OncurrentError(str(error)) from None
    if status != 0:
        raise OncurrentError(f"the second simulation failed in {folder} with status {status}\n{tail(log)}")
    # worked out here and not by per_um, so that the comparison covers the bench's arithmetic too
    current = read_second(log)
    if not (current > 0 if found.pmos else current < 0):
        raise OncurrentError(f"the second simulation's drain current is {current:.4g} A, which flows the wrong way")
    return abs(current) * 1e6 / w


def compare(bench, plain, tolerance=SECOND_TOLERANCE):
    # the bench's figure on the extracted netlist against the second simulation's
    if not plain > 0 or not bench > 0:
        raise OncurrentError(f"the figures to compare are {bench:.4g} and {plain:.4g} uA/um, not positive")
    if abs(bench - plain) > tolerance * plain:
        raise OncurrentError(f"the bench gives {bench:.2f} uA/um, the second simulation {plain:.2f} uA/um, "
                             f"more than {tolerance:.0%} apart")
    return bench / plain


# signoff's command bench: one stack at the corner that signoff sets

def bench(name, program="ngspice"):
    try:
        header, netlist, folder, corner = from_signoff()
    except CharError as error:
        raise OncurrentError(str(error)) from None
    value = measure(name, netlist, corner, folder / "oncurrent", header, program)
    return f"{FIGURE.format(name=name)} = {value:.2f}"


def main(argv=None, program="ngspice"):
    parser = argparse.ArgumentParser(prog=COMMAND, description="on-current per um of a series stack of the "
                                     "PCell gallery, as signoff's command bench")
    parser.add_argument("--bench", metavar="CELL", required=True, help="the gallery's stack to measure")
    args = parser.parse_args(argv)
    try:
        print(bench(args.bench, program))
    except OncurrentError as error:
        print(f"oncurrent stopped: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
