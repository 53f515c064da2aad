import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from plmuller.circuits import cell
from plmuller.views.verilog import VerilogError, render_verilog, write_verilog

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "tests" / "cases" / "verilog_c2_1_typ.lib"

# c2_1 worked out by hand from its statetable
TABLE = """
0 0 : ? : 0
0 1 : ? : -
0 x : 0 : -
0 x : 1 : x
0 x : x : x
1 0 : ? : -
1 1 : ? : 1
1 x : 0 : x
1 x : 1 : -
1 x : x : x
x 0 : 0 : -
x 0 : 1 : x
x 0 : x : x
x 1 : 0 : x
x 1 : 1 : -
x 1 : x : x
x x : ? : x
"""


@pytest.fixture(scope="module")
def text():
    return render_verilog(cell("c2_1"), LIBERTY)


def udp_table(text):
    body = re.search(r"^\s*table\s*$(.*?)^\s*endtable", text, re.M | re.S).group(1)
    return [" ".join(line.strip().rstrip(";").split()) for line in body.splitlines()
            if line.strip() and not line.strip().startswith("//")]


def specify(text):
    return {match.group(1): (match.group(2), float(match.group(3)), float(match.group(4)))
            for match in re.finditer(r"\((\w+) (\S*=>) Q\) = \(([\d.]+), ([\d.]+)\);", text)}


def table(rise=None, fall=None, sense="positive_unate", pin="A"):
    # a small timing group whose only entry at 0.0966 ns and 0.0234 pF is the given value
    lines = ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense};",
             "        timing_type : combinational;"]
    for edge, value in (("rise", rise), ("fall", fall)):
        if value is None:
            continue
        lines += [f"        cell_{edge} (delay) {{",
                  '          index_1 ("0.0186, 0.0966");',
                  '          index_2 ("0.001, 0.0234");',
                  f'          values ("9, 9", "9, {value}");',
                  "        }"]
    lines.append("      }")
    return "\n".join(lines)


def library(*groups):
    return "\n".join([
        "library (small) {",
        "  cell (c2_1) {",
        '    pin (A) { direction : input; }',
        '    pin (B) { direction : input; }',
        "    pin (Q) {",
        "      direction : output;",
        '      function : "IQ";',
        *groups,
        "    }",
        "  }",
        "}",
        "",
    ])


def render(tmp_path, source):
    path = tmp_path / "small.lib"
    path.write_text(source)
    return render_verilog(cell("c2_1"), path)


def test_first_line_names_the_command(text):
    assert text.splitlines()[0] == "// written by python -m plmuller.views c2_1"


def test_model_compiles(tmp_path):
    path = write_verilog(cell("c2_1"), LIBERTY, tmp_path / "views" / "c2_1.v")
    for flags in ([], ["-gspecify"]):
        run = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(tmp_path / "c2_1.vvp"), str(path)],
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stderr


def test_udp_has_no_initial_value(text):
    assert "primitive c2_1_iq (iq, A, B);" in text
    assert "initial" not in text


def test_udp_table_is_derived_from_the_statetable(text):
    assert udp_table(text) == TABLE.strip().splitlines()


def test_ports_are_outputs_then_inputs(text):
    assert "module c2_1 (Q, A, B);" in text
    assert "buf (Q, iq);" in text


def test_specify_values_equal_the_liberty(text):
    group = parse_liberty(LIBERTY.read_text()).get_groups("cell")[0]
    pin = [pin for pin in group.get_groups("pin") if pin.args[0] == "Q"][0]
    expected = {}
    for timing in pin.get_groups("timing"):
        name = str(timing.get("related_pin")).strip('"')
        for edge in ("rise", "fall"):
            for lookup in timing.get_groups(f"cell_{edge}"):
                slews = list(lookup.get_array("index_1")[0])
                loads = list(lookup.get_array("index_2")[0])
                value = lookup.get_array("values")[slews.index(0.0966)][loads.index(0.0234)]
                expected.setdefault((name, edge), []).append(value)
    found = specify(text)
    assert set(found) == {"A", "B"}
    for name in ("A", "B"):
        assert found[name][0] == "+=>"
        assert found[name][1] == round(max(expected[name, "rise"]), 3)
        assert found[name][2] == round(max(expected[name, "fall"]), 3)


@pytest.mark.parametrize("first, second", [((0.3, 0.7), (0.5, 0.2)), ((0.5, 0.2), (0.3, 0.7))])
def test_specify_takes_the_largest_group(tmp_path, first, second):
    source = library(table(*first), table(*second), table(0.1, 0.1, pin="B"))
    assert specify(render(tmp_path, source))["A"] == ("+=>", 0.5, 0.7)


def test_specify_senses(tmp_path):
    source = library(table(0.3, None), table(None, 0.4, sense="negative_unate"),
                     table(0.2, None, sense="negative_unate", pin="B"))
    found = specify(render(tmp_path, source))
    assert found["A"] == ("=>", 0.3, 0.4)
    assert found["B"] == ("-=>", 0.2, 0.2)


@pytest.mark.parametrize("index, value", [("index_1", "0.09661"), ("index_2", "0.02341")])
def test_a_table_without_the_point_fails(tmp_path, index, value):
    near = {"index_1": ("0.0966", value), "index_2": ("0.0234", value)}[index]
    lines = [line.replace(*near) if index in line else line for line in LIBERTY.read_text().splitlines()]
    path = tmp_path / "near.lib"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(VerilogError, match=index):
        render_verilog(cell("c2_1"), path)


def test_an_input_without_timing_fails(tmp_path):
    with pytest.raises(VerilogError, match="no delay from B"):
        render(tmp_path, library(table(0.3, 0.4)))


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(VerilogError, match="cannot read"):
        render_verilog(cell("c2_1"), tmp_path / "none.lib")


def test_a_garbled_liberty_fails(tmp_path):
    with pytest.raises(VerilogError, match="cannot parse"):
        render(tmp_path, library(table(0.3, 0.4))[:-10])


def test_a_cell_missing_from_the_liberty_fails(tmp_path):
    with pytest.raises(VerilogError, match="no cell c2_1"):
        render(tmp_path, library(table(0.3, 0.4)).replace("cell (c2_1)", "cell (c3_1)"))


# a cell of two outputs, each a function of the inputs and the node


@pytest.fixture(scope="module")
def mutex_liberty(tmp_path_factory):
    from plmuller.views.liberty import render_corners
    from tests.test_liberty import fabricated
    path = tmp_path_factory.mktemp("mutex") / "mutex_1.lib"
    path.write_text(render_corners(cell("mutex_1"), [fabricated(cell("mutex_1"))], 10.0)[0])
    return path


def grant_paths(text):
    return {(match.group(1), match.group(3)): (match.group(2), float(match.group(4)), float(match.group(5)))
            for match in re.finditer(r"\((\w+) (\S*=>) (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)}


def test_the_mutex_model_assigns_each_grant(tmp_path, mutex_liberty):
    path = write_verilog(cell("mutex_1"), mutex_liberty, tmp_path / "mutex_1.v")
    text = path.read_text()
    assert "module mutex_1 (G1, G2, R1, R2);" in text
    assert "mutex_1_iw (iw, R1, R2);" in text
    assert "assign G1 = R1 & (~R2 | iw);" in text
    assert "assign G2 = R2 & (~R1 | ~iw);" in text
    assert udp_table(text)[:2] == ["0 0 : ? : -", "0 1 : ? : 0"]
    for flags in ([], ["-gspecify"]):
        run = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(tmp_path / "mutex_1.vvp"), str(path)],
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stderr


def test_the_mutex_specify_gives_each_arc_from_the_liberty(mutex_liberty):
    found = grant_paths(render_verilog(cell("mutex_1"), mutex_liberty))
    assert {key: value[0] for key, value in found.items()} == {
        ("R1", "G1"): "+=>", ("R2", "G1"): "-=>", ("R1", "G2"): "-=>", ("R2", "G2"): "+=>"}
    group = parse_liberty(mutex_liberty.read_text()).get_groups("cell")[0]
    for (pin, output), (_, rise, fall) in found.items():
        values = {}
        grant = [group for group in group.get_groups("pin") if group.args[0] == output][0]
        for timing in grant.get_groups("timing"):
            if str(timing.get("related_pin")).strip('"') != pin:
                continue
            for edge in ("rise", "fall"):
                for lookup in timing.get_groups(f"cell_{edge}"):
                    slews = list(lookup.get_array("index_1")[0])
                    loads = list(lookup.get_array("index_2")[0])
                    values[edge] = lookup.get_array("values")[slews.index(0.0966)][loads.index(0.0234)]
        # an input that moves a grant on one edge only gives that edge's delay to both
        assert rise == round(values.get("rise", values.get("fall")), 3)
        assert fall == round(values.get("fall", values.get("rise")), 3)


def test_a_grant_delay_missing_or_from_an_input_that_never_moves_it_fails(tmp_path, mutex_liberty):
    from dataclasses import replace
    # the first timing group related to R2 is G1's
    path = tmp_path / "mutex_1.lib"
    path.write_text(mutex_liberty.read_text().replace('related_pin : "R2";', 'related_pin : "R1";', 1))
    with pytest.raises(VerilogError, match="no delay from R2 to G1"):
        render_verilog(cell("mutex_1"), path)
    # a G2 that followed R2 alone would take no delay from R1
    follower = replace(cell("mutex_1"), functions={"G1": "R1&(!R2|IW)", "G2": "R2"})
    with pytest.raises(VerilogError, match="a delay from R1 to G2, which no edge of R1 moves"):
        render_verilog(follower, mutex_liberty)


def test_a_garbled_or_missing_grant_function_fails(mutex_liberty):
    from dataclasses import replace
    with pytest.raises(VerilogError, match="the function of G1 'R1\\|\\|IW'"):
        render_verilog(replace(cell("mutex_1"), functions={"G1": "R1||IW", "G2": "R2"}), mutex_liberty)
    with pytest.raises(VerilogError, match="output G2 has no function"):
        render_verilog(replace(cell("mutex_1"), functions={"G1": "R1"}), mutex_liberty)
