# ----------------------------------------------------------------------------
# test_supply_bench.py    supply bench edge pairing and wander
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches.supply import TARGET_PS, path_delays, slave_delays, source_edges, worst_wander
from benches.supply_deck import FIRST_EDGE_NS, PERIOD_NS, RIPPLE_HZ, SETTLE_NS, WINDOW_NS, stop_ns
from measure.edges import MeasurementError

PERIOD = PERIOD_NS * 1e3
VDD = 1.2


# ------------------------------------------------------------- waveforms ----

def square(time, edges, start_high=False, low=0.0, high=VDD):
    """A wave between low and high that toggles at the given times with 20 ps ramps."""
    wave = np.full(time.shape, high if start_high else low)
    level = start_high
    for edge in edges:
        ramp = np.clip((time - edge + 10.0) / 20.0, 0.0, 1.0)
        wave = wave + (low - high if level else high - low) * ramp
        level = not level
    return wave


def slave_waves(rise_delay, fall_delay, cycles=12, first=1000.0, rx=200.0, drop=()):
    """Strobe pins, rx_dqs output, copy S output and DQS_DLY on steady supplies.

    rise_delay and fall_delay map an input edge time to the slave delay.
    """
    time = np.arange(0.0, first + (cycles + 2) * PERIOD, 1.0)
    rises = first + 50.0 + PERIOD * np.arange(cycles)
    falls = rises + PERIOD / 2
    pins = np.sort(np.concatenate([rises, falls]))
    slave_in = pins + rx
    out = np.sort(np.concatenate([rises + rise_delay(rises), falls + fall_delay(falls)]))
    out = np.array([edge for edge in out if not any(abs(edge - gone) < 1 for gone in drop)])
    copy_out = np.sort(np.concatenate([rises + rx + 400.0, falls + rx + 410.0]))
    wave = {
        "dqs_p": square(time, pins, low=0.3, high=0.9),
        "dqs_n": square(time, pins, start_high=True, low=0.3, high=0.9),
        "dqs_in": square(time, slave_in),
        "dqs_delayed": square(time, copy_out, start_high=True),
        "dqs_dly": square(time, out),
        "vdd_rx": np.full(time.shape, VDD),
        "vdd_copy": np.full(time.shape, VDD),
        "vdd_out": np.full(time.shape, VDD),
    }
    return time, wave, rises, falls


def window(rises, cycles):
    low = rises[1] - 100.0
    return low, low + cycles * PERIOD


# ---------------------------------------------------------- source_edges ----

def test_source_edges_of_the_bench_window():
    counts = source_edges(SETTLE_NS * 1e3, (SETTLE_NS + WINDOW_NS) * 1e3)
    assert counts == {"rise": round(WINDOW_NS / PERIOD_NS), "fall": round(WINDOW_NS / PERIOD_NS)}
    assert 1e9 / RIPPLE_HZ <= WINDOW_NS < 1e9 / RIPPLE_HZ + PERIOD_NS


def test_run_ends_one_delay_limit_after_the_window():
    # 1 ns start, 10 1/3 periods of settling, 54 periods measured, one period for the last delays
    assert stop_ns() == pytest.approx(1.0 + (10 + 1 / 3 + 54 + 1) * 1.875)
    assert stop_ns() - (SETTLE_NS + WINDOW_NS) == pytest.approx(PERIOD_NS)


def test_source_edges_counts_midpoints():
    first = FIRST_EDGE_NS * 1e3
    counts = source_edges(first, first + 2 * PERIOD)
    assert counts == {"rise": 2, "fall": 2}
    counts = source_edges(first + 60.0, first + 2 * PERIOD)
    assert counts == {"rise": 1, "fall": 2}


# ---------------------------------------------------------- slave_delays ----

def test_slave_delays_known_answer():
    time, wave, rises, _ = slave_waves(lambda t: np.full(t.shape, 800.0), lambda t: np.full(t.shape, 830.0))
    low, high = window(rises, 8)
    result = slave_delays(time, wave, low, high, {"rise": 8, "fall": 8})
    assert result["rise"] == pytest.approx(np.full(8, 800.0), abs=0.05)
    assert result["fall"] == pytest.approx(np.full(8, 830.0), abs=0.05)
    assert result["copy_rise"] == pytest.approx(np.full(8, 400.0), abs=0.05)
    assert result["copy_fall"] == pytest.approx(np.full(8, 410.0), abs=0.05)


def test_slave_delays_follow_the_supply_threshold():
    """DQS_DLY on a supply 0.12 V high crosses its own half supply 1 ps later on a 20 ps ramp."""
    time, wave, rises, _ = slave_waves(lambda t: np.full(t.shape, 800.0), lambda t: np.full(t.shape, 800.0))
    wave["vdd_out"] = np.full(time.shape, VDD + 0.12)
    low, high = window(rises, 8)
    result = slave_delays(time, wave, low, high, {"rise": 8, "fall": 8})
    assert result["rise"] == pytest.approx(np.full(8, 801.0), abs=0.05)
    assert result["fall"] == pytest.approx(np.full(8, 799.0), abs=0.05)


def test_slave_delays_missing_output_edge_fails():
    time, wave, rises, _ = slave_waves(lambda t: np.full(t.shape, 800.0), lambda t: np.full(t.shape, 800.0),
                                       drop=[1000.0 + 50.0 + 4 * PERIOD + 800.0,
                                             1000.0 + 50.0 + 4.5 * PERIOD + 800.0])
    low, high = window(rises, 8)
    with pytest.raises(MeasurementError):
        slave_delays(time, wave, low, high, {"rise": 8, "fall": 8})


def test_slave_delays_short_count_fails():
    time, wave, rises, _ = slave_waves(lambda t: np.full(t.shape, 800.0), lambda t: np.full(t.shape, 800.0))
    low, high = window(rises, 8)
    with pytest.raises(MeasurementError):
        slave_delays(time, wave, low, high, {"rise": 9, "fall": 8})
    with pytest.raises(MeasurementError):
        slave_delays(time, wave, low, high - PERIOD, {"rise": 8, "fall": 8})


def test_slave_delays_missing_node_fails():
    time, wave, rises, _ = slave_waves(lambda t: np.full(t.shape, 800.0), lambda t: np.full(t.shape, 800.0))
    del wave["vdd_out"]
    low, high = window(rises, 8)
    with pytest.raises(MeasurementError):
        slave_delays(time, wave, low, high, {"rise": 8, "fall": 8})


def test_path_delays_empty_and_late_fail():
    with pytest.raises(MeasurementError):
        path_delays([], [100.0], 0.0, 1000.0, 0, PERIOD)
    with pytest.raises(MeasurementError):
        path_delays([100.0, 300.0], [], 0.0, 1000.0, 2, PERIOD)
    with pytest.raises(MeasurementError):
        path_delays([100.0], [100.0 + PERIOD + 5.0], 0.0, 1000.0, 1, PERIOD)


# ---------------------------------------------------------- worst_wander ----

def test_sine_wander_known_answer():
    """A 12 ps sine on the rising delay and 5 ps on the falling one, twelve edges a period.

    The edges land on the peaks, so the sampled peak-to-peak is exact.
    """
    span = 12 * PERIOD
    time, wave, rises, _ = slave_waves(lambda t: 800.0 + 12.0 * np.sin(2 * np.pi * (t - 1050.0) / span),
                                       lambda t: 820.0 + 5.0 * np.cos(2 * np.pi * (t - 1050.0 - PERIOD / 2) / span),
                                       cycles=40)
    low, high = window(rises, 36)
    result = worst_wander(slave_delays(time, wave, low, high, {"rise": 36, "fall": 36}))
    assert result["rise"] == pytest.approx(24.0, abs=0.05)
    assert result["fall"] == pytest.approx(10.0, abs=0.05)
    assert result["worst"] == pytest.approx(24.0, abs=0.05)
    assert result["edge"] == "rise"


def test_worse_edge_in_both_orders():
    small = np.array([800.0, 803.0, 801.0])
    large = np.array([790.0, 810.0, 800.0])
    first = worst_wander({"rise": small, "fall": large})
    second = worst_wander({"rise": large, "fall": small})
    assert first["worst"] == pytest.approx(20.0)
    assert first["edge"] == "fall"
    assert second["worst"] == pytest.approx(20.0)
    assert second["edge"] == "rise"


def test_wander_needs_both_edges_and_samples():
    with pytest.raises(MeasurementError):
        worst_wander({"rise": np.array([800.0, 801.0])})
    with pytest.raises(MeasurementError):
        worst_wander({"rise": np.array([800.0]), "fall": np.array([800.0, 801.0])})
    with pytest.raises(MeasurementError):
        worst_wander({"rise": np.array([800.0, np.nan]), "fall": np.array([800.0, 801.0])})


def test_target_is_a_quarter_period():
    assert TARGET_PS == pytest.approx(468.75)
