import os
import re
import subprocess
from pathlib import Path

import pytest

from plmuller.circuits import cell

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
TIES = {"1": ("sg13g2_tiehi", "L_HI"), "0": ("sg13g2_tielo", "L_LO")}
PATH = re.compile(r"^paths (rise|fall) (\d+)$", re.MULTILINE)

# one instance with side inputs tied by kit cells: the path input, the output it must reach
# on both of its edges, and the ties
CASES = {
    "c2asym_1 A high": ("c2asym_1", "B", "Q", {"A": "1"}),
    "mutex_1 R2 low": ("mutex_1", "R1", "G1", {"R2": "0"}),
    "mutex_1 R1 low": ("mutex_1", "R2", "G2", {"R1": "0"}),
    "c2r_1 RESET_B high": ("c2r_1", "A", "Q", {"RESET_B": "1"}),
    "c2r_1 A and B high": ("c2r_1", "RESET_B", "Q", {"A": "1", "B": "1"}),
}

SCRIPT = """\
read_liberty {kit}
read_liberty {lib}
read_verilog top.v
link_design top
set sta_preset_clear_arcs_enabled 1
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
foreach edge {{rise fall}} {{
  puts "paths $edge [llength [find_timing_paths -${{edge}}_from [get_ports path] -to [get_ports out]]]"
}}
"""


def netlist(name, pin, output, ties):
    # the cell's other inputs come from ports of their own
    described = cell(name)
    free = [other for other in described.inputs if other != pin and other not in ties]
    lines = [f"module top(path, out{''.join(', ' + other.lower() for other in free)});",
             "  input path;", "  output out;"]
    lines += [f"  input {other.lower()};" for other in free]
    connections = {pin: "path", output: "out"}
    for k, (other, level) in enumerate(sorted(ties.items())):
        master, port = TIES[level]
        lines += [f"  wire tie{k};", f"  {master} t{k} (.{port}(tie{k}));"]
        connections[other] = f"tie{k}"
    connections.update({other: other.lower() for other in free})
    for other in described.outputs:
        if other not in connections:
            lines.append(f"  wire {other.lower()};")
            connections[other] = other.lower()
    pins = ", ".join(f".{port}({net})" for port, net in connections.items())
    lines += [f"  {name} u ({pins});", "endmodule"]
    return "\n".join(lines) + "\n"


def reached(tmp_path, name, pin, output, ties, corner):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    (tmp_path / "top.v").write_text(netlist(name, pin, output, ties))
    (tmp_path / "paths.tcl").write_text(SCRIPT.format(kit=kit / f"sg13g2_stdcell_{corner}.lib",
                                                      lib=ROOT / "lib" / corner / f"{name}.lib"))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "paths.tcl"], cwd=tmp_path,
                          capture_output=True, text=True)
    output_text = done.stdout + done.stderr
    problems = [line for line in output_text.splitlines() if re.match(r"\s*(Error|Warning)", line)]
    assert done.returncode == 0 and not problems, output_text
    found = dict(PATH.findall(output_text))
    assert sorted(found) == ["fall", "rise"], output_text
    return {edge: int(count) for edge, count in found.items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", sorted(CASES))
def test_both_edges_of_the_path_input_reach_the_output_with_side_inputs_tied(tmp_path, case, corner):
    # OpenSTA takes a timing group without `when` beside conditional ones on the same pins as
    # their default, and drops it once a tie makes one of the conditions true
    name, pin, output, ties = CASES[case]
    assert reached(tmp_path, name, pin, output, ties, corner) == {"rise": 1, "fall": 1}
