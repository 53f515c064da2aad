from pathlib import Path

from ..circuits.model import cdl_size
from . import COMMAND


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
            f"m=1 w={cdl_size(device.w)} l={cdl_size(device.l)} ng=1"
        )
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(cell, path):
    path = Path(path)
    text = render_cdl(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
