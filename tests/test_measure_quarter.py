# ----------------------------------------------------------------------------
# test_measure_quarter.py    quarter-period error of the slave
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.edges import MeasurementError
from measure.quarter import clock_period, quarter_error

PERIOD = 1876.0
CK_RISE = np.arange(20) * PERIOD


def strobe(rise_delay, fall_delay, count=8, start=4, period=PERIOD):
    """Strobe edges in step with CK and their delayed copies."""
    rise = (start + np.arange(count)) * period + 10.0
    fall = rise + period / 2
    return rise, fall, rise + rise_delay, fall + fall_delay


# -------------------------------------------------------------- known answer --

def test_exact_quarter_is_zero():
    result = quarter_error(CK_RISE, *strobe(PERIOD / 4, PERIOD / 4))
    assert result.period == pytest.approx(PERIOD)
    assert result.worst == pytest.approx(0.0, abs=1e-9)


def test_rise_error():
    result = quarter_error(CK_RISE, *strobe(PERIOD / 4 + 12.0, PERIOD / 4 - 3.0))
    assert result.rise_error == pytest.approx(12.0)
    assert result.fall_error == pytest.approx(3.0)
    assert result.worst == pytest.approx(12.0)


def test_worst_in_both_orders():
    early_fall = quarter_error(CK_RISE, *strobe(PERIOD / 4 + 4.0, PERIOD / 4 - 15.0))
    early_rise = quarter_error(CK_RISE, *strobe(PERIOD / 4 - 15.0, PERIOD / 4 + 4.0))
    assert early_fall.worst == pytest.approx(15.0)
    assert early_rise.worst == pytest.approx(15.0)


def test_worst_single_edge_counts():
    rise, fall, delayed_rise, delayed_fall = strobe(PERIOD / 4, PERIOD / 4)
    delayed_rise = delayed_rise.copy()
    delayed_rise[5] += 9.0
    result = quarter_error(CK_RISE, rise, fall, delayed_rise, delayed_fall)
    assert result.worst == pytest.approx(9.0)


def test_half_period_reference_is_caught():
    # A slave locked to T/2 rather than T/4 reads a quarter period of error
    result = quarter_error(CK_RISE, *strobe(PERIOD / 2 - 1.0, PERIOD / 2 - 1.0))
    assert result.worst == pytest.approx(PERIOD / 4 - 1.0)


def test_swapped_edges_are_caught():
    # Pairing rising input with the falling output adds half a period
    rise, fall, delayed_rise, delayed_fall = strobe(PERIOD / 4, PERIOD / 4)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE, rise, fall, delayed_fall, delayed_rise)


def test_inverting_output():
    rise, fall, delayed_rise, delayed_fall = strobe(PERIOD / 4 + 6.0, PERIOD / 4 - 2.0)
    result = quarter_error(CK_RISE, rise, fall, delayed_fall, delayed_rise, inverting=True)
    assert result.rise_error == pytest.approx(6.0)
    assert result.fall_error == pytest.approx(2.0)


def test_inverting_flag_on_a_non_inverting_output_fails():
    # An inverting copy measured on the same edge, or the reverse, is half a period out
    rise, fall, delayed_rise, delayed_fall = strobe(PERIOD / 4, PERIOD / 4)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE, rise, fall, delayed_rise, delayed_fall, inverting=True)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE, rise, fall, delayed_fall, delayed_rise, inverting=False)


def test_inverting_edges_not_swapped_between_rise_and_fall():
    # A rising strobe edge must take its error from the falling delayed edge
    rise, fall, delayed_rise, delayed_fall = strobe(PERIOD / 4 - 11.0, PERIOD / 4 + 4.0)
    result = quarter_error(CK_RISE, rise, fall, delayed_fall, delayed_rise, inverting=True)
    assert result.rise_error == pytest.approx(11.0)
    assert result.fall_error == pytest.approx(4.0)
    assert result.rise_delay == pytest.approx(np.full(8, PERIOD / 4 - 11.0))


def test_edges_before_after_are_ignored():
    rise, fall, delayed_rise, delayed_fall = strobe(PERIOD / 4, PERIOD / 4)
    delayed_rise = delayed_rise.copy()
    delayed_rise[0] += 40.0
    assert quarter_error(CK_RISE, rise, fall, delayed_rise, delayed_fall).worst == pytest.approx(40.0)
    later = quarter_error(CK_RISE, rise, fall, delayed_rise, delayed_fall, after=rise[1] - 1.0)
    assert later.worst == pytest.approx(0.0, abs=1e-9)


def test_window_drops_an_unfinished_last_edge():
    rise, fall, delayed_rise, delayed_fall = strobe(PERIOD / 4 + 3.0, PERIOD / 4)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE, rise, fall, delayed_rise[:-1], delayed_fall)
    result = quarter_error(CK_RISE, rise, fall, delayed_rise[:-1], delayed_fall, before=rise[-1] - 1.0)
    assert result.rise_error == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE, rise, fall, delayed_rise, delayed_fall, after=5.0, before=5.0)


def test_period_from_ck():
    assert clock_period(np.arange(10) * 2500.0) == pytest.approx(2500.0)
    result = quarter_error(np.arange(20) * 2500.0, *strobe(630.0, 625.0, period=2500.0))
    assert result.rise_error == pytest.approx(5.0)
    assert result.fall_error == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------- bad input ----

def test_missing_delayed_edge_fails():
    rise, fall, delayed_rise, delayed_fall = strobe(PERIOD / 4, PERIOD / 4)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE, rise, fall, np.delete(delayed_rise, 3), delayed_fall)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE, rise, fall, delayed_rise[:-1], delayed_fall)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE, rise, fall, delayed_rise, [])


def test_missing_strobe_fails():
    rise, fall, delayed_rise, delayed_fall = strobe(PERIOD / 4, PERIOD / 4)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE, [], fall, delayed_rise, delayed_fall)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE, rise, fall, delayed_rise, delayed_fall, after=1e9)


def test_garbled_ck_fails():
    rise, fall, delayed_rise, delayed_fall = strobe(PERIOD / 4, PERIOD / 4)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE[:2], rise, fall, delayed_rise, delayed_fall)
    jumpy = CK_RISE.copy()
    jumpy[7] += 300.0
    with pytest.raises(MeasurementError):
        quarter_error(jumpy, rise, fall, delayed_rise, delayed_fall)
    with pytest.raises(MeasurementError):
        quarter_error(CK_RISE[::-1], rise, fall, delayed_rise, delayed_fall)
