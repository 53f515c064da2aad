import argparse
import sys
from pathlib import Path

from plmuller.rules import RuleError, rules

from . import params as p
from .cells import DEFAULTS, MODES, PCELLS, RAIL_WIDTH, RAILS, SIDES, TIES
from .params import ParameterError

PROGRAM = "python -m plmuller.pcell"
SUMMARY = {
    "mos_stack": "one Activ strip with n GatPoly fingers sharing diffusion",
    "keeper": "a cross-coupled pair of weak inverters with its Metal1 crossing",
    "gate_contact": "a GatPoly pad with one Cont and a Metal1 landing",
    "tie": "the rail's Activ strip with Cont at the site pitch, under pSD or not",
    "rail": "a Metal1 rail with its pin shape and text, or a Metal1 pin bar on a pin track",
}
HELP = ("-h", "--help")
# argparse's wording for an option at the end of the line or before another option
NO_VALUE = "expected one argument"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # one line naming the parameter, in place of argparse's usage and message
        subject, _, reason = message.partition(": ")
        name = subject.removeprefix("argument ").split("/")[-1].lstrip("-")
        raise ParameterError(name or "arguments", reason or message)


class Once(argparse.Action):
    def __call__(self, parser, namespace, value, option=None):
        if getattr(namespace, self.dest) is not None:
            raise argparse.ArgumentError(self, "is given twice")
        if value == "":
            raise argparse.ArgumentError(self, "has no value")
        setattr(namespace, self.dest, value)


def bounds(least, greatest):
    return f"least {least:g}, greatest {greatest:g}"


def per_device(pairs):
    # one pair of bounds where the devices agree, else one for each
    if len(set(pairs.values())) == 1:
        return bounds(*next(iter(pairs.values())))
    return "; ".join(f"{bounds(*pair)} for {kind}" for kind, pair in pairs.items())


def limits(name):
    # what each parameter accepts, read from the same rules as the parsers
    r = rules()
    grid = f"on the {r.grid:g} um grid"
    sites = f"whole {r.site:g} um sites, {bounds(r.site, r.widest)}"
    lengths = {kind: p.length_limits((kind,)) for kind in p.DEVICES}
    if name == "mos_stack":
        # the least widths hold for either device, the greatest are the device's own
        contacted, bare = p.width_limits(p.DEVICES[0])[0], p.width_limits(p.DEVICES[0], False)[0]
        greatest = ", ".join(f"{p.width_limits(kind)[1]:g} for {kind}" for kind in p.DEVICES)
        return {
            "type": f"one of {', '.join(p.DEVICES)}",
            "w": f"least {contacted:g} ({bare:g} with contacts none), greatest {greatest}; {grid}",
            "l": f"{per_device(lengths)}; {grid}",
            "n": f"{per_device({kind: (1, r.greatest_fingers(kind)) for kind in p.DEVICES})}; the whole stack "
                 f"at most {r.widest:g} um long, the widest cell",
            "gates": "n net names, separated by commas",
            "mode": f"one of {', '.join(MODES)}",
            "contacts": "none, or the end nets of a series stack (2) or every net of a parallel one (n + 1)",
        }
    if name == "keeper":
        shared = f"{bounds(*p.length_limits(p.DEVICES))}; {grid}"
        return {
            "w_nmos": f"{bounds(*p.width_limits('sg13_lv_nmos'))}; {grid}; with w_pmos, room between the "
                      "strips for the two gate contacts",
            "w_pmos": f"{bounds(*p.width_limits('sg13_lv_pmos'))}; {grid}; with w_nmos, room between the "
                      "strips for the two gate contacts",
            "l_forward": shared,
            "l_feedback": shared,
            "nets": "two different net names, neither VDD nor VSS: the node and its inverse",
        }
    if name == "gate_contact":
        return {"net": "one net name", "towards": f"one of {', '.join(SIDES)}: the side where its wire leaves"}
    if name == "tie":
        least = {kind: r.least_tie_sites(kind) for kind in TIES}
        return {"kind": f"one of {', '.join(TIES)}",
                "width": "whole {:g} um sites, least {}, greatest {:g}".format(
                    r.site, ", ".join(f"{r.site * n:g} for {kind}" for kind, n in least.items()), r.widest)}
    low, high = r.pin_span()
    return {
        "name": f"{' or '.join(RAILS)} for a rail, any net name for a pin bar",
        "width": f"a rail only; {sites}",
        "track": f"a pin bar only; {bounds(1, r.most_sites - 1)}",
        "span": (f"a pin bar only; low,high in um, low least {low:g}, high greatest {high:g}, "
                 f"{grid}, at least {r.pin_least_length:g} long with two Via1 landings"),
    }


def default(name, key):
    value = DEFAULTS[name][key]
    if value:
        return value
    if (name, key) == ("mos_stack", "contacts"):
        return "S and D by turns"
    if (name, key) == ("rail", "width"):
        return f"{RAIL_WIDTH} where neither track nor span is given"
    return "none"


def top_parser():
    listing = "\n".join(f"  {name:<14}{summary}" for name, summary in SUMMARY.items())
    parser = Parser(
        prog=PROGRAM, usage=f"{PROGRAM} [-h] NAME [--PARAMETER VALUE ...] [--out FILE]",
        description="Places one PCell of the library plmuller and writes it to a GDS file.",
        epilog=f"PCells:\n{listing}\n\n{PROGRAM} NAME --help lists the parameters of one PCell.",
        formatter_class=argparse.RawDescriptionHelpFormatter, allow_abbrev=False, exit_on_error=False)
    parser.add_argument("name", nargs="?", metavar="NAME", help="the PCell to place")
    return parser


def pcell_parser(name):
    parser = Parser(
        prog=f"{PROGRAM} {name}", description=f"{name}: {SUMMARY[name]}. Lengths are in um.",
        allow_abbrev=False, exit_on_error=False)
    accepted = limits(name)
    for key in DEFAULTS[name]:
        if key not in accepted:
            raise RuleError(f"the command line has no limits to show for {name}'s parameter {key}")
        parser.add_argument(f"--{key}", action=Once, metavar="VALUE",
                            help=f"default {default(name, key)}; {accepted[key]}")
    parser.add_argument("--out", action=Once, metavar="FILE", help=f"default build/pcell/{name}.gds")
    return parser


def joined(argv, options):
    # "--span -50,50" becomes "--span=-50,50", because argparse takes a value that starts
    # with "-" and is no negative number for an unknown option, and would call it missing
    tokens = []
    rest = list(argv)
    while rest:
        token = rest.pop(0)
        if token == "--":
            raise ParameterError("'--'", "is not a --parameter")
        ahead = rest[0].split("=", 1)[0] if rest else ""
        if token in options and ahead.startswith("-") and ahead not in (*options, *HELP):
            token = f"{token}={rest.pop(0)}"
        tokens.append(token)
    return tokens


def parsed(parser, tokens):
    try:
        return parser.parse_known_args(tokens)
    except argparse.ArgumentError as error:
        key = (error.argument_name or "arguments").split("/")[-1].lstrip("-")
        raise ParameterError(key, "has no value" if error.message == NO_VALUE else error.message) from None


def arguments(argv):
    if not argv or argv[0].startswith("-"):
        parsed(top_parser(), argv)
        raise ParameterError("name", f"missing; one of {', '.join(PCELLS)}")
    name = argv[0]
    if name not in PCELLS:
        raise ParameterError("name", f"{name!r} is not a PCell; one of {', '.join(PCELLS)}")

    parser = pcell_parser(name)
    options = [f"--{key}" for key in DEFAULTS[name]] + ["--out"]
    given, extra = parsed(parser, joined(argv[1:], options))
    if extra:
        token = extra[0]
        if token.startswith("-"):
            raise ParameterError(token.split("=", 1)[0].lstrip("-") or repr(token), f"is not a parameter of {name}")
        raise ParameterError(repr(token), "is a value with no --parameter before it")

    values = {key: value for key, value in vars(given).items() if value is not None}
    out = Path(values.pop("out", f"build/pcell/{name}.gds"))
    # the library's declared defaults, where a blank means the PCell's own
    merged = {key: value for key, value in DEFAULTS[name].items() if value != ""}
    merged.update(values)
    return name, merged, out


def one_line(message):
    return "".join(c if c.isprintable() else repr(c)[1:-1] for c in message)


def refuse(error):
    print(f"error: {one_line(str(error))}", file=sys.stderr)
    return 2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        name, values, out = arguments(argv)
        rules()
        parse, _ = PCELLS[name]
        parse(values)
    except SystemExit as done:
        return done.code
    except (ParameterError, RuleError) as error:
        return refuse(error)

    import pya
    from .library import place

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = rules().text("row", "technology")
    top = layout.create_cell(name)
    place(layout, top, name, values)
    top.flatten(True)
    box = top.dbbox()
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(out))
    except (OSError, RuntimeError) as error:
        return refuse(ParameterError("out", f"cannot write {str(out)!r}: {error}"))
    print(f"{out}: {name} bbox {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
