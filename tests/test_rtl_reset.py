# ----------------------------------------------------------------------------
# test_rtl_reset.py    logic_reset count on known designs
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_reset  # noqa: E402

RTL = ROOT / "rtl" / "dll_ctrl.sv"


def variant(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / "dll_ctrl.sv"
    path.write_text(text.replace(old, new, 1))
    return path


def test_clean_design(tmp_path):
    assert logic_reset.unknown_outputs([RTL], tmp_path) == 0


def test_flop_without_reset(tmp_path):
    # lol loses its reset, so lol and its STATUS bit stay unknown
    source = variant(tmp_path, "            lol        <= 1'b0;\n        end else", "        end else")
    assert logic_reset.unknown_outputs([source], tmp_path / "run") == 2


def test_slave_bus_without_reset(tmp_path):
    # fine_s is x from reset until the slave first loads, and a bit counts once unknown
    source = variant(tmp_path, "            fine_s      <= thermometer(RESET_FINE);", "            fine_s      <= 'x;")
    assert logic_reset.unknown_outputs([source], tmp_path / "run") == 20


def test_missing_source(tmp_path):
    with pytest.raises(RuntimeError):
        logic_reset.unknown_outputs([tmp_path / "absent.sv"], tmp_path)


def test_garbled_source(tmp_path):
    source = variant(tmp_path, "endmodule", "endmodul")
    with pytest.raises(RuntimeError):
        logic_reset.unknown_outputs([source], tmp_path / "run")


def test_script_exit_status(tmp_path):
    script = ROOT / "benches" / "logic_reset.py"
    failed = subprocess.run([sys.executable, str(script), str(tmp_path / "absent.sv")],
                            capture_output=True, text=True)
    assert failed.returncode != 0
    assert "unknown_outputs" not in failed.stdout
    passed = subprocess.run([sys.executable, str(script)], capture_output=True, text=True)
    assert passed.returncode == 0
    assert passed.stdout.strip() == "unknown_outputs = 0"
