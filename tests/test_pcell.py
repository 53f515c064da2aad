import pytest

from plmuller.pcell.cells import PCELLS
from plmuller.pcell.geometry import Canvas
from plmuller.pcell.params import ParameterError
from plmuller.rules import rules

STACK = {"type": "sg13_lv_nmos", "w": "0.42", "l": "0.13", "n": "3", "gates": "A,B,C"}


def parse(name, values):
    return PCELLS[name][0](values)


def devices(name, values):
    _, draw = PCELLS[name]
    return draw(Canvas(None, None), parse(name, values)).devices


def refused(name, values):
    with pytest.raises(ParameterError) as caught:
        parse(name, values)
    return caught.value.name


def changed(values, **changes):
    values = dict(values, **changes)
    return {key: value for key, value in values.items() if value is not None}


# mos_stack

def test_stack_parses():
    spec = parse("mos_stack", STACK)
    assert spec["kind"] == "sg13_lv_nmos"
    assert (spec["w"], spec["l"], spec["n"]) == (0.42, 0.13, 3)
    assert spec["gates"] == ["A", "B", "C"]
    assert spec["mode"] == "series"
    assert spec["contacted"] == [True, False, False, True]


@pytest.mark.parametrize("changes, name", [
    ({"type": "nokit"}, "type"),
    ({"w": "0.4x"}, "w"),
    ({"w": "0.295"}, "w"),
    ({"l": "0.125"}, "l"),
    ({"type": "sg13_lv_pmos", "l": "0.125"}, "l"),
    ({"gates": "A,B,C,D"}, "gates"),
    ({"n": "4"}, "gates"),
    ({"type": None}, "type"),
    ({"w": None}, "w"),
    ({"n": None}, "n"),
    ({"w": "0.4213"}, "w"),
    ({"l": "0.1313"}, "l"),
    ({"n": "3.0"}, "n"),
    ({"n": "0"}, "n"),
    ({"mode": "nokit"}, "mode"),
    ({"ng": "3"}, "ng"),
    ({"contacts": "VSS,X,Y"}, "contacts"),
    ({"mode": "parallel", "contacts": "none"}, "contacts"),
    ({"w": "0.145", "contacts": "none"}, "w"),
], ids=lambda value: "-".join(f"{k}={v}" for k, v in value.items()) if isinstance(value, dict) else value)
def test_stack_refuses(changes, name):
    assert refused("mos_stack", changed(STACK, **changes)) == name


@pytest.mark.parametrize("changes", [
    {"w": "0.30"},
    {"w": "0.3"},
    {"l": "0.13"},
    {"w": "0.295", "contacts": "none"},
    {"w": "0.15", "contacts": "none"},
    {"mode": "parallel", "contacts": "S,D,S,D"},
])
def test_stack_limits_pass(changes):
    parse("mos_stack", changed(STACK, **changes))


def test_series_devices():
    drawn = devices("mos_stack", dict(STACK, contacts="VSS,Z"))
    assert len(drawn) == 3
    assert [d["g"] for d in drawn] == ["A", "B", "C"]
    assert drawn[0]["s"] == "VSS" and drawn[-1]["d"] == "Z"
    for near, far in zip(drawn, drawn[1:]):
        assert near["d"] == far["s"]
        assert near["d"] not in ("VSS", "Z")
    assert len({d["d"] for d in drawn}) == 3
    assert all((d["kind"], d["w"], d["l"]) == ("sg13_lv_nmos", 0.42, 0.13) for d in drawn)


def test_parallel_devices():
    drawn = devices("mos_stack", dict(STACK, mode="parallel"))
    assert len(drawn) == 3
    assert [(d["s"], d["d"]) for d in drawn] == [("S", "D"), ("D", "S"), ("S", "D")]
    assert [d["g"] for d in drawn] == ["A", "B", "C"]


# keeper

def test_keeper_defaults():
    spec = parse("keeper", {})
    assert (spec["w_nmos"], spec["w_pmos"]) == (0.3, 0.3)
    assert (spec["l_forward"], spec["l_feedback"]) == (0.13, 0.26)
    assert spec["nets"] == ["s", "k"]


@pytest.mark.parametrize("name, past, inside", [
    ("w_nmos", "0.965", "0.96"),
    ("w_pmos", "1.245", "1.24"),
])
def test_keeper_band(name, past, inside):
    low, high = rules().band(name[2:])
    assert round(high - low, 6) == float(inside)
    assert refused("keeper", {name: past}) == name
    assert parse("keeper", {name: inside})[name] == float(inside)


@pytest.mark.parametrize("values, name", [
    ({"w_nmos": "0.295"}, "w_nmos"),
    ({"l_forward": "0.125"}, "l_forward"),
    ({"nets": "s"}, "nets"),
    ({"w": "0.3"}, "w"),
])
def test_keeper_refuses(values, name):
    assert refused("keeper", values) == name


def test_keeper_devices():
    drawn = devices("keeper", {"nets": "s,k"})
    assert len(drawn) == 4
    for kind, supply in (("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")):
        pair = [d for d in drawn if d["kind"] == kind]
        assert len(pair) == 2
        wiring = sorted((d["g"], {d["s"], d["d"]}) for d in pair)
        assert wiring == [("k", {"s", supply}), ("s", {"k", supply})]
    assert sorted(d["l"] for d in drawn) == [0.13, 0.13, 0.26, 0.26]


# gate_contact

def test_gate_contact():
    assert parse("gate_contact", {"net": "A"}) == {"net": "A"}
    assert refused("gate_contact", {"net": "A,B"}) == "net"
    assert refused("gate_contact", {}) == "net"
    assert devices("gate_contact", {"net": "A"}) == []


# tie

@pytest.mark.parametrize("width", ["0.48", "0.96", "4.32"])
def test_tie_whole_sites(width):
    assert parse("tie", {"kind": "substrate", "width": width})["width"] == float(width)


@pytest.mark.parametrize("values, name", [
    ({"kind": "well", "width": "0.72"}, "width"),
    ({"kind": "well", "width": "0.965"}, "width"),
    ({"kind": "substrate", "width": "0.24"}, "width"),
    ({"kind": "nokit", "width": "0.96"}, "kind"),
])
def test_tie_refuses(values, name):
    assert refused("tie", values) == name


# rail

def test_rail_parses():
    assert parse("rail", {"name": "VSS", "width": "0.96"}) == {"name": "VSS", "width": 0.96}
    assert parse("rail", {"name": "A", "track": "1", "span": "1.115,1.825"}) == {
        "name": "A", "track": 1, "low": 1.115, "high": 1.825}


@pytest.mark.parametrize("values, name", [
    ({"name": "A", "track": "1", "span": "1.12,1.825"}, "span"),
    ({"name": "A", "track": "1", "span": "1.2,1.91"}, "span"),
    ({"name": "A", "track": "1", "span": "1.2"}, "span"),
    ({"name": "VSS", "width": "0.96", "track": "1"}, "track"),
    ({"name": "A", "width": "0.96"}, "name"),
    ({"name": "A", "track": "x", "span": "1.115,1.825"}, "track"),
])
def test_rail_refuses(values, name):
    assert refused("rail", values) == name
