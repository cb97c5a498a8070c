#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# match.py    slave copy against the master at the lock code
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import Deck, SimulationError, bench_corner, cpu_minutes, emit, missing_cells, read_table, run_deck
from benches import line_deck
from benches.line_deck import CODE_LINES, FINE_UNITS, TRIMS
from measure.edges import MeasurementError, crossings, delays
from measure.line_figures import pick_trim, slot_delays

PERIOD_NS    = 2.5
TARGET_PS    = PERIOD_NS * 1e3 / 2
FINE_SPAN    = 16
CYCLES       = 2
OPTIONS      = "method=trap klu"

# Search codes of the single copy
SEARCH_COARSE = (9, 1)
SEARCH_FINE   = FINE_SPAN

# The fine code of the triplet run stays within these, so its neighbours
# stay on one coarse entry
FINE_LOW, FINE_HIGH = 2, FINE_UNITS - 3

# A code changes after the last slave edge of the one before and settles
# before the CK edge that opens it
CHANGE_LEAD_NS = 0.3

# Three-copy runs at most. The first holds the searched code and one
# neighbour, and the lock lay past that pair in 8 of the 30 samples of the
# faf901e run.
LOCK_RUNS = 3

MATCH_CELLS = ["ck_rx", "coarse_line", "fine_line", "bus_load", "bbpd", "out_buf"]

# 200 fF on DQS_DLY, as in the out_buf bench
STROBE_LOAD = "cap_cmim w=11.5u l=11.5u"


# ---------------------------------------------------------------- decks ----

def hierarchy(corner):
    """Leaf cells the deck lacks, from spice/, then delay_copy.

    Under signoff the netlist holds the bench's cells, and an extracted
    fine line there must not be shadowed by its schematic.
    """
    return missing_cells(corner, MATCH_CELLS) + ["delay_copy"]


def code_sources(changes, prefix=""):
    """PWL sources behind kit inverters for the code lines, from (time ns, coarse, fine, trim) changes."""
    lines = []
    for line in CODE_LINES:
        points, level = [], None
        for time, coarse, fine, trim in changes:
            new = 1 - line_deck.code_levels(coarse, fine, trim)[line]
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(time, level), (time + line_deck.EDGE_NS, new)]
            level = new
        text = " ".join(f"{time:.4f}n {'{vdd}' if value else 0}" for time, value in points)
        node = f"{prefix}{line}"
        lines.append(f"V{node} {node}_n VSS PWL({text})")
        lines.append(f"Xdrv{node} {node} {node}_n VDD VSS sg13g2_inv_1")
    return "\n".join(lines)


# --------------------------------------------------------------- search ----

def search_codes(trims=TRIMS):
    """Two coarse codes at fine 0, then fine 16 at each trim, and whether each pulse is measured.

    The rising edge of the first pulse after a fine or trim change came out
    up to 9 ps late at tt while the unit nodes settle, so each fine code
    gets a second pulse, which alone is measured. A coarse change moved it
    by 0.3 ps at most.
    """
    codes = [((coarse, 0, TRIMS[0]), True) for coarse in SEARCH_COARSE]
    for trim in trims:
        code = (SEARCH_COARSE[1], SEARCH_FINE, trim)
        codes += [(code, False), (code, True)]
    return codes


def search_run(corner, workdir):
    """Search delays of the two lower trims, and of every trim when trim 01 falls short of a coarse step.

    The fine range grows with the trim, so once trim 01 spans a coarse step
    trims 10 and 11 lie farther from it and the trim search cannot keep
    them. The short deck is the start of the whole one, and gives its
    delays to the last digit.
    """
    lower = search_deck(corner, workdir, TRIMS[:2], "match_search")
    if searched_ratios(lower)[0][TRIMS[1]] >= 1.0:
        return lower
    return search_deck(corner, workdir, TRIMS, "match_search_all")


def search_deck(corner, workdir, trims, name):
    """One copy as in the line bench, mean delay of its two edges at each search code of the trims (ps)."""
    codes = search_codes(trims)
    slots = line_deck.schedule([(coarse, fine) for (coarse, fine, _), _ in codes], corner.process)
    changes = [(slot.start, *code) for slot, (code, _) in zip(slots, codes)]
    body = "\n".join([
        line_deck.supplies(),
        code_sources(changes),
        line_deck.driver("rx", "copy_in", line_deck.clock_points(slots)),
        line_deck.copy_instance("copy", "copy_in", "copy_out"),
        line_deck.pin_load("in", "copy_in"),
        line_deck.copy_load("copy", "copy_out"),
    ])
    table = f"{name}.txt"
    control = line_deck.transient(slots[-1].end, table, ["v(copy_in)", "v(copy_out)"])
    deck = Deck("match bench, code search on one copy", corner, body, control,
                hierarchy=hierarchy(corner), options=OPTIONS)
    run_deck(deck, name, workdir)

    wave = read_table(Path(workdir) / table, ["in", "out"])
    windows = [(slot.start * 1e3, slot.end * 1e3) for slot in slots]
    rise, fall = slot_delays(wave["time"] * 1e12, wave["in"], wave["out"], corner.vdd / 2, windows,
                             inverting=True)
    mean = (rise + fall) / 2
    return {code: float(value) for (code, measured), value in zip(codes, mean) if measured}


def searched_ratios(delays_by_code):
    """Fine range of 16 steps over one coarse step at each searched trim, the code-0 delay and the coarse step."""
    high, low = SEARCH_COARSE
    base = delays_by_code.get((low, 0, TRIMS[0]))
    top = delays_by_code.get((high, 0, TRIMS[0]))
    if base is None or top is None:
        raise MeasurementError("search delays at fine 0 are missing")
    step = (top - base) / (high - low)
    if not np.isfinite(step) or step <= 0:
        raise MeasurementError("search delay does not grow with the coarse code")

    ratios = {trim: (delays_by_code[(low, SEARCH_FINE, trim)] - base) / step
              for trim in TRIMS if (low, SEARCH_FINE, trim) in delays_by_code}
    return ratios, base, step


def trim_ratios(delays_by_code):
    """searched_ratios() of a search that holds trims 00 and 01, or all four.

    Without trims 10 and 11, trim 01 must span a coarse step or more.
    """
    ratios, base, step = searched_ratios(delays_by_code)
    searched = list(ratios)
    if searched not in (list(TRIMS[:2]), list(TRIMS)):
        raise MeasurementError(f"search delays of trims {searched}, expected 00 and 01 or all four")
    if len(searched) < len(TRIMS) and not ratios[TRIMS[1]] >= 1.0:
        raise MeasurementError(f"trims 10 and 11 were not searched, and trim 01 spans "
                               f"{ratios[TRIMS[1]]:.3f} of a coarse step")
    return ratios, base, step


def predict_lock(delays_by_code, target):
    """Lock code of one copy from the search delays: coarse, fine, trim and fraction.

    The coarse delay is taken linear between the two search codes, and the
    trim is the one whose 16 fine steps come nearest a coarse step, as the
    trim search keeps it. The fine code is held within FINE_LOW to FINE_HIGH,
    and the coarse code is the one that then comes nearest, as after a rollover.
    The fraction is how far past that code the target lies, in fine steps.
    """
    low = SEARCH_COARSE[1]
    ratios, base, step = trim_ratios(delays_by_code)
    trim = pick_trim(ratios)
    unit = ratios[trim] * step / SEARCH_FINE
    if unit <= 0:
        raise MeasurementError(f"fine delay of trim {trim} does not grow with the code")

    # Lower coarse code first, so a tie keeps the longer fine code
    best = None
    for coarse in range(line_deck.COARSE_CODES):
        start = base + step * (coarse - low)
        fine = int(np.clip(round((target - start) / unit), FINE_LOW, FINE_HIGH))
        past = target - start - unit * fine
        if best is None or abs(past) < abs(best[0]) - 1e-9:
            best = (past, coarse, fine)
    past, coarse, fine = best
    if abs(past) > unit:
        raise MeasurementError(f"no code comes within a fine step of {target:.1f} ps "
                               f"(nearest {coarse}/{fine}, {abs(past):.1f} ps away)")
    return coarse, fine, trim, past / unit


def predict_code(delays_by_code, target):
    """Lock code of one copy from the search delays: coarse, fine and trim."""
    return predict_lock(delays_by_code, target)[:3]


# -------------------------------------------------------------- triplet ----

def triplet_plan(codes, start=0.2):
    """Code changes and measured CK rising edges (ns) for codes held CYCLES periods each.

    A code is set half a period before its first CK rising edge, and that
    edge is not measured, because the master has an edge in flight at
    every change.
    """
    changes, measured = [], []
    for index, code in enumerate(codes):
        first = start + index * CYCLES * PERIOD_NS
        changes.append((0.0 if index == 0 else first - CHANGE_LEAD_NS, *code))
        measured.append([first + cycle * PERIOD_NS for cycle in range(1, CYCLES)])
    stop = start + len(codes) * CYCLES * PERIOD_NS
    return changes, measured, stop


def triplet_run(corner, workdir, coarse, fine, trim, offsets=(-1, 0, 1), name="match_triplet", slave=True):
    """Copies A and B in series and copy S at fine-1, fine and fine+1, clocked at 400 MHz.

    Without the slave the deck holds the master copies alone, for a bench
    that needs the lock code and no slave delay.
    """
    codes = [(coarse, fine + offset, trim) for offset in offsets]
    return copies_run(corner, workdir, codes, name, slave)


def copies_run(corner, workdir, codes, name, slave=True, lead=0.0):
    """Copies A and B in series and copy S, clocked at 400 MHz, at each code in turn.

    The run stops lead ns before the last code's second cycle ends.
    """
    changes, measured, stop = triplet_plan(codes)
    stop -= lead
    clock = line_deck.square_points(0.2, PERIOD_NS, len(codes) * CYCLES)
    vdd = f"{corner.vdd:g}"

    # Copy S with its receiver and loads comes only with the slave, in the
    # order of the original three-copy deck
    def with_slave(*items):
        return list(items) if slave else []

    lines = [
        line_deck.supplies(),
        code_sources(changes),
        line_deck.driver("rxck", "a_in", clock, line_deck.CK_RECEIVER),
        *with_slave(line_deck.driver("rxdqs", "s_in", clock)),
        line_deck.copy_instance("copy_a", "a_in", "b_in"),
        line_deck.copy_instance("copy_b", "b_in", "b_out"),
        *with_slave(line_deck.copy_instance("copy_s", "s_in", "s_out")),

        # Pin copies on the receiver outputs and on copy A, as in dll_analog
        line_deck.pin_load("a_in", "a_in"),
        *with_slave(line_deck.pin_load("s_in", "s_in")),
        line_deck.pin_load("a", "b_in"),

        # Copy B into the detector, held in precharge, and copy S into out_buf
        "Xload_mo b_out VDD VSS bus_load",
        "Xbbpd b_out VSS VDD pd_late VDD VSS bbpd",
        *with_slave("Xload_s s_out VDD VSS bus_load",
                    "Xout_buf s_out dqs_dly VDD VSS out_buf",
                    f"XCload dqs_dly VSS {STROBE_LOAD}"),

        # Idle levels of the copy pins, which the ff operating point of the
        # line bench needed
        f".nodeset v(a_in)=0 v(b_in)={vdd} v(b_out)=0" + (f" v(s_in)=0 v(s_out)={vdd}" if slave else ""),
    ]
    columns = ["a_in", "b_out"] + with_slave("s_in", "s_out")

    table = f"{name}.txt"
    control = line_deck.transient(stop, table, [f"v({column})" for column in columns])
    deck = Deck("match bench, master and slave copies", corner, "\n".join(lines), control,
                hierarchy=hierarchy(corner), options=OPTIONS)
    run_deck(deck, name, workdir)

    wave = read_table(Path(workdir) / table, columns)
    windows = [(cycles[0] * 1e3, (cycles[-1] + PERIOD_NS) * 1e3) for cycles in measured]
    paths = PATHS if slave else ("master_rise",)
    results = code_delays(wave["time"] * 1e12, wave, corner.vdd / 2, windows, CYCLES - 1, paths)
    for (coarse, fine, trim), entry in zip(codes, results):
        entry.update(coarse=coarse, fine=fine, trim=trim)
    return results


# ---------------------------------------------------------- measurement ----

def _edges_in(times, low, high):
    return times[(times >= low) & (times < high)]


# Start and end of each measured path. The master keeps the edge through
# copies A and B, and copy S inverts, so the slave rising delay ends on a
# falling s_out edge.
PATH_EDGES = {
    "master_rise": ("a_in", "rise", "b_out", "rise"),
    "slave_rise": ("s_in", "rise", "s_out", "fall"),
    "slave_fall": ("s_in", "fall", "s_out", "rise"),
}
PATHS = tuple(PATH_EDGES)


def code_delays(time, wave, level, windows, count, keys=PATHS):
    """Delays of the given paths in each (low, high) window of CK edges (ps).

    Each window must hold exactly count input edges of each path, each
    answered within a period.
    """
    limit = PERIOD_NS * 1e3
    unknown = set(keys) - set(PATH_EDGES)
    if unknown or not keys:
        raise MeasurementError(f"unknown or no paths: {sorted(unknown)}")
    paths = {key: PATH_EDGES[key] for key in keys}
    edges = {}
    for start, start_edge, end, end_edge in paths.values():
        for node, edge in ((start, start_edge), (end, end_edge)):
            if (node, edge) not in edges:
                if node not in wave:
                    raise MeasurementError(f"no waveform for {node}")
                edges[node, edge] = crossings(time, wave[node], level, edge)

    results = []
    for low, high in windows:
        entry = {}
        for key, (start, start_edge, end, end_edge) in paths.items():
            begin = _edges_in(edges[start, start_edge], low, high)
            if begin.size != count:
                raise MeasurementError(f"{key}: {begin.size} {start} edges between {low:g} and {high:g} ps, "
                                       f"expected {count}")
            delay = delays(begin, edges[end, end_edge])
            if np.any(np.isnan(delay)) or np.any(delay <= 0) or np.any(delay >= limit):
                raise MeasurementError(f"{key}: an edge between {low:g} and {high:g} ps is not answered "
                                       f"within {limit:g} ps")
            entry[key] = float(np.mean(delay))
        results.append(entry)
    return results


class LockBeyond(MeasurementError):
    pass


def lock_choice(masters, target):
    """Index of the master delay nearest target.

    The delays must grow with the code. An end code is taken only when the
    target lies within half a step beyond it, where no unmeasured code can
    be nearer.
    """
    masters = np.asarray(masters, dtype=float)
    if masters.ndim != 1 or masters.size < 2 or not np.all(np.isfinite(masters)):
        raise MeasurementError("master delays must be two or more finite values")
    steps = np.diff(masters)
    if np.any(steps <= 0):
        raise MeasurementError("master delay does not grow with the code")
    index = int(np.argmin(np.abs(masters - target)))
    half = steps.mean() / 2
    if target < masters[0] - half or target > masters[-1] + half:
        raise LockBeyond(f"lock at {target:g} ps lies beyond the measured master delays "
                               f"{masters[0]:.1f} to {masters[-1]:.1f} ps")
    return index


def first_codes(coarse, fine, trim, fraction):
    """The searched code and its neighbour on the side of the searched fraction, in rising order."""
    low = fine if fraction >= 0 else fine - 1
    return [(coarse, low, trim), (coarse, low + 1, trim)]


def measured_span(entries):
    """Entries on the coarse code and trim measured last, by fine code, which must run without a gap."""
    if not entries:
        raise MeasurementError("no code has been measured")
    last = entries[-1]
    span = sorted((entry for entry in entries
                   if entry["coarse"] == last["coarse"] and entry["trim"] == last["trim"]),
                  key=lambda entry: entry["fine"])
    fines = [entry["fine"] for entry in span]
    if fines != list(range(fines[0], fines[0] + len(fines))):
        raise MeasurementError(f"measured fine codes {fines} are not consecutive")
    return span


def lock_step(entries, target):
    """The lock entry, or None and the codes of the next three-copy run.

    Every code measured so far on the last coarse code takes part in the
    bracket. Past it, the next run holds the codes up to the one that the
    master steps put nearest the target. Beyond the fine codes of a
    triplet, it holds two codes on the next coarse code, 16 fine codes
    back, which the trim makes one coarse step.
    """
    span = measured_span(entries)
    masters = [entry["master_rise"] for entry in span]
    try:
        return span[lock_choice(masters, target)], []
    except LockBeyond:
        pass

    step = float(np.mean(np.diff(masters)))
    end = span[-1] if target > masters[-1] else span[0]
    position = end["fine"] + (target - end["master_rise"]) / step
    nearest = int(np.floor(position + 0.5))
    coarse, trim = end["coarse"], end["trim"]
    if FINE_LOW - 1 <= nearest <= FINE_HIGH + 1:
        if nearest > end["fine"]:
            fines = range(end["fine"] + 1, nearest + 1)
        else:
            fines = range(nearest, end["fine"])
        return None, [(coarse, fine, trim) for fine in fines]

    shift = 1 if nearest > FINE_HIGH else -1
    coarse, fine = coarse + shift, nearest - shift * FINE_SPAN
    if not (0 <= coarse < line_deck.COARSE_CODES and FINE_LOW <= fine <= FINE_HIGH):
        raise MeasurementError(f"the lock code lies past the code range ({coarse}/{fine})")
    return None, first_codes(coarse, fine, trim, position - nearest)


def find_lock(corner, workdir, searched, target, prefix, slave=True, record=None):
    """Entry of the code whose master delay lies nearest target, and every run that found it.

    record(runs) is called after each run, including one that fails.
    """
    codes = first_codes(*predict_lock(searched, target / 2))
    runs = []
    for attempt in range(LOCK_RUNS):
        # The run stops where a further code would be set, after the last slave edge
        try:
            runs.append(copies_run(corner, workdir, codes, f"{prefix}_{attempt + 1}", slave=slave,
                                   lead=CHANGE_LEAD_NS))
        finally:
            if record is not None:
                record(runs)
        chosen, codes = lock_step([entry for run in runs for entry in run], target)
        if chosen is not None:
            return chosen, runs
    raise MeasurementError(f"no lock code proved in {LOCK_RUNS} three-copy runs")


def slave_minus_master(master_rise, slave_rise, slave_fall):
    """Slave delay less half the master on each strobe edge, and the larger in magnitude, sign kept.

    The master delay is copy A rising and copy B falling, the edge the
    detector holds to half a period, so half of it is the mean copy delay.
    """
    values = np.array([master_rise, slave_rise, slave_fall], dtype=float)
    if not np.all(np.isfinite(values)) or master_rise <= 0:
        raise MeasurementError("master and slave delays must be finite, the master positive")
    half = float(master_rise) / 2
    rise = float(slave_rise) - half
    fall = float(slave_fall) - half
    return {"rise": rise, "fall": fall, "worst": rise if abs(rise) >= abs(fall) else fall}


# ----------------------------------------------------------------- main ----

def main(argv=None):
    parser = argparse.ArgumentParser(description="match bench")
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/work/match")
    args = parser.parse_args(argv)

    corner = bench_corner(args.corner, args.workdir)
    workdir = Path(corner.workdir)

    try:
        searched = search_run(corner, workdir)

        def record(runs):
            (workdir / "match.json").write_text(json.dumps(
                {"search": {f"{c}/{f}/{t}": value for (c, f, t), value in searched.items()},
                 "runs": runs}, indent=1))

        chosen, runs = find_lock(corner, workdir, searched, TARGET_PS, "match_lock", record=record)
        error = slave_minus_master(chosen["master_rise"], chosen["slave_rise"], chosen["slave_fall"])
        values = {
            "slave_minus_master_ps": error["worst"],
            "slave_rise_minus_master_ps": error["rise"],
            "slave_fall_minus_master_ps": error["fall"],
            "master_ps": chosen["master_rise"],
            "lock_coarse": chosen["coarse"],
            "lock_fine": chosen["fine"],
            "trim": int(chosen["trim"], 2),
            "lock_runs": len(runs),
        }
    except (SimulationError, MeasurementError, ValueError, KeyError) as error:
        print(f"match bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        emit(name, value)
    emit("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
