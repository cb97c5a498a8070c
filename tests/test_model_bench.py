# ----------------------------------------------------------------------------
# test_model_bench.py    model figures of the model bench
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from benches import loop as loop_bench
from model.table import EDGES, Code, CopyTable, MissingTrim
from model.trajectory import Trajectory

CASE = Path(__file__).parent / "cases" / "copy_table_tt.json"


def reduced(*trims):
    """The typical case table cut down to the given trims, 01 and 10 by default."""
    data = json.loads(CASE.read_text())
    for trim in set(data["fine"]) - set(trims or ("01", "10")):
        del data["coarse"][trim]
        del data["fine"][trim]
    return CopyTable(data)


def line_runs(delay):
    """A stand-in for line.run_codes, rise and fall delays from delay(trim, edge, coarse, fine)."""
    def run_codes(corner, workdir, trim, codes, name):
        return tuple(np.array([delay(trim, edge, coarse, fine) for coarse, fine in codes]) for edge in EDGES)

    return run_codes


def line_bench(asked, monkeypatch):
    """Stand-ins for the line bench: a trim's run gives the case table's rows and records the trim and codes."""
    case = json.loads(CASE.read_text())

    def delay(trim, edge, coarse, fine):
        if coarse == loop_bench.line.MID_COARSE:
            return case["fine"][trim][edge][fine]
        return case["coarse"][trim][edge][coarse]

    def run_codes(corner, workdir, trim, codes, name):
        asked.append((corner, trim, codes, name))
        return line_runs(delay)(corner, workdir, trim, codes, name)

    monkeypatch.setattr(loop_bench.line, "run_codes", run_codes)
    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: pytest.fail("copy_table run"))


def with_coarse_of(data, source):
    """Case table data with every trim on the coarse rows of one."""
    for trim in data["coarse"]:
        data["coarse"][trim] = json.loads(json.dumps(data["coarse"][source]))
    return data


def test_settling_alone_without_a_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: pytest.fail("line bench run"))
    figures = loop_bench.model_figures(reduced(), 0.0, tmp_path)
    assert figures == {"settle_cycles": 96}
    assert (tmp_path / "model_settle_late.json").exists()


def test_trims_measured_as_the_runs_read_them(tmp_path, monkeypatch):
    asked = []
    line_bench(asked, monkeypatch)
    figures = loop_bench.model_figures(reduced("01"), 0.0, tmp_path, corner="tt")

    # The trim walk reads 00 after 01 on this table, and never 10 or 11
    assert asked == [("tt", "00", [(0, 0), (15, 0)] + [(4, fine) for fine in range(21)], "line_trim00")]
    table = CopyTable.load(tmp_path / "copy_table_trims.json")
    assert table.trims == ("00", "01")

    # 90 update cycles of 20 ns from reset at 400 MHz (two of them the trial that
    # chooses the second split of the trim), trim 01 kept at 533 MHz
    assert figures["lock_time_us"] == pytest.approx(90 * 0.02)
    assert figures["cold_start_533_trimmed"] == 1
    assert figures["settle_cycles"] == 96
    for name in ("model_lock_400.json", "model_cold_start_533.json"):
        assert (tmp_path / name).exists()


def test_new_trim_takes_its_fine_rows_and_the_coarse_rows_in_the_table(tmp_path, monkeypatch):
    line_bench([], monkeypatch)
    table = loop_bench.with_trim(reduced("10"), "00", "tt", tmp_path)
    case = CopyTable.load(CASE)
    assert table.trims == ("00", "10")
    for edge in ("rise", "fall"):
        assert table.fine["00", edge] == pytest.approx(case.fine["00", edge])
        assert table.coarse["00", edge] == pytest.approx(case.coarse["10", edge])
        assert table.fine["10", edge] == pytest.approx(case.fine["10", edge])
    assert table.fine_coarse["00"] == 4


def test_new_trim_fills_fine_codes_it_skips(tmp_path, monkeypatch):
    # Delays at even codes only, 10 ps apart, fill in 5 ps steps
    monkeypatch.setattr(loop_bench.line, "run_codes",
                        line_runs(lambda trim, edge, coarse, fine: 500.0 + 5.0 * fine))
    monkeypatch.setattr(loop_bench.line, "REDUCED_FINE", tuple(range(0, 21, 2)))
    table = loop_bench.with_trim(reduced("01"), "11", "tt", tmp_path)
    assert table.fine["11", "fall"] == pytest.approx([500.0 + 5.0 * code for code in range(21)])


def test_new_trim_short_of_fine_codes_fails(tmp_path, monkeypatch):
    def run_codes(corner, workdir, trim, codes, name):
        return np.full(len(codes) - 1, 500.0), np.full(len(codes) - 1, 500.0)

    monkeypatch.setattr(loop_bench.line, "run_codes", run_codes)
    with pytest.raises(loop_bench.MeasurementError):
        loop_bench.with_trim(reduced("01"), "00", "tt", tmp_path)


def test_new_trim_runs_the_line_deck_of_a_later_trim_without_its_top_code(tmp_path, monkeypatch):
    asked = []

    def run_codes(corner, workdir, trim, codes, name):
        asked.append((trim, codes, name))
        delays = np.array([300.0 + 16.0 * coarse + 4.0 * fine for coarse, fine in codes])
        return delays, delays + 2.0

    monkeypatch.setattr(loop_bench.line, "run_codes", run_codes)
    table = loop_bench.with_trim(reduced("01"), "00", "tt", tmp_path)
    assert asked == [("00", [(0, 0), (15, 0)] + [(4, fine) for fine in range(21)], "line_trim00")]
    later = loop_bench.line.Sweep((0, 15), loop_bench.line.REDUCED_FINE).codes()
    assert asked[0][1] == later[:-1]
    assert table.delay(Code(4, 7, 0), "fall") == pytest.approx(
        table.coarse["00", "fall"][4] + 4.0 * 7)


def test_settling_runs_at_the_trim_the_cold_start_keeps(tmp_path, monkeypatch):
    line_bench([], monkeypatch)
    loop_bench.model_figures(reduced("01"), 0.0, tmp_path, corner="tt")
    kept = Trajectory.load(tmp_path / "model_cold_start_533.json").trim_m[-1]
    for name in ("late", "early"):
        settle = Trajectory.load(tmp_path / f"model_settle_{name}.json")
        assert set(settle.trim_m) == {kept}


def test_figures_match_the_complete_table(tmp_path, monkeypatch):
    line_bench([], monkeypatch)
    lazy = loop_bench.model_figures(reduced("01"), -2.5, tmp_path / "lazy", corner="tt")
    complete = CopyTable(with_coarse_of(json.loads(CASE.read_text()), "01"))
    assert loop_bench.model_figures(complete, -2.5, tmp_path / "complete", corner="tt") == lazy


def test_failed_trim_reads_zero(tmp_path, monkeypatch):
    data = json.loads(CASE.read_text())
    for trim in data["fine"].values():
        for edge in ("rise", "fall"):
            trim[edge] = [trim[edge][0] + 1.5 * (value - trim[edge][0]) for value in trim[edge]]

    monkeypatch.setattr(loop_bench.line, "run_codes", line_runs(
        lambda trim, edge, coarse, fine: data["fine"][trim][edge][fine]))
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
    assert figures["lock_time_us"] == pytest.approx(90 * 0.02)
    assert figures["cold_start_533_trimmed"] == 1


def test_trim_missing_from_the_table_measured_beforehand(tmp_path, monkeypatch):
    asked = []
    line_bench(asked, monkeypatch)
    partial = json.loads(CASE.read_text())
    del partial["fine"]["00"]
    loop_bench.model_figures(reduced("01"), 0.0, tmp_path, corner="tt", extra=partial)
    assert [trim for _, trim, _, _ in asked] == ["00"]


def test_line_runs_for_a_trim_count_as_block_cpu(tmp_path, monkeypatch):
    line_bench([], monkeypatch)
    readings = iter([2.0, 2.5, 7.0])
    monkeypatch.setattr(loop_bench, "cpu_minutes", lambda: next(readings))
    cpu = {"blocks": 1.0}
    loop_bench.with_trims(lambda table: table.delay(Code(2, 6, 0)), reduced("01"), "tt", tmp_path, cpu=cpu)
    assert cpu["blocks"] == pytest.approx(1.5)


def test_trim_asked_again_after_it_was_measured_raises(tmp_path, monkeypatch):
    line_bench([], monkeypatch)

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
    monkeypatch.setattr(loop_bench, "flip_skew_near_zero", lambda corner, workdir: -2.5)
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


def test_detector_flip_from_the_short_sweep(tmp_path, monkeypatch):
    swept = []

    def sweep(corner, skews, title, ckb_offset, mo_delay):
        swept.append(tuple(skews))
        return np.asarray(skews), (np.asarray(skews) > -2.77).astype(int), 0.0

    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: json.loads(CASE.read_text()))
    monkeypatch.setattr(loop_bench.dataclasses, "replace", lambda corner, workdir: corner)
    monkeypatch.setattr(loop_bench.bbpd, "calibrate", lambda corner: (0.0, 0.0))
    monkeypatch.setattr(loop_bench.bbpd, "sweep", sweep)
    monkeypatch.setattr(loop_bench.bbpd, "detector_offset", lambda *args, **kwargs: pytest.fail("full search run"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    table, offset = loop_bench.measure_blocks("tt", tmp_path, trims=("01",))
    assert offset == pytest.approx(-2.5)
    assert swept == [loop_bench.FLIP_SKEWS_PS]


def test_failed_block_run_raises(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise loop_bench.SimulationError("bbpd_fine: ngspice exited 1")

    monkeypatch.setattr(loop_bench.line, "copy_table", lambda *args, **kwargs: json.loads(CASE.read_text()))
    monkeypatch.setattr(loop_bench, "flip_skew_near_zero", broken)
    for jobs in (1, 3):
        monkeypatch.setattr(loop_bench, "parallel_runs", lambda: jobs)
        with pytest.raises(loop_bench.SimulationError):
            loop_bench.measure_blocks("tt", tmp_path, trims=("01",))
