# ----------------------------------------------------------------------------
# benchlib    ngspice deck assembly and runs for the benches
# ----------------------------------------------------------------------------
"""Deck assembly, ngspice runs and figure output shared by every bench."""

from benchlib.corner import Corner, bench_corner, corner_from_env, parallel_runs, standalone_corner, CORNERS
from benchlib.spice import Deck, SimulationError, cpu_minutes, run_deck, read_table, emit, missing_cells

__all__ = [
    "Corner", "bench_corner", "corner_from_env", "parallel_runs", "standalone_corner", "CORNERS",
    "Deck", "SimulationError", "cpu_minutes", "run_deck", "read_table", "emit", "missing_cells",
]
