# ----------------------------------------------------------------------------
# test_measure_edges.py    crossings and delays
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.edges import MeasurementError, crossings, delays, window_delays


def ramp_wave():
    # 0 -> 1.2 V over 100 ps from 200 ps, back to 0 over 100 ps from 700 ps
    time = np.array([0.0, 200.0, 300.0, 700.0, 800.0, 1000.0])
    value = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    return time, value


# ---------------------------------------------------------------- crossings --

def test_rise_at_mid_rail():
    time, value = ramp_wave()
    assert crossings(time, value, 0.6, "rise") == pytest.approx([250.0])


def test_fall_at_mid_rail():
    time, value = ramp_wave()
    assert crossings(time, value, 0.6, "fall") == pytest.approx([750.0])


def test_level_moves_the_crossing():
    time, value = ramp_wave()
    assert crossings(time, value, 0.3, "rise") == pytest.approx([225.0])
    assert crossings(time, value, 0.3, "fall") == pytest.approx([775.0])


def test_sine_crossings():
    period = 1875.0
    time = np.linspace(-0.25 * period, 3.75 * period, 40001)
    value = 0.6 + 0.3 * np.sin(2 * np.pi * time / period)
    rise = crossings(time, value, 0.6, "rise")
    fall = crossings(time, value, 0.6, "fall")
    assert rise == pytest.approx(np.arange(4) * period, abs=0.01)
    assert fall == pytest.approx((np.arange(4) + 0.5) * period, abs=0.01)


def test_no_crossing_is_empty():
    time, value = ramp_wave()
    assert crossings(time, value, 1.5, "rise").size == 0


@pytest.mark.parametrize("direction", ["up", "", None])
def test_bad_direction_fails(direction):
    time, value = ramp_wave()
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.6, direction)


def test_garbled_waveform_fails():
    time, value = ramp_wave()
    with pytest.raises(MeasurementError):
        crossings(time, value[:-1], 0.6, "rise")
    with pytest.raises(MeasurementError):
        crossings(time[::-1], value, 0.6, "rise")
    with pytest.raises(MeasurementError):
        crossings(time, np.where(value > 1, np.nan, value), 0.6, "rise")
    with pytest.raises(MeasurementError):
        crossings([], [], 0.6, "rise")


# ------------------------------------------------------------------- delays --

def test_delay_to_next_edge():
    start = np.array([0.0, 1000.0, 2000.0])
    end = np.array([470.0, 1480.0, 2465.0])
    assert delays(start, end) == pytest.approx([470.0, 480.0, 465.0])


def test_end_before_start_is_not_paired():
    # An end edge ahead of its start edge belongs to the previous cycle
    start = np.array([100.0, 1100.0])
    end = np.array([50.0, 570.0, 1560.0])
    assert delays(start, end) == pytest.approx([470.0, 460.0])


def test_swapped_order_gives_the_other_delay():
    start = np.array([0.0, 1000.0])
    end = np.array([300.0, 1300.0])
    assert delays(end, start) == pytest.approx([700.0, np.nan], nan_ok=True)


def test_unpaired_start_is_nan():
    result = delays([0.0, 1000.0], [400.0])
    assert result[0] == pytest.approx(400.0)
    assert np.isnan(result[1])


def test_missing_edges_fail():
    with pytest.raises(MeasurementError):
        delays([], [1.0])
    with pytest.raises(MeasurementError):
        delays([1.0], [])
    with pytest.raises(MeasurementError):
        delays([5.0], [1.0])


# ------------------------------------------------------------ windows ----

def test_window_delays_known_answer():
    start = np.array([0.0, 100.0, 200.0, 300.0, 400.0, 500.0])
    end = start + np.array([40.0, 40.0, 40.0, 55.0, 57.0, 59.0])
    result = window_delays(start, end, [(0.0, 250.0), (300.0, 550.0)], limit=90.0)
    assert result == pytest.approx([40.0, 57.0])


def test_window_delays_keep_window_order():
    start = np.array([0.0, 100.0, 300.0, 400.0])
    end = start + np.array([10.0, 10.0, 30.0, 30.0])
    assert window_delays(start, end, [(250.0, 450.0), (0.0, 150.0)], limit=90.0) == pytest.approx([30.0, 10.0])


def test_window_delays_fail_on_bad_edges():
    start = np.array([0.0, 100.0, 200.0])
    with pytest.raises(MeasurementError):
        window_delays(start, start + 40.0, [(0.0, 150.0), (150.0, 250.0)], limit=90.0)
    with pytest.raises(MeasurementError):
        window_delays(start, start[:2] + 40.0, [(0.0, 250.0)], limit=90.0)
    # An end edge missing makes the next one pair, a delay past the limit
    with pytest.raises(MeasurementError):
        window_delays(start, np.delete(start + 40.0, 1), [(0.0, 250.0)], limit=90.0)
