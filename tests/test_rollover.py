# ----------------------------------------------------------------------------
# test_rollover.py    burst delays and the first edge after an idle span
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches.rollover import CYCLES, PERIOD_NS, burst_delays, first_edge_steps
from measure.edges import MeasurementError

PERIOD = PERIOD_NS * 1e3


def burst(rise_delays, fall_delays, inverting, start=1000.0):
    """Input and output waves of one burst, sampled every picosecond."""
    time = np.arange(0.0, start + (CYCLES + 2) * PERIOD)
    rises = start + np.arange(CYCLES) * PERIOD
    falls = rises + PERIOD / 2
    node_in = np.zeros_like(time)
    node_out = np.zeros_like(time)
    for rise, fall, late_rise, late_fall in zip(rises, falls, rises + rise_delays, falls + fall_delays):
        node_in[(time >= rise) & (time < fall)] = 1.2
        node_out[(time >= late_rise) & (time < late_fall)] = 1.2
    if inverting:
        node_out = 1.2 - node_out
    return time, node_in, node_out


def test_first_edge_known_answer():
    rise = np.array([312.0, 300.0, 300.0, 300.0])
    fall = np.array([296.0, 301.0, 301.0, 301.0])
    time, node_in, node_out = burst(rise, fall, inverting=True)
    found = burst_delays(time, node_in, node_out, 0.6, 500.0, time[-1], inverting=True)
    assert found["rise"] == pytest.approx(rise, abs=1.0)
    assert found["fall"] == pytest.approx(fall, abs=1.0)
    assert first_edge_steps(found, {"rise": 6.0, "fall": 2.5}) == pytest.approx(2.0, abs=0.2)
    assert first_edge_steps(found, {"rise": 24.0, "fall": 2.5}) == pytest.approx(2.0, abs=0.2)
    assert first_edge_steps(found, {"rise": 6.0, "fall": 10.0}) == pytest.approx(12.0 / 6.0, abs=0.2)


def test_first_edge_worst_in_both_orders():
    steady = {"rise": np.array([300.0, 300.0, 300.0, 300.0]), "fall": np.array([300.0, 300.0, 300.0, 300.0])}
    early = dict(steady, rise=np.array([291.0, 300.0, 300.0, 300.0]))
    late = dict(steady, fall=np.array([309.0, 300.0, 300.0, 300.0]))
    assert first_edge_steps(early, {"rise": 3.0, "fall": 3.0}) == pytest.approx(3.0)
    assert first_edge_steps(late, {"rise": 3.0, "fall": 3.0}) == pytest.approx(3.0)
    assert first_edge_steps(steady, {"rise": 3.0, "fall": 3.0}) == pytest.approx(0.0)


def test_wrong_polarity_fails():
    rise = np.full(CYCLES, 300.0)
    time, node_in, node_out = burst(rise, rise, inverting=True)
    with pytest.raises(MeasurementError):
        burst_delays(time, node_in, node_out, 0.6, 500.0, time[-1], inverting=False)
    time, node_in, node_out = burst(rise, rise, inverting=False)
    with pytest.raises(MeasurementError):
        burst_delays(time, node_in, node_out, 0.6, 500.0, time[-1], inverting=True)


def test_missing_edges_and_bad_steps_fail():
    rise = np.full(CYCLES, 300.0)
    time, node_in, node_out = burst(rise, rise, inverting=True)
    with pytest.raises(MeasurementError):
        burst_delays(time, node_in, node_out, 0.6, 1000.0 + PERIOD / 4, time[-1], inverting=True)
    found = burst_delays(time, node_in, node_out, 0.6, 500.0, time[-1], inverting=True)
    with pytest.raises(MeasurementError):
        first_edge_steps(found, {"rise": 0.0, "fall": 3.0})
    with pytest.raises(MeasurementError):
        first_edge_steps({"rise": found["rise"][:2], "fall": found["fall"]}, {"rise": 3.0, "fall": 3.0})
