# ----------------------------------------------------------------------------
# test_model_trajectory.py    trajectory storage and figures
# ----------------------------------------------------------------------------
import json

import pytest

from model.trajectory import SERIES, Trajectory


def sample(position, lock=0):
    values = {name: 0 for name in SERIES}
    values.update(coarse_a=position // 16, fine_a=position % 16, lock=lock, master_ps=900.0 + 10 * position)
    return values


def staircase():
    trajectory = Trajectory(1876.2, 2.0, "tt")
    for position in [44, 44, 44, 43, 43, 43, 42, 42, 42, 41, 41, 41] + [40, 41] * 6:
        trajectory.append(**sample(position, lock=int(len(trajectory) >= 18)))
    return trajectory


def test_figures():
    trajectory = staircase()
    assert trajectory.settle_cycles() == 9
    assert trajectory.lock_cycles() == 18
    assert trajectory.update_ns == pytest.approx(8 * 1.8762)


def test_no_lock_is_none():
    trajectory = Trajectory(1876.2, 0.0, "tt")
    for _ in range(4):
        trajectory.append(**sample(40))
    assert trajectory.lock_cycles() is None


def test_round_trip(tmp_path):
    trajectory = staircase()
    trajectory.save(tmp_path / "run.json")
    again = Trajectory.load(tmp_path / "run.json")
    assert list(again.position) == list(trajectory.position)
    assert again.period_ps == trajectory.period_ps and again.corner == "tt"


def test_incomplete_sample_fails():
    with pytest.raises(KeyError):
        Trajectory(1876.2, 0.0, "tt").append(coarse_a=1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.json"
    data = json.loads(json.dumps({"period_ps": 1.0, "offset_ps": 0.0, "corner": "tt", "series": {"late": []}}))
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Trajectory.load(path)
    path.write_text("{")
    with pytest.raises(ValueError):
        Trajectory.load(path)


def test_state_is_optional_and_kept(tmp_path):
    trajectory = Trajectory(1876.2, 0.0, "tt")
    trajectory.append(**{name: 0 for name in SERIES}, state=1)
    trajectory.append(**{name: 0 for name in SERIES}, state=4)
    trajectory.save(tmp_path / "run.json")
    assert list(Trajectory.load(tmp_path / "run.json").state) == [1, 4]


def test_unknown_series_fails():
    with pytest.raises(KeyError):
        Trajectory(1876.2, 0.0, "tt").append(**{name: 0 for name in SERIES}, phase=1)


def test_state_missing_from_earlier_samples_fails():
    trajectory = Trajectory(1876.2, 0.0, "tt")
    trajectory.append(**{name: 0 for name in SERIES})
    with pytest.raises(KeyError):
        trajectory.append(**{name: 0 for name in SERIES}, state=1)
