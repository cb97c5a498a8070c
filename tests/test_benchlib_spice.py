# ----------------------------------------------------------------------------
# test_benchlib_spice.py    ngspice log filter
# ----------------------------------------------------------------------------
from benchlib.spice import fatal_message

HEAD = """
Circuit: * closed loop at tt, 533 MHz

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver
"""

SINGULAR = """
Warning: singular matrix:  check node xdut.xcopy_s.xfine.n3
"""

GMIN_DONE = """
Note: Starting dynamic gmin stepping
Trying gmin =   1.0000E-03 Note: One successful gmin step
Trying gmin =   1.0000E-12 Note: One successful gmin step
Note: Dynamic gmin stepping completed
"""

GMIN_FAILED = """
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
"""

SOURCE_DONE = """
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""

ROWS = """
Initial Transient Solution
--------------------------

No. of Data Rows : 19832
loop_points = 19832
"""


def test_clean_log_passes():
    assert fatal_message(HEAD + ROWS) is None


def test_recovered_singular_matrix_passes():
    assert fatal_message(HEAD + SINGULAR + GMIN_DONE + ROWS) is None
    assert fatal_message(HEAD + SINGULAR + SOURCE_DONE + ROWS) is None


def test_failed_stepping_is_fatal():
    assert "failed" in fatal_message(HEAD + SINGULAR + GMIN_FAILED)
    assert "failed" in fatal_message(HEAD + SINGULAR + GMIN_FAILED + ROWS)


def test_singular_matrix_alone_is_fatal():
    assert fatal_message(HEAD + SINGULAR) is not None
    assert fatal_message(HEAD + SINGULAR + ROWS) is not None


def test_stepping_without_analysis_is_fatal():
    assert fatal_message(HEAD + SINGULAR + GMIN_DONE) is not None
    assert fatal_message(HEAD + SINGULAR + GMIN_DONE + "\nNo. of Data Rows : 0\n") is not None


def test_second_singular_matrix_is_judged_too():
    log = HEAD + SINGULAR + GMIN_DONE + ROWS + SINGULAR + GMIN_FAILED
    assert fatal_message(log) is not None
    # Rows from the first analysis do not cover a later singular matrix
    assert fatal_message(HEAD + ROWS + SINGULAR) is not None


def test_other_fatal_messages_still_fail():
    assert "aborted" in fatal_message(HEAD + "\ntran simulation(s) aborted\n")
    assert fatal_message(HEAD + "\nError: unknown subckt: xdut\n") is not None
    assert fatal_message(HEAD + SINGULAR + GMIN_DONE + "\ndoAnalyses: TRAN:  Timestep too small\n") is not None


def test_spiceinit_placed_whole_and_kept(tmp_path):
    from benchlib.spice import SPICEINIT, place_spiceinit
    place_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_bytes() == SPICEINIT.read_bytes()

    # a cut-off copy is replaced, and no partial file is left behind
    (tmp_path / ".spiceinit").write_bytes(SPICEINIT.read_bytes()[:40])
    place_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_bytes() == SPICEINIT.read_bytes()
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


def test_spiceinit_in_threads(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    from benchlib.spice import SPICEINIT, place_spiceinit
    with ThreadPoolExecutor(max_workers=8) as pool:
        list(pool.map(lambda _: place_spiceinit(tmp_path), range(32)))
    assert (tmp_path / ".spiceinit").read_bytes() == SPICEINIT.read_bytes()
    assert len(list(tmp_path.iterdir())) == 1


def test_cpu_minutes_counts_finished_children():
    import subprocess
    import sys
    from benchlib.spice import cpu_minutes
    before = cpu_minutes()
    assert before >= 0
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    after = cpu_minutes()
    # a busy child of about a tenth of a second shows up, and nothing runs backwards
    assert 0.05 / 60 < after - before < 5.0


def test_parallel_runs_one_under_signoff(monkeypatch, tmp_path):
    import os
    from benchlib import parallel_runs
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert parallel_runs() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert parallel_runs() == len(os.sched_getaffinity(0))
