# ----------------------------------------------------------------------------
# test_rtl.py    dll_ctrl cocotb cases under Icarus
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from benches.logic import tracking_failures

ROOT = Path(__file__).resolve().parent.parent


def test_dll_ctrl_cocotb():
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the PATH")

    # A run short of cases raises inside tracking_failures
    assert tracking_failures(ROOT / "build" / "sim" / "dll_ctrl") == 0
