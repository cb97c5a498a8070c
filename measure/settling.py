# ----------------------------------------------------------------------------
# settling.py    settling time of a code or delay trajectory
# ----------------------------------------------------------------------------
import numpy as np

from measure.edges import MeasurementError


def _trajectory(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("a trajectory must be a 1-D array of two or more samples")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("trajectory holds a value that is not finite")
    return values


def settle_cycles(values, band, tail=8):
    """Index of the first sample from which the trajectory stays within band of its final value.

    Sample k is the state after k update cycles, so the index is a count of
    update cycles. The final value is the mean of the last tail samples.
    """
    values = _trajectory(values)
    if not np.isfinite(band) or band <= 0:
        raise MeasurementError(f"band must be positive, not {band}")
    if tail < 1 or tail >= values.size:
        raise MeasurementError(f"tail of {tail} samples does not fit a trajectory of {values.size}")

    final = values[-tail:].mean()
    outside = np.abs(values - final) > band
    if np.any(outside[-tail:]):
        raise MeasurementError("the trajectory has not settled by its end")
    if not np.any(outside):
        return 0
    return int(np.nonzero(outside)[0][-1] + 1)


def settle_mismatch_pct(model_cycles, transistor_cycles):
    """Settling-time difference of the model from the transistor loop, in percent."""
    model_cycles = float(model_cycles)
    transistor_cycles = float(transistor_cycles)
    if not (np.isfinite(model_cycles) and np.isfinite(transistor_cycles)):
        raise MeasurementError("settling times must be finite")
    if model_cycles < 0:
        raise MeasurementError(f"model settling time {model_cycles} is negative")
    if transistor_cycles <= 0:
        raise MeasurementError(f"transistor settling time {transistor_cycles} must be positive")
    return 100.0 * abs(model_cycles - transistor_cycles) / transistor_cycles


def from_start(values, start):
    """The trajectory from its first sample at the start code, so that sample 0 is the loaded code."""
    values = _trajectory(values)
    hits = np.nonzero(values == start)[0]
    if hits.size == 0:
        raise MeasurementError(f"the trajectory never shows the start code {start}")
    return values[hits[0]:]
