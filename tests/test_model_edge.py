# ----------------------------------------------------------------------------
# test_model_edge.py    edge model and reference tracking rules
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from model.edge import Codes, EdgeModel
from model.table import Code, CopyTable
from model.tracking import Tracker

CASE = Path(__file__).parent / "cases" / "copy_table_tt.json"
PERIOD = 1e6 / 533


@pytest.fixture
def table():
    return CopyTable(json.loads(CASE.read_text()))


def same(code):
    return Codes(code, code, code)


# -------------------------------------------------------------- edge model --

def test_master_is_a_rising_and_b_falling(table):
    # Copy A on its rising input (470 ps), copy B on its falling input (523 ps)
    model = EdgeModel(table, 0.0, PERIOD)
    assert model.master_ps(Codes(Code(2, 6, 1), Code(3, 0, 1), Code(0, 0, 1))) == pytest.approx(470.0 + 523.0)
    assert model.master_ps(Codes(Code(3, 0, 1), Code(2, 6, 1), Code(0, 0, 1))) == pytest.approx(520.0 + 474.2)
    assert model.error_ps(same(Code(2, 6, 1))) == pytest.approx(944.2 - PERIOD / 2)


def test_slave_does_not_enter_the_master(table):
    model = EdgeModel(table, 0.0, PERIOD)
    assert model.master_ps(Codes(Code(2, 6, 1), Code(2, 6, 1), Code(9, 0, 3))) == pytest.approx(944.2)


def test_late_and_early(table):
    model = EdgeModel(table, 0.0, PERIOD)
    assert model.update_cycle(same(Code(2, 6, 1)), same(Code(2, 6, 1))) is True
    assert model.update_cycle(same(Code(2, 5, 1)), same(Code(2, 5, 1))) is False


def test_offset_sign(table):
    # A positive offset lets the master run 10 ps longer before it reads late
    model = EdgeModel(table, 10.0, PERIOD)
    assert model.update_cycle(same(Code(2, 6, 1)), same(Code(2, 6, 1))) is False
    assert model.update_cycle(same(Code(2, 8, 1)), same(Code(2, 8, 1))) is True


# ------------------------------------------------------- detector wrap --

@pytest.mark.parametrize("margin", [3.0, -3.0])
def test_error_wraps_at_three_half_periods(table, margin):
    # The master at 3T/2 + margin reads as at T/2 + margin, not a period late
    period = 2 * (944.2 - margin) / 3
    model = EdgeModel(table, 0.0, period)
    assert model.error_ps(same(Code(2, 6, 1))) == pytest.approx(margin)
    assert model.ck_cycle(same(Code(2, 6, 1))) is False
    assert model.ck_cycle(same(Code(2, 6, 1))) is (margin > 0)


def test_error_wraps_with_offset(table):
    # 944.2 ps with a 4 ps offset at T = 600 ps: 944.2 - 300 - 4 is 40.2 past the CK# edge at 900
    model = EdgeModel(table, 4.0, 600.0)
    assert model.error_ps(same(Code(2, 6, 1))) == pytest.approx(40.2)
    model = EdgeModel(table, 4.0, 620.0)
    assert model.error_ps(same(Code(2, 6, 1))) == pytest.approx(944.2 - 930.0 - 4.0)


def test_master_below_half_a_period_is_early(table):
    # 2 x 280 ps at code 0 against T/2 of 1250 ps at 400 MHz
    model = EdgeModel(table, 0.0, 2500.0)
    assert model.error_ps(same(Code(0, 0, 1))) == pytest.approx(563.0 - 1250.0)


def test_slave_edges(table):
    model = EdgeModel(table, 0.0, PERIOD)
    codes = Codes(Code(0, 0, 1), Code(0, 0, 1), Code(2, 6, 1))
    assert model.slave_ps(codes, "rise") == pytest.approx(470.0)
    assert model.slave_ps(codes, "fall") == pytest.approx(443.0 + 6 * 5.2)


def test_decision_is_retimed(table):
    model = EdgeModel(table, 0.0, PERIOD)
    late, early = same(Code(2, 6, 1)), same(Code(2, 5, 1))
    assert [model.ck_cycle(late) for _ in range(3)] == [False, True, True]
    assert [model.ck_cycle(early) for _ in range(3)] == [True, False, False]


def test_code_lands_after_the_first_cycle(table):
    # Only the new code counts at the next update edge
    model = EdgeModel(table, 0.0, PERIOD)
    assert model.update_cycle(same(Code(2, 9, 1)), same(Code(2, 0, 1))) is False
    assert model.update_cycle(same(Code(2, 0, 1)), same(Code(2, 9, 1))) is True


def test_noise_is_seeded(table):
    first = EdgeModel(table, 0.0, PERIOD, noise_ps=20.0, seed=3)
    second = EdgeModel(table, 0.0, PERIOD, noise_ps=20.0, seed=3)
    code = same(Code(2, 6, 1))
    decisions = [first.ck_cycle(code) for _ in range(200)]
    assert decisions == [second.ck_cycle(code) for _ in range(200)]
    assert 0 < sum(decisions) < 200


def test_bad_settings_fail(table):
    with pytest.raises(ValueError):
        EdgeModel(table, 0.0, 0.0)
    with pytest.raises(ValueError):
        EdgeModel(table, 0.0, PERIOD, noise_ps=-1.0)


# ----------------------------------------------------------- tracking rules --

def test_three_votes_move():
    tracker = Tracker(Code(2, 6, 1))
    assert [tracker.step(False).fine for _ in range(3)] == [6, 6, 7]
    assert [tracker.step(True).fine for _ in range(3)] == [7, 7, 6]


def test_no_majority_in_four_votes_restarts():
    tracker = Tracker(Code(2, 6, 1))
    for late in (True, False, True, False, True, True):
        code = tracker.step(late)
    assert code == Code(2, 6, 1)
    assert tracker.step(True) == Code(2, 5, 1)


def test_rollover_up_and_down():
    tracker = Tracker(Code(2, 19, 1))
    for _ in range(3):
        code = tracker.step(False)
    assert code == Code(3, 4, 1)
    tracker = Tracker(Code(3, 0, 1))
    for _ in range(3):
        code = tracker.step(True)
    assert code == Code(2, 15, 1)


def test_ends_hold():
    tracker = Tracker(Code(0, 0, 1))
    for _ in range(3):
        code = tracker.step(True)
    assert code == Code(0, 0, 1)
