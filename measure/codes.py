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
