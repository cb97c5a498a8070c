# ----------------------------------------------------------------------------
# test_model_lane.py    lane code rule
# ----------------------------------------------------------------------------
import pytest

from model.lane import LaneCode, lane_code, sweep


def test_offset_within_the_kept_coarse_step():
    assert lane_code(7, 10, 9, 32) == LaneCode(7, 19, False)
    assert lane_code(7, 10, -10, 32) == LaneCode(7, 0, False)


def test_up_and_down_moves_take_whole_steps_of_r():
    assert lane_code(7, 10, 10, 32) == LaneCode(8, 4, False)
    assert lane_code(7, 10, -11, 32) == LaneCode(6, 15, False)
    assert lane_code(7, 10, 31, 30) == LaneCode(9, 11, False)
    assert lane_code(7, 10, -32, 30) == LaneCode(5, 8, False)


def test_half_step_remainder_rounds_down():
    # R = 16.5: 20 - 16.5 = 3.5 gives fine 3, and -1 + 16.5 = 15.5 gives 15
    assert lane_code(7, 10, 10, 33) == LaneCode(8, 3, False)
    assert lane_code(7, 10, -11, 33) == LaneCode(6, 15, False)


def test_clamps_at_both_ends():
    assert lane_code(0, 5, -6, 32) == LaneCode(0, 0, True)
    assert lane_code(15, 19, 1, 32) == LaneCode(15, 19, True)
    assert lane_code(0, 5, -5, 32) == LaneCode(0, 0, False)


def test_sweep_is_monotonic_in_delay():
    # R read to half a step: 32 or 33 half steps for a true R of 16.4
    true_step = 16.4
    for step_half in (32, 33):
        codes = sweep(7, 9, step_half)
        delays = [code.coarse * true_step + code.fine for code in codes.values()]
        steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
        assert min(steps) > 0
        assert max(abs(step - 1) for step in steps) < 1.0


@pytest.mark.parametrize("arguments", [(16, 0, 0, 32), (0, 20, 0, 32), (0, 0, 32, 32), (0, 0, -33, 32),
                                       (0, 0, 0, 19)])
def test_out_of_range_inputs_raise(arguments):
    with pytest.raises(ValueError):
        lane_code(*arguments)


@pytest.mark.parametrize("arguments, expected", [
    ((7, 0, -1, 44), LaneCode(6, 19, False)),       # -2 + 44 half steps is fine 21
    ((7, 0, -1, 41), LaneCode(6, 19, False)),       # -2 + 41 half steps is fine 19.5
    ((7, 19, 1, 44), LaneCode(7, 19, False)),       # a move up to -4 half steps is undone
    ((7, 0, -1, 40), LaneCode(6, 19, False)),       # -2 + 40 half steps, within range
    ((7, 0, -2, 44), LaneCode(6, 19, False)),       # -4 + 44 half steps is fine 20
])
def test_fine_capped_at_19_where_r_exceeds_20(arguments, expected):
    assert lane_code(*arguments) == expected


def test_every_code_within_range_at_every_r():
    for step_half in range(20, 45):
        for fine in (0, 9, 19):
            for code in sweep(7, fine, step_half).values():
                assert 0 <= code.fine <= 19 and 0 <= code.coarse <= 15
