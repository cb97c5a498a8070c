# ----------------------------------------------------------------------------
# test_sweeps.py    sweep reduction, decks and committed tables
# ----------------------------------------------------------------------------
import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benchlib.corner import CORNERS, LIMITS, standalone_corner
from benchlib.spice import SimulationError
from measure.edges import MeasurementError
from sweeps import cells, gmid, run
from sweeps.table import GENERATOR, TableError, read_csv_table, table_text, write_table

TABLES = Path(__file__).resolve().parent.parent / "sweeps" / "tables"
VDD = 1.2


# --------------------------------------------------------------- waveforms --

def ramp(time, start, width, rising):
    """0 to VDD (or back) linearly over width from start."""
    fraction = np.clip((time - start) / width, 0.0, 1.0)
    return VDD * fraction if rising else VDD * (1.0 - fraction)


def pulse(time, rise_at, rise_width, fall_at, fall_width):
    return ramp(time, rise_at, rise_width, True) - VDD + ramp(time, fall_at, fall_width, False)


def inverter_waves(capacitance=2e-15):
    # Input 100 ps ramps at 1.0 ns and 3.0 ns; output falls 200 ps wide, rises 100 ps wide
    time = np.arange(0.0, 5e-9, 0.1e-12)
    vin = pulse(time, 1.0e-9, 100e-12, 3.0e-9, 100e-12)
    vout = VDD - pulse(time, 1.05e-9, 200e-12, 3.2e-9, 100e-12)
    isense = capacitance * np.gradient(vin, time)
    return time, vin, vout, isense


# ------------------------------------------------------------ cell edges --

def test_known_delays_and_slews():
    figures, capacitance = cells.inverting_edges(*inverter_waves(), VDD)
    delay, slew, in_slew = figures["fall"]
    assert delay == pytest.approx(100e-12, abs=0.2e-12)
    assert slew == pytest.approx(120e-12, abs=0.2e-12)
    assert in_slew == pytest.approx(60e-12, abs=0.2e-12)
    delay, slew, in_slew = figures["rise"]
    assert delay == pytest.approx(200e-12, abs=0.2e-12)
    assert slew == pytest.approx(60e-12, abs=0.2e-12)


def test_known_pin_capacitance():
    _, capacitance = cells.inverting_edges(*inverter_waves(3e-15), VDD)
    assert capacitance["rise"] == pytest.approx(3e-15, rel=0.01)
    assert capacitance["fall"] == pytest.approx(3e-15, rel=0.01)


def test_falling_input_first():
    time, vin, vout, isense = inverter_waves()
    figures, capacitance = cells.inverting_edges(time, VDD - vin, VDD - vout, -isense, VDD)
    assert figures["rise"][0] == pytest.approx(100e-12, abs=0.2e-12)
    assert figures["fall"][0] == pytest.approx(200e-12, abs=0.2e-12)
    assert capacitance["fall"] == pytest.approx(2e-15, rel=0.01)


def test_non_inverting_output_fails():
    time, vin, vout, isense = inverter_waves()
    with pytest.raises(MeasurementError):
        cells.inverting_edges(time, vin, VDD - vout, isense, VDD)


def test_reversed_pin_current_fails():
    time, vin, vout, isense = inverter_waves()
    with pytest.raises(MeasurementError):
        cells.inverting_edges(time, vin, vout, -isense, VDD)


def test_glitch_fails():
    time, vin, vout, isense = inverter_waves()
    vout = vout.copy()
    vout[(time > 2.0e-9) & (time < 2.1e-9)] = VDD
    with pytest.raises(MeasurementError):
        cells.inverting_edges(time, vin, vout, isense, VDD)


def test_missing_edge_fails():
    time, vin, vout, isense = inverter_waves()
    with pytest.raises(MeasurementError):
        cells.inverting_edges(time, vin, np.full_like(vout, VDD), isense, VDD)


@pytest.mark.parametrize("damage", ["nan", "short", "empty"])
def test_garbled_waveform_fails(damage):
    time, vin, vout, isense = inverter_waves()
    if damage == "nan":
        vout = vout.copy()
        vout[100] = np.nan
    elif damage == "short":
        isense = isense[:-1]
    else:
        time, vin, vout, isense = (np.array([]),) * 4
    with pytest.raises(MeasurementError):
        cells.inverting_edges(time, vin, vout, isense, VDD)


# ------------------------------------------------------------------- fit --

def test_fit_known_line():
    intercept, slope, residual = cells.load_fit([2, 5, 10, 80], [16, 25, 40, 250])
    assert (intercept, slope) == pytest.approx((10.0, 3.0))
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_fit_ignores_order():
    assert cells.load_fit([80, 2, 10], [250, 16, 40]) == pytest.approx(cells.load_fit([2, 10, 80], [16, 40, 250]))


@pytest.mark.parametrize("loads, delays", [([0, 1, 2], [0, 1, 0]), ([0, 1, 2], [0, -1, 0]),
                                           ([2, 1, 0], [1, 0, 1]), ([0, 1, 2], [1, 0, 1])])
def test_fit_worst_residual_either_sign(loads, delays):
    _, slope, residual = cells.load_fit(loads, delays)
    assert slope == pytest.approx(0.0, abs=1e-9)
    assert residual == pytest.approx(2 / 3)


@pytest.mark.parametrize("loads, delays", [([5], [20]), ([5, 5], [20, 21]), ([5, 10], [20]),
                                           ([5, 10], [20, np.nan])])
def test_fit_bad_input_fails(loads, delays):
    with pytest.raises(MeasurementError):
        cells.load_fit(loads, delays)


def test_fit_rows_groups_by_edge():
    rows = [["c", "A", "rise", 1, 5.0], ["c", "A", "rise", 2, 7.0],
            ["c", "A", "fall", 1, 9.0], ["c", "A", "fall", 2, 13.0]]
    fits = cells.fit_rows(rows)
    assert [fit[:3] for fit in fits] == [["c", "A", "rise"], ["c", "A", "fall"]]
    assert fits[0][4] == pytest.approx(2.0)
    assert fits[1][4] == pytest.approx(4.0)


# ----------------------------------------------------------------- gm/ID --

def subthreshold(slope_factor=1.4, thermal=0.025852):
    vgs = np.arange(0.0, 0.4, 0.01)
    ids = 1e-12 * np.exp(vgs / (slope_factor * thermal))
    gm = ids / (slope_factor * thermal)
    return vgs, ids, gm, 0.01 * ids, np.full_like(vgs, 2e-15)


def test_gmid_known_answer():
    vgs, ids, gm, gds, cgg = subthreshold()
    rows = gmid.gmid_rows(vgs, 2 * ids, 2 * gm, 2 * gds, 2 * cgg, width_um=2.0)
    row = rows[20]
    assert row[0] == pytest.approx(0.2)
    assert row[1] == pytest.approx(ids[20])
    assert row[2] == pytest.approx(1 / (1.4 * 0.025852))
    assert row[3] == pytest.approx(gm[20] / (2 * np.pi * 2e-15))
    assert row[4] == pytest.approx(2.0)
    assert row[5] == pytest.approx(100 / (1.4 * 0.025852))


def test_gmid_wrong_gm_fails():
    vgs, ids, gm, gds, cgg = subthreshold()
    with pytest.raises(MeasurementError):
        gmid.gmid_rows(vgs, ids, 2 * gm, gds, cgg, width_um=1.0)


@pytest.mark.parametrize("damage", ["negative", "reversed", "nan", "short"])
def test_gmid_garbled_fails(damage):
    vgs, ids, gm, gds, cgg = subthreshold()
    if damage == "negative":
        ids, gm = -ids, -gm
    elif damage == "reversed":
        vgs = vgs[::-1]
    elif damage == "nan":
        cgg = cgg.copy()
        cgg[3] = np.nan
    else:
        gds = gds[:-1]
    with pytest.raises(MeasurementError):
        gmid.gmid_rows(vgs, ids, gm, gds, cgg, width_um=1.0)


# ----------------------------------------------------------------- decks --

def test_decks_hold_kit_devices_only(tmp_path):
    corner = standalone_corner("tt", tmp_path)
    for text in (gmid.deck(corner, "nmos").text(), cells.deck(corner, "sg13g2_nand2_1").text()):
        assert "/spice/" not in text.replace("sg13g2_stdcell/spice/", "")
        assert "set num_threads=1" in text
        assert "method=trap" in text


def test_pmos_deck_biases_source_over_gate(tmp_path):
    corner = standalone_corner("ss", tmp_path)
    text = gmid.deck(corner, "pmos").text()
    assert "Vgs source gate 0" in text
    assert "Vsource source 0 1.1400" in text
    assert "Vdrain drain 0 0.5700" in text
    assert "dc Vgs 0 1.1400 0.01" in text


def test_nand_pins_map_to_ports():
    assert cells.cell_instance("d", "sg13g2_nand2_1", "A", "x", "y") == "Xd y x VDD VDD VSS sg13g2_nand2_1"
    assert cells.cell_instance("d", "sg13g2_nand2_1", "B", "x", "y") == "Xd y VDD x VDD VSS sg13g2_nand2_1"
    assert cells.cell_instance("d", "sg13g2_inv_2", "A", "x", "y") == "Xd y x VDD VSS sg13g2_inv_2"


def test_cell_deck_step_limit(tmp_path):
    text = cells.deck(standalone_corner("tt", tmp_path), "sg13g2_inv_1").text()
    assert f"tran 1p {cells.STOP_NS}n 0 {cells.MAX_STEP_PS}p" in text
    assert cells.MAX_STEP_PS <= 10


# ------------------------------------------------------------ run script --

def test_failed_simulation_exits_non_zero_and_writes_nothing(tmp_path, monkeypatch):
    def refuse(deck, name, workdir=None, timeout=3600):
        raise SimulationError(f"{name}: refused")

    monkeypatch.setattr(run, "run_deck", refuse)
    tables = tmp_path / "tables"
    status = run.main(["--corners", "tt", "--tables", str(tables), "--workdir", str(tmp_path / "work")])
    assert status == 1
    assert not tables.exists() or not any(tables.iterdir())


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(SimulationError):
        gmid.read_sweep(tmp_path / "absent.txt", "nmos")
    with pytest.raises(SimulationError):
        cells.read_cell(tmp_path / "absent.txt", "sg13g2_inv_1", VDD)


# ---------------------------------------------------------------- tables --

def test_table_round_trip(tmp_path):
    path = tmp_path / "t.csv"
    write_table(path, ["corner tt"], ["a", "b"], [["x", 1.234567], ["y", 2]])
    notes, columns, rows = read_csv_table(path)
    assert notes == ["corner tt"]
    assert columns == ["a", "b"]
    assert rows == [["x", "1.2346"], ["y", "2"]]


@pytest.mark.parametrize("text", ["a,b\n1,2\n", GENERATOR + "\na,b\n1\n", GENERATOR + "\na,b\n", ""])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "t.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        read_csv_table(path)


def test_ragged_row_is_refused():
    with pytest.raises(TableError):
        table_text([], ["a", "b"], [[1]])


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        read_csv_table(tmp_path / "absent.csv")


# ------------------------------------------------------- committed tables --

def committed(name):
    notes, columns, rows = read_csv_table(TABLES / name)
    return notes, columns, rows


def test_index_lists_every_table():
    _, columns, rows = committed("index.csv")
    assert columns == ["file", "corner", "content"]
    names = {row[0] for row in rows}
    for corner in CORNERS:
        for stem in ("gmid_nmos", "gmid_pmos", "cell_delay", "cell_fit", "cell_pins"):
            assert f"{stem}_{corner}.csv" in names
    for name in names:
        committed(name)


def delay_table(corner):
    _, columns, rows = committed(f"cell_delay_{corner}.csv")
    assert columns == cells.DELAY_COLUMNS
    return {tuple(row[:4]): float(row[4]) for row in rows}


def test_delay_tables_cover_every_case():
    expected = {(cell, pin, edge, str(load)) for cell, pins in cells.CELLS.items() for pin in pins
                for edge in ("rise", "fall") for load in cells.LOADS_FF}
    for corner in CORNERS:
        assert set(delay_table(corner)) == expected


def test_slow_corner_is_slowest():
    slow, typical, fast = (delay_table(corner) for corner in ("ss", "tt", "ff"))
    for key in typical:
        assert slow[key] > typical[key] > fast[key], key


def test_delay_grows_with_load_and_drive_helps():
    table = delay_table("tt")
    for cell, pins in cells.CELLS.items():
        for pin in pins:
            for edge in ("rise", "fall"):
                series = [table[(cell, pin, edge, str(load))] for load in cells.LOADS_FF]
                assert all(np.diff(series) > 0)
    assert table[("sg13g2_inv_4", "A", "fall", "80")] < table[("sg13g2_inv_1", "A", "fall", "80")] / 2


def test_gmid_tables_are_physical():
    with open(LIMITS, "rb") as handle:
        temperature = {entry["name"]: entry["temp"] for entry in tomllib.load(handle)["corner"]}
    for corner in CORNERS:
        thermal = 8.617e-5 * (temperature[corner] + 273.15)
        for kind in gmid.DEVICES:
            _, columns, rows = committed(f"gmid_{kind}_{corner}.csv")
            assert columns == gmid.COLUMNS
            values = np.array(rows, dtype=float)
            assert set(values[:, 0]) == set(gmid.LENGTHS_UM)
            assert np.all(values[:, 3] > 1) and np.all(values[:, 3] < 1 / thermal)
            assert np.all(values[:, 2] > 0)
            assert np.all(values[:, 4] > 0) and np.all(values[:, 4] < 200e9)


# ------------------------------------------------------ kit Liberty check --

LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def liberty_slope(cell, pin, edge):
    """ps per fF between the two lightest loads at the fastest input slew of the typical Liberty."""
    text = LIBERTY.read_text()
    start = text.index(f"cell ({cell})")
    body = text[start:text.index("cell (", start + 1)]
    timing = body[body.index(f'related_pin : "{pin}"'):]
    table = timing[timing.index(f"cell_{edge} ("):]
    loads = [float(value) for value in re.search(r'index_2 \("([^"]+)"\)', table).group(1).split(",")]
    delays = [float(value) for value in re.search(r'values \( \\\s*"([^"]+)"', table).group(1).split(",")]
    return (delays[1] - delays[0]) / (loads[1] - loads[0])


@pytest.mark.parametrize("cell, pin", [("sg13g2_inv_1", "A"), ("sg13g2_inv_4", "A"),
                                       ("sg13g2_nand2_1", "A"), ("sg13g2_nand2_1", "B"),
                                       ("sg13g2_nand2_2", "B")])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_typical_slope_agrees_with_kit_liberty(cell, pin, edge):
    _, _, rows = committed("cell_fit_tt.csv")
    fitted = {tuple(row[:3]): float(row[4]) for row in rows}
    assert fitted[(cell, pin, edge)] == pytest.approx(liberty_slope(cell, pin, edge), rel=0.15)
