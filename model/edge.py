# ----------------------------------------------------------------------------
# edge.py    master and slave edges cycle by cycle
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from model.table import Code, CopyTable

CK_PER_UPDATE = 8


@dataclass
class Codes:
    """Codes at the dll_ctrl outputs, copy by copy."""

    a: Code
    b: Code
    s: Code


@dataclass
class EdgeModel:
    """Master delay against CK# and the retimed bang-bang decision.

    Every CK cycle the rising CK edge crosses copy A rising and copy B
    falling, and the detector compares MO with the nearest CK# edge, so its
    error wraps every period and a master near 3T/2 holds as one near T/2.
    The decision is retimed on CK#, so dll_ctrl sees the decision of the
    cycle before last at its update edge.
    """

    table: CopyTable
    offset_ps: float
    period_ps: float
    noise_ps: float = 0.0
    seed: int = 1
    retime_cycles: int = 1

    def __post_init__(self):
        if not (np.isfinite(self.period_ps) and self.period_ps > 0):
            raise ValueError(f"period must be positive, not {self.period_ps}")
        if self.noise_ps < 0:
            raise ValueError("detector noise must not be negative")
        self.random = np.random.default_rng(self.seed)
        self.pending = [False] * (self.retime_cycles + 1)

    def master_ps(self, codes):
        """d_A(rise) + d_B(fall) + correction from the master path"""
        return self.table.master_delay(codes.a, codes.b)

    def error_ps(self, codes):
        """Error against the nearest CK# edge, late when positive"""
        half = self.period_ps / 2
        return float((self.master_ps(codes) - half - self.offset_ps + half) % self.period_ps - half)

    def slave_ps(self, codes, edge):
        return self.table.delay(codes.s, edge)

    def ck_cycle(self, codes):
        """One CK cycle at these codes. Returns the retimed decision after it."""
        error = self.error_ps(codes)
        if self.noise_ps > 0:
            error += self.random.normal(0.0, self.noise_ps)
        self.pending = self.pending[1:] + [bool(error > 0)]
        return self.pending[0]

    def update_cycle(self, old, new):
        """The eight CK cycles after an update edge; the new code lands during the first."""
        late = False
        for cycle in range(CK_PER_UPDATE):
            late = self.ck_cycle(old if cycle == 0 else new)
        return late
