from . import celement, mutex
from .celement import GeneratorError

GENERATORS = {name: celement.generate for name in celement.CELLS}
GENERATORS.update({name: mutex.generate for name in mutex.CELLS})


def generate(layout, name):
    try:
        generator = GENERATORS[name]
    except KeyError:
        raise GeneratorError(f"no layout generator for {name}") from None
    return generator(layout, name)
