# ----------------------------------------------------------------------------
# test_bbpd.py    detector bench measurements on known signals
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import bbpd
from measure.edges import MeasurementError

VDD = 1.2
PERIOD = bbpd.PERIOD_PS


# ------------------------------------------------------------- waveforms --

def square(time, rises, width, vdd=VDD, edge=20.0):
    """Trapezoid pulses of the given width from each rise time."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        value += vdd * (up - down)
    return value


def bench_table(skews, late, latency=bbpd.LATENCY):
    """CK#, MO and pd_late as the bench would record them."""
    cycles = len(skews)
    time = np.arange(0.0, (cycles + 3) * PERIOD, 1.0)
    ckb_rises = 1000.0 + PERIOD * np.arange(cycles + 2)
    mo_rises = ckb_rises[:cycles] + np.asarray(skews)
    out = np.zeros_like(time)
    for k, level in enumerate(late):
        start = ckb_rises[k + latency] + 150.0
        out[(time >= start) & (time < start + PERIOD)] = VDD * level
    return {
        "time": time,
        "ckb": square(time, ckb_rises, PERIOD / 2),
        "mo": square(time, mo_rises, PERIOD / 2),
        "pd_late": out,
    }


# ---------------------------------------------------------------- skews --

def test_skew_sign_and_size():
    skews = bbpd.paired_skews([1000.0, 1000.0 + PERIOD], [995.0, 1800.0 + PERIOD])
    assert skews == pytest.approx([-5.0, 800.0])


def test_skew_swapped_inputs_change_sign():
    skews = bbpd.paired_skews([995.0, 1800.0 + PERIOD], [1000.0, 1000.0 + PERIOD])
    assert skews == pytest.approx([5.0, -800.0])


def test_skew_without_edges_fails():
    with pytest.raises(MeasurementError):
        bbpd.paired_skews([], [1000.0])


# ----------------------------------------------------------------- flip --

def test_flip_between_last_early_and_first_late():
    skews = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0]
    assert bbpd.flip_skew(skews, [0, 0, 0, 1, 1, 1]) == pytest.approx(-0.5)


def test_flip_ignores_order_of_cases():
    skews = [2.0, -3.0, 1.0, -1.0, 0.0, -2.0]
    late = [1, 0, 1, 0, 1, 0]
    assert bbpd.flip_skew(skews, late) == pytest.approx(-0.5)


def test_flip_of_a_late_biased_detector_is_positive():
    skews = [0.0, 2.0, 4.0, 6.0, 8.0]
    assert bbpd.flip_skew(skews, [0, 0, 0, 1, 1]) == pytest.approx(5.0)


@pytest.mark.parametrize("late", [[1, 1, 1, 0, 0, 0], [0, 0, 1, 0, 1, 1]])
def test_flip_of_reversed_or_broken_decisions_fails(late):
    with pytest.raises(MeasurementError):
        bbpd.flip_skew([-3.0, -2.0, -1.0, 0.0, 1.0, 2.0], late)


@pytest.mark.parametrize("late", [[0, 0, 0], [1, 1, 1]])
def test_flip_outside_range_fails(late):
    with pytest.raises(MeasurementError):
        bbpd.flip_skew([-1.0, 0.0, 1.0], late)


def test_flip_with_garbled_input_fails():
    with pytest.raises(MeasurementError):
        bbpd.flip_skew([-1.0, np.nan, 1.0], [0, 0, 1])
    with pytest.raises(MeasurementError):
        bbpd.flip_skew([-1.0, 1.0], [0, 0, 1])


@pytest.mark.parametrize("coarse, coarse_step", [(-2.5, 5.0), (17.5, 5.0), (-25.0, 10.0), (35.0, 10.0)])
def test_fine_plan_brackets_the_coarse_flip(coarse, coarse_step):
    plan = bbpd.fine_plan(coarse)
    half = plan.size // 2
    assert plan[:half] == pytest.approx(plan[half:][::-1])
    assert np.diff(plan[:half]) == pytest.approx(np.full(half - 1, bbpd.FINE_STEP))
    assert plan.min() <= coarse - coarse_step / 2 - bbpd.FINE_STEP + 1e-9
    assert plan.max() >= coarse + coarse_step / 2 + bbpd.FINE_STEP - 1e-9
    assert plan.max() - plan.min() < coarse_step + 3 * bbpd.FINE_STEP


def test_coarse_sweep_is_5_ps_within_20_ps_and_10_ps_beyond():
    skews = np.array(bbpd.COARSE_PS)
    assert skews.min() == -40.0 and skews.max() == 40.0
    assert np.diff(skews[np.abs(skews) <= 20.0]) == pytest.approx(np.full(8, 5.0))
    assert np.diff(skews) == pytest.approx(np.where(np.abs(skews[1:] + skews[:-1]) > 40.0, 10.0, 5.0))


def test_fine_half_of_a_flip_outside_the_coarse_sweep_fails():
    assert bbpd.fine_half(-2.5) == pytest.approx(3.0)
    assert bbpd.fine_half(-25.0) == pytest.approx(5.5)
    for coarse in (-45.0, 41.0):
        with pytest.raises(MeasurementError):
            bbpd.fine_half(coarse)


# ---------------------------------------------------------------- cases --

CASES = [-800.0, -5.0, 5.0, 800.0]


def test_all_cases_right():
    skews = [-800.2, -5.1, 4.9, 799.8, 5.0, -5.0]
    assert bbpd.count_correct(skews, [0, 0, 1, 1, 1, 0], CASES) == 4


def test_a_case_wrong_in_one_occurrence_counts_wrong():
    skews = [-800.2, -5.1, 4.9, 799.8, 5.0, -5.0]
    assert bbpd.count_correct(skews, [0, 0, 1, 1, 0, 0], CASES) == 3
    assert bbpd.count_correct(skews, [0, 1, 1, 1, 1, 0], CASES) == 3


def test_inverted_decisions_count_none():
    skews = [-800.0, -5.0, 5.0, 800.0]
    assert bbpd.count_correct(skews, [1, 1, 0, 0], CASES) == 0


def test_missing_case_fails():
    with pytest.raises(MeasurementError):
        bbpd.count_correct([-800.0, -5.0, 5.0], [0, 0, 1], CASES)


# ------------------------------------------------------------- sampling --

def test_levels_read_high_and_low():
    time = np.array([0.0, 10.0, 20.0, 30.0])
    value = np.array([0.0, 0.0, VDD, VDD])
    assert list(bbpd.sampled_levels(time, value, [5.0, 25.0], VDD)) == [0, 1]


def test_level_at_mid_rail_fails():
    time = np.array([0.0, 10.0, 20.0])
    value = np.array([0.0, VDD / 2, VDD])
    with pytest.raises(MeasurementError):
        bbpd.sampled_levels(time, value, [10.0], VDD)


def test_sample_after_the_run_fails():
    time = np.array([0.0, 10.0, 20.0])
    with pytest.raises(MeasurementError):
        bbpd.sampled_levels(time, np.zeros(3), [30.0], VDD)


# ------------------------------------------------------------ decisions --

def test_decisions_from_waveforms():
    plan = [-800.0] * bbpd.WARMUP + [-5.0, 5.0, 800.0, -5.0] + [-800.0] * bbpd.LATENCY
    late = [0] * bbpd.WARMUP + [0, 1, 1, 0] + [0]
    table = bench_table(plan, late)
    skews, found, _ = bbpd.decisions(table, VDD, len(plan))
    assert skews == pytest.approx([-5.0, 5.0, 800.0, -5.0], abs=0.05)
    assert list(found) == [0, 1, 1, 0]


def test_decisions_read_one_cycle_late_shift():
    # pd_late shown a cycle early must not read as the right decisions
    plan = [-800.0] * bbpd.WARMUP + [-5.0, 5.0, -5.0, 5.0] + [-800.0] * bbpd.LATENCY
    late = [0] * bbpd.WARMUP + [0, 1, 0, 1] + [0]
    table = bench_table(plan, late, latency=bbpd.LATENCY + 1)
    skews, found, _ = bbpd.decisions(table, VDD, len(plan))
    assert bbpd.count_correct(skews, found, [-5.0, 5.0]) == 0


def test_decisions_with_missing_edges_fail():
    plan = [-800.0] * 6
    table = bench_table(plan, [0] * 6)
    table["ckb"] = np.zeros_like(table["ckb"])
    with pytest.raises(MeasurementError):
        bbpd.decisions(table, VDD, len(plan))


# --------------------------------------------------------------- source --

def test_source_falls_halfway_between_rises():
    text = bbpd.mo_source([1000.0, 3000.0], VDD)
    times = [float(value) for value in re.findall(r"([-0-9.]+)p", text)]
    assert times == pytest.approx([0.0, 1000.0, 1100.0, 2000.0, 2100.0,
                                   3000.0, 3100.0, 3000.0 + PERIOD / 2, 3100.0 + PERIOD / 2])


def test_source_is_inverted_for_the_nand_stage():
    text = bbpd.mo_source([1000.0], VDD)
    pairs = re.findall(r"([-0-9.]+)p ([-0-9.e]+)", text)
    levels = {float(time): float(level) for time, level in pairs}
    assert levels[1000.0] == pytest.approx(VDD)
    assert levels[1100.0] == pytest.approx(0.0)


def test_source_with_crowded_edges_fails():
    with pytest.raises(ValueError):
        bbpd.mo_source([1000.0, 1000.0 + PERIOD - 1600.0], VDD)


# -------------------------------------------------------------- current --

def test_mean_current_of_a_square_wave():
    time = np.linspace(0.0, 100.0, 1001)
    current = np.where(time < 50.0, -100e-6, -300e-6)
    assert bbpd.mean_current(time, current, 0.0, 100.0) == pytest.approx(200e-6, rel=1e-3)
    assert bbpd.mean_current(time, current, 50.0, 100.0) == pytest.approx(300e-6, rel=1e-3)


def test_mean_current_outside_the_run_fails():
    time = np.linspace(0.0, 100.0, 11)
    with pytest.raises(MeasurementError):
        bbpd.mean_current(time, np.zeros(11), 50.0, 150.0)


# ---------------------------------------------------------------- worst --

def test_worst_flip_in_both_orders():
    assert bbpd.farther_from_zero(1.5, -4.0) == pytest.approx(-4.0)
    assert bbpd.farther_from_zero(-4.0, 1.5) == pytest.approx(-4.0)
    assert bbpd.farther_from_zero(5.0, -2.0) == pytest.approx(5.0)
    assert bbpd.farther_from_zero(-2.0, 5.0) == pytest.approx(5.0)


def test_worst_flip_of_garbled_input_fails():
    with pytest.raises(MeasurementError):
        bbpd.farther_from_zero(np.nan, 1.0)
