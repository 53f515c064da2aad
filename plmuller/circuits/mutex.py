from .celement import C2_OUTPUT, Devices, N, P
from .model import Cell, Row

# IW names the side that holds the grant while both requests are high; a lone request sets it
# and it keeps its level while both requests are low, where neither grant is high
MUTEX_TABLE = (
    Row("H L", "-", "H"),
    Row("L H", "-", "L"),
    Row("L L", "-", "N"),
    Row("H H", "-", "N"),
)
MUTEX_FUNCTIONS = {"G1": "R1&(!R2|IW)", "G2": "R2&(!R1|!IW)"}
# a grant that falls into a larger load while the other rises leaves both high at the hand-over:
# on the schematic, the lower grant reached 8.5% of VDD with 15 fF at the fast corner and 11.8%
# with 18 fF at typ. Each grant's max_capacitance is held to 10 fF (2.0% at fast), and the
# exclusion bench loads one grant with it
GRANT_LOAD = 0.010


def mutex(name, latch, filter, buffer, output):
    # cross-coupled NANDs onto n1 and n2, the other side's node at the top of each NMOS stack,
    # which resolved faster on the schematic at typ than the request there; a Seitz filter whose
    # PMOS takes its source from the other latch node keeps f low until the nodes differ by a
    # threshold, and two inverters give each grant its drive
    devices = Devices()
    sides = (("R1", "n1", "n2", "x1", "f1", "g1b", "G1"), ("R2", "n2", "n1", "x2", "f2", "g2b", "G2"))
    for request, node, other, inner, filtered, inverted, grant in sides:
        devices.add(N, node, other, inner, latch[0])
        devices.add(N, inner, request, "VSS", latch[0])
        devices.add(P, node, request, "VDD", latch[1])
        devices.add(P, node, other, "VDD", latch[1])
    for request, node, other, inner, filtered, inverted, grant in sides:
        devices.add(N, filtered, node, "VSS", filter[0])
        devices.add(P, filtered, node, other, filter[1])
        devices.inverter(inverted, filtered, *buffer)
        devices.inverter(grant, inverted, *output)
    return Cell(name=name, inputs=("R1", "R2"), outputs=("G1", "G2"), devices=tuple(devices.devices),
                node="IW", table=MUTEX_TABLE, functions=dict(MUTEX_FUNCTIONS),
                loads={"G1": GRANT_LOAD, "G2": GRANT_LOAD},
                about=("two-way mutual exclusion element, built of a cross-coupled NAND latch and a "
                       "metastability filter"))


# sizes at L 0.13; the latch's widths are compared with the others of the mutex_1 latch sizing
# study, and the output inverter is c2_1's
MUTEX_LATCH = (0.42, 0.42)
MUTEX_FILTER = (0.30, 0.30)
MUTEX_BUFFER = (0.30, 0.44)
MUTEX_OUTPUT = C2_OUTPUT
MUTEX_1 = mutex("mutex_1", MUTEX_LATCH, MUTEX_FILTER, MUTEX_BUFFER, MUTEX_OUTPUT)

CELLS = (MUTEX_1,)
