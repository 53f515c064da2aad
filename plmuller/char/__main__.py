import argparse
import sys

from . import CharError, characterise
from ..circuits import CircuitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plmuller.char")
    parser.add_argument("cell")
    parser.add_argument("--corner", action="append", help="one corner; every corner by default")
    parser.add_argument("--workers", type=int, help="ngspice processes at once; nproc by default")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        print("--workers: give at least 1", file=sys.stderr)
        return 2
    try:
        for path in characterise(args.cell, args.corner, args.workers):
            print(f"wrote {path}")
    except (CharError, CircuitError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
