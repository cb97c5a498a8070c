# ----------------------------------------------------------------------------
# test_make_plots.py    doc/plots drawn from a small run folder
# ----------------------------------------------------------------------------
import json
import pathlib
import re
import shutil

import pytest
from PIL import Image

from doc.plots import make_plots
from doc.plots.make_plots import RunFileError, draw, fine_line_source

CASES = pathlib.Path(__file__).parent / "cases"
RUN = "whole .ci/run of commit 0000000"
TABLES = {"tt": "copy_table_tt_line.json", "ss": "copy_table_ss.json", "ff": "copy_table_ff.json"}
PNGS = ("copy_delay_corners.png", "lock_transient_reset_tt.png", "jitter_by_source.png")

EXTRACTED_CELLS = """* The cells of bench {bench}
* fine_line, extracted by Magic
.subckt fine_line IN OUT VDD VSS
.ends fine_line
"""
SCHEMATIC_CELLS = """* The cells of bench {bench}
* fine_line.spice    output inverter pair with 20 split load units
.subckt fine_line IN OUT VDD VSS
.ends fine_line
"""


# --------------------------------------------------------------- helpers --

def run_folder(tmp_path, cells=EXTRACTED_CELLS):
    """A run folder laid out as signoff writes it, with the test tables and summary."""
    build = tmp_path / "strobe_dll"
    for corner, name in TABLES.items():
        folder = build / "spec" / "line" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / name, folder / "copy_table.json")
        (folder / "cells.spice").write_text(cells.format(bench="line"))
    folder = build / "spec" / "jitter" / "ss"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "jitter_summary_ss.json", folder / "jitter.json")
    (folder / "cells.spice").write_text(cells.format(bench="jitter"))
    return build


def title(path):
    return Image.open(path).text["Title"]


# ------------------------------------------------------------ whole run --

def test_complete_run_draws_every_plot_named_by_the_run(tmp_path):
    build = run_folder(tmp_path)
    out = tmp_path / "plots"
    paths = draw(build, RUN, out, cycles=60, workdir=tmp_path / "model")
    assert [path.name for path in paths] == list(PNGS)
    for name in PNGS:
        path = out / name
        assert path.stat().st_size > 10_000
        assert RUN in title(path)
        assert "extracted fine line" in title(path)
    assert "2.38 ps rms" in title(out / "jitter_by_source.png")


def test_missing_jitter_summary_is_named(tmp_path, capsys):
    build = run_folder(tmp_path)
    missing = build / "spec" / "jitter" / "ss" / "jitter.json"
    missing.unlink()
    out = tmp_path / "plots"
    with pytest.raises(RunFileError, match=re.escape(str(missing))):
        draw(build, RUN, out, workdir=tmp_path / "model")
    assert not out.exists()

    status = make_plots.main(["--build", str(build), "--lanes", str(tmp_path / "strobe_lanes"), "--run", RUN,
                              "--out", str(out)])
    assert status == 1
    assert str(missing) in capsys.readouterr().err


def test_missing_corner_table_is_named(tmp_path):
    build = run_folder(tmp_path)
    missing = build / "spec" / "line" / "ff" / "copy_table.json"
    missing.unlink()
    with pytest.raises(RunFileError, match=re.escape(str(missing))):
        draw(build, RUN, tmp_path / "plots", workdir=tmp_path / "model")


def test_missing_run_folder_is_named(tmp_path):
    with pytest.raises(RunFileError, match=re.escape(str(tmp_path / "absent"))):
        draw(tmp_path / "absent", RUN, tmp_path / "plots")


# ------------------------------------------------------- garbled inputs --

def test_garbled_jitter_summary_is_named(tmp_path):
    build = run_folder(tmp_path)
    path = build / "spec" / "jitter" / "ss" / "jitter.json"
    path.write_text('{"corner": "ss", "edges": ')
    with pytest.raises(RunFileError, match=re.escape(str(path))):
        draw(build, RUN, tmp_path / "plots")


def test_summary_without_worst_edge_is_named(tmp_path):
    build = run_folder(tmp_path)
    path = build / "spec" / "jitter" / "ss" / "jitter.json"
    summary = json.loads(path.read_text())
    del summary["worst_edge"]
    path.write_text(json.dumps(summary))
    with pytest.raises(RunFileError, match=re.escape(str(path)) + ".*worst_edge"):
        draw(build, RUN, tmp_path / "plots")


def test_table_of_another_corner_is_named(tmp_path):
    build = run_folder(tmp_path)
    path = build / "spec" / "line" / "ss" / "copy_table.json"
    shutil.copy(CASES / TABLES["ff"], path)
    with pytest.raises(RunFileError, match=re.escape(str(path)) + ".*corner ff"):
        draw(build, RUN, tmp_path / "plots")


def test_table_with_short_row_is_named(tmp_path):
    build = run_folder(tmp_path)
    path = build / "spec" / "line" / "tt" / "copy_table.json"
    table = json.loads(path.read_text())
    table["coarse"]["01"]["rise"] = table["coarse"]["01"]["rise"][:-1]
    path.write_text(json.dumps(table))
    with pytest.raises(RunFileError, match=re.escape(str(path))):
        draw(build, RUN, tmp_path / "plots")


# ---------------------------------------------------- fine line source --

def test_fine_line_source(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CELLS.format(bench="line"))
    assert fine_line_source(tmp_path) == "extracted"
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CELLS.format(bench="line"))
    assert fine_line_source(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench line\n")
    with pytest.raises(RunFileError, match="no fine_line"):
        fine_line_source(tmp_path)


def test_missing_cells_file_is_named(tmp_path):
    build = run_folder(tmp_path)
    missing = build / "spec" / "jitter" / "ss" / "cells.spice"
    missing.unlink()
    with pytest.raises(RunFileError, match=re.escape(str(missing))):
        draw(build, RUN, tmp_path / "plots")


def test_mixed_fine_line_sources_fail(tmp_path):
    build = run_folder(tmp_path)
    (build / "spec" / "line" / "ss" / "cells.spice").write_text(SCHEMATIC_CELLS.format(bench="line"))
    with pytest.raises(RunFileError, match="mix extracted and schematic"):
        draw(build, RUN, tmp_path / "plots")


# ----------------------------------------------------------- lane sweep --

def lane_folder(tmp_path, corners=("tt", "ss", "ff"), offsets=range(-32, 32), cells=EXTRACTED_CELLS):
    build = tmp_path / "strobe_lanes"
    for index, corner in enumerate(corners):
        folder = build / "spec" / "lanes" / corner
        folder.mkdir(parents=True)
        step = 4.4 + index
        sweep = [{"offset": offset, "coarse": 5, "fine": 5, "clamp": False,
                  "rise_ps": 900 + step * offset, "fall_ps": 890 + step * offset} for offset in offsets]
        (folder / "lanes_sweep.json").write_text(json.dumps(
            {"corner": corner, "trim": "10", "slave_code": [5, 5], "step_half": 29, "sweep": sweep}))
        (folder / "cells.spice").write_text(cells.format(bench="lanes"))
    return build


def test_lane_plot_is_drawn_and_named_by_the_run(tmp_path):
    path = make_plots.draw_lanes(lane_folder(tmp_path), RUN, tmp_path / "plots")
    assert path.name == "lane_offset_corners.png"
    assert path.stat().st_size > 10_000
    assert RUN in title(path)
    assert "extracted fine line" in title(path)


def test_lane_sweep_reads_its_delays(tmp_path):
    sweep = make_plots.lane_sweep(lane_folder(tmp_path), "ss")
    assert sweep["points"][0] == (-32, 900 - 5.4 * 32, 890 - 5.4 * 32, False)
    assert sweep["step_half"] == 29


def test_missing_lane_corner_is_named(tmp_path):
    with pytest.raises(RunFileError, match="ff.*no offset sweep"):
        make_plots.draw_lanes(lane_folder(tmp_path, corners=("tt", "ss")), RUN, tmp_path / "plots")


def test_short_lane_sweep_is_named(tmp_path):
    with pytest.raises(RunFileError, match="every offset"):
        make_plots.draw_lanes(lane_folder(tmp_path, offsets=range(-31, 32)), RUN, tmp_path / "plots")


def test_lane_sweep_of_another_corner_is_named(tmp_path):
    build = lane_folder(tmp_path)
    path = build / "spec" / "lanes" / "ss" / "lanes_sweep.json"
    data = json.loads(path.read_text())
    data["corner"] = "tt"
    path.write_text(json.dumps(data))
    with pytest.raises(RunFileError, match="of corner tt, not ss"):
        make_plots.draw_lanes(build, RUN, tmp_path / "plots")
