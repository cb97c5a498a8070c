# ----------------------------------------------------------------------------
# test_rtl_bench.py    case count of the logic bench
# ----------------------------------------------------------------------------
import pytest

from benches import logic


def test_short_run_raises(tmp_path, monkeypatch):
    # The tracking module holds 10 cases, so expecting 11 must fail
    monkeypatch.setattr(logic, "TRACKING_CASES", 11)
    with pytest.raises(RuntimeError, match="10 cases of dll_ctrl_tb ran, 11 expected"):
        logic.tracking_failures(tmp_path)


def test_missing_module_raises(tmp_path):
    with pytest.raises(RuntimeError):
        logic.cocotb_failures(tmp_path, "absent_module", 1)
