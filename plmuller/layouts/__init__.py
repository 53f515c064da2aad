from . import celement
from .celement import GeneratorError

GENERATORS = {name: celement.generate for name in celement.CELLS}


def generate(layout, name):
    try:
        generator = GENERATORS[name]
    except KeyError:
        raise GeneratorError(f"no layout generator for {name}") from None
    return generator(layout, name)
