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

RTL = ROOT / "rtl"
SOURCES = [RTL / "dll_ctrl.sv", RTL / "lane_ctrl.sv", RTL / "strobe_ctrl.sv"]


def variant(tmp_path, name, old, new):
    """The sources with one file changed."""
    text = (RTL / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return [path if source.name == name else source for source in SOURCES]


def test_clean_design(tmp_path):
    assert logic_reset.unknown_outputs(SOURCES, tmp_path) == 0


def test_flop_without_reset(tmp_path):
    # lol loses its reset, so lol and its STATUS bit stay unknown
    sources = variant(tmp_path, "dll_ctrl.sv", "            lol        <= 1'b0;\n        end else", "        end else")
    assert logic_reset.unknown_outputs(sources, tmp_path / "run") == 2


def test_lane_bus_without_reset(tmp_path):
    # Each lane's fine code is x from reset until that lane first loads, and a
    # bit counts once unknown, so all four lanes' 20 bits count
    sources = variant(tmp_path, "lane_ctrl.sv", "            fine  <= thermometer(RESET_FINE);", "            fine  <= 'x;")
    assert logic_reset.unknown_outputs(sources, tmp_path / "run") == 20 * logic_reset.LANES


def test_offset_without_reset(tmp_path):
    # An unknown offset makes every lane's code unknown until it is written;
    # lanes read with an unknown code are caught at the ports
    sources = variant(tmp_path, "lane_ctrl.sv", "            offset <= 6'd0;", "            offset <= 'x;")
    assert logic_reset.unknown_outputs(sources, tmp_path / "run") > 0


def test_missing_source(tmp_path):
    with pytest.raises(RuntimeError):
        logic_reset.unknown_outputs([tmp_path / "absent.sv"], tmp_path)


def test_garbled_source(tmp_path):
    sources = variant(tmp_path, "strobe_ctrl.sv", "endmodule", "endmodul")
    with pytest.raises(RuntimeError):
        logic_reset.unknown_outputs(sources, tmp_path / "run")


def test_script_exit_status(tmp_path):
    script = ROOT / "benches" / "logic_reset.py"
    failed = subprocess.run([sys.executable, str(script), str(tmp_path / "absent.sv")],
                            capture_output=True, text=True)
    assert failed.returncode != 0
    assert "unknown_outputs" not in failed.stdout
    passed = subprocess.run([sys.executable, str(script)], capture_output=True, text=True)
    assert passed.returncode == 0
    assert passed.stdout.strip() == "unknown_outputs = 0"
