# ----------------------------------------------------------------------------
# line_figures.py    delay-line figures from stepped-code transients
# ----------------------------------------------------------------------------
import numpy as np

from measure.edges import MeasurementError, crossings

FINE_SPAN = 16


# ---------------------------------------------------------------- delays ----

def _one(times, low, high, what):
    inside = times[(times >= low) & (times < high)]
    if inside.size != 1:
        raise MeasurementError(f"{what}: {inside.size} edges between {low:g} and {high:g}, expected 1")
    return float(inside[0])


def slot_delays(time, node_in, node_out, level, windows, *, inverting):
    """Delay of one input pulse in each window, keyed by the input edge.

    windows holds (start, end) pairs. Each window must contain exactly one
    rising and one falling edge on both nodes, the input rising first. An
    inverting path answers the rising input with the falling output, so its
    output pulse is a low one; a non-inverting path keeps the edge. A missing,
    extra or reordered edge raises, so a runt, an output of the wrong
    polarity or a code change with an edge in flight cannot pass as a delay.
    """
    edges = {
        (node, direction): crossings(time, wave, level, direction)
        for node, wave in (("in", node_in), ("out", node_out))
        for direction in ("rise", "fall")
    }
    answer = {"rise": "fall", "fall": "rise"} if inverting else {"rise": "rise", "fall": "fall"}
    rise, fall = [], []
    for start, end in windows:
        in_rise = _one(edges["in", "rise"], start, end, "input rise")
        in_fall = _one(edges["in", "fall"], start, end, "input fall")
        out_first = _one(edges["out", answer["rise"]], start, end, f"output {answer['rise']}")
        out_second = _one(edges["out", answer["fall"]], start, end, f"output {answer['fall']}")
        if not in_rise < in_fall:
            raise MeasurementError(f"input falls before it rises in window {start:g}")
        if not out_first < out_second:
            raise MeasurementError(f"output pulse has the wrong polarity in window {start:g}")
        if out_first <= in_rise or out_second <= in_fall:
            raise MeasurementError(f"output edge leads its input edge in window {start:g}")
        rise.append(out_first - in_rise)
        fall.append(out_second - in_fall)
    return np.array(rise), np.array(fall)


def _series(values, name, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"{name} must be a 1-D array of two or more delays")
    if size is not None and values.size != size:
        raise MeasurementError(f"{name} holds {values.size} delays, expected {size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return values


# ---------------------------------------------------------------- coarse ----

def coarse_steps(rise, fall):
    """Every coarse step of both edges, rising steps first."""
    rise = _series(rise, "coarse rise")
    fall = _series(fall, "coarse fall", rise.size)
    return np.concatenate([np.diff(rise), np.diff(fall)])


def range_figures(coarse_rise, coarse_fall, top_rise, top_fall):
    """Delay at code 0 (worst edge) and at the top code (least edge)."""
    coarse_rise = _series(coarse_rise, "coarse rise")
    coarse_fall = _series(coarse_fall, "coarse fall", coarse_rise.size)
    return {
        "delay_min": max(coarse_rise[0], coarse_fall[0]),
        "delay_max": min(float(top_rise), float(top_fall)),
    }


# ------------------------------------------------------------------ fine ----

def fine_ratio(fine, coarse):
    """Sixteen fine steps over the mean coarse step of the same edge."""
    fine = _series(fine, "fine delays")
    coarse = _series(coarse, "coarse delays")
    if fine.size <= FINE_SPAN:
        raise MeasurementError(f"fine delays stop before code {FINE_SPAN}")
    step = (coarse[-1] - coarse[0]) / (coarse.size - 1)
    if step <= 0:
        raise MeasurementError("coarse delay does not grow with code")
    return float((fine[FINE_SPAN] - fine[0]) / step)


def pick_trim(ratios):
    """The trim whose ratio lies nearest 1, as the trim search would keep it."""
    if not ratios:
        raise MeasurementError("no trim ratios")
    for trim, ratio in ratios.items():
        if not np.isfinite(ratio):
            raise MeasurementError(f"ratio of trim {trim} is not finite")
    return min(sorted(ratios), key=lambda trim: abs(ratios[trim] - 1.0))


def fine_dnl(fine):
    """Largest step of a fine sweep away from its mean step, in mean steps."""
    fine = _series(fine, "fine delays")
    steps = np.diff(fine)
    lsb = (fine[-1] - fine[0]) / steps.size
    if lsb <= 0:
        raise MeasurementError("fine delay does not grow with code")
    return float(np.max(np.abs(steps / lsb - 1.0)))


def fine_step_max(fine):
    """Largest single step of a fine sweep (ps)."""
    fine = _series(fine, "fine delays")
    return float(np.max(np.diff(fine)))


def rise_fall_max(rise, fall):
    """Largest |rising-input delay - falling-input delay| over matching codes (ps)."""
    rise = _series(rise, "rising delays")
    fall = _series(fall, "falling delays", rise.size)
    return float(np.max(np.abs(rise - fall)))


def lock_position(coarse_rise, coarse_fall, quarter):
    """Lock above code 0, in fine steps of a sixteenth of the mean coarse step.

    The loop sets the mean of a copy's rising and falling delay to the
    quarter period, so the position counts from the mean code-0 delay.
    """
    coarse_rise = _series(coarse_rise, "coarse rise")
    coarse_fall = _series(coarse_fall, "coarse fall", coarse_rise.size)
    mean = (coarse_rise + coarse_fall) / 2
    step = (mean[-1] - mean[0]) / (mean.size - 1)
    if step <= 0:
        raise MeasurementError("coarse delay does not grow with code")
    return float((quarter - mean[0]) / (step / FINE_SPAN))


def lock_code(coarse, fine, target, top_fine=19):
    """Coarse and fine code whose delay is nearest target, searched as the loop does.

    The coarse code is the highest one at or below target, and fine
    increments measured at one coarse code are taken to hold at every one.
    """
    coarse = _series(coarse, "coarse delays")
    fine = _series(fine, "fine delays")
    if fine.size <= top_fine:
        raise MeasurementError(f"fine delays stop before code {top_fine}")
    below = np.nonzero(coarse <= target)[0]
    if below.size == 0:
        raise MeasurementError(f"code 0 delay {coarse[0]:g} is above the target {target:g}")
    code = int(below[-1])
    reach = coarse[code] + fine[: top_fine + 1] - fine[0]
    return code, int(np.argmin(np.abs(reach - target)))


# ---------------------------------------------------------------- quarter ----

def slave_error(master_rise, slave_rise, slave_fall):
    """Slave error on each edge against half the master's rising delay.

    The master locks its rising delay to half a period, so half of it is
    the quarter period that both slave edges must meet.
    """
    master_rise = float(master_rise)
    if not np.isfinite(master_rise) or master_rise <= 0:
        raise MeasurementError("master delay must be positive")
    half = master_rise / 2
    return {"rise": abs(float(slave_rise) - half), "fall": abs(float(slave_fall) - half)}


# -------------------------------------------------------------- rollover ----

def pulses(time, wave, level):
    """High pulses of a wave as (rise, fall) rows; a wave that starts or ends high fails."""
    rise = crossings(time, wave, level, "rise")
    fall = crossings(time, wave, level, "fall")
    if rise.size != fall.size or (rise.size and np.any(fall <= rise)):
        raise MeasurementError("wave does not start and end low, or its edges do not alternate")
    return np.stack([rise, fall], axis=1)


def runt_count(expected, found, min_width):
    """Missing or extra pulses, plus high or low times narrower than min_width."""
    found = np.asarray(found, dtype=float).reshape(-1, 2)
    highs = found[:, 1] - found[:, 0]
    lows = found[1:, 0] - found[:-1, 1]
    narrow = int(np.sum(highs < min_width) + np.sum(lows < min_width))
    return abs(int(expected) - len(found)) + narrow
