# ----------------------------------------------------------------------------
# test_model_bench.py    model figures of the model bench
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from benches import loop as loop_bench
from model.table import CopyTable

CASE = Path(__file__).parent / "cases" / "copy_table_tt.json"


def reduced():
    data = json.loads(CASE.read_text())
    for trim in ("00", "11"):
        del data["coarse"][trim]
        del data["fine"][trim]
    return CopyTable(data)


def test_settling_alone_without_a_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: pytest.fail("line bench run"))
    figures = loop_bench.model_figures(reduced(), 0.0, tmp_path)
    assert figures == {"settle_cycles": 96}
    assert (tmp_path / "model_settle_late.json").exists()


def test_missing_trims_measured_then_lock_and_cold_start(tmp_path, monkeypatch):
    asked = []

    def copy_table(corner, workdir, reduced=False, trims=None, jobs=None):
        asked.append((corner, reduced, trims))
        return json.loads(CASE.read_text())

    monkeypatch.setattr(loop_bench.line, "copy_table", copy_table)
    figures = loop_bench.model_figures(reduced(), 0.0, tmp_path, corner="tt")
    assert asked == [("tt", True, ("00", "11"))]
    assert CopyTable.load(tmp_path / "copy_table_four_trims.json").trims == ("00", "01", "10", "11")

    # 88 update cycles of 20 ns from reset at 400 MHz, trim 01 kept at 533 MHz
    assert figures["lock_time_us"] == pytest.approx(88 * 0.02)
    assert figures["cold_start_533_trimmed"] == 1
    assert figures["settle_cycles"] == 96
    for name in ("model_lock_400.json", "model_cold_start_533.json"):
        assert (tmp_path / name).exists()


def test_complete_table_runs_no_line_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: pytest.fail("line bench run"))
    figures = loop_bench.model_figures(CopyTable.load(CASE), 0.0, tmp_path, corner="tt")
    assert figures["cold_start_533_trimmed"] == 1


def test_failed_trim_reads_zero(tmp_path, monkeypatch):
    data = json.loads(CASE.read_text())
    for trim in data["fine"].values():
        for edge in ("rise", "fall"):
            trim[edge] = [trim[edge][0] + 1.5 * (value - trim[edge][0]) for value in trim[edge]]
    figures = loop_bench.model_figures(CopyTable(data), 0.0, tmp_path, corner="tt")
    assert figures["cold_start_533_trimmed"] == 0
    assert figures["lock_time_us"] < 4


def test_trims_measured_beforehand_are_used(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: pytest.fail("line bench run"))
    extra = json.loads(CASE.read_text())
    figures = loop_bench.model_figures(reduced(), 0.0, tmp_path, corner="tt", extra=extra)
    assert figures["lock_time_us"] == pytest.approx(88 * 0.02)
    assert figures["cold_start_533_trimmed"] == 1


def test_extra_table_without_the_missing_trims_is_measured_again(tmp_path, monkeypatch):
    asked = []

    def copy_table(corner, workdir, reduced=False, trims=None, jobs=None):
        asked.append(trims)
        return json.loads(CASE.read_text())

    monkeypatch.setattr(loop_bench.line, "copy_table", copy_table)
    partial = json.loads(CASE.read_text())
    del partial["fine"]["11"]
    loop_bench.model_figures(reduced(), 0.0, tmp_path, corner="tt", extra=partial)
    assert asked == [("00", "11")]


def test_block_runs_side_by_side(tmp_path, monkeypatch):
    asked = []

    def copy_table(corner, workdir, reduced=False, trims=None, jobs=None):
        asked.append((Path(workdir).name, trims, jobs))
        return json.loads(CASE.read_text())

    monkeypatch.setattr(loop_bench.line, "copy_table", copy_table)
    monkeypatch.setattr(loop_bench.bbpd, "detector_offset", lambda corner, workdir: -2.5)
    table, offset, extra = loop_bench.measure_blocks("tt", tmp_path, all_trims=True)
    assert sorted(asked) == [("line", None, 2), ("line_trims", ("00", "11"), 2)]
    assert offset == -2.5
    assert extra["fine"]["00"] and table.trims == ("00", "01", "10", "11")
    assert (tmp_path / "copy_table.json").exists()

    asked.clear()
    table, offset, extra = loop_bench.measure_blocks("tt", tmp_path)
    assert asked == [("line", None, 2)] and extra is None


def test_failed_block_run_raises(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise loop_bench.SimulationError("bbpd_fine: ngspice exited 1")

    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: json.loads(CASE.read_text()))
    monkeypatch.setattr(loop_bench.bbpd, "detector_offset", broken)
    with pytest.raises(loop_bench.SimulationError):
        loop_bench.measure_blocks("tt", tmp_path, all_trims=True)
