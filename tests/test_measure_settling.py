# ----------------------------------------------------------------------------
# test_measure_settling.py    settling time and model agreement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.edges import MeasurementError
from measure.settling import from_start, settle_cycles, settle_mismatch_pct


def staircase(start, final, step, dwell, hold):
    """A code that moves one step every dwell cycles, then dithers by one step."""
    moves = abs(final - start) // step
    sign = 1 if final > start else -1
    path = [start + sign * step * (k // dwell) for k in range(moves * dwell)]
    path += [final + (k % 2) * step for k in range(hold)]
    return np.array(path, dtype=float)


# -------------------------------------------------------------- known answer --

def test_staircase_from_below():
    # 32 moves of three cycles, then a dither about 32.5
    values = staircase(0, 32, 1, 3, 40)
    assert settle_cycles(values, band=1.0, tail=20) == 96


def test_staircase_from_above():
    # The dither about 0.5 takes in code 1 one move early
    values = staircase(32, 0, 1, 3, 40)
    assert settle_cycles(values, band=1.0, tail=20) == 93


def test_dwell_doubles_the_time():
    fast = settle_cycles(staircase(0, 16, 1, 3, 30), band=1.0, tail=20)
    slow = settle_cycles(staircase(0, 16, 1, 6, 30), band=1.0, tail=20)
    assert (fast, slow) == (48, 96)


def test_delay_in_picoseconds():
    values = 5.0 * staircase(0, 8, 1, 3, 30) + 930.0
    assert settle_cycles(values, band=5.0, tail=20) == 24


def test_already_settled_is_zero():
    assert settle_cycles(np.full(20, 6.0), band=1.0) == 0


def test_late_excursion_counts():
    values = np.full(40, 10.0)
    values[25] = 13.0
    assert settle_cycles(values, band=1.0, tail=8) == 26


def test_unsettled_end_fails():
    with pytest.raises(MeasurementError):
        settle_cycles(np.arange(30, dtype=float), band=1.0, tail=8)


def test_garbled_input_fails():
    with pytest.raises(MeasurementError):
        settle_cycles([1.0], band=1.0)
    with pytest.raises(MeasurementError):
        settle_cycles([1.0, np.nan, 1.0], band=1.0, tail=1)
    with pytest.raises(MeasurementError):
        settle_cycles(np.ones(10), band=0.0)
    with pytest.raises(MeasurementError):
        settle_cycles(np.ones(10), band=1.0, tail=10)
    with pytest.raises(MeasurementError):
        settle_cycles(np.ones((4, 4)), band=1.0, tail=2)


# ---------------------------------------------------------------- agreement --

def test_mismatch_against_transistor():
    assert settle_mismatch_pct(12, 10) == pytest.approx(20.0)
    assert settle_mismatch_pct(10, 12) == pytest.approx(100 * 2 / 12)
    assert settle_mismatch_pct(20, 10) == pytest.approx(100.0)
    assert settle_mismatch_pct(10, 10) == 0.0


def test_mismatch_bad_input_fails():
    with pytest.raises(MeasurementError):
        settle_mismatch_pct(10, 0)
    with pytest.raises(MeasurementError):
        settle_mismatch_pct(-1, 10)
    with pytest.raises(MeasurementError):
        settle_mismatch_pct(float("nan"), 10)
    with pytest.raises((MeasurementError, ValueError, TypeError)):
        settle_mismatch_pct(None, 10)


# ---------------------------------------------------------------- alignment --

def test_from_start_drops_the_preamble():
    values = np.array([0, 0, 42, 42, 42, 41, 41, 41, 40], dtype=float)
    assert list(from_start(values, 42)) == [42, 42, 42, 41, 41, 41, 40]
    assert settle_cycles(from_start(values, 42), band=0.5, tail=1) == 6


def test_missing_start_fails():
    with pytest.raises(MeasurementError):
        from_start(np.array([0.0, 1.0, 2.0]), 42)
