# ----------------------------------------------------------------------------
# test_loop_probe.py    lock probe, fit span and block runs of the loop bench
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import bbpd, loop, loop_fit
from measure.edges import MeasurementError


def detector(lock, calls):
    """A probe whose transistors lock at lock, recording the positions it is asked for."""
    def probe(corner, positions, trim, period_ps, workdir):
        calls.append(list(positions))
        return np.array([0.9 if position >= lock else 0.1 for position in positions]), ""
    return probe


@pytest.fixture
def calls(monkeypatch):
    made = []
    monkeypatch.setattr(loop, "PROBE_MOVES", 2)
    return made


def test_probe_reads_the_lock_and_the_code_below():
    assert loop_fit.probe_positions(45) == [44, 45]
    assert loop_fit.probe_positions(0) == [0, 1]
    assert loop_fit.probe_positions(loop_fit.TOP_POSITION + 3) == [loop_fit.TOP_POSITION - 1, loop_fit.TOP_POSITION]


def test_fit_spans_the_start_and_the_code_below_the_lock():
    fit = loop_fit.fit_positions(45)
    assert fit == list(range(43, 50))
    assert 45 + loop.START_STEPS + 1 in fit and 45 - 2 in fit
    assert loop_fit.fit_positions(1) == list(range(0, 6))
    assert loop_fit.fit_positions(loop_fit.TOP_POSITION)[-1] == loop_fit.TOP_POSITION


def test_one_probe_run_when_the_fit_is_right(monkeypatch, calls):
    monkeypatch.setattr(loop_fit, "probe", detector(45, calls))
    read, shares, lock = loop.find_lock(None, 45, 1, Path("/tmp"))
    assert lock == 45 and read == [44, 45] and calls == [[44, 45]]
    assert list(shares) == [0.1, 0.9]


@pytest.mark.parametrize("true, runs, expected", [
    (44, [[44, 45], [42, 43]], 44),
    (43, [[44, 45], [42, 43]], 43),
    (46, [[44, 45], [46, 47]], 46),
    (47, [[44, 45], [46, 47]], 47),
    (41, [[44, 45], [42, 43], [40, 41]], 41),
])
def test_probe_moves_only_when_both_codes_read_alike(monkeypatch, calls, true, runs, expected):
    monkeypatch.setattr(loop_fit, "probe", detector(true, calls))
    _, _, lock = loop.find_lock(None, 45, 1, Path("/tmp"))
    assert lock == expected and calls == runs


def test_probe_gives_up_past_its_moves(monkeypatch, calls):
    monkeypatch.setattr(loop_fit, "probe", detector(30, calls))
    with pytest.raises(MeasurementError):
        loop.find_lock(None, 45, 1, Path("/tmp"))
    assert len(calls) == 3


def test_probe_that_turns_back_fails(monkeypatch, calls):
    def noisy(corner, positions, trim, period_ps, workdir):
        calls.append(list(positions))
        return (np.array([0.9, 0.9]) if positions[0] == 44 else np.array([0.9, 0.1])), ""
    monkeypatch.setattr(loop_fit, "probe", noisy)
    with pytest.raises(MeasurementError):
        loop.find_lock(None, 45, 1, Path("/tmp"))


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
