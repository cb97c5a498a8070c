# ----------------------------------------------------------------------------
# tracking.py    reference tracking rules for checking the RTL
# ----------------------------------------------------------------------------
from model.table import Code

FINE_TOP = 19
COARSE_TOP = 15
ENTRY_UP = 4
ENTRY_DOWN = 15


class Tracker:
    """Majority vote and rollover of the tracking state, one call per update edge."""

    def __init__(self, code):
        self.code = code
        self.late = 0
        self.early = 0
        self.votes = 0

    def step(self, pd_late):
        self.late += int(pd_late)
        self.early += int(not pd_late)
        self.votes += 1
        if self.early == 3:
            self.code = self._up(self.code)
        elif self.late == 3:
            self.code = self._down(self.code)
        if self.early == 3 or self.late == 3 or self.votes == 4:
            self.late = self.early = self.votes = 0
        return self.code

    @staticmethod
    def _up(code):
        if code.fine < FINE_TOP:
            return Code(code.coarse, code.fine + 1, code.trim)
        if code.coarse < COARSE_TOP:
            return Code(code.coarse + 1, ENTRY_UP, code.trim)
        return code

    @staticmethod
    def _down(code):
        if code.fine > 0:
            return Code(code.coarse, code.fine - 1, code.trim)
        if code.coarse > 0:
            return Code(code.coarse - 1, ENTRY_DOWN, code.trim)
        return code


def dither_pair(start, late, moves=4 * 16 * 20):
    """The two codes, lower position first, that a noise-free tracking loop alternates between.

    The walk starts at start and moves one fine step per decision, down where
    late(code) holds and up elsewhere, with the rollover entries of Tracker.
    A walk that pins at an end of the range, or finds no pair within moves,
    raises.
    """
    previous, code = None, start
    for _ in range(moves):
        following = Tracker._down(code) if late(code) else Tracker._up(code)
        if following == code:
            raise ValueError(f"tracking pins at {code} from {start}")
        if following == previous:
            return tuple(sorted((code, following), key=lambda entry: entry.position))
        previous, code = code, following
    raise ValueError(f"tracking from {start} found no dither pair within {moves} moves")
