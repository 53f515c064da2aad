import argparse
import sys

from .bench import BENCH, FOLDER, NETLIST, SPEF, BenchError, check_block


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plmuller.block")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--spef", default=SPEF)
    parser.add_argument("--sdf", help="an SDF to use instead of one written by sta")
    parser.add_argument("--bench", default=BENCH)
    parser.add_argument("--out", default=FOLDER)
    args = parser.parse_args(argv)

    try:
        passed, message = check_block(args.netlist, args.spef, args.sdf, args.bench, args.out)
    except (BenchError, OSError) as error:
        print(f"pipe4 bench FAIL: {error}")
        return 1
    print(f"pipe4 bench {'PASS' if passed else 'FAIL'}: {message}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
