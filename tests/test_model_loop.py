# ----------------------------------------------------------------------------
# test_model_loop.py    strobe_ctrl RTL (one lane) closed around the edge model
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

import model.loop
from model.loop import LoopError, cold_start, lock_time_us, run, start_code_from_lock, step_response
from model.table import Code, MissingTrim, scaled_fine
from model.tracking import Tracker

CASE = Path(__file__).parent / "cases" / "copy_table_tt.json"
PERIOD = 1e6 / 533
LOCK = Code(2, 6, 1)


# ----------------------------------------------------------------- settling --

def test_two_coarse_steps_late(tmp_path):
    # 32 moves of three votes; the dither about position 37.5 takes in 38 but not 39
    trajectory, settle, lock = step_response(CASE, 0.0, PERIOD, 32, 130, workdir=tmp_path)
    assert trajectory.position[0] == LOCK.position + 32
    assert settle == 96
    assert settle <= 150
    assert lock is not None and settle < lock < settle + 16
    assert set(trajectory.position[-12:]) == {37, 38}


def test_two_coarse_steps_early(tmp_path):
    trajectory, settle, _ = step_response(CASE, 0.0, PERIOD, -32, 130, workdir=tmp_path)
    assert trajectory.position[0] == LOCK.position - 32
    assert settle == 93


def test_four_step_start(tmp_path):
    # Position 42 to 38 in four moves; 39 lies outside the band about 37.5
    trajectory, settle, lock = step_response(CASE, 0.0, PERIOD, 4, 40, workdir=tmp_path)
    assert settle == 12
    assert lock is not None
    assert trajectory.lock[-1] == 1 and trajectory.lol[-1] == 0


def test_offset_moves_lock(tmp_path):
    # 10 ps of offset is one master fine step (two copies of 5 ps)
    trajectory, _, _ = step_response(CASE, 10.0, PERIOD, 4, 40, workdir=tmp_path)
    assert set(trajectory.position[-12:]) == {38, 39}


def test_rtl_follows_tracking_rules(tmp_path):
    trajectory = run(CASE, 0.0, PERIOD, Code(3, 17, 1), 80, workdir=tmp_path)
    tracker = Tracker(Code(3, 17, 1))
    expected = [Code(3, 17, 1).position]
    for late in trajectory.late[1:]:
        expected.append(tracker.step(bool(late)).position)
    assert list(trajectory.position) == expected
    assert np.all(trajectory.coarse_a == trajectory.coarse_b)
    assert np.all(trajectory.fine_a == trajectory.fine_b)


def test_lock_time_from_reset(tmp_path):
    microseconds, trajectory = lock_time_us(CASE, 0.0, cycles=400, workdir=tmp_path)
    assert trajectory.ck_period_ps[0] == pytest.approx(2500.0)
    assert microseconds == pytest.approx(trajectory.lock_cycles() * 8 * 2.5e-3)
    assert trajectory.lock[trajectory.lock_cycles() - 1] == 0


def test_no_lock_fails(tmp_path):
    # Reset, acquisition and trim alone take more than 40 update cycles
    with pytest.raises(LoopError):
        lock_time_us(CASE, 0.0, cycles=40, workdir=tmp_path)


# -------------------------------------------------------------------- slave --

def test_slave_held_during_reads(tmp_path):
    hold = [False] * 10 + [True] * 30 + [False] * 20
    trajectory = run(CASE, 0.0, PERIOD, Code(4, 6, 1), 60, rd_hold=hold, workdir=tmp_path)
    slave = 16 * trajectory.coarse_s + trajectory.fine_s
    assert len(set(slave[12:41])) == 1
    assert len(set(trajectory.position[12:41])) > 5
    # Lane 0 takes the master code one update edge after it loads
    assert np.all(slave[-10:] == trajectory.position[-11:-1])
    assert trajectory.slave_rise_ps[-1] == pytest.approx(
        280.0 + 80.0 * trajectory.coarse_s[-1] + 5.0 * trajectory.fine_s[-1])


# ---------------------------------------------------------------- bad input --

def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.loop, "RTL", tmp_path / "absent.sv")
    with pytest.raises(LoopError):
        run(CASE, 0.0, PERIOD, LOCK, 10, workdir=tmp_path)


def test_garbled_table_fails(tmp_path):
    data = json.loads(CASE.read_text())
    data["fine"]["01"]["rise"] = data["fine"]["01"]["rise"][:5]
    with pytest.raises(ValueError):
        run(data, 0.0, PERIOD, LOCK, 10, workdir=tmp_path)


@pytest.mark.parametrize("name", ["21", ""])
def test_garbled_trim_name_fails(tmp_path, monkeypatch, name):
    class Runner:
        def test(self, extra_env, **options):
            config = json.loads(Path(extra_env["MODEL_LOOP_CONFIG"]).read_text())
            Path(config["missing_trim"]).write_text(name)
            raise SystemExit(1)

    monkeypatch.setattr(model.loop, "build", lambda build_dir: Runner())
    with pytest.raises(LoopError):
        run(CASE, 0.0, PERIOD, LOCK, 10, workdir=tmp_path)


def test_no_cycles_fails(tmp_path):
    with pytest.raises(LoopError):
        run(CASE, 0.0, PERIOD, LOCK, 0, workdir=tmp_path)


def test_start_code_from_lock():
    assert start_code_from_lock(CASE, 0.0, PERIOD, 4) == Code(2, 10, 1)
    assert start_code_from_lock(CASE, 0.0, PERIOD, -8) == Code(1, 14, 1)


def test_frequency_step(tmp_path):
    # 533 to 500 MHz: 995.2 ps at position 43 is early and 1005.4 ps at 44 late
    trajectory = run(CASE, 0.0, PERIOD, LOCK, 80, period_steps={20: 2000.0}, workdir=tmp_path)
    assert set(trajectory.position[8:20]) <= {37, 38}
    assert trajectory.ck_period_ps[19] == pytest.approx(PERIOD)
    assert trajectory.ck_period_ps[20] == pytest.approx(2000.0)
    assert set(trajectory.position[-12:]) == {43, 44}


# --------------------------------------------------------------- cold start --

def test_cold_start_533(tmp_path):
    trimmed, trajectory = cold_start(CASE, 0.0, workdir=tmp_path)
    assert trimmed == 1
    assert trajectory.trim_fail[-1] == 0
    assert set(trajectory.position[-12:]) <= {37, 38}
    assert trajectory.trim_m[-1] == 1


def test_run_names_the_trim_it_lacks(tmp_path):
    # The trim walk reads trim 00 after trim 01 on this table
    data = json.loads(CASE.read_text())
    for trim in ("00", "10", "11"):
        del data["coarse"][trim]
        del data["fine"][trim]
    with pytest.raises(MissingTrim) as missing:
        cold_start(data, 0.0, workdir=tmp_path)
    assert missing.value.trim == "00"

    # A table with that trim runs through, and a stale name is not read again
    data = json.loads(CASE.read_text())
    for trim in ("10", "11"):
        del data["coarse"][trim]
        del data["fine"][trim]
    trimmed, trajectory = cold_start(data, 0.0, workdir=tmp_path)
    assert trimmed == 1 and set(trajectory.trim_m) == {0, 1}


def test_cold_start_with_failed_trim(tmp_path):
    # Fine steps 1.5 times the typical ones leave no setting within 15 to 17
    data = scaled_fine(json.loads(CASE.read_text()), 1.5)
    trimmed, trajectory = cold_start(data, 0.0, workdir=tmp_path)
    assert trimmed == 0
    assert trajectory.trim_fail[-1] == 1
    assert trajectory.lock[-1] == 1


def test_cold_start_without_lock(tmp_path):
    # Reset, acquisition and trim take more than 40 update cycles
    trimmed, trajectory = cold_start(CASE, 0.0, cycles=40, workdir=tmp_path)
    assert trimmed == 0
    assert trajectory.lock[-1] == 0


def test_cold_start_needs_a_hold_window(tmp_path):
    with pytest.raises(LoopError):
        cold_start(CASE, 0.0, cycles=20, workdir=tmp_path)
