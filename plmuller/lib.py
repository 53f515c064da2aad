import sys
from pathlib import Path

# KLayout's own Python starts without the project on its path
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import pya  # noqa: E402

from plmuller.layouts import generate  # noqa: E402
from plmuller.rules import rules  # noqa: E402


def build(name, out):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = rules().text("row", "technology")
    top = generate(layout, name)
    top.flatten(-1, True)
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), options)
    box = top.dbbox()
    print(f"{out}: {name} {box.width():.2f} x {box.height():.2f} um")


def main():
    values = globals()
    if "cell" not in values or "out" not in values:
        print("error: give -rd cell=NAME -rd out=FILE", file=sys.stderr)
        sys.exit(2)
    try:
        build(values["cell"], values["out"])
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)


main()
