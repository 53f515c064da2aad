from .model import Cell, Device, Row

N = "sg13_lv_nmos"
P = "sg13_lv_pmos"

# Muller C-element: Q rises when A and B are high and falls when both are low
C2_TABLE = (
    Row("L L", "-", "L"),
    Row("H H", "-", "H"),
    Row("L H", "-", "N"),
    Row("H L", "-", "N"),
)

# sizes from the first sizing run of c2_1, point p28, typical corner, schematic netlist
C2_1 = Cell(
    name="c2_1",
    inputs=("A", "B"),
    outputs=("Q",),
    devices=(
        # stacks onto the storage node s
        Device("MN0", N, "n1", "A", "VSS", 0.60, 0.13),
        Device("MN1", N, "s", "B", "n1", 0.60, 0.13),
        Device("MP0", P, "p1", "A", "VDD", 1.24, 0.13),
        Device("MP1", P, "s", "B", "p1", 1.24, 0.13),
        # keeper: a forward inverter s to k and a weak one k back to s
        Device("MN2", N, "k", "s", "VSS", 0.30, 0.13),
        Device("MP2", P, "k", "s", "VDD", 0.30, 0.13),
        Device("MN3", N, "s", "k", "VSS", 0.30, 0.80),
        Device("MP3", P, "s", "k", "VDD", 0.30, 0.80),
        # output inverter
        Device("MN4", N, "Q", "s", "VSS", 0.42, 0.13),
        Device("MP4", P, "Q", "s", "VDD", 0.64, 0.13),
    ),
    node="IQ",
    table=C2_TABLE,
    functions={"Q": "IQ"},
    about="two-input Muller C-element with a keeper",
)

CELLS = (C2_1,)
