# ----------------------------------------------------------------------------
# test_measure_codes.py    codes read from logic nodes
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.codes import coarse_codes, fine_codes, logic_levels, positions, late_fraction, lowest_late
from measure.edges import MeasurementError


def one_hot(code):
    row = np.zeros(16, dtype=bool)
    row[code] = True
    return row


def thermometer(code):
    return np.arange(20) < code


def test_levels_at_instants():
    time = np.array([0.0, 1.0, 1.1, 3.0, 3.1, 5.0])
    value = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert list(logic_levels(time, value, [0.5, 2.0, 4.0], 1.2)) == [False, True, False]


def test_level_near_mid_rail_fails():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.2, 1.2])
    with pytest.raises(MeasurementError):
        logic_levels(time, value, [0.5], 1.2)
    with pytest.raises(MeasurementError):
        logic_levels(time, value, [2.5], 1.2)


def test_codes_known_answer():
    select = np.array([one_hot(2), one_hot(3), one_hot(0)])
    fine = np.array([thermometer(6), thermometer(4), thermometer(19)])
    assert list(coarse_codes(select)) == [2, 3, 0]
    assert list(fine_codes(fine)) == [6, 4, 19]
    assert list(positions(select, fine)) == [38, 52, 19]


def test_bit_order_is_checked():
    # Bit 19 first reads as a broken thermometer, not as code 1
    reversed_bits = thermometer(1)[::-1][None, :]
    with pytest.raises(MeasurementError):
        fine_codes(reversed_bits)


def test_bad_words_fail():
    with pytest.raises(MeasurementError):
        coarse_codes(np.array([one_hot(2) | one_hot(5)]))
    with pytest.raises(MeasurementError):
        coarse_codes(np.zeros((1, 16), dtype=bool))
    with pytest.raises(MeasurementError):
        coarse_codes(np.ones((1, 15), dtype=bool))
    broken = thermometer(6).copy()
    broken[2] = False
    with pytest.raises(MeasurementError):
        fine_codes(broken[None, :])
    with pytest.raises(MeasurementError):
        fine_codes(np.ones((2, 21), dtype=bool))


# --------------------------------------------------------- lock probe ----

def test_late_fraction_known_answer():
    time = np.array([0.0, 99.0, 100.0, 150.0, 151.0, 300.0])
    value = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    shares = late_fraction(time, value, [(0.0, 90.0), (105.0, 145.0), (100.5, 199.5)], 1.2, samples=4)
    assert shares == pytest.approx([0.0, 1.0, 0.5])


def test_late_fraction_fails_on_empty_window():
    with pytest.raises(MeasurementError):
        late_fraction(np.array([0.0, 1.0]), np.array([0.0, 0.0]), [(0.5, 0.5)], 1.2)


def test_lowest_late_known_answer():
    assert lowest_late([10, 11, 12, 13, 14], np.array([False, False, True, True, True])) == 12
    assert lowest_late([10, 11, 12, 13, 14], np.array([False, False, False, False, True])) == 14
    assert lowest_late([10, 11, 12, 13, 14], np.array([False, True, True, True, True])) == 11


def test_lowest_late_fails_outside_the_span_or_on_noise():
    positions = [10, 11, 12, 13, 14]
    with pytest.raises(MeasurementError):
        lowest_late(positions, np.ones(5, bool))
    with pytest.raises(MeasurementError):
        lowest_late(positions, np.zeros(5, bool))
    with pytest.raises(MeasurementError):
        lowest_late(positions, np.array([False, True, False, True, True]))
    with pytest.raises(MeasurementError):
        lowest_late([10, 12, 13], np.array([False, True, True]))
    with pytest.raises(MeasurementError):
        lowest_late(positions, np.array([0, 0, 1, 1, 1]))
