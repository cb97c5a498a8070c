# ----------------------------------------------------------------------------
# test_run_time.py    run-time table of a whole sign-off run
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("run_time", ROOT / "doc" / "run_time.py")
run_time = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_time)

LOG = """build: 30.0 s wall, 12.0 s user, 6.0 s sys
unit tests: 60.0 s wall, 100.0 s user, 20.0 s sys
signoff signoff/fine_line.toml: 120.0 s wall, 300.0 s user, 0.0 s sys
signoff signoff/strobe_dll.toml: 1800.0 s wall, 6000.0 s user, 0.0 s sys
signoff signoff/strobe_lanes.toml: 300.0 s wall, 600.0 s user, 0.0 s sys
signoff runs: 1900.0 s wall, 6900.0 s user, 0.0 s sys
"""


def bench_run(build, path, minutes, name="command.log"):
    folder = build / path
    folder.mkdir(parents=True)
    (folder / name).write_text(f"delay_min_ps = 249.2\ncpu_minutes = {minutes}\n")


def make_run(tmp_path, samples=(2.0, 3.0)):
    build = tmp_path / "build"
    for corner, minutes in (("tt", 4.0), ("ss", 5.0), ("ff", 3.0)):
        bench_run(build, f"strobe_dll/spec/line/{corner}", minutes)
        bench_run(build, f"strobe_dll/spec/loop/{corner}", 4 * minutes)
    bench_run(build, "strobe_dll/spec/ck_rx/tt", 0.25, name="run.log")
    for index, minutes in enumerate(samples, start=1):
        bench_run(build, f"strobe_dll/spec/match/tt_sample_{index}", minutes)
    bench_run(build, "strobe_lanes/spec/lanes/tt", 3.0)
    bench_run(build, "strobe_lanes/spec/lanes/tt_sample_1", 0.5)
    bench_run(build, "strobe_dll/faults/slip/run/spec/model/tt", 1.5)
    bench_run(build, "strobe_dll/faults/slip/run/spec/model/ss", 2.5)
    (build / "strobe_dll/faults/slip/run.log").write_text("SIGNOFF FAIL strobe_dll\n")
    log = tmp_path / "ci.log"
    log.write_text(LOG)
    return build, log


def test_known_run_gives_its_sums_and_ratios(tmp_path):
    build, log = make_run(tmp_path)
    text, totals = run_time.table(build, log)
    assert totals["unit"] == 4.0
    assert totals["cpu"] == pytest.approx((18 + 120 + 300 + 6000 + 600) / 60)
    assert totals["ratio"] == pytest.approx(totals["cpu"] / 4.0)
    assert totals["wall"] == pytest.approx((30 + 60 + 1900) / 60)
    rows = {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines()[2:]}
    assert rows["loop"].endswith("| 48.00 | 12.00 |")
    assert rows["line"].endswith("| 12.00 | 3.00 |")
    assert "5.00 (2 samples, 2.00 to 3.00)" in rows["match, mismatch samples"]
    assert rows["fault slip"].endswith("| 4.00 | 1.00 |")
    assert rows["signoff/fine_line.toml, whole"].endswith("| 5.00 | 1.25 |")
    assert rows["build and unit tests"].endswith("| 2.30 | 0.57 |")
    assert rows["lanes (strobe_lanes)"].endswith("| 3.00 |  |  | 3.00 | 0.75 |")
    assert rows["lanes (strobe_lanes), mismatch samples"].endswith("| 0.50 | 0.12 |")
    assert list(rows)[:2] == ["loop", "line"]


def test_missing_lanes_configuration_fails(tmp_path):
    build, log = make_run(tmp_path)
    for path in sorted((build / "strobe_lanes").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    with pytest.raises(run_time.RunTimeError, match="strobe_lanes/spec: no spec folder"):
        run_time.table(build, log)


def test_sample_range_holds_in_either_order(tmp_path):
    build, log = make_run(tmp_path, samples=(3.0, 2.0))
    text, _ = run_time.table(build, log)
    assert "5.00 (2 samples, 2.00 to 3.00)" in text


def test_missing_bench_log_fails(tmp_path):
    build, log = make_run(tmp_path)
    (build / "strobe_dll/spec/loop/ss/command.log").unlink()
    with pytest.raises(run_time.RunTimeError, match="no command.log or run.log"):
        run_time.table(build, log)


def test_garbled_cpu_figure_fails(tmp_path):
    build, log = make_run(tmp_path)
    (build / "strobe_dll/spec/loop/ss/command.log").write_text("cpu_minutes = lots\n")
    with pytest.raises(run_time.RunTimeError, match="cpu_minutes is 'lots'"):
        run_time.table(build, log)


def test_missing_timing_line_fails(tmp_path):
    build, log = make_run(tmp_path)
    log.write_text(LOG.replace("unit tests:", "tests:"))
    with pytest.raises(run_time.RunTimeError, match="no timing line for unit tests"):
        run_time.table(build, log)


def test_missing_line_bench_fails(tmp_path):
    build, log = make_run(tmp_path)
    for corner in ("tt", "ss", "ff"):
        (build / f"strobe_dll/spec/line/{corner}/command.log").unlink()
        (build / f"strobe_dll/spec/line/{corner}").rmdir()
    (build / "strobe_dll/spec/line").rmdir()
    with pytest.raises(run_time.RunTimeError, match="no line bench at tt"):
        run_time.table(build, log)


def test_missing_sign_off_runs_line_fails(tmp_path):
    build, log = make_run(tmp_path)
    log.write_text("\n".join(line for line in LOG.splitlines() if not line.startswith("signoff runs")))
    with pytest.raises(run_time.RunTimeError, match="no timing line for signoff runs"):
        run_time.table(build, log)
