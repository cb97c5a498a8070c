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
