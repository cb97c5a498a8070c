# ----------------------------------------------------------------------------
# lane.py    reference lane code rule for the RTL and the lanes bench
# ----------------------------------------------------------------------------
from dataclasses import dataclass

COARSE_TOP  = 15
FINE_TOP    = 19
OFFSET_MIN  = -32
OFFSET_MAX  = 31

# Coarse step in half fine steps that dll_ctrl sends before any trim reading
STEP_RESET  = 32

# Readings of the coarse step that a lane accepts, in half fine steps
STEP_MIN    = 20
STEP_MAX    = 44


@dataclass(frozen=True)
class LaneCode:
    coarse: int
    fine: int
    clamp: bool


def lane_code(coarse, fine, offset, step_half):
    """Lane code for a slave code, a signed offset in fine steps and R in half fine steps.

    The slave's coarse code is kept while fine + offset stays within 0 to 19.
    Otherwise whole coarse steps of R are moved until the fine code is back
    within 0 to 19, and the fine code is the remainder rounded down to a
    whole step. Past either end of the coarse range the lane clamps.

    With R above 20 fine steps (step_half of 41 or more) no whole number of
    moves may land within 0 to 19. The coarse code of the last move is then
    kept at fine 19, as lane_ctrl does.
    """
    if not 0 <= coarse <= COARSE_TOP or not 0 <= fine <= FINE_TOP:
        raise ValueError(f"slave code {coarse}/{fine} is out of range")
    if not OFFSET_MIN <= offset <= OFFSET_MAX:
        raise ValueError(f"offset {offset} is out of range")
    if not STEP_MIN <= step_half <= STEP_MAX:
        raise ValueError(f"coarse step of {step_half} half steps is out of range")

    # Position within the kept coarse step, in half fine steps
    position = 2 * (fine + offset)
    moves = 0
    while position > 2 * FINE_TOP + 1:
        position -= step_half
        moves += 1
    while position < 0:
        position += step_half
        moves -= 1

    target = coarse + moves
    if target < 0:
        return LaneCode(0, 0, True)
    if target > COARSE_TOP:
        return LaneCode(COARSE_TOP, FINE_TOP, True)
    return LaneCode(target, min(position // 2, FINE_TOP), False)


def sweep(coarse, fine, step_half, offsets=range(OFFSET_MIN, OFFSET_MAX + 1)):
    """Lane codes over a range of offsets at one slave code."""
    return {offset: lane_code(coarse, fine, offset, step_half) for offset in offsets}
