# ----------------------------------------------------------------------------
# test_line_deck.py    code lines and slot timing of the line benches
# ----------------------------------------------------------------------------
import pytest

from benches.line_deck import ESTIMATE_NS, FINE_LINES, SEL_LINES, code_levels, schedule


def test_coarse_code_is_one_hot():
    levels = code_levels(5, 0, "00")
    assert [levels[line] for line in SEL_LINES] == [int(k == 5) for k in range(16)]


def test_fine_code_is_thermometer():
    levels = code_levels(0, 3, "00")
    assert [levels[line] for line in FINE_LINES] == [1, 1, 1] + [0] * 17
    assert sum(code_levels(0, 20, "00")[line] for line in FINE_LINES) == 20


def test_trim_key_reads_trim1_first():
    assert (code_levels(0, 0, "01")["TRIM0"], code_levels(0, 0, "01")["TRIM1"]) == (1, 0)
    assert (code_levels(0, 0, "10")["TRIM0"], code_levels(0, 0, "10")["TRIM1"]) == (0, 1)


@pytest.mark.parametrize("coarse, fine, trim", [(16, 0, "00"), (-1, 0, "00"), (0, 21, "00"), (0, 0, "2")])
def test_bad_code_fails(coarse, fine, trim):
    with pytest.raises(ValueError):
        code_levels(coarse, fine, trim)


def test_slots_leave_room_for_the_slowest_edge():
    base, step = ESTIMATE_NS["ss"]
    slots = schedule([(0, 0), (15, 20), (3, 7)], "ss")
    for slot, following in zip(slots, slots[1:]):
        assert slot.end == following.start
    top = slots[1]
    assert top.end - top.fall >= base + step * 16.25
    assert all(slot.start < slot.rise < slot.fall < slot.end for slot in slots)


def test_no_entry_selected():
    levels = code_levels(None, 0, "00")
    assert sum(levels[line] for line in SEL_LINES) == 0
