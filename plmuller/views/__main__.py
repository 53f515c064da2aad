import argparse
import sys

from . import STEPS, LefError
from ..circuits import CircuitError, cell
from ..rules import RuleError


def main(argv=None):
    names = [name for name, _ in STEPS]
    parser = argparse.ArgumentParser(prog="python -m plmuller.views")
    parser.add_argument("cell")
    parser.add_argument("--only", help=f"some of {','.join(names)}")
    args = parser.parse_args(argv)

    only = args.only.split(",") if args.only else []
    for name in only:
        if name not in names:
            print(f"--only: no view {name}; views are {','.join(names)}", file=sys.stderr)
            return 2

    try:
        description = cell(args.cell)
        for name, step in STEPS:
            if only and name not in only:
                continue
            path = step(description, name in only)
            if path is None:
                print(f"skipped {name}: its input for {args.cell} is not built")
            else:
                print(f"wrote {path}")
    except (CircuitError, LefError, RuleError, OSError) as error:
        print(error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
