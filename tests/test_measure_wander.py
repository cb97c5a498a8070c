# ----------------------------------------------------------------------------
# test_measure_wander.py    locked peak-to-peak wander
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.edges import MeasurementError
from measure.wander import wander_pp, worst_wander_pp


def test_only_locked_samples_count():
    delay = np.array([300.0, 400.0, 470.0, 475.0, 466.0, 471.0])
    locked = np.array([False, False, True, True, True, True])
    assert wander_pp(delay, locked) == pytest.approx(9.0)


def test_sine_wander():
    time = np.linspace(0.0, 1.0, 1001)
    delay = 469.0 + 12.0 * np.sin(2 * np.pi * 3 * time)
    assert wander_pp(delay, np.ones_like(delay, dtype=bool)) == pytest.approx(24.0, abs=0.01)


def test_worst_of_edges_in_both_orders():
    locked = np.ones(4, dtype=bool)
    small = np.array([469.0, 471.0, 470.0, 469.0])
    large = np.array([460.0, 480.0, 470.0, 465.0])
    assert worst_wander_pp(small, locked, large, locked) == pytest.approx(20.0)
    assert worst_wander_pp(large, locked, small, locked) == pytest.approx(20.0)


def test_not_locked_fails():
    with pytest.raises(MeasurementError):
        wander_pp([470.0, 471.0], np.array([False, False]))
    with pytest.raises(MeasurementError):
        wander_pp([470.0, 471.0], np.array([True, False]))


def test_garbled_input_fails():
    with pytest.raises(MeasurementError):
        wander_pp([470.0, 471.0, 472.0], np.array([True, True]))
    with pytest.raises(MeasurementError):
        wander_pp([470.0, 471.0], [1, 1])
    with pytest.raises(MeasurementError):
        wander_pp([470.0, np.nan], np.array([True, True]))
