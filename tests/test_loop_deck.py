# ----------------------------------------------------------------------------
# test_loop_deck.py    register writes and read schedule of the loop deck
# ----------------------------------------------------------------------------
import re

import pytest

from benches.loop_deck import (ADDR_CONTROL, ADDR_OVERRIDE, CONTROL_OVERRIDE, CONTROL_RESTART, CONTROL_SKIP,
                               Schedule, override_word, register_sources, register_writes, strobe_sources,
                               tracking_start)

PERIOD = 1e6 / 533


def times(line):
    return [float(value) for value in re.findall(r"([0-9.]+)p ", line)]


def test_start_code_then_skip_and_restart():
    schedule = Schedule(period_ps=PERIOD, update_cycles=27, bursts=())
    writes = register_writes((4, 8, 1), schedule)
    assert [(address, word) for _, address, word in writes] == [
        (ADDR_OVERRIDE, override_word(4, 8, 1)), (ADDR_CONTROL, CONTROL_SKIP | CONTROL_RESTART)]
    assert override_word(4, 8, 1) == (1 << 9) | (8 << 4) | 4


def test_override_steps_follow_one_an_update_cycle():
    schedule = Schedule(period_ps=PERIOD, update_cycles=10, bursts=())
    writes = register_writes((4, 8, 1), schedule, [(4, 9, 1), (4, 10, 1)])
    assert [(address, word) for _, address, word in writes] == [
        (ADDR_OVERRIDE, override_word(4, 8, 1)), (ADDR_CONTROL, CONTROL_OVERRIDE),
        (ADDR_OVERRIDE, override_word(4, 9, 1)), (ADDR_OVERRIDE, override_word(4, 10, 1))]
    starts = [window[0] / schedule.update_ps for window, _, _ in writes]
    assert starts == pytest.approx([1.5, 3.0, 4.0, 5.0])


def test_sources_rise_in_time():
    schedule = Schedule(period_ps=PERIOD, update_cycles=27, bursts=(13, 17, 20), reads_from=23)
    lines = register_sources((4, 8, 1), 1.2, schedule, [(4, 9, 1)]) + strobe_sources(1.2, schedule)
    for line in lines:
        points = times(line)
        assert all(later > earlier for earlier, later in zip(points, points[1:])), line[:40]


def test_power_window_lies_in_the_unbroken_read():
    schedule = Schedule(period_ps=PERIOD, update_cycles=27, bursts=(13,), reads_from=23)
    start, stop = schedule.power_window_ps
    assert start > schedule.reads_start_ps
    assert stop <= schedule.stop_ps - PERIOD / 2
    assert (stop - start) / PERIOD == pytest.approx(round((stop - start) / PERIOD))
    assert (stop - start) / PERIOD >= 25
    assert schedule.reads_edges % 2 == 0
    assert Schedule(period_ps=PERIOD, update_cycles=27, bursts=(13,)).power_window_ps is None


def test_probe_codes_then_start_and_tracking():
    schedule = Schedule(period_ps=PERIOD, update_cycles=30, bursts=())
    writes = register_writes((4, 8, 1), schedule, [(4, 9, 1)], start=(4, 12, 1))
    assert [(address, word) for _, address, word in writes] == [
        (ADDR_OVERRIDE, override_word(4, 8, 1)), (ADDR_CONTROL, CONTROL_OVERRIDE),
        (ADDR_OVERRIDE, override_word(4, 9, 1)), (ADDR_OVERRIDE, override_word(4, 12, 1)),
        (ADDR_CONTROL, CONTROL_SKIP | CONTROL_RESTART)]
    starts = [window[0] / schedule.update_ps for window, _, _ in writes]
    assert starts == pytest.approx([1.5, 3.0, 4.0, 5.0, 6.0])

    # Skip taken at the edge in 6 to 7, override clear at the next, start code tracked at the one after
    assert tracking_start([(4, 9, 1)]) == 8.0
    assert tracking_start([(4, 9, 1), (4, 10, 1)]) == 9.0


def test_probe_and_start_sources_rise_in_time():
    schedule = Schedule(period_ps=PERIOD, update_cycles=30, bursts=(16, 20, 23), reads_from=26, track_start=8)
    for line in register_sources((4, 8, 1), 1.2, schedule, [(4, 9, 1)], (4, 12, 1)):
        points = times(line)
        assert all(later > earlier for earlier, later in zip(points, points[1:])), line[:40]


def test_strobe_corners_lie_on_ck_corners():
    """Every strobe, gate and hold corner is a corner of the CK sources, so the strobe sources add no breakpoint."""
    schedule = Schedule(period_ps=PERIOD, update_cycles=31, bursts=(17, 21, 24), reads_from=27)
    ck = {round(schedule.ck_edge_ps(index) + shift, 1) for index in range(2 * 8 * 31) for shift in (0.0, 100.0)}
    for line in strobe_sources(1.2, schedule):
        corners = times(line)[1:]
        inside = [corner for corner in corners if corner < schedule.stop_ps - 300.0]
        assert inside and all(round(corner, 1) in ck for corner in inside), line[:40]


def test_ck_edges_as_written():
    """The CK edge times follow the source's written period and flat top, not the exact period."""
    schedule = Schedule(period_ps=PERIOD, update_cycles=31, bursts=())
    assert schedule.ck_period_written_ps == 1876.2
    assert schedule.ck_high_written_ps == 838.1
    assert schedule.ck_edge_ps(0) == 500.0
    assert schedule.ck_edge_ps(1) == pytest.approx(500.0 + 100.0 + 838.1)
    assert schedule.ck_edge_ps(200) == pytest.approx(500.0 + 100 * 1876.2)
    with pytest.raises(ValueError):
        schedule.update_edge_index(1 + 1 / 32)
