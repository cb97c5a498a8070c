# ----------------------------------------------------------------------------
# quarter.py    slave delay error from a quarter period
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from measure.edges import MeasurementError, delays


@dataclass
class QuarterError:
    period: float
    rise_delay: np.ndarray
    fall_delay: np.ndarray

    @property
    def rise_error(self):
        return float(np.max(np.abs(self.rise_delay - self.period / 4)))

    @property
    def fall_error(self):
        return float(np.max(np.abs(self.fall_delay - self.period / 4)))

    @property
    def worst(self):
        return max(self.rise_error, self.fall_error)


def clock_period(ck_rise, spread=0.02):
    """Median CK period from its rising edges; irregular edges fail."""
    ck_rise = np.asarray(ck_rise, dtype=float)
    if ck_rise.ndim != 1 or ck_rise.size < 3:
        raise MeasurementError("CK needs three or more rising edges")
    if not np.all(np.isfinite(ck_rise)):
        raise MeasurementError("a CK edge time is not finite")
    steps = np.diff(ck_rise)
    period = float(np.median(steps))
    if period <= 0 or np.any(np.abs(steps - period) > spread * period):
        raise MeasurementError("CK edges are not evenly spaced")
    return period


def _edge_delays(start, end, window, period, name):
    start = np.asarray(start, dtype=float)
    end = np.asarray(end, dtype=float)
    if start.ndim != 1 or end.ndim != 1:
        raise MeasurementError(f"{name} edge times must be 1-D arrays")
    start = start[(start >= window[0]) & (start <= window[1])]
    if start.size == 0:
        raise MeasurementError(f"no {name} strobe edge to measure")
    if end.size == 0:
        raise MeasurementError(f"no delayed {name} edge")
    result = delays(start, end)
    if np.any(np.isnan(result)):
        missing = start[np.isnan(result)][0]
        raise MeasurementError(f"{name} strobe edge at {missing:g} has no delayed edge")

    # A delay past half a period means the delayed edge of this input edge is missing
    if np.any(result > period / 2):
        late = start[result > period / 2][0]
        raise MeasurementError(f"{name} strobe edge at {late:g} pairs with an edge over T/2 later")
    return result


def quarter_error(ck_rise, strobe_rise, strobe_fall, delayed_rise, delayed_fall,
                  after=-np.inf, before=np.inf, inverting=False):
    """Slave delay of every strobe edge between after and before, against a quarter of the CK period.

    Results are in the unit of the edge times. With inverting set, a rising
    strobe edge is paired with a falling delayed edge.
    """
    if not after < before:
        raise MeasurementError("the measurement window is empty")
    period = clock_period(ck_rise)
    if inverting:
        delayed_rise, delayed_fall = delayed_fall, delayed_rise
    return QuarterError(
        period=period,
        rise_delay=_edge_delays(strobe_rise, delayed_rise, (after, before), period, "rising"),
        fall_delay=_edge_delays(strobe_fall, delayed_fall, (after, before), period, "falling"),
    )
