# ----------------------------------------------------------------------------
# loop.py    closed-loop runs of the strobe_ctrl RTL, lane 0 as the slave
# ----------------------------------------------------------------------------
import json
import shutil
import sys
import tempfile
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

from benchlib.rtl import rtl_sources
from model.table import COARSE_CODES, FINE_CODES, TRIMS, Code, CopyTable, MissingTrim
from model.trajectory import Trajectory

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "strobe_ctrl.sv"
TOP = "strobe_ctrl"

# The single-slave product: one lane, lane 0 at offset 0
PARAMETERS = {"LANES": 1}
BUILD = ROOT / "build" / "model"
TOP_POSITION = 16 * (COARSE_CODES - 1) + FINE_CODES - 1


class LoopError(RuntimeError):
    pass


def _table_data(table):
    """Table data that the simulator process can reload, checked here first."""
    if isinstance(table, CopyTable):
        return table.data
    if isinstance(table, (str, Path)):
        return CopyTable.load(table).data
    return CopyTable(table).data


def _fresh(workdir, name):
    """The given folder, or a new one under build/ so that parallel runs never share one."""
    if workdir is not None:
        return Path(workdir).resolve()
    BUILD.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{name}-", dir=BUILD))


def build(build_dir=BUILD / "sim"):
    """Compile strobe_ctrl with one lane for Icarus; a missing or broken RTL raises."""
    if shutil.which("iverilog") is None:
        raise LoopError("iverilog is not on the path")
    if not RTL.exists():
        raise LoopError(f"{RTL} does not exist")
    try:
        sources = rtl_sources()
    except RuntimeError as error:
        raise LoopError(str(error)) from error
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, parameters=PARAMETERS, build_dir=build_dir,
                     timescale=("1ns", "1ps"), always=True, log_file=Path(build_dir) / "build.log")
    except SystemExit as error:
        raise LoopError(f"{TOP} did not compile, see {Path(build_dir) / 'build.log'}") from error
    return runner


def run(table, offset_ps, period_ps, start_code, cycles, rd_hold=None, noise_ps=0.0, seed=1,
        period_steps=None, workdir=None):
    """Close strobe_ctrl (one lane) around the edge model for cycles update edges.

    table is a CopyTable, a copy_table() mapping or a JSON file of one.
    start_code is a Code loaded with skip acquisition, or None for a start
    from reset. rd_hold gives the level of rd_hold in each update cycle, and
    period_steps maps a sample index to the CK period from there on.
    """
    if cycles < 1:
        raise LoopError("a run needs one or more update cycles")
    workdir = _fresh(workdir, "run")
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / "trajectory.json"
    missing = workdir / "missing_trim.txt"
    for stale in (output, missing):
        stale.unlink(missing_ok=True)
    config = workdir / "config.json"
    config.write_text(json.dumps({
        "table": _table_data(table),
        "offset_ps": float(offset_ps),
        "period_ps": float(period_ps),
        "start_code": None if start_code is None else [start_code.coarse, start_code.fine, start_code.trim],
        "cycles": int(cycles),
        "rd_hold": None if rd_hold is None else [bool(level) for level in rd_hold],
        "noise_ps": float(noise_ps),
        "seed": int(seed),
        "period_steps": {str(int(sample)): float(period) for sample, period in (period_steps or {}).items()},
        "output": str(output),
        "missing_trim": str(missing),
    }))

    # Simulator run with its own log, so figures on stdout stay clean
    runner = build(workdir / "sim")

    # The runner hands sys.path to the simulator as its PYTHONPATH, so the
    # project root goes in front for the run and comes out again after it.
    sys.path.insert(0, str(ROOT))
    failure = None
    try:
        results = runner.test(test_module="model.cocotb_loop", hdl_toplevel=TOP,
                              test_dir=workdir, results_xml=str(workdir / "results.xml"), seed=seed,
                              extra_env={"MODEL_LOOP_CONFIG": str(config)}, log_file=workdir / "sim.log")
        tests, failed = get_results(Path(results))
    except (SystemExit, RuntimeError) as error:
        failure = error
    finally:
        sys.path.remove(str(ROOT))
    if missing.exists():
        trim = missing.read_text().strip()
        if trim not in TRIMS:
            raise LoopError(f"the cocotb run named trim {trim!r}, see {workdir / 'sim.log'}")
        raise MissingTrim(trim)
    if failure is not None:
        raise LoopError(f"the cocotb run failed, see {workdir / 'sim.log'}") from failure
    if tests != 1 or failed:
        raise LoopError(f"the cocotb run failed ({failed} of {tests}), see {workdir / 'sim.log'}")
    if not output.exists():
        raise LoopError(f"the cocotb run wrote no trajectory, see {workdir / 'sim.log'}")
    return Trajectory.load(output)


def start_code_from_lock(table, offset_ps, period_ps, steps, trim=1):
    """The code steps fine steps from the lock code (positive is late), kept inside the range."""
    copies = CopyTable(_table_data(table))
    lock = copies.lock_code(period_ps / 2, offset_ps, trim)
    return Code.at_position(min(max(lock.position + steps, 0), TOP_POSITION), trim)


def step_response(table, offset_ps, period_ps, steps, cycles, trim=None, **options):
    """Run from steps fine steps off lock. Returns the trajectory, settling and lock cycles.

    Without a trim, the one the trim search would keep is used.
    """
    if trim is None:
        trim = CopyTable(_table_data(table)).nearest_trim()
    start = start_code_from_lock(table, offset_ps, period_ps, steps, trim)
    trajectory = run(table, offset_ps, period_ps, start, cycles, **options)
    return trajectory, trajectory.settle_cycles(), trajectory.lock_cycles()


# ----------------------------------------------------------------------------
# Figures of the model bench
# ----------------------------------------------------------------------------

SETTLE_PERIOD_PS = 1e6 / 533
LOCK_PERIOD_PS = 1e6 / 400
COLD_START_PERIOD_PS = 1e6 / 533


def settle_from_two_coarse_steps(table, offset_ps, cycles=200, workdir=None, trim=None):
    """Worse settling of a start two coarse steps late and one two coarse steps early.

    Returns the update cycles and both trajectories. Near an end of the range
    the start is clamped to the last code, and position[0] of its trajectory
    shows the step that was run. Without a trim, step_response picks it.
    """
    workdir = _fresh(workdir, "settle")
    runs = {}
    for name, steps in (("late", 32), ("early", -32)):
        runs[name] = step_response(table, offset_ps, SETTLE_PERIOD_PS, steps, cycles, trim=trim,
                                   workdir=workdir / name)
    return max(result[1] for result in runs.values()), {name: result[0] for name, result in runs.items()}


def lock_time_us(table, offset_ps, cycles=400, workdir=None):
    """Time from the release of reset to lock at 400 MHz, with the trajectory."""
    trajectory = run(table, offset_ps, LOCK_PERIOD_PS, None, cycles, workdir=_fresh(workdir, "lock"))
    lock = trajectory.lock_cycles()
    if lock is None:
        raise LoopError(f"no lock within {cycles} update cycles of reset")
    return lock * trajectory.update_ns / 1000, trajectory


def cold_start(table, offset_ps, period_ps=COLD_START_PERIOD_PS, cycles=400, hold=24, workdir=None):
    """Start from reset. Returns 1 when lock is reached and held over the last hold
    update edges with trim_fail low, else 0, with the trajectory."""
    if cycles <= hold:
        raise LoopError("a cold start needs more update cycles than its hold window")
    trajectory = run(table, offset_ps, period_ps, None, cycles, workdir=_fresh(workdir, "cold"))
    held = bool(trajectory.lock[-hold:].all() and not trajectory.lol[-hold:].any())
    trimmed = held and not trajectory.trim_fail[-1]
    return int(trimmed), trajectory
