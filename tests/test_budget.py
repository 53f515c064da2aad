import json

import pytest

from plmuller.char import budget
from plmuller.char.budget import BudgetError, measured, project, rates, shape

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


def result(runs):
    return {"runs": len(runs), "count": sum(points for _, points, _ in runs),
            "cpu_s": sum(cpu for _, _, cpu in runs),
            "run_list": [{"name": name, "points": points, "cpu_s": cpu} for name, points, cpu in runs]}


RUNS = [("calibration", 4, 4.0), ("arc_A_rise", 60, 12.0), ("arc_A_fall", 60, 12.0), ("arc_B_rise", 60, 12.0),
        ("arc_B_fall", 60, 12.0), ("arc_A_rise_bends1", 4, 0.8), ("lone_A_rise", 14, 1.4),
        ("lone_A_fall", 14, 1.4), ("lone_B_rise", 14, 1.4), ("lone_B_fall", 14, 1.4), ("leakage", 6, 0.6)]


def built(tmp_path, runs=RUNS, corners=CORNERS):
    for corner in corners:
        path = tmp_path / "char" / "c2_1" / corner / "result.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(result(runs)))
    return tmp_path


def test_shapes_come_from_the_functions():
    assert shape("c2_1") == (4, 8)
    assert shape("c2asym_1") == (4, 6)
    assert shape("c2r_1")[0] == 8
    # six arcs, two of them in two side states, and four lone edges of one state each
    assert shape("mutex_1") == (8, 4)


def test_a_described_cell_is_counted_from_its_description(monkeypatch):
    # c2asym_1's description is read, not the plan's copy of its statetable
    monkeypatch.setitem(budget.PLANNED, "c2asym_1", budget.PLANNED["c2_1"])
    assert shape("c2asym_1") == (4, 6)


def test_rates_by_hand(tmp_path):
    per_point, per_side = rates(measured(built(tmp_path), ["c2_1"]))
    assert per_point["arc"] == pytest.approx(48.8 / 244)
    assert per_point["lone"] == pytest.approx(0.1)
    assert per_side == pytest.approx(244 / 4)


def test_projection_by_hand(tmp_path):
    per_point, per_side = rates(measured(built(tmp_path), ["c2_1"]))
    rows = {name: cpu for name, _, cpu in project(per_point, per_side, 3)}
    # c2_1: 4 arc side states of 61 points at 0.2 s, 8 lone side states of 7 points at 0.1 s,
    # 8 leakage states at 0.1 s and 4 calibration points at 1 s, three corners, in minutes
    assert rows["c2_1"] == pytest.approx((4 * 61 * 0.2 + 8 * 7 * 0.1 + 8 * 0.1 + 4 * 1.0) * 3 / 60)
    flop = (budget.FLOP_CLOCK * 0.2 + budget.FLOP_CONSTRAINT * 0.1) * budget.FLOP_COST * 3 / 60
    assert rows["detff_c_1"] == pytest.approx(flop)


@pytest.mark.parametrize("wall, fits", [(budget.LIMIT - 0.01, True), (budget.LIMIT + 0.01, False)])
def test_the_verdict_turns_at_the_limit(tmp_path, wall, fits):
    per_point, per_side = rates(measured(built(tmp_path), ["c2_1"]))
    found = measured(tmp_path, ["c2_1"])
    serial = sum(row[1] for row in budget.OTHER)
    other = sum(row[2] for row in budget.OTHER)
    rows = [("c2_1", 1, (wall - serial) * budget.CORES - other)]
    text, projected = budget.render(found, per_point, per_side, rows, 3)
    assert projected == pytest.approx(wall)
    assert ("so the projection fits" in text) is fits


def test_a_missing_result_fails(tmp_path):
    built(tmp_path, corners=CORNERS[:2])
    with pytest.raises(BudgetError, match="cannot read"):
        measured(tmp_path, ["c2_1"])


def test_a_garbled_result_fails(tmp_path):
    built(tmp_path)
    (tmp_path / "char" / "c2_1" / CORNERS[1] / "result.json").write_text("{\"runs\": ")
    with pytest.raises(BudgetError, match="cannot read"):
        measured(tmp_path, ["c2_1"])


def test_a_kind_never_measured_fails(tmp_path):
    built(tmp_path, runs=[run for run in RUNS if not run[0].startswith("lone")])
    with pytest.raises(BudgetError, match="no lone run"):
        rates(measured(tmp_path, ["c2_1"]))


def test_no_cell_fails(tmp_path):
    with pytest.raises(BudgetError, match="no cell"):
        measured(tmp_path, [])
