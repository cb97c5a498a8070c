# ----------------------------------------------------------------------------
# codes.py    delay-line codes read from logic nodes
# ----------------------------------------------------------------------------
import numpy as np

from measure.edges import MeasurementError


def logic_levels(time, value, instants, vdd, margin=0.2):
    """Logic level of a node at each instant; a level within margin x vdd of mid-rail fails."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("sampling instants lie outside the waveform")
    level = np.interp(instants, time, value)
    if np.any(np.abs(level - vdd / 2) < margin * vdd):
        raise MeasurementError("a node is near mid-rail at a sampling instant")
    return level > vdd / 2


def coarse_codes(select):
    """Coarse code per row of one-hot select bits (rows are samples, bit 0 first)."""
    select = np.asarray(select, dtype=bool)
    if select.ndim != 2 or select.shape[1] != 16:
        raise MeasurementError("select bits must be an array of 16 columns")
    if np.any(select.sum(axis=1) != 1):
        raise MeasurementError("a select word is not one-hot")
    return np.argmax(select, axis=1)


def fine_codes(fine):
    """Fine code per row of thermometer bits, fine[k] = (k < code)."""
    fine = np.asarray(fine, dtype=bool)
    if fine.ndim != 2 or fine.shape[1] != 20:
        raise MeasurementError("fine bits must be an array of 20 columns")
    code = fine.sum(axis=1)
    expected = np.arange(20)[None, :] < code[:, None]
    if np.any(fine != expected):
        raise MeasurementError("a fine word is not a thermometer code")
    return code


def positions(select, fine):
    """Code in fine steps, 16 to a coarse step, as the model's trajectory gives it."""
    return 16 * coarse_codes(select) + fine_codes(fine)


def late_fraction(time, value, windows, vdd, samples=8, margin=0.2):
    """Share of samples in each (low, high) window at which a logic node is high."""
    shares = []
    for low, high in windows:
        if not low < high:
            raise MeasurementError(f"window {low:g} to {high:g} is empty")
        instants = np.linspace(low, high, samples)
        shares.append(float(np.mean(logic_levels(time, value, instants, vdd, margin))))
    return np.array(shares)


def lowest_late(positions, late):
    """Lowest position that reads late with every position above it late too and the one below early.

    positions must rise in steps of one. A reading that stays early or late
    over the whole span, or that turns back, raises, because the lock code
    then lies outside the span or the detector reads noise.
    """
    positions = np.asarray(positions)
    late = np.asarray(late)
    if positions.ndim != 1 or positions.shape != late.shape or positions.size < 2:
        raise MeasurementError("positions and readings must be equal 1-D arrays of two or more")
    if late.dtype != bool:
        raise MeasurementError("readings must be boolean")
    if np.any(np.diff(positions) != 1):
        raise MeasurementError("positions must rise in steps of one")
    if late.all():
        raise MeasurementError(f"every position from {positions[0]} reads late")
    if not late.any():
        raise MeasurementError(f"no position up to {positions[-1]} reads late")
    first = int(np.argmax(late))
    if not late[first:].all():
        raise MeasurementError(f"readings turn back above position {positions[first]}")
    return int(positions[first])
