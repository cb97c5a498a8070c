# ----------------------------------------------------------------------------
# test_loop_probe.py    lock probe, fit span and block runs of the loop bench
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import bbpd, loop, loop_fit
from measure.edges import MeasurementError


class Run:
    """Loop decks whose transistors lock at lock, recording the probe codes and start of each."""

    def __init__(self, lock):
        self.lock = lock
        self.decks = []

    def run_loop(self, corner, probe_codes, start, workdir):
        self.decks.append(([code.position for code in probe_codes], start.position))
        return "schedule", {"deck": len(self.decks)}

    def probe_reads(self, corner, positions, period_ps, workdir):
        return np.array([0.9 if position >= self.lock else 0.1 for position in positions])


@pytest.fixture
def deck_runs(monkeypatch):
    def make(lock, reads=None):
        run = Run(lock)
        monkeypatch.setattr(loop, "run_loop", run.run_loop)
        monkeypatch.setattr(loop_fit, "probe_reads", reads or run.probe_reads)
        monkeypatch.setattr(loop, "probe_share", lambda workdir, schedule: 0.25)
        monkeypatch.setattr(loop, "cpu_minutes", iter(range(0, 100, 4)).__next__)
        return run
    return make


def test_probe_reads_the_lock_and_the_code_below():
    assert loop_fit.probe_positions(45) == [44, 45]
    assert loop_fit.probe_positions(0) == [0, 1]
    assert loop_fit.probe_positions(loop_fit.TOP_POSITION + 3) == [loop_fit.TOP_POSITION - 1, loop_fit.TOP_POSITION]


def test_fit_spans_the_start_and_the_code_below_the_lock():
    fit = loop_fit.fit_positions(45)
    assert fit == list(range(41, 50))
    assert 45 + loop.START_STEPS + 1 in fit and 45 - 4 in fit
    assert loop_fit.fit_positions(1) == list(range(0, 6))
    assert loop_fit.fit_positions(loop_fit.TOP_POSITION)[-1] == loop_fit.TOP_POSITION


def test_one_deck_when_the_fit_is_right(deck_runs):
    run = deck_runs(45)
    read, shares, lock, start, schedule, values, rundir, cpu = loop.probe_and_run(None, 45, 1, Path("/tmp/x"))
    assert lock == 45 and read == [44, 45] and list(shares) == [0.1, 0.9]
    assert run.decks == [([44, 45], 48)] and start.position == 48 and rundir == Path("/tmp/x")
    assert cpu == {"probe": 1.0, "run": 3.0}


@pytest.mark.parametrize("true, decks", [
    (44, [([44, 45], 48), ([43, 44], 47)]),
    (43, [([44, 45], 48), ([43, 44], 47), ([42, 43], 46)]),
    (46, [([44, 45], 48), ([45, 46], 49)]),
    (47, [([44, 45], 48), ([45, 46], 49), ([46, 47], 50)]),
])
def test_deck_runs_again_only_when_the_probe_moves_the_lock(deck_runs, true, decks):
    run = deck_runs(true)
    _, _, lock, start, _, values, rundir, cpu = loop.probe_and_run(None, 45, 1, Path("/tmp/x"))
    assert lock == true and run.decks == decks and start.position == true + loop.START_STEPS
    assert values == {"deck": len(decks)} and rundir == Path("/tmp/x") / f"run{len(decks) - 1}"
    assert cpu == {"probe": 4.0 * (len(decks) - 1) + 1.0, "run": 3.0}


def test_probe_gives_up_past_its_moves(deck_runs):
    run = deck_runs(30)
    with pytest.raises(MeasurementError):
        loop.probe_and_run(None, 45, 1, Path("/tmp/x"))
    assert len(run.decks) == loop.PROBE_MOVES + 1


def test_probe_that_turns_back_fails(deck_runs):
    noisy = lambda corner, positions, period_ps, workdir: (
        np.array([0.9, 0.9]) if positions[0] == 44 else np.array([0.9, 0.1]) if positions[0] == 43 else None)
    deck_runs(45, reads=noisy)
    with pytest.raises(MeasurementError):
        loop.probe_and_run(None, 45, 1, Path("/tmp/x"))


class Corner:
    workdir = Path("/tmp")


def flip_runs(monkeypatch, flip, searched):
    monkeypatch.setattr(loop.dataclasses, "replace", lambda corner, workdir: corner)
    monkeypatch.setattr(bbpd, "calibrate", lambda corner: (0.0, 0.0))
    monkeypatch.setattr(bbpd, "sweep", lambda corner, skews, title, offset, delay:
                        (np.asarray(skews), (np.asarray(skews) > flip).astype(int), 0.0))
    monkeypatch.setattr(bbpd, "detector_offset", lambda corner, workdir: searched.append(workdir) or -20.0)


def test_flip_from_the_short_sweep(monkeypatch, tmp_path):
    searched = []
    flip_runs(monkeypatch, -2.6, searched)
    assert loop.flip_skew_near_zero(Corner(), tmp_path) == pytest.approx(-2.5)
    flip_runs(monkeypatch, 3.2, searched)
    assert loop.flip_skew_near_zero(Corner(), tmp_path) == pytest.approx(3.5)
    assert not searched


def test_flip_outside_the_short_sweep_takes_the_full_search(monkeypatch, tmp_path):
    searched = []
    flip_runs(monkeypatch, -15.0, searched)
    assert loop.flip_skew_near_zero(Corner(), tmp_path) == -20.0
    assert len(searched) == 1


def test_probe_share_counts_points_before_tracking(tmp_path):
    from benches.loop_deck import Schedule
    schedule = Schedule(period_ps=1e6 / 533, update_cycles=30, bursts=(), track_start=8)
    split = 8 * schedule.update_ps * 1e-12
    time = np.concatenate([np.linspace(0, split, 30, endpoint=False), np.linspace(split, 2 * split, 90)])
    np.savetxt(tmp_path / "edges.txt", np.column_stack([time, np.zeros_like(time)]))
    assert loop.probe_share(tmp_path, schedule) == pytest.approx(0.25)
    np.savetxt(tmp_path / "edges.txt", np.array([[0.0, 0.0]]))
    with pytest.raises(MeasurementError):
        loop.probe_share(tmp_path, schedule)


class LineRuns:
    """Copy delays of 30 ps a coarse step and a fine step per trim, recording each run's codes."""

    def __init__(self, steps):
        self.steps = steps
        self.runs = []

    def run_codes(self, corner, workdir, trim, codes, name):
        self.runs.append((trim, list(codes)))
        delay = np.array([400.0 + 30.0 * coarse + self.steps[trim] * fine for coarse, fine in codes])
        return delay, delay + 2.0


class TableCorner:
    name = "tt"


@pytest.mark.parametrize("steps, kept", [({"01": 1.5, "10": 1.95}, "10"), ({"01": 1.8, "10": 1.3}, "01")])
def test_loop_table_runs_the_second_trim_whole_only_when_kept(monkeypatch, tmp_path, steps, kept):
    runs = LineRuns(steps)
    monkeypatch.setattr(loop.line, "run_codes", runs.run_codes)
    table = loop.loop_table(TableCorner(), tmp_path)
    assert table.trims == (kept,)
    trims = [trim for trim, _ in runs.runs]
    assert trims == (["01", "10", "10"] if kept == "10" else ["01", "10"])
    assert runs.runs[1][1] == [(4, 1), (4, 17)]
    assert table.fine_step(int(kept, 2)) == pytest.approx(steps[kept])
    assert table.coarse_step(int(kept, 2)) == pytest.approx(30.0)
    assert table.delay(loop.Code(coarse=6, fine=3, trim=int(kept, 2)), "fall") == pytest.approx(
        400.0 + 180.0 + 3 * steps[kept] + 2.0)


def test_start_past_the_top_code_fails(deck_runs):
    run = deck_runs(loop_fit.TOP_POSITION)
    with pytest.raises(MeasurementError):
        loop.probe_and_run(None, loop_fit.TOP_POSITION - 1, 1, Path("/tmp/x"))
    assert run.decks == []
