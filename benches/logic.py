#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    dll_ctrl reset test and tracking cases
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_results, get_runner

from benches.logic_reset import unknown_outputs

CASES = 10


def tracking_failures(workdir):
    """Failed cases of the cocotb tracking bench; a run short of cases raises."""
    build = workdir / "tracking"
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="dll_ctrl",
                 build_dir=build, timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
    results = build / "results.xml"
    results.unlink(missing_ok=True)

    # The runner exits when a case fails, so the count is read from its results file
    try:
        runner.test(test_module="dll_ctrl_tb", hdl_toplevel="dll_ctrl", test_dir=ROOT / "tests" / "cocotb",
                    build_dir=build, results_xml=str(results), seed=1, log_file=build / "test.log")
    except SystemExit:
        pass
    if not results.exists():
        raise RuntimeError(f"the tracking bench wrote no results, see {build / 'test.log'}")
    total, failed = get_results(results)
    if total != CASES:
        raise RuntimeError(f"{total} tracking cases ran, {CASES} expected")
    return failed


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        unknown = unknown_outputs(sorted((ROOT / "rtl").glob("*.sv")), workdir)
        failed = tracking_failures(workdir)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}", flush=True)
    print(f"tracking_failures = {failed}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
