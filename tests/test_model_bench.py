# ----------------------------------------------------------------------------
# test_model_bench.py    model figures of the model bench
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from benches import loop as loop_bench
from model.table import CopyTable, MissingTrim
from model.trajectory import Trajectory

CASE = Path(__file__).parent / "cases" / "copy_table_tt.json"


def reduced(*trims):
    """The typical case table cut down to the given trims, 01 and 10 by default."""
    data = json.loads(CASE.read_text())
    for trim in set(data["fine"]) - set(trims or ("01", "10")):
        del data["coarse"][trim]
        del data["fine"][trim]
    return CopyTable(data)


def line_bench(asked):
    """A stand-in for the line bench that records the trims it was asked for."""
    def copy_table(corner, workdir, reduced=False, trims=None, jobs=None):
        asked.append((corner, reduced, trims))
        return json.loads(CASE.read_text())
    return copy_table


def test_settling_alone_without_a_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: pytest.fail("line bench run"))
    figures = loop_bench.model_figures(reduced(), 0.0, tmp_path)
    assert figures == {"settle_cycles": 96}
    assert (tmp_path / "model_settle_late.json").exists()


def test_trims_measured_as_the_runs_read_them(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(loop_bench.line, "copy_table", line_bench(asked))
    figures = loop_bench.model_figures(reduced("01"), 0.0, tmp_path, corner="tt")

    # The trim walk reads 00 after 01 on this table, and never 10 or 11
    assert asked == [("tt", True, ("00",))]
    assert CopyTable.load(tmp_path / "copy_table_trims.json").trims == ("00", "01")

    # 88 update cycles of 20 ns from reset at 400 MHz, trim 01 kept at 533 MHz
    assert figures["lock_time_us"] == pytest.approx(88 * 0.02)
    assert figures["cold_start_533_trimmed"] == 1
    assert figures["settle_cycles"] == 96
    for name in ("model_lock_400.json", "model_cold_start_533.json"):
        assert (tmp_path / name).exists()


def test_settling_runs_at_the_trim_the_cold_start_keeps(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_bench.line, "copy_table", line_bench([]))
    loop_bench.model_figures(reduced("01"), 0.0, tmp_path, corner="tt")
    kept = Trajectory.load(tmp_path / "model_cold_start_533.json").trim_m[-1]
    for name in ("late", "early"):
        settle = Trajectory.load(tmp_path / f"model_settle_{name}.json")
        assert set(settle.trim_m) == {kept}


def test_figures_match_the_complete_table(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_bench.line, "copy_table", line_bench([]))
    lazy = loop_bench.model_figures(reduced("01"), -2.5, tmp_path / "lazy", corner="tt")
    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: pytest.fail("line bench run"))
    complete = loop_bench.model_figures(CopyTable.load(CASE), -2.5, tmp_path / "complete", corner="tt")
    assert lazy == complete


def test_failed_trim_reads_zero(tmp_path, monkeypatch):
    data = json.loads(CASE.read_text())
    for trim in data["fine"].values():
        for edge in ("rise", "fall"):
            trim[edge] = [trim[edge][0] + 1.5 * (value - trim[edge][0]) for value in trim[edge]]
    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: data)
    table = CopyTable(data).data
    for trim in ("00", "10", "11"):
        del table["coarse"][trim]
        del table["fine"][trim]
    figures = loop_bench.model_figures(CopyTable(table), 0.0, tmp_path, corner="tt")
    assert figures["cold_start_533_trimmed"] == 0
    assert figures["lock_time_us"] < 4

    # A failed trim sweeps every setting, so every trim was measured
    assert CopyTable.load(tmp_path / "copy_table_trims.json").trims == ("00", "01", "10", "11")


def test_trims_measured_beforehand_are_used(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: pytest.fail("line bench run"))
    extra = json.loads(CASE.read_text())
    figures = loop_bench.model_figures(reduced("01"), 0.0, tmp_path, corner="tt", extra=extra)
    assert figures["lock_time_us"] == pytest.approx(88 * 0.02)
    assert figures["cold_start_533_trimmed"] == 1


def test_trim_missing_from_the_table_measured_beforehand(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(loop_bench.line, "copy_table", line_bench(asked))
    partial = json.loads(CASE.read_text())
    del partial["fine"]["00"]
    loop_bench.model_figures(reduced("01"), 0.0, tmp_path, corner="tt", extra=partial)
    assert asked == [("tt", True, ("00",))]


def test_trim_asked_again_after_it_was_measured_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_bench.line, "copy_table", line_bench([]))

    def run(table):
        raise MissingTrim("00")

    with pytest.raises(MissingTrim):
        loop_bench.with_trims(run, reduced("01"), "tt", tmp_path)


def test_block_runs_one_at_a_time_under_signoff(tmp_path, monkeypatch):
    asked = []

    def copy_table(corner, workdir, reduced=False, trims=None, jobs=None):
        asked.append((Path(workdir).name, trims, jobs))
        return json.loads(CASE.read_text())

    monkeypatch.setattr(loop_bench.line, "copy_table", copy_table)
    monkeypatch.setattr(loop_bench.bbpd, "detector_offset", lambda corner, workdir: -2.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    table, offset = loop_bench.measure_blocks("tt", tmp_path, trims=("01",))
    assert asked == [("line", ("01",), 1)]
    assert offset == -2.5
    assert (tmp_path / "copy_table.json").exists()

    # By hand the table and the detector go side by side
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.setattr(loop_bench, "parallel_runs", lambda: 3)
    asked.clear()
    table, offset = loop_bench.measure_blocks("tt", tmp_path)
    assert asked == [("line", None, 2)] and offset == -2.5


def test_failed_block_run_raises(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise loop_bench.SimulationError("bbpd_fine: ngspice exited 1")

    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: json.loads(CASE.read_text()))
    monkeypatch.setattr(loop_bench.bbpd, "detector_offset", broken)
    for jobs in (1, 3):
        monkeypatch.setattr(loop_bench, "parallel_runs", lambda: jobs)
        with pytest.raises(loop_bench.SimulationError):
            loop_bench.measure_blocks("tt", tmp_path, trims=("01",))
