# ----------------------------------------------------------------------------
# edges.py    threshold crossings and edge-to-edge delays
# ----------------------------------------------------------------------------
import numpy as np


class MeasurementError(ValueError):
    pass


def crossings(time, value, level, direction):
    """Times where value crosses level, linearly interpolated.

    direction is "rise" or "fall".
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")

    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"direction must be rise or fall, not {direction!r}")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def delays(start_times, end_times):
    """Delay from each start edge to the first end edge after it."""
    start_times = np.asarray(start_times, dtype=float)
    end_times = np.asarray(end_times, dtype=float)
    if start_times.size == 0 or end_times.size == 0:
        raise MeasurementError("no edges to pair")
    position = np.searchsorted(end_times, start_times, side="right")
    valid = position < end_times.size
    if not np.any(valid):
        raise MeasurementError("no end edge follows any start edge")
    result = np.full(start_times.shape, np.nan)
    result[valid] = end_times[position[valid]] - start_times[valid]
    return result


def window_delays(start_times, end_times, windows, limit, least=2):
    """Mean delay from the start edges inside each (low, high) window to the first end edge after each.

    A window with fewer than least start edges, an unpaired edge, or a delay
    that is not positive or reaches limit raises.
    """
    start_times = np.asarray(start_times, dtype=float)
    end_times = np.asarray(end_times, dtype=float)
    result = []
    for low, high in windows:
        inside = start_times[(start_times >= low) & (start_times < high)]
        if inside.size < least:
            raise MeasurementError(f"{inside.size} start edges between {low:g} and {high:g}, expected {least} or more")
        delay = delays(inside, end_times)
        if np.any(np.isnan(delay)):
            raise MeasurementError(f"a start edge between {low:g} and {high:g} has no end edge")
        if np.any(delay <= 0) or np.any(delay >= limit):
            raise MeasurementError(f"a delay between {low:g} and {high:g} lies outside 0 to {limit:g}")
        result.append(float(delay.mean()))
    return np.array(result)
