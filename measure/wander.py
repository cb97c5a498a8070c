# ----------------------------------------------------------------------------
# wander.py    peak-to-peak slave delay while locked
# ----------------------------------------------------------------------------
import numpy as np

from measure.edges import MeasurementError


def wander_pp(delay, locked):
    """Peak-to-peak of delay over the samples where locked is true."""
    delay = np.asarray(delay, dtype=float)
    locked = np.asarray(locked)
    if delay.ndim != 1 or delay.shape != locked.shape:
        raise MeasurementError("delay and locked must be 1-D arrays of equal length")
    if locked.dtype != bool:
        raise MeasurementError("locked must be a boolean array")
    held = delay[locked]
    if held.size < 2:
        raise MeasurementError("fewer than two delay samples while locked")
    if not np.all(np.isfinite(held)):
        raise MeasurementError("a locked delay sample is not finite")
    return float(held.max() - held.min())


def worst_wander_pp(rise, rise_locked, fall, fall_locked):
    """Larger of the rising-edge and falling-edge wander."""
    return max(wander_pp(rise, rise_locked), wander_pp(fall, fall_locked))
