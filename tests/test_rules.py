import json

import pytest

from plmuller.rules import TABLE, RuleError, Rules, kit_path


@pytest.fixture(scope="module")
def rules():
    return Rules()


@pytest.fixture(scope="module")
def kit():
    return json.loads(kit_path().read_text())


def kit_copy(folder, kit, **changes):
    params = dict(kit["techParams"])
    for name, value in changes.items():
        if value is None:
            del params[name]
        else:
            params[name] = value
    path = folder / "sg13g2_tech.json"
    path.write_text(json.dumps(dict(kit, techParams=params)))
    return path


def table_copy(folder, old, new):
    text = TABLE.read_text()
    assert old in text
    path = folder / "rules.toml"
    path.write_text(text.replace(old, new))
    return path


# table

def test_template_numbers(rules):
    assert rules.height == 3.78
    assert rules.site == 0.48
    assert rules.grid == 0.005
    assert rules.text("row", "technology") == "sg13g2"
    assert rules.number("rail", "vss") == [-0.22, 0.22]
    assert rules.number("rail", "vdd") == [3.56, 4.00]
    assert rules.number("tie", "substrate_activ") == [-0.15, 0.15]
    assert rules.number("tie", "well_activ") == [3.63, 3.93]
    assert rules.number("nwell", "y") == [1.75, 4.17]
    assert rules.number("psd", "pmos_y") == [1.76, 3.60]


@pytest.mark.parametrize("name, layer", [
    ("Activ", (1, 0)), ("GatPoly", (5, 0)), ("Cont", (6, 0)), ("Metal1", (8, 0)),
    ("Metal1_pin", (8, 2)), ("Metal1_text", (8, 25)), ("Via1", (19, 0)), ("Metal2", (10, 0)),
    ("Metal2_pin", (10, 2)), ("pSD", (14, 0)), ("NWell", (31, 0)), ("prBoundary", (189, 4)),
])
def test_layers(rules, name, layer):
    assert rules.layer(name) == layer


def test_unknown_table_entry(rules):
    with pytest.raises(RuleError):
        rules.number("row", "nokit")
    with pytest.raises(RuleError):
        rules.layer("nokit")


# kit rules

@pytest.mark.parametrize("name", ["Gat_a", "Cnt_c", "M1_b", "Act_b", "pSD_j", "pSD_i"])
def test_kit_rule_by_name(rules, kit, name):
    assert rules[name] == float(kit["techParams"][name])


def test_unknown_kit_rule(rules):
    with pytest.raises(RuleError):
        rules["nokit"]


def test_least_sizes(rules, kit):
    params = kit["techParams"]
    assert rules.least_contacted_width() == pytest.approx(params["Cnt_a"] + 2 * params["Cnt_c"])
    assert rules.least_contacted_width() == 0.30
    assert rules.least_length("sg13_lv_nmos") == params["Gat_a"]
    assert rules.least_length("sg13_lv_pmos") == params["Gat_a"]


# bands

def test_bands(rules):
    assert rules.bands == {"nmos": (0.48, 1.44), "pmos": (2.06, 3.30)}
    assert rules.band("sg13_lv_nmos") == (0.48, 1.44)
    assert rules.band("sg13_lv_pmos") == (2.06, 3.30)


def test_bands_from_the_kit(rules, kit):
    params = kit["techParams"]
    cap = params["Gat_d"] + params["Gat_c"]
    nmos = (max(0.15 + params["Act_b"], 0.15 + cap, 0.18 + params["pSD_j"]),
            min(1.75 - params["NW_d"], 1.76 - params["pSD_j"]))
    pmos = (max(1.75 + params["NW_c"], 1.76 + params["pSD_i"]),
            min(3.63 - params["Act_b"], 3.63 - cap, 3.60 - params["pSD_i"], 3.60 - params["pSD_c"]))
    assert rules.band("nmos") == pytest.approx(nmos)
    assert rules.band("pmos") == pytest.approx(pmos)


def test_end_caps_govern_without_the_psd_rules(tmp_path, kit):
    rules = Rules(kit=kit_copy(tmp_path, kit, pSD_j=0.2, pSD_i=0.2))
    assert rules.band("nmos") == (0.40, 1.44)
    assert rules.band("pmos") == (2.06, 3.38)


def test_band_narrower_than_activ(tmp_path, kit):
    with pytest.raises(RuleError):
        Rules(kit=kit_copy(tmp_path, kit, NW_d=1.2))


# pins

def test_pin_least_length(rules):
    assert rules.pin_least_length == 0.71
    assert rules.pin_width == 0.21


def test_pin_least_length_from_the_table(tmp_path):
    rules = Rules(table=table_copy(tmp_path, "least_length = 0.63", "least_length = 0.9"))
    assert rules.pin_least_length == 0.9


def test_pin_tracks(rules):
    assert rules.pin_tracks(9) == [0.48, 0.96, 1.44, 1.92, 2.4, 2.88, 3.36, 3.84]
    assert rules.pin_tracks(2) == [0.48]


@pytest.mark.parametrize("low, high, rows", [
    (1.115, 1.825, [1.26, 1.68]),
    (1.12, 1.825, [1.68]),
    (1.115, 1.82, [1.26]),
    (1.0, 2.5, [1.26, 1.68, 2.1]),
    (-0.145, 0.565, [0.0, 0.42]),
    (1.3, 1.5, []),
])
def test_via_rows(rules, low, high, rows):
    assert rules.via_rows(low, high) == rows


# broken inputs

def test_missing_table(tmp_path):
    with pytest.raises(RuleError):
        Rules(table=tmp_path / "rules.toml")


def test_garbled_table(tmp_path):
    with pytest.raises(RuleError):
        Rules(table=table_copy(tmp_path, "[row]", "[row"))


def test_table_without_a_section(tmp_path):
    text = TABLE.read_text()
    start = text.index("[tie]")
    path = tmp_path / "rules.toml"
    path.write_text(text[:start] + text[text.index("[nwell]"):])
    with pytest.raises(RuleError):
        Rules(table=path)


def test_empty_table(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text("")
    with pytest.raises(RuleError):
        Rules(table=path)


def test_table_with_a_quoted_number(tmp_path):
    with pytest.raises(RuleError):
        Rules(table=table_copy(tmp_path, "substrate_psd_top = 0.18", 'substrate_psd_top = "0.18"'))


def test_missing_kit(tmp_path):
    with pytest.raises(RuleError):
        Rules(kit=tmp_path / "sg13g2_tech.json")


def test_garbled_kit(tmp_path):
    path = tmp_path / "sg13g2_tech.json"
    path.write_text('{"techParams": {"Gat_a": 0.13,')
    with pytest.raises(RuleError):
        Rules(kit=path)


def test_kit_without_a_band_rule(tmp_path, kit):
    with pytest.raises(RuleError):
        Rules(kit=kit_copy(tmp_path, kit, pSD_j=None))


def test_kit_without_a_named_rule(tmp_path, kit):
    rules = Rules(kit=kit_copy(tmp_path, kit, M1_b=None))
    with pytest.raises(RuleError):
        rules["M1_b"]


def test_kit_rule_that_is_no_number(tmp_path, kit):
    with pytest.raises(RuleError):
        Rules(kit=kit_copy(tmp_path, kit, Gat_d="0.07"))


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError):
        Rules()


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError):
        Rules()
