# ----------------------------------------------------------------------------
# test_line_bench.py    line bench figures from a copy table
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benchlib import SimulationError
from benchlib.corner import standalone_corner
from benches import line
from benches.line import figures, quarter_codes, quarter_figures
from measure.edges import MeasurementError

UNITS = {"00": 4.2, "01": 4.6, "10": 5.0, "11": 5.5}


def table(fall_offset=0.0, step=80.0):
    coarse = 300.0 + step * np.arange(16)
    result = {"corner": "tt", "coarse": {}, "fine": {}, "top": {}, "trim_leak": 0.3}
    for trim, unit in UNITS.items():
        fine = coarse[4] + unit * np.arange(21)
        result["coarse"][trim] = {"rise": list(coarse), "fall": list(coarse + fall_offset)}
        result["fine"][trim] = {"coarse": 4, "rise": list(fine), "fall": list(fine + fall_offset)}
        top = coarse[-1] + unit * 19
        result["top"][trim] = {"coarse": 15, "fine": 19, "rise": top, "fall": top + fall_offset}
    return result


def test_figures_known_answer():
    values, chosen = figures(table())
    assert chosen == "10"
    assert values["trim_chosen"] == 2
    assert values["delay_min_ps"] == pytest.approx(300.0)
    assert values["delay_max_ps"] == pytest.approx(1500.0 + 4.2 * 19)
    assert values["coarse_step_min_ps"] == pytest.approx(80.0)
    assert values["coarse_step_max_ps"] == pytest.approx(80.0)
    assert values["fine_range_ratio"] == pytest.approx(1.0)
    assert values["fine_range_ratio_trim00"] == pytest.approx(16 * 4.2 / 80.0)
    assert values["fine_dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["fine_step_max_ps"] == pytest.approx(5.0)
    assert values["rise_fall_max_ps"] == pytest.approx(0.0)
    assert values["lock533_steps_min"] == pytest.approx((1e3 / 0.533 / 4 - 300.0) / 5.0)
    assert values["trim_leak_ps"] == pytest.approx(0.3)


def test_figures_take_the_worse_edge_in_both_orders():
    late_fall = figures(table(fall_offset=12.0))[0]
    early_fall = figures(table(fall_offset=-12.0))[0]
    assert late_fall["delay_min_ps"] == pytest.approx(312.0)
    assert early_fall["delay_min_ps"] == pytest.approx(300.0)
    assert late_fall["delay_max_ps"] == pytest.approx(1500.0 + 4.2 * 19)
    assert early_fall["delay_max_ps"] == pytest.approx(1488.0 + 4.2 * 19)
    assert late_fall["rise_fall_max_ps"] == pytest.approx(12.0)


def test_figures_rise_fall_difference_at_any_trim():
    # A fall 9 ps late at one fine code of trim 00 alone, which the search does not keep
    skewed = table()
    skewed["fine"]["00"]["fall"][7] += 9.0
    values, chosen = figures(skewed)
    assert chosen == "10"
    assert values["rise_fall_max_ps"] == pytest.approx(9.0)
    skewed["top"]["11"]["rise"] += 11.0
    assert figures(skewed)[0]["rise_fall_max_ps"] == pytest.approx(11.0)


def test_figures_fine_step_of_either_edge():
    wide = table()
    wide["fine"]["10"]["fall"] = list(np.array(wide["fine"]["10"]["fall"]) + 6.0 * (np.arange(21) >= 9))
    assert figures(wide)[0]["fine_step_max_ps"] == pytest.approx(11.0)


def test_figures_lock_position_from_the_mean_edge():
    late = figures(table(fall_offset=20.0))[0]
    assert late["lock533_steps_min"] == pytest.approx((1e3 / 0.533 / 4 - 310.0) / 5.0)


def test_figures_slow_coarse_step():
    values = figures(table(step=160.0))[0]
    assert values["coarse_step_max_ps"] == pytest.approx(160.0)
    assert values["fine_range_ratio"] == pytest.approx(16 * 5.5 / 160.0)


def test_figures_missing_trim_fails():
    broken = table()
    del broken["fine"]["11"]
    with pytest.raises(KeyError):
        figures(broken)


def test_quarter_codes_at_a_quarter_period():
    # Code 4 reaches 620 ps, and one 5 ps unit gives the 625 ps quarter period
    assert quarter_codes(table(), "10") == [(4, 1)]


def test_quarter_codes_from_the_mean_edge():
    # A fall 10 ps late moves the mean 5 ps, one unit less of trim 10
    assert quarter_codes(table(fall_offset=10.0), "10") == [(4, 0)]
    assert quarter_codes(table(fall_offset=-10.0), "10") == [(4, 2)]


def test_quarter_codes_follow_the_trim():
    # Code 4 reaches 608 ps, 17 ps short: four 4.2 ps units or three 5.5 ps units
    assert quarter_codes(table(step=77.0), "00") == [(4, 4)]
    assert quarter_codes(table(step=77.0), "11") == [(4, 3)]


def test_quarter_figures_use_the_master_rising_edge():
    results = [{"master_rise": 1250.0, "master_fall": 1230.0, "slave_rise": 626.0, "slave_fall": 615.0}]
    values = quarter_figures(results)
    assert values["quarter_error_ps"] == pytest.approx(10.0)
    assert values["quarter_error_rise_ps"] == pytest.approx(1.0)
    assert values["quarter_error_fall_ps"] == pytest.approx(10.0)


def test_quarter_figures_worst_over_codes_in_both_orders():
    good = {"master_rise": 1250.0, "master_fall": 1250.0, "slave_rise": 625.0, "slave_fall": 625.0}
    bad = {"master_rise": 1480.0, "master_fall": 1480.0, "slave_rise": 733.0, "slave_fall": 740.0}
    assert quarter_figures([good, bad])["quarter_error_ps"] == pytest.approx(7.0)
    assert quarter_figures([bad, good])["quarter_error_ps"] == pytest.approx(7.0)


def test_quarter_figures_bad_master_fails():
    with pytest.raises(MeasurementError):
        quarter_figures([{"master_rise": 0.0, "master_fall": 0.0, "slave_rise": 1.0, "slave_fall": 1.0}])


def test_decks_use_klu(monkeypatch, tmp_path):
    decks = []

    def stop(deck, name, workdir):
        decks.append(deck)
        raise SimulationError("stopped before ngspice")

    monkeypatch.setattr(line, "run_deck", stop)
    corner = standalone_corner("tt", tmp_path)
    with pytest.raises(SimulationError):
        line.run_codes(corner, tmp_path, "00", [(0, 0), (4, 7)], "probe")
    with pytest.raises(SimulationError):
        line.quarter_run(corner, tmp_path, "00", [(4, 1)])
    assert len(decks) == 2
    for deck in decks:
        assert set(deck.options.split()) == {"method=trap", "klu"}
        assert ".option method=trap klu" in deck.text()


def test_main_runs_the_lock_code_alone(monkeypatch, tmp_path, capsys):
    runs = []

    def quarter(corner, workdir, trim, codes):
        runs.append((trim, codes))
        return [{"coarse": 4, "fine": 1, "master_rise": 1250.0, "master_fall": 1251.0,
                 "slave_rise": 628.0, "slave_fall": 621.0}]

    def no_bus(corner, workdir):
        raise AssertionError("bus check ran without --bus-check")

    monkeypatch.setattr(line, "copy_table", lambda corner, workdir, jobs=None: table())
    monkeypatch.setattr(line, "quarter_run", quarter)
    monkeypatch.setattr(line, "bus_check", no_bus)
    assert line.main(["--corner", "tt", "--workdir", str(tmp_path)]) == 0
    assert runs == [("10", [(4, 1)])]
    printed = capsys.readouterr().out
    assert "quarter_error_ps = 4" in printed
    assert "quarter_lock_fine = 1" in printed
    assert "bus_load_error_ps" not in printed


def test_main_fails_on_a_missing_quarter_edge(monkeypatch, tmp_path):
    def broken(corner, workdir, trim, codes):
        raise MeasurementError("master rise: 2 input and 3 output edges")

    monkeypatch.setattr(line, "copy_table", lambda corner, workdir, jobs=None: table())
    monkeypatch.setattr(line, "quarter_run", broken)
    assert line.main(["--corner", "tt", "--workdir", str(tmp_path)]) == 1
