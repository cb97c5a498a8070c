# ----------------------------------------------------------------------------
# loop.py    model and closed-loop transistor benches
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import bench_corner, cpu_minutes, emit, parallel_runs, read_table, run_deck
from benchlib.spice import COSIM_FAILED, SimulationError, measures
from benches import bbpd, line, loop_fit
from benches.loop_deck import (COPY_INVERTS, EDGE_NODES, MAX_STEP_PS, OPTIONS, Schedule, code_nodes, deck,
                               image_problem, tracking_start)
from measure.codes import logic_levels, lowest_late, positions
from measure.edges import MeasurementError, crossings
from measure.quarter import quarter_error
from measure.settling import from_start, settle_cycles, settle_mismatch_pct
from measure.wander import worst_wander_pp
from model.table import EDGES, FINE_ROW, TRIMS, MissingTrim
from model import loop as model_loop
from model.table import COARSE_CODES, Code, CopyTable, TableError
from model.tracking import dither_pair

PERIOD_PS = 1e6 / 533

# Tracking moves from the start code down to the lower code of the dither pair
START_MOVES = 4

# Runs after the first that a lock probe reading off the fit's lock may take
PROBE_MOVES = 2

# Update cycles from the first edge of tracking. Reads overlap the settling
# and the lock count. The run ends on an unbroken read, the strobe's worst
# case, over which the supply current is averaged.
RUN_CYCLES = 22
BURSTS = (8, 12, 15)
READS_FROM = 18

SAMPLE_AFTER_EDGE_PS = 1000.0

# dll_ctrl searches coarse and fine at trim 01, so every run from reset reads it
RESET_TRIM = "01"

# ----------------------------------------------------------------------------
# Blocks and model
# ----------------------------------------------------------------------------

# Detector flip sweep, a little wider than the detector row
FLIP_SKEWS_PS = tuple(np.arange(-9.0, 9.1, 1.0))


def flip_skew_near_zero(corner, workdir):
    """Detector flip skew from one sweep up through FLIP_SKEWS_PS, else from the detector bench's search.

    The loop and the model need the flip to well under a fine step, and the
    detector row holds it within 6 ps of zero, so one calibration and one
    short sweep do.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    local = dataclasses.replace(corner, workdir=workdir.resolve())
    ckb_offset, mo_delay = bbpd.calibrate(local)
    skews, late, _ = bbpd.sweep(local, FLIP_SKEWS_PS, "flip", ckb_offset, mo_delay)
    try:
        return float(bbpd.flip_skew(skews, late))
    except MeasurementError:
        return float(bbpd.detector_offset(corner, workdir / "search"))


def measure_blocks(corner, workdir, trims=None):
    """Copy table of the given trims, the line bench's reduced table by default, and the detector flip.

    The two go side by side when parallel_runs() allows it.
    """
    jobs = parallel_runs()
    if jobs > 1:
        with ThreadPoolExecutor(max_workers=2) as pool:
            table = pool.submit(line.copy_table, corner, workdir / "line", reduced=True, trims=trims,
                                jobs=min(jobs - 1, 2))
            offset = pool.submit(flip_skew_near_zero, corner, workdir / "bbpd")
            table, offset = table.result(), offset.result()
    else:
        table = line.copy_table(corner, workdir / "line", reduced=True, trims=trims, jobs=1)
        offset = flip_skew_near_zero(corner, workdir / "bbpd")
    (workdir / "copy_table.json").write_text(json.dumps(table, indent=1))
    return CopyTable(table), offset


# Coarse ends that lead the fine codes of a trim's run
TRIM_ENDS = ((0, 0), (COARSE_CODES - 1, 0))


def with_trim(table, trim, corner, workdir):
    """The table with one more trim, its fine rows from one line-bench run.

    The run steps the codes of the run that copy_table() makes for each trim
    after its first, the coarse ends and the fine codes, less the top code
    that ends it. With every FINE line low the trim capacitors sit behind off
    switches, so the new trim takes the coarse rows already in the table, as
    copy_table() gives them.
    """
    # The coarse ends stay although no row reads them, because a run that
    # starts on the fine codes puts the first fine rise delay 0.27 ps off at tt.
    fine = line.REDUCED_FINE
    codes = list(TRIM_ENDS) + [(line.MID_COARSE, code) for code in fine]
    delays = dict(zip(EDGES, line.run_codes(corner, workdir, trim, codes, f"line_trim{trim}")))
    data = table.data
    data["coarse"][trim] = {edge: list(data["coarse"][table.trims[0]][edge]) for edge in EDGES}
    data["fine"][trim] = {"coarse": line.MID_COARSE}
    for edge in EDGES:
        measured = np.asarray(delays[edge], dtype=float)[len(TRIM_ENDS):]
        if measured.shape != (len(fine),):
            raise MeasurementError(f"trim {trim}: {measured.size} fine {edge} delays, expected {len(fine)}")
        row = np.interp(np.arange(FINE_ROW), fine, measured)
        data["fine"][trim][edge] = [round(float(value), 2) for value in row]
    return CopyTable(data)


def with_trims(run, table, corner, workdir, extra=None, cpu=None):
    """run(table), measuring each trim it reads that the table lacks and running it again.

    The model reads a trim only where dll_ctrl sets it, so a run that never
    reads a trim gives the same result without it. Trims come from extra, a
    table measured beforehand, or else from the line bench, whose CPU minutes
    are added to cpu["blocks"]. Returns the result and the table that gave it.
    """
    for _ in range(len(TRIMS) + 1):
        try:
            return run(table), table
        except MissingTrim as missing:
            trim = missing.trim
            if trim in table.trims:
                raise
            if extra is not None and trim in extra["fine"]:
                data = table.data
                for part in ("coarse", "fine"):
                    data[part][trim] = extra[part][trim]
                table = CopyTable(data)
            else:
                began = cpu_minutes()
                table = with_trim(table, trim, corner, workdir / "line_trims")
                if cpu is not None:
                    cpu["blocks"] += cpu_minutes() - began
    raise model_loop.LoopError("the model kept asking for trims after every trim was measured")


def model_figures(table, offset, workdir, corner=None, extra=None, cpu=None):
    """Model figures: settling, and with a corner the lock from reset and the cold start.

    Without a corner the settling runs at the trim the table's rows put
    nearest one coarse step. With one, the cold start and the lock from reset
    run first, with each trim they read measured on the line bench, and the
    settling runs at the trim that the cold start keeps.
    """
    figures = {}
    trim = None
    if corner is not None:
        (cold, trajectory), table = with_trims(
            lambda copies: model_loop.cold_start(copies, offset, workdir=workdir / "cold"),
            table, corner, workdir, extra, cpu)
        trajectory.save(workdir / "model_cold_start_533.json")
        trim = int(trajectory.trim_m[-1])

        (lock, trajectory), table = with_trims(
            lambda copies: model_loop.lock_time_us(copies, offset, workdir=workdir / "lock"),
            table, corner, workdir, extra, cpu)
        trajectory.save(workdir / "model_lock_400.json")
        (workdir / "copy_table_trims.json").write_text(json.dumps(table.data, indent=1))
        figures.update(lock_time_us=lock, cold_start_533_trimmed=cold)

    worst, runs = model_loop.settle_from_two_coarse_steps(table, offset, workdir=workdir / "settle", trim=trim)
    for name, trajectory in runs.items():
        trajectory.save(workdir / f"model_settle_{name}.json")
    return {"settle_cycles": worst} | figures


# ----------------------------------------------------------------------------
# Transistor loop
# ----------------------------------------------------------------------------

# Fine codes whose delays give a trim's fine step, as CopyTable.fine_step reads it
STEP_FINE = (1, 17)


def loop_blocks(corner, workdir):
    """Copy table and detector offset at this corner, for the trim, the fit centre and the model near lock.

    Under signoff the runs go one at a time; by hand the detector runs
    beside the line.
    """
    if parallel_runs() >= 2:
        with ThreadPoolExecutor(max_workers=2) as pool:
            table = pool.submit(loop_table, corner, workdir / "line")
            offset = pool.submit(flip_skew_near_zero, corner, workdir / "bbpd")
            table, offset = table.result(), offset.result()
    else:
        table = loop_table(corner, workdir / "line")
        offset = flip_skew_near_zero(corner, workdir / "bbpd")
    (workdir / "copy_table.json").write_text(json.dumps(table.data, indent=1))
    return table, offset


def _rows(delays, codes, size):
    return [round(float(value), 2) for value in np.interp(np.arange(size), codes, delays)]


def loop_table(corner, workdir):
    """Copy table of the reduced line sweep at the trim that the trim search keeps.

    The first reduced trim runs the reduced coarse and fine sweeps. The other
    runs the two fine codes of its fine step alone, which with the shared
    coarse row decide the trim, and runs its whole fine sweep only when kept.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    first, second = line.REDUCED_TRIMS
    coarse_codes, fine_codes = line.REDUCED_COARSE, line.REDUCED_FINE
    size = line.TOP_FINE + 1
    sweep = [(code, 0) for code in coarse_codes] + [(line.MID_COARSE, code) for code in fine_codes]
    rise, fall = line.run_codes(corner, workdir, first, sweep, f"line_trim{first}")
    count = len(coarse_codes)
    edges = {"rise": rise, "fall": fall}
    coarse = {edge: _rows(delays[:count], coarse_codes, COARSE_CODES) for edge, delays in edges.items()}
    fine = {first: {"coarse": line.MID_COARSE} | {edge: _rows(delays[count:], fine_codes, size)
                                                  for edge, delays in edges.items()}}

    # The second trim's fine step alone, then its whole sweep if the trim search keeps it
    rise, fall = line.run_codes(corner, workdir, second, [(line.MID_COARSE, code) for code in STEP_FINE],
                                f"line_trim{second}_step")
    fine[second] = {"coarse": line.MID_COARSE} | {edge: _rows(delays, STEP_FINE, size)
                                                  for edge, delays in {"rise": rise, "fall": fall}.items()}
    both = CopyTable({"corner": corner.name, "coarse": {trim: coarse for trim in fine}, "fine": fine})
    kept = f"{both.nearest_trim():02b}"
    if kept == second:
        rise, fall = line.run_codes(corner, workdir, second, [(line.MID_COARSE, code) for code in fine_codes],
                                    f"line_trim{second}")
        fine[second] = {"coarse": line.MID_COARSE} | {edge: _rows(delays, fine_codes, size)
                                                      for edge, delays in {"rise": rise, "fall": fall}.items()}
    return CopyTable({"corner": corner.name, "coarse": {kept: coarse}, "fine": {kept: fine[kept]}})


def fit_master(corner, table, offset, trim, workdir):
    """Master path at the model's lock ± FIT_SPAN, then the table with it and the lock of the fit.

    A lock at either end of the span moves the span once.
    """
    target = PERIOD_PS / 2 + offset
    centre = table.lock_code(PERIOD_PS / 2, offset, trim).position
    for attempt in range(2):
        fit = loop_fit.fit_positions(centre)
        delay, _ = loop_fit.master_path(corner, fit, trim, PERIOD_PS, workdir / f"master_path{attempt}")
        fitted = CopyTable(loop_fit.with_master(table.data, trim, fit, delay))
        lock = fitted.lock_code(PERIOD_PS / 2, offset, trim).position
        inside = fit[0] < lock <= fit[-1] and delay[fit.index(lock)] > target >= delay[fit.index(lock) - 1]
        if inside:
            return fitted, lock, fit, delay
        centre = lock
    raise MeasurementError(f"the master-path fit found no lock inside positions {fit[0]} to {fit[-1]}")


def start_code(late, guess, trim):
    """Lower code of the pair that tracking dithers in under late(), and the start START_MOVES above it.

    Codes are named as tracking reaches them from above, so the start is
    START_MOVES moves above the lower code as tracking counts them.
    """
    try:
        above = Code.from_above(min(guess + START_MOVES, loop_fit.TOP_POSITION), trim)
        lower, _ = dither_pair(above, late)
        if lower.position + START_MOVES > loop_fit.TOP_POSITION:
            raise MeasurementError(f"a start {START_MOVES} moves above position {lower.position} lies past the top code")
        start = Code.from_above(lower.position + START_MOVES, trim)
        if dither_pair(start, late)[0] != lower:
            raise MeasurementError(f"tracking from {start} dithers elsewhere than from above {lower}")
    except ValueError as error:
        raise MeasurementError(str(error)) from error
    return lower, start


def probe_and_run(corner, table, target_ps, fit_lock, trim, workdir):
    """Lock probe and closed-loop run in one deck, repeated from a moved start if the probe disagrees.

    The deck holds the master by override at the fit's lock and the code
    below it, as tracking reaches them from above, and at the code a move up
    from the lower one gives where the two straddle a coarse boundary. It
    then loads the start, which the readings so far and the table elsewhere
    put START_MOVES above the lower code of the dither pair, and tracks.
    Only when the reads put the lock or that pair elsewhere does a further
    deck run. The CPU of a deck is split between probe and run by its time
    points before and after the first edge of tracking; a deck that is run
    again counts to the probe whole.
    """
    readings = {}
    guess = fit_lock
    cpu = {"probe": 0.0, "run": 0.0}

    def late(code):
        if code in readings:
            return bool(readings[code] > 0.5)
        return table.master_delay(code, code) > target_ps

    for attempt in range(PROBE_MOVES + 1):
        codes = loop_fit.probe_codes(guess, trim)
        lower, start = start_code(late, guess, trim)
        rundir = workdir if attempt == 0 else workdir / f"run{attempt}"
        mark = cpu_minutes()
        schedule, values = run_loop(corner, codes, start, rundir)
        minutes = cpu_minutes() - mark
        readings.update(zip(codes, loop_fit.probe_reads(corner, codes, PERIOD_PS, rundir)))

        # Lowest late code from above, then the dither pair from every reading
        above = {code.position: share for code, share in readings.items()
                 if code == Code.from_above(code.position, trim)}
        read = sorted(above)
        reads_late = np.array([above[position] > 0.5 for position in read])
        if reads_late.all():
            guess = read[0]
        elif not reads_late.any():
            guess = read[-1] + 1
        else:
            guess = lowest_late(read, reads_late)
        if guess != codes[1].position or start_code(late, guess, trim) != (lower, start):
            cpu["probe"] += minutes
            continue

        before = probe_share(rundir, schedule)
        cpu["probe"] += before * minutes
        cpu["run"] += (1 - before) * minutes
        return readings, guess, lower, start, schedule, values, rundir, cpu
    raise MeasurementError(f"the lock probe found no lock from position {min(above)} to {max(above)}")


def probe_share(workdir, schedule):
    """Share of a loop deck's time points before its first edge of tracking."""
    time_ps = np.loadtxt(Path(workdir) / "edges.txt", usecols=0, ndmin=1) * 1e12
    if time_ps.size < 2:
        raise MeasurementError(f"{Path(workdir) / 'edges.txt'} holds no transient")
    return np.count_nonzero(time_ps < schedule.track_start * schedule.update_ps) / time_ps.size


def aligned_offset(table, offset, readings, lock):
    """Detector offset of the model, moved only as far as needed to read every probed code as the probe did.

    The master-path fit leaves out the receivers and the skew of CK# at the
    detector, which the probe on the whole deck includes. Where the table
    orders the probed codes unlike the probe, the model keeps the pair from
    above, the probe's lock and the code below it.
    """
    target = PERIOD_PS / 2 + offset
    delays = {code: table.master_delay(code, code) for code in readings}
    early = [delays[code] for code, share in readings.items() if share <= 0.5]
    late = [delays[code] for code, share in readings.items() if share > 0.5]
    if not early or not late:
        raise MeasurementError("the probe read every code on one side of the lock")
    low, high = max(early), min(late)
    if low <= target < high:
        return offset
    if low >= high:
        trim = next(iter(readings)).trim
        low = table.master_delay(*(2 * [Code.from_above(lock - 1, trim)]))
        high = table.master_delay(*(2 * [Code.from_above(lock, trim)]))
    return (low + high) / 2 - PERIOD_PS / 2


def run_loop(corner, probe_codes, start, workdir):
    """Whole loop deck: the probe codes one an update cycle under override, then tracking from start."""
    words = [(code.coarse, code.fine, code.trim) for code in probe_codes]
    first = tracking_start(words[1:])
    schedule = Schedule(period_ps=PERIOD_PS, update_cycles=first + RUN_CYCLES,
                        bursts=tuple(first + cycle for cycle in BURSTS), reads_from=first + READS_FROM,
                        track_start=first)
    loop_deck = deck(corner, words[0], schedule, options=OPTIONS, max_step_ps=MAX_STEP_PS,
                     override_steps=words[1:], start=(start.coarse, start.fine, start.trim))
    log = run_deck(loop_deck, "loop", workdir, timeout=3 * 3600, stop_on=COSIM_FAILED)
    values = measures(log, ["loop_points", "supply_current"])
    return schedule, values


def analyse(corner, schedule, start, workdir):
    edges = read_table(workdir / "edges.txt", EDGE_NODES)
    codes = read_table(workdir / "codes.txt", code_nodes())
    level = corner.vdd / 2
    time_ps = edges["time"] * 1e12

    # Update edges from the start of tracking
    update = crossings(time_ps, edges["clk_upd"], level, "rise")
    update = update[update > schedule.track_start * schedule.update_ps]
    if update.size < 10:
        raise MeasurementError(f"only {update.size} update edges after the start of tracking")
    instants = update + SAMPLE_AFTER_EDGE_PS
    instants = instants[instants < time_ps[-1]]

    code_time = codes["time"] * 1e12
    def bits(prefix, count):
        return np.column_stack([logic_levels(code_time, codes[f"{prefix}{bit}"], instants, corner.vdd)
                                for bit in range(count)])
    master = positions(bits("sel_a", 16), bits("fine_a", 20))
    slave = positions(bits("sel_s", 16), bits("fine_s", 20))
    lock = logic_levels(time_ps, edges["lock"], instants, corner.vdd)

    # Sample 0 is the first update edge that shows the start code, as in the model
    tracked = from_start(master, start.position)
    first = master.size - tracked.size
    master, slave, lock, instants = tracked, slave[first:], lock[first:], instants[first:]

    # Lock reached and held to the end
    rises = np.nonzero(lock)[0]
    locked = bool(rises.size and lock[rises[0]:].all() and lock.size - rises[0] >= 2)
    lock_index = int(rises[0]) if rises.size else None

    # Strobe edges once the master has settled, whether or not lock is flagged yet
    settled = settle_cycles(master, 1.0, tail=4)
    ck_rise = crossings(time_ps, edges["xdut.ck"], level, "rise")
    strobe = {direction: crossings(time_ps, edges["xdut.dqs_in"], level, direction) for direction in ("rise", "fall")}
    delayed = {direction: crossings(time_ps, edges["xdut.dqs_delayed"], level, direction) for direction in ("rise", "fall")}
    after = instants[settled]
    before = time_ps[-1] - schedule.period_ps
    quarter = quarter_error(ck_rise, strobe["rise"], strobe["fall"], delayed["rise"], delayed["fall"],
                            after=after, before=before, inverting=COPY_INVERTS)
    wander = worst_wander_pp(quarter.rise_delay, np.ones(quarter.rise_delay.size, bool),
                             quarter.fall_delay, np.ones(quarter.fall_delay.size, bool))

    return {
        "master": master.tolist(), "slave": slave.tolist(), "lock": lock.astype(int).tolist(),
        "locked": locked, "lock_index": lock_index,
        "settle_cycles": settled,
        "start_moves": int(start.position - master[settled:].min()),
        "quarter_error_ps": quarter.worst, "quarter_rise_ps": quarter.rise_error, "quarter_fall_ps": quarter.fall_error,
        "wander_pp_ps": wander, "strobe_edges": int(quarter.rise_delay.size + quarter.fall_delay.size),
    }


def loop_bench(corner, workdir):
    """Figures of the loop mode; every CPU figure is user and system time, simulator runs included."""
    # Blocks and master-path fit
    mark = cpu_minutes()
    table, offset = loop_blocks(corner, workdir)
    parts = {"blocks": cpu_minutes() - mark}

    mark = cpu_minutes()
    trim = table.nearest_trim()
    fitted, fit_lock, fit, fit_delay = fit_master(corner, table, offset, trim, workdir)
    (workdir / "copy_table.json").write_text(json.dumps(fitted.data, indent=1))
    parts["fit"] = cpu_minutes() - mark

    # Lock probe and transistor run, then the model from the same start code
    target = PERIOD_PS / 2 + offset
    readings, lock, lower, start, schedule, values, rundir, deck_cpu = probe_and_run(
        corner, fitted, target, fit_lock, trim, workdir)
    parts.update(deck_cpu)
    model_offset = aligned_offset(fitted, offset, readings, lock)
    result = analyse(corner, schedule, start, rundir)

    mark = cpu_minutes()
    steps = len(result["master"]) + 4
    trajectory = model_loop.run(fitted, model_offset, PERIOD_PS, start, steps, workdir=workdir / "model_step")
    trajectory.save(workdir / "model_step.json")
    model_settle = trajectory.settle_cycles(1.0, tail=4)
    parts["model"] = cpu_minutes() - mark

    result.update(start=[start.coarse, start.fine, start.trim], model_settle_cycles=model_settle,
                  fit_positions=fit, fit_delay_ps=[float(value) for value in fit_delay], fit_lock=fit_lock,
                  probe_codes=[[code.coarse, code.fine] for code in readings],
                  probe_late=[float(share) for share in readings.values()], lock_code=lock,
                  lower_code=[lower.coarse, lower.fine],
                  detector_offset_ps=offset, model_offset_ps=model_offset,
                  cpu_minutes=cpu_minutes(), part_cpu_minutes=parts, points=values["loop_points"],
                  points_per_cycle=values["loop_points"] / (schedule.stop_ps / schedule.period_ps),
                  power_window_ps=list(schedule.power_window_ps))
    result["analog_power_mw"] = abs(values["supply_current"]) * corner.vdd * 1e3
    (workdir / "loop_result.json").write_text(json.dumps(result, indent=1))

    emit("locked", 1 if result["locked"] else 0)
    emit("settle_cycles", result["settle_cycles"])
    emit("start_moves", result["start_moves"])
    emit("settle_mismatch_pct", settle_mismatch_pct(model_settle, result["settle_cycles"]))
    emit("quarter_error_ps", result["quarter_error_ps"])
    emit("wander_pp_ps", result["wander_pp_ps"])
    emit("analog_power_mw", result["analog_power_mw"])
    emit("cpu_minutes", cpu_minutes())
    emit("points_per_cycle", result["points_per_cycle"])
    emit("model_settle_cycles", model_settle)
    emit("quarter_rise_ps", result["quarter_rise_ps"])
    emit("quarter_fall_ps", result["quarter_fall_ps"])
    emit("lock_position", result["lock_code"])
    emit("fit_lock_position", result["fit_lock"])
    for part, minutes in parts.items():
        emit(f"{part}_cpu_minutes", minutes)
    return 0


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def model_bench(corner, workdir):
    """Model rows from this corner's own block runs, trim 01 first and the others as read."""
    table, offset = measure_blocks(corner, workdir, trims=(RESET_TRIM,))
    cpu = {"blocks": cpu_minutes()}
    for name, value in model_figures(table, offset, workdir, corner, cpu=cpu).items():
        emit(name, value)
    emit("detector_offset_ps", offset)
    emit("cpu_minutes", cpu_minutes())
    emit("blocks_cpu_minutes", cpu["blocks"])
    return 0


def main():
    parser = argparse.ArgumentParser(description="Model and closed-loop benches.")
    parser.add_argument("mode", choices=["model", "loop"])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    arguments = parser.parse_args()

    corner = bench_corner(arguments.corner, "build/work/loop")
    workdir = Path(corner.workdir).resolve()

    try:
        if arguments.mode == "loop":
            # Before the block runs, so a co-simulator that cannot start stops the bench at once
            problem = image_problem(workdir)
            if problem:
                raise SimulationError(problem)
            return loop_bench(corner, workdir)
        return model_bench(corner, workdir)
    except (SimulationError, MeasurementError, TableError, model_loop.LoopError, RuntimeError, ValueError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
