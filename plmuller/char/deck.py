import re
from pathlib import Path

import jinja2

from .corners import CharError
from .grid import SETTLE_SHARE

TEMPLATES = Path(__file__).with_name("templates")
# the last time point can fall a hair short of tstop
END = 1e-12


def si(value):
    return f"{value:.9g}"


def pwl(shape):
    return " ".join(f"{si(t)} {si(v)}" for t, v in shape)


ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
ENVIRONMENT.filters.update(si=si, pwl=pwl)


def ports_of(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.I | re.M)
    if not match:
        raise CharError(f"{netlist} has no subcircuit {cell}")
    return match.group(1).split()


def crossing(signal, level, edge, after):
    return f"v({signal.lower()}) val={si(level)} td={si(after)} {edge}=1"


def rails(point, end):
    # the levels of the outputs other than the point's own, before its edge and at its end
    k = point.tag
    found = []
    for name in point.others:
        if point.kind != "leakage":
            found.append(f"meas tran vbefore_{name.lower()}_{k} find v({name.lower()}) at={si(point.tedge)}")
        found.append(f"meas tran vafter_{name.lower()}_{k} find v({name.lower()}) at={si(end)}")
    return found


def lines(point, vdd):
    k = point.tag
    out = point.output.lower()
    end = point.tstop - END
    if point.kind == "leakage":
        return [
            f"meas tran ifirst{k} avg i(vvdd) from={si(0.8 * point.tstop)} to={si(0.9 * point.tstop)}",
            f"meas tran isecond{k} avg i(vvdd) from={si(0.9 * point.tstop)} to={si(end)}",
            f"meas tran vafter{k} find v({out}) at={si(end)}",
        ] + [
            f"meas tran iin_{pin.lower()}_{k} avg i(v_{pin.lower()}) from={si(0.9 * point.tstop)} to={si(end)}"
            for pin in point.waves
        ] + rails(point, end)
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    pin = point.pin
    first, last = (low, high) if point.edge == "rise" else (high, low)
    found = []
    if point.kind == "calibration":
        ofirst, olast = (low, high) if point.out_edge == "rise" else (high, low)
        level = vdd * (SETTLE_SHARE if point.out_edge == "rise" else 1 - SETTLE_SHARE)
        return [
            f"meas tran settle{k} when v({out})={si(level)} {point.out_edge}=1 td={si(point.tedge)}",
            f"meas tran slew{k} trig {crossing(point.output, ofirst, point.out_edge, point.tedge)}"
            f" targ {crossing(point.output, olast, point.out_edge, point.tedge)}",
            f"meas tran vbefore{k} find v({out}) at={si(point.tedge)}",
            f"meas tran vafter{k} find v({out}) at={si(end)}",
        ] + rails(point, end)
    if point.kind == "arc":
        ofirst, olast = (low, high) if point.out_edge == "rise" else (high, low)
        found += [
            f"meas tran delay{k} trig {crossing(pin, middle, point.edge, point.tedge)}"
            f" targ {crossing(point.output, middle, point.out_edge, point.tedge)}",
            f"meas tran slew{k} trig {crossing(point.output, ofirst, point.out_edge, point.tedge)}"
            f" targ {crossing(point.output, olast, point.out_edge, point.tedge)}",
        ]
    found += [
        f"meas tran qvdd{k} integ i(vvdd) from={si(point.tedge)} to={si(end)}",
        f"meas tran qin{k} integ i(v_{pin.lower()}) from={si(point.tedge)} to={si(end)}",
        f"meas tran vbefore{k} find v({out}) at={si(point.tedge)}",
        f"meas tran vafter{k} find v({out}) at={si(end)}",
        f"meas tran inslew{k} trig {crossing(pin, first, point.edge, point.tedge)}"
        f" targ {crossing(pin, last, point.edge, point.tedge)}",
    ]
    return found + rails(point, end)


def render(run, cell, corner, netlist, ports, inputs, outputs, models, header=None):
    # every output carries each point's load. header: a file of model, temperature and parameter
    # lines to include in place of the kit's models at the corner's section
    points = []
    for point in run.points:
        names = point.measures
        points.append({
            "tag": point.tag,
            "waves": point.waves,
            "load": point.load,
            "tmax": point.tmax,
            "tstop": point.tstop,
            "lines": lines(point, corner.vdd),
            "echo": " ".join(f"$&{name}{point.tag}" for name in names),
        })
    return ENVIRONMENT.get_template("run.sp.j2").render(
        title=f"{cell} {run.name} at {corner.name}",
        models=models, corner=corner, netlist=netlist, inputs=inputs, outputs=outputs,
        ports=ports, cell=cell, points=points, header=header, gear=run.kind == "leakage",
    )
