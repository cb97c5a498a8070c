# ----------------------------------------------------------------------------
# trajectory.py    codes and delays at every update edge
# ----------------------------------------------------------------------------
import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from measure.settling import settle_cycles

SERIES = (
    "coarse_a", "fine_a", "coarse_b", "fine_b", "trim_m",
    "coarse_s", "fine_s", "trim_s",
    "late", "lock", "lol", "trim_fail",
    "master_ps", "slave_rise_ps", "slave_fall_ps", "ck_period_ps",
)

# Sequencer state from STATUS, kept where the run could read it
OPTIONAL = ("state",)


@dataclass
class Trajectory:
    """Sample k is the state after k update edges from the start code (or from reset)."""

    period_ps: float
    offset_ps: float
    corner: str
    series: dict = field(default_factory=lambda: {name: [] for name in SERIES})

    def append(self, **values):
        extra = set(values) - set(SERIES)
        if not set(SERIES) <= set(values) or not extra <= set(OPTIONAL):
            raise KeyError(f"a sample needs exactly {SERIES}, and may add {OPTIONAL}")
        if extra and len(self) and not extra <= set(self.series):
            raise KeyError(f"{sorted(extra)} missing from the earlier samples")
        for name, value in values.items():
            self.series.setdefault(name, []).append(value)

    def __len__(self):
        return len(self.series["master_ps"])

    def __getattr__(self, name):
        series = self.__dict__.get("series", {})
        if name in series:
            return np.asarray(series[name])
        raise AttributeError(name)

    # ------------------------------------------------------------- figures --

    @property
    def position(self):
        """Master code of copy A in fine steps (16 to a coarse step)."""
        return 16 * self.coarse_a + self.fine_a

    @property
    def update_ns(self):
        return 8 * self.period_ps / 1000

    def settle_cycles(self, band=1.0, tail=8):
        """Update cycles until the master code stays within band fine steps of its final value."""
        return settle_cycles(self.position, band, tail)

    def lock_cycles(self):
        """Update cycles until lock is first asserted, or None."""
        raised = np.nonzero(self.lock)[0]
        return int(raised[0]) if raised.size else None

    # ----------------------------------------------------------- storage ----

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self)))

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            trajectory = cls(data["period_ps"], data["offset_ps"], data["corner"])
            complete = set(SERIES) <= set(data["series"]) <= set(SERIES) | set(OPTIONAL)
        except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
            raise ValueError(f"cannot read a trajectory from {path}: {error}") from error
        if not complete:
            raise ValueError(f"{path} does not hold a full trajectory")
        trajectory.series = data["series"]
        return trajectory
