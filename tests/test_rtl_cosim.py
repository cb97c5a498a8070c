# ----------------------------------------------------------------------------
# test_rtl_cosim.py    dll_ctrl in ngspice through d_cosim
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from benchlib.rtl import rtl_sources

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build" / "rtl" / "dll_ctrl.vvp"


def test_cosim_smoke():
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")

    # Same command as the rtl target, so the deck runs the current sources
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in rtl_sources()]
    subprocess.run(["iverilog", "-g2012", "-o", str(IMAGE.relative_to(ROOT)), "-s", "dll_ctrl_cosim", *sources],
                   cwd=ROOT, check=True, timeout=300)

    run = subprocess.run(["ngspice", "-b", "benches/cosim_smoke.sp"], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    log = ROOT / "build" / "work" / "rtl" / "cosim_smoke.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(run.stdout)
    assert run.returncode == 0, f"ngspice exited {run.returncode}, see {log}"
    assert "cosim_smoke passed" in run.stdout
    assert "FAIL" not in run.stdout
