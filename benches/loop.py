# ----------------------------------------------------------------------------
# loop.py    model and closed-loop transistor benches
# ----------------------------------------------------------------------------
import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benchlib import bench_corner, emit, read_table, run_deck
from benchlib.spice import SimulationError, measures
from benches import bbpd, line
from benches.loop_deck import EDGE_NODES, TRACK_START, Schedule, code_nodes, deck
from measure.codes import logic_levels, positions
from measure.edges import MeasurementError, crossings
from measure.quarter import quarter_error
from measure.settling import from_start, settle_cycles, settle_mismatch_pct
from measure.wander import worst_wander_pp
from model import loop as model_loop
from model.table import CopyTable, TableError

PERIOD_PS = 1e6 / 533
# The model's lock code is the upper code of the pair the loop dithers in, so
# three codes above it starts the master four fine steps above the lower one.
START_STEPS = 3
UPDATE_CYCLES = 33
BURSTS = (8, 14, 20, 26, 31)
MAX_STEP_PS = 15
SAMPLE_AFTER_EDGE_PS = 1000.0


# ----------------------------------------------------------------------------
# Blocks and model
# ----------------------------------------------------------------------------

def measure_blocks(corner, workdir):
    table = line.copy_table(corner, workdir / "line", reduced=True)
    (workdir / "copy_table.json").write_text(json.dumps(table, indent=1))
    offset = bbpd.detector_offset(corner, workdir / "bbpd")
    return CopyTable(table), offset


def model_figures(table, offset, workdir, corner=None):
    """Model figures: settling, and with a corner the lock from reset and the cold start.

    The trim needs all four settings, so trims that the block runs left out
    are measured here on the line bench.
    """
    worst, runs = model_loop.settle_from_two_coarse_steps(table, offset, workdir=workdir / "settle")
    for name, trajectory in runs.items():
        trajectory.save(workdir / f"model_settle_{name}.json")
    figures = {"settle_cycles": worst}
    if corner is None:
        return figures

    missing = tuple(trim for trim in ("00", "01", "10", "11") if trim not in table.trims)
    if missing:
        extra = line.copy_table(corner, workdir / "line_trims", reduced=True, trims=missing)
        data = table.data
        for part in ("coarse", "fine"):
            data[part].update({trim: extra[part][trim] for trim in missing})
        table = CopyTable(data)
        (workdir / "copy_table_four_trims.json").write_text(json.dumps(table.data, indent=1))

    figures["lock_time_us"], trajectory = model_loop.lock_time_us(table, offset, workdir=workdir / "lock")
    trajectory.save(workdir / "model_lock_400.json")
    figures["cold_start_533_trimmed"], trajectory = model_loop.cold_start(table, offset, workdir=workdir / "cold")
    trajectory.save(workdir / "model_cold_start_533.json")
    return figures


# ----------------------------------------------------------------------------
# Transistor loop
# ----------------------------------------------------------------------------

def run_loop(corner, table, offset, workdir):
    trim = table.nearest_trim()
    start = model_loop.start_code_from_lock(table, offset, PERIOD_PS, START_STEPS, trim)
    schedule = Schedule(period_ps=PERIOD_PS, update_cycles=UPDATE_CYCLES, bursts=BURSTS)

    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    loop_deck = deck(corner, (start.coarse, start.fine, start.trim), schedule, workdir, max_step_ps=MAX_STEP_PS)
    log = run_deck(loop_deck, "loop", workdir, timeout=3 * 3600)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    values = measures(log, ["loop_points", "supply_current"])
    return start, schedule, values, cpu


def analyse(corner, schedule, start, workdir):
    edges = read_table(workdir / "edges.txt", EDGE_NODES)
    codes = read_table(workdir / "codes.txt", code_nodes())
    level = corner.vdd / 2
    time_ps = edges["time"] * 1e12

    # Update edges from the start of tracking
    update = crossings(time_ps, edges["clk_upd"], level, "rise")
    update = update[update > TRACK_START * schedule.update_ps]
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
                            after=after, before=before)
    wander = worst_wander_pp(quarter.rise_delay, np.ones(quarter.rise_delay.size, bool),
                             quarter.fall_delay, np.ones(quarter.fall_delay.size, bool))

    return {
        "master": master.tolist(), "slave": slave.tolist(), "lock": lock.astype(int).tolist(),
        "locked": locked, "lock_index": lock_index,
        "settle_cycles": settled,
        "quarter_error_ps": quarter.worst, "quarter_rise_ps": quarter.rise_error, "quarter_fall_ps": quarter.fall_error,
        "wander_pp_ps": wander, "strobe_edges": int(quarter.rise_delay.size + quarter.fall_delay.size),
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Model and closed-loop benches.")
    parser.add_argument("mode", choices=["model", "loop"])
    parser.add_argument("--corner", help="run outside signoff at this corner")
    arguments = parser.parse_args()

    corner = bench_corner(arguments.corner, "build/work/loop")
    workdir = Path(corner.workdir).resolve()

    try:
        table, offset = measure_blocks(corner, workdir)
        model_rows = model_figures(table, offset, workdir, corner if arguments.mode == "model" else None)
        if arguments.mode == "model":
            for name, value in model_rows.items():
                emit(name, value)
            emit("detector_offset_ps", offset)
            return 0

        start, schedule, values, cpu = run_loop(corner, table, offset, workdir)
        result = analyse(corner, schedule, start, workdir)

        # Model from the same start code
        steps = len(result["master"]) + 4
        trajectory = model_loop.run(table, offset, PERIOD_PS, start, steps, workdir=workdir / "model_step")
        trajectory.save(workdir / "model_step.json")
        model_settle = trajectory.settle_cycles(1.0, tail=4)
        result.update(start=[start.coarse, start.fine, start.trim], model_settle_cycles=model_settle,
                      cpu_s=cpu, points=values["loop_points"],
                      points_per_cycle=values["loop_points"] / (schedule.stop_ps / schedule.period_ps))
        (workdir / "loop_result.json").write_text(json.dumps(result, indent=1))
    except (SimulationError, MeasurementError, TableError, model_loop.LoopError, RuntimeError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1

    emit("locked", 1 if result["locked"] else 0)
    emit("settle_cycles", result["settle_cycles"])
    emit("settle_mismatch_pct", settle_mismatch_pct(model_settle, result["settle_cycles"]))
    emit("quarter_error_ps", result["quarter_error_ps"])
    emit("wander_pp_ps", result["wander_pp_ps"])
    emit("analog_power_mw", abs(values["supply_current"]) * corner.vdd * 1e3)
    emit("cpu_minutes", cpu / 60)
    emit("points_per_cycle", result["points_per_cycle"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
