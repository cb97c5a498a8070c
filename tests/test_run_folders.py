# ----------------------------------------------------------------------------
# test_run_folders.py    decks run from a folder with capitals and a space
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys

import numpy as np
import pytest

import benchlib.spice
from benchlib import standalone_corner
from benchlib.corner import ROOT, lib_line
from benchlib.rtl import rtl_sources
from benchlib.spice import COSIM_FAILED, SimulationError
from benches import line, loop, loop_deck
from model.table import Code

FOLDER = "Run Folder With Caps"


def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")


@pytest.fixture
def clone(tmp_path):
    """The deck files of a clone, in a folder whose path has capitals and a space."""
    root = tmp_path / FOLDER / "Thresh Strobe"
    shutil.copytree(ROOT / "spice", root / "spice")
    (root / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "cosim_smoke.sp", root / "benches")
    return root


# ------------------------------------------------------------ co-simulation ----

def test_cosim_smoke_runs_from_folder_with_caps_and_space(clone):
    need("iverilog", "ngspice")
    image = clone / "build" / "rtl" / "dll_ctrl.vvp"
    image.parent.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "dll_ctrl_cosim", *map(str, rtl_sources())],
                   check=True, capture_output=True, timeout=300)

    run = subprocess.run(["ngspice", "-b", "benches/cosim_smoke.sp"], cwd=clone,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    (clone / "cosim_smoke.log").write_text(run.stdout)
    assert COSIM_FAILED.search(run.stdout) is None, run.stdout
    assert run.returncode == 0, run.stdout

    # The deck checks select and fine bits high as well as low
    assert "cosim_smoke passed" in run.stdout
    assert "FAIL" not in run.stdout


# ------------------------------------------------------------- bench deck ----

def test_line_deck_runs_from_folder_with_caps_and_space(clone, monkeypatch):
    need("ngspice")
    monkeypatch.setattr(benchlib.spice, "ROOT", clone)
    corner = standalone_corner("tt", clone / "build" / "work" / "Line Check")
    workdir = corner.workdir / "Copy Run"

    rise, fall = line.run_codes(corner, workdir, "01", [(0, 0), (1, 0)], "line_check")

    deck = (workdir / "line_check.sp").read_text()
    assert f'.include "{corner.header}"' in deck
    assert f'.include "{clone / "spice" / "delay_copy.spice"}"' in deck
    assert (workdir / "line_check.txt").stat().st_size > 0

    # One coarse step apart, each delay a few hundred ps
    for delays in (rise, fall):
        assert len(delays) == 2
        assert np.all((np.array(delays) > 100) & (np.array(delays) < 1000))
        assert 30 < delays[1] - delays[0] < 150


def test_lib_line_with_a_space_fails():
    with pytest.raises(RuntimeError, match="space"):
        lib_line("/opt/Kit Folder/cornerMOSlv.lib", "mos_tt")
    assert lib_line("/opt/pdk/cornerMOSlv.lib", "mos_tt") == ".lib /opt/pdk/cornerMOSlv.lib mos_tt"


# ------------------------------------------------- co-simulator failures ----

def test_image_as_ngspice_reads_it(tmp_path):
    (tmp_path / "dll_ctrl.vvp").write_text("#! vvp\n")
    assert benchlib.spice.cosim_problem('sim_args=["dll_ctrl.vvp"]', tmp_path) is None

    # ngspice lowercases the path, so a capital in it is lost
    problem = benchlib.spice.cosim_problem('sim_args=["Dll_Ctrl.vvp"]', tmp_path / "Run")
    assert "lowercases" in problem and "does not exist" in problem

    (tmp_path / "folder.vvp").mkdir()
    assert "not a readable file" in benchlib.spice.cosim_problem('sim_args=["folder.vvp"]', tmp_path)


def test_loop_bench_stops_before_the_blocks_without_its_image(tmp_path, monkeypatch, capsys):
    folder = tmp_path / FOLDER
    folder.mkdir()
    monkeypatch.chdir(folder)
    monkeypatch.setattr(loop_deck, "VVP", folder / "build" / "rtl" / "dll_ctrl.vvp")
    monkeypatch.setattr(sys, "argv", ["loop.py", "loop", "--corner", "tt"])

    assert loop.main() == 1
    error = capsys.readouterr().err
    assert "co-simulator cannot start" in error and "does not exist" in error
    assert sorted(path.name for path in (folder / "build" / "work" / "loop" / "tt").iterdir()) == [
        "dll_ctrl.vvp", "header.spice"]


def test_loop_deck_stops_when_the_co_simulator_fails(tmp_path, monkeypatch):
    """An image that opens but is no vvp file: ngspice warns and would run the whole transient."""
    need("ngspice")
    folder = tmp_path / FOLDER
    image = folder / "garbled.vvp"
    folder.mkdir()
    image.write_text("not a vvp image\n")
    monkeypatch.setattr(loop_deck, "VVP", image)
    corner = standalone_corner("tt", folder)
    workdir = folder / "Loop Run"

    with pytest.raises(SimulationError, match="stopped at once.*co-simulator"):
        loop.run_loop(corner, [Code.at_position(40, 1), Code.at_position(39, 1)], Code.at_position(43, 1), workdir)
    log = (workdir / "loop.log").read_text()
    assert "No. of Data Rows" not in log
    assert not (workdir / "edges.txt").exists()
