from pathlib import Path

from . import COMMAND


def size(value):
    # the kit writes sizes below 1 um in nm with two decimals and larger ones in um
    if value < 1:
        return f"{value * 1000:.2f}n"
    text = f"{value:.3f}"
    return (text[:-1] if text.endswith("0") else text) + "u"


def render_cdl(cell):
    pins = [f"{name}:I" for name in cell.inputs] + [f"{name}:O" for name in cell.outputs]
    lines = [
        f"* written by {COMMAND} {cell.name}",
        f".SUBCKT {cell.name} {' '.join(cell.pins)}",
        f"*.PININFO {' '.join(pins)} VDD:B VSS:B",
    ]
    for device in cell.devices:
        lines.append(
            f"{device.name} {' '.join(device.nets)} {device.kind} "
            f"m=1 w={size(device.w)} l={size(device.l)} ng=1"
        )
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(cell, path):
    path = Path(path)
    text = render_cdl(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
