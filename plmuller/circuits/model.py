from dataclasses import dataclass, field

KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("VDD", "VSS")


class CircuitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    d: str
    g: str
    s: str
    w: float
    l: float

    @property
    def b(self):
        return "VDD" if self.kind.endswith("pmos") else "VSS"

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Row:
    inputs: str
    state: str
    next: str


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    devices: tuple
    # Liberty statetable over the inputs and one internal node; written by hand
    node: str
    table: tuple
    functions: dict = field(default_factory=dict)
    about: str = ""
    # inputs that clear or preset the node at one level, whatever the others
    resets: tuple = ()
    # outputs whose load a property of the cell bounds below their transition limit, pF
    loads: dict = field(default_factory=dict)

    @property
    def ports(self):
        return self.inputs + self.outputs

    @property
    def pins(self):
        return self.ports + SUPPLIES

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CircuitError(f"{self.name} has no device {name}")

    def nets(self):
        seen = []
        for device in self.devices:
            for net in device.nets:
                if net not in seen:
                    seen.append(net)
        return seen

    def check(self):
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise CircuitError(f"{self.name}: device names repeat")
        nets = set(self.nets())
        for device in self.devices:
            if device.kind not in KINDS:
                raise CircuitError(f"{self.name}: {device.name} is of unknown kind {device.kind}")
            if device.w <= 0 or device.l <= 0:
                raise CircuitError(f"{self.name}: {device.name} has no size")
        for port in self.pins:
            if port not in nets:
                raise CircuitError(f"{self.name}: port {port} reaches no device")
        width = len(self.inputs)
        for row in self.table:
            if len(row.inputs.split()) != width:
                raise CircuitError(f"{self.name}: statetable row {row} does not give {width} inputs")
        for output in self.outputs:
            if output not in self.functions:
                raise CircuitError(f"{self.name}: output {output} has no function")
        for output, load in self.loads.items():
            if output not in self.outputs:
                raise CircuitError(f"{self.name}: a load limit names {output}, which is no output")
            if not load > 0:
                raise CircuitError(f"{self.name}: the load limit of {output} is not positive")
        return self


def cdl_size(value):
    # a size in um as the kit writes it: below 1 um in nm with two decimals, larger ones in um
    if value < 1:
        return f"{value * 1000:.2f}n"
    text = f"{value:.3f}"
    return (text[:-1] if text.endswith("0") else text) + "u"
