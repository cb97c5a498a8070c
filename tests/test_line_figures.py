# ----------------------------------------------------------------------------
# test_line_figures.py    delay-line figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.edges import MeasurementError
from measure.line_figures import (
    coarse_steps, fine_dnl, fine_ratio, fine_step_max, lock_code, lock_position, pick_trim, pulses, range_figures,
    rise_fall_max, runt_count, slave_error, slot_delays,
)

LEVEL = 0.6


def pulse_wave(pulses, stop, step=1.0):
    """A 0/1.2 V wave with 10 ps ramps from (rise, fall) pairs in ps."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise, fall in pulses:
        value = np.maximum(value, np.clip((time - rise) / 10.0, 0, 1) - np.clip((time - fall) / 10.0, 0, 1))
    return time, 1.2 * value


def two_windows(out_rise=(300.0, 420.0), out_fall=(310.0, 400.0), inverting=True):
    """Two input pulses and the output that answers them after the given delays (ps).

    out_rise and out_fall are the delays from the rising and the falling
    input edge. An inverting output idles high and answers with a low pulse.
    """
    pulses_in = [(100.0, 600.0), (1100.0, 1600.0)]
    pulses_out = [(100.0 + out_rise[0], 600.0 + out_fall[0]), (1100.0 + out_rise[1], 1600.0 + out_fall[1])]
    time, node_in = pulse_wave(pulses_in, 2400.0)
    _, node_out = pulse_wave(pulses_out, 2400.0)
    if inverting:
        node_out = 1.2 - node_out
    return time, node_in, node_out, [(0.0, 1000.0), (1000.0, 2400.0)]


# ----------------------------------------------------------- slot delays --

def test_slot_delays_known_answer():
    time, node_in, node_out, windows = two_windows()
    rise, fall = slot_delays(time, node_in, node_out, LEVEL, windows, inverting=True)
    assert rise == pytest.approx([300.0, 420.0], abs=0.01)
    assert fall == pytest.approx([310.0, 400.0], abs=0.01)


def test_slot_delays_known_answer_non_inverting():
    time, node_in, node_out, windows = two_windows(inverting=False)
    rise, fall = slot_delays(time, node_in, node_out, LEVEL, windows, inverting=False)
    assert rise == pytest.approx([300.0, 420.0], abs=0.01)
    assert fall == pytest.approx([310.0, 400.0], abs=0.01)


def test_slot_delays_keyed_by_input_edge():
    # A late output rise belongs to the falling input of an inverting copy
    time, node_in, node_out, windows = two_windows(out_rise=(250.0, 250.0), out_fall=(330.0, 330.0))
    rise, fall = slot_delays(time, node_in, node_out, LEVEL, windows, inverting=True)
    assert rise == pytest.approx([250.0, 250.0], abs=0.01)
    assert fall == pytest.approx([330.0, 330.0], abs=0.01)


def test_slot_delays_wrong_polarity_fails():
    time, node_in, node_out, windows = two_windows(inverting=False)
    with pytest.raises(MeasurementError):
        slot_delays(time, node_in, node_out, LEVEL, windows, inverting=True)
    time, node_in, node_out, windows = two_windows(inverting=True)
    with pytest.raises(MeasurementError):
        slot_delays(time, node_in, node_out, LEVEL, windows, inverting=False)


def test_slot_delays_edge_out_of_window_fails():
    # The second output rise lands past the end of its window
    time, node_in, node_out, windows = two_windows(out_fall=(310.0, 900.0))
    with pytest.raises(MeasurementError):
        slot_delays(time, node_in, node_out, LEVEL, windows, inverting=True)


def test_slot_delays_runt_fails():
    time, node_in, node_out, windows = two_windows()
    glitch = (time > 450.0) & (time < 470.0)
    node_out = np.where(glitch, 1.2, node_out)
    with pytest.raises(MeasurementError):
        slot_delays(time, node_in, node_out, LEVEL, windows, inverting=True)


def test_slot_delays_missing_output_fails():
    time, node_in, _, windows = two_windows()
    with pytest.raises(MeasurementError):
        slot_delays(time, node_in, np.full_like(time, 1.2), LEVEL, windows, inverting=True)


def test_slot_delays_garbled_input_fails():
    time, node_in, node_out, windows = two_windows()
    node_in = node_in.copy()
    node_in[10] = np.nan
    with pytest.raises(MeasurementError):
        slot_delays(time, node_in, node_out, LEVEL, windows, inverting=True)


# ---------------------------------------------------------------- coarse --

def test_coarse_steps_known_answer():
    rise = 300.0 + 80.0 * np.arange(16)
    fall = 310.0 + 75.0 * np.arange(16)
    steps = coarse_steps(rise, fall)
    assert steps.size == 30
    assert steps.min() == pytest.approx(75.0)
    assert steps.max() == pytest.approx(80.0)


def test_coarse_steps_length_mismatch_fails():
    with pytest.raises(MeasurementError):
        coarse_steps(np.arange(16.0), np.arange(15.0))


def test_range_worst_edges_in_both_orders():
    rise = 300.0 + 80.0 * np.arange(16)
    fall = 320.0 + 80.0 * np.arange(16)
    assert range_figures(rise, fall, 1700.0, 1690.0) == {"delay_min": 320.0, "delay_max": 1690.0}
    assert range_figures(fall, rise, 1690.0, 1700.0) == {"delay_min": 320.0, "delay_max": 1690.0}


# ------------------------------------------------------------------ fine --

def test_fine_ratio_known_answer():
    coarse = 300.0 + 80.0 * np.arange(16)
    assert fine_ratio(500.0 + 5.0 * np.arange(21), coarse) == pytest.approx(1.0)
    assert fine_ratio(500.0 + 10.0 * np.arange(21), coarse) == pytest.approx(2.0)


def test_fine_ratio_wrong_sign_fails():
    with pytest.raises(MeasurementError):
        fine_ratio(500.0 + 5.0 * np.arange(21), 300.0 - 80.0 * np.arange(16))


def test_fine_ratio_short_sweep_fails():
    with pytest.raises(MeasurementError):
        fine_ratio(500.0 + 5.0 * np.arange(12), 300.0 + 80.0 * np.arange(16))


def test_pick_trim_nearest_one_in_both_orders():
    assert pick_trim({"00": 0.84, "01": 0.97, "10": 1.05, "11": 1.15}) == "01"
    assert pick_trim({"00": 1.15, "01": 1.05, "10": 0.97, "11": 0.84}) == "10"


def test_pick_trim_garbled_fails():
    with pytest.raises(MeasurementError):
        pick_trim({"00": float("nan")})
    with pytest.raises(MeasurementError):
        pick_trim({})


def test_dnl_uniform_is_zero():
    assert fine_dnl(400.0 + 5.0 * np.arange(21)) == pytest.approx(0.0, abs=1e-12)


def test_dnl_alternating_steps():
    steps = np.tile([7.5, 2.5], 10)
    assert fine_dnl(np.concatenate([[400.0], 400.0 + np.cumsum(steps)])) == pytest.approx(0.5)


def test_dnl_single_wide_step():
    delays = 400.0 + 5.0 * np.arange(21)
    delays[11:] += 5.0
    assert fine_dnl(delays) == pytest.approx(10.0 / 5.25 - 1.0)


# ------------------------------------------------------------ lock code --

def test_fine_step_max_known_answer():
    assert fine_step_max([100.0, 103.0, 109.0, 112.0]) == pytest.approx(6.0)


def test_fine_step_max_alternating_steps():
    assert fine_step_max(100.0 + np.cumsum([0.0] + [10.6, 1.5] * 10)) == pytest.approx(10.6)


def test_fine_step_max_garbled_fails():
    with pytest.raises(MeasurementError):
        fine_step_max([100.0, float("nan"), 110.0])
    with pytest.raises(MeasurementError):
        fine_step_max([100.0])


def test_rise_fall_max_in_both_orders():
    assert rise_fall_max([300.0, 400.0, 500.0], [305.0, 391.0, 502.0]) == pytest.approx(9.0)
    assert rise_fall_max([305.0, 391.0, 502.0], [300.0, 400.0, 500.0]) == pytest.approx(9.0)


def test_rise_fall_max_length_mismatch_fails():
    with pytest.raises(MeasurementError):
        rise_fall_max([300.0, 400.0, 500.0], [300.0, 400.0])


def test_lock_position_known_answer():
    # Mean code-0 delay 390 ps and a 96 ps coarse step (6 ps fine steps)
    coarse = 388.0 + 96.0 * np.arange(16)
    quarter = 1e3 / 0.533 / 4
    position = lock_position(coarse, coarse + 4.0, quarter)
    assert position == pytest.approx((quarter - 390.0) / 6.0)


def test_lock_position_below_code_zero_is_negative():
    coarse = 480.0 + 96.0 * np.arange(16)
    assert lock_position(coarse, coarse, 469.0) < 0


def test_lock_position_falling_coarse_fails():
    coarse = 900.0 - 50.0 * np.arange(16)
    with pytest.raises(MeasurementError):
        lock_position(coarse, coarse, 469.0)


def test_lock_code_known_answer():
    coarse = 300.0 + 80.0 * np.arange(16)
    fine = 700.0 + 5.0 * np.arange(21)
    assert lock_code(coarse, fine, 645.0) == (4, 5)
    assert lock_code(coarse, fine, 380.0) == (1, 0)


def test_lock_code_below_code_zero_fails():
    with pytest.raises(MeasurementError):
        lock_code(300.0 + 80.0 * np.arange(16), 700.0 + 5.0 * np.arange(21), 250.0)


# --------------------------------------------------------------- quarter --

def test_slave_error_known_answer():
    assert slave_error(1250.0, 630.0, 611.0) == {"rise": pytest.approx(5.0), "fall": pytest.approx(14.0)}


def test_slave_error_against_master_not_full_delay():
    # A slave at the master's full delay is off by half of it
    assert slave_error(1250.0, 1250.0, 1250.0)["rise"] == pytest.approx(625.0)


def test_slave_error_bad_master_fails():
    with pytest.raises(MeasurementError):
        slave_error(-1.0, 600.0, 600.0)
    with pytest.raises(MeasurementError):
        slave_error(float("nan"), 600.0, 600.0)


def test_slot_delays_swapped_nodes_fail():
    time, node_in, node_out, windows = two_windows()
    with pytest.raises(MeasurementError):
        slot_delays(time, node_out, node_in, LEVEL, windows, inverting=True)


# -------------------------------------------------------------- rollover --

def test_pulses_known_answer():
    time, wave = pulse_wave([(100.0, 600.0), (1100.0, 1500.0)], 2000.0)
    found = pulses(time, wave, LEVEL)
    assert found == pytest.approx(np.array([[105.0, 605.0], [1105.0, 1505.0]]), abs=0.01)


def test_pulses_ending_high_fails():
    time, wave = pulse_wave([(100.0, 5000.0)], 2000.0)
    with pytest.raises(MeasurementError):
        pulses(time, wave, LEVEL)


def test_runt_count_clean_burst():
    found = np.array([[0.0, 600.0], [1250.0, 1850.0], [2500.0, 3100.0]])
    assert runt_count(3, found, 250.0) == 0


def test_runt_count_narrow_and_missing():
    found = np.array([[0.0, 600.0], [700.0, 720.0], [1250.0, 1850.0]])
    # One pulse too many, its 20 ps high and the 100 ps low before it
    assert runt_count(2, found, 250.0) == 3
    assert runt_count(4, found[[0, 2]], 250.0) == 2
