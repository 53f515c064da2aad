import re
from decimal import Decimal

from plmuller.rules import RuleError, rules

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
# plain decimals as typed: ASCII digits and at most one point, so no sign, exponent,
# underscore, other scripts' digits, nan or inf, which float() and Decimal() all accept
DECIMAL = re.compile(r"[0-9]+\.?[0-9]*|\.[0-9]+")
WHOLE = re.compile(r"[0-9]+")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


class ParameterError(Exception):
    def __init__(self, name, message):
        super().__init__(f"{name}: {message}")
        self.name = name


def exact(value):
    # a rule value in um as the decimal it stands for, without the float's last bits
    return Decimal(repr(round(value, 6)))


def text(params, name, default=None):
    value = params.get(name, default)
    if value is None:
        raise ParameterError(name, "missing")
    if not isinstance(value, str):
        raise ParameterError(name, f"must be a string, not {type(value).__name__}")
    return value


def plain(name, typed, what="a length in um"):
    raw = typed.strip()
    if not DECIMAL.fullmatch(raw):
        raise ParameterError(name, f"{typed!r} is not {what} (digits 0-9 with at most one point)")
    return Decimal(raw)


def bounded(name, typed, value, least, greatest):
    if value < exact(least):
        raise ParameterError(name, f"{typed!r} is below the least value {least:g}")
    if value > exact(greatest):
        raise ParameterError(name, f"{typed!r} is above the greatest value {greatest:g}")


def on_grid(name, typed, value):
    grid = rules().grid
    if value % exact(grid):
        raise ParameterError(name, f"{typed!r} is not on the {grid:g} um grid")


def decimal_length(params, name, least, greatest, default=None):
    # the limits come first, so that the grid test only meets small numbers
    typed = text(params, name, default)
    value = plain(name, typed)
    bounded(name, typed, value, least, greatest)
    on_grid(name, typed, value)
    return value


def length(params, name, least, greatest, default=None):
    return float(decimal_length(params, name, least, greatest, default))


def count(params, name, least, most, default=None):
    typed = text(params, name, default)
    raw = typed.strip()
    if not WHOLE.fullmatch(raw):
        raise ParameterError(name, f"{typed!r} is not a whole number (digits 0-9)")
    if len(raw.lstrip("0")) > len(str(most)) or not least <= int(raw) <= most:
        raise ParameterError(name, f"{typed!r} is outside {least} to {most}")
    return int(raw)


def choice(params, name, options, default=None):
    raw = text(params, name, default).strip()
    if raw not in options:
        raise ParameterError(name, f"{raw!r} is not one of {', '.join(options)}")
    return raw


def names(params, name, number=None, default=None):
    raw = text(params, name, default).strip()
    items = [item.strip() for item in raw.split(",")] if raw else []
    for item in items:
        if not NAME.fullmatch(item):
            raise ParameterError(name, f"{item!r} is not a net name")
    if number is not None and len(items) != number:
        raise ParameterError(name, f"gives {len(items)} names where {number} are needed")
    return items


def device(params, name="type", default=None):
    raw = text(params, name, default).strip()
    if raw in DEVICES:
        return raw
    try:
        kit = rules().kit_devices()
    except RuleError as error:
        raise ParameterError(name, str(error)) from None
    drawn = " and ".join(DEVICES)
    if raw in kit:
        raise ParameterError(name, f"{raw!r} is a device of the kit, but this PCell draws only {drawn}")
    raise ParameterError(name, f"{raw!r} is not a device of the kit; this PCell draws {drawn}")


def width_limits(kind, contacted=True):
    r = rules()
    least = r.least_contacted_width() if contacted else r["Act_a"]
    return least, r.greatest_width(kind)


def length_limits(kinds):
    # a length shared by several devices holds for each of them
    r = rules()
    return max(r.least_length(kind) for kind in kinds), min(r.greatest_length(kind) for kind in kinds)


def width(params, name, kind, contacted=True, default=None):
    try:
        least, greatest = width_limits(kind, contacted)
    except RuleError as error:
        raise ParameterError(name, str(error)) from None
    return length(params, name, least, greatest, default)


def gate_length(params, name, kinds, default=None):
    try:
        least, greatest = length_limits(kinds)
    except RuleError as error:
        raise ParameterError(name, str(error)) from None
    return length(params, name, least, greatest, default)


def sites(params, name, default=None, least=1):
    # a width of whole sites, from least sites to the widest cell
    try:
        r = rules()
        site, widest = r.site, r.widest
    except RuleError as error:
        raise ParameterError(name, str(error)) from None
    typed = text(params, name, default)
    value = decimal_length(params, name, round(site * least, 6), widest, default)
    if value % exact(site):
        raise ParameterError(name, f"{typed!r} is not a whole number of {site:g} um sites")
    return float(value)


def span(params, name, default=None):
    # a pin bar's "low,high" in um, inside the row and clear of both rails
    try:
        least, greatest = rules().pin_span()
    except RuleError as error:
        raise ParameterError(name, str(error)) from None
    typed = text(params, name, default)
    parts = typed.split(",")
    if len(parts) != 2:
        raise ParameterError(name, f"{typed!r} is not two heights 'low,high' in um")
    low, high = (plain(name, part, "a height in um") for part in parts)
    if low >= high:
        raise ParameterError(name, f"{typed!r} does not run upwards; low must be below high")
    if low < exact(least):
        raise ParameterError(name, f"{typed!r} starts below {least:g}, the VSS rail's top plus M1_b")
    if high > exact(greatest):
        raise ParameterError(name, f"{typed!r} ends above {greatest:g}, the VDD rail's bottom less M1_b")
    for part, value in zip(parts, (low, high)):
        on_grid(name, part, value)
    return float(low), float(high)


def unknown(params, known):
    for name in params:
        if name not in known:
            raise ParameterError(name, "is not a parameter of this PCell")
