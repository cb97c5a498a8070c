# ----------------------------------------------------------------------------
# test_rtl.py    dll_ctrl cocotb cases under Icarus
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sim" / "dll_ctrl"
CASES = 10


def test_dll_ctrl_cocotb():
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the PATH")

    runner = get_runner("icarus")
    runner.build(
        sources=sorted((ROOT / "rtl").glob("*.sv")),
        hdl_toplevel="dll_ctrl",
        build_dir=BUILD,
        timescale=("1ns", "1ps"),
        always=True,
    )
    results = runner.test(
        test_module="dll_ctrl_tb",
        hdl_toplevel="dll_ctrl",
        test_dir=ROOT / "tests" / "cocotb",
        build_dir=BUILD,
        results_xml=str(BUILD / "results.xml"),
        seed=1,
    )

    # A crash that writes no results must not read as zero failures
    total, failed = get_results(results)
    assert total == CASES, f"{total} cases ran, {CASES} expected"
    assert failed == 0, f"{failed} of {total} cases failed"
