# ----------------------------------------------------------------------------
# test_loop_probe.py    lock probe, loop start, fit span and block runs of the loop bench
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import bbpd, loop, loop_fit
from measure.edges import MeasurementError
from model.table import Code, CopyTable
from model.tracking import Tracker


class PositionTable:
    """Master delay equal to the position, as a copy with exactly 16 fine steps to a coarse step."""

    @staticmethod
    def master_delay(code_a, code_b):
        return float(code_a.position)


class Run:
    """Loop decks whose transistors read late where late(code) holds, recording the probe codes and start of each."""

    def __init__(self, late):
        self.late = late
        self.decks = []

    def run_loop(self, corner, probe_codes, start, workdir):
        self.decks.append(([code.position for code in probe_codes], start.position))
        return "schedule", {"deck": len(self.decks)}

    def probe_reads(self, corner, codes, period_ps, workdir):
        return np.array([0.9 if self.late(code) else 0.1 for code in codes])


@pytest.fixture
def deck_runs(monkeypatch):
    def make(late, reads=None):
        if isinstance(late, int):
            lock = late
            late = lambda code: code.position >= lock
        run = Run(late)
        monkeypatch.setattr(loop, "run_loop", run.run_loop)
        monkeypatch.setattr(loop_fit, "probe_reads", reads or run.probe_reads)
        monkeypatch.setattr(loop, "probe_share", lambda workdir, schedule: 0.25)
        monkeypatch.setattr(loop, "cpu_minutes", iter(range(0, 100, 4)).__next__)
        return run
    return make


def probe(fit_lock, table=PositionTable(), target=None, trim=1):
    target = fit_lock - 0.5 if target is None else target
    return loop.probe_and_run(None, table, target, fit_lock, trim, Path("/tmp/x"))


def test_probe_reads_the_lock_and_the_code_below_from_above():
    assert loop_fit.probe_codes(45, 1) == [Code(2, 12, 1), Code(2, 13, 1)]
    assert loop_fit.probe_codes(0, 1) == [Code(0, 0, 1), Code(0, 1, 1)]
    top = loop_fit.TOP_POSITION
    assert loop_fit.probe_codes(top + 3, 1) == [Code(15, 18, 1), Code(15, 19, 1)]


def test_probe_across_a_coarse_boundary_holds_the_code_below_it_third():
    assert loop_fit.probe_codes(80, 2) == [Code(4, 15, 2), Code(5, 0, 2), Code(4, 16, 2)]
    assert loop_fit.probe_codes(81, 2) == [Code(5, 0, 2), Code(5, 1, 2)]


def test_fit_spans_the_start_and_the_code_below_the_lock():
    fit = loop_fit.fit_positions(45)
    assert fit == list(range(41, 50))
    assert 45 + loop.START_MOVES in fit and 45 - 4 in fit
    assert loop_fit.fit_positions(1) == list(range(0, 6))
    assert loop_fit.fit_positions(loop_fit.TOP_POSITION)[-1] == loop_fit.TOP_POSITION


def test_one_deck_when_the_fit_is_right(deck_runs):
    run = deck_runs(45)
    readings, lock, lower, start, schedule, values, rundir, cpu = probe(45)
    assert lock == 45 and lower == Code(2, 12, 1)
    assert {code.position: share for code, share in readings.items()} == {44: 0.1, 45: 0.9}
    assert run.decks == [([44, 45], 48)] and start == Code(3, 0, 1) and rundir == Path("/tmp/x")
    assert cpu == {"probe": 1.0, "run": 3.0}


@pytest.mark.parametrize("true, decks", [
    (44, [([44, 45], 48), ([43, 44], 47)]),
    (43, [([44, 45], 48), ([43, 44], 47), ([42, 43], 46)]),
    (46, [([44, 45], 48), ([45, 46], 49)]),
    (47, [([44, 45], 48), ([45, 46], 49), ([46, 47], 50)]),
])
def test_deck_runs_again_only_when_the_probe_moves_the_lock(deck_runs, true, decks):
    run = deck_runs(true)
    _, lock, lower, start, _, values, rundir, cpu = probe(45)
    assert lock == true and run.decks == decks and start.position == lower.position + loop.START_MOVES == true + 3
    assert values == {"deck": len(decks)} and rundir == Path("/tmp/x") / f"run{len(decks) - 1}"
    assert cpu == {"probe": 4.0 * (len(decks) - 1) + 1.0, "run": 3.0}


def test_probe_gives_up_past_its_moves(deck_runs):
    run = deck_runs(30)
    with pytest.raises(MeasurementError):
        probe(45)
    assert len(run.decks) == loop.PROBE_MOVES + 1


def test_probe_that_turns_back_fails(deck_runs):
    noisy = lambda corner, codes, period_ps, workdir: (
        np.array([0.9, 0.9]) if codes[0].position == 44 else np.array([0.9, 0.1]) if codes[0].position == 43
        else None)
    deck_runs(45, reads=noisy)
    with pytest.raises(MeasurementError):
        probe(45)


# ----------------------------------------------------------------------------
# Start four moves above the lower code of the dither pair
# ----------------------------------------------------------------------------

BOUNDARY = 5


def copy_table(ratio, coarse_step=80.0):
    """One trim whose 16 fine steps are ratio coarse steps, equal edges."""
    fine_step = ratio * coarse_step / 16
    coarse = [300.0 + coarse_step * code for code in range(16)]
    fine = [700.0 + fine_step * code for code in range(21)]
    return CopyTable({"corner": "tt", "coarse": {"01": {"rise": coarse, "fall": coarse}},
                      "fine": {"01": {"coarse": 4, "rise": fine, "fall": fine}}})


def boundary_targets(table):
    """A master delay target inside every interval between the codes around coarse code BOUNDARY."""
    position = 16 * BOUNDARY
    codes = {Code.from_above(near, 1) for near in range(position - 4, position + 5)}
    codes |= {Code(BOUNDARY - 1, fine, 1) for fine in range(16, 20)}
    delays = sorted({table.master_delay(code, code) for code in codes})
    return [(low + high) / 2 for low, high in zip(delays, delays[1:])]


def tracked_lower(late, start, cycles=120):
    """Lower position of the codes the vote filter holds at the end of a run from start."""
    tracker = Tracker(start)
    positions = [tracker.step(late(tracker.code)).position for _ in range(cycles)]
    return min(positions[-12:])


@pytest.mark.parametrize("ratio", [0.97, 1.03])
def test_start_four_moves_above_the_dither_pair_around_a_boundary(deck_runs, ratio):
    table = copy_table(ratio)
    targets = boundary_targets(table)
    assert len(targets) >= 8
    for target in targets:
        late = lambda code: table.master_delay(code, code) > target
        run = deck_runs(late)
        fit_lock = table.lock_code(target, 0.0, 1).position
        _, _, lower, start, *_ = probe(fit_lock, table, target)
        assert len(run.decks) == 1, target
        assert start.position - tracked_lower(late, start) == loop.START_MOVES, target
        assert start.position - lower.position == loop.START_MOVES


def test_start_moves_when_the_third_code_reads_unlike_the_table(deck_runs):
    fitted, transistors = copy_table(1.03), copy_table(0.97)
    below, boundary = Code(BOUNDARY - 1, 16, 1), Code(BOUNDARY, 0, 1)
    target = (transistors.master_delay(below, below) + transistors.master_delay(boundary, boundary)) / 2
    late = lambda code: transistors.master_delay(code, code) > target
    run = deck_runs(late)
    _, _, lower, start, *_ = probe(fitted.lock_code(target, 0.0, 1).position, fitted, target)
    assert [codes for codes, _ in run.decks] == [[79, 80, 80], [79, 80, 80]]
    assert lower == below and start == Code(BOUNDARY, 4, 1)
    assert start.position - tracked_lower(late, start) == loop.START_MOVES


@pytest.mark.parametrize("ratio", [0.97, 1.03])
def test_model_alignment_reads_every_probed_code_as_the_probe(ratio):
    table = copy_table(ratio)
    for target in boundary_targets(table):
        lock = table.lock_code(target, 0.0, 1).position
        codes = loop_fit.probe_codes(lock, 1)
        readings = {code: 0.9 if table.master_delay(code, code) > target else 0.1 for code in codes}
        for error in (-13.0, 0.0, 9.0):
            offset = loop.aligned_offset(table, target - loop.PERIOD_PS / 2 + error, readings, lock)
            for code, share in readings.items():
                assert (table.master_delay(code, code) > loop.PERIOD_PS / 2 + offset) == (share > 0.5)
        assert loop.aligned_offset(table, target - loop.PERIOD_PS / 2, readings, lock) == target - loop.PERIOD_PS / 2


def test_walk_that_pins_at_an_end_fails():
    with pytest.raises(MeasurementError):
        loop.start_code(lambda code: True, 10, 1)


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
        probe(loop_fit.TOP_POSITION - 1)
    assert run.decks == []


def test_model_alignment_keeps_the_pair_from_above_where_the_table_orders_codes_unlike_the_probe():
    table = copy_table(1.03)
    below, boundary, third = loop_fit.probe_codes(16 * BOUNDARY, 1)
    readings = {below: 0.1, boundary: 0.9, third: 0.1}
    assert table.master_delay(third, third) > table.master_delay(boundary, boundary)
    offset = loop.aligned_offset(table, 0.0, readings, 16 * BOUNDARY)
    middle = (table.master_delay(below, below) + table.master_delay(boundary, boundary)) / 2
    assert offset == pytest.approx(middle - loop.PERIOD_PS / 2)
