# ----------------------------------------------------------------------------
# table.py    copy delay table from the line bench
# ----------------------------------------------------------------------------
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COARSE_CODES = 16
FINE_CODES = 20
FINE_ROW = 21
TOP_POSITION = 16 * (COARSE_CODES - 1) + FINE_CODES - 1
TRIMS = ("00", "01", "10", "11")
EDGES = ("rise", "fall")


class TableError(ValueError):
    pass


class MissingTrim(TableError):
    """A code asked for a trim that the table does not hold."""

    def __init__(self, trim):
        super().__init__(f"copy table has no trim {trim}")
        self.trim = trim


@dataclass(frozen=True)
class Code:
    coarse: int
    fine: int
    trim: int

    def __post_init__(self):
        if not (0 <= self.coarse < COARSE_CODES and 0 <= self.fine < FINE_CODES and 0 <= self.trim < 4):
            raise TableError(f"code {self} is out of range")

    @property
    def trim_key(self):
        return f"{self.trim:02b}"

    @property
    def position(self):
        """Code in fine steps, taking one coarse step as 16 fine steps."""
        return 16 * self.coarse + self.fine

    @classmethod
    def at_position(cls, position, trim):
        """The code at a fine-step position, with its fine part kept off both ends."""
        coarse = min(max((position - 2) // 16, 0), COARSE_CODES - 1)
        return cls(coarse, position - 16 * coarse, trim)

    @classmethod
    def from_above(cls, position, trim):
        """The code at a fine-step position as tracking reaches it moving down.

        A move down from fine 0 enters the coarse code below at fine 15, so
        the fine part stays within 0 to 15, except on the top coarse code.
        """
        coarse = min(max(position // 16, 0), COARSE_CODES - 1)
        return cls(coarse, position - 16 * coarse, trim)


def _row(values, length, where):
    row = np.asarray(values, dtype=float)
    if row.shape != (length,):
        raise TableError(f"{where} must hold {length} delays")
    if not np.all(np.isfinite(row)) or np.any(row < 0):
        raise TableError(f"{where} holds a negative or non-finite delay")
    return row


class CopyTable:
    """Delay of one copy against its code, as copy_table() writes it (ps).

    Rise and fall are keyed by the input edge of the copy. Each copy inverts,
    so a master edge crosses copy A rising and copy B falling. An optional
    "master" entry holds the master delay measured on the master path, both
    copies at the code that tracking reaches from above at each position,
    and corrects the sum of the two copy delays.
    """

    def __init__(self, data):
        if not isinstance(data, dict):
            raise TableError("a copy table is a mapping")
        for key in ("corner", "coarse", "fine"):
            if key not in data:
                raise TableError(f"copy table has no {key!r} entry")
        self.corner = str(data["corner"])
        self.coarse = {}
        self.fine = {}
        self.fine_coarse = {}

        # Coarse and fine rows of each trim; the reduced line bench runs two
        # trims, so a missing trim fails only when a code asks for it.
        if set(data["coarse"]) != set(data["fine"]) or not set(data["coarse"]) <= set(TRIMS):
            raise TableError(f"coarse trims {sorted(data['coarse'])} and fine trims {sorted(data['fine'])} differ")
        self.trims = tuple(trim for trim in TRIMS if trim in data["coarse"])
        if not self.trims:
            raise TableError("copy table holds no trim")
        for trim in self.trims:
            fine = data["fine"][trim]
            if "coarse" not in fine:
                raise TableError(f"fine entry of trim {trim} names no coarse code")
            self.fine_coarse[trim] = int(fine["coarse"])
            for edge in EDGES:
                self.coarse[trim, edge] = _row(data["coarse"][trim].get(edge), COARSE_CODES, f"coarse {trim} {edge}")
                self.fine[trim, edge] = _row(fine.get(edge), FINE_ROW, f"fine {trim} {edge}")

        # Master path measurements
        self.master = {}
        self.correction = {}
        master = data.get("master", {})
        if not isinstance(master, dict):
            raise TableError("the master entry is a mapping of trims")
        for trim, entry in master.items():
            if trim not in self.trims:
                raise TableError(f"master entry of trim {trim!r}, which the copy table does not hold")
            if not isinstance(entry, dict) or "positions" not in entry or "delay" not in entry:
                raise TableError(f"master entry of trim {trim} needs positions and delay")
            positions = np.asarray(entry["positions"], dtype=float)
            if positions.ndim != 1 or positions.size < 1:
                raise TableError(f"master entry of trim {trim} holds no position")
            if not np.all(np.isfinite(positions)) or np.any(positions != np.round(positions)):
                raise TableError(f"master positions of trim {trim} must be whole fine steps")
            if positions.min() < 0 or positions.max() > TOP_POSITION or np.any(np.diff(positions) <= 0):
                raise TableError(f"master positions of trim {trim} must rise within 0 to {TOP_POSITION}")
            delay = _row(entry["delay"], positions.size, f"master delay of trim {trim}")
            self.master[trim] = (positions, delay)
            copies = [self.copy_sum(Code.from_above(int(position), int(trim, 2))) for position in positions]
            self.correction[trim] = (positions, delay - np.asarray(copies))

    @property
    def data(self):
        """Plain mapping in the copy_table() format, ready for JSON."""
        return {
            "corner": self.corner,
            "coarse": {trim: {edge: self.coarse[trim, edge].tolist() for edge in EDGES} for trim in self.trims},
            "fine": {trim: {"coarse": self.fine_coarse[trim],
                            **{edge: self.fine[trim, edge].tolist() for edge in EDGES}} for trim in self.trims},
        } | ({"master": {trim: {"positions": [int(p) for p in positions], "delay": delay.tolist()}
                          for trim, (positions, delay) in self.master.items()}} if self.master else {})

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            return cls(json.loads(path.read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise TableError(f"cannot read copy table {path}: {error}") from error

    def delay(self, code, edge="rise"):
        """delay(c, f, trim, edge) = coarse[c] + fine[f] - fine[0]"""
        if edge not in EDGES:
            raise TableError(f"edge must be rise or fall, not {edge!r}")
        key = (code.trim_key, edge)
        if code.trim_key not in self.trims:
            raise MissingTrim(code.trim_key)
        return float(self.coarse[key][code.coarse] + self.fine[key][code.fine] - self.fine[key][0])

    def copy_sum(self, code_a, code_b=None):
        """d_A(rise) + d_B(fall), the master delay from the copy rows alone."""
        return self.delay(code_a, "rise") + self.delay(code_a if code_b is None else code_b, "fall")

    def master_correction(self, code_a, code_b):
        """Master path less the copy sum, at the mean position of A and B, held beyond the ends."""
        if code_a.trim != code_b.trim:
            raise TableError(f"master copies on trims {code_a.trim_key} and {code_b.trim_key}")
        if code_a.trim_key not in self.correction:
            return 0.0
        positions, correction = self.correction[code_a.trim_key]
        return float(np.interp((code_a.position + code_b.position) / 2, positions, correction))

    def master_delay(self, code_a, code_b):
        """Master delay d_A(rise) + d_B(fall) + correction (ps)."""
        return self.copy_sum(code_a, code_b) + self.master_correction(code_a, code_b)

    def _rows(self, rows, trim, edge):
        if f"{trim:02b}" not in self.trims:
            raise MissingTrim(f"{trim:02b}")
        return rows[f"{trim:02b}", edge]

    def fine_step(self, trim, edge="rise"):
        """Mean fine step over the 16 steps that make up one coarse step (ps)."""
        row = self._rows(self.fine, trim, edge)
        return float((row[17] - row[1]) / 16)

    def coarse_step(self, trim, edge="rise"):
        """Mean coarse step over the line (ps)."""
        row = self._rows(self.coarse, trim, edge)
        return float((row[-1] - row[0]) / (COARSE_CODES - 1))

    def lock_code(self, half_period_ps, offset_ps=0.0, trim=1):
        """Lowest code, as tracking reaches it from above, whose master delay with both copies at it reads late."""
        target = half_period_ps + offset_ps
        for position in range(TOP_POSITION + 1):
            code = Code.from_above(position, trim)
            if self.master_delay(code, code) > target:
                return code
        raise TableError(f"no code reaches a master delay of {target:.1f} ps")

    def nearest_trim(self):
        """The trim whose 16 fine steps, both edges averaged, come nearest one coarse step."""
        present = [int(trim, 2) for trim in self.trims]
        ratios = [sum(16 * self.fine_step(trim, edge) / self.coarse_step(trim, edge) for edge in EDGES) / 2
                  for trim in present]
        return present[int(np.argmin(np.abs(np.asarray(ratios) - 1.0)))]


def scaled_fine(data, factor):
    """A copy of table data with every fine step scaled, for trims that cannot succeed."""
    if not (np.isfinite(factor) and factor > 0):
        raise TableError(f"scale factor must be positive, not {factor}")
    # A master path measurement belongs to the unscaled copies, so it is dropped
    result = CopyTable(data).data
    result.pop("master", None)
    for fine in result["fine"].values():
        for edge in EDGES:
            row = fine[edge]
            fine[edge] = [row[0] + factor * (value - row[0]) for value in row]
    return result
