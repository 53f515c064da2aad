import re

from plmuller.rules import RuleError, rules, snap

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


class ParameterError(Exception):
    def __init__(self, name, message):
        super().__init__(f"{name}: {message}")
        self.name = name


def text(params, name, default=None):
    value = params.get(name, default)
    if value is None:
        raise ParameterError(name, "missing")
    if not isinstance(value, str):
        raise ParameterError(name, f"must be a string, not {type(value).__name__}")
    return value.strip()


def length(params, name, least=None, default=None):
    raw = text(params, name, default)
    try:
        value = float(raw)
    except ValueError:
        raise ParameterError(name, f"'{raw}' is not a length in um") from None
    if not value > 0 or value > 1000:
        raise ParameterError(name, f"'{raw}' is out of range")
    grid = rules().grid
    if abs(value - snap(value, grid)) > 1e-9:
        raise ParameterError(name, f"'{raw}' is not on the {grid} um grid")
    if least is not None and value < least - 1e-9:
        raise ParameterError(name, f"'{raw}' is below the least value {least:g}")
    return snap(value, grid)


def count(params, name, least=1, most=64, default=None):
    raw = text(params, name, default)
    if not re.fullmatch(r"[0-9]+", raw):
        raise ParameterError(name, f"'{raw}' is not a whole number")
    value = int(raw)
    if not least <= value <= most:
        raise ParameterError(name, f"{value} is outside {least} to {most}")
    return value


def choice(params, name, options, default=None):
    raw = text(params, name, default)
    if raw not in options:
        raise ParameterError(name, f"'{raw}' is not one of {', '.join(options)}")
    return raw


def names(params, name, number=None, default=None):
    raw = text(params, name, default)
    items = [item.strip() for item in raw.split(",")] if raw else []
    for item in items:
        if not NAME.match(item):
            raise ParameterError(name, f"'{item}' is not a net name")
    if number is not None and len(items) != number:
        raise ParameterError(name, f"gives {len(items)} names where {number} are needed")
    return items


def device(params, name="type"):
    raw = text(params, name)
    if raw not in DEVICES:
        raise ParameterError(name, f"'{raw}' is not a device of the kit ({', '.join(DEVICES)})")
    return raw


def gate_length(params, name, kind, default=None):
    try:
        least = rules().least_length(kind)
    except RuleError as error:
        raise ParameterError(name, str(error)) from None
    return length(params, name, least, default)


def unknown(params, known):
    for name in params:
        if name not in known:
            raise ParameterError(name, "is not a parameter of this PCell")
