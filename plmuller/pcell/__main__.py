import sys
from pathlib import Path

from plmuller.rules import RuleError, rules

from .cells import PCELLS
from .params import ParameterError


def arguments(argv):
    if not argv or argv[0].startswith("-"):
        raise ParameterError("name", f"missing; one of {', '.join(PCELLS)}")
    name = argv[0]
    if name not in PCELLS:
        raise ParameterError("name", f"'{name}' is not a PCell; one of {', '.join(PCELLS)}")
    values = {}
    rest = argv[1:]
    while rest:
        key = rest.pop(0)
        if not key.startswith("--") or len(key) < 3:
            raise ParameterError(key, "is not a --parameter")
        key = key[2:]
        if "=" in key:
            key, value = key.split("=", 1)
        elif rest:
            value = rest.pop(0)
        else:
            raise ParameterError(key, "has no value")
        if key in values:
            raise ParameterError(key, "is given twice")
        values[key] = value
    out = values.pop("out", f"build/pcell/{name}.gds")
    return name, values, Path(out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        name, values, out = arguments(argv)
        rules()
        parse, _ = PCELLS[name]
        parse(values)
    except (ParameterError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    import pya
    from .library import place

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = rules().text("row", "technology")
    top = layout.create_cell(name)
    place(layout, top, name, values)
    top.flatten(True)
    box = top.dbbox()
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"{out}: {name} bbox {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
