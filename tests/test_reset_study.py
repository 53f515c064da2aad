import pytest

from plmuller.circuits import cell
from plmuller.study import reset, sizing
from plmuller.study.sizing import SizingError


def test_the_chosen_variant_is_the_description():
    assert sizing.same_devices(cell("c2r_1"), reset.Variant(*reset.CHOSEN).cell())
    assert not sizing.same_devices(cell("c2r_1"), reset.Variant(1, 2).cell())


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
