import pya

from .cells import DEFAULTS, PCELLS
from .geometry import Canvas
from .params import ParameterError

LIBRARY = "plmuller"


def declaration(name):
    parse, draw = PCELLS[name]

    class Declaration(pya.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            for key, value in DEFAULTS[name].items():
                self.param(key, self.TypeString, key, default=value)

        # the rail's parameter "name" hides the helper's name() method
        def cell_name_impl(self):
            return name

        def display_text_impl(self):
            return f"{name}({', '.join(f'{k}={self._values()[k]}' for k in DEFAULTS[name] if self._values()[k])})"

        def _values(self):
            return {key: getattr(self, key) for key in DEFAULTS[name]}

        def produce_impl(self):
            values = {k: v for k, v in self._values().items() if v != ""}
            spec = parse(values)
            draw(Canvas(self.layout, self.cell), spec)

    Declaration.__name__ = name
    return Declaration()


class Library(pya.Library):
    def __init__(self):
        super().__init__()
        self.description = "plmuller PCells for IHP SG13G2"
        for name in PCELLS:
            self.layout().register_pcell(name, declaration(name))
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = Library()
    return _library


def place(layout, top, name, values, x=0.0, y=0.0):
    # instantiates one PCell variant at (x, y) um and returns what it drew
    parse, draw = PCELLS[name]
    spec = parse(values)
    library()
    # blanks, not the declaration's defaults, so that the variant is drawn from the same values
    cell = layout.create_cell(name, LIBRARY, {k: values.get(k, "") for k in DEFAULTS[name]})
    if cell is None:
        raise ParameterError(name, "KLayout made no PCell variant")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(round(x * 1000), round(y * 1000)))))
    return draw(Canvas(None, None, x, y), spec)
