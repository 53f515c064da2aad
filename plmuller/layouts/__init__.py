from . import celement

GENERATORS = {name: celement.generate for name in celement.CELLS}


class LayoutError(Exception):
    pass


def generate(layout, name):
    try:
        generator = GENERATORS[name]
    except KeyError:
        raise LayoutError(f"no layout generator for {name}") from None
    return generator(layout, name)
