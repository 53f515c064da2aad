from .model import Cell, CircuitError, Device, Row, SUPPLIES
from . import celement, mutex

CELLS = {cell.name: cell.check() for cell in celement.CELLS + mutex.CELLS}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise CircuitError(f"no circuit description for {name}") from None
