#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    strobe_ctrl reset test, tracking cases and logic bench
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_results, get_runner

from benches.logic_reset import unknown_outputs
from benchlib import cpu_minutes
from benchlib.rtl import rtl_sources

TRACKING_CASES = 10
BENCH_CASES = 29

# dll_ctrl with its four byte lanes
TOP = "strobe_ctrl"


def cocotb_failures(workdir, module, expected, environment=None):
    """Failed cases of one cocotb module; a run short of cases raises."""
    build = workdir / module
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP,
                 build_dir=build, timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
    results = build / "results.xml"
    results.unlink(missing_ok=True)

    # The runner exits when a case fails, so the count is read from its results file
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, test_dir=ROOT / "tests" / "cocotb",
                    build_dir=build, results_xml=str(results), seed=1, log_file=build / "test.log",
                    extra_env=environment or {})
    except SystemExit:
        pass
    if not results.exists():
        raise RuntimeError(f"{module} wrote no results, see {build / 'test.log'}")
    total, failed = get_results(results)
    if total != expected:
        raise RuntimeError(f"{total} cases of {module} ran, {expected} expected")
    return failed


def tracking_failures(workdir):
    return cocotb_failures(workdir, "dll_ctrl_tb", TRACKING_CASES)


def bench_failures(workdir):
    trajectories = workdir / "trajectories"
    trajectories.mkdir(parents=True, exist_ok=True)
    return cocotb_failures(workdir, "logic_bench", BENCH_CASES, {"LOGIC_BENCH_DIR": str(trajectories)})


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        unknown = unknown_outputs(sorted((ROOT / "rtl").glob("*.sv")), workdir)
        tracking = tracking_failures(workdir)
        failures = bench_failures(workdir)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}", flush=True)
    print(f"tracking_failures = {tracking}", flush=True)
    print(f"failures = {failures}", flush=True)
    print(f"cpu_minutes = {cpu_minutes():.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
