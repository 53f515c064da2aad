import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pya
import pytest

from plmuller.layouts import gallery
from plmuller.layouts.gallery import GalleryError
from plmuller.pcell.geometry import um
from plmuller.pcell.cells import DEFAULTS, PCELLS
from plmuller.pcell.params import ParameterError
from plmuller.rules import rules

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff" / "pcells.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "plmuller.limits.toml").read_text())
SERIES = [f"{kind}_series_{n}" for kind in ("nmos", "pmos") for n in gallery.STACK_COUNTS]


BUILT = {}


def built(name):
    # each cell drawn once, flat, with its ports and devices
    if name not in BUILT:
        layout = pya.Layout()
        layout.dbu = 0.001
        found = gallery.generate(layout, name)
        found.cell.flatten(-1, True)
        BUILT[name] = layout, found
    return BUILT[name]


def boxes(name, layer):
    layout, found = built(name)
    index = layout.find_layer(*rules().layer(layer))
    if index is None:
        return []
    return [shape.bbox() for shape in found.cell.shapes(index).each() if not shape.is_text()]


def texts(name):
    layout, found = built(name)
    index = layout.find_layer(*rules().layer("Metal1_text"))
    return [(shape.text.string, shape.text.x, shape.text.y) for shape in found.cell.shapes(index).each()
            if shape.is_text()]


def values(kind, pcell="mos_stack"):
    return [entry.parameters for entry in gallery.ENTRIES if entry.pcell == pcell
            and (pcell != "mos_stack" or entry.kind == kind)]


# the configuration

def test_configuration_lists_every_entry():
    assert CONFIG["library"]["cells"] == [entry.name for entry in gallery.ENTRIES]
    assert CONFIG["library"]["layout"] == "build/gallery/{cell}.gds"
    assert CONFIG["library"]["schematic"] == "build/gallery/{cell}.cdl"


def test_configuration_has_the_kits_three_corners():
    assert CONFIG["kind"] == "analog"
    assert CONFIG["corner"] == LIMITS["corner"]


def test_every_series_stack_has_a_bench_and_a_stretch_row():
    benches = {bench["cell"]: bench for bench in CONFIG["bench"]}
    rows = {row["figure"]: row for row in CONFIG["spec"]}
    assert sorted(benches) == sorted(SERIES)
    for name in SERIES:
        assert benches[name]["command"].endswith(f"plmuller.study.oncurrent --bench {name}")
        row = rows[f"{benches[name]['name']}.{name}_ion_ua_per_um"]
        assert row["stretch"] is True and row["unit"] == "uA/um"
    assert len(rows) == len(SERIES)


def test_parallel_stacks_are_joined():
    joined = {cell["name"]: cell["joined"] for cell in CONFIG["cell"]}
    assert joined == {"nmos_parallel_93": ["S", "D"], "pmos_parallel_92": ["S", "D"]}


# the entries cover each parameter's extremes

@pytest.mark.parametrize("kind, widest, parallel", [(gallery.NMOS, "0.96", "93"), (gallery.PMOS, "1.24", "92")])
def test_stack_extremes(kind, widest, parallel):
    found = values(kind)
    assert {v["w"] for v in found if v.get("contacts") != "none"} >= {"0.3", widest}
    assert {v["w"] for v in found if v.get("contacts") == "none"} == {"0.15"}
    assert {v["l"] for v in found} >= {"0.13", "10"}
    assert {v["n"] for v in found} >= {"1", "100"}
    assert {parallel} == {v["n"] for v in found if v["mode"] == "parallel"}


def test_keeper_extremes():
    found = values(None, "keeper")
    for key, least, greatest in (("w_nmos", "0.3", "0.96"), ("w_pmos", "0.3", "1.24"),
                                 ("l_forward", "0.13", "10"), ("l_feedback", "0.13", "10")):
        assert {v[key] for v in found} >= {least, greatest}, key


def test_every_stack_in_its_band():
    r = rules()
    for entry in gallery.ENTRIES:
        if entry.pcell != "mos_stack":
            continue
        (activ,) = [box for box in boxes(entry.name, "Activ") if box.bottom > um(0.3) and box.top < um(3.5)]
        low, high = r.band(entry.kind)
        if entry.kind == gallery.PMOS:
            assert activ.top == um(high), entry.name
        else:
            assert activ.bottom == um(low), entry.name


def test_cells_are_whole_sites_under_the_limit():
    r = rules()
    for entry in gallery.ENTRIES:
        (boundary,) = boxes(entry.name, "prBoundary")
        assert boundary.left == 0 and boundary.right % um(r.site) == 0, entry.name
        assert boundary.right // um(r.site) <= r.most_sites, entry.name
        assert boundary.height() == um(r.height)


def least_tie_sites():
    # the fewest sites that the tie PCell takes for both kinds
    parse, _ = PCELLS["tie"]
    for sites in range(1, rules().most_sites + 1):
        try:
            for kind in ("substrate", "well"):
                parse({"kind": kind, "width": f"{sites * rules().site:g}"})
        except ParameterError:
            continue
        return sites
    raise AssertionError("the tie PCell takes no width")


def test_the_narrowest_cell_holds_the_least_tie_and_the_defaults():
    r = rules()
    widths = {entry.name: boxes(entry.name, "prBoundary")[0].width() for entry in gallery.ENTRIES}
    assert min(widths.values()) == um(least_tie_sites() * r.site)
    # the rail's and the tie's default width, around the mos_stack and gate_contact at theirs
    parse, _ = PCELLS["rail"]
    rail = parse({key: value for key, value in DEFAULTS["rail"].items() if value})
    assert widths["nmos_series_1"] == um(float(DEFAULTS["tie"]["width"])) == um(rail["width"])
    stack = gallery.find("nmos_series_1").parameters
    assert {key: stack[key] for key in ("type", "w", "l", "n", "gates", "mode")} == \
        {key: DEFAULTS["mos_stack"][key] for key in ("type", "w", "l", "n", "gates", "mode")}
    assert gallery.CONTACT == DEFAULTS["gate_contact"] and gallery.GATE == "G"


def test_pin_bars_on_the_first_and_last_track():
    r = rules()
    pitch = um(r.number("pin", "pitch"))
    for name, last, span in (("rail_pin_least", False, gallery.PIN_LEAST), ("rail_pin_longest", True, gallery.PIN_LONGEST)):
        (boundary,) = boxes(name, "prBoundary")
        (pin,) = [box for box in boxes(name, "Metal1_pin") if box.width() == um(r.pin_width)]
        track = boundary.right // pitch - 1 if last else 1
        assert pin.center().x == pitch * track, name
        low, high = (um(float(value)) for value in span.split(","))
        assert (pin.bottom, pin.top) == (low, high), name


def test_pin_spans_are_the_extremes():
    r = rules()
    low, high = (float(value) for value in gallery.PIN_LEAST.split(","))
    assert high - low == pytest.approx(r.pin_least_length)
    assert low - r["M1_b"] >= r.number("rail", "vss")[1] - 1e-9
    low, high = (float(value) for value in gallery.PIN_LONGEST.split(","))
    assert low == pytest.approx(r.number("rail", "vss")[1] + r["M1_b"])
    assert high == pytest.approx(r.number("rail", "vdd")[0] - r["M1_b"])


# ports, labels and CDL

def test_every_port_is_labelled_on_metal():
    for entry in gallery.ENTRIES:
        _, found = built(entry.name)
        labels = {text for text, _, _ in texts(entry.name)}
        assert set(found.ports) <= labels, entry.name
        metal = pya.Region(boxes(entry.name, "Metal1"))
        for text, x, y in texts(entry.name):
            assert metal.interacting(pya.Region(pya.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, (entry.name, text)


def test_series_stack_ports_and_devices():
    _, found = built("nmos_series_3")
    assert found.ports == ["G", "S", "D", "VDD", "VSS"]
    chain = [(d["s"], d["g"], d["d"]) for d in found.devices]
    assert chain == [("S", "G", "x1"), ("x1", "G", "x2"), ("x2", "G", "D")]


def test_pin_bar_names_its_net():
    _, found = built("rail_pin_least")
    assert found.ports == ["G", "P", "D", "VDD", "VSS"]
    (device,) = found.devices
    assert (device["s"], device["d"]) == ("P", "D")
    _, found = built("rail_pin_longest")
    assert found.ports == ["G", "S", "P", "VDD", "VSS"]


def test_cdl_in_the_kits_style():
    _, found = built("pmos_longest")
    text = gallery.render_cdl("pmos_longest", found)
    assert text.splitlines() == [
        f"* written by {gallery.COMMAND} pmos_longest",
        ".SUBCKT pmos_longest G S D VDD VSS",
        "*.PININFO G:I S:B D:B VDD:B VSS:B",
        "MP0 D G S VDD sg13_lv_pmos m=1 w=420.00n l=10.00u ng=1",
        ".ENDS",
    ]


def test_cdl_of_a_keeper():
    _, found = built("keeper_default")
    lines = gallery.render_cdl("keeper_default", found).splitlines()
    assert lines[1] == ".SUBCKT keeper_default s k VDD VSS"
    assert sum(line.startswith("MN") for line in lines) == 2 and sum(line.startswith("MP") for line in lines) == 2


def test_cdl_refuses_an_unknown_device():
    found = gallery.Gallery(None, ["VDD", "VSS"], [{"kind": "nokit", "s": "a", "g": "b", "d": "c", "w": 1, "l": 1}])
    with pytest.raises(GalleryError, match="nokit"):
        gallery.render_cdl("x", found)


# refusals

def test_unknown_entry_fails():
    with pytest.raises(GalleryError, match="no gallery entry"):
        gallery.generate(pya.Layout(), "nokit")


def test_a_refused_parameter_names_the_pcell():
    entry = gallery.stack("wrong", gallery.NMOS, "past the band", w="0.97")
    with pytest.raises(GalleryError, match="mos_stack PCell refuses w"):
        gallery.dry("mos_stack", entry.parameters)


def test_a_wide_cell_fails():
    r = rules()
    with pytest.raises(GalleryError, match="sites"):
        gallery.centred(0.0, r.site * r.most_sites + r.grid)
    sites, _ = gallery.centred(0.0, r.site * r.most_sites)
    assert sites == r.most_sites


def test_both_keeper_bands_whole_are_refused():
    entry = gallery.keeper("both", "both bands whole", w_nmos="0.96", w_pmos="1.24")
    with pytest.raises(GalleryError, match="keeper PCell refuses"):
        gallery.dry("keeper", entry.parameters)


# the command

def run(arguments, home):
    env = dict(os.environ, HOME=str(home))
    return subprocess.run([sys.executable, "-m", "plmuller.layouts.gallery", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_command_writes_gds_and_cdl(home, tmp_path):
    result = run(["--out", str(tmp_path), "nmos_series_2", "keeper_least"], home)
    assert result.returncode == 0, result.stderr
    for name in ("nmos_series_2", "keeper_least"):
        assert (tmp_path / f"{name}.gds").is_file()
        assert (tmp_path / f"{name}.cdl").read_text().startswith(f"* written by {gallery.COMMAND} {name}\n")
    layout = pya.Layout()
    layout.read(str(tmp_path / "nmos_series_2.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["nmos_series_2"]
    assert layout.top_cells()[0].child_instances() == 0


def test_command_refuses_an_unknown_entry(home, tmp_path):
    out = tmp_path / "out"
    result = run(["--out", str(out), "nmos_series_1", "nokit"], home)
    assert result.returncode == 2
    assert result.stderr.strip().splitlines() == ["error: no gallery entry nokit"]
    assert not out.exists()


@pytest.mark.parametrize("name", ["nmos_series_100", "nmos_parallel_93", "pmos_series_100", "pmos_parallel_92"])
def test_most_fingers_are_the_most(name):
    # the entry's finger count is the kit's greatest, or one more does not fit the widest cell
    parse, _ = PCELLS["mos_stack"]
    values = gallery.find(name).parameters
    n = int(values["n"])
    parse(values)
    if n < rules().greatest_fingers(values["type"]):
        with pytest.raises(ParameterError):
            parse(dict(values, n=str(n + 1), gates=",".join(["G"] * (n + 1))))
    else:
        assert n == rules().greatest_fingers(values["type"])
