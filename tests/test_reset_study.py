import pytest

from plmuller.circuits import cell
from plmuller.circuits.celement import C2R_OUTPUT
from plmuller.study import reset, sizing
from plmuller.study.sizing import SizingError


def test_the_chosen_variant_is_the_description():
    assert sizing.same_devices(cell("c2r_1"), reset.Variant(*reset.CHOSEN, C2R_OUTPUT).cell())
    assert not sizing.same_devices(cell("c2r_1"), reset.Variant(*reset.CHOSEN).cell())
    assert not sizing.same_devices(cell("c2r_1"), reset.Variant(1, 2, C2R_OUTPUT).cell())


def sized(energy, delay):
    values = {name: 0.0 for name in sizing.measures()}
    for k in sizing.RISES + sizing.FALLS:
        values[f"delay{k}"] = delay
    for k, *_ in sizing.EVENTS:
        values[f"qcell{k}"] = -energy / 1.2 / len(sizing.EVENTS)
    return sizing.Result(sizing.design("conventional", stack=(0.30, 0.44)), "typ", 1.2, values)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_least_product_within_the_floor(order):
    fast = reset.Variant(*reset.CHOSEN, (0.96, 1.10))
    faster_past = reset.Variant(*reset.CHOSEN, (0.60, 0.90))
    slow = reset.Variant(*reset.CHOSEN, (0.96, 1.24))
    other_footer = reset.Variant(3, 1, (0.96, 1.10))
    sweep = [(fast, sized(30e-15, 150e-12)), (faster_past, sized(25e-15, 140e-12)),
             (slow, sized(32e-15, 160e-12)), (other_footer, sized(20e-15, 100e-12))][::order]
    drives = {fast: {"rise": 1.43, "fall": 1.44}, faster_past: {"rise": 1.40, "fall": 1.5001},
              slow: {"rise": 1.34, "fall": 1.45}, other_footer: {"rise": 1.0, "fall": 1.0}}
    assert reset.choose(sweep, drives) == fast


def test_choose_with_nothing_within_the_floor_fails():
    past = reset.Variant(*reset.CHOSEN, (0.60, 0.90))
    with pytest.raises(SizingError, match="drive floor"):
        reset.choose([(past, sized(25e-15, 140e-12))], {past: {"rise": 1.51, "fall": 1.2}})


def test_the_drive_netlist_keeps_reset_b():
    text = sizing.schematic(reset.Variant(2, 1).cell(), "c2r_1")
    assert text.splitlines()[0] == ".subckt c2r_1 A B RESET_B Q VDD VSS"
    assert "RESET_B" in "\n".join(text.splitlines()[1:])


def test_reset_is_tied_high_in_the_schematic():
    text = reset.subckt(reset.Variant(2, 2).cell(), "dut")
    lines = text.splitlines()
    assert lines[0] == ".subckt dut A B Q VDD VSS" and lines[-1] == ".ends"
    assert "RESET_B" not in text
    footers = [line for line in lines[1:-1] if line.split()[2] == "VDD" and line.split()[5] == "sg13_lv_nmos"]
    assert len(footers) == 2 and all(line.split()[1] == "f" and line.split()[3] == "VSS" for line in footers)


@pytest.mark.parametrize("footers, pullups", [(1, 1), (3, 2)])
def test_variants_count_their_devices(footers, pullups):
    assert len(reset.Variant(footers, pullups).cell().devices) == 12 + footers + pullups


def test_the_extracted_cell_sits_in_a_wrapper(tmp_path):
    path = tmp_path / "c2r_1.spice"
    path.write_text(".subckt c2r_1 A B RESET_B Q VDD VSS\nX0 Q s VSS VSS sg13_lv_nmos\n.ends c2r_1\n")
    text = reset.wrapped(path, "dut")
    assert text.splitlines()[-3:] == [".subckt dut A B Q VDD VSS", "X0 A B VDD Q VDD VSS c2r_1", ".ends"]


def test_an_extracted_cell_with_other_ports_fails(tmp_path):
    path = tmp_path / "c2r_1.spice"
    path.write_text(".subckt c2r_1 A B Q RESET_B VDD VSS\n.ends c2r_1\n")
    with pytest.raises(SizingError, match="ports A B RESET_B Q VDD VSS"):
        reset.wrapped(path, "dut")
    with pytest.raises(SizingError, match="no extracted netlist"):
        reset.wrapped(tmp_path / "missing.spice", "dut")


def test_nodesets_reach_s_inside_the_wrapper():
    design = sizing.Design("conventional", inner="X0.")
    assert sizing.nodesets(design, 1, 1, 1) == {"Q": 1, "X0.s": 0}
