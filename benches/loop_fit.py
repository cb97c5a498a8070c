# ----------------------------------------------------------------------------
# loop_fit.py    master-path fit and lock probe for the loop bench
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np

from benchlib import Deck, read_table, run_deck
from benchlib.spice import SimulationError
from benches import line_deck
from benches.line import hierarchy
from benches.loop_deck import EDGE_NODES, MAX_STEP_PS, OPTIONS, code_nodes
from measure.codes import coarse_codes, fine_codes, late_fraction, logic_levels, lowest_late
from measure.edges import MeasurementError, crossings, window_delays
from model.table import COARSE_CODES, FINE_CODES, Code
from model.tracking import Tracker

TOP_POSITION = 16 * (COARSE_CODES - 1) + FINE_CODES - 1

# Master-path fit
FIT_BELOW   = 4       # positions below the model's lock
FIT_ABOVE   = 4       # positions above it, up to the start four above the lower code
CODE_CYCLES = 4       # CK cycles at each code
SKIP_CYCLES = 1       # cycles after a code change that are left out

# Lock probe
PROBE_READS = 4       # CK cycles of pd_late read at the end of each probe code


def fit_positions(lock_position, below=FIT_BELOW, above=FIT_ABOVE):
    low = max(lock_position - below, 0)
    high = min(lock_position + above, TOP_POSITION)
    return list(range(low, high + 1))


def probe_codes(lock_position, trim):
    """The lock and the position below it as tracking reaches them from above.

    Where the two straddle a coarse boundary, a move up from the lower one
    stays on its coarse code at fine 16, so that code is held third.
    """
    low = min(max(lock_position - 1, 0), TOP_POSITION - 1)
    below, lock = Code.from_above(low, trim), Code.from_above(low + 1, trim)
    codes = [below, lock]
    if lock.coarse != below.coarse:
        codes.append(Tracker._up(below))
    return codes


# ----------------------------------------------------------------------------
# Master path
# ----------------------------------------------------------------------------

def master_path_deck(corner, codes, trim_key, period_ps):
    """Copies A and B at one code, stepped every CODE_CYCLES, loaded as in dll_analog.

    Codes change a quarter period before a CK rise, when no rising edge is in
    flight through the pair. Returns the deck and the measuring window of
    each code in ps.
    """
    period_ns = period_ps / 1e3
    first_rise = 2.0
    changes = [first_rise - period_ns / 4 + index * CODE_CYCLES * period_ns for index in range(len(codes))]
    stop = changes[-1] + CODE_CYCLES * period_ns + period_ns
    slots = [line_deck.Slot(coarse, fine, change, 0.0, 0.0, 0.0) for (coarse, fine), change in zip(codes, changes)]
    slots[0].start = 0.0
    cycles = len(codes) * CODE_CYCLES + 1

    # Both copies take one set of code lines; every EARLY node of dll_analog
    # carries an inv_1 input, and so does the driver's here.
    body = "\n".join([
        line_deck.supplies(),
        line_deck.control_sources(slots, trim_key),
        line_deck.driver("rxck", "a_in", line_deck.square_points(first_rise, period_ns, cycles), line_deck.CK_RECEIVER),
        "Xearly_load rxck_early_n rxck_early VDD VSS sg13g2_inv_1",
        line_deck.copy_instance("copy_a", "a_in", "ab"),
        line_deck.copy_instance("copy_b", "ab", "mo"),
        line_deck.pin_load("a_in", "a_in"),
        line_deck.pin_load("ab", "ab"),
        line_deck.copy_load("mo", "mo"),
    ])
    table = "master_path.txt"
    control = "\n".join([
        "save v(a_in) v(mo)",
        f"tran 1p {stop:.3f}n 0 {MAX_STEP_PS}p",
        "rusage totaltime",
        f"wrdata {table} v(a_in) v(mo)",
    ])
    windows = [((change + SKIP_CYCLES * period_ns) * 1e3, (change + (CODE_CYCLES - 1) * period_ns) * 1e3)
               for change in changes]
    return Deck(f"master path, copies A and B at {1e6 / period_ps:.0f} MHz", corner, body, control,
                hierarchy=hierarchy(corner), options=OPTIONS), windows


def master_path(corner, positions, trim, period_ps, workdir):
    """Rising CK at copy A's input to rising MO at each position, both copies at one code (ps)."""
    workdir = Path(workdir)
    codes = [(code.coarse, code.fine) for code in (Code.from_above(position, trim) for position in positions)]
    master_deck, windows = master_path_deck(corner, codes, f"{trim:02b}", period_ps)
    log = run_deck(master_deck, "master_path", workdir)
    wave = read_table(workdir / "master_path.txt", ["a_in", "mo"])
    time = wave["time"] * 1e12
    level = corner.vdd / 2
    delay = window_delays(crossings(time, wave["a_in"], level, "rise"), crossings(time, wave["mo"], level, "rise"),
                          windows, limit=period_ps)
    return delay, log


def fit_lock(positions, delay, target_ps):
    """Lowest fitted position whose master delay exceeds the target, with one below it that does not."""
    late = np.asarray(delay) > target_ps
    return lowest_late(positions, late)


def with_master(table_data, trim, positions, delay):
    """Copy table data with the master-path fit under its trim key."""
    data = json.loads(json.dumps(table_data))
    data.setdefault("master", {})[f"{trim:02b}"] = {
        "positions": [int(position) for position in positions],
        "delay": [round(float(value), 2) for value in delay],
    }
    return data


# ----------------------------------------------------------------------------
# Lock probe on the whole loop deck
# ----------------------------------------------------------------------------

# The reset synchroniser takes two update edges, so the first code is
# written at the third, override is set at the fourth, and the master holds
# code k from update edge PROBE_FIRST + k.
PROBE_FIRST = 4


def probe_reads(corner, codes, period_ps, workdir):
    """Late share of pd_late at each code, held by override one an update cycle from update edge PROBE_FIRST."""
    workdir = Path(workdir)
    edges = read_table(workdir / "edges.txt", EDGE_NODES)
    codes_table = read_table(workdir / "codes.txt", code_nodes())
    time = edges["time"] * 1e12
    level = corner.vdd / 2
    update = crossings(time, edges["clk_upd"], level, "rise")

    # pd_late is read over the last PROBE_READS CK cycles of each code
    windows = []
    for index, code in enumerate(codes):
        edge = PROBE_FIRST + index
        if edge >= update.size:
            raise MeasurementError(f"the probe run has no update edge {edge}")
        end = update[edge] + 8 * period_ps - period_ps / 4
        if end > time[-1]:
            raise MeasurementError(f"the probe run ends before the reads of code {code.coarse}/{code.fine}")
        windows.append((end - PROBE_READS * period_ps, end))

    code_time = codes_table["time"] * 1e12
    instants = np.array([low for low, _ in windows])
    bits = lambda prefix, count: np.column_stack(
        [logic_levels(code_time, codes_table[f"{prefix}{bit}"], instants, corner.vdd) for bit in range(count)])
    held = list(zip(coarse_codes(bits("sel_a", 16)).tolist(), fine_codes(bits("fine_a", 20)).tolist()))
    expected = [(code.coarse, code.fine) for code in codes]
    if held != expected:
        raise MeasurementError(f"the probe held master codes {held}, expected {expected}")
    return late_fraction(time, edges["pd_late"], windows, corner.vdd)
