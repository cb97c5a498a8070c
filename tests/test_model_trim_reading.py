# ----------------------------------------------------------------------------
# test_model_trim_reading.py    trim readings of R and step_half
# ----------------------------------------------------------------------------
import math

import pytest

from model.trim_reading import Split, copy_codes, trim_reading

CODE_ZERO   = 280.0
COARSE_STEP = 80.0


def linear(fine_step, fall_coarse_step=COARSE_STEP, error_at=None, error_steps=0.0):
    """Copy A rising plus copy B falling, with an optional error on the sum at one coarse code."""
    def master(code_a, code_b):
        delay = 2 * CODE_ZERO + COARSE_STEP * code_a[0] + fall_coarse_step * code_b[0]
        delay += fine_step * (code_a[1] + code_b[1])
        if code_a[0] == code_b[0] == error_at:
            delay += error_steps * fine_step
        return delay
    return master


def half_at(coarse, position, fine_step, fall_coarse_step=COARSE_STEP):
    """Half period at a lock position in fine steps above both copies at coarse, fine 0."""
    return 2 * CODE_ZERO + (COARSE_STEP + fall_coarse_step) * coarse + fine_step * position


# ------------------------------------------------------------ known answers --

def test_two_splits_on_a_linear_table():
    # R = 16, h* = 21.4: up with A at 5/0 and B at 5, down with A at 3/19 and B at 18
    result = trim_reading(linear(5.0), half_at(4, 21.4, 5.0), 4)
    assert result.sum == 21
    assert result.first == Split(True, 0, 5, 16)
    assert result.second == Split(False, 19, 18, 16)
    assert result.step_half == 32


def test_one_split_where_the_other_would_leave_copy_b_range():
    # h = 8 splits down to A at 3/15, B at 9; the split up would need B at -8
    result = trim_reading(linear(5.0), half_at(4, 8.4, 5.0), 4)
    assert (result.sum, result.first, result.second) == (8, Split(False, 15, 9, 16), None)
    assert result.step_half == 32


def test_half_step_from_two_splits():
    # R = 16.5, h* = 20.2: the split up reads 17 and the split down 16
    step = COARSE_STEP / 16.5
    result = trim_reading(linear(step), half_at(4, 20.2, step), 4)
    assert (result.first.estimate, result.second.estimate) == (17, 16)
    assert result.step_half == 33


def test_error_of_h_cancelled_by_both_splits():
    # The sum at coarse 4 reads one step short, so h is 20 against 19.4: the
    # split up alone reads 17 and the split down 15
    master = linear(5.0, error_at=4, error_steps=-1.0)
    result = trim_reading(master, half_at(4, 19.4, 5.0), 4)
    assert result.sum == 20
    assert (result.first.up, result.first.estimate) == (True, 17)
    assert (result.second.up, result.second.estimate) == (False, 15)
    assert result.step_half == 32


def test_only_copy_a_moves_a_coarse_step():
    # Copy B's falling coarse step is 64 ps, so a split of the wrong copy reads 12.8
    master = linear(5.0, fall_coarse_step=64.0)
    result = trim_reading(master, half_at(4, 8.4, 5.0, 64.0), 4)
    assert result.first == Split(False, 15, 9, 16)
    assert result.step_half == 32


# ----------------------------------------------------------- bounds, clamps --

def test_pinned_search_at_coarse_zero_sends_twice_the_bound():
    # h = 14 at coarse 0 is below R + 2, so B pins at 0 and no second split runs
    result = trim_reading(linear(5.0), half_at(0, 14.4, 5.0), 0)
    assert result.first == Split(True, 0, 0, 14)
    assert not result.first.reading and result.second is None
    assert result.step_half == 28


def test_pinned_search_at_the_top_code_clamps_to_20():
    # Down from coarse 15 with h = 30: B pins at 19, figure 8, sent as 20
    result = trim_reading(linear(5.0), half_at(15, 30.4, 5.0), 15)
    assert result.first == Split(False, 19, 19, 8)
    assert result.step_half == 20


def test_large_reading_clamps_to_44():
    step = COARSE_STEP / 23
    result = trim_reading(linear(step), half_at(4, 8.4, step), 4)
    assert result.first.estimate == 23 and result.first.reading
    assert result.step_half == 44


def test_second_split_pinned_sends_twice_the_first():
    # h = 16 reads 16 down; the split up expects B at 0 and pins there
    result = trim_reading(linear(5.0), half_at(4, 16.4, 5.0), 4)
    assert result.second == Split(True, 0, 0, 16)
    assert not result.second.reading
    assert result.step_half == 32


# -------------------------------------------------------------- code lists --

@pytest.mark.parametrize("coarse", [0, 4, 15])
def test_codes_asked_are_listed(coarse):
    codes = copy_codes(coarse)
    asked = {"rise": set(), "fall": set()}

    def master(code_a, code_b):
        asked["rise"].add(code_a)
        asked["fall"].add(code_b)
        return linear(5.0)(code_a, code_b)

    for tenth in range(0, 380, 7):
        trim_reading(master, half_at(coarse, tenth / 10 + 0.05, 5.0), coarse)
    assert asked["rise"] <= set(codes["rise"]) and asked["fall"] <= set(codes["fall"])
    assert all(code[0] == coarse for code in codes["fall"])
    assert any(code[0] != coarse for code in asked["rise"])


# ---------------------------------------------------------- garbled inputs --

@pytest.mark.parametrize("value", [math.nan, math.inf, -1.0, None])
def test_garbled_master_delay_raises(value):
    with pytest.raises((ValueError, TypeError)):
        trim_reading(lambda code_a, code_b: value, 1000.0, 4)


def test_garbled_delay_inside_the_search_raises():
    good = linear(5.0)
    master = lambda code_a, code_b: math.nan if code_a[0] != code_b[0] else good(code_a, code_b)
    with pytest.raises(ValueError):
        trim_reading(master, half_at(4, 21.4, 5.0), 4)


@pytest.mark.parametrize("position", [-0.5, 38.0, 60.0])
def test_half_period_outside_the_line_range_raises(position):
    with pytest.raises(ValueError):
        trim_reading(linear(5.0), half_at(4, position, 5.0), 4)


@pytest.mark.parametrize("half, coarse", [(math.nan, 4), (0.0, 4), (1000.0, 16), (1000.0, -1)])
def test_bad_arguments_raise(half, coarse):
    with pytest.raises(ValueError):
        trim_reading(linear(5.0), half, coarse)
