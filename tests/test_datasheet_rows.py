# ----------------------------------------------------------------------------
# test_datasheet_rows.py    datasheet row tables on a small run
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

from doc import datasheet_rows
from doc.datasheet_rows import least_margin, margin

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
RUN = "whole .ci/run of commit 0000000"

STROBE_VALUES = (CASES / "datasheet_small_values.csv").read_text()
FINE_VALUES = (CASES / "datasheet_small_fine_values.csv").read_text()
LANES_VALUES = (CASES / "datasheet_small_lanes_values.csv").read_text()


# --------------------------------------------------------------- helpers --

def generate(tmp_path, strobe_values=STROBE_VALUES, fine_values=FINE_VALUES, lanes_values=LANES_VALUES):
    """Run the generator on the small configurations; return its status, output and stderr."""
    strobe = tmp_path / "strobe.csv"
    fine = tmp_path / "fine.csv"
    if strobe_values is not None:
        strobe.write_text(strobe_values)
    if fine_values is not None:
        fine.write_text(fine_values)
    lanes = tmp_path / "lanes.csv"
    if lanes_values is not None:
        lanes.write_text(lanes_values)
    output = tmp_path / "rows.rst"
    run = subprocess.run(
        [sys.executable, "doc/datasheet_rows.py", "--run", RUN,
         "--strobe-config", str(CASES / "datasheet_small.toml"),
         "--fine-config", str(CASES / "datasheet_small_fine.toml"),
         "--lanes-config", str(CASES / "datasheet_small_lanes.toml"),
         "--strobe-values", str(strobe), "--fine-values", str(fine), "--lanes-values", str(lanes),
         "--root", str(ROOT), "-o", str(output)],
        cwd=ROOT, capture_output=True, text=True)
    text = output.read_text(encoding="utf-8") if output.exists() else None
    return run.returncode, text, run.stderr


def rows_of(text):
    """Cells of every table row, keyed by the row name."""
    rows, cells = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            cells = [line[len("   * - "):]]
            if cells[0].startswith("``"):
                rows[cells[0].split("``")[1]] = cells
        elif line.startswith("     -") and cells is not None:
            cells.append(line[len("     -"):].strip())
    return rows


def sections_of(text):
    """Row names under each section title."""
    sections, title = {}, None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if index + 1 < len(lines) and set(lines[index + 1]) == {"-"} and len(lines[index + 1]) == len(line):
            title = line
            sections[title] = []
        elif line.startswith("   * - ``") and title:
            sections[title].append(line.split("``")[1])
    return sections


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    status, text, error = generate(tmp_path_factory.mktemp("rows"))
    assert status == 0, error
    return text


# ---------------------------------------------------------------- margins --

def test_margin_sign_and_size():
    assert margin({"max": 429}, 387.7) == pytest.approx(41.3)
    assert margin({"max": 8}, 9.84) == pytest.approx(-1.84)
    assert margin({"min": 665}, 1041) == pytest.approx(376)
    assert margin({"min": 9}, 8.5) == pytest.approx(-0.5)
    assert margin({"min": 0.85, "max": 1.15}, 1.12) == pytest.approx(0.03)
    assert margin({"min": 0.85, "max": 1.15}, 0.87) == pytest.approx(0.02)
    assert margin({"min": -6, "max": 6}, -6.5) == pytest.approx(-0.5)
    assert margin({}, 1.5) is None


def test_least_margin_in_both_orders():
    row = {"min": 0.85, "max": 1.15}
    assert least_margin(row, [0.87, 1.12]) == pytest.approx(0.02)
    assert least_margin(row, [1.12, 0.87]) == pytest.approx(0.02)
    row = {"max": 20}
    assert least_margin(row, [9.92, 5.775]) == pytest.approx(10.08)
    assert least_margin(row, [5.775, 9.92]) == pytest.approx(10.08)


# ----------------------------------------------------------------- tables --

def test_max_row(table):
    row = rows_of(table)["delay_low"]
    assert row[1:] == ["≤ 429 ps", "272.6", "387.7", "199.5", "41.3 ps",
                       "line bench, extracted fine_line, other blocks schematic"]


def test_min_row(table):
    row = rows_of(table)["delay_high"]
    assert row[1:6] == ["≥ 665 ps", "1418", "1985", "1041", "376 ps"]


def test_two_sided_rows_worst_side(table):
    rows = rows_of(table)
    assert rows["ratio_top"][1] == "0.85 to 1.15"
    assert rows["ratio_top"][5] == "0.03"
    assert rows["ratio_bottom"][5] == "0.02"


def test_missed_rows_negative(table):
    rows = rows_of(table)
    assert rows["delay_low_missed"][5] == "-2.5 ps"
    assert rows["lock_above_missed"][5] == "-0.5 fine steps"


def test_sampled_row(table):
    row = rows_of(table)["mismatch"]
    assert row[1] == "±25 ps"
    assert row[2] == "-19.4 to 22, 3sigma of 30 samples"
    assert row[3:5] == ["", ""]
    assert row[5] == "3 ps"
    assert row[6].startswith("match bench")


def test_row_without_values(table):
    row = rows_of(table)["settle"]
    assert row[2:6] == ["not measured"] * 4
    assert row[6] == "model bench, edge-by-edge model"


def test_missing_corner_and_stretch(table):
    row = rows_of(table)["dnl"]
    assert row[0].endswith("(stretch)")
    assert row[2:5] == ["0.1", "0.2", "not measured"]
    assert row[5] == "0.3 LSB (without ff)"


def test_row_without_limit_and_single_corner(table):
    rows = rows_of(table)
    assert rows["power"][1:6] == ["none", "1.5", "", "", "no limit"]
    assert rows["logic_cases"][1:6] == ["≤ 0", "0", "", "", "0"]
    assert rows["logic_cases"][6] == "logic bench, RTL"


def test_sources_of_deck_and_drawn_line(table):
    rows = rows_of(table)
    assert rows["skew"][5:] == ["0.5 ps", "ck_rx bench, schematic"]
    assert rows["drawn_ratio"][5:] == ["0.1199", "fine bench, extracted fine_line"]


def test_groups_and_run_name(table):
    sections = sections_of(table)
    assert sections == {
        "5.1 Delay line": ["delay_low", "delay_high", "ratio_top", "ratio_bottom",
                           "delay_low_missed", "lock_above_missed", "dnl"],
        "5.2 Loop": ["settle"],
        "5.3 Slave": ["mismatch"],
        "5.4 Logic": ["logic_cases"],
        "5.5 Power": ["power"],
        "5.6 Byte lanes": ["lane_step", "lane_power"],
        "5.7 Fine line": ["drawn_ratio"],
        "5.8 Own rows": ["skew"],
    }
    assert table.splitlines()[0].startswith(".. generated by doc/datasheet_rows.py")
    assert RUN in table.splitlines()[0]
    assert table.count(f"values from the {RUN}.") == 8


def test_lane_rows_keep_their_group_and_margin(table):
    rows = rows_of(table)
    assert rows["lane_power"][2:4] == ["0.601", ""]
    assert rows["lane_power"][5].startswith("-0.001")
    assert rows["lane_step"][5].startswith("-2.022")


def test_missing_lanes_values_fail(tmp_path):
    status, text, error = generate(tmp_path, lanes_values=None)
    assert status != 0
    assert "no values file" in error


# --------------------------------------------------------------- failures --

@pytest.mark.parametrize("change, message", [
    (("delay_low,ss,387.7", "delay_low,ss,38x.7"), "not a number"),
    (("delay_low,ss,387.7", "delay_low,ss,nan"), "not finite"),
    (("delay_low,ss,387.7,ps,schematic", "delay_low,ss,387.7,ps"), "fields"),
    (("delay_low,ss,387.7", "delay_lo,ss,387.7"), "not defined"),
    (("delay_low,ss,387.7", "delay_low,sf,387.7"), "unknown corner"),
    (("delay_low,ss,387.7,ps", "delay_low,ss,387.7,ns"), "unit"),
    (("delay_low,ss,387.7", "delay_low,tt,387.7"), "second value"),
    (("delay_low,ss,387.7", 'delay_low,"tt, 3sigma of 30 samples",387.7'), "not a sampled row"),
    (('"tt, 3sigma of 30 samples",22.0', '"tt, 3sigma of 20 samples",22.0'), "asks for"),
    (("row,where,value,unit,netlist", "row,corner,value,unit,netlist"), "header"),
])
def test_garbled_values_fail(tmp_path, change, message):
    assert change[0] in STROBE_VALUES
    status, text, error = generate(tmp_path, strobe_values=STROBE_VALUES.replace(change[0], change[1], 1))
    assert status != 0
    assert message in error
    assert text is None


def test_empty_values_fail(tmp_path):
    status, text, error = generate(tmp_path, fine_values="")
    assert status != 0
    assert "header" in error


def test_missing_values_fail(tmp_path):
    status, text, error = generate(tmp_path, fine_values=None)
    assert status != 0
    assert "no values file" in error
    assert text is None


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(datasheet_rows.RowsError, match="no configuration"):
        datasheet_rows.Config(tmp_path / "none.toml", ROOT)


def test_row_note_follows_its_text(monkeypatch):
    config = datasheet_rows.Config(CASES / "datasheet_small.toml", ROOT)
    monkeypatch.setattr(datasheet_rows, "NOTES", {"settle": "Read at one code."})
    noted = datasheet_rows.table_row(config, "settle", {})
    plain = datasheet_rows.table_row(config, "power", {})
    assert noted[0].endswith(". Read at one code.")
    assert noted[0].startswith("``settle``")
    assert "Read at one code." not in plain[0]
