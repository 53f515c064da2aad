import pytest

from plmuller.char.corners import corner
from plmuller.circuits import cell
from plmuller.circuits.function import Function
from plmuller.study import asym, sizing
from plmuller.study.sizing import ASYM_SEQUENCE, C2_SEQUENCE, EVENTS, Sequence, SizingError

TYPICAL = corner("typ_1p20V_25C")
SUPPLY = 1.2


def walk(sequence, table):
    # Q after each event of the order, by the cell's statetable
    function = Function(("A", "B"), table)
    levels, q, found = [0, 0], 0, []
    for k, pin, edge, _ in sequence.events:
        levels["AB".index(pin)] = 1 if edge == "rise" else 0
        q = function.next(tuple(levels), q)
        found.append(q)
    return found


@pytest.mark.parametrize("name", ["c2asym_1", "c2_1"])
def test_asym_order_moves_q_as_the_bench_expects(name):
    expected = [{"rise": 1, "fall": 0, "held low": 0, "held high": 1}[action] for *_, action in EVENTS]
    assert walk(ASYM_SEQUENCE, cell(name).table) == expected


def test_c2_order_would_clear_c2asym_1_at_event_3():
    # the reason for the second order: B's fall at event 3 clears c2asym_1
    assert walk(C2_SEQUENCE, cell("c2asym_1").table)[2] == 0


def test_order_that_moves_q_otherwise_is_refused():
    events = list(EVENTS)
    events[2] = (3, "B", "fall", "fall")
    with pytest.raises(ValueError, match="move Q as c2_1's"):
        Sequence(tuple(events))


def test_order_held_states():
    assert ASYM_SEQUENCE.held()[3] == "a0b1q1"
    assert C2_SEQUENCE.held()[3] == "a1b0q1"
    assert "a1b0q1" not in [name for name, *_ in ASYM_SEQUENCE.states()]
    assert C2_SEQUENCE.states() == sizing.STATES


def test_deck_follows_the_order(tmp_path):
    point = sizing.design("asymmetric", stack=(0.30, 0.30), output=(0.86, 0.95))
    deck = sizing.schematic_job(point, TYPICAL, asym.BENCH, tmp_path).deck()
    block = deck[deck.index("VA ia"):deck.index("VB ib")]
    assert [line.split()[1] for line in block.splitlines()[1:5]] == ["{1*tper}", "{3*tper}", "{6*tper}", "{7*tper}"]
    # the delay of event 4 is taken from B
    assert ".meas tran delay4 trig v(B)" in deck


def test_c2_deck_keeps_c2_1_order(tmp_path):
    point = sizing.design("conventional", stack=(0.30, 0.44), output=(0.86, 0.95))
    deck = sizing.schematic_job(point, TYPICAL, sizing.BUFFERED, tmp_path).deck()
    block = deck[deck.index("VA ia"):deck.index("VB ib")]
    assert [line.split()[1] for line in block.splitlines()[1:5]] == ["{1*tper}", "{4*tper}", "{6*tper}", "{7*tper}"]
    assert ".meas tran delay4 trig v(A)" in deck


def test_leakage_mean_over_the_asym_order():
    values = {f"op{name}": 50e-12 for name, *_ in sizing.STATES}
    values["opa0b1q1"] = 90e-12
    found = sizing.Leakage(sizing.design("asymmetric"), "typ", SUPPLY, values, ASYM_SEQUENCE)
    # a0b1q1 holds after events 3 and 7
    assert found.mean == pytest.approx(SUPPLY * (6 * 50e-12 + 2 * 90e-12) / 8)


def test_drive_bench_takes_the_asym_table():
    assert sizing.TABLES["asymmetric"] == cell("c2asym_1").table


def test_description_holds_a_point_of_the_sweep():
    points = [sizing.design("asymmetric", stack=stack, output=output) for stack in asym.STRIPS
              for output in asym.OUTPUTS]
    assert any(sizing.same_devices(cell("c2asym_1"), point.cell("c2asym_1")) for point in points)


def test_sweep_row_of_a_point_that_does_not_switch():
    point = sizing.design("asymmetric", stack=(0.30, 0.30), output=(0.86, 0.95))
    row = asym.sweep_row(3, point, "Q did not rise at event 2")
    assert row[:4] == ("p03", "0.30/0.30", "0.86/0.95", "does not switch: Q did not rise at event 2")


def test_asym_point_switches_on_the_schematic(tmp_path):
    point = sizing.design("asymmetric", stack=(0.30, 0.30), output=(0.86, 0.95))
    found = sizing.run(sizing.schematic_job(point, TYPICAL, asym.BENCH, tmp_path / "asym"))
    # B's fall alone clears Q through one PMOS, so Q falls sooner than it rises
    assert found.delay_fall < found.delay_rise


def test_asym_leakage_of_the_schematic(tmp_path):
    point = sizing.design("asymmetric", stack=(0.30, 0.30), output=(0.86, 0.95))
    found = sizing.leakage(sizing.schematic_job(point, TYPICAL, asym.BENCH, tmp_path / "leak"))
    assert 1e-12 < found.mean < 1e-9


def test_sweep_without_a_point_within_the_floor_fails():
    with pytest.raises(SizingError):
        sizing.pick([])
