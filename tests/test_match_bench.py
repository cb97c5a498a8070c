# ----------------------------------------------------------------------------
# test_match_bench.py    match bench code search and slave figure
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches.match import (CHANGE_LEAD_NS, CYCLES, PERIOD_NS, SEARCH_COARSE, SEARCH_FINE, LockBeyond, code_delays,
                           first_codes, lock_choice, lock_step, measured_span, predict_code, predict_lock,
                           slave_minus_master, trim_ratios, triplet_plan)
from benches import match
from benches.line_deck import TRIMS
from measure.edges import MeasurementError

LEVEL = 0.6
PERIOD = PERIOD_NS * 1e3


# ------------------------------------------------------------- waveforms ----

def square(time, edges, start_high=False):
    """A 0 to 1.2 V wave that toggles at the given times with 20 ps ramps."""
    wave = np.full(time.shape, 1.2 if start_high else 0.0)
    level = start_high
    for edge in edges:
        ramp = np.clip((time - edge + 10.0) / 20.0, 0.0, 1.0)
        wave = wave + (-1.2 if level else 1.2) * ramp
        level = not level
    return wave


def rises_at(cycle):
    return 500.0 + PERIOD * cycle


def waves(master_rise, master_fall, slave_rise, slave_fall, cycles=4, drop=()):
    """CK into A and S, MO keeping its edges, and s_out inverted, at 400 MHz."""
    time = np.arange(0.0, (cycles + 1) * PERIOD, 1.0)
    rises = rises_at(np.arange(cycles))
    falls = rises + PERIOD / 2
    clock = np.sort(np.concatenate([rises, falls]))
    mo = np.sort(np.concatenate([rises + master_rise, falls + master_fall]))
    strobe = np.sort(np.concatenate([rises + slave_rise, falls + slave_fall]))
    strobe = np.array([edge for edge in strobe if not any(abs(edge - gone) < 1 for gone in drop)])
    wave = {"a_in": square(time, clock), "b_out": square(time, mo), "s_in": square(time, clock),
            "s_out": square(time, strobe, start_high=True)}
    return time, wave, rises


def windows(rises, per_window=2):
    return [(rises[index] - 100.0, rises[index + per_window - 1] + PERIOD - 100.0)
            for index in range(0, len(rises), per_window)]


# ---------------------------------------------------------- code_delays ----

def test_code_delays_known_answer():
    time, wave, rises = waves(1250.0, 1290.0, 633.0, 620.0)
    results = code_delays(time, wave, LEVEL, windows(rises), 2)
    assert len(results) == 2
    for entry in results:
        assert entry["master_rise"] == pytest.approx(1250.0, abs=0.05)
        assert entry["slave_rise"] == pytest.approx(633.0, abs=0.05)
        assert entry["slave_fall"] == pytest.approx(620.0, abs=0.05)


def test_code_delays_slave_edges_follow_the_input_edge():
    time, wave, rises = waves(1250.0, 1250.0, 700.0, 600.0)
    entry = code_delays(time, wave, LEVEL, windows(rises), 2)[0]
    assert entry["slave_rise"] == pytest.approx(700.0, abs=0.05)
    assert entry["slave_fall"] == pytest.approx(600.0, abs=0.05)


def test_code_delays_of_the_master_alone():
    time, wave, rises = waves(1262.0, 1240.0, 633.0, 620.0)
    del wave["s_in"], wave["s_out"]
    results = code_delays(time, wave, LEVEL, windows(rises), 2, ("master_rise",))
    assert [sorted(entry) for entry in results] == [["master_rise"], ["master_rise"]]
    assert results[0]["master_rise"] == pytest.approx(1262.0, abs=0.05)
    with pytest.raises(MeasurementError):
        code_delays(time, wave, LEVEL, windows(rises), 2)


@pytest.mark.parametrize("keys", [(), ("master_fall",)])
def test_code_delays_unknown_or_no_path_fails(keys):
    time, wave, rises = waves(1250.0, 1250.0, 630.0, 630.0)
    with pytest.raises(MeasurementError):
        code_delays(time, wave, LEVEL, windows(rises), 2, keys)


def test_code_delays_missing_output_edge_fails():
    time, wave, rises = waves(1250.0, 1250.0, 630.0, 630.0, drop=[rises_at(3) + PERIOD / 2 + 630.0])
    with pytest.raises(MeasurementError):
        code_delays(time, wave, LEVEL, windows(rises), 2)


def test_code_delays_wrong_edge_count_fails():
    time, wave, rises = waves(1250.0, 1250.0, 630.0, 630.0)
    with pytest.raises(MeasurementError):
        code_delays(time, wave, LEVEL, windows(rises), 3)


def test_code_delays_missing_node_fails():
    time, wave, rises = waves(1250.0, 1250.0, 630.0, 630.0)
    del wave["s_out"]
    with pytest.raises(MeasurementError):
        code_delays(time, wave, LEVEL, windows(rises), 2)


def test_code_delays_garbled_wave_fails():
    time, wave, rises = waves(1250.0, 1250.0, 630.0, 630.0)
    wave["b_out"][100] = np.nan
    with pytest.raises(MeasurementError):
        code_delays(time, wave, LEVEL, windows(rises), 2)


# --------------------------------------------------- slave_minus_master ----

def test_slave_minus_master_known_answer():
    error = slave_minus_master(1250.0, 633.0, 620.0)
    assert error["rise"] == pytest.approx(8.0)
    assert error["fall"] == pytest.approx(-5.0)
    assert error["worst"] == pytest.approx(8.0)


def test_slave_minus_master_worst_keeps_its_sign_in_both_orders():
    assert slave_minus_master(1250.0, 616.0, 629.0)["worst"] == pytest.approx(-9.0)
    assert slave_minus_master(1250.0, 629.0, 616.0)["worst"] == pytest.approx(-9.0)
    assert slave_minus_master(1250.0, 634.0, 621.0)["worst"] == pytest.approx(9.0)
    assert slave_minus_master(1250.0, 621.0, 634.0)["worst"] == pytest.approx(9.0)


def test_slave_minus_master_bad_input_fails():
    with pytest.raises(MeasurementError):
        slave_minus_master(0.0, 625.0, 625.0)
    with pytest.raises(MeasurementError):
        slave_minus_master(1250.0, np.nan, 625.0)


# ----------------------------------------------------------- lock_choice ----

def test_lock_choice_nearest():
    assert lock_choice([1240.0, 1249.0, 1258.0], 1250.0) == 1
    assert lock_choice([1244.0, 1253.0, 1262.0], 1250.0) == 1
    assert lock_choice([1246.0, 1255.0, 1264.0], 1250.0) == 0


def test_lock_choice_end_within_half_a_step():
    assert lock_choice([1228.0, 1237.0, 1246.0], 1250.0) == 2
    assert lock_choice([1254.0, 1263.0, 1272.0], 1250.0) == 0


def test_lock_choice_beyond_the_codes_fails():
    with pytest.raises(LockBeyond):
        lock_choice([1220.0, 1229.0, 1238.0], 1250.0)
    with pytest.raises(LockBeyond):
        lock_choice([1262.0, 1271.0, 1280.0], 1250.0)


def test_lock_choice_bad_input_fails():
    with pytest.raises(MeasurementError):
        lock_choice([1260.0, 1250.0, 1240.0], 1250.0)
    with pytest.raises(MeasurementError):
        lock_choice([1250.0], 1250.0)
    with pytest.raises(MeasurementError):
        lock_choice([1240.0, np.nan, 1260.0], 1250.0)


# ---------------------------------------------------------- predict_code ----

def searched(base=300.0, step=70.0, units=None):
    """Search delays of a copy whose code-0 delay is base, with 16 units of trim 10 a coarse step at 70 ps."""
    units = units or {"00": 3.6, "01": 4.0, "10": 4.375, "11": 5.0}
    high, low = SEARCH_COARSE
    result = {(low, 0, TRIMS[0]): base + step * low, (high, 0, TRIMS[0]): base + step * high}
    for trim, unit in units.items():
        result[(low, SEARCH_FINE, trim)] = base + step * low + SEARCH_FINE * unit
    return result


def test_predict_code_known_answer():
    # Coarse 4 gives 580 ps, and 10 units of 4.375 ps at trim 10 come nearest 625 ps
    assert predict_code(searched(), 625.0) == (4, 10, "10")


def test_predict_code_trim_nearest_one_coarse_step():
    # At a 90 ps step the widest trim, 80 ps over 16 units, comes nearest
    assert predict_code(searched(step=90.0), 660.0 + 10.0) == (4, 2, "11")
    assert predict_code(searched(step=56.0), 524.0 + 21.0) == (4, 6, "00")


def test_predict_code_keeps_the_fine_code_in_range():
    # Coarse 5 starts at 650 ps, below fine 2, so fine 16 at coarse 4 is taken
    assert predict_code(searched(), 652.0) == (4, 16, "10")
    # At a 90 ps step, coarse 3 reaches 655 ps at fine 17 and coarse 4 starts
    # at 670 ps from fine 2
    assert predict_code(searched(step=90.0), 659.0) == (3, 17, "11")


def test_predict_code_missing_or_bad_search_fails():
    broken = searched()
    del broken[(SEARCH_COARSE[1], SEARCH_FINE, "11")]
    with pytest.raises(MeasurementError):
        predict_code(broken, 625.0)
    with pytest.raises(MeasurementError):
        predict_code(searched(step=-10.0), 625.0)
    with pytest.raises(MeasurementError):
        predict_code(searched(), 100.0)


def test_predict_code_from_the_two_lower_trims():
    # Trim 01 spans 16 x 4.5 / 70 = 1.03 coarse steps, so trims 10 and 11 lie farther
    lower = searched(units={"00": 4.0, "01": 4.5})
    assert predict_code(lower, 625.0) == predict_code(searched(units={"00": 4.0, "01": 4.5, "10": 5.0, "11": 5.5}),
                                                      625.0)
    assert predict_code(lower, 625.0)[2] == "01"


def test_predict_code_without_the_higher_trims_short_of_a_step_fails():
    with pytest.raises(MeasurementError):
        predict_code(searched(units={"00": 3.6, "01": 4.25}), 625.0)


def test_predict_code_with_a_gap_in_the_trims_fails():
    for units in ({"00": 3.6, "01": 4.5, "10": 5.0}, {"00": 3.6, "10": 5.0}, {"00": 4.5}):
        with pytest.raises(MeasurementError):
            predict_code(searched(units=units), 625.0)


def test_trim_ratios_known_answer():
    ratios, base, step = trim_ratios(searched(base=300.0, step=70.0))
    assert base == pytest.approx(370.0)
    assert step == pytest.approx(70.0)
    assert ratios == pytest.approx({"00": 16 * 3.6 / 70, "01": 16 * 4.0 / 70, "10": 1.0, "11": 16 * 5.0 / 70})


@pytest.mark.parametrize("unit, decks", [(4.5, ["match_search"]), (4.25, ["match_search", "match_search_all"])])
def test_search_runs_every_trim_only_when_trim_01_falls_short(monkeypatch, unit, decks):
    units = {"00": 4.0, "01": unit, "10": 5.0, "11": 5.5}
    names = []

    def deck(corner, workdir, trims, name):
        names.append(name)
        return searched(units={trim: units[trim] for trim in trims})

    monkeypatch.setattr(match, "search_deck", deck)
    result = match.search_run(None, None)
    assert names == decks
    trims = sorted(trim for (_, fine, trim) in result if fine == SEARCH_FINE)
    assert trims == (list(TRIMS[:2]) if len(decks) == 1 else list(TRIMS))


def test_search_codes_of_the_lower_trims_start_the_whole_search():
    assert match.search_codes(TRIMS[:2]) == match.search_codes()[:6]


def test_predict_lock_fraction_past_the_code():
    coarse, fine, trim, fraction = predict_lock(searched(), 625.0)
    assert (coarse, fine, trim) == (4, 10, "10")
    assert fraction == pytest.approx(45.0 / 4.375 - 10)
    assert predict_lock(searched(), 622.0)[3] == pytest.approx(-0.4)


def test_predict_lock_fraction_of_a_clipped_fine_code():
    # 652 ps lies 16.46 fine steps past coarse 4, and fine stops at 16
    assert predict_lock(searched(), 652.0)[:3] == (4, 16, "10")
    assert predict_lock(searched(), 652.0)[3] == pytest.approx(72.0 / 4.375 - 16)


# ----------------------------------------------------------- lock_step ----

def test_first_codes_take_the_neighbour_on_the_searched_side():
    assert first_codes(4, 10, "01", 0.3) == [(4, 10, "01"), (4, 11, "01")]
    assert first_codes(4, 10, "01", -0.3) == [(4, 9, "01"), (4, 10, "01")]
    assert first_codes(4, 10, "01", 0.0) == [(4, 10, "01"), (4, 11, "01")]


def entries(coarse, first, masters, trim="01"):
    return [{"coarse": coarse, "fine": first + index, "trim": trim, "master_rise": master}
            for index, master in enumerate(masters)]


def test_lock_step_proved_by_the_first_pair():
    # Samples 1 and 21 of the faf901e run
    chosen, codes = lock_step(entries(4, 15, [1243.91, 1253.05]), 1250.0)
    assert (chosen["fine"], codes) == (16, [])
    chosen, codes = lock_step(entries(4, 15, [1236.24, 1245.60]), 1250.0)
    assert (chosen["fine"], codes) == (16, [])


def test_lock_step_adds_the_missing_code_above():
    # Sample 14: 1250 ps lies 4.88 ps past fine 15, beyond half its 9.54 ps step
    first = entries(4, 14, [1235.58, 1245.12])
    chosen, codes = lock_step(first, 1250.0)
    assert chosen is None
    assert codes == [(4, 16, "01")]
    chosen, codes = lock_step(first + entries(4, 16, [1254.62]), 1250.0)
    assert (chosen["fine"], codes) == (16, [])


def test_lock_step_adds_every_code_down_to_the_nearest():
    # Sample 25: 1250 ps lies 1.7 steps below fine 16
    first = entries(4, 16, [1266.18, 1275.74])
    chosen, codes = lock_step(first, 1250.0)
    assert chosen is None
    assert codes == [(4, 14, "01"), (4, 15, "01")]
    chosen, codes = lock_step(first + entries(4, 14, [1246.32, 1255.93]), 1250.0)
    assert (chosen["fine"], codes) == (14, [])


def test_lock_step_rolls_over_to_the_next_coarse_code():
    # 1250 ps lies 2.4 steps past fine 18, so fine 20 is nearest and becomes
    # fine 4 of coarse 5, with the pair on the side of the 0.44 fraction
    chosen, codes = lock_step(entries(4, 17, [1221.8, 1230.0]), 1250.0)
    assert chosen is None
    assert codes == [(5, 4, "01"), (5, 5, "01")]
    chosen, codes = lock_step(entries(4, 1, [1269.0, 1278.0]), 1250.0)
    assert codes == [(3, 14, "01"), (3, 15, "01")]


def test_lock_step_brackets_on_the_last_coarse_code_alone():
    rolled = entries(4, 17, [1221.8, 1230.0]) + entries(5, 4, [1246.0, 1255.0])
    assert [entry["coarse"] for entry in measured_span(rolled)] == [5, 5]
    chosen, codes = lock_step(rolled, 1250.0)
    assert (chosen["coarse"], chosen["fine"], codes) == (5, 4, [])


def test_lock_step_bad_input_fails():
    with pytest.raises(MeasurementError):
        lock_step([], 1250.0)
    with pytest.raises(MeasurementError):
        lock_step(entries(4, 14, [1240.0]) + entries(4, 16, [1258.0]), 1250.0)
    with pytest.raises(MeasurementError):
        lock_step(entries(4, 15, [1253.0, 1244.0]), 1250.0)
    with pytest.raises(MeasurementError):
        lock_step(entries(15, 17, [1221.8, 1230.0]), 1250.0)


# ---------------------------------------------------------- triplet_plan ----

def test_triplet_plan_skips_the_first_edge_of_each_code():
    changes, measured, stop = triplet_plan([(4, 8, "01"), (4, 9, "01")], start=0.2)
    assert changes[0][0] == 0.0
    assert changes[1][0] == pytest.approx(0.2 + CYCLES * PERIOD_NS - CHANGE_LEAD_NS)
    assert measured[1][0] == pytest.approx(0.2 + (CYCLES + 1) * PERIOD_NS)
    assert len(measured[0]) == CYCLES - 1
    assert stop == pytest.approx(0.2 + 2 * CYCLES * PERIOD_NS)
