import json

import pytest

import plmuller.rules
from plmuller.pcell.cells import PCELLS
from plmuller.pcell.geometry import Canvas
from plmuller.pcell.params import ParameterError
from plmuller.rules import RuleError, Rules, kit_path, rules

from test_rules import kit_copy, table_copy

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


def message(name, values):
    with pytest.raises(ParameterError) as caught:
        parse(name, values)
    return str(caught.value)


@pytest.fixture
def kit_rules(tmp_path, monkeypatch):
    # the parsers' rules taken from a changed copy of the kit's or the table's values
    def use(table=None, **changes):
        kit = kit_copy(tmp_path, json.loads(kit_path().read_text()), **changes) if changes else None
        monkeypatch.setattr(plmuller.rules, "_rules", Rules(table, kit))
        return plmuller.rules.rules()
    return use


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


@pytest.mark.parametrize("kind, inside, past", [
    ("sg13_lv_nmos", "0.96", "0.965"),
    ("sg13_lv_pmos", "1.24", "1.245"),
])
@pytest.mark.parametrize("contacts", [None, "none"])
def test_stack_width_band(kind, inside, past, contacts):
    low, high = rules().band(kind)
    assert round(high - low, 6) == float(inside)
    values = changed(STACK, type=kind, contacts=contacts)
    assert parse("mos_stack", dict(values, w=inside))["w"] == float(inside)
    assert refused("mos_stack", dict(values, w=past)) == "w"


@pytest.mark.parametrize("kind", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_stack_length_kit_limit(kind):
    assert rules().greatest_length(kind) == 10.0
    assert parse("mos_stack", dict(STACK, type=kind, l="10"))["l"] == 10.0
    assert parse("mos_stack", dict(STACK, type=kind, l="10.000"))["l"] == 10.0
    assert refused("mos_stack", dict(STACK, type=kind, l="10.005")) == "l"


@pytest.mark.parametrize("typed", [
    "０.42", "٠.٤٢", "0.4_2", "1e3", "4.2e-1", "+0.42", "-0.42", "nan", "inf", "NaN", "0x1", "0.4.2",
    ".", "", " ", "0,42", "0.42um", "1_000",
])
def test_stack_width_garbled(typed):
    assert refused("mos_stack", dict(STACK, w=typed)) == "w"


@pytest.mark.parametrize("typed", ["0.42", " 0.42", "0.42 ", ".42", "0.420", "00.42"])
def test_stack_width_plain_decimals(typed):
    assert parse("mos_stack", dict(STACK, w=typed))["w"] == 0.42


@pytest.mark.parametrize("typed", ["0.4213", "0.4210", "0.42100001", "0.4" + "1" * 60])
def test_off_grid_quoted_as_typed(typed):
    text = message("mos_stack", dict(STACK, w=typed))
    assert text == f"w: '{typed}' is not on the 0.005 um grid"


@pytest.mark.parametrize("typed", ["101", "0", "٣", "+3", " ", "3e0", "1" * 5000])
def test_stack_count_refused(typed):
    assert refused("mos_stack", dict(STACK, n=typed, gates="A")) == "n"


def test_stack_count_limits():
    gates = ",".join(f"G{k}" for k in range(32))
    assert parse("mos_stack", dict(STACK, n="32", gates=gates))["n"] == 32
    assert parse("mos_stack", dict(STACK, n="1", gates="A"))["n"] == 1


def test_stack_value_not_text():
    assert refused("mos_stack", dict(STACK, w=0.42)) == "w"


def test_kit_device_not_drawn():
    text = message("mos_stack", dict(STACK, type="sg13_hv_nmos"))
    assert text.startswith("type: 'sg13_hv_nmos' is a device of the kit")
    assert "sg13_lv_nmos and sg13_lv_pmos" in text
    assert "not a device" not in text


def test_unknown_device():
    assert "'nokit' is not a device of the kit" in message("mos_stack", dict(STACK, type="nokit"))


def test_kit_devices():
    devices = rules().kit_devices()
    for name in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
        assert name in devices
    assert "10u" not in devices and "nokit" not in devices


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
    ({"w_pmos": "0.295"}, "w_pmos"),
    ({"l_forward": "0.125"}, "l_forward"),
    ({"l_feedback": "0.125"}, "l_feedback"),
    ({"l_forward": "10.005"}, "l_forward"),
    ({"l_feedback": "10.005"}, "l_feedback"),
    ({"nets": "s"}, "nets"),
    ({"nets": "s,s"}, "nets"),
    ({"nets": "s,S"}, "nets"),
    ({"nets": "s,VSS"}, "nets"),
    ({"nets": "vdd,k"}, "nets"),
    ({"nets": "s,k,x"}, "nets"),
    ({"w_nmos": "０.3"}, "w_nmos"),
    ({"l_forward": "1e1"}, "l_forward"),
    ({"w": "0.3"}, "w"),
])
def test_keeper_refuses(values, name):
    assert refused("keeper", values) == name


@pytest.mark.parametrize("name", ["l_forward", "l_feedback"])
def test_keeper_length_kit_limit(name):
    assert parse("keeper", {name: "10"})[name] == 10.0


def test_keeper_nets_differ():
    assert message("keeper", {"nets": "s,s"}) == "nets: 's,s' names one net twice; the keeper's two nodes must differ"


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
    assert parse("gate_contact", {"net": "A"})["net"] == "A"
    assert refused("gate_contact", {"net": "A,B"}) == "net"
    assert refused("gate_contact", {}) == "net"
    assert devices("gate_contact", {"net": "A"}) == []


# tie

@pytest.mark.parametrize("kind, width", [("well", "0.48"), ("substrate", "0.96"), ("substrate", "4.32")])
def test_tie_whole_sites(kind, width):
    assert parse("tie", {"kind": kind, "width": width})["width"] == float(width)


def test_substrate_tie_least_sites():
    # one site of pSD strip is 0.62 x 0.36 um, below pSD_k; two sites hold it
    assert rules().least_tie_sites("substrate") == 2
    assert rules().least_tie_sites("well") == 1
    assert refused("tie", {"kind": "substrate", "width": "0.48"}) == "width"


@pytest.mark.parametrize("values, name", [
    ({"kind": "well", "width": "0.72"}, "width"),
    ({"kind": "well", "width": "0.965"}, "width"),
    ({"kind": "substrate", "width": "0.24"}, "width"),
    ({"kind": "nokit", "width": "0.96"}, "kind"),
    ({"kind": "well", "width": "48.48"}, "width"),
    ({"kind": "well", "width": "0"}, "width"),
    ({"kind": "well", "width": "4.8e1"}, "width"),
    ({"kind": "well"}, "width"),
])
def test_tie_refuses(values, name):
    assert refused("tie", values) == name


def test_tie_most_sites():
    r = rules()
    assert r.most_sites == 100
    widest = f"{r.site * r.most_sites:g}"
    past = f"{r.site * (r.most_sites + 1):g}"
    assert parse("tie", {"kind": "well", "width": widest})["width"] == float(widest)
    assert refused("tie", {"kind": "well", "width": past}) == "width"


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
    ({"name": "A"}, "name"),
    ({"name": "A", "track": "x", "span": "1.115,1.825"}, "track"),
    ({"name": "VSS", "width": "0.5"}, "width"),
    ({"name": "VSS", "width": "48.48"}, "width"),
    ({"name": "VDD", "width": "0.96", "span": "1.115,1.825"}, "span"),
    ({"name": "A", "track": "1"}, "span"),
    ({"name": "A", "span": "1.115,1.825"}, "track"),
    ({"name": "A", "track": "0", "span": "1.115,1.825"}, "track"),
    ({"name": "A", "track": "100", "span": "1.115,1.825"}, "track"),
    ({"name": "A", "track": "١", "span": "1.115,1.825"}, "track"),
])
def test_rail_refuses(values, name):
    assert refused("rail", values) == name


def test_rail_default_width():
    assert parse("rail", {"name": "VDD"}) == {"name": "VDD", "width": 0.96}


def test_rail_most_sites():
    r = rules()
    widest = f"{r.site * r.most_sites:g}"
    assert parse("rail", {"name": "VSS", "width": widest})["width"] == float(widest)
    assert refused("rail", {"name": "VSS", "width": f"{r.site * (r.most_sites + 1):g}"}) == "width"
    assert parse("rail", {"name": "A", "track": str(r.most_sites - 1), "span": "0.4,1.405"})["track"] == 99
    assert refused("rail", {"name": "A", "track": str(r.most_sites), "span": "0.4,1.405"}) == "track"


@pytest.mark.parametrize("span", ["0.4,1.405", "2.0,3.38", "0.4,3.38"])
def test_span_inside(span):
    low, high = (float(v) for v in span.split(","))
    spec = parse("rail", {"name": "A", "track": "1", "span": span})
    assert (spec["low"], spec["high"]) == (low, high)


@pytest.mark.parametrize("span", [
    "0.395,1.405", "2.0,3.385", "-50,50", "0,1e12", "0,1000000", "0.84,nan", "0.84,inf", "nan,inf",
    "1.2,1.2", "1.9,1.2", "1.2,", ",1.2", "a,b", "1,2,3", "0.84;1.68", "", "０.84,1.68", "0.84,1.6_8",
])
def test_span_refused(span):
    assert refused("rail", {"name": "A", "track": "1", "span": span}) == "span"


def test_span_quoted_as_typed():
    text = message("rail", {"name": "A", "track": "1", "span": "0.841,1.683"})
    assert text == "span: '0.841' is not on the 0.005 um grid"
    text = message("rail", {"name": "A", "track": "1", "span": "0.84,1.683"})
    assert text == "span: '1.683' is not on the 0.005 um grid"


def test_span_clear_of_rails():
    low, high = rules().pin_span()
    assert (low, high) == (0.4, 3.38)
    vss, vdd = rules().number("rail", "vss"), rules().number("rail", "vdd")
    assert low == round(vss[1] + rules()["M1_b"], 6)
    assert high == round(vdd[0] - rules()["M1_b"], 6)


# rule values behind the limits

def test_kit_width_limit_either_order(kit_rules):
    r = kit_rules(nmos_maxW="0.5u")
    assert r.greatest_width("sg13_lv_nmos") == 0.5
    assert parse("mos_stack", dict(STACK, w="0.5"))["w"] == 0.5
    assert refused("mos_stack", dict(STACK, w="0.505")) == "w"
    r = kit_rules(nmos_maxW="2u")
    assert r.greatest_width("sg13_lv_nmos") == 0.96


def test_kit_length_limit_least_of_devices(kit_rules):
    for nmos, pmos in (("5u", "10u"), ("10u", "5u")):
        kit_rules(nmos_maxL=nmos, pmos_maxL=pmos)
        assert parse("keeper", {"l_feedback": "5"})["l_feedback"] == 5.0
        assert refused("keeper", {"l_feedback": "5.005"}) == "l_feedback"


def test_kit_least_length_greatest_of_devices(kit_rules):
    for nmos, pmos in ((0.13, 0.2), (0.2, 0.13)):
        kit_rules(Gat_a1=nmos, Gat_a2=pmos)
        assert parse("keeper", {"l_forward": "0.2"})["l_forward"] == 0.2
        assert refused("keeper", {"l_forward": "0.195"}) == "l_forward"


@pytest.mark.parametrize("value", ["10x", "10", "u", "-10u", "1e1u", "１0u", 10, None])
def test_kit_length_garbled(kit_rules, value):
    r = kit_rules(nmos_maxW=value)
    with pytest.raises(RuleError):
        r.kit_length("nmos_maxW")
    assert refused("mos_stack", STACK) == "w"


@pytest.mark.parametrize("typed, length", [("10u", 10.0), ("9.99m", 9990.0), ("500n", 0.5)])
def test_kit_length_units(kit_rules, typed, length):
    assert kit_rules(nmos_maxL=typed).kit_length("nmos_maxL") == length


@pytest.mark.parametrize("value", ["1", "1.5", "0", "\"many\"", "[1, 2]"])
def test_most_sites_garbled(kit_rules, tmp_path, value):
    r = kit_rules(table_copy(tmp_path, "most_sites = 100", f"most_sites = {value}"))
    with pytest.raises(RuleError):
        r.most_sites
    with pytest.raises((RuleError, ParameterError)):
        parse("tie", {"kind": "well", "width": "0.96"})


def test_most_sites_missing(kit_rules, tmp_path):
    r = kit_rules(table_copy(tmp_path, "most_sites = 100\n", ""))
    with pytest.raises(RuleError):
        r.most_sites


def test_pin_span_rounds_inwards(kit_rules, tmp_path):
    table = table_copy(tmp_path, "vss = [-0.22, 0.22]\nvdd = [3.56, 4.00]",
                       "vss = [-0.22, 0.223]\nvdd = [3.557, 4.00]")
    assert kit_rules(table).pin_span() == (0.405, 3.375)
    assert refused("rail", {"name": "A", "track": "1", "span": "0.4,1.405"}) == "span"


# fingers and the stack's whole length

def fingers(n):
    return {"n": str(n), "gates": ",".join(["G"] * n)}


def test_fingers_kit_limit():
    most = rules().greatest_fingers("sg13_lv_nmos")
    assert most == 100
    assert parse("mos_stack", changed(STACK, **fingers(most)))["n"] == most
    assert refused("mos_stack", changed(STACK, **fingers(most + 1))) == "n"


@pytest.mark.parametrize("kind, inside", [("sg13_lv_nmos", 93), ("sg13_lv_pmos", 92)])
def test_parallel_stack_fits_widest_cell(kind, inside):
    # pSD reaches 0.18 um beyond a PMOS strip, so one finger fewer fits
    values = changed(STACK, type=kind, mode="parallel")
    assert parse("mos_stack", dict(values, **fingers(inside)))["n"] == inside
    assert refused("mos_stack", dict(values, **fingers(inside + 1))) == "n"


def test_long_stack_names_length():
    assert refused("mos_stack", changed(STACK, l="10", **fingers(5))) == "l"
    assert parse("mos_stack", changed(STACK, l="10", **fingers(4)))["n"] == 4


@pytest.mark.parametrize("value", ["100.0", "-1", "", None, 100])
def test_kit_fingers_garbled(kit_rules, value):
    r = kit_rules(nmos_maxNG=value)
    with pytest.raises(RuleError):
        r.greatest_fingers("sg13_lv_nmos")
    assert refused("mos_stack", STACK) == "n"


@pytest.mark.parametrize("w_nmos, inside, past", [("0.96", "0.94", "0.945"), ("0.7", "1.16", "1.165")])
def test_keeper_widths_together(w_nmos, inside, past):
    assert parse("keeper", {"w_nmos": w_nmos, "w_pmos": inside})["w_pmos"] == float(inside)
    assert refused("keeper", {"w_nmos": w_nmos, "w_pmos": past}) == "w_nmos"
