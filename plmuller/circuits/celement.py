from .model import Cell, CircuitError, Device, Row

N = "sg13_lv_nmos"
P = "sg13_lv_pmos"
L = 0.13

# Muller C-element: Q rises when A and B are high and falls when both are low
C2_TABLE = (
    Row("L L", "-", "L"),
    Row("H H", "-", "H"),
    Row("L H", "-", "N"),
    Row("H L", "-", "N"),
)

# A is the plus input: Q rises when A and B are high and falls when B falls, whatever A is
C2ASYM_TABLE = (
    Row("H H", "-", "H"),
    Row("- L", "-", "L"),
    Row("L H", "-", "N"),
)

# the same, cleared while RESET_B is low
C2R_TABLE = (
    Row("- - L", "-", "L"),
    Row("L L H", "-", "L"),
    Row("H H H", "-", "H"),
    Row("L H H", "-", "N"),
    Row("H L H", "-", "N"),
)


class Devices:
    # numbers NMOS and PMOS devices in the order they are added
    def __init__(self):
        self.devices = []
        self.count = {N: 0, P: 0}

    def add(self, kind, d, g, s, w):
        name = f"M{'N' if kind == N else 'P'}{self.count[kind]}"
        self.count[kind] += 1
        self.devices.append(Device(name, kind, d, g, s, w, L))

    def chain(self, kind, top, gates, bottom, w, inner):
        # series devices from top to bottom, the first gate at the top
        if not gates:
            raise CircuitError("a chain needs at least one gate")
        nets = [top] + [f"{inner}{k}" for k in range(1, len(gates))] + [bottom]
        for k, gate in enumerate(gates):
            self.add(kind, nets[k], gate, nets[k + 1], w)

    def inverter(self, output, gate, wn, wp):
        self.add(N, output, gate, "VSS", wn)
        self.add(P, output, gate, "VDD", wp)


def stacks(devices, stack):
    # series A and B from each rail onto the storage node s, A at the rail
    wn, wp = stack
    devices.chain(N, "s", ("B", "A"), "VSS", wn, "n")
    devices.chain(P, "s", ("B", "A"), "VDD", wp, "p")


def keeper_chains(devices, gate, keeper):
    # a weak inverter made of series devices at the least length
    w, count_n, count_p = keeper
    devices.chain(N, "s", (gate,) * count_n, "VSS", w, "kn")
    devices.chain(P, "s", (gate,) * count_p, "VDD", w, "kp")


def c_element(name, devices, about):
    return Cell(name=name, inputs=("A", "B"), outputs=("Q",), devices=tuple(devices.devices),
                node="IQ", table=C2_TABLE, functions={"Q": "IQ"}, about=about)


def weak_feedback(name, stack, keeper, output, forward=(0.30, 0.30)):
    # stacks onto s, held by a forward inverter s to k and a weak stacked inverter k back to s
    devices = Devices()
    stacks(devices, stack)
    devices.inverter("k", "s", *forward)
    keeper_chains(devices, "k", keeper)
    devices.inverter("Q", "s", *output)
    return c_element(name, devices, "two-input Muller C-element with a weak-feedback keeper")


def output_keeper(name, stack, keeper, output):
    # stacks onto s, held by a weak stacked inverter from Q back to s
    devices = Devices()
    stacks(devices, stack)
    devices.inverter("Q", "s", *output)
    keeper_chains(devices, "Q", keeper)
    return c_element(name, devices, "two-input Muller C-element whose output inverter drives its keeper")


def conventional(name, stack, branch=None, output=None):
    # static majority gate on s: series A and B, or either of A and B with Q; the branch and
    # the output inverter take the stack's widths unless given
    branch = branch or stack
    output = output or stack
    devices = Devices()
    stacks(devices, stack)
    wn, wp = branch
    for kind, rail, inner, w in ((N, "VSS", "m", wn), (P, "VDD", "q", wp)):
        devices.add(kind, f"{inner}1", "A", rail, w)
        devices.add(kind, f"{inner}1", "B", rail, w)
        devices.add(kind, "s", "Q", f"{inner}1", w)
    devices.inverter("Q", "s", *output)
    return c_element(name, devices, "two-input Muller C-element, static majority gate")


def symmetric(name, stack, output):
    # A or B from each rail onto m, then Q, or B and A in series, from m onto s
    devices = Devices()
    for kind, rail, inner, w in ((N, "VSS", "n", stack[0]), (P, "VDD", "p", stack[1])):
        devices.add(kind, f"{inner}1", "A", rail, w)
        devices.add(kind, f"{inner}1", "B", rail, w)
        devices.add(kind, "s", "Q", f"{inner}1", w)
        devices.add(kind, f"{inner}2", "B", f"{inner}1", w)
        devices.add(kind, "s", "A", f"{inner}2", w)
    devices.inverter("Q", "s", *output)
    return c_element(name, devices, "two-input Muller C-element, symmetric form")


def asymmetric(name, stack, output):
    # s = !(B & (A | Q)): B in series with A or Q from VSS onto s, and B or A and Q in series
    # from VDD; B at the rail, so that its edge moves s in both directions
    wn, wp = stack
    devices = Devices()
    devices.add(N, "n1", "B", "VSS", wn)
    devices.add(N, "s", "A", "n1", wn)
    devices.add(N, "s", "Q", "n1", wn)
    devices.add(P, "s", "B", "VDD", wp)
    devices.chain(P, "s", ("Q", "A"), "VDD", wp, "p")
    devices.inverter("Q", "s", *output)
    return Cell(name=name, inputs=("A", "B"), outputs=("Q",), devices=tuple(devices.devices),
                node="IQ", table=C2ASYM_TABLE, functions={"Q": "IQ"},
                about="two-input asymmetric Muller C-element, A the plus input")


def resettable(name, stack, footers=2, presets=1, output=None):
    # the static majority gate over a footer f that RESET_B opens, with RESET_B pulling s high;
    # Q's low state is then set whatever A, B and Q were; the output inverter takes the stack's
    # widths unless given
    wn, wp = stack
    output = output or stack
    devices = Devices()
    devices.chain(N, "s", ("B", "A"), "f", wn, "n")
    devices.chain(P, "s", ("B", "A"), "VDD", wp, "p")
    for kind, rail, inner, w in ((N, "f", "m", wn), (P, "VDD", "q", wp)):
        devices.add(kind, f"{inner}1", "A", rail, w)
        devices.add(kind, f"{inner}1", "B", rail, w)
        devices.add(kind, "s", "Q", f"{inner}1", w)
    for _ in range(footers):
        devices.add(N, "f", "RESET_B", "VSS", wn)
    for _ in range(presets):
        devices.add(P, "s", "RESET_B", "VDD", wp)
    devices.inverter("Q", "s", *output)
    return Cell(name=name, inputs=("A", "B", "RESET_B"), outputs=("Q",), devices=tuple(devices.devices),
                node="IQ", table=C2R_TABLE, functions={"Q": "IQ"}, resets=("RESET_B",),
                about="two-input Muller C-element, static majority gate, cleared while RESET_B is low")


TOPOLOGIES = {
    "weak_feedback": weak_feedback,
    "output_keeper": output_keeper,
    "conventional": conventional,
    "symmetric": symmetric,
    "asymmetric": asymmetric,
}

# sizes from the topology study of c2_1, typical corner, schematic netlist: one width a strip for
# the stack and the Q branch, and the output inverter's own; c2r_1 shares them
C2_STRIP = (0.30, 0.44)
C2_OUTPUT = (0.86, 0.95)
C2_1 = conventional("c2_1", stack=C2_STRIP, output=C2_OUTPUT)

# footer, pull-ups and output inverter from the reset study of c2r_1, whose RESET_B rise needs
# a stronger output PMOS than c2_1's to meet the drive floor
C2R_OUTPUT = (0.96, 1.10)
C2R_1 = resettable("c2r_1", stack=C2_STRIP, footers=2, presets=1, output=C2R_OUTPUT)

# from the c2asym_1 sizing study, typical corner, schematic netlist: one width for the six
# devices of s, and c2_1's output inverter
C2ASYM_STRIP = (0.30, 0.30)
C2ASYM_1 = asymmetric("c2asym_1", stack=C2ASYM_STRIP, output=C2_OUTPUT)

CELLS = (C2_1, C2R_1, C2ASYM_1)
