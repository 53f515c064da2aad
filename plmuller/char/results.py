from . import grid
from .corners import CharError
from .deck import END

# an output is settled within this share of the supply of its rail
RAIL_SHARE = 0.02
# the measured input slew against the one asked for
SLEW_MATCH = 0.02
# leakage read in two windows must agree this closely
LEAK_MATCH = 0.01


def rail_check(where, name, value, level, vdd, output=""):
    if abs(value - level * vdd) > RAIL_SHARE * vdd:
        shown = f"the output {output}" if output else "the output"
        raise CharError(f"{where}: {shown} is at {value:.4f} V {name}, not within "
                        f"{RAIL_SHARE:.0%} of {level * vdd:.3f} V; the window is too short")


# the levels that an edge point measures: (index of the level, measure, words)
EDGE_MOMENTS = ((0, "vbefore", "before the edge"), (1, "vafter", "at the end"))


def read_level(point, values, name, measure):
    # an output's measure, the point's own output under the plain name
    return values[measure if name == point.output else f"{measure}_{name.lower()}_"]


def rail_checks(point, values, vdd, where, moments=EDGE_MOMENTS):
    # every output at its level
    if not point.levels:
        raise CharError(f"{where}: the point gives no output levels")
    shown = len(point.levels) > 1
    for name, levels in point.levels.items():
        for k, measure, words in moments:
            rail_check(where, words, read_level(point, values, name, measure), levels[k], vdd, name if shown else "")


def edge(point, values, vdd, where, leaks):
    # leaks: the static power of each settled state, which the window's energy leaves out. an
    # edge that moves several outputs gives each of their arcs an equal share of its energy
    rail_checks(point, values, vdd, where)
    asked = point.slew
    if abs(values["inslew"] - asked) > SLEW_MATCH * asked:
        raise CharError(f"{where}: the input slew is {values['inslew'] * 1e12:.2f} ps, "
                        f"not the {asked * 1e12:.2f} ps asked for")
    span = point.tstop - point.tedge - END
    moved = tuple(1 - level if name == point.pin else level
                  for name, level in zip(point.waves, point.vector))
    try:
        leak = (leaks[(point.vector, point.before)]["vdd"] + leaks[(moved, point.after)]["vdd"]) / 2 * span
    except (KeyError, TypeError):
        raise CharError(f"{where}: no leakage for the states around the edge") from None
    energy = -vdd * values["qvdd"] - leak
    moving = [name for name, (before, after) in point.levels.items() if before != after]
    for name in moving:
        if point.levels[name][1] == 1:
            # the charge that the load took in the window, which a window cut short leaves out
            energy -= point.load * vdd * (read_level(point, values, name, "vafter")
                                          - read_level(point, values, name, "vbefore"))
    if point.out_edge and point.output not in moving:
        raise CharError(f"{where}: the arc's output {point.output} does not move")
    found = {
        "energy": energy / max(len(moving), 1),
        "capacitance": abs(values["qin"]) / vdd,
    }
    if point.out_edge:
        for name in ("delay", "slew"):
            if values[name] <= 0:
                raise CharError(f"{where}: the {name} is {values[name]:.4g} s")
        found.update(delay=values["delay"], slew=values["slew"])
    return found


def calibration(point, values, vdd, where):
    rail_checks(point, values, vdd, where, ((0, "vbefore", "before the edge"),
                                            (1, "vafter", "at the end of the calibration window")))
    settle = values["settle"] - point.tedge
    if not 0 < settle < point.tstop - point.tedge:
        raise CharError(f"{where}: the output settles {settle * 1e9:.3f} ns after the edge")
    if not values["slew"] > 0:
        raise CharError(f"{where}: the output slew is {values['slew']:.4g} s")
    return {"settle": settle, "slew": values["slew"]}


def timing(found):
    # the calibration's points, keyed (output, output edge, load), as window and step sizes in
    # ns: the slowest settle and the fastest slew of every output
    outputs = sorted({output for output, _, _ in found})
    loads = sorted({load for _, _, load in found})
    edges = [(output, edge) for output in outputs for edge in ("rise", "fall")]
    if not outputs or len(loads) != 2 or sorted(found) != sorted(edge + (load,) for edge in edges for load in loads):
        raise CharError("the calibration needs both edges of every output at two loads")
    low, high = loads
    return grid.Timing(
        settle_low=max(found[edge + (low,)]["settle"] for edge in edges) * 1e9,
        settle_high=max(found[edge + (high,)]["settle"] for edge in edges) * 1e9,
        slew_high=min(found[edge + (high,)]["slew"] for edge in edges) * 1e9,
    )


def leakage(point, values, vdd, where):
    rail_checks(point, values, vdd, where, ((1, "vafter", "at the end of the hold"),))
    first, second = values["ifirst"], values["isecond"]
    if abs(first - second) > LEAK_MATCH * abs(second):
        raise CharError(f"{where}: the supply current moved from {first:.4g} A to {second:.4g} A "
                        f"over the last fifth of the hold")
    supply = -vdd * second
    if not supply > 0:
        raise CharError(f"{where}: the leakage power from VDD is {supply:.4g} W")
    # inputs held high feed gate leakage, which the cell's leakage counts too
    inputs = sum(-level * vdd * values[f"iin_{pin.lower()}_"] for pin, level in zip(point.waves, point.vector))
    return {"total": supply + inputs, "vdd": supply}


def arc_tables(run, measured, index_1, index_2, groups=()):
    # worst delay and slew over the side states, mean energy; and for each group, given by the
    # places of its side states in the arc's, the worst delay and slew over its own
    sides = len(run.subject.sides)
    found = {}
    for (slew, load, s), values in measured.items():
        found.setdefault((slew, load), {})[s] = values

    def rows(name, chosen, pick):
        table = []
        for slew in index_1:
            row = []
            for load in index_2:
                point = found.get((slew, load), {})
                if len(point) != sides:
                    raise CharError(f"{run.name}: no {name} at {slew} ns, {load} pF")
                row.append(pick([point[s][name] for s in chosen]))
            table.append(row)
        return table

    every = range(sides)
    table = {name: rows(name, every, max) for name in ("delay", "slew")}
    table["energy"] = rows("energy", every, lambda values: sum(values) / sides)
    table["groups"] = []
    for chosen in groups:
        if not chosen or any(s not in every for s in chosen):
            raise CharError(f"{run.name}: a group takes side states {list(chosen)} of {sides}")
        table["groups"].append({name: rows(name, chosen, max) for name in ("delay", "slew")})
    return table


def lone_tables(run, measured):
    sides = len(run.subject.sides)
    table = []
    for s in range(sides):
        row = []
        for slew in run.index_1:
            if (slew, s) not in measured:
                raise CharError(f"{run.name}: no energy at {slew} ns in side state {s}")
            row.append(measured[(slew, s)]["energy"])
        table.append(row)
    return table
