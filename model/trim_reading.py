# ----------------------------------------------------------------------------
# trim_reading.py    coarse step R that dll_ctrl's trim sends the lanes
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

from model.lane import STEP_MAX, STEP_MIN

COARSE_TOP    = 15
FINE_TOP      = 19
SUM_TOP       = 38
READING_TOP   = 63

# Fine code of copy A one coarse step up or down (dll_ctrl.sv)
A_UP_OFFSET   = 25
A_DOWN_OFFSET = 7


@dataclass(frozen=True)
class Split:
    """Copy A one coarse step up or down at fine_a, and copy B's search result."""

    up: bool
    fine_a: int
    fine_b: int
    estimate: int

    @property
    def reading(self):
        """A search of copy B that ends at 0 or 19 bounds R and reads nothing."""
        return 0 < self.fine_b < FINE_TOP


@dataclass(frozen=True)
class TrimReading:
    sum: int
    first: Split
    second: Split | None
    step_half: int


def split_fine(total, up):
    return max(total - A_UP_OFFSET, 0) if up else min(total + A_DOWN_OFFSET, FINE_TOP)


def copy_codes(coarse):
    """Codes of one copy that trim_reading can ask for: copy A's on the rising edge, copy B's on the falling."""
    if not 0 <= coarse <= COARSE_TOP:
        raise ValueError(f"coarse code {coarse} is out of range")
    rise = {(coarse, fine) for fine in range(FINE_TOP + 1)}
    for up, neighbour in ((True, coarse + 1), (False, coarse - 1)):
        if 0 <= neighbour <= COARSE_TOP:
            rise |= {(neighbour, split_fine(total, up)) for total in range(SUM_TOP)}
    fall = {(coarse, fine) for fine in range(FINE_TOP + 1)}
    return {"rise": sorted(rise), "fall": sorted(fall)}


def _search(early, bits, top):
    # Successive approximation as the RTL runs it: a trial above top is late
    value = 0
    for bit in reversed(range(bits)):
        trial = value | 1 << bit
        if trial <= top and early(trial):
            value = trial
    return value


def trim_reading(master_delay, half_period_ps, coarse):
    """Readings of R and step_half at the kept trim setting, as dll_ctrl computes them.

    master_delay((coarse_a, fine_a), (coarse_b, fine_b)) is the master delay
    in ps, copy A carrying the rising edge and copy B the falling one. The
    detector reads late when the master delay exceeds half_period_ps. coarse
    is the code that the coarse search found, so both copies at fine 0 must
    read early there, and the sum must not pin at 38.
    """
    if not 0 <= coarse <= COARSE_TOP:
        raise ValueError(f"coarse code {coarse} is out of range")
    if not (math.isfinite(half_period_ps) and half_period_ps > 0):
        raise ValueError(f"half period must be positive, not {half_period_ps}")

    def early(code_a, code_b):
        delay = float(master_delay(code_a, code_b))
        if not (math.isfinite(delay) and delay > 0):
            raise ValueError(f"master delay at {code_a}, {code_b} is {delay!r}")
        return delay <= half_period_ps

    # Range of the sum at this coarse code
    if not early((coarse, 0), (coarse, 0)):
        raise ValueError(f"half period {half_period_ps} ps lies below the master delay at coarse {coarse}, fine 0")
    if early((coarse, FINE_TOP), (coarse, FINE_TOP)):
        raise ValueError(f"half period {half_period_ps} ps lies above the master delay at coarse {coarse}, fine 19")

    # Master sum h, copy A at ceil(h/2) and copy B at floor(h/2)
    total = _search(lambda h: early((coarse, (h + 1) // 2), (coarse, h // 2)), 6, SUM_TOP)

    def split(up):
        fine_a = split_fine(total, up)
        code_a = (coarse + 1 if up else coarse - 1, fine_a)
        fine_b = _search(lambda x: early(code_a, (coarse, x)), 5, FINE_TOP)
        # A pinned search gives the same figure as the bound's neighbour
        estimate = total - fine_a - fine_b if up else fine_a + fine_b - total
        return Split(up, fine_a, fine_b, estimate)

    # First split: down from h of 19 or less, up above it or at coarse 0
    up = coarse != COARSE_TOP and (coarse == 0 or total > FINE_TOP)
    first = split(up)
    kept = min(max(first.estimate, 0), READING_TOP)

    # Second split only where copy B is expected to land within 0 to 19
    second = None
    opposite_fine = split_fine(total, not up)
    expected_b = total + kept - opposite_fine if up else total - kept - opposite_fine
    if first.reading and (coarse != 0 if up else coarse != COARSE_TOP) and 0 <= expected_b <= FINE_TOP:
        second = split(not up)

    if second is not None and second.reading:
        half_steps = kept + min(max(second.estimate, 0), READING_TOP)
    else:
        half_steps = 2 * kept
    return TrimReading(total, first, second, min(max(half_steps, STEP_MIN), STEP_MAX))
