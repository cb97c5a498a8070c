# ----------------------------------------------------------------------------
# test_model_table.py    copy delay table and codes
# ----------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model.table import Code, CopyTable, MissingTrim, TableError, scaled_fine

CASE = Path(__file__).parent / "cases" / "copy_table_tt.json"


@pytest.fixture
def data():
    return json.loads(CASE.read_text())


# ------------------------------------------------------------------- delays --

def test_delay_at_code_zero(data):
    table = CopyTable(data)
    assert table.delay(Code(0, 0, 1)) == pytest.approx(280.0)
    assert table.delay(Code(0, 0, 1), "fall") == pytest.approx(283.0)


def test_delay_adds_fine_over_fine_zero(data):
    table = CopyTable(data)
    assert table.delay(Code(2, 6, 1)) == pytest.approx(470.0)
    assert table.delay(Code(5, 19, 3)) == pytest.approx(284.0 + 400.0 + 133.0)
    assert table.delay(Code(5, 19, 3), "fall") == pytest.approx(287.0 + 400.0 + 585.3 - 447.0)


def test_fine_row_is_taken_relative_to_its_own_zero(data):
    data["fine"]["01"]["rise"] = [value + 100.0 for value in data["fine"]["01"]["rise"]]
    assert CopyTable(data).delay(Code(2, 6, 1)) == pytest.approx(470.0)


def test_steps(data):
    table = CopyTable(data)
    assert table.fine_step(1) == pytest.approx(5.0)
    assert table.fine_step(0) == pytest.approx(4.0)
    assert table.coarse_step(1) == pytest.approx(80.0)


def test_lock_code_533(data):
    # 2 x 470 ps is the first master delay over 938.1 ps
    assert CopyTable(data).lock_code(1e6 / 533 / 2) == Code(2, 6, 1)


def test_lock_code_moves_with_offset(data):
    table = CopyTable(data)
    assert table.lock_code(1e6 / 533 / 2, offset_ps=10.0) == Code(2, 7, 1)
    assert table.lock_code(1e6 / 533 / 2, offset_ps=-10.0) == Code(2, 5, 1)


def test_lock_code_out_of_range_fails(data):
    with pytest.raises(TableError):
        CopyTable(data).lock_code(5000.0)


# -------------------------------------------------------------------- codes --

def test_positions_round_trip():
    for position in range(0, 16 * 15 + 20):
        code = Code.at_position(position, 1)
        assert code.position == position
        assert code.fine <= 19


def test_rollover_entries_share_a_position():
    assert Code(3, 4, 1).position == Code(2, 20 - 1, 1).position + 1
    assert Code(2, 15, 1).position == Code(3, 0, 1).position - 1


@pytest.mark.parametrize("values", [(16, 0, 1), (0, 20, 1), (0, 0, 4), (-1, 0, 1)])
def test_code_out_of_range_fails(values):
    with pytest.raises(TableError):
        Code(*values)


# ---------------------------------------------------------------- bad input --

def test_trim_missing_from_one_half_fails(data):
    del data["coarse"]["10"]
    with pytest.raises(TableError):
        CopyTable(data)


def test_reduced_table_fails_only_on_a_missing_trim(data):
    for trim in ("00", "11"):
        del data["coarse"][trim]
        del data["fine"][trim]
    table = CopyTable(data)
    assert table.trims == ("01", "10")
    assert table.delay(Code(2, 6, 1)) == pytest.approx(470.0)
    assert table.nearest_trim() == 1
    with pytest.raises(MissingTrim) as missing:
        table.delay(Code(2, 6, 3))
    assert missing.value.trim == "11"
    with pytest.raises(MissingTrim) as missing:
        table.fine_step(0)
    assert missing.value.trim == "00"
    with pytest.raises(TableError):
        CopyTable({"corner": "tt", "coarse": {}, "fine": {}})
    with pytest.raises(TableError):
        CopyTable({"corner": "tt", "coarse": {"21": {}}, "fine": {"21": {}}})


def test_short_row_fails(data):
    data["fine"]["01"]["fall"] = data["fine"]["01"]["fall"][:20]
    with pytest.raises(TableError):
        CopyTable(data)


def test_bad_values_fail(data):
    broken = copy.deepcopy(data)
    broken["coarse"]["01"]["rise"][3] = float("nan")
    with pytest.raises(TableError):
        CopyTable(broken)
    broken = copy.deepcopy(data)
    broken["coarse"]["01"]["rise"][3] = -1.0
    with pytest.raises(TableError):
        CopyTable(broken)
    broken = copy.deepcopy(data)
    del broken["fine"]["00"]["coarse"]
    with pytest.raises(TableError):
        CopyTable(broken)


def test_bad_edge_fails(data):
    with pytest.raises(TableError):
        CopyTable(data).delay(Code(0, 0, 1), "both")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "table.json"
    path.write_text('{"corner": "tt", "coarse": ')
    with pytest.raises(TableError):
        CopyTable.load(path)
    with pytest.raises(TableError):
        CopyTable.load(tmp_path / "missing.json")
    with pytest.raises(TableError):
        CopyTable([1, 2, 3])


# ------------------------------------------------------------------ trims ----

def test_nearest_trim(data):
    assert CopyTable(data).nearest_trim() == 1


def test_scaled_fine_steps(data):
    table = CopyTable(scaled_fine(data, 2.0))
    assert table.fine_step(1) == pytest.approx(10.0)
    assert table.delay(Code(2, 0, 1)) == pytest.approx(440.0)
    assert table.nearest_trim() == 0
    ratios = [16 * table.fine_step(trim) / table.coarse_step(trim) for trim in range(4)]
    assert all(abs(ratio - 1) > 0.15 for ratio in ratios)
    assert CopyTable(data).fine_step(1) == pytest.approx(5.0)


def test_scale_must_be_positive(data):
    with pytest.raises(TableError):
        scaled_fine(data, 0.0)


def test_data_round_trip_from_arrays(data):
    arrays = copy.deepcopy(data)
    arrays["coarse"]["01"]["rise"] = np.array(arrays["coarse"]["01"]["rise"])
    again = CopyTable(json.loads(json.dumps(CopyTable(arrays).data)))
    assert again.delay(Code(2, 6, 1)) == pytest.approx(470.0)
    assert again.delay(Code(7, 3, 2), "fall") == CopyTable(data).delay(Code(7, 3, 2), "fall")


# ------------------------------------------------------------- master path --

def test_master_without_measurement_is_the_copy_sum(data):
    table = CopyTable(data)
    assert table.master_delay(Code(2, 6, 1), Code(2, 6, 1)) == pytest.approx(470.0 + 474.2)
    assert table.master_correction(Code(2, 6, 1), Code(2, 6, 1)) == 0.0


def with_master(data, trim="01", positions=(38, 42), delay=(950.2, 987.0)):
    # Copy sums are 944.2 ps at position 38 and 985.0 ps at 42, so +6 and +2 ps
    data["master"] = {trim: {"positions": list(positions), "delay": list(delay)}}
    return data


def test_master_correction_known_answer(data):
    table = CopyTable(with_master(data))
    assert table.master_delay(Code(2, 6, 1), Code(2, 6, 1)) == pytest.approx(950.2)
    assert table.master_delay(Code(2, 10, 1), Code(2, 10, 1)) == pytest.approx(987.0)

    # Halfway, at the mean position of A and B
    assert table.master_correction(Code(2, 8, 1), Code(2, 8, 1)) == pytest.approx(4.0)
    assert table.master_correction(Code(2, 9, 1), Code(2, 7, 1)) == pytest.approx(4.0)
    assert table.master_correction(Code(2, 10, 1), Code(2, 7, 1)) == pytest.approx(3.5)
    assert table.master_delay(Code(2, 8, 1), Code(2, 8, 1)) == pytest.approx(480.0 + 484.6 + 4.0)


def test_master_correction_held_beyond_the_ends(data):
    table = CopyTable(with_master(data))
    assert table.master_correction(Code(0, 0, 1), Code(0, 0, 1)) == pytest.approx(6.0)
    assert table.master_correction(Code(9, 3, 1), Code(9, 3, 1)) == pytest.approx(2.0)


def test_master_correction_per_trim(data):
    table = CopyTable(with_master(data))
    assert table.master_correction(Code(2, 8, 2), Code(2, 8, 2)) == 0.0
    with pytest.raises(TableError):
        table.master_correction(Code(2, 8, 1), Code(2, 8, 2))


def test_master_correction_moves_the_lock_code(data):
    # +6 ps at 38 and above: 944.2 + 6 is past 948.1, 934.0 + 6 is not
    assert CopyTable(data).lock_code(1e6 / 533 / 2, offset_ps=10.0) == Code(2, 7, 1)
    table = CopyTable(with_master(data, positions=(30, 50), delay=(865.8 + 6.0, 1063.4 + 6.0)))
    assert table.lock_code(1e6 / 533 / 2, offset_ps=10.0) == Code(2, 6, 1)


def test_master_measurement_round_trips(data):
    table = CopyTable(with_master(data))
    again = CopyTable(json.loads(json.dumps(table.data)))
    assert again.master_correction(Code(2, 8, 1), Code(2, 8, 1)) == pytest.approx(4.0)


def test_scaled_fine_drops_the_master_measurement(data):
    scaled = CopyTable(scaled_fine(with_master(data), 2.0))
    assert scaled.master_correction(Code(2, 8, 1), Code(2, 8, 1)) == 0.0
    assert scaled.fine_step(1) == pytest.approx(10.0)


@pytest.mark.parametrize("entry", [
    {"positions": [38, 42], "delay": [950.2]},
    {"positions": [42, 38], "delay": [950.2, 987.0]},
    {"positions": [38, 38], "delay": [950.2, 987.0]},
    {"positions": [38.5, 42], "delay": [950.2, 987.0]},
    {"positions": [38, 400], "delay": [950.2, 987.0]},
    {"positions": [38, 42], "delay": [950.2, float("nan")]},
    {"positions": [], "delay": []},
    {"positions": [38, 42]},
    [950.2, 987.0],
])
def test_garbled_master_measurement_fails(data, entry):
    data["master"] = {"01": entry}
    with pytest.raises(TableError):
        CopyTable(data)


def test_master_measurement_of_an_absent_trim_fails(data):
    for trim in ("00", "11"):
        del data["coarse"][trim]
        del data["fine"][trim]
    with pytest.raises(TableError):
        CopyTable(with_master(data, trim="11"))
    with pytest.raises(TableError):
        CopyTable(with_master(data, trim="1"))
