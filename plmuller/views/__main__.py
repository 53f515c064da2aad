import argparse
import sys

from . import STEPS, LefError, ViewError
from .handcheck import HandCheckError
from .liberty import LibertyError
from .modelcheck import ModelCheckError
from .verilog import VerilogError
from ..char import CharError
from ..circuits import CircuitError, cell
from ..rules import RuleError

ERRORS = (CircuitError, LefError, RuleError, ViewError, CharError, LibertyError, VerilogError, ModelCheckError,
          HandCheckError, OSError)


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
            for path in step(description):
                print(f"wrote {path}")
    except ERRORS as error:
        print(error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
